* MEESA output hold

.subckt meesa_hold O VREF VDD VSS HOLD HOLDB CLEAR

* hold switch, long channel against leakage at ff 85 C
* about 15 kOhm at tt, so VREF settles in well under the 10 us window
* The pmos is low threshold because at level 1 it alone passes 1.2 V at ss, -40 C,
* 1.62 V, where a standard one conducts some 20 nA.
XHN O HOLD VREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
XHP O HOLDB VREF VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42

* hold capacitor, 38 x 38 um, about 2.9 pF
XCH VREF VSS sky130_fd_pr__cap_mim_m3_1 w=38 l=38

* clear pull-down
* L = 4 keeps its off leakage well under the 40 pA droop budget
XCL VREF CLEAR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42

* VREF wiring, estimate until the layout is drawn
CWV VREF VSS 20f

.ends meesa_hold
