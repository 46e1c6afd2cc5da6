* MEESA brown-out detector
.subckt meesa_bor VDD VSS VBP VBPC BOR_N

* copy of the cascode gate leg
* The same device as xcp in the bias block, on the same gate, so it carries what that leg
* carries. That leg needs the most supply of any in the reference (1.45 V at ss, -40 C),
* and its current falls once VBPC reaches VSS, about 100 mV before VREF moves by 1 %.
xcopy NC VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58

* nfet mirror, 6 units in, 8 out (7 during a brown-out)
* N falls once the copy exceeds 3/4 of the unit current and rises again below 6/7 of it
* on the way back, about 20 mV of supply hysteresis.
xd1 NC NC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xd2 NC NC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xd3 NC NC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xd4 NC NC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xd5 NC NC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xd6 NC NC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm1 N NC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm2 N NC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm3 N NC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm4 N NC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm5 N NC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm6 N NC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm7 N NC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm8 NH NC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmh N BOR_N NH VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* reference, one source unit
xref N VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58

* leaker, gate on VDD
* With the bias off both currents stop, and its off-current alone takes N high, so BOR_N
* reads as a brown-out. A pfet gated by BIAS_EN here stalled every whole-circuit run of
* ngspice at 0.2 ns steps (supply dip note).
xleak N VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* output
xop BOR_N N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xon BOR_N N VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58

* output load, about 20 fF
* BOR_N clears flops asynchronously, and the kit's cells carry no wiring capacitance. Without
* this load an edge of BOR_N as the bias starts fell inside one ngspice step and left a
* cleared count flop set (supply dip note).
xcb BOR_N VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3

.ends meesa_bor
