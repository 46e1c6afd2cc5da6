# MEESA 0.60 V switched-capacitor reference

MEESA gives 0.60 V from a 1.62 to 1.98 V rail on SKY130 for the synthesizer bias and the
receive ADC of a low-power radio. One substrate pnp is biased in turn at 8I and I by
switched, cascoded PMOS sources, and four MIM capacitors store VBE(8I) and the difference
in VBE. The difference gets a gain of about ten (C1/C2), the sum is scaled to 0.60 V (C2
over C3 + C4), and an offset-cancelling op-amp moves the result to its output once every
six clock periods. A hold capacitor samples the op-amp's output at the end of each cycle
and drives the 2 pF load between updates. There is no trim, so every figure below is
untrimmed.

## Error budget

Every source below is untrimmed, at tt (1.8 V, 27 C). The systematic terms are the
model's, whose parameters come from block runs on the extracted core and the schematics
of the other blocks at that corner (the behavioural model note); together with the
ideal charge balance they give 599.33 mV against 599.34 mV on transistors. The other
figures are the transistors' own. The last column says which view each figure comes
from.

| source | figure at tt | ss, ff | run | view |
|---|---|---|---|---|
| capacitor ratio, extracted capacitances seen from X against whole units | +0.03 mV | +0.03, +0.04 mV | model bench, AC from X (`caps.sp`) | extracted core |
| capacitor ratio, unit mismatch (2.8 % over the root of a unit's area, every unit independent) | 1.04 mV sigma | 1.04, 1.04 mV | `budget.py` on the extracted capacitances | model, estimate |
| current ratio, 8I against I with the pnp's beta (a = 1.026) | +3.13 mV | +3.20, +3.08 mV | model bench, core operating points (`core.sp`) | extracted core |
| VBE curvature, box of VREF from -40 to 85 C | 1.52 mV | 1.44, 1.70 mV | tc | extracted core |
| charge injection of az on X (-1.0 fC at tt) | +0.99 mV | +0.67, +1.46 mV | model bench, az's step on X (`inject.sp`) | extracted core |
| charge injection of the hold switch | -0.22 mV | -0.15, -0.31 mV | model bench, one cycle (`transfer.sp`) | schematic |
| residual offset, the op-amp's finite gain (81 dB) on X's charge | -0.12 mV | -0.10, -0.14 mV | model bench, op-amp gain at O's level | schematic |
| O's coupling to X (0.08 fF) | -0.02 mV | -0.01, -0.02 mV | model bench, `caps.sp` | extracted core |
| line, 1.62 to 1.98 V | 0.33 mV | 0.28, 0.40 mV | line | extracted core |
| all mismatch together, 30 fixed-seed samples | 1.55 mV sigma | | mc | extracted core |

The op-amp's own offset cancels, because X sits at VCM plus the offset both when az
opens and at the end of the transfer. What is left of it is the finite-gain term. The
unit counts were chosen from the pnp bench, whose difference in VBE already holds the
current-ratio term, so that term shows what an exact 8:1 would move and is no error
against 0.60 V. The held output at tt is 599.34 mV, 0.66 mV under 0.60 V, and 597.33 to
599.34 mV over the corners.

## Pins

| pin | direction | function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground |
| CLK | input | 100 kHz clock from the chip |
| EN | input | enable, asynchronous, active high |
| VREF | output | held reference, 0.60 V, for a load of 2 pF |
| READY | output | high while VREF is within 1 % of its final value |

## Operating conditions

| condition | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 1.62 | 1.80 | 1.98 | V |
| temperature | -40 | 27 | 85 | C |
| CLK frequency | | 100 | 120 | kHz |
| VREF load | | 2 | | pF |

EN may be high while VDD ramps. A power-on reset holds the sequencer in reset until VDD
has passed 1.32 to 1.48 V (the `por_release` row at ff and ss) and then lets it start as
from a rising EN. EN may go low at any time, for 2 ns or longer. READY then falls within
1 ns, and the reference restarts from the beginning when EN returns. The clock must run
while READY is used, because a stopped clock leaves READY asserted on a drooping output
(below).

The pulse bench holds EN low for 2 ns, 20 ns and one period in each of the five phases at
ss (`make pulse`, extracted core). In all 15 runs READY fell 0.89 ns after EN's edge at its
driver, was asserted again 15.3 periods after EN returned, and VREF was then within
0.20 mV of its final value.

The clock was run at 120 and 200 kHz in the whole circuit at ss outside sign-off (note on
the crossings of the ranges). At 120 kHz every figure holds. At 200 kHz the transfer is
too short, O is still 2.2 mV from its final value when the hold closes, and the ripple
row is missed, so 120 kHz is the highest clock.

## Electrical characteristics

Over tt (1.8 V, 27 C), ss (1.62 V, -40 C) and ff (1.98 V, 85 C), from the CI run named
under Sources, with the extracted core.

| parameter | min | typ (tt) | max | unit | bench |
|---|---|---|---|---|---|
| VREF, held | 0.59733 (ff) | 0.59934 | 0.59934 | V | top |
| temperature coefficient, box over -40, 0, 27, 55, 85 C | 19.3 (ss) | 20.3 | 22.7 (ff) | ppm/C | tc |
| mismatch sigma of VREF, 30 samples at tt | | 1.55 | | mV | mc |
| VREF change, 1.62 to 1.98 V | 0.28 (ss) | 0.33 | 0.40 (ff) | mV | line |
| held-output ripple into 2 pF | 0.16 (ss) | 0.30 | 0.47 (ff) | mV p-p | top |
| held output, 20 mV peak on VDD at 10 and 12.5 kHz | 0.06 (ff) | 0.11 | 0.21 (ss) | mV p-p | supply |
| EN to READY, VREF within 1 % | | 15.2 | 15.2 (ss) | clock periods | top |
| largest VREF error while READY is asserted | 0.16 (ss) | 0.30 | 0.46 (ff) | mV | top |
| supply current, sequencer included | 4.62 (ss) | 6.25 | 8.17 (ff) | uA | top |
| bias start-up from BIAS_EN | 7.2 (ff) | 8.6 | 10.1 (ss) | us | startup |
| phase margin, autozero and transfer | 65.9 (ff) | 67.0 | 67.0 | deg | loop |
| power-on reset release | 1.32 (ff) | 1.40 | 1.48 (ss) | V | por |

The specification's limits are 0.588 to 0.612 V, 60 ppm/C, 5 mV sigma, 3 mV over the
supply, 2 mV ripple, 25 periods from EN and 9 uA at tt. The startup and por benches hold
the bias and the power-on reset alone, as schematics.

## Start-up

BIAS_EN rises once EN has passed the two-flop synchroniser. P1 of the first cycle lasts
three periods, so the first sample is taken 35 us after BIAS_EN, once the bias and VCM
have settled, and the first hold update ends 8.7 periods after EN. It starts from the
cleared output and lands 28.8 mV high at ss, because the op-amp's output slews into the
hold capacitor and the load and overshoots. The second update starts near O and settles
(0.05 mV from the final value), and READY rises with it, 15.2 periods after EN.

![Held VREF after each update from EN at ss, 1.62 V, -40 C](plots/startup-ss.png)

## Output over temperature

![VREF against temperature at the three corners](plots/vref-temperature.png)

## Mismatch

![VREF over 30 fixed-seed mismatch samples at tt](plots/mismatch.png)

## Sampled noise

The sampled noise of the held output is an estimate, because ngspice has no periodic
noise analysis and its devices are silent in transient. The noise bench (`make noise`,
schematic) runs `.noise` in the autozero and in the transfer configuration through the
real bias, switches, capacitor array and hold, and refers both to VREF. The op-amp's and
the bias block's noise is frozen twice in each cycle, 40 us apart, so its two spectra are
combined with that correlation. The core's and the hold's devices add plainly. The note on
the sampled-noise estimate gives the method.

| term, uV rms at VREF (estimate) | tt | ss | ff |
|---|---|---|---|
| op-amp and bias, both instants combined | 803 | 655 | 954 |
| core's devices (switches, pnp, sources, kT/C on the array) | 166 | 154 | 181 |
| hold switch (kT/C on the hold and the load) | 18.7 | 16.9 | 22.4 |
| total, root-sum-square | 820 | 673 | 971 |

The estimate is above the plan's 0.3 mV rms budget. Most of it is the op-amp's input pair
and mirror in autozero, multiplied by Ctot/C34 (about 6.3). A slower ADC that averages
several updates sees less, because each update is a fresh sample.

## Stopped clock

With the clock stopped low after an update at ff, 85 C (1.98 V), the hold stays open and
VREF droops 0.28 mV/ms through the off hold switch and the clear pull-down. READY stays
asserted. VREF leaves the 1 % window about 20 ms after the clock stops. The figure is
from `make droop` (`benches/droop.sp`, 2 ms with the clock stopped after the second update
from the running state, extracted core).

## Supply ripple

The held output was recorded against the frequency of 20 mV peak on VDD at tt (`make
ripple-sweep`, `doc/ripple-sweep.csv`, extracted core). It stays at 0.11 mV or less up to
12.5 kHz and rises to 0.35 mV at 40 kHz and 0.44 mV at 90 kHz, where VBP's capacitance to
ground takes over from the bias current's own supply gain. At multiples of 16.7 kHz every
update sees the same ripple phase, so the held output does not move from one update to
the next, and those points are drawn apart. The held value is shifted instead, by an amount
that follows the ripple's phase at the cycle. `make ripple-phases` records that shift
against a clean supply at four phases (`doc/ripple-phases.csv`, tt, extracted core). It is
-0.13 to +0.13 mV at 100 kHz and largest at 66.7 kHz, 0.24 mV either way. Sign-off holds
the held output at 10 and 12.5 kHz at every corner (0.21 mV worst, at ss).

![Held output against ripple frequency at tt](plots/supply-ripple.png)

## Model

`rtl/meesa_model.sv` is a real-valued SystemVerilog model of the whole reference around
the real sequencer. It follows the pnp's saturation-current law, the charge balance on X
with the extracted capacitances, az's and the hold switch's charge, the op-amp's finite
gain, its slew and settling, the bias start and the hold's droop, all fitted at each
corner from block runs (the behavioural model note). The model bench compares it with
the transistors at the five temperatures of the tc bench, and from EN on the first two
updates.

| corner | largest difference over five temperatures | model at 27 C | first update from EN, model / transistors | second update, difference |
|---|---|---|---|---|
| tt | 0.02 mV | 599.32 mV | 609.43 / 609.34 mV | -0.03 mV |
| ss | 0.06 mV | 599.87 mV | 625.77 / 627.66 mV | +0.02 mV |
| ff | 0.20 mV | 598.96 mV | 600.53 / 600.14 mV | +0.20 mV |

The specification's bound is 2 mV at every sampled temperature and corner. Long sweeps
run on the model alone (`make sweep`, tt's parameters, `doc/model-sweep.csv`). Over
temperature in 1 C steps VREF spans 597.84 to 599.39 mV, over the supply in 10 mV steps it
moves 0.40 mV, and from 100 to 200 kHz it falls 1.17 mV. Clocks above 120 kHz are outside
the range that the transistors hold their figures at.

![Model sweeps over temperature, supply and clock at tt](model-sweep.png)

## Sequencer

The sequencer (`rtl/meesa_seq.sv`, synthesised to sky130_fd_sc_hd cells) runs six-period
cycles in five phases: P1 reset, P2 sample, P3 transfer for two periods, P4 hold update
and P5 release. A switch that closes and opens on different edges is the AND of a
rising-edge and a falling-edge flop, so no control can glitch. In every cycle after the
first:

| switch | closes | opens |
|---|---|---|
| az | P1 rise | P2 fall |
| e2, g34 | P1 fall | P3 rise |
| hi | P1 fall | P3 fall, first period |
| g2, o34 | P3 fall, first period | P1 rise |
| hold | P4 fall | P5 fall |

The sequencer's testbench runs the RTL inside the model at the three corners' parameters
with EN low for 0.3, 1 and 3 periods in every period of the cycle, power-up with EN high,
and clocks of 80, 100 and 120 kHz, and checks the phases, the gaps between them and that
READY is asserted only while VREF is within 1 % (the sequencer testbench note). A reset
test runs the RTL and the synthesised netlist in Icarus from unknown state, with EN high
from time zero. The stock OpenROAD flow routes the block with no violation, and its
layout has 49.3 ns of setup slack and 0.146 ns of hold slack at the slow and fast corners
with a 120 kHz clock and 5 % derates (`make flow`).

## Layout

![Core layout](core-layout.png)

## Sources

| figures | run | view |
|---|---|---|
| electrical characteristics and the plots of temperature, mismatch and start-up | `.ci/run` of 2026-12-25 on commit 8e7b997 (`signoff run signoff/meesa.toml`, whole, on a fresh clone) | extracted core, startup and por schematic |
| error budget | the model bench's parameters at each corner in the same run (equal to those committed under `rtl/params/`) through `make budget`, and its tc, line and mc benches | as in its table |
| model | the model bench of the same run, and `make sweep` | model against transistors, extracted core |
| sequencer | the sequencer and flow benches of the same run | RTL in the model, synthesised netlist, routed layout |
| sampled noise | `make noise` | schematic, estimate |
| stopped clock | `make droop` | extracted core |
| EN low for 2 ns, 20 ns and one period | `make pulse` | extracted core |
| supply ripple | `make ripple-sweep` | extracted core |
| shift at the synchronous ripple frequencies | `make ripple-phases` | extracted core |

The plots are drawn by `make plots` (`doc/plots/plots.py`) from the folders of a whole
sign-off run and from `doc/ripple-sweep.csv`, and the layout picture by `make
layout-plot`.
