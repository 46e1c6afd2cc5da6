# Sequencer testbench and reset test

The sequencer is checked in Icarus by two testbenches, which the `sequencer` command bench
(`benches/sequencer.py`, `make sequencer`) compiles and runs. The first runs the RTL inside
the behavioural model, so that READY can be judged against VREF. The second is a reset test
that runs the RTL and the synthesised netlist on their own. Neither has a process corner,
so the bench runs once, and it runs the first testbench itself with the model's ss, tt and
ff parameter sets.

## Testbench around the model

`rtl/meesa_seq_tb.sv` drives the model's supply, clock and EN, and probes the sequencer
inside it. Every check below counts at most one failure a case, and prints a line with the
case, the check and the time.

| check | rule |
|---|---|
| waveform | every output and its complement, sampled midway between clock edges, against the edges in the tables below, with the level and trim code that the testbench expects to be registered |
| complement | each control and its complement differ 1 ps after any change, once VDD is above 1 V |
| change between edges | an output moves only at a clock edge, or at once when EN, the power-on reset or BOR_N falls |
| e2 with g2, g4 with o4 | never both closed, and each closes at least half a period after the other opened (g3 and o3 are the nets of e2 and g2) |
| az first off X | az opens at a falling edge with e2 and hi closed and g2 open, and none of them moves within half a period of it |
| cycle length | from the third cycle on, six periods from one az close to the next at level 0 and eight at level 1 |
| hold window | the hold closes only at P4 fall and opens only at P5 fall |
| hold while averaging | the hold never closes in an averaging cycle |
| samp window | samp closes only at P4 rise of a cycle whose registered setting has QUIET high, and opens only at P5 rise |
| share window | share closes only at P5 fall of an averaging cycle, and opens only at P1 rise |
| samp with share, share with hold | never both closed, and each closes at least half a period after the other opened |
| READY before CLEAR | READY is low 1 ps after CLEAR rises |
| READY with BOR_N | READY is low 1 ps after BOR_N falls |
| reset | 1 ns after EN falls and 1 ns before it rises, every flop is zero, every output is at its reset value and READY is low |
| READY honest | while READY is asserted, VREF is within 1% of the value at which it settles for that clock |

The expected waveform starts at the second rising edge with EN and POR_N both high, where
BIAS_EN rises and CLEAR falls. The first cycle holds P1 for three periods, and az, e2, g3, g4
and hi close at the first falling edge of it. READY rises at the P1 rise that follows the
second hold update, 14 periods after BIAS_EN at level 0. In every later cycle:

| switch | closes | opens |
|---|---|---|
| az | P1 rise | P2 fall |
| e2, g3 | P1 fall | P3 rise |
| g4 | P1 fall at level 0, and stays closed at level 1 | P3 rise at level 0 |
| hi | P1 fall | P3 fall, first period |
| g2, o3 | P3 fall, first period | P1 rise |
| o4 | P3 fall, first period, at level 0 only | P1 rise |
| hold | P4 fall, except in averaging cycles | P5 fall |
| samp | P4 rise, in cycles with QUIET registered high | P5 rise |
| share | P5 fall, in averaging cycles | P1 rise |

An averaging cycle is one with QUIET registered high and READY up, so the hold's turn is
decided at P4 fall and share's at P5 fall. A brown-out in P4's second half therefore leaves
both open for that cycle, and one in P5's second half leaves share closed until P1 rise.

At level 1, P3 lasts four periods and the cycle eight. The testbench keeps its own copy of the
two synchroniser stages and of the register for LEVEL, QUIET and the code, which takes the
second stage at every rising edge that starts a P1 period, the warm-up's included, and expects
T4 to T0 to follow the register. A new registered setting, QUIET included, clears its count of
complete updates at that edge, so READY is expected low from that P1 rise until the P1 rise
after the second complete update at the new setting. A level change keeps the previous cycle's
g4 through the first half of the registering P1, so o4 opens at the P1 rise and g4 closes at
the P1 fall, as in any level-0 cycle. BOR_N low clears the count at once, and a cycle counts
only if it started with BOR_N high.

