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

The fix taken on main judges READY against the level that it stands for: the old level
from the change of LEVEL until READY's first fall, and the new level after it. The fall is
found from the vectors, not with `meas`, so a READY that never falls gives the run's end as
its fall and the whole run is judged against the old level, where VREF ends half a level
(level 0 to 1) or a whole level (1 to 0) away. A first cut on the sequencer's branch gave
READY a 100 ns window after the registering edge instead; it was not kept, because a READY
that falls late inside that window would pass unseen.

Measured with the fix, at ss from level 0, with the eight-period level-1 cycle (same scratch
copy): READY fell at 61.002 us, rose again at 221 us, and `ready_error_pct = 0.33`. The run
with tests/faults/no_level_ready_clear.patch is the fault check's (`signoff check`, CI).
