# CI time

## Seen

The whole `.ci/run` of commit 849676f took 77 min on 8 cores, its spec check of
signoff/meesa.toml 67 min, against the 30-minute aim of the MEESA architecture (CPU) and
review item R29. The check ran 508 core-minutes of benches, eight at once: mc 162 (30
samples, four runs each), ramp 100, pulse 56, tc 54, top 37, dip 31, supply 21, line 21,
trim 14, level 11. A tc run took 465 to 650 s there, where the design note Short-bench run
time had 109 to 124 s in CI before the trim and the second level.

## Cause

A copy of the 27 C part of the tc deck that `signoff sim signoff/meesa.toml tc --corner tt`
wrote (extracted core, KLU), run with `rusage all`, against the same profile in the
short-bench note:

| quantity | before the trim and level | now |
|---|---|---|
| circuit equations | 4151 | 9463 |
| accepted timepoints | 1972 | 2015 |
| transient Newton iterations | 9391 | 9350 |
| matrix load time | 14.4 s | 39 s |
| transient time | 21.4 s | 49 s |

The steps and iterations did not change; each iteration costs 2.3 times as much. The
sequencer holds 1541 of the deck's about 1770 transistors (1064 of them in its 38 flops),
where it held 640 before: the two-flop synchronisers and the P1 registers of LEVEL and
the five TRIM bits are 18 flops, and C4's switch phases four more. The kit's transistors
bring internal nodes (the models set rbodymod=1, a body network of three nodes), about
five equations a transistor in this deck, so the equations and the load grow with the
sequencer, although it is idle between clock edges.

A hand run of a written deck must be given the sign-off's start-up file
(`SPICE_USERINIT_DIR=build/signoff/meesa/spice`, which sets `ngbehavior=hsa`). Without it,
ngspice expands the kit's transistor subcircuits in a time that grows with the square of
their count: 62 s for this deck, against 2.3 s with it.

## Attempts

Each on hand copies of the decks that `signoff sim` wrote, at tt unless the row says so,
run in pairs on the same machine.

| attempt | time | figures |
|---|---|---|
| bypass=1, tc deck at 27 C | 43 s against 63 s analysis | VREF 0.599502 V against 0.598802 V, 0.70 mV high: not kept |
| method=gear, tc deck at 27 C | 92 s against 75 s analysis, 3023 timepoints against 2319 | VREF 16 uV high: not kept |
| KLU in the top bench, ss | 235 s against 323 s | every printed figure within 1.5 uV (ready error 0.1690 against 0.1685 mV): kept |
| KLU in the line bench | 172 s against 199 s | line 0.1007 against 0.1012 mV: kept |
| KLU in the ramp bench, ff, 1 ms ramp | stopped unfinished after 1776 s, against 853 s | not kept |

KLU saves about 13 of the 508 core-minutes. Why it is slower in the ramp bench was not
looked into; the bench keeps the default solver. In the next whole CI run (commit ee51a8f,
with KLU in the top and line benches and a third tick source in the fixtures) the benches
took 465 core-minutes, top 24 against 37 and line 17 against 21, and the whole `.ci/run`
76 min.

## The sequencer as a logic view

