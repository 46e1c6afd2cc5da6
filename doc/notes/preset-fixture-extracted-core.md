# Preset fixture at ss, -40 C, on the extracted core

**Seen.** The first whole sign-off run with the extracted core (`.ci/run` on a fresh clone
of the commit that made every bench draw the core) read tc at 389.1 ppm/C and line at
28.45 mV at ss, against 20.26 ppm/C and 0.33 mV at tt. In both, the one odd reading was
the run at -40 C and 1.62 V: VREF 0.62755 V, where the other temperatures held 0.598 to
0.600 V.

**Cause.** At ss, -40 C and 1.62 V the operating point of the preset fixture did not
converge within ngspice's default 100 Newton iterations, and dynamic gmin stepping,
true gmin stepping and source stepping each failed too. ngspice then fell back to a
transient operating point, which starts VREF from 0 V instead of the preset 0.6 V, so
two cycles left VREF at the first update's value. A copy of the line deck that ran only
the operating point (`tran 50n 1u`, with the sign-off tool's ngspice start-up file)
showed VREF at 0 V at t = 0 and the three failed steppings. The same deck converged with
other start-up settings, so the failure sits at the edge of the iteration limit, and
the schematic core had only just passed it.

**Fix.** The fixture allows 500 Newton iterations for the operating point
(`.option itl1=500`). The copy then converged by true gmin stepping with VREF at 0.6 V
at t = 0.

**Run.** `signoff sim signoff/meesa.toml tc --corner ss` and `line --corner ss`, extracted
core, 2026-12-25: tc 19.26 ppm/C and line 0.280 mV at ss. `pulse --corner ss`,
`supply --corner tt` and `mc --corner tt` read as before the fix (pulse VREF 0.59882 V,
supply ripple 0.1129 mV, sigma 1.546 mV).
