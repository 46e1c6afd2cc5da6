# Behavioural model

`rtl/meesa_model.sv` is a real-valued SystemVerilog model of the reference for Icarus
(`iverilog -g2012`). It instantiates the real sequencer as `seq`, so a testbench sees the
same phases and READY as the synthesised logic, and it computes the analog side at the
sequencer's edges and on a 20 ns step in between. Its parameters for one corner are in
`meesa_model_params.svh`, found on the include path. `make model CORNER=tt` (or ss, ff)
fits them from block runs at that corner, compares the model with the transistors at every
setting that a model row names there and copies the file to `rtl/params/CORNER/`.

| port | direction | type | function |
|---|---|---|---|
| vdd | input | real | supply, V |
| clk | input | logic | clock |
| en | input | logic | enable |
| vref | output | real | held output, V |
| ready | output | logic | READY from the sequencer |

| parameter or variable | default | function |
|---|---|---|
| TEMP_C | 27 | temperature, C |
| LOAD_CHARGE_FC | 0 | charge that the load takes from VREF once an update, fC |
| NOISE_MV_RMS | 0 | sampled noise added to O once an update, mV rms |
| NOISE_SEED | 1 | seed of that noise |
| level | 0 | LEVEL |
| quiet | 0 | QUIET |
| trim | 16 | TRIM4..TRIM0 |
| bor_n | 1 | BOR_N |

The first four are module parameters. The last four are variables that a testbench sets by
name (`dut.level = 1'b1`), and the sequencer takes them as it takes its pins. The analog
side never reads them. It follows the sequencer's outputs, so a new setting counts from
the cycle in which the sequencer registers it, as on transistors.

## Equations

The pnp follows its saturation-current law, VBE = (kT/q) ln(I / Is(T)) with
Is(T) = Is0 (T/T0)^XTI exp(q Eg / k (1/T0 - 1/T)), at 8I, where I is the unit current
from the bias. The difference between the two phases is dVBE = (kT/q) ln(8 a), where a
is the current-ratio error (1.026 at 27 C at every corner, because the steered units and
the pnp's beta do not give exactly 8). Both have a line term in VDD.

The charge on X is frozen when az opens and is the same at the end of the transfer. X sits
at VCM at both instants, VCMs when az opens and VCMe at the end, and the two differ only
while VCM is still settling after BIAS_EN. With VBE(8I) on E and C2's plate at the sampling
instant, and VBE(I) on E, C2's plate on VSS and the far plates of C3 and C4 on O at the
end, O settles at

    O = (C1 dVBE + C2 VBE(8I) + Cxo VCMs + CX (VCMe - VCMs) - q_az) / (C34 + Cxo)

where C1, C2 and C34 are the capacitances seen from X in the extracted core (whole units
and their couplings to X together), Cxo is O's own coupling to X, CX is every capacitance
on X and q_az is the charge that az leaves on X when it opens. A change of VCM between the
two instants reaches O multiplied by CX/(C34 + Cxo), which is 7.0 at ss, so a sample taken
with VCM 1 mV short of its final value puts the update 7 mV high. The op-amp's finite gain
A moves X by (O - VCM)/A, which takes CX (O - VCM)/A from the charge. The op-amp's
offset cancels, because X sits at VCM plus the offset at both instants, and what is left
of it is its change with O's level, which is this finite-gain term. The held
output is O when the hold opens plus the hold switch's own step, and it droops by the
hold's leakage over its capacitance until the next update. The supply enters through
VBE and dVBE, and through az's charge and the hold's step, which both grow with the gate
swing (at tt they move VREF by +0.40 mV and -0.12 mV from 1.62 to 1.98 V).

## Level and trim

The sequencer's outputs set the array. C1 is its fixed units plus the trim units that the
code puts on E, C1 = C1fixed + u n(code), where n counts the units of the groups whose bits
are set (1, 2, 4, 8 and 16 units, from `spice/meesa_units.py`) and u is one trim unit as
seen from X (23.48 fF at tt). The groups on VSS stay part of CX. At level 1 G4 stays closed
through the transfer, so C4's far plate stays on VSS and C3 alone takes the place of C34
in the balance above, which doubles O. The model reads G4 when g2 closes, half a period
after G4 has moved at either level.

At level 0 O moves about 0.2 V from VCM in the transfer, and the op-amp's small-signal gain
at O's level serves as A. At level 1 O moves 0.8 V and the gain changes on the way: at tt
the small-signal gain at 1.2 V is 84.2 dB at 27 C and 90.6 dB at 85 C (64.1 dB at ff,
85 C), while the output change over the input change from O at VCM to O at 1.2 V is 81.3
and 80.6 dB. X moves by that input change, so at level 1 A is the large-signal one. The
hold's step and the droop have their own fits at level 1, because the switch's charge and
its leakage change with O's level (at tt, 27 C, the step is -0.23 mV at 0.6 V and
+0.10 mV at 1.2 V).

