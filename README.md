# MEESA

MEESA is a 0.60 V switched-capacitor bandgap reference for the transceiver of a
low-power radio chip on SKY130, with a second output level of 1.20 V on one pin (LEVEL)
a five-bit ratio trim (TRIM4..TRIM0, code 16 untrimmed) for setting each die to
0.600 V at 27 C, and a quiet mode (QUIET) in which the hold averages after READY and the
sampled noise falls about four times. It runs from a 1.62 to 1.98 V rail on the chip's
100 kHz clock, draws 8.28 uA at tt against a 9 uA limit, and drives the
synthesizer bias and the receive ADC (2 pF) from a held output. A single substrate
pnp is biased in turn at 8I and I by switched, cascoded PMOS sources. Four MIM
capacitors store VBE and the difference in VBE (54 mV at 27 C), apply a gain of
about ten to the difference and scale the sum to 0.60 V. The current is from the CI
run of commit 95e2258 below, with the extracted core, and the difference in VBE from the pnp bench
(`signoff sim signoff/meesa.toml pnp`, schematic). The core has no resistor. An offset-cancelling op-amp moves the charge of
each six-period cycle (eight at level 1) to its output, which a hold capacitor samples
at the end of the cycle. A power-on reset holds the sequencer in reset until the supply
is up, so EN may already be high at power-up, and a brown-out detector holds READY low
while the supply is too low for the reference to hold 1 %.

```
             VBP, VBPC                       VCM
  bias ---+--------------+------------------------+
          |              |                        |
          v              v                        v
         BOR        core: pnp, 8 sources,    op-amp (+ at VCM)
          |         C1..C4, trim, switches <--- X, O --->
          v              ^                        | O
  sequencer -- switches -+                        v
    ^   |  +------------ HOLD ----------------> hold --> VREF (2 pF)
    |   +------------- READY
  EN, CLK, LEVEL, TRIM, POR
```

## Results

Figures come from the `.ci/run` of commit edc1f41 on 2026-12-27 (`signoff run
signoff/meesa.toml` and `signoff run signoff/core.toml`, whole, on a fresh clone with an
empty HOME), at level 0 and code 16 unless a row says otherwise. Both configurations
ended in SIGNOFF PASS. Wherever a bench
holds the core, `meesa_core`, it simulates the extracted layout (Magic, capacitance only,
drawn by `make core`); the other blocks are their transistor-level schematics with
estimated wire loads, the sequencer synthesised to kit cells. The benches that hold VDD
steady in each transient and read no supply current take the sequencer as its logic view
instead: the same cell netlist as XSPICE gates and flops, which `make seq` checks against
the kit cells' Verilog (design note CI time). The view column says which for each row. The worst corner is over tt (1.8 V, 27 C), ss (1.62 V, -40 C) and ff
(1.98 V, 85 C).

