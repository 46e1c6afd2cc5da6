* MEESA op-amp: two-stage Miller, PMOS input, currents from VBP
.subckt meesa_opamp INP INN OUT VDD VSS VBP

* tail, 8 units, 2 uA at tt
* Twice the current of the first cut, with twice Cc, keeps the unity gain and lowers
* the pair's sampled noise. The pair is twice as wide to stay in weak inversion.
xtail TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=8

* input pair, weak inversion
* The pair's bulk is its common source, in its own n-well, to keep headroom at ss, 1.62 V
* and -40 C with VCM at 0.50 V.
xinn NA INN TAIL TAIL sky130_fd_pr__pfet_01v8 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58
xinp NB INP TAIL TAIL sky130_fd_pr__pfet_01v8 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58

* mirror load, degenerated
* The kit's nfet makes about four times the pfet's channel noise at the same current,
* and the plain mirror was the largest term of the sampled noise. About 180 kOhm under
* each side (0.18 V at tt) takes its share at VREF from about 560 to 120 uV rms.
xmd NA NA SA VSS sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmo NB NA SB VSS sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xra1 SA RA1 VSS sky130_fd_pr__res_high_po w=0.35 l=97
xra2 RA1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=97
xrb1 SB RB1 VSS sky130_fd_pr__res_high_po w=0.35 l=97
xrb2 RB1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=97

* second stage, 2 uA from the load units
xdrv OUT NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 m=4
xload OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=8

* Miller capacitor and nulling resistor
* Cc of 5.2 pF with the 2 uA tail puts the unity gain near 0.45 MHz, so the transfer
* loop's time constant is about 3 us at ss and O is settled when the hold closes 20 us
* in. A larger Cc without more tail current left O 3 mV short at ss.
xrz NB NZ VSS sky130_fd_pr__res_high_po w=0.35 l=43
xcc NZ OUT sky130_fd_pr__cap_mim_m3_1 w=51 l=51

* wire and bottom-plate loads, estimates until the layout is drawn
cout OUT VSS 150f
cnz NZ VSS 10f

.ends meesa_opamp
