# Short-bench run time

The tc, supply and pulse benches start from the preset fixture and simulate 121 us at
five temperatures (tc), 361 us (supply) and 271 us (pulse). The architecture page (MEESA
architecture, CPU) gives a bench that starts from the running reference at most one minute
a run on one thread. In the CI run
that the README reports, tc took 177 to 215 s a run, supply 66 to 83 s and pulse 59 to
76 s, with up to eight runs sharing the machine.

## Where the time goes

We profiled a copy of the tc deck that `signoff sim signoff/meesa.toml tc --corner tt`
wrote (extracted core), cut to one temperature (27 C), with ngspice's `rusage all`:

| quantity | value |
|---|---|
| circuit equations | 4151 |
| timepoints | 2251, of which 279 rejected |
| Newton iterations | 9391 in the transient, 55 in the operating point |
| transient time | 21.4 s, of which matrix load 14.4 s, factor 3.6 s and solve 1.5 s |

The cost follows the clock edges, not the analogue settling. Of the 1972 accepted
timepoints, about 1480 lie within 20 ns after one of the 24 clock edges, where the flops
switch and the tick sources put eight breakpoints, and 564 steps are shorter than 0.1 ns.
The sequencer holds 640 of the circuit's roughly 760 transistors. With `itl4` at 30 or 100 the
iteration count did not change by one, so no step is cut for lack of Newton convergence.
The rejected steps come from the truncation-error test at trtol=1.

The operating point is cheap where Newton converges directly (55 to 160 iterations). With
KLU it costs 1700 to 2600 iterations, about 10 s, where Newton falls back on gmin
stepping: at 85 C in the tc deck at tt, at ff (85 C) and at ss (-40 C). X floats in the
operating point, because the az switch is open, and its value is set by leakage (0.81 V
at ss, 0.36 V at tt and 85 C, next to VCM).

## Fix

The three decks set `.option klu`. KLU takes the same timesteps as the default sparse
solver (2255 against 2251 timepoints in the profile) and gives every figure to the last
printed digit. Its factor and solve take less than half the time, and the matrix load was
quicker too in every run we made. Paired runs, two at once on the same machine, of hand
copies of the decks that `signoff sim` wrote:

| deck | sparse | KLU |
|---|---|---|
| tc, tt | 128 s, 50643 iterations | 98 s, 51033 iterations |
| supply, tt, 10 kHz | 58 s, 28485 iterations | 49 s, 28426 iterations |
| pulse, ss, phase 1 | 51 s, 22577 iterations | 44 s, 24506 iterations |

KLU made the operating point at ss harder (2618 iterations against 691). The supply and
pulse decks therefore also guess X at 0.9 V and O at 0 V (`.nodeset`). With the guess,
Newton converges directly at ss in 88 iterations. At tt and ff it takes the same path
as without it. The operating point it reaches at ss is the gmin-stepping one to within
12 uV on VBP, and the figures below do not move. In a further paired run at ss, phase 1,
the pulse deck with both changes took 36 s (21970 iterations) against 48 s for the old
deck.

## Runs

Every run is `signoff sim signoff/meesa.toml BENCH --corner C --at NAME=VALUE` on the
extracted core, with one corner and one value a run and two runs at once. The time is from
the deck to its log. The machine carried four to six other ngspice runs before the change
and one to three after it, so these times overstate the gain. The paired runs above
compare the solvers fairly. The supply figure at ff and 10 kHz, 0.0628 mV, was reported
as not measured because the sign-off tool took it for a unit slip. The supply bench now
lists it in `as_printed`, as the top, ramp and pulse benches do for theirs.

| bench, corner | before | after | figure before | figure after |
|---|---|---|---|---|
| tc, tt | 137 s | 84 s | 20.2556 ppm/C | 20.2556 ppm/C |
| tc, ss | 150 s | 83 s | 19.2645 ppm/C | 19.2645 ppm/C |
| tc, ff | 167 s | 97 s | 22.7019 ppm/C | 22.7019 ppm/C |
| supply, tt, 10 and 12.5 kHz | 96, 73 s | 42, 44 s | 0.0936, 0.1129 mV | 0.0937, 0.1128 mV |
| supply, ss, 10 and 12.5 kHz | 81, 74 s | 43, 40 s | 0.1615, 0.2103 mV | 0.1603, 0.2103 mV |
| supply, ff, 10 and 12.5 kHz | 86, 92 s | 51, 53 s | 0.0628, 0.0868 mV | 0.0628, 0.0868 mV |
| pulse, ss, phases 1 to 5 | 60 to 72 s | 35 to 37 s | see below | see below |
| pulse, tt, phases 1 to 5 | 49 to 72 s | 32 to 34 s | see below | see below |
| pulse, ff, phases 1 to 5 | 64 to 82 s | 40 to 47 s | see below | see below |

The tc figures at each temperature are equal to 1 uV. The pulse figures at ss are equal
in every phase: VREF 0.59882 V (0.59890 V in phase 5), READY's fall 0.70 ns (0.696 ns in
phase 1), READY after 15.3 periods, and the error while READY is asserted 0.1365 to
0.1509 mV. At tt and ff READY's fall moved by at most 0.05 ns and nothing else moved.

## Attempts that did not work

Each attempt below was made on hand copies of the decks that `signoff sim` wrote, on the
extracted core.

| attempt | time or iterations | figures |
|---|---|---|
| tc read after the first update (stop at 61 us), with KLU | 63 s at tt | tc 21.36, 21.42 and 22.92 ppm/C at tt, ss and ff, against 20.26, 19.26 and 22.70 |
| no tick sources | 17 % fewer iterations (27 C, tt) | VREF at 120 us 0.08 mV high |
| first tick source dropped and 1 us maximum step, with KLU | 5 % fewer iterations for the tick alone (27 C, tt), tc 89 s at tt | tc within 0.13 ppm/C, but VREF at ss, -40 C 0.09 mV high |
| trtol=2, with KLU | 16 % fewer iterations (27 C, tt) | e2 closed at 111 us in P5, a wrong sequence, and VREF 0.10 mV high |
| method=gear, with KLU | 20 % more iterations (27 C, tt) | VREF within 3 uV |
| bypass=1 | the same iterations (27 C, tt) | VREF 0.72 mV high |

Read after the first update, VREF differed from the figure by up to 0.14 mV (ss, -40 C),
because it still carries part of the preset 0.6 V, which lies 0.2 to 2.7 mV from the
final value. At tt and 27 C the first update closed about 88 % of that distance. The
second update is therefore the figure. The tick sources and trtol=1 keep the sequencer
right, and they also set where the steps fall around each switch edge. Removing the ticks
or raising trtol moved VREF by 0.08 to 0.10 mV at tt, and dropping one tick source with a
1 us maximum step moved it by 0.09 mV at ss, more than the figures may move.

## What is left

The tc bench still needs two cycles at each of five temperatures, about 50000 Newton
iterations. At the 1.5 ms an iteration that KLU reaches on a quiet machine, that is
83 to 97 s a run, over the one-minute aim. Supply and pulse take 32 to 53 s a run on the
same machine. The old decks took 58 s (supply) and 51 s (pulse) in the paired runs
against 66 to 83 s and 59 to 76 s in CI, so under CI's load the slowest of the new runs
(supply at ff, 53 s) may still pass the minute. CI's next run will tell.
