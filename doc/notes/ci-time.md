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

## What is left

The check is bound by the cores: 465 core-minutes on 8 cores is 58 min even when perfectly
packed, and the spec check of commit ee51a8f took 66. Under 30 minutes for the whole CI needs about
a third of today's transistor-level run time. The rows that cost it (30 trimmed samples at
three temperatures, the 1 ms ramp and the 600 us stall, five EN phases at three corners)
are the specification's and the review's, and every bench runs the transistor-level
sequencer. The CI time stays on the open-items list.

## A digital view of the sequencer

Profiles of the tc deck put almost all of a step's cost in the sequencer's transistors, so a
bench that reads only analog figures would run several times faster with the sequencer as
logic inside ngspice (XSPICE's d_cosim, which runs the RTL in Icarus through bridges). A small
test on this machine's ngspice 45 showed the obstacle for our short benches: d_cosim's outputs
take no part in the DC operating point. They read 0 V in the initial transient solution and
take the Verilog's values only after the model's delay (1 ns by default). The preset fixture
needs the running sequencer's switch states, BIAS_EN and CLEAR in the operating point, and with
every output at 0 V there every transmission gate's pmos is on and the bias is powered down.
We did not take it further. XSPICE's own flops do take part in the operating point (a d_dff
with ic=1, through a dac_bridge, read 1.8 V in the same kind of test), so a view of the
synthesised logic in XSPICE gates and flops, each flop with the preset as its initial state,
is the next thing to try.
