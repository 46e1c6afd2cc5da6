* MEESA power-on reset
.subckt meesa_por VDD VSS POR_N

* reference mirror
* lvt devices, so the reference carries half its current by 0.75 V at ss and -40 C, well
* below the trip
xmp1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmp2 NA VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58

* reference pair, 2 to 3 units
* Only about 20 mV across the resistor sets the current, so the units are large (16 um2)
* against offset. Units of 4 um2 gave an idle-current sigma of 4.8 nA at tt in ten
* mismatch runs, against 1.3 nA with these.
xmn1a NA NA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmn1b NA NA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmn2a VBP NA NR VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmn2b VBP NA NR VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmn2c VBP NA NR VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58

* reference resistor, 9 x 500 um, about 4.5 MOhm for 4.5 nA at tt
xr1 NR R1 VSS sky130_fd_pr__res_high_po w=0.35 l=500
xr2 R1 R2 VSS sky130_fd_pr__res_high_po w=0.35 l=500
xr3 R2 R3 VSS sky130_fd_pr__res_high_po w=0.35 l=500
xr4 R3 R4 VSS sky130_fd_pr__res_high_po w=0.35 l=500
xr5 R4 R5 VSS sky130_fd_pr__res_high_po w=0.35 l=500
xr6 R5 R6 VSS sky130_fd_pr__res_high_po w=0.35 l=500
xr7 R6 R7 VSS sky130_fd_pr__res_high_po w=0.35 l=500
xr8 R7 R8 VSS sky130_fd_pr__res_high_po w=0.35 l=500
xr9 R8 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=500

* start-up
* ST follows VDD through the capacitor and pulls VBP down until the reference runs,
* then the mirror device holds it at VSS, so it draws nothing once started.
xcst VDD ST sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xms1 VBP ST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xms2 ST NA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* sense stack, two 15 um pfet units over two 15 um lvt nfet units
* The 30 um channels run near strong inversion at a few nA, where the stack voltage falls
* with temperature much more slowly than two threshold voltages do.
xsp1 G1 G VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsp2 G G G1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsn1 G G H1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsn2 H1 G H VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* stack current limit
* Built like the threshold devices, so it follows them over the corners at 1.6 times the
* reset threshold and the stack takes no more than it needs once VDD is up.
xsl H NA VSS VSS sky130_fd_pr__nfet_01v8 w=22 l=4 as=6.38 ad=6.38 ps=44.58 pd=44.58

* stack current copied to the comparison node
xmm1 B1 G VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmm2 B G B1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* threshold current
* Standard-Vt devices on the lvt reference's gate. Their current rises about seven times
* from ss at -40 C to ff at 85 C, which lifts the trip at hot and holds the release level
* within about 200 mV over the corners. xmh2 adds a third while BB is high, for 20 to
* 40 mV of hysteresis and so that B regenerates once it crosses.
xmh1 B NA VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
xmh2 BH NA VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=4 as=1.015 ad=1.015 ps=7.58 pd=7.58
xhs B BB BH VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* collapse detector
* A fast supply drop couples G down through the pfet gates, which turns the copy pfets on
* and holds B near VDD for tens of us at the starved threshold current. G low therefore
* pulls B down directly. Its load is four 8 um units (0.8 nA at tt), because it draws
* whenever the supply is up.
xgp1 GP1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgp2 GP2 VBP GP1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgp3 GP3 VBP GP2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgp4 GL VBP GP3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgn GL G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xbk B GL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* comparison inverter
* A current-source load (0.8 nA at tt) rather than a pfet, so that B only sees an nfet
* gate and is not coupled up by a fast ramp.
xi1p1 BP1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xi1p2 BP2 VBP BP1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xi1p3 BP3 VBP BP2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xi1p4 BB VBP BP3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xi1n BB B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* delay, about 12 us at tt, so a 1 us ramp still gives a reset pulse
xdc DLY VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdd DLY BB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcd DLY VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* DLY is held at VSS while the start-up is active, because a ramp of about a microsecond
* couples B and BB far enough to pass for a supply that is up.
xdst DLY ST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* schmitt trigger
xtp1 PX DLY VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtp2 RST DLY PX VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtp3 VSS RST PX VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtn1 NX DLY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtn2 RST DLY NX VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtn3 VDD RST NX VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* output
* At ss and -40 C the pfets barely conduct below 0.6 V, so these capacitors keep RST with
* VDD and POR_N with VSS while a fast ramp passes through that range.
xcr VDD RST sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp POR_N VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xop POR_N RST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xon POR_N RST VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

.ends meesa_por