## Dynamics

The op-amp is a slew-limited integrator (the drive) followed by a slew-limited output
lag, run towards its target with the loop's time constant. When the transfer starts, O
first shares its charge with the far plates of C3 and C4, which come from VSS, and when
the hold closes, O shares its charge with the hold capacitor and the load. Both shares
and both sets of slews and time constants are fitted, because with the hold closed the
output stage slews into about 7 pF and the drive winds up, which gives the overshoot
seen on transistors after the first update. Neither stage rises above VDD. The bias
current rises after BIAS_EN with the time constant whose 5% band is the startup bench's
figure, and the op-amp does nothing until it is half up.

VCM starts from VSS at BIAS_EN. Its two units charge the VCM capacitor (about 13 pF) at a
rate that follows the bias current, S times the bias fraction f, until VCM is close enough
to its final value for the leg's own settling to take over:

    dVCM/dt = min(S f, (VCMfinal - VCM) / tau)

VCM therefore ramps first and then settles with tau. BIAS_EN low pulls VCM to VSS at once,
as the leg's pull-down does. While az is closed the op-amp drives O towards VCM as it is,
and through the transfer the target above is recomputed on every step from VCM and VBE(I)
as they are, so the sampled VCMs and the present VCMe both enter.

At level 1 the transfer is twice as slow, and its last millivolts set the update: on
transistors at ss O is still 1.8 mV short of its settled value when the hold closes, 40 us
into the transfer. The transfer therefore has its own slews, time constants and share at
level 1, fitted as at level 0 on a level-1 cycle. With the hold closed only the loop's time
constant differs from level 0, fitted on the same cycle's hold window, and the slews and
the output lag are level 0's, because in the steady state O is near its target there.

The power-on reset releases at the por bench's release level and delay, and reasserts at
its reassert level. A supply that is already up at time zero counts as released, as in a
transistor bench that starts from its operating point, and a pulse is then forced onto the
sequencer's enable net, because its flops reset only on an edge of enable.

## Quiet mode

In quiet mode the sequencer closes SAMP through P4 in every cycle, and once READY is up it
rests the hold and closes SHARE from P5 fall to P1 rise. When SAMP closes, O shares its
charge with Cs, which then follows O, and when SAMP opens Cs keeps O plus the sample
switch's step p. When SHARE closes, VREF moves by a (the averaging's share, not the
current-ratio error above) of its distance to Cs, and when SHARE opens the share switch's
step s lands on VREF. Between shares VREF droops by d over a cycle, as in direct mode. The fixed point is Cs's sample plus (s - d)/a, and an error
shrinks by 1 - a an update. Cs is taken as a/(1 - a) of the hold capacitor and load.

The load takes LOAD_CHARGE_FC from VREF at each sampling instant (az opening, P2 fall), a
step of Q over the hold capacitor and load. In direct mode the next update restores VREF.
In quiet mode the charge stands on the fixed point as Q/(a CH), about Q/Cs: a run of
`benches/model/model_tb.sv` at tt's parameters with QUIET=1 and 4.2 fC reads VREF 5.1 mV
lower after 44 updates than with none (Q/(a CH) = 6.0 mV less the step Q/CH = 0.85 mV that
the readout, 4 us after the share, comes before), and 0.0001 mV lower in direct mode.

NOISE_MV_RMS adds a normal draw from NOISE_SEED to O's target at each sampling instant,
since the sampled noise is frozen on X when az opens. In direct mode each update carries
it whole, and in quiet mode the shares average it to sqrt(a/(2 - a)) of its rms.

## Parameters and their block runs

`benches/model/run.py` is the model bench (`signoff sim signoff/meesa.toml model`). It
runs these decks at the corner that signoff gives, through its header and netlist (the
extracted core, the other blocks as schematics), and fits every parameter from them
alone. No parameter is fitted to the transistor-level VREF that the model is compared
with.

