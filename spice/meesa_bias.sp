* MEESA bias: constant-gm core, start-up, power-down, cascode gate and VCM
.subckt meesa_bias VDD VSS BIAS_EN VBP VBPC VCM

* enable inverter
xinvp ENB BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xinvn ENB BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58

* pmos mirror, unit size
xmp1 NA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmp2 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58

* nmos pair, 1 to 4, weak inversion
xmn1 NA NA VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmn2a VBP NA NR VSS sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmn2b VBP NA NR VSS sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmn2c VBP NA NR VSS sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmn2d VBP NA NR VSS sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58

* degeneration, sets the unit current
xr1 NR R1 VSS sky130_fd_pr__res_high_po w=0.35 l=46
xr2 R1 R2 VSS sky130_fd_pr__res_high_po w=0.35 l=46
xr3 R2 R3 VSS sky130_fd_pr__res_high_po w=0.35 l=46
xr4 R3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=46

* start-up
* S is precharged while BIAS_EN is low and only discharged by the running loop, so the
* start-up leg carries no current once the core is up.
xsp S BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsk VBP S NS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xse NS BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsd S NA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* cascode gate leg
xcn VBPC NA VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xcp VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58

* common-mode leg, two units
* The op-amp samples VCM's noise when az opens, so VCM gets a large capacitor. Twice
* the unit current into half the resistor keeps VCM's level and lets the capacitor
* double for the same start: VCM within 0.1 mV 28 us after BIAS_EN at ss.
xvp1 VCM VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xvp2 VCM VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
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
