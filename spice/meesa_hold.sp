* MEESA output hold, direct and averaging
* Direct: the hold switch joins O to VREF from P4 fall to P5 fall. Averaging (quiet
* mode after READY): the hold switch rests, Cs takes O through P4 (SAMP) and shares
* its charge with VREF from P5 fall to P1 rise (SHARE), so each update moves VREF by
* a = Cs/(Cs + Ch + CL) of the difference.

.subckt meesa_hold O VREF VDD VSS HOLD HOLDB CLEAR SAMP SAMPB SHARE SHAREB

* hold switch, long channel against leakage at ff 85 C
* about 15 kOhm at tt, so VREF settles in well under the 10 us window
* The pmos is low threshold because at level 1 it alone passes 1.2 V at ss, -40 C,
* 1.62 V, where a standard one conducts some 20 nA.
XHN O HOLD VREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
XHP O HOLDB VREF VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42

* hold capacitor, 38 x 38 um, about 2.9 pF
XCH VREF VSS sky130_fd_pr__cap_mim_m3_1 w=38 l=38

* clear pull-down, a T-switch: off, its middle sits at VDD, so the device on VREF has
* -0.6 V on its gate. A single nfet of L = 4 leaked 1.2 pA at ff, 85 C, which averaging
* turns into 0.13 mV below Cs's sample (R27).
XCL VREF CLEAR CLM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
XCM CLM CLEAR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
XCU CLM CLEAR VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42

* averaging capacitor Cs, 20 x 20 um, about 0.8 pF: a = 0.13 with Ch and the 2 pF load
XCS CS VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* sample switch, O to Cs through P4; O drives it, so its charge only moves the sample
* by Q/Cs, and it is sized like the share switch
XSN O SAMP CS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XSP O SAMPB CS VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.7 as=0.122 ad=0.122 ps=1.42 pd=1.42

* share switch, Cs to VREF from P5 fall to P1 rise
* Its net charge each update stands on VREF as Q/Cs, 1.4 mV a fC (R27), so the pair is
* smallest-area: the pmos's 0.29 um2 against the nmos's 0.063 um2 balances their channel
* charge at 0.6 V, and equal widths balance their overlap charge.
XRN CS SHARE VREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XRP CS SHAREB VREF VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.7 as=0.122 ad=0.122 ps=1.42 pd=1.42

* VREF and Cs wiring, estimates until the layout is drawn
CWV VREF VSS 20f
CWS CS VSS 5f

.ends meesa_hold