| term | run | what is read |
|---|---|---|
| Is0, XTI, Eg, a, unit current, line | core.sp | operating points of the extracted core with the bias, HI high and low, at five temperatures, and at 1.62 and 1.98 V |
| C1, C2, C34, Cxo, CX | caps.sp | AC from X of the extracted core, each plate driven in turn, and the op-amp's input on a copy of its own |
| C3, trim unit u | caps.sp | the same, with C3's far plate alone driven, and with E driven at codes 0 and 31; u is the difference over the 31 units of the groups |
| q_az | inject.sp | X's step when az opens, driven by kit cells as the sequencer drives it, times CX, at five temperatures and at 1.62 and 1.98 V |
| A, hold step, clear, droop, hold capacitance | transfer.sp | op-amp gain at O's level, one cycle of core, op-amp and hold from kit-cell drivers (the hold step also at 1.62 and 1.98 V), and the hold alone |
| slews, time constants, shares | transfer.sp | the same cycle's waveform of O at the corner's temperature, fitted on the model's own step |
| bias start | startup.sp | the project's startup bench |
| VCM start, S and tau | startup.sp | the same run, which the model bench also has write BIAS_EN and VCM against time; S and tau are fitted on the model's step to the logarithm of VCM's distance from its final value, with a 10 uV floor, so that the ramp and the last tenth of a millivolt count alike |
| power-on reset | por.sp | the project's por bench |
| level 1: A, hold step, droop | level1.sp | the op-amp's output change over its input change from O at VCM to O at the level-1 target, a level-1 cycle of core, op-amp and hold with G4 held closed (the hold's step on a settled O), and the hold alone at 1.2 V, at five temperatures |
| level 1: slews, time constants, share | level1.sp | the same cycle's waveform at the corner's temperature: the transfer from 12 to 52 us fitted as at level 0 towards O at 132 us, then, with the hold closed at 52 us onto VREF preset at the static estimate of O, the loop's time constant alone |
| a, p, s, each level | hold.sp | the project's hold bench at levels 0 and 1 at the corner's temperature, which also echoes its first update |

The fit of quadratics, the saturation law, the ratio error, the op-amp's grid search and
VCM's start are in `benches/model/fit.py`, with their tests in `tests/test_model_fit.py`.

The hold bench's own alpha, (vref1 - vref0)/(cs1 - vref0), from VREF 5 mV above O, also
holds the share's step and the droop, and at tt it reads 0.134 at level 0 and 0.162 at
level 1. The fit takes the fixed point with it. With off = VREF - Cs at the fixed point,
s - d = a off, and the first update gives vref1 - vref0 = a (cs1 - vref0 + off), so a is
the first update's step over cs1 - vref0 + off, and s = a off + d. The two levels then
agree:

| corner | a, level 0 / 1 | p, level 0 / 1 | s, level 0 / 1 |
|---|---|---|---|
| tt | 0.1427 / 0.1414 | -0.31 / +0.48 mV | +0.041 / -0.056 mV |
| ss | 0.1486 / 0.1496 | -0.20 / +0.22 mV | +0.027 / -0.029 mV |
| ff | 0.1363 / 0.1368 | -0.39 / +0.75 mV | +0.049 / -0.085 mV |

VCM's start as fitted, with the last time VCM is more than 0.1 mV from its final value,
read on the startup run's waveform and on the model's fitted response (`make model`,
`transistor_vcm_settle_us` and `model_vcm_settle_us`):

| corner | S | tau | VCM within 0.1 mV, transistors / model |
|---|---|---|---|
| tt | 27.3 V/us | 2.30 us | 20.2 / 19.0 us |
| ss | 0.0595 V/us | 1.88 us | 22.2 / 22.2 us |
| ff | 27.3 V/us | 2.19 us | 18.3 / 17.8 us |

At tt and ff the search ends with S far above any ramp that VCM shows, so there VCM
settles with tau alone.

At ff the bias current overshoots when it starts, and VCM on transistors passes its final
value by 0.48 mV 12 us after BIAS_EN. The model's VCM only approaches from below, so it
misses that overshoot, which is over long before the first sample.

## Comparison with the transistors

