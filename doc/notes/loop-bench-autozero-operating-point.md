# Loop bench: autozero operating point at ss

With the doubled array, the loop bench at ss printed an autozero crossing at 1.6 Hz and a
phase margin of 68.5 degrees, while the same deck run by hand crossed at 261 kHz. Under
sign-off the deck runs with the kit's compatibility mode, where the autozero operating point
at ss failed gmin and source stepping and fell back to a transient operating point with the
op-amp off its bias.

The operating-point guesses now include X and O, which sit at VCM in both cases. The
operating point then converges directly, and the autozero loop crosses at 261 kHz with 59.1
degrees at ss (59.5 at tt, 59.0 at ff; `signoff sim signoff/meesa.toml loop --schematic`,
both levels). The transfer loop has 105 to 106 degrees at level 0 and 99 at level 1, where
its crossing halves (30 to 44 kHz).
