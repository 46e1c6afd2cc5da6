# Level bench counted READY's own fall as an error

With the sequencer that clears its ready count on a level change, the level bench at ss,
from level 0, printed `ready_error_pct = 49.953`, as large as with no clear at all
(`signoff sim signoff/meesa.toml level --corner ss --at level=0 --schematic`, run in a
scratch copy whose power-on reset has BOR_N tied to POR_N, since the brown-out level is
not in this branch yet).

READY fell at 61.002 us, 2.45 ns after the registering P1 rise at 61 us, which is the clock
buffer, the count flop's clock-to-output and READY's gate. The bench counted READY as
asserted from the edge itself, so those 2 ns with VREF still at 0.6 V and a final value of
1.195 V made the whole figure. VREF cannot move until the hold closes at P4 fall, 45 us after
that edge at the earliest.

We now give READY 100 ns after the registering edge before the window opens, the same time
that the pulse_ready_fall row allows it after EN. A READY that is still high after 100 ns
still counts in full. The bench also printed READY's fall and rise with `meas`, which failed
when READY never fell and voided the run, so a sequencer that never cleared READY gave no
figure. They are now printed only when the vectors show the edge, and the fall is given in
ns from the registering edge (`ready_fall_ns`).

Measured after the fix, same command and scratch copy:

| sequencer | ready_fall_ns | ready_us | ready_error_pct |
|---|---|---|---|
| as built | 2.45 | 201 | 0.296 |
| with tests/faults/no_level_ready_clear.patch | not printed, READY never fell | not printed | 49.953 |
