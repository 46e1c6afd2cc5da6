# MEESA 0.60 V switched-capacitor reference

MEESA gives 0.60 V, or 1.20 V with LEVEL high, from a 1.62 to 1.98 V rail on SKY130 for
the synthesizer bias and the receive ADC of a low-power radio. One substrate pnp is biased
in turn at 8I and I by switched, cascoded PMOS sources, and four MIM capacitors store
VBE(8I) and the difference in VBE. The difference gets a gain of about ten (C1/C2), the sum
is scaled to 0.60 V (C2 over C3 + C4, or over C3 alone at level 1), and an
offset-cancelling op-amp moves the result to its output once every six clock periods
(eight at level 1). A hold capacitor samples the op-amp's output at the end of each cycle
and drives the 2 pF load between updates. A five-bit code trims C1 at 27 C in steps of
about 0.64 mV. Every figure below is at level 0 and code 16, the untrimmed design, unless
its section says otherwise.

## Error budget

This budget was made on the array before the trim and the second level (C1 of 204 units,
C2 of 21, C3 + C4 of 43, the CI run of commit 8e7b997) and has not been redone for the
doubled array. On the doubled array the mismatch sigma of VREF is 1.67 mV untrimmed
(Electrical characteristics).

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
| LEVEL | input | output level: low 0.60 V, high 1.20 V |
| QUIET | input | output mode: low direct hold, high averaging after READY (quiet mode) |
| TRIM4..TRIM0 | input | trim code, 0 to 31, TRIM4 the most significant bit; 16 is the untrimmed design |
| VREF | output | held reference, 0.60 V or 1.20 V, for a load of 2 pF |
| READY | output | high while VREF is within 1 % of its final value |

## Operating conditions

| condition | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 1.62 | 1.80 | 1.98 | V |
| temperature | -40 | 27 | 85 | C |
| CLK frequency | | 100 | 100 | kHz |
| VREF load | | 2 | | pF |
| charge drawn from VREF per update, quiet mode | | | 0.65 | fC |
| charge drawn from VREF per update, direct mode | | | 4.3 | fC |

EN may be high while VDD ramps. A power-on reset holds the sequencer in reset until VDD
has passed 1.32 to 1.48 V (the `por_release` row at ff and ss) and then lets it start as
from a rising EN. EN may go low at any time, for 2 ns or longer. READY then falls within
1 ns, and the reference restarts from the beginning when EN returns. The clock must run
while READY is used, because a stopped clock leaves READY asserted on a drooping output
(below).

The charge that the load takes from VREF once a cycle (an ADC's sampling capacitor and
its switch) stands on VREF as an error. In the direct mode each update restores VREF, so
the error is the drop over one cycle, about 0.2 mV a fC into Ch and the load. In quiet mode
it builds up over the updates to about 1.5 mV a fC, because only Cs restores it (quiet
mode, below). The limits above give at most 1 mV at tt in quiet mode and about 1.1 mV
below O's held value in the direct mode.

LEVEL, QUIET and TRIM4..TRIM0 are static settings. Each passes a two-flop synchroniser and is
taken at the clock edge that starts P1 of a cycle, so a change reaches the switches at
the next cycle. A new setting clears the count of complete updates at that edge: READY
falls there, before VREF moves, and rises again after the second update at the new
setting. In the level bench LEVEL changes 5 us into a cycle, and READY falls at 61.002 to 81.002 us, at the next cycle's P1 rise (61 or 81 us).

A brown-out detector beside the bias watches the leg that needs the most supply, the one
that sets the cascode gate VBPC (about 1.45 V at every corner). Once that leg carries less
than three quarters of its current, BOR_N falls, READY falls with it and the count of
complete updates is cleared. On a slow supply ramp BOR_N falls at 1.405 to 1.415 V and
rises again at 1.458 to 1.465 V over tt, ss and ff (`make bor`, schematic of the bias and
the detector). VREF first moves by 1 % with the supply dipped to 1.35 V at ss, -40 C, so
READY is low wherever the reference has left its 1 % window. After the supply returns,
the reference runs on and READY rises after two complete updates. The dip bench drops
VDD for 20 us to 1.35 V and to 1.0 V with EN high at ss and ff (`dip_ready_error` row):
the largest VREF error with READY asserted was 0.17 to 0.35 mV, VREF came back to its
value before the dip, and the bias current after the dip was within 0.001 % of before.
At ss and 1.35 V VREF moved 10 mV while READY was low, and READY returned 153 us after
the supply. A bias loop stopped by a deep dip starts again by itself, because a weak pull-up
re-arms its start-up whenever the loop is not running.

