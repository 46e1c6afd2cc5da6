# Op-amp at twice the tail current: settling at ss and headroom at ff

To lower the sampled noise, the tail went from four to eight units and Cc from a 36 to a
51 um square, keeping gm1/Cc. With the 20 um input pair, the top bench at ss
(`signoff sim signoff/meesa.toml top --corner ss`, schematic) printed o_step_mv = -1.42, over
the 1 mV allowed at the hold's closing, and a ripple of 1.19 mV. The loop bench read the
transfer loop's unity gain at 38.9 kHz at ss, against 50.8 kHz before.

Cause: at twice the current the 20 um pair moved out of weak inversion, so gm1 rose by about
1.5 rather than 2 while Cc doubled.

Fix, first step: a pair 40 um wide, at the first cut's current density. The loop bench then
read 50.7 kHz at ss again. The noise bench at ff then read Ctot/C34 = 6.66 instead of 6.29 and
an estimate of 711 uV. An operating point at ff showed the mirror's 360 kOhm dropping 0.5 V at
the doubled current, with NA at 1.13 V against the pair's common source at 1.24 V, which left
the pair 0.11 V and let X sit 9 mV from VCM.

Fix, second step: the mirror's resistors halved to about 180 kOhm a side, for the same drop as
before. The loop bench then read 50.7 kHz (transfer) and 275 kHz (autozero) at ss, the noise
bench 6.29 and 577 uV at ff, and the top bench at ss an o_step_mv of -0.49 (commit 6046bbd).

None of this was kept. With the low-threshold input pair that the supply-ripple work needed,
the degenerated mirror left the pair too little room at ff, and the op-amp went back to its
first-cut tail, Cc and mirror (see the note on the sampled-noise estimate).
