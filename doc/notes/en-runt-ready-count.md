# A 2 ns EN runt left the ready count set

## What was seen

In the CI run of the pulse bench at ss (extracted core), EN low for 2 ns in P4 gave a
READY error of 599.7 mV: READY rose 1.6 periods after EN returned, with VREF cleared to
0 V. The other 14 runs, the 2 ns runt in the other four phases among them, read 0.16 to
0.19 mV, and the same deck had passed in all 15 runs before the brown-out detector joined
the top level.

## Cause

Run and the count of complete updates are cleared through different gates: run by the
AND of EN and POR_N, the count by the AND of EN, POR_N and BOR_N. A 2 ns low on EN
cleared run, and CLEAR pulled VREF down, but the pulse at the three-input gate's output
did not clear the count flops. Run returns two clock edges later, and READY, the AND of
the count and run, rose with the old count. Whether a runt is wide enough at each gate
depends on the gates' delays, so this can happen on silicon as well as in ngspice.

## Fix

The count and whole_cycle are also cleared synchronously at any clock edge where run is
low (`rtl/meesa_seq.sv`). Run is low for at least one edge after any clear that reached
it, so the count can no longer outlive a cleared run. READY's timing from EN is
unchanged, because whole_cycle is still set during the warm-up. `make sequencer` passes
at the three corners (0 failures, 0 unknown outputs), and the pulse rows are taken again
in the next CI run.

## Seen again

The CI run of commit 8b1a6c6 gave the same 599 mV error with the runt in P1. Its waveforms
showed the count flops changing state inside one ngspice step as BOR_N began to fall, with
no clear missed. That cause and its fix are in the design note on the sequencer in ngspice.