The pulse bench holds EN low for 2 ns, 20 ns and one period in each of the five phases at
ss (`make pulse`, extracted core). In all 15 runs of the CI run named under Sources READY
fell 0.93 ns after EN's edge at its driver, was asserted again 15.3 periods after EN
returned, and VREF was then within 0.19 mV of its final value.

The whole circuit was run with faster clocks outside sign-off (note on the crossings of
the ranges). At ss every figure holds at 120 kHz, and every row even at 200 kHz. At ff,
85 C with res and cap high, where the bias current is lowest, the transfer has too little
time at 120 kHz. O is then 2.4 mV short when the hold closes, and the ripple is 2.1 mV,
over its limit. So 120 kHz has been shown at ss alone, and 100 kHz is the highest clock
over the whole range.

## Electrical characteristics

Over tt (1.8 V, 27 C), ss (1.62 V, -40 C) and ff (1.98 V, 85 C), at level 0 and code 16,
from the runs of commit 1f5147e named under Sources (the mismatch row from an earlier run,
below), with the extracted core.

| parameter | min | typ (tt) | max | unit | bench |
|---|---|---|---|---|---|
| VREF, held | 0.59648 (ff) | 0.59880 | 0.59880 | V | top |
| temperature coefficient, box over -40, 0, 27, 55, 85 C | 19.8 (ss) | 20.8 | 23.7 (ff) | ppm/C | tc |
| mismatch sigma of VREF, 30 samples at tt, untrimmed, four-unit op-amp | | 1.67 | | mV | mc |
| VREF change, 1.62 to 1.98 V | 0.11 (ss) | 0.12 | 0.15 (ff) | mV | line |
| held-output ripple into 2 pF | 0.17 (ss) | 0.29 | 0.43 (ff) | mV p-p | top |
| held output, 20 mV peak on VDD at 10 and 12.5 kHz | 0.14 (ff) | 0.19 | 0.30 (ss) | mV p-p | supply |
| EN to READY, VREF within 1 % | | 15.2 | 15.2 (ss) | clock periods | top |
| largest VREF error while READY is asserted | 0.17 (ss) | 0.29 | 0.43 (ff) | mV | top |
| supply current, sequencer included | 6.12 (ss) | 8.28 | 10.91 (ff) | uA | top |
| bias start-up from BIAS_EN | 7.9 (ff) | 8.8 | 9.7 (ss) | us | startup |
| phase margin, autozero | 62.4 (ff) | 63.4 | 63.4 (tt) | deg | loop |
| power-on reset release | 1.32 (ff) | 1.40 | 1.48 (ss) | V | por |
| brown-out release, rising supply | 1.459 (ss) | 1.460 | 1.465 (ff) | V | bor |
| brown-out trip, falling supply | 1.412 (ff) | 1.414 | 1.414 (ss) | V | bor |

The specification's limits are 0.588 to 0.612 V, 60 ppm/C, 5 mV sigma, 3 mV over the
supply, 2 mV ripple, 25 periods from EN and 9 uA at tt. The mismatch row is from the CI
run of commit ee51a8f, before the op-amp's tail went from four units to six, on the
sequencer's kit cells. The transfer loop's phase margin is 110.6 to 113.2 deg. The
loop bench holds the op-amp, the bias and the hold as schematics, and the startup, por and
bor benches hold the bias, the power-on reset and the brown-out detector alone, as
schematics. The brown-out detector takes 0.50 uA at tt
(0.36 at ss, 0.70 at ff) of the supply current above.

## Start-up

BIAS_EN rises once EN has passed the two-flop synchroniser. P1 of the first cycle lasts
three periods, so the first sample is taken 35 us after BIAS_EN, once the bias and VCM
have settled, and the first hold update ends 8.7 periods after EN. It starts from the
cleared output and lands 35.8 mV high at ss, because the op-amp's output slews into the
hold capacitor and the load and overshoots. The second update starts near O and settles
(0.07 mV from the final value at ss), and READY rises with it, 15.2 periods after EN.

![Held VREF after each update from EN at ss, 1.62 V, -40 C](plots/startup-ss.png)

## Output over temperature

![VREF against temperature at the three corners](plots/vref-temperature.png)