The bench takes LEVEL and the code from the row (`--at level=1`, `--at trim=0`), and
level 0 at code 16 where the row names neither. It runs the model from EN for four
updates and takes the last. At code 16 it does so at -40, 0, 27, 55 and 85 C and runs the
tc bench's own deck at the same level (preset fixture, VREF 4 us after the second update).
At another code it runs both at the corner's temperature only, the transistors in
`settled.sp`, which is the tc deck's run at one temperature. It prints each pair and
`error_mv`, the largest difference, which the rows `model`, `model_level1` and
`model_trim` read. At level 0 and code 16 it also prints, from EN at the corner's
temperature, the first two updates on the model and on transistors (`enable.sp`, the
top bench's drivers, 156 us), and the change from 1.62 to 1.98 V against the line
bench's deck. The tc, settled and line decks take the sequencer as its logic view and the
run from EN its kit cells (design note CI time); the tables below come from runs on the
kit cells throughout.

Level 0, code 16 (row `model`):

| corner | error_mv | worst at | model at 27 C | update 1, model / transistors | update1_error_mv | update2_error_mv | line, model / transistors |
|---|---|---|---|---|---|---|---|
| tt | 0.039 | 85 C | 0.59880 V | 0.60979 / 0.61264 V | -2.85 | 0.01 | 0.20 / 0.10 mV |
| ss | 0.388 | 85 C | 0.59952 V | 0.62387 / 0.63389 V | -10.02 | 0.25 | 0.15 / 0.18 mV |
| ff | 0.264 | 85 C | 0.59822 V | 0.60144 / 0.60088 V | 0.56 | 0.26 | 0.13 / 0.14 mV |

Level 1, code 16 (row `model_level1`), model less transistors:

| corner | -40 C | 0 C | 27 C | 55 C | 85 C | error_mv |
|---|---|---|---|---|---|---|
| tt | +0.029 | +0.087 | +0.066 | +0.078 | +0.193 | 0.193 |
| ss | +0.721 | +0.974 | +0.967 | +0.934 | +0.931 | 0.974 |
| ff | -0.037 | -0.006 | -0.103 | -0.210 | +0.015 | 0.210 |

Codes 0 and 31 at level 0 (row `model_trim`, which is taken at tt), at the corner's
temperature:

| corner | code 0, model / transistors | code 31, model / transistors | error_mv |
|---|---|---|---|
| tt, 27 C | 0.588672 / 0.588674 V | 0.608292 / 0.608296 V | 0.004 |
| ss, -40 C | 0.590642 / 0.590444 V | 0.605875 / 0.605669 V | 0.206 |
| ff, 85 C | 0.584666 / 0.584410 V | 0.608119 / 0.607849 V | 0.270 |

At level 1 and tt the two codes read 1.1771 V on the model against 1.1770 V on
transistors (code 0, 0.086 mV apart) and 1.2163 against 1.2162 V (code 31, 0.052 mV).

Runs: `make model CORNER=tt`, `CORNER=ss` and `CORNER=ff` on the extracted core, each of
which runs every setting above at its corner, two at a time. With up to five model runs
sharing the machine, one run of the bench took:

| setting | tt | ss | ff | of which block runs and fit |
|---|---|---|---|---|
| level 0, code 16 | 995 s | 1096 s | 870 s | 59 to 92 s |
| level 1, code 16 | 715 s | 808 s | 651 s | 58 to 93 s |
| code 0 or 31 | 215 s | 225 to 236 s | 152 to 154 s | 59 to 104 s |

The tc deck takes most of each run at code 16 (507 s at level 0 and 621 s at level 1 at
tt), and the one-temperature deck about two minutes at the other codes. The level-1 run,
the two hold-bench runs and the level-1 fit add about 40 s to the block runs of every
run. CI runs the bench eight times: three corners at level 0 and at level 1, and the two
codes at tt.

At level 0 and level 1 the model sits above the transistors at ss at every temperature,
by 0.20 to 0.39 mV at level 0 and 0.72 to 0.97 mV at level 1. That is about 2.5 times
as much, as a charge on X that the model misses would give, since C3 alone is half of C34.
Neither the large-signal gain nor the level-1 fits touch it. The level-1 block run's O
settles 0.23 mV above the model's charge balance at ss, -40 C, while in a copy of the
`settled.sp` run at level 1 that also wrote O, O on transistors ran 0.9 mV below the
block run's O through the whole transfer and hold window, with the same shape. The real
cycle therefore acts as if it left about 1 fC more on X at ss than the block runs, with
their static drivers, do. az's step on X in that copy (-38.5 uV) is within 7 uV of the inject
run's, which is 0.1 fC, so az's own charge is not it, and where the rest comes from was
not found.

At ss the first update from the cleared output holds 25 mV above the final value on the
model and 36 mV on transistors, and the second is within 0.25 mV, so a READY after the
first update would show as wrong on the model too.

## Quiet-mode plot

`make quiet-plot` runs the model at tt's parameters from EN in both modes, each with the
sampled-noise estimate (0.82 mV rms at tt, `make noise`, schematic) drawn onto O once an
update from the same fixed seed, and writes VREF over the 40 updates after READY to
`doc/model-quiet.csv` and `doc/model-quiet.png`. The quiet trace's estimate is the direct
one times sqrt(a/(2 - a)) with the model's a, 0.23 mV rms at a = 0.1427. In the run
committed with this note the direct trace's own rms over its 40 updates is 0.78 mV and
the quiet trace's 0.25 mV, and the two means differ by 0.27 mV (598.75 against
599.02 mV), because the direct update keeps the hold switch's -0.23 mV step while the
quiet fixed point sits 0.03 mV above O. Forty updates hold only about three independent
stretches of the averaged trace, so its own rms is a rough check of the estimate.

