* MEESA bias: constant-gm core, start-up, power-down, cascode gate and VCM
.subckt meesa_bias VDD VSS BIAS_EN VBP VBPC VCM

* enable inverter
xinvp ENB BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xinvn ENB BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58

* pmos mirror, unit size
xmp1 NA2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmp2 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58

* nmos pair, 1 to 4, weak inversion
xmn1 M1 NA VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmn2a M2 NA NR VSS sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmn2b M2 NA NR VSS sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmn2c M2 NA NR VSS sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmn2d M2 NA NR VSS sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58

* nmos cascodes
* The pair's Early voltage is about 5 V, so with xmn2's drain on VBP the current moved
* 13 %/V with VDD. Their gate sits I x 400 kOhm (about 0.1 V) above NA, so xmn2 stays out
* of triode and xmc2 keeps 0.2 V at ss.
xmc1 NA NA2 M1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xmc2 VBP NA2 M2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xrs1 NA2 RS1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrs2 RS1 RS2 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrs3 RS2 RS3 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrs4 RS3 NA VSS sky130_fd_pr__res_high_po w=0.35 l=100

* degeneration, sets the unit current
xr1 NR R1 VSS sky130_fd_pr__res_high_po w=0.35 l=46
xr2 R1 R2 VSS sky130_fd_pr__res_high_po w=0.35 l=46
xr3 R2 R3 VSS sky130_fd_pr__res_high_po w=0.35 l=46
xr4 R3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=46

* start-up
* S is precharged while BIAS_EN is low and discharged by the running loop, so the
* start-up leg carries no current once the core is up.
xsp S BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* start-up re-arm, 16 long pfets in series, about 45 nA at tt
* A supply dip can stop the loop while BIAS_EN stays high. This weak pull-up then lifts
* S and the start-up leg kicks VBP again; while the loop runs, xsd holds S low against it.
xsu1 SU1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsu2 SU2 VSS SU1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsu3 SU3 VSS SU2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsu4 SU4 VSS SU3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsu5 SU5 VSS SU4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsu6 SU6 VSS SU5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsu7 SU7 VSS SU6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsu8 SU8 VSS SU7 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsu9 SU9 VSS SU8 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsu10 SU10 VSS SU9 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsu11 SU11 VSS SU10 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsu12 SU12 VSS SU11 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsu13 SU13 VSS SU12 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsu14 SU14 VSS SU13 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsu15 SU15 VSS SU14 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsu16 S VSS SU15 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsk VBP S NS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xse NS BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsd S NA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* cascode gate leg
xcn VBPC NA VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xcp VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58

* common-mode leg, two cascoded units
* The op-amp samples VCM's noise when az opens, so VCM gets a large capacitor, and
* twice the unit current into half the resistor keeps its level and its start. The
* cascodes from VBPC stop VCM following VDD through the sources' drains.
xvp1 VCMS1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xvpc1 VCM VBPC VCMS1 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xvp2 VCMS2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xvpc2 VCM VBPC VCMS2 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xvr VCM ND VSS sky130_fd_pr__res_high_po w=0.35 l=50
xvn ND ND VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xvc VCM VSS sky130_fd_pr__cap_mim_m3_1 w=80 l=80
* VCM wire and bottom-plate load, an estimate until the layout is drawn
cvcm VCM VSS 20f

* power-down
xpdb VBP BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpdc VBPC BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpdn NA ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpdv VCM ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

.ends meesa_bias
