* MEESA transmission gate
* The lengths are nl and pl because ngspice reads "ln" in an expression as the natural log.
.subckt meesa_tg A B ON ONB VDD VSS params: nw=1 nl=0.5 pw=1 pl=0.5

* nmos, standard threshold
xn A ON B VSS sky130_fd_pr__nfet_01v8 w={nw} l={nl}
+ as={nw*0.29} ad={nw*0.29} ps={2*(nw+0.29)} pd={2*(nw+0.29)}

* pmos, low threshold, so the gate still conducts near 0.9 V at ss and -40 C
xp A ONB B VDD sky130_fd_pr__pfet_01v8_lvt w={pw} l={pl}
+ as={pw*0.29} ad={pw*0.29} ps={2*(pw+0.29)} pd={2*(pw+0.29)}

.ends meesa_tg
