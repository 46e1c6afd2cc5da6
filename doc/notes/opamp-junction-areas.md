# Op-amp devices without junction areas

The first op-amp netlist gave source and drain areas to the tail and the second
stage's load only. The input pair, the mirror load and the second stage's driver
had none, and ngspice then takes their junction areas as zero, so the first stage's
output and the second stage's input carried no junction capacitance at all.

Fix: every op-amp device now has as, ad, ps and pd for its width and a 0.29 um
diffusion. Between the CI runs of 2026-12-24 before and after the change
(`signoff run signoff/meesa.toml`, schematic), the autozero phase margin moved from
69.7 to 69.6 deg at tt, and no other row figure moved by 1 % (ripple at ss, 0.283
to 0.285 mV, moved the most).
