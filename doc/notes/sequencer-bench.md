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
| waveform | every output and its complement, sampled midway between clock edges, against the edges in the table below |
| change between edges | an output moves only at a clock edge, or at once when EN or the power-on reset falls |
| e2 with g2 | never both closed, and each closes at least half a period after the other opened (g34 and o34 are the same nets) |
| az first off X | az opens at a falling edge with e2 and hi closed and g2 open, and none of them moves within half a period of it |
| hold window | the hold closes only at P4 fall and opens only at P5 fall |
| reset | 1 ns after EN falls and 1 ns before it rises, every flop is zero, every output is at its reset value and READY is low |
| READY honest | while READY is asserted, VREF is within 1% of the value at which it settles for that clock |

The expected waveform starts at the second rising edge with EN and POR_N both high, where
BIAS_EN rises and CLEAR falls. The first cycle holds P1 for three periods, and az, e2, g34
and hi close at the first falling edge of it. READY rises at the P1 rise that follows the
second hold update, 14 periods after BIAS_EN. In every later cycle:

| switch | closes | opens |
|---|---|---|
| az | P1 rise | P2 fall |
| e2, g34 | P1 fall | P3 rise |
| hi | P1 fall | P3 fall, first period |
| g2, o34 | P3 fall, first period | P1 rise |
| hold | P4 fall | P5 fall |

The settled value is VREF in P1 of the ninth cycle after the first start at each clock.
Every restart opens a segment whose VREF extremes while READY is asserted are judged
against it once it is known.

The cases run one after another in a single simulation, at 100, 80 and 120 kHz:

| case | 100 kHz | 80 and 120 kHz |
|---|---|---|
| power-up, VDD from 0 V to the corner's supply in 100 us with EN high and the clock running | yes | |
| restart after the clock change, with EN low | | yes |
| EN low for 0.3, 1 and 3 periods, in each of the six periods of a cycle, once READY has held for a cycle | from 0.65 and 0.15 periods into the period | from 0.65 periods |
| EN low in the second warm-up period (1 period), in P2 of the first cycle (0.3 periods) and during the second hold update (3 periods) | yes | yes |

That makes 84 cases a corner. The outputs are not judged while VDD is below 1 V, because
no logic on the chip reads levels there (the note on power-up with EN already high). The
clock starts 10 ns after time zero so that no clock edge meets one of the model's 20 ns
steps, where the power-on reset releases.

## Reset test

`rtl/meesa_seq_reset_tb.sv` starts four sequencers from unknown state at time zero. Each
output is looked at on every change and every 100 ns, from 10 ns on, so that the unit
delays of the gate-level cells have passed. `unknown_outputs` counts the outputs seen at x
or z in each case, summed over the cases.

| case | EN | power-on reset | clock |
|---|---|---|---|
| EN low at start | rises at 23.3 us | released from time zero | from time zero |
| EN high, power-on reset | high from time zero | releases at 47.1 us | from time zero |
| EN high, no clock in reset | high from time zero | releases at 41.7 us | from 52.2 us |
| EN and reset pulses | rises at 23.3 us, low for 0.3 periods at 213.7 us | low for one period at 407.1 us | from time zero |

A case in which READY never rises after its last release stops the run with an error, so a
netlist whose outputs are stuck at a known level cannot pass. The netlist runs on the kit's
hd Verilog models (`primitives.v`, `sky130_fd_sc_hd.v`) with `FUNCTIONAL` and a unit delay
of 1 ns.

## Results

`signoff sim signoff/meesa.toml sequencer --out build/run/seq_third` with the first cut of
the model and its parameter sets at tt, ss and ff (`make model`) took 38 s on one thread and
gave `failures = 0` (view: RTL sequencer in the model) and `unknown_outputs = 0` (views:
RTL and synthesised netlist).

| parameters | VREF settled, 100 / 80 / 120 kHz | largest error while READY is asserted |
|---|---|---|
| ss | 0.59882 / 0.59883 / 0.59879 V | 0.134 mV |
| tt | 0.59753 / 0.59753 / 0.59752 V | 0.329 mV |
| ff | 0.59932 / 0.59933 / 0.59929 V | 0.224 mV |

## What the bench catches

The planted fault (`tests/faults/phase_overlap.patch`) lets g2 and o34 close at P3 rise, as
e2 and g34 open. On a copy with the patch and `make seq`, `python3 benches/sequencer.py`
printed 234 failures at each parameter set: the e2 to g2 gap (0 us) and the g2
waveforms, in every case but the six that end before the first transfer. The faults check
(`signoff run signoff/meesa.toml --only faults`) found it caught by the row
sequencer_bench, 702 failures at tt.

Three other slips were compiled into the testbench in place of the RTL and run at the ss
parameters.

| slip | failures | cases failing | checks that failed |
|---|---|---|---|
| READY after the first hold update | 156 | 78 of 84 | READY waveform; READY honest, with VREF up to 26.9 mV from its settled value at 100 kHz, 14.2 mV at 80 kHz and 41.2 mV at 120 kHz |
| hold closed through P5 as well | 309 | 78 of 84 | hold window and hold waveforms; READY honest, because VREF then holds O's autozero level (0.467 V) |
| no warm-up periods | 960 | 81 of 84 | every switch waveform; READY stays honest (0.135 mV) |

Without the warm-up READY stays honest in the model, because its VCM does not settle and
its bias has started by the first sample. The transistors were not settled then (the note
on READY on a wrong output at the slow corner), so only the waveform check holds the
warm-up.