Profiles of the tc deck put almost all of a step's cost in the sequencer's transistors, and
d_cosim (the RTL in Icarus through XSPICE bridges) could not hold the preset state: its
outputs take no part in the DC operating point. XSPICE's own gates and flops do. So `make
seq` now also writes the synthesised netlist, cell for cell, as XSPICE (`rtl/json2xspice.py`
to `build/rtl/meesa_seq_logic.sp`): each combinational cell a `d_lut` with the truth table
of its Liberty function, each flop a `d_dff` whose initial state is a parameter
`ff_<Q net>`, inputs through `adc_bridge`s at VDD/2, and outputs through `dac_bridge`s that
swing from 0 to the corner's VDD with 0.2 ns edges. `build/rtl/meesa_top_logic.sp` is the
top netlist with only the sequencer's cell changed, remade from `spice/meesa_top.sp` by
every `make seq`. The preset fixture gives the flop states as those parameters;
`benches/include/preset_flops.inc` sets the kit flops' nodes from them.

The logic view draws no current, does not follow a moving VDD, has no mismatch and drives
the switches through ideal sources. So it serves only benches that hold VDD steady in each
transient and read no supply current: tc, mc, trim, line, quiet, load, level and mode, and
the model bench's runs from the running reference (its tc, line and settled decks). The top
bench (supply current and the whole-circuit ripple), ramp, dip, supply ripple, pulse (EN
pulses down to 2 ns, where the kit cells' own response decides what the flops see) and
droop keep the kit cells,
as does the model bench's run from EN.

**Check.** `make seq` runs `rtl/check_logic.py` on every new logic view: one stimulus
(seed 20261227; EN, POR_N and BOR_N pulses, LEVEL, QUIET and the trim code, each changed
1.5 us after a clock edge) drives the logic view in ngspice and the synthesised netlist on
the kit cells' Verilog in Icarus, and every output is compared 3 us after each of 1200
clock edges. On commit 92c3a2b's sequencer: 1200 samples of 31 outputs, 540 changes of
state, every output changing at least 9 times, no difference. With the truth tables'
input order reversed (the planted fault `logic_lut_order`) 920 samples differ.

**Against the kit cells.** Each bench that moved, run by `signoff sim` at every corner and
setting that its rows use (extracted core), against the same runs in the CI run of commit
95e2258 on the kit cells (same circuit):

| bench | runs | largest difference of a row's figure | largest VREF difference |
|---|---|---|---|
| tc | 6 (tt, ss, ff at levels 0 and 1; ss level 1 timed out in that CI run) | 0.21 ppm/C (ff, level 1: 29.07 to 29.28) | 16 uV (ss, -40 C) |
| line | 6 | 0.020 mV (ss: 0.092 to 0.112) | 36 uV (ss, 1.98 V) |
| trim | 4 (tt step, range at tt, ss, ff) | 0.0006 mV in the step, 0.002 mV in the range | 6 uV |
| quiet | 6 | 0.00005 in a, 0.0055 mV in the settled figure | 16 uV (ss) |
| load | 1 | 0.0018 mV | |
| level | 4 | 0.007 % in READY's error (ss, level 0) | 16 uV |
| mode | 4 | 0.016 mV in READY's error (ss, quiet 0: 0.183 to 0.167) | 16 uV |
| mc | 30 samples | other draws: see below | |

The largest differences are at ss, at -40 C; why was not looked into (the view's edges are
0.2 ns at every corner, the kit cells' slower at ss). Each is under 1 % of its row's limit
but for the quiet mode's settled figure (0.0055 of 0.1 mV), and every row's verdict is the
same.

Waveforms, from hand copies of the two tc decks at tt (logic view: the `signoff sim` run
above; kit cells: the CI run of commit 95e2258), cut to 27 C and written with `wrdata`: VREF
differs by at most 11 uV over the 121 us; O and X by up to 2.8 mV while they slew in the
first microseconds of a phase (why was not looked into), and by
at most 0.05 mV 20 ns before each clock edge, where the phases end; READY is the same, the
kit cells' 0.5 mV sag below 1.8 V aside.

The mc bench's samples are not the same samples on the two views. Each sample's seed is the
same, but the kit draws every device's mismatch in turn, and the sequencer's 1541
transistors, which stand before the bias, op-amp, core and hold in the top netlist, no longer
take draws, so the analog devices get other values. On the logic view the 30 samples give
sigma 1.30 mV untrimmed (1.49 mV on the kit cells' draws) and a trimmed box of 1.03 to 1.83
mV (1.00 to 2.18 mV), trimmed_error at most 0.27 mV (0.30 mV). The one sample over the
trimmed box's 2 mV stretch, 2.18 mV, belongs to the kit cells' draws; it stays on the
open-items list (trimmed-box-stretch), as a miss of 1 in the 60 samples of the two runs.

**Time.** In the same `signoff sim` runs, with 30 to 35 ngspice runs sharing the 8 cores,
the six tc runs took about 1.5 min together against 753 to 1739 s each in that CI run, and
the three 30-update quiet runs about 4 min against 37 to 41 min.

## What is left

In the `.ci/run` of commit edc1f41 on a fresh clone, with nothing else on the machine, the
benches ran 558 core-minutes, and the spec check took 81 min and the whole run 91 min.
The benches on the logic view took 29 core-minutes (mc 12.5, quiet 5.9, tc 3.9, load 1.9,
line 1.5, level, mode and trim about 1 each), where the same benches took 727 on the kit
cells in the CI run of commit 95e2258 on the same machine (which other runs shared for part
of its time). What is left is the kit cells' runs where VDD or EN moves: ramp 219
core-minutes (its 1 ms ramp and 600 us stall take 34 to 41 min a run at ss and ff, which
is why the ramp bench has a 60-minute time-out), pulse 158, supply 50 and dip 49, and the
top bench, 52. The longest single run, 2461 s, bounds the check however it is packed. The
30-minute aim stays out of reach with the kit cells in those benches, and the CI time stays
on the open-items list.