## Second output level

With LEVEL high, C4's far plate stays on VSS in every phase, so only C3 takes the charge
back to O. C3 equals C4 exactly (43 units each), so VREF doubles. C4 stays on X, and the
op-amp sees the same load at both levels. The feedback factor halves, though, and O
travels twice as far, so P3 lasts four periods at level 1 and a cycle takes eight.
Over the corners, from the runs of commit 1f5147e named under Sources, with the extracted
core:

| parameter | tt | ss | ff | unit | bench |
|---|---|---|---|---|---|
| VREF, held | 1.19731 | 1.19649 | 1.19197 | V | top |
| temperature coefficient, box over -40 to 85 C | 21.4 | 19.6 | 29.3 | ppm/C | tc |
| VREF change, 1.62 to 1.98 V | 0.43 | 0.41 | 0.51 | mV | line |
| held-output ripple into 2 pF | 0.165 | 0.234 | 0.192 | mV p-p | top |
| EN to READY, VREF within 1 % | 19.2 | 19.2 | 19.2 | clock periods | top |
| largest VREF error while READY is asserted | 0.165 | 0.236 | 0.186 | mV | top |
| supply current, sequencer included | 8.27 | 6.11 | 10.89 | uA | top |
| phase margin, autozero | 63.4 | 63.1 | 62.4 | deg | loop |

The specification's limits at level 1 are 1.176 to 1.224 V, 60 ppm/C, 6 mV over the
supply, 2 mV of ripple, 25 periods from EN at ss and 12 mV of error while READY is
asserted. A level change with EN high was run both ways at ss and ff (`level` bench):
the largest VREF error while READY was asserted was 0.68 % of the level that READY stood
for (`level_change_ready_error`, at most 1 %), and READY was low for 120 to 160 us.

## Trim

Five of C1's bottom-plate groups (1, 2, 4, 8 and 16 units) sit on E while their bit is set
and on VSS while it is clear, so the total on X does not change with the code. Code n
puts 392 + n units of C1 on E. Code 16 is the untrimmed design, and each code adds one
unit, about 0.64 mV at level 0 (1.28 mV at level 1).

| code | C1 units on E | VREF at tt, 27 C (`make trim-sweep`, extracted core) |
|---|---|---|
| 0 | 392 | 588.67 mV |
| 8 | 400 | 593.74 mV |
| 15 | 407 | 598.17 mV |
| 16 | 408 | 598.80 mV |
| 17 | 409 | 599.43 mV |
| 24 | 416 | 603.86 mV |
| 31 | 423 | 608.30 mV |

The step is 0.631 to 0.635 mV over the 31 code changes, and the range 588.67 to 608.30 mV at tt. The `trim_step` row (0.3 to 1.0 mV a code around code 16, tt) and the `trim_range` rows (code 0 at most 0.594 V and code 31 at least 0.606 V at 27 C, every corner) read the trim bench, in two runs a corner, at codes 15 and 17 (the step) and at codes 0 and 31 (the range). In the CI run named under Sources for the quiet mode the step is 0.632 mV at tt, code 0 reads 588.67, 589.09 and 588.10 mV and code 31 608.30, 608.65 and 607.72 mV at tt, ss and ff.

![VREF against trim code at tt, 27 C](plots/trim.png)

To trim a die, measure VREF at 27 C with code 16 and set the code nearest to
16 + (0.600 V - VREF) / step, with the step read from the die itself at two codes if
needed. The mc bench does exactly this on each of its 30 mismatch samples: it reads VREF
at code 16, sets the code from the nominal step, reads again, corrects the code once with
the step that the sample shows, keeps the better code, and then runs the trimmed sample
at -40 and 85 C.

Over the 30 samples of the CI run (extracted core), VREF at code 16 spans 595.88 to
602.46 mV (1.67 mV sigma), the search picks codes 12 to 23, and the trimmed VREF spans
599.69 to 600.32 mV (0.19 mV sigma), at most 0.32 mV from 0.600 V against the
`trimmed_error` row's 0.5 mV. Over -40, 27 and 85 C each trimmed sample stays within 0.98
to 2.07 mV of 0.600 V (`trimmed_box`, at most 3 mV): the trimmed samples read 598.31 to
599.60 mV at -40 C and 597.93 to 599.49 mV at 85 C, and the farthest point is at 85 C in
18 samples and at -40 C in 12. The trim sets 27 C only, so the curvature of VBE (a box of
1.56 mV at tt in the tc bench, untrimmed) stays. One sample, 2.07 mV at 85 C, misses the 2 mV stretch goal.

