* MEESA op-amp: two-stage Miller, PMOS input, currents from VBP
.subckt meesa_opamp INP INN OUT VDD VSS VBP

* tail, 6 units
* The transfer settles with E's time constant at I plus the loop's, and both grow as the
* bias current falls. At ff, 85 C with res_high_po high, four units left O 2.5 mV short
* when the hold closed, which put 2.2 mV of ripple on VREF.
xtail TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=6

* input pair, weak inversion, bulk on the common source in its own n-well
* Low threshold, because a standard pair put TAIL at 1.565 V at ss, 1.62 V and -40 C,
* which left the tail in triode with 55 mV across it and made the offset follow VDD.
* This pair leaves 0.47 V there. L = 8 keeps A0 near 80 dB at ff, where TAIL is 0.67 V.
xinn NA INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=40 l=8 as=11.6 ad=11.6 ps=80.58 pd=80.58
xinp NB INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=40 l=8 as=11.6 ad=11.6 ps=80.58 pd=80.58

* mirror load
xmd NA NA VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmo NB NA VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58

* second stage, twice the tail at 4x mirror density
xdrv OUT NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 m=4
xload OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=12

* Miller capacitor and nulling resistor
* Cc of 2.6 pF puts the unity gain near 0.6 MHz at tt. A larger Cc lowers the sampled
* noise but left O 3 mV short at ss.
xrz NB NZ VSS sky130_fd_pr__res_high_po w=0.35 l=43
xcc NZ OUT sky130_fd_pr__cap_mim_m3_1 w=36 l=36

* wire and bottom-plate loads, estimates until the layout is drawn
cout OUT VSS 150f
cnz NZ VSS 10f

.ends meesa_opamp
