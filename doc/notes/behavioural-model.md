# Behavioural model

`rtl/meesa_model.sv` is a real-valued SystemVerilog model of the reference for Icarus
(`iverilog -g2012`). It instantiates the real sequencer as `seq`, so a testbench sees the
same phases and READY as the synthesised logic, and it computes the analog side at the
sequencer's edges and on a 20 ns step in between. Its parameters for one corner are in
`meesa_model_params.svh`, found on the include path. `make model CORNER=tt` (or ss, ff)
fits them from block runs at that corner, compares the model with the transistors and
copies the file to `rtl/params/CORNER/`.

| port | direction | type | function |
|---|---|---|---|
| vdd | input | real | supply, V |
| clk | input | logic | clock |
| en | input | logic | enable |
| vref | output | real | held output, V |
| ready | output | logic | READY from the sequencer |

The parameter `TEMP_C` sets the temperature (27 C by default).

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

The power-on reset releases at the por bench's release level and delay, and reasserts at
its reassert level. A supply that is already up at time zero counts as released, as in a
transistor bench that starts from its operating point, and a pulse is then forced onto the
sequencer's enable net, because its flops reset only on an edge of enable.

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
| q_az | inject.sp | X's step when az opens, driven by kit cells as the sequencer drives it, times CX, at five temperatures and at 1.62 and 1.98 V |
| A, hold step, clear, droop, hold capacitance | transfer.sp | op-amp gain at O's level, one cycle of core, op-amp and hold from kit-cell drivers (the hold step also at 1.62 and 1.98 V), and the hold alone |
| slews, time constants, shares | transfer.sp | the same cycle's waveform of O at the corner's temperature, fitted on the model's own step |
| bias start | startup.sp | the project's startup bench |
| VCM start, S and tau | startup.sp | the same run, which the model bench also has write BIAS_EN and VCM against time; S and tau are fitted on the model's step to the logarithm of VCM's distance from its final value, with a 10 uV floor, so that the ramp and the last tenth of a millivolt count alike |
| power-on reset | por.sp | the project's por bench |

The fit of quadratics, the saturation law, the ratio error, the op-amp's grid search and
VCM's start are in `benches/model/fit.py`, with their tests in `tests/test_model_fit.py`.

VCM's start as fitted, with the last time VCM is more than 0.1 mV from its final value,
read on the startup run's waveform and on the model's fitted response (`make model`,
`transistor_vcm_settle_us` and `model_vcm_settle_us`):

| corner | S | tau | VCM within 0.1 mV, transistors / model |
|---|---|---|---|
| tt | 0.0550 V/us | 1.47 us | 18.0 / 18.3 us |
| ss | 0.0314 V/us | 2.09 us | 29.6 / 29.6 us |
| ff | 0.343 V/us | 1.93 us | 17.4 / 16.3 us |

At ff the bias current overshoots when it starts, and VCM on transistors passes its final
value by 0.48 mV 12 us after BIAS_EN. The model's VCM only approaches from below, so it
misses that overshoot, which is over long before the first sample.

## Comparison with the transistors

The bench runs the model at -40, 0, 27, 55 and 85 C from EN for four updates and takes
the last, and runs the tc bench's own deck (preset fixture, VREF 4 us after the second
update). It prints each pair, `error_mv` (the largest difference), `vref_27c_v` (the
model at 27 C) and, from EN at the corner's temperature, the first two updates on the
model and on transistors (`enable.sp`, the top bench's drivers, 156 us).

| corner | error_mv | worst at | model at 27 C | update 1, model / transistors | update1_error_mv | update2_error_mv | line, model / transistors |
|---|---|---|---|---|---|---|---|
| tt | 0.021 | 55 C | 0.59932 V | 0.60943 / 0.60934 V | 0.09 | -0.03 | 0.40 / 0.33 mV |
| ss | 0.057 | 0 C | 0.59987 V | 0.62577 / 0.62766 V | -1.88 | 0.02 | 0.27 / 0.28 mV |
| ff | 0.203 | 85 C | 0.59896 V | 0.60053 / 0.60014 V | 0.39 | 0.20 | 0.38 / 0.41 mV |

Runs: `make model CORNER=tt`, `CORNER=ss` and `CORNER=ff` (model against transistors,
extracted core), about 4.5 minutes each with the three corners sharing the machine, of
which the tc deck takes about three. VCM's start moved only the first update at ss, by
+0.06 mV, since the warm-up leaves VCM 35 us to settle before the first sample. At ss the
first update from the cleared output holds 27 mV above the final value on the model and
29 mV on transistors, and the second is within 0.02 mV, so a READY after the first update
would show as wrong on the model too.

## Sweeps

`make sweep` runs the model alone at tt's parameters over temperature (-40 to 85 C in
1 C steps), supply (1.62 to 1.98 V in 10 mV steps) and clock (100 to 200 kHz in 10 kHz
steps) and writes `doc/model-sweep.csv` and `doc/model-sweep.png`. Each point runs five
updates from EN, and all 174 points ran (about 40 s). At tt's parameters VREF spans
597.84 to 599.39 mV over temperature, moves by 0.40 mV over the supply, and falls by
1.17 mV from 100 to 200 kHz, where the first update also ends 52 mV high against 10 mV
at 100 kHz. At 200 kHz the first sample comes 17.5 us after BIAS_EN, when the model's VCM
is still about 0.2 mV short at tt, which adds 1.4 mV to that first update. The
transistors have been run at the clock up to 200 kHz, but every figure held only up to
120 kHz (crossings note), so the rows above 120 kHz are labelled as outside that range.
The picture needs matplotlib, so its Python is `PLOT_PYTHON`.

## Problems met on the way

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