## Mismatch

![VREF over 30 fixed-seed mismatch samples at tt, untrimmed and trimmed](plots/mismatch.png)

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
| op-amp and bias, both instants combined | 768 | 624 | 914 |
| core's devices (switches, pnp, sources, kT/C on the array) | 158 | 147 | 170 |
| hold switch (kT/C on the hold and the load) | 20.9 | 18.7 | 24.3 |
| total in the direct mode, root-sum-square | 784 | 641 | 930 |
| a, from one update of a hold block in averaging mode in the same deck | 0.140 | 0.147 | 0.134 |
| total in quiet mode, the direct total times sqrt(a/(2 - a)) | 216 | 181 | 249 |

The figures are from `make noise` on commit 95e2258 (schematic). The direct estimate is above the plan's 0.3 mV rms
budget. Most of it is the op-amp's input pair and mirror in autozero, multiplied by Ctot/C34
(about 6.4). In quiet mode each update keeps 1 - a of the last held value, so the noise of
successive updates is averaged and the estimate falls under the budget. A slower ADC that
averages several updates in the direct mode sees less as well, because each update is a
fresh sample.

## Quiet mode

With QUIET high the hold averages once READY is up. A sampling capacitor Cs (20 x 20 um,
about 0.8 pF) takes O through P4 and shares its charge with Ch and the load from P5 fall to
the next P1 rise, and the hold switch rests. Each update then moves VREF by a =
Cs/(Cs + Ch + CL) of its distance to Cs's sample, so a step decays by 1 - a an update and
the sampled noise falls by sqrt(a/(2 - a)). The updates behind READY stay direct, so READY
rises 15.2 periods after EN in both modes, and a change of QUIET clears READY like a change
of LEVEL. VREF settles where Cs's sample sits at the end of P4, because the charges of Cs's
two identical switches cancel there (note on the averaging hold).

| parameter | direct | quiet | unit | run |
|---|---|---|---|---|
| sampled noise at VREF, tt (estimate) | 0.78 | 0.22 | mV rms | `make noise`, schematic |
| a, share of a step taken each update | 1 | 0.127 (tt), 0.140 (ss), 0.126 (ff) | | quiet bench |
| settling of a step after READY | one update | 1 - a an update, 24 updates to 4 % | | quiet bench |
| VREF, tt | 0.59880 | 0.59902 | V | quiet bench |
| held-output ripple into 2 pF, tt | 0.29 | 0.10 | mV p-p | top bench |
| largest charge per update for 1 mV, tt | about 4 | 0.65 | fC | load bench |
| supply current, tt | 8.283 | 8.285 | uA | top bench |

The step a is read from the first two updates after VREF is preset 2 mV above Cs's sample,
as VREF's move over Cs's held sample less VREF. Cs's own sample switch leaves its charge on
Cs, so this reading is about 10 % under the share of the way to the fixed point (0.141,
0.151 and 0.138 at tt, ss and ff, from the same runs against the final VREF). After 30
updates VREF stands within 0.044 mV of Cs's sample at the end of P4 at every corner, and
0.15 to 0.34 mV above the direct mode's VREF. With QUIET turned on or off with EN high at
ss and ff, VREF stays within 0.41 mV of its value while READY is asserted. These figures
are from the CI run named under Sources for the quiet mode (extracted core), and the rest of
the table from runs of the top and load benches on the commits that built the quiet mode
(800a166 to f508362), except the ripple and supply current, which are the top bench's at tt
on commit 95e2258 (the CI run in the direct mode, `signoff sim` with QUIET high).

From EN in quiet mode at tt the two updates behind READY are direct (the hold closes from
80 to 90 us and from 140 to 150 us), READY rises at 155 us, and from then on the hold switch
rests, Cs samples O in every P4 and shares with VREF from P5 fall to the next P1 rise. O's
value at the end of P4 is 598.971 mV, Cs holds 598.657 mV once its sample switch opens, and
VREF climbs from 598.792 mV by about 0.02 mV an update towards the fixed point near O. These
are read from the waveforms of a hand copy of the top bench's deck with QUIET high (commit
8b1a6c6, extracted core), which printed a ripple of 0.097 mV and a READY error of 0.124 mV.

