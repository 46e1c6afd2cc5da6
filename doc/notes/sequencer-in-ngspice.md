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