Every restart opens a segment whose VREF extremes while READY is asserted are judged against
the settled VREF of their setting (level and code), which is the last VREF seen with READY
held for two whole cycles at that setting. A sample takes the setting of the last hold or
share closing, so a READY that lingers across the registering edge is judged against the old
setting, and a case that moves to a new setting goes on in a segment of its own. Averaging
cycles are judged like the others, because the model averages.

The cases run one after another in a single simulation, at 100, 80 and 120 kHz:

| case | 100 kHz | 80 and 120 kHz |
|---|---|---|
| power-up, VDD from 0 V to the corner's supply in 100 us with EN high and the clock running | yes | |
| restart after the clock change, with EN low | | yes |
| EN low for 0.3, 1 and 3 periods, in each of the six periods of a cycle, once READY has held for a cycle | from 0.65 and 0.15 periods into the period | from 0.65 periods |
| EN low for 2 ns and for 20 ns in each period of a cycle | yes | yes |
| EN low in the second warm-up period (1 period), in P2 of the first cycle (0.3 periods) and during the second hold update (3 periods) | yes | yes |
| level and trim changes (below) | yes | |
| quiet mode (below) | yes | |

The level and trim cases start once READY has held for a cycle, and each waits until its new
setting has been registered before the next starts:

| cases | what changes |
|---|---|
| 5 | LEVEL 0 to 1 and back, from P3, P4, P5 and P1 |
| 9 | EN low for one period in each period of a level-1 cycle, the third and fourth P3 periods among them, and in the warm-up |
| 2 | EN low for 2 ns and 20 ns in the third P3 period at level 1 |
| 6 | LEVEL 1 to 0 from the third P3 period; codes 16 to 17, 0, 31, then level 1 with code 15 and back to level 0 with code 16 |
| 6 | LEVEL pulses of 0.3, 1 and 3 periods, all but one too short to be registered and one that holds through one registering edge |
| 37 | BOR_N low for 2 ns, 20 ns, 0.3, 1 and 3 periods at level 0, from each period of a cycle; a change to level 1, the same five lengths in the third P3 period at level 1, and 0.3 periods in P5 at level 1 |
| 3 | BOR_N low over a level change, EN low while LEVEL moves, and a restart at level 1 |

The quiet-mode cases follow, in the same way:

| cases | what changes |
|---|---|
| 9 | QUIET on and off at level 0, from P1, P2, P3, P4 and P5, with samp or share closed in three of them |
| 5 | QUIET pulses of 0.3, 1 and 3 periods, one of which holds through one registering edge |
| 6 | level 1, then code 21, while averaging; level 0 and QUIET low together from P4 at level 1; level 1, QUIET high and code 9 together; QUIET off and on again at level 1 |
| 23 | at level 1 in quiet mode, EN low for one period in each period of a cycle and in the warm-up, for 2 and 20 ns in P4 and in P5, and BOR_N low for the five lengths in P4 and in P5 |
| 55 | a change to level 0, then in quiet mode EN low for 0.3, 1 and 3 periods in each period of a cycle, for 2 and 20 ns in P4 and in P5, in the warm-up and in P4 of the second cycle, and BOR_N low for the five lengths in each period |
| 3 | BOR_N low over QUIET moving to 0, EN low while QUIET moves to 1, and QUIET off |

That makes 289 cases a parameter set. The outputs
are not judged while VDD is below 1 V, because no logic on the chip reads levels there (the
note on power-up with EN already high). The clock starts 10 ns after time zero so that no
clock edge meets one of the model's 20 ns steps, where the power-on reset releases.

## Reset test

`rtl/meesa_seq_reset_tb.sv` starts four sequencers from unknown state at time zero. Each
output is looked at on every change and every 100 ns, from 10 ns on, so that the unit
delays of the gate-level cells have passed. `unknown_outputs` counts the outputs seen at x
or z in each case, summed over the cases.