In quiet mode the picture of 40 updates after READY in the model section shows what the
averaging does to the sampled noise.

## Stopped clock

With the clock stopped low after an update at ff, 85 C (1.98 V), the hold stays open.
VREF moved by -0.05 mV/ms (it rose) in `make droop` (`benches/droop.sp`, 2 ms with the clock
stopped after the second update from the running state, extracted core, commit 800a166),
once the clear pull-down became a T-switch. The single clear device before it took
0.28 mV/ms. The figure is the simulator's junction conductance as much as the kit's
junctions (note on the averaging hold). READY stays asserted while the clock is stopped.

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
the held output at 10 and 12.5 kHz at every corner (0.30 mV worst, at ss and 12.5 kHz, in the
supply bench's run of commit 1f5147e named under Sources).

![Held output against ripple frequency at tt](plots/supply-ripple.png)

## Model

`rtl/meesa_model.sv` is a real-valued SystemVerilog model of the whole reference around
the real sequencer. It follows the pnp's saturation-current law, the charge balance on X
with the extracted capacitances, az's and the hold switch's charge, the op-amp's finite
gain, its slew and settling, the bias start and the hold's droop, all fitted at each
corner from block runs (the behavioural model note). The model bench compares it with
the transistors at the five temperatures of the tc bench and over the supply.

| corner | largest difference over five temperatures | model at 27 C | transistors at 27 C | change from 1.62 to 1.98 V, model / transistors |
|---|---|---|---|---|
| tt | 0.038 mV | 598.80 mV | 598.80 mV | 0.197 / 0.097 mV |
| ss | 0.389 mV | 599.52 mV | 599.18 mV | 0.147 / 0.185 mV |
| ff | 0.263 mV | 598.22 mV | 598.22 mV | 0.129 / 0.138 mV |

The specification's bound is 2 mV at every sampled temperature and corner. The model also
takes LEVEL, the trim code and QUIET. In `make model` at each corner on the change that
added them, it came within 0.19, 0.97 and 0.21 mV of the transistors at level 1 (tt, ss,
ff, five temperatures each) and within 0.004 mV at codes 0 and 31 at tt, 27 C. Long sweeps
run on the model alone (`make sweep`, tt's parameters, `doc/model-sweep.csv`, made on the
earlier array and not redone). Over temperature in 1 C steps VREF spans 597.84 to 599.39
mV, over the supply in 10 mV steps it moves 0.40 mV, and from 100 to 200 kHz it falls 1.17
mV. The transistors hold every figure at 120 kHz at ss but not at ff with res and cap
high (operating conditions), and the sweep labels the points above 120 kHz as outside
their range.

![Model sweeps over temperature, supply and clock at tt](model-sweep.png)

The model's a is fitted from the hold bench together with the fixed point, 0.143 at tt.
The picture shows VREF over the 40 updates after READY in
both modes on the model at tt's parameters, with noise of 0.82 mV rms (the direct estimate of the noise bench before the quiet-mode
work) drawn onto O once an update from one fixed seed (`make quiet-plot`,
`doc/model-quiet.csv`). Over these 40 updates the direct trace has 0.78 mV rms and the quiet
trace 0.25 mV rms.

![VREF over 40 updates after READY, direct and quiet, model at tt](model-quiet.png)

## Sequencer

The sequencer (`rtl/meesa_seq.sv`, synthesised to sky130_fd_sc_hd cells) runs cycles of
five phases: P1 reset, P2 sample, P3 transfer, P4 hold update and P5 release. P3 lasts two
periods at level 0 (a six-period cycle) and four at level 1 (eight periods). A switch that
closes and opens on different edges is the AND of a rising-edge and a falling-edge flop, so
no control can glitch. In every cycle after the first:

| switch | closes | opens |
|---|---|---|
| az | P1 rise | P2 fall |
| e2, g3 | P1 fall | P3 rise |
| g4 | P1 fall at level 0, and stays closed at level 1 | P3 rise at level 0 |
| hi | P1 fall | P3 fall, first period |
| g2, o3 | P3 fall, first period | P1 rise |
| o4 | P3 fall, first period, at level 0 only | P1 rise |
| hold | P4 fall, except in an averaging cycle | P5 fall |
| samp (quiet mode) | P4 rise | P5 rise |
| share (averaging cycles) | P5 fall | P1 rise |