![VREF over 40 updates after READY, direct and quiet, model at tt](../model-quiet.png)

## Sweeps

`make sweep` runs the model alone at tt's parameters over temperature (-40 to 85 C in
1 C steps), supply (1.62 to 1.98 V in 10 mV steps) and clock (100 to 200 kHz in 10 kHz
steps) and writes `doc/model-sweep.csv` and `doc/model-sweep.png`. Each point runs five
updates from EN, and all 174 points ran (about 40 s). The files and the figures below
come from tt's parameters on an earlier array and were not rerun with the parameters
above. At those parameters VREF spans
597.84 to 599.39 mV over temperature, moves by 0.40 mV over the supply, and falls by
1.17 mV from 100 to 200 kHz, where the first update also ends 52 mV high against 10 mV
at 100 kHz. At 200 kHz the first sample comes 17.5 us after BIAS_EN, when the model's VCM
is still about 0.2 mV short at tt, which adds 1.4 mV to that first update. At ss the
transistors have been run at the clock up to 200 kHz, and every figure held there up to
120 kHz, so the rows above 120 kHz are labelled as outside that range. At ff with res and
cap high the ripple already misses at 120 kHz (crossings note).
The picture needs matplotlib, so its Python is `PLOT_PYTHON`.

## Problems met on the way

**Small-signal gain at level 1.** The first level-1 run took A from the op-amp's
small-signal gain at 1.2 V, as at level 0. At ff, 85 C that gain is 64.1 dB, and the
model sat 6.76 mV below the transistors (`signoff sim signoff/meesa.toml model --corner
ff --at level=1`; 0.62 mV at tt and 1.25 mV at ss). A is now the output change over the
input change from O at VCM to O at 1.2 V, 74.6 dB at ff, 85 C.

**Level-1 settling.** With the large-signal gain, level 0's time constants scaled by
C34/C3 gave 0.23, 1.14 and 0.37 mV at tt, ss and ff against the transistor runs above.
A full fit of both windows on a level-1 cycle whose hold closes from the cleared output
ran to a degenerate hold window (a drive slew of 1e-13 V/us at tt) and gave 0.53, 1.27
and 0.40 mV. The level-1 transfer fit with level 0's hold window, its time constant
scaled by C34/C3, gave 0.09, 0.82 and 0.25 mV, and with a hold time constant of level 1's
transfer time constant times level 0's hold-to-transfer ratio 0.11, 0.70 and 0.24 mV.
Those slower hold windows come closer at ss only because a slower approach hides part
of the ss offset above: through the hold window the real cycle's O rises by 1.40 mV,
from 1.19404 to 1.19543 V, as the block run's does from 1.19496 to 1.19636 V, so it
settles no slower. The hold-window time constant
fitted on a closure onto VREF near O is kept (0.19, 0.97 and 0.21 mV). These trials
reran the block runs and the model by hand against the transistor figures of the
level-1 runs, which do not change with the model.