| case | EN | power-on reset and BOR_N | clock | setting |
|---|---|---|---|---|
| EN low at start | rises at 23.3 us | released from time zero | from time zero | level 0, code 16 |
| EN high, power-on reset | high from time zero | both release at 47.1 us | from time zero | level 1, code 21 |
| EN high, no clock in reset | high from time zero | both release at 41.7 us | from 52.2 us | level 0, code 16 |
| EN and reset pulses | rises at 23.3 us, low for 0.3 periods at 213.7 us | reset low for one period at 407.1 us, BOR_N low for 2 ns at 607.1 us | from time zero | level 0, code 10 |

Every case takes QUIET from the testbench's own parameter, and the bench runs the test at
QUIET 0 and at QUIET 1 on each view, so `unknown_outputs` sums four runs. At QUIET 1 the last
case averages after READY, and samp and share move.

A case in which READY never rises after its last release stops the run with an error, so a
netlist whose outputs are stuck at a known level cannot pass. The netlist runs on the kit's
hd Verilog models (`primitives.v`, `sky130_fd_sc_hd.v`) with `FUNCTIONAL` and a unit delay
of 1 ns.

## Results

`make sequencer` (`signoff sim signoff/meesa.toml sequencer --out build/run/sequencer`) on
commit 2ed1c1a took 2 minutes 43 s on one thread and gave `failures = 0` at each parameter
set (view: RTL sequencer in the model) and `unknown_outputs = 0` at QUIET 0 and 1 (views: RTL
and synthesised netlist). At 800a166, before the quiet-mode cases and the second QUIET value
of the reset test, the same command took 1 minute 31 s.

With the model's level, trim and averaging terms in (commit 3ddf39f merged with the model's
work, and the per-setting judgement), the same command took 2 minutes 53 s and again gave no
failure and no unknown output:

| parameters | VREF settled at level 0, code 16, 100 / 80 / 120 kHz | largest error while READY is asserted, share of its setting's settled VREF |
|---|---|---|
| ss | 0.59850 / 0.59851 / 0.59850 V | 0.200 % |
| tt | 0.59880 / 0.59881 / 0.59874 V | 0.075 % |
| ff | 0.59677 / 0.59678 / 0.59674 V | 0.055 % |

## What the bench catches

The planted fault (`tests/faults/phase_overlap.patch`) lets g2 and o3 close at P3 rise, as
e2 and g3 open. @PHASE_OVERLAP@

Five slips were compiled into the testbench in place of the RTL and run at the tt parameters.

| slip | failures | checks that failed |
|---|---|---|
| a change of level does not clear the ready count | 14 | READY waveform, in every case that changes the level or the code (the slip keeps the comparison for neither) |
| P3 two periods long at level 1 | 935 | every switch waveform at level 1, cycle length |
| trim outputs straight from the synchroniser, not the register | 126 | T4 to T0 waveforms |
| g4 following e2 at level 1 | 52 | g4 waveforms |
| BOR_N left out of the count's clear | 73 | READY waveform, change between edges |

The second planted fault (`tests/faults/cs_overlap.patch`) sets both halves of share in P4
as well, so in an averaging cycle share closes at P4 fall while samp is closed until P5 rise.
Run by `make sequencer` on a copy of commit 2ed1c1a with the patch applied, the bench gave
`failures = 300` at each parameter set, in 75 cases: samp with share, share window, and the
share and share_b waveforms.

Nine slips of the quiet mode were compiled into the testbench in place of the RTL and run at
the tt parameters, on the same commit.

| slip | failures | checks that failed |
|---|---|---|
| a change of QUIET does not clear the ready count | 53 | READY, hold and share waveforms, share window |
| the hold closes in averaging cycles too | 300 | hold waveforms, hold while averaging, hold to share gap |
| share closes in every quiet-mode cycle, READY or not | 284 | share waveforms, share window, hold to share gap |
| averaging from the first quiet-mode cycle, before READY | 355 | hold and share waveforms, share window |
| averaging after the first complete update | 335 | hold and share waveforms, share window |
| samp closes in every cycle | 336 | samp waveforms, samp window |
| samp closed through P5 | 312 | samp waveforms, samp window, samp with share |
| samp follows the synchroniser, not the register | 31 | samp waveforms, samp window |
| share open at P1 fall, not P1 rise | 225 | share waveforms, share window |

The earlier READY slips (READY after the first hold update, the hold closed through P5, no
warm-up periods) were not rerun.