An averaging cycle is one in quiet mode that starts with READY up. The trim switches follow the code registered at the last P1 rise, and stay put in
between. READY is the AND of the count of two complete updates with the run flop, EN,
the power-on reset and BOR_N, so it falls with any of them at once, no later than CLEAR
acts on VREF.

At transistor level the kit's cells carry no parasitic capacitance, and ngspice can settle a
flop in the wrong state when a step crosses its transition; the fixtures keep the steps
short after every clock edge, and the top bench's fifth hold closing is a row at every
corner (`sequence` and `level1_sequence`, 320.004 and 420.004 us in the CI run), so a
wrong sequence fails sign-off (note on sequencer flops settling in the wrong state).

The sequencer's testbench runs the RTL inside the model at the three corners' parameters,
289 cases a corner at clocks of 80, 100 and 120 kHz: EN low for 0.3, 1 and 3 periods in
every period of the cycle and for 2 and 20 ns, power-up with EN high, level and code
changes from every phase, runts on LEVEL, BOR_N low from 2 ns to three periods, and the
same in quiet mode with QUIET turned on and off from every phase. It
checks the phases, the gaps between them, the registered level and code, and that READY
is asserted only while VREF is within 1 % (the sequencer testbench note). A reset
test runs the RTL and the synthesised netlist in Icarus from unknown state, with EN high
from time zero. The stock OpenROAD flow routes the block with no violation, and its
layout has 48.7 ns of setup slack and 0.099 ns of hold slack at the slow and fast corners
with a 120 kHz clock and 5 % derates (`make flow`).

## Layout

![Core layout](core-layout.png)

## Sources

Every run below before commit bbf949d simulated the sequencer on its kit cells. From that
commit on, the tc, mc, trim, line, quiet, load, level and mode benches, and the model
bench's runs from the running reference, take the sequencer as its logic view (design note
CI time).

| figures | run | view |
|---|---|---|
| electrical characteristics but the mismatch row, second level (its table), and the supply ripple's sign-off figure | `signoff sim signoff/meesa.toml` on commit 1f5147e, 2026-12-27, at tt, ss and ff: top at level 0 and 1, tc, line and loop at level 0 and 1, supply at 10 and 12.5 kHz, startup, por and bor; each figure that the project overview, MEESA, gives under Results from the `.ci/run` of commit edc1f41, whose per-corner figures are not kept, reads the same at the digits given there | extracted core, tc and line with the sequencer as logic view; loop, startup, por and bor schematic |
| mismatch sigma, the level change, trim over the samples, brown-out, dip, model, the start-up section and the plots of temperature, mismatch and start-up | `.ci/run` of 2026-12-25 on commit ee51a8f (`signoff run signoff/meesa.toml`, whole, on a fresh clone; SIGNOFF PASS) | extracted core; bor schematic |
| error budget | the model bench's parameters at each corner in the CI run of commit 8e7b997 through `make budget`, and that run's tc, line and mc benches | as in its table |
| model sweeps | `make sweep` on the earlier array | model |
| VREF against trim code | `make trim-sweep` on commit ee51a8f (`doc/trim-sweep.csv`) | extracted core |
| brown-out levels before the detector, dip sweep | the dip bench at ss with BOR_N tied to POR_N (note on supply dips above the reset level) | schematic |
| sequencer | the sequencer and flow benches of the same run | RTL in the model, synthesised netlist, routed layout |
| sampled noise, both modes | `make noise` on commit 95e2258 | schematic, estimate |
| quiet mode, its rows and the trim rows | `.ci/run` of 2026-12-26 on commit b4972f2 (SIGNOFF PASS); the top and load benches on commits 800a166 to f508362 for the rest of the mode table | extracted core |
| 40 updates in both modes | `make quiet-plot` | model |
| stopped clock | `make droop` on commit 800a166 | extracted core |
| EN low for 2 ns, 20 ns and one period | the pulse bench in the `.ci/run` of commit b4972f2 | extracted core |
| supply ripple | `make ripple-sweep` on commit 657e0fb, before the fixtures' third tick source | extracted core |
| shift at the synchronous ripple frequencies | `make ripple-phases` on commit f122c75, before the fixtures' third tick source | extracted core |

The plots are drawn by `make plots` (`doc/plots/plots.py`) from the folders of a whole
sign-off run and from `doc/ripple-sweep.csv` and `doc/trim-sweep.csv`, and the layout
picture by `make layout-plot`.
