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