| row | limit | tt | worst corner | bench | view |
|---|---|---|---|---|---|
| function_typical | 0.588 to 0.612 V | 0.59880 V | tt alone | top | extracted core |
| vref | 0.588 to 0.612 V | 0.59880 V | 0.59648 V (ff) | top | extracted core |
| tc | at most 60 ppm/C (30 stretch) | 20.8 ppm/C | 23.7 ppm/C (ff) | tc | extracted core, sequencer as logic view |
| sigma | at most 5 mV (3 stretch) | 1.30 mV over 30 samples, untrimmed | tt alone | mc | extracted core, sequencer as logic view |
| line | at most 3 mV | 0.12 mV | 0.15 mV (ff) | line | extracted core, sequencer as logic view |
| ripple | at most 2 mV peak to peak | 0.29 mV | 0.43 mV (ff) | top | extracted core |
| settling | at most 25 periods | 15.2 periods | 15.2 periods (ss, the row's corner) | top | extracted core |
| supply_current | at most 9 uA | 8.28 uA | tt alone | top | extracted core |
| stability | at least 45 deg | 63.4 deg | 62.4 deg (ff) | loop | extracted core |
| startup | at most 20 us | 8.8 us | 9.7 us (ss) | startup | schematic (the bench holds the bias alone) |
| model | at most 2 mV | 0.054 mV | 0.24 mV (ff) | model | model against transistors, extracted core (sequencer as logic view from the running reference) |
| sequencer_bench, sequencer_reset | no failure, no unknown output | 0 failures, 0 unknown outputs | one run, around the model at the three corners' parameters | sequencer | RTL in the model; RTL and synthesised netlist in Icarus |
| setup_slack, hold_slack, routing | slack at least 0 ns, no violation | 48.16 ns setup, 0.097 ns hold, 0 violations | slow and fast Liberty, timed by the flow script | flow | routed layout, the flow's own parasitics |

The settling figure at tt is the top bench's printout at tt, which no row reads.
The model row compares the behavioural model with the transistors at the five
temperatures of the tc bench, with parameters fitted from block runs that the bench
makes at the same corner (the behavioural model note). The sequencer is taken through
the stock OpenROAD flow on sky130_fd_sc_hd, and its routed layout is timed at 120 kHz
with 5% derates, once with the slow Liberty (ss_n40C_1v60) and once with the fast one
(ff_n40C_1v95), each on the flow's own extraction. The worst setup slack (slow) is on the
50 ns bound from EN and the power-on reset to the flops' clear pins, and the worst hold
slack (fast) is on the synchroniser's second stage. The datasheet (`doc/datasheet.md`)
opens with the error budget and gives the characteristics over the corners.

The project holds itself to a few rows of its own, in the same run:

| own row | limit | figure | corners | bench | view |
|---|---|---|---|---|---|
| ready_error, largest VREF error while READY is asserted, from EN | at most 6 mV | 0.29 mV at tt, 0.43 mV worst (ff) | tt, ss, ff | top | extracted core |
| ramp_ready_error, the same with VDD ramping in 100 us and EN high, from zero and from forced flop states | at most 6 mV | 0.43 mV worst (ff, from zero) | ss, ff | ramp | extracted core |
| ramp_vref, VREF after that ramp | 0.588 to 0.612 V | 0.59645 to 0.59865 V | ss, ff | ramp | extracted core |
| ramp_ready_error_1ms and ramp_vref_1ms, a 1 ms ramp | at most 6 mV; 0.588 to 0.612 V | 0.40 mV worst (ff); 0.59680 to 0.59851 V | ss, ff | ramp | extracted core |
| ramp_ready_error_stall and ramp_vref_stall, VDD stalled 600 us at 1.50 V (ss) or 1.35 V (ff) | at most 6 mV; 0.588 to 0.612 V | 0.43 mV worst (ff); 0.59646 to 0.59851 V | ss, ff | ramp | extracted core |
| dip_ready_error, VDD dipped for 20 us to 1.35 V and to 1.0 V with EN high | at most 6 mV | 0.37 mV worst (ff) | ss, ff | dip | extracted core |
| dip_vref and dip_bias, VREF and the bias current after the dip | 0.588 to 0.612 V; 0.95 to 1.05 of before | 0.59683 to 0.59865 V; 0.999997 to 1.00020 | ss, ff | dip | extracted core |
| brown_out_release, supply at which BOR_N rises on a slow ramp | at most 1.6 V | 1.460 V at tt, 1.465 V worst (ff) | tt, ss, ff | bor | schematic (the bench holds the bias and the detector alone) |
| bias_restart, bias current after the loop was stopped with BIAS_EN high | 0.95 to 1.05 of before | 1.000 at every corner | tt, ss, ff | startup | schematic |
| pulse_ready_error, after EN low for 2 ns, 20 ns and one period in each phase | at most 6 mV | 0.16 mV worst, 15 runs | ss | pulse | extracted core |
| pulse_vref, VREF after that restart | 0.588 to 0.612 V | 0.59851 to 0.59864 V | ss | pulse | extracted core |
| pulse_ready_fall, READY's fall after EN's, from the driver's input | at most 100 ns | 0.93 ns | ss | pulse | extracted core |
| supply_ripple, held output with 20 mV peak on VDD at 10 and 12.5 kHz | at most 2 mV (0.5 mV stretch at tt) | 0.19 mV at tt, 0.30 mV worst (ss) | tt, ss, ff | supply | extracted core |
| por_release, supply at which the power-on reset releases | 1.2 to 1.55 V | 1.40 V at tt, 1.32 to 1.48 V | tt, ss, ff | por | schematic (the bench holds the power-on reset alone) |
| por_current, the power-on reset's own current at 1.98 V | at most 50 nA | 17.9 nA at tt, 31.7 nA worst (ff) | tt, ss, ff | por | schematic (the same bench) |
| sequence and level1_sequence, the fifth hold closing from EN in the top bench | 319.9 to 320.1 us; 419.9 to 420.1 us | 320.004 to 320.005 us; 420.004 to 420.005 us | tt, ss, ff | top | extracted core |
| level1_vref, VREF at level 1 | 1.176 to 1.224 V | 1.19197 to 1.19731 V | tt, ss, ff | top | extracted core |
| level1_ripple | at most 2 mV | 0.165 to 0.234 mV | tt, ss, ff | top | extracted core |
| level1_settling, EN to READY at level 1 | at most 25 periods | 19.2 periods | ss | top | extracted core |
| level1_ready_error | at most 12 mV | 0.16 to 0.24 mV | tt, ss, ff | top | extracted core |
| level1_stability | at least 45 deg | 62.4 to 63.4 deg | tt, ss, ff | loop | extracted core |
| level1_tc | at most 60 ppm/C (30 stretch) | 19.6 to 29.3 ppm/C | tt, ss, ff | tc | extracted core, sequencer as logic view |
| level1_line | at most 6 mV | 0.41 to 0.51 mV | tt, ss, ff | line | extracted core, sequencer as logic view |
| level_change_ready_error, LEVEL changed with EN high, both ways | at most 1 % of the new level | 0.68 % worst | ss, ff | level | extracted core, sequencer as logic view |
| trim_step, VREF a code around code 16 | 0.3 to 1.0 mV | 0.631 mV | tt | trim | extracted core, sequencer as logic view |
| trim_range_low and trim_range_high, codes 0 and 31 at 27 C | at most 0.594 V; at least 0.606 V | 0.58810 to 0.58935 V; 0.60773 to 0.60896 V | tt, ss, ff | trim | extracted core, sequencer as logic view |
| trimmed_error, each sample trimmed at 27 C | at most 0.5 mV | 0.27 mV worst, 30 samples | tt | mc | extracted core, sequencer as logic view |
| trimmed_box, each trimmed sample at -40, 27 and 85 C | at most 3 mV (2 mV stretch) | 1.03 to 1.83 mV over 30 samples, the stretch met on these draws (missed by one sample, 2.18 mV, on the kit cells' draws: open items) | tt | mc | extracted core, sequencer as logic view |

The quiet mode's rows and the model's rows at level 1 and at the trim's ends, in the same run:

| own row | limit | figure | corners | bench | view |
|---|---|---|---|---|---|
| quiet_alpha, VREF's move in one averaging update over Cs's held sample less VREF | 0.10 to 0.16 | 0.127, 0.140, 0.126 | tt, ss, ff | quiet, three updates | extracted core, sequencer as logic view |
| quiet_settled, VREF less Cs's sample at the end of P4 after 30 averaging updates | at most 0.1 mV either way | +0.041, +0.019, +0.033 mV | tt, ss, ff | quiet | extracted core, sequencer as logic view |
| quiet_vref_shift, VREF in quiet mode less VREF in the direct mode | at most 1 mV either way | +0.26, +0.15, +0.35 mV | tt, ss, ff | quiet | extracted core, sequencer as logic view |
| quiet_ready_error, QUIET turned on and off with EN high | at most 6 mV | 0.17 and 0.17 mV (ss), 0.42 and 0.43 mV (ff) | ss, ff | mode | extracted core, sequencer as logic view |
| quiet_load, VREF less Cs's sample after 24 updates with an ADC-like load drawing 0.65 fC an update | at most 1 mV either way | -0.91 mV | tt | load | extracted core, sequencer as logic view |
| model_level1, model against transistors at level 1, five temperatures | at most 2 mV | 0.16, 0.28, 0.24 mV | tt, ss, ff | model | model against transistors, extracted core (sequencer as logic view from the running reference) |
| model_trim, model against transistors at codes 0 and 31, 27 C | at most 2 mV | 0.010 and 0.011 mV | tt | model | model against transistors, extracted core (sequencer as logic view from the running reference) |

The quiet-mode noise estimate, 0.22 mV rms at tt (`make noise`, schematic), has no row yet
(open items).

The drawn core has its own configuration, `signoff/core.toml`, which passes in the same
CI run: DRC in the kit's KLayout deck and in Magic, LVS against `spice/meesa_core.sp`,
extraction, and two rows of its own on the extracted core
alone, which read the capacitor ratios seen from X with the couplings to X included
(`benches/ratios.sp`). The core is 10,734 um2.

| own row of the core | limit | tt | ss | ff |
|---|---|---|---|---|
| ratio_c1_c2, C1/C2 (whole units 204/21 = 9.7143) | 9.705 to 9.724 | 9.7130 | 9.7132 | 9.7127 |
| ratio_c2_c34, C2/(C3 + C4) (whole units 21/43 = 0.48837) | 0.48817 to 0.48858 | 0.48839 | 0.48839 | 0.48839 |

Beyond the 1.022 fF that every unit carries alike, the extraction puts 0.08 fF from X
to E, 0.08 fF to C2L, 0.04 fF to C34F and 0.081 fF to O, against bounds of 5, 0.5, 0.5
and 0.5 fF, and 581 fF from X to VSS, which cancels in the ratio (note on the drawn core).

The top bench of the same run also prints each block's average supply
current at tt (extracted core): 4.38 uA in the op-amp, 2.06 uA in the core, 1.27 uA in the
bias, 0.50 uA in the brown-out detector, 0.06 uA in the sequencer and 0.02 uA in the
power-on reset. From EN, the bias gets two periods to settle before the first sample. The first
hold update starts from the cleared output and lands high (16.5 mV at ss in that run, the
top bench's `vref_update_1`). The second starts near O and settles, and READY waits for it.

The sampled noise of the held output is an estimate, because ngspice has no periodic
noise analysis and its devices are silent in transient. The noise bench (`make noise`,
on the schematic, the core's too) puts it at 0.78 mV rms at tt, 0.64 mV at ss and
0.93 mV at ff (commit 95e2258), above the plan's 0.3 mV budget, and the open-items list carries it.

Each block's shortest bench was run once at the crossings of the ranges, outside CI
(`make crossings` on commit 95e2258, the crossings note), and no block stopped working.
The ripple is largest at ff, 85 C with res and cap high, where the bias current is
lowest: 0.90 mV at 1.98 V and 0.88 mV at 1.62 V (0.71 and 0.81 mV at level 1), which the
crossings configuration holds to 2 mV in rows of its own (`passives_high_ripple` and
`passives_high_level1_ripple`). With a 120 kHz clock every figure holds at ss, but the
ripple at that crossing is 2.10 mV, so 100 kHz is the highest clock over the whole range.

| bench | runs | time a run, one thread | in all |
|---|---|---|---|
| bor | 3 | 1 to 2 s | 0.1 min |
| dip | 4 | 613 to 880 s | 49.1 min |
| level | 4 | 14 to 18 s | 1.1 min |
| line | 6 | 14 to 16 s | 1.5 min |
| load | 1 | 117 s | 1.9 min |
| loop | 6 | 1 s | 0.1 min |
| mc | 30 | 19 to 35 s | 12.5 min |
| mode | 4 | 16 to 20 s | 1.1 min |
| por | 3 | 8 to 11 s | 0.5 min |
| pulse | 15 | 564 to 670 s | 157.7 min |
| quiet | 6 | 13 to 110 s | 5.9 min |
| ramp | 8 | 875 to 2461 s | 219.0 min |
| startup | 3 | 7 to 8 s | 0.4 min |
| supply | 6 | 415 to 647 s | 50.2 min |
| tc | 6 | 35 to 43 s | 3.9 min |
| top | 6 | 438 to 618 s | 52.2 min |
| trim | 4 | 14 to 17 s | 1.0 min |
| all | 115 |  | 558.1 min |

Times are wall-clock times of the CI run above, from each run's start to its log, with up
to eight runs sharing the machine; the CI log prints them after every sign-off run. The
command benches (model, sequencer, flow) are not in the table. The benches on the
sequencer's logic view (level, line, load, mc, mode, quiet, tc, trim) took 29 core-minutes
together, where the same benches took 727 on the kit cells in the CI run of commit 95e2258
on the same machine (which other runs shared for part of its time, and whose one tc run that
timed out is not counted). The whole `.ci/run` took 91 min (its spec check of `signoff/meesa.toml` 81 min,
its faults check 9 min), over the 30-minute aim, and the open-items list carries it
(design note CI time): the runs that keep the kit cells because VDD or EN moves (ramp,
pulse, dip, supply ripple) and the top bench make 528 of the 558 core-minutes. The supply,
pulse and dip benches start from the running reference and are over the one-minute aim for
such a bench, which the open-items list also carries.

## Use

Run the whole reference from enable at one corner and temperature, and print its
figures, at level 0 or 1 and at any trim code (16 is the untrimmed design):

    make sim CORNER=tt TEMP=27
    make sim CORNER=ss TEMP=-40 LEVEL=1 TRIM=20
    make sim QUIET=1

In quiet mode the top bench prints the third share closing (`share_close_us`) in place of
the fifth hold closing, which that mode does not have, so `signoff sim` reports the two
sequence rows as not measured and exits non-zero although every figure is printed.

Draw the core, check it and extract it:

    make core        # build/layout/meesa_core.gds from layout/meesa_core.py
    make drc         # the kit's KLayout deck and Magic
    make lvs
    make pex         # extraction, its couplings to X, and the top bench on it at CORNER
    make layout-plot # doc/core-layout.png

Other targets run one bench at its corners (`make tc` and `make line`, which take LEVEL
and TRIM too, `mc`, which prints each sample's figures at code 16 and after its trim,
`trim`, `level`, `loop`, `startup`, `ramp`, `dip`, `bor`, `pulse`, `supply`, `noise`,
which prints the direct and the quiet-mode noise estimates, `droop`, and for the quiet
mode `quiet`, `mode`, `load` and `hold`, the hold block alone), record VREF at every trim code (`make trim-sweep`, into `doc/trim-sweep.csv`),
run the sequencer's testbench
and reset test in Icarus (`make sequencer`), record the supply-ripple sweep (`make
ripple-sweep`, into `doc/ripple-sweep.csv`, after the held shift at the synchronous
frequencies of `make ripple-phases` in `doc/ripple-phases.csv`), or run every block's
bench at the crossings of the ranges (`make crossings`).

Take the sequencer through the stock OpenROAD flow to a routed, filled layout in
`build/run/flow`, and print its worst slack at the slow and fast corners and the
detailed router's violations (about 70 s on two cores):

    make flow

Compare the behavioural model (`rtl/meesa_model.sv`) with the transistors at one
corner, print the error budget from a corner's parameters, and record the model's long
sweeps at tt's parameters:

    make model CORNER=ss   # block runs, fit, rtl/params/ss/meesa_model_params.svh, figures
    make budget CORNER=ss
    make sweep PLOT_PYTHON=/path/to/python-with-matplotlib
    make quiet-plot PLOT_PYTHON=/path/to/python-with-matplotlib

`make model` runs the model bench at every setting that a model row names at that
corner (level 0 at code 16, level 1, and codes 0 and 31), two runs at a time (`JOBS`),
which took 14.6 to 18.3 minutes a corner with two corners running at once. `make sweep` writes
`doc/model-sweep.csv` and `doc/model-sweep.png` from the model alone, and `make quiet-plot`
writes `doc/model-quiet.csv` and `doc/model-quiet.png`, VREF over the 40 updates after
READY in both modes with the sampled-noise estimate drawn once an update. A testbench that
instantiates `meesa_model` compiles it with the sequencer and the parameters of its
corner, for example `iverilog -g2012 -I rtl/params/tt rtl/meesa_model.sv
rtl/meesa_seq.sv tb.sv`. After `make test`, `make plots PLOT_PYTHON=...` draws the
datasheet's plots under `doc/plots/` from that run's folders.

Run the tests (the sequencer's synthesis, the unit tests, and `signoff run` on each
configuration in `signoff/`):

    make test

`make test` needs `signoff`, the sign-off command installed on the design machines.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failing item stands on the open-items list, `signoff/pending`,
which `make test` prints. Other tools: ngspice 45, yosys with `read_slang`, Icarus 13,
Magic, Netgen, KLayout, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, GNU
time (the flow calls it), Python 3 with NumPy, a Python with the `klayout` module named
by `PYTHON_EXE` (it runs the layout script), and the sky130A PDK under `PDK_ROOT`. The
plots need matplotlib, which `make test` does not use; we take it from PyPI into a
virtual environment of its own and name its Python in `PLOT_PYTHON`.

## Files

| path | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and `meesa_top.sp` |
| `rtl/` | the sequencer, its synthesis script, the netlist writer, the behavioural model and its fitted parameters a corner (`params/`), the sequencer's testbench and reset test; `flow/` holds the OpenROAD flow configuration, constraints and timing script |
| `layout/` | the core's layout script and its parts, the couplings reader and the picture script |
| `benches/` | ngspice testbenches, one a figure group, and the scripts of the command benches; `model/` holds the model bench, its block decks, fit, budget and sweep |
| `signoff/` | the sign-off configuration, the locked limits and the open items; `crossings/` holds the corners of the crossing runs |
| `doc/` | the datasheet and its plots, the design review table, the design notes, the layout picture and the recorded sweeps |
| `tests/` | unit tests, their inputs and the planted faults |
