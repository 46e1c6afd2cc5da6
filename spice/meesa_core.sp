* MEESA core: pnp, switched source units, capacitor array and its switches
.subckt meesa_core VDD VSS X O VBP VBPC AZ AZB E2 E2B G3 G3B G4 G4B HI HIB G2 G2B O3 O3B O4 O4B
+ T0 T0B T1 T1B T2 T2B T3 T3B T4 T4B

* reference pnp
xq VSS VSS E sky130_fd_pr__pnp_05v5_W3p40L3p40

* source units, one fixed on E and the steered ones, typed by spice/meesa_sources.py
xsrc VDD VBP VBPC E STEER meesa_sources

* steering pair
* Twice the bottom-plate width, because it carries 1.75 uA: under 50 kOhm, so under 90 mV.
xto_e STEER E HI HIB VDD VSS meesa_tg nw=2 nl=0.5 pw=2 pl=0.5
xto_dump STEER DUMP HIB HI VDD VSS meesa_tg nw=2 nl=0.5 pw=2 pl=0.5

* dump
* Four small pnps in parallel track E over temperature and sit 60 to 100 mV above VBE(I)
* at 1.75 uA. The keeper (about 50 nA) stops the dump sagging while HI is high, so the
* cascodes see no step much larger than 0.1 V in either direction.
xdump0 VSS VSS DUMP sky130_fd_pr__pnp_05v5_W0p68L0p68
xdump1 VSS VSS DUMP sky130_fd_pr__pnp_05v5_W0p68L0p68
xdump2 VSS VSS DUMP sky130_fd_pr__pnp_05v5_W0p68L0p68
xdump3 VSS VSS DUMP sky130_fd_pr__pnp_05v5_W0p68L0p68
xkeep DUMP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=8 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* capacitor array
xcaps X E C1T0 C1T1 C1T2 C1T3 C1T4 C2L C3F C4F VSS meesa_caps

* autozero, the only switch on X when it samples
* Short and narrow for little channel charge (about 1 fC, 1 mV at VREF), yet under
* 10 kOhm at ss, 1.62 V, -40 C with X at 0.47 V. Its pmos is nearly off at X.
xaz O X AZ AZB VDD VSS meesa_tg nw=0.6 nl=0.5 pw=0.42 pl=0.5

* bottom-plate switches, sized for on-resistance (under 90 kOhm from 0 to 0.9 V at ss, -40 C)
xe2 C2L E E2 E2B VDD VSS meesa_tg nw=1 nl=0.5 pw=1 pl=0.5
xg2 C2L VSS G2 G2B VDD VSS meesa_tg nw=1 nl=0.5 pw=1 pl=0.5
xg3 C3F VSS G3 G3B VDD VSS meesa_tg nw=1 nl=0.5 pw=1 pl=0.5
xg4 C4F VSS G4 G4B VDD VSS meesa_tg nw=1 nl=0.5 pw=1 pl=0.5

* far-plate switches to O
* O reaches 1.2 V at level 1, where the nmos is off at ss, so the low-threshold pmos
* alone must pass it: twice the width keeps it under 90 kOhm up to 1.25 V.
xo3 C3F O O3 O3B VDD VSS meesa_tg nw=1 nl=0.5 pw=2 pl=0.5
xo4 C4F O O4 O4B VDD VSS meesa_tg nw=1 nl=0.5 pw=2 pl=0.5

* trim groups, each on E when its bit is set and on VSS when clear
xt0e C1T0 E T0 T0B VDD VSS meesa_tg nw=1 nl=0.5 pw=1 pl=0.5
xt0g C1T0 VSS T0B T0 VDD VSS meesa_tg nw=1 nl=0.5 pw=1 pl=0.5
xt1e C1T1 E T1 T1B VDD VSS meesa_tg nw=1 nl=0.5 pw=1 pl=0.5
xt1g C1T1 VSS T1B T1 VDD VSS meesa_tg nw=1 nl=0.5 pw=1 pl=0.5
xt2e C1T2 E T2 T2B VDD VSS meesa_tg nw=1 nl=0.5 pw=1 pl=0.5
xt2g C1T2 VSS T2B T2 VDD VSS meesa_tg nw=1 nl=0.5 pw=1 pl=0.5
xt3e C1T3 E T3 T3B VDD VSS meesa_tg nw=1 nl=0.5 pw=1 pl=0.5
xt3g C1T3 VSS T3B T3 VDD VSS meesa_tg nw=1 nl=0.5 pw=1 pl=0.5
xt4e C1T4 E T4 T4B VDD VSS meesa_tg nw=1 nl=0.5 pw=1 pl=0.5
xt4g C1T4 VSS T4B T4 VDD VSS meesa_tg nw=1 nl=0.5 pw=1 pl=0.5

.ends meesa_core
