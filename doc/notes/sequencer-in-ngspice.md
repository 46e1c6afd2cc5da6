# Sequencer flops settling in the wrong state

The first whole-circuit runs at tt showed the synthesised sequencer counting
wrongly: phases of five or seven periods, posedge flops changing on falling clock
edges, and READY at 65 us or 265 us instead of 135 us. The RTL and the gate-level
Verilog of the same netlist (Icarus with the kit's functional models) both gave the
right sequence, so the SPICE netlist and its pin order were not at fault.

A single `sky130_fd_sc_hd__dfrtn_1` fed by a `dfrtp_1` showed the cause. Its master
latch lost the captured bit at the falling edge with a 20 ns maximum step, and kept
it with a 1 ns or a 0.5 us maximum step. The kit's cell netlists carry no parasitic
capacitance, so the latches' internal nodes hold almost no charge. ngspice's
truncation-error control then accepts steps that cross a flop's transition, and the
bistable loop settles in whichever state Newton finds first. `cshunt` and a tighter
`chgtol` did not help.

We fixed it in two parts. Every simulation runs with `trtol=1`
(`[spice] options` in the sign-off configuration), and the whole-circuit fixture
adds two unconnected pulse sources whose corners fall 3 to 16 ns after each clock
edge, so the steps stay short while the sequencer switches. Neither alone was enough
in the runs made. With both, the transistor-level sequence matched the RTL at tt, ss
and ff (az, hi, g2 and hold edges and READY at 135 us) in the top bench (`signoff
sim signoff/meesa.toml top`, schematic). That bench prints `hold_close_us`, the
fifth hold closing, which must read 300 us. A 10 ns maximum step also works, but it
made a 280 us whole-circuit run take 2 min 15 s instead of 40 s.

A later try of ngspice's default `trtol=7`, to shorten the runs, broke the latches
again in a whole-circuit run at tt on the schematic (the sequence went wrong in the
first cycles), so `trtol=1` stays for every bench.

## At ff, after the trim and the second level

Seen: in the CI run of commit 849676f the top bench at ff printed `hold_close_us` 315.001
at level 0 and 380.004 at level 1, against 320.004 and 420.004 at tt and ss. A hand copy
of the ff deck, with HOLD and the clock written out, showed the hold closing at the rising
clock edges of 135, 195 and 315 us, half a period early, in three of the five cycles: the
falling-edge hold flop took its input at the rising edge that moved the phase count. VREF
then followed O while O was still settling, and the ripple read 0.90 mV, where an earlier
run on the circuit before the sequencer's last change had read 0.41 mV. No row read the
sequence, so every row passed.

Cause: the same as above. The buffered clock crosses mid-rail 1 ns after its source's edge
starts and the flops switch right after it, while the first tick came at 3 ns, so at ff a
step could still cross a latch's transition. The sequencer now has 38 flops, twice its
earlier count, and more chances of it.

Fix: a third tick source puts breakpoints 0.5, 1.0, 1.5 and 2.0 ns after every clock edge,
in both fixtures. The top bench's `hold_close_us` is now a row at every corner, at level 0
(`sequence`, 320 us) and at level 1 (`level1_sequence`, 420 us), so a wrong sequence fails
sign-off.

Run: hand copies of the top deck that `signoff sim signoff/meesa.toml top --corner ff`
wrote (extracted core), with and without the tick: every hold edge at a falling clock
edge (80, 140, 200, 260, 320 us), ripple 0.4135 against 0.9041 mV, READY error 0.398
against 0.514 mV, VREF 0.596505 against 0.596506 V; at level 1, `hold_close_us` 420.004,
settling 19.2 against 20.2 periods, ripple 0.230 against 0.253 mV. A second copy with a
fourth source (ticks 2.2 to 2.8 ns after the edge) gave the same sequence and a ripple of
0.4133 mV, so one more source is enough.

## Between clock edges, as BOR_N starts to fall

Seen: in the CI run of commit 8b1a6c6 the pulse bench at ss, EN low for 2 ns in P1, read a
READY error of 599.05 mV, where the other 14 runs read 0.15 to 0.19 mV. A hand copy of the
deck, with the count flops' nodes written out, showed the restart going as designed until
366 ns after the clock edge that raised run again (21.37 us). Then, inside one 5 ns step,
cycles_0, cycles_1 and whole_cycle all changed to 1, master and slave alike, with D low,
the clock high and RESET_B high, which no path in the cell allows. BOR_N had just begun to
fall (the bias was restarting), and 8 ns later its low cleared the three flops again. READY,
the AND of cycles_1, run and count_enable, was high for those 8 ns over a VREF of 0 V.

Cause: the same as above, at an edge that no tick source can follow, because BOR_N comes
from the brown-out detector's comparator. The three flops share count_enable, whose gate
takes BOR_N. A latch node of a kit cell holds under 2 fC, below ngspice's default chgtol of
10 fC, so the truncation-error test never sees a latch change state, and Newton settled all
three latches in their other state. The earlier runt in P4 (note "A 2 ns EN runt left the
ready count set") may have been this too; its waveforms were not kept.

Fix: the pulse deck runs with `chgtol=1e-15`, so the truncation-error test sees a charge of
1 fC and rejects a step in which a latch changes state. We first tried 0.1 fF from every node
to ground (`cshunt=1e-16` for every simulation). It cleared the runs below, but the next CI
run (commit 8c5057e) showed the same 599 mV error with EN low for 20 ns in P1, and
`cshunt=1e-15` moved the change of state to BOR_N's rising edge (24.1 us) in the 2 ns run,
so neither is kept. The synchronous clear of the count when run is low stays, because it is
sound logic.

The option sits in the pulse deck and not in the configuration's `[spice] options`, where it
would cover every bench, because it costs about half as much time again a run and the CI run
is already near its two-hour limit. The dip and ramp benches also see BOR_N move between
clock edges and run at the default chgtol; they have not shown the change of state so far.

Runs: hand copies of the pulse decks that `signoff sim signoff/meesa.toml pulse --corner ss`
and the CI run of commit 8c5057e wrote, first 40 us only, two to five at once:

| deck | option | count flops after the restart | timepoints | time |
|---|---|---|---|---|
| 2 ns, P1 | none | set for 8 ns, READY high | 1102 | 57.0 s |
| 2 ns, P1 | newtrunc | set for 8 ns, READY high | 1102 | 59.5 s |
| 2 ns, P1 | chgtol=1e-15 | stay cleared | 1874 | 81.8 s |
| 2 ns, P1 | chgtol=1e-16 | stay cleared | 3047 | 129.3 s |
| 2 ns, P1 | cshunt=1e-16 | stay cleared | 1098 | 57.9 s |
| 2 ns, P1 | cshunt=1e-15 | set at BOR_N's rise, READY high | 1212 | 64.3 s |
| 20 ns, P1 | cshunt=1e-16 | set for 8 ns, READY high | | 62.5 s |
| 20 ns, P1 | cshunt=1e-15 | stay cleared | | 67.0 s |
| 20 ns, P1 | cshunt=1e-16, chgtol=1e-15 | stay cleared | | 95.8 s |
| 20 ns, P1 | chgtol=1e-15 | stay cleared | | 89.3 s |

The whole 271 us deck at 2 ns in P1 with `chgtol=1e-15` read a READY error of 0.190 mV,
VREF 0.598434 V (0.598424 V without it) and READY 15.3 periods after EN returned, in 277 s
against 179 s.