**Cxo read through the op-amp.** The first capacitance run had the op-amp on X, and at tt
it read 28.8 fF from O to X against 0.6 fF at ss. With O driven, the signal reaches X
through the op-amp's inner nodes, which belongs to its gain and not to the array. The
model then sat 4 to 6.5 mV under the transistors at tt (`error_mv` 6.5). The capacitances
are now read with the op-amp apart, and Cxo is 0.081 fF at tt, as the core's own ratio
bench shows.

**Ideal capacitors in the loop run.** A first transfer fixture put the array as ideal
capacitors from the caps run, with C1 and C2 on an ideal step source. At ss the first
update from the cleared output then held 13.6 mV high against 29 mV on transistors,
because on transistors E is driven by the pnp at 0.18 uA, not by a source. The loop run
now uses the extracted core with its switches driven from kit cells, and gives 29.1 mV.

**The loop run's operating point at ss, -40 C.** The transient's own operating point
landed with O and X near 0.12 V and the transfer never ran. Node guesses for O and X and
500 Newton iterations fixed it.

**A single time constant misses the first update.** A slew-limited integrator with a
plain output lag fitted the transfer to 20 mV rms but left the first update 4.8 mV low at
ss, since it cannot wind up while O slews into the hold. The output lag now has its own
slew limit and each window its own fit, and the first update is within 2 mV at ss.

**Sequencer flops unknown in Icarus.** With the supply up from time zero and EN low, the
flops never saw an edge of their asynchronous reset, so every output stayed unknown after
EN rose. The model forces one pulse onto the sequencer's reset net at time zero.

**Reset pulse through POR_N.** For a while the pulse at time zero came through POR_N instead
of the force. That gives enable no edge while EN is low, and the model bench's own
testbench (`benches/model/model_tb.sv`) holds EN low from time zero and raises it at 3 us,
before the first clock edge, so its flops stayed unknown and every model run timed out
(`make model CORNER=tt`: no updates). The force is back, and that testbench holds EN low
from time zero again.

**VCM at its final value from BIAS_EN.** The model used to hold VCM at its final value as
soon as the bias had started. With the warm-up taken out of the sequencer, the sequencer's
testbench at ss's parameters still found VREF at most 0.135 mV from its final value while
READY was asserted, although the first sample then comes 15 us after BIAS_EN, when VCM on
transistors is still about 0.1 V short (80 mV in the startup run, 105 mV in the top
bench). VCM now starts as fitted above, and the charge balance takes it at the sampling
instant and through the transfer. The runs below were made on a copy of the project with
`WARM_PERIODS` at 0 in `rtl/meesa_seq.sv`, never on the project itself.

| at ss, 100 kHz, from EN | transistors | model |
|---|---|---|
| VCM when az opens, 15 us after BIAS_EN | 0.3624 V | 0.3661 V |
| X (on the model O) when az opens | 0.3523 V | 0.3539 V |
| update 1 | 1.4014 V | 1.4423 V |
| update 2 | 0.5976 V | 0.5214 V |
| largest error while READY is asserted | 1.25 mV | 77.9 mV |

The transistor column is `signoff sim signoff/meesa.toml top --corner ss` from the copy's
root (extracted core, `vref_update_1`, `vref_update_2` and `ready_error_mv`), with VCM and
X from a copy of that run's deck that also wrote them. The model column is the model
bench's testbench and the sequencer's testbench in Icarus at ss's parameters (1.62 V,
-40 C). On the model the READY check of the sequencer's testbench now fails in 58 cases,
by up to 77.9 mV at 100 kHz and 231.9 mV at 120 kHz (first sample 12.5 us after BIAS_EN),
and passes at 80 kHz (18.75 us, 0.55 mV). The waveform checks fail as well, because the
testbench expects the warm-up.

Both views put the first update far off, as the charge balance says: VCM rises about
0.10 V between the sample and the end of the transfer, which lifts O by seven times that.
On transistors the second update then settles within 1.25 mV, inside the testbench's 1 %
and the ready_error row's 6 mV, while on the model it ends 77 mV low. The model's hold
window is fitted on one update from the cleared output, a step of 0.6 V up, and on a step
of 0.8 V down its drive winds up and O undershoots. After an update taken on an unsettled
VCM the model is therefore pessimistic, and its second update should not be read as a
transistor figure. Without the ceiling at VDD the first update ended at 1.71 V, above the
1.62 V supply. The sequencer keeps its warm-up, and with it the model's READY check passes
as before (`make sequencer`, failures 0).

