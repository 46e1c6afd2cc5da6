Design review
=============

The plan was reviewed before any circuit existed, by reading the specification and
the plan and working concrete cases through them by hand. Nothing was simulated in
the review. Each fault below is kept with the fix that went into the design and the
test or run that covers it. "CI" means the run is part of ``make test``. "Pending"
means the covering test belongs to a part that is not built yet, and the part is on
the open-items list (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At tt the seven steered source units flow all the time, to E or to the
       dump, so 0.5 uA units would draw 4 uA and push the total to 8.3 uA before
       the cascode and start-up legs.
     - serious
     - Source units are 0.25 uA (pfet 4/8 on VBP). The budget counts every leg.
     - top bench prints ``idd_ua`` and each block's average current from a
       transient over two whole cycles (CI, tt).
   * - R2
     - e2 and g34 close at a falling edge and open at a rising edge, which no
       single hd flop can produce.
     - serious
     - Each such control is the AND of a rising-edge flop and a falling-edge flop
       whose inputs never change on the same edge. The synthesised netlist drives
       the switches in every whole-circuit bench.
     - Whole-circuit benches (CI). The sequencer's testbench (``sequencer_bench``,
       CI) checks that e2 and g2, and g4 and o4, are never closed together and that
       each closes at least half a period after the other opened. The
       ``phase_overlap`` fault (g2, and o3 with it, closing at P3 rise) fails it.
       The review asked for g34 and az never to be on together, but both are closed
       during sampling by design. The pairs that must never overlap are e2 with g2
       (g3 and o3 follow them) and g4 with o4.
   * - R3
     - With about 160 units, G and k cannot both land, and the best set leaves
       VREF 8.6 mV low at tt.
     - serious
     - About 260 units of one 23 fF square, counts chosen from the pnp bench at
       five temperatures (core capacitor counts note).
     - ``benches/pnp.sp`` (run by hand, figures in the note); ``vref`` at tt, ss
       and ff and ``tc`` at every corner (CI).
   * - R4
     - At ss the hold closes 10 us after the transfer starts, while O is still
       7 to 35 mV from its final value.
     - serious
     - Six-period cycle with a two-period transfer, so the hold closes 20 us after
       the transfer starts.
     - top bench prints ``ripple_mv`` and ``o_step_mv`` (O at hold close minus O
       at hold open) at every corner (CI).
   * - R5
     - At ff, 85 C, an off switch on X or VREF sees most of the supply while O is
       open-loop and leaks enough to move VREF by 8 to 13 mV.
     - serious
     - az closes at P1 rise, so O is open-loop only from P2 fall to P3 fall.
       The hold switch has 1 um channels and the CLEAR pull-down a 4 um channel.
       az stays short (0.5 um) and narrow, because its on-resistance sits inside
       the autozero loop (R11). Leakage budget of 20 uV on X and 0.5 mV on VREF a
       cycle.
     - top bench prints ``x_drift_uv`` and ``ripple_mv`` at ff (CI); ``tc`` at ff
       (CI). X is read from 1 us after the sampling instant, once az's channel
       charge has shared out (X moves about 40 uV in that first microsecond), to
       P3 rise, where e2 and g34 open. It moves 0.6 uV at tt, 0.4 uV at ff and
       under 0.1 uV at ss (``signoff sim signoff/meesa.toml top``, schematic),
       inside the 20 uV budget. tc at ff is 16.3 ppm/C and ripple 0.49 mV.
   * - R6
     - At ss, -40 C, E reaches 0.82 V and a minimum transmission gate on C2's
       plate sits in its dead zone, settling through megohms.
     - serious
     - Bottom-plate switches sized for at most 1 MOhm from 0 to 0.9 V at that
       corner; az and hold alone sized for low charge.
     - ``benches/switch.sp`` (run by hand); top bench prints ``c2l_error_uv`` at
       the sampling instant at every corner (CI): 0.004 uV at tt and -0.014 uV
       at ff (``signoff sim signoff/meesa.toml top``, schematic).
   * - R7
     - EN low for one period during the hold update: a raw-EN pull-down on VREF
       fights the op-amp while the synchronised sequencer misses the pulse.
     - serious
     - EN low clears every sequencer flop at once; BIAS_EN and CLEAR come from the
       sequencer; EN's rise passes a two-flop synchroniser.
     - ``benches/pulse.sp`` (CI, ss): EN low for one period from 7 us into each
       phase, from the running reference, so in P4 it falls while the hold is
       closed. Rows ``pulse_ready_fall``, ``pulse_ready_error`` and ``pulse_vref``:
       READY falls 0.7 ns after EN in every phase and rises again 15.3 periods
       after EN returns, with VREF within 0.16 mV of its final value
       (``signoff sim signoff/meesa.toml pulse --corner ss --at
       phase=1,2,3,4,5``, schematic). The sequencer's testbench (CI) runs EN low
       for 0.3, 1 and 3 periods in each of the six periods of a cycle at 80, 100 and
       120 kHz, around the model at the three corners' parameters, and checks every
       flop reset, READY low and a clean restart: no failure (note on the sequencer
       testbench).
   * - R8
     - The op-amp's noise frozen on X when az opens reaches VREF times Ctot/C34,
       about 0.6 mV rms with a 1.5 pF Cc.
     - moderate
     - The sampled-noise estimate includes the op-amp in autozero. Cc was first
       5 pF and is now 2.6 pF, because 5 pF left O 3 mV short at ss when the hold
       closed (op-amp Miller capacitor note); the estimate must show whether the
       architecture's 0.3 mV rms budget still holds.
     - ``benches/noise.sp`` (``make noise``, outside the rows): the estimate
       with each term at tt, ss and ff, in the datasheet's section on sampled noise.
       See R19 for the figures.
   * - R9
     - A stopped clock at ff, 85 C leaves READY high on a drooping VREF.
     - lesser
     - None. The specification defines operation on a running clock, and R5
       bounds the droop.
     - ``benches/droop.sp`` (``make droop``, outside CI, extracted core): with the
       clock stopped after an update at ff, 85 C, VREF droops 0.28 mV/ms and READY
       stays asserted. The datasheet gives the rate and says that the clock must run
       while READY is used.
   * - R10
     - About 87 whole-circuit runs would take 35 to 80 minutes of CI.
     - moderate
     - Only the top bench runs from EN. tc, line and mc start from the running
       reference (the sequencer's flops, the bias and VREF preset) and run two
       cycles of 121 us, 19 to 26 s a run on one thread; the fault reruns
       ``function_typical`` at tt alone. tc runs its five temperatures in one
       deck and takes 109 to 124 s in CI with KLU, past the one-minute aim (notes
       on the preset fixture and on the short-bench run time). The model bench runs
       the tc deck inside, and the faults check reruns only the rows that the faults
       aim at (``make test`` 551 s in all).
     - The CI log's time for ``make test``; bench times in the README.
   * - R11
     - The autozero margin was defined with 6 pF directly on O. In the circuit that
       6 pF sits on X behind az, so a 100 kOhm az at ss, -40 C drops a 60 deg
       margin to about 33 deg while a bench written from the definition still
       reads 60 deg.
     - serious
     - The loop bench closes both loops through the real az and o34 switches, with
       the capacitor array, the pnp and the hold behind them. az is sized for an
       on-resistance below 10 kOhm at X's voltage at ss, -40 C (8.2 kOhm in
       ``signoff sim signoff/meesa.toml switch --corner ss``, schematic).
     - ``benches/loop.sp``, ``stability`` row at tt, ss and ff (CI); autozero
       margin 69.6, 70.3 and 70.0 deg at tt, ss and ff (``signoff sim
       signoff/meesa.toml loop``, schematic).

R11 came from a second reading of the plan, after the first circuit was planned.

Review of the first circuit
---------------------------

The first circuit, with all three corners met, was reviewed by running and reading it.
R12 and R13 were found in the top bench, R14 to R19 by reading the circuit and the plan
for the next work. Figures below come from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - ss, top bench from EN: cycle 1 samples while the bias and VCM are still
       settling and az has been closed for only 10 us, so the first update holds
       0.059 V. The second starts 0.54 V from O, does not settle in its window, and
       VREF holds 0.634 V while READY is high from 135 us.
     - serious
     - BIAS_EN rises after the synchroniser and P1 is held for two extra periods, so
       the first sample is taken 35 us after BIAS_EN with az closed for 30 us. READY
       waits for the second update, the first starting from the cleared output
       (note on READY in the first cycle).
     - Own row ``ready_error`` (at most 6 mV, every corner, CI): the largest
       ``|VREF - final|`` while READY is asserted, 0.32, 0.17 and 0.48 mV at tt, ss and
       ff; the first update lands 44 mV high at ss and the second within 0.1 mV.
       On the present circuit with the warm-up taken out (a copy, top bench at ss),
       the second update settles within 1.25 mV, and the warm-up keeps the first
       update at 0.628 V instead of 1.40 V.
       Settling 15.2 periods at ss. The ramp and pulse rows of R14 and R7.
   * - R13
     - tt, 20 mV peak on VDD at 10 kHz moves VREF by 2.35 mV peak to peak. The
       constant-gm current followed VDD by 13 %/V (the pair's drain on VBP), moving
       VCM and the source currents; at ss the op-amp's tail ran in triode with
       55 mV across it, so its offset followed VDD.
     - serious
     - Low-threshold cascodes on the bias pair with a 400 kOhm level shift, the VCM
       leg cascoded from VBPC, and a low-threshold 40/8 input pair in the op-amp
       (note on the supply-ripple paths).
     - ``benches/supply.sp``, own row ``supply_ripple`` (at most 2 mV at every
       corner, 10 and 12.5 kHz, CI): 0.069/0.087, 0.133/0.181 and 0.043/0.066 mV at
       tt, ss and ff (``signoff sim signoff/meesa.toml supply``, schematic). The
       stretch row holds the 0.5 mV aim at tt. 1 and 50 kHz are in the sweep (R18).
   * - R14
     - With EN high while VDD ramps, the flops come up in any state: READY can start
       high with VREF at 0 V and BIAS_EN high, so the bias start-up node is never
       precharged. From forced flop states at ss, READY was high from 29 us and the
       bias never started (VREF 0.121 V after 400 us).
     - serious
     - A power-on reset block (``spice/meesa_por.sp``, 10 to 32 nA) releases at 1.29
       to 1.48 V after a delay, and its POR_N is ANDed with EN inside the sequencer,
       so every flop is reset and BIAS_EN held low until the supply is up (notes on
       power-up with EN high and on the power-on reset).
     - ``benches/ramp.sp``, own rows ``ramp_ready_error`` and ``ramp_vref`` at ss
       and ff, from zero and from forced flop states (CI): at most 0.18 and
       0.49 mV, VREF 0.5990 and 0.5975 V. ``benches/por.sp``, own rows ``por_release`` (1.2
       to 1.55 V) and ``por_current`` (at most 50 nA) at every corner (CI). The
       reset test (``sequencer_reset``, CI) runs the RTL and the synthesised netlist
       in Icarus with EN high from time 0 and the power-on reset releasing later: no
       unknown output. The sequencer's testbench ramps VDD with EN high around the
       model (no failure).
   * - R15
     - Couplings to X act as capacitors of the ratio once the core is drawn. In the
       first cut, met4 straps that landed mostly on C1 plates gave 12.6 fF from X to E
       beyond the units and moved C1/C2 to 9.7323 at tt (about 0.5 mV at VREF).
     - serious
     - X is routed on met5 straps over every row with one via4 a unit, and a VSS met4
       mesh fills the gaps between top plates, so every unit sees the same X wiring.
       Beyond the units, X couples 0.08 fF to E, 0.08 fF to C2L, 0.04 fF to C34F and
       0.08 fF to O (note on the drawn core, note on the array's X straps).
     - ``signoff/core.toml``, own rows ``ratio_c1_c2`` and ``ratio_c2_c34`` on the
       extracted core at every corner (CI): 9.7127 to 9.7132 and 0.48839. The model
       reads C1, C2, C3 + C4 and O's coupling from the extracted core by AC from X,
       and its row agrees with the transistors within 0.21 mV at every corner
       (``make model``, behavioural model note).
   * - R16
     - Faults stop reaching what is simulated once the core is drawn.
     - serious
     - The unit counts have one source, ``spice/meesa_units.py``, which the schematic
       generators and the layout script both read. The steered-units fault edits it
       and its build (``make caps core``) remakes the schematic and the layout. E,
       C2L and C34F are labelled in the top cell. The layout fault leaves one C1 unit
       unconnected and is declared in the core's analog configuration.
     - Faults check in CI: ``steered_units`` fails ``function_typical`` on the
       extracted core, ``open_c1_unit`` fails ``lvs``. ``c1_count_slip`` types C1's
       fixed part as 329 instead of 392 and fails ``function_typical``. On the earlier
       array it typed 240 for 204, read 0.64484 V and moved the model's VREF at 27 C
       by 45.5 mV (note on the C1 count slip).
   * - R17
     - A static model cannot judge READY or a clock sweep.
     - serious
     - The model carries the bias start and VCM's start after BIAS_EN, which enters
       the charge balance at the sampling instant and through the transfer, O's slew
       and time constants into the transfer and into the hold, the charge sharing when C3 + C4 and the hold switch onto O,
       and the hold's droop, fitted per corner from block runs. READY is shown on
       transistors from every start (R12, R14, R7), and the top bench was run at ss
       with 120 and 200 kHz clocks to bound the model's clock sweep.
     - The model row's dynamic check (``make model``): the first update from EN at ss
       holds 0.62577 V on the model and 0.62766 V on transistors, the second agrees
       within 0.02 mV. With the warm-up taken out on a copy, the model fails the
       sequencer testbench's READY check by up to 77.9 mV at 100 kHz, where the top
       bench on transistors reads a READY error of 1.25 mV, so after an unsettled
       first sample the model is pessimistic (behavioural model note, open items). The model's clock sweep labels every point above 120 kHz as
       outside the transistors' range (behavioural model note, crossings note).
   * - R18
     - At multiples of 16.67 kHz every update sees the same ripple phase and the
       path cancels; 1 kHz needs more than 1 ms of simulation a corner.
     - moderate
     - CI runs 10 and 12.5 kHz, where the path peaks, one update for each distinct
       ripple phase after the first. ``make ripple-sweep`` records 1 to 100 kHz at
       tt with the synchronous points labelled, outside CI.
     - ``supply_ripple`` row (CI); ``doc/ripple-sweep.csv`` from ``make
       ripple-sweep`` (extracted core): 0.11 mV or less to 12.5 kHz, 0.44 mV at
       most, at 90 kHz.
   * - R19
     - tt, sampled noise of the op-amp and VCM in autozero, frozen on X and
       multiplied by Ctot/C34: estimated 855 uV rms at VREF on the first circuit,
       against the plan's 0.3 mV budget.
     - moderate
     - VCM's leg at two cascoded units into half the resistor with an 80 um
       capacitor. The op-amp changes that halved the estimate did not fit beside the
       low-threshold pair of R13 (note on the sampled-noise estimate). The rest
       needs an architecture change, which waits until the specification is built.
     - ``benches/noise.sp`` (``make noise``, outside the rows), an estimate:
       820, 673 and 971 uV rms at tt, ss and ff. Open, on the open-items list.

Review of the signed-off circuit
--------------------------------

The signed-off circuit was reviewed next. R20 to R24 were found in runs on the extracted
core outside the project's benches, or by one reader of the netlists, and each was checked
against the waveforms. R25 to R29 came from one reader who had the specification and the
plan's later steps (trim, second level, quiet output, drawn blocks). Nothing was simulated
in that reading, and the failing cases of R25 to R29 are hand estimates.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20
     - The power-on reset releases at 1.32 to 1.48 V, so on a ramp of milliseconds
       READY rises before VDD reaches 1.62 V, where no row looked. With VDD stalled
       at 1.36 V at ff and 1.52 V at ss and EN high, READY rose there with VREF 0.73
       and 0.08 mV from its final value. It held, but nothing kept it so.
     - moderate
     - No circuit change for this case. The ramp bench gains a 1 ms ramp and a supply
       that stalls for 600 us just above the reset's release (1.50 V at ss, 1.35 V at
       ff). The brown-out detector of R21 also holds READY low while the supply is
       below about 1.46 V.
     - ``benches/ramp.sp``, own rows ``ramp_ready_error_1ms``, ``ramp_vref_1ms``,
       ``ramp_ready_error_stall`` and ``ramp_vref_stall`` at ss and ff (CI).
   * - R21
     - VDD dips from its corner value to 1.35 V for 20 us with EN high. At ss the
       reset does not fire, READY stays high and VREF moves 6.4 mV. At ff the reset
       fires on the supply's return and pulls VREF down while READY is still high,
       77.7 mV off for under a microsecond. The bias start-up was one-shot, so a dip
       that stopped the constant-gm loop would leave it dead with READY high until EN
       toggled.
     - serious
     - A brown-out detector (``spice/meesa_bor.sp``) copies the current of the bias
       block's cascode gate leg, the leg that needs the most supply (about 1.45 V),
       and compares it with one source unit. On a slow ramp BOR_N falls at about
       1.41 V and rises at about 1.46 V (bor bench, schematic, tt, ss and ff). The
       sequencer clears the count of complete updates while BOR_N is low, and READY
       is the AND of cycles[1], run, EN, POR_N and BOR_N, so it falls with any reset
       no later than CLEAR. A weak always-on pull-up on S (16 long pfets in series)
       re-arms the bias start-up, and the running loop overpowers it (note on supply
       dips above the reset level).
     - ``benches/dip.sp``, 20 us at 1.35 V and at 1.0 V, own rows
       ``dip_ready_error`` (at most 6 mV), ``dip_vref`` and ``dip_bias`` at ss and
       ff (CI). ``brown_out_release``, at most 1.6 V on the bor bench's slow ramp
       (CI). ``bias_restart`` (CI), in which the startup bench stops a second bias
       copy for 2 us with BIAS_EN high and reads its current after the restart.
   * - R22
     - The flops' clear was EN AND POR_N, with no minimum pulse width, and READY was
       cycles[1] alone. A runt of a nanosecond on EN could clear run but not the
       ready count, and CLEAR then pulled VREF to 0 V with READY high. The datasheet
       allowed EN low for any length, shown only down to 0.3 period.
     - moderate
     - READY is cycles[1] & run, ANDed with the enables (``rtl/meesa_seq.sv``). The
       count is also cleared at any clock edge with run low, because in one CI run a
       2 ns runt in P4 cleared run through its gate but not the count through its own,
       and READY rose again on a cleared VREF (note on a 2 ns EN runt). The datasheet
       gives 2 ns as the shortest EN-low time, the shortest that was run.
     - ``benches/pulse.sp`` at ss, EN low for 2 ns, 20 ns and one period in each of
       the five phases, rows ``pulse_ready_error``, ``pulse_vref`` and
       ``pulse_ready_fall`` (CI). In the CI run of commit ee51a8f, all 15 runs: READY
       fell 0.89 ns after EN's edge at its driver's input, the largest READY error was
       0.20 mV and VREF came back to 0.59830 to 0.59842 V (extracted core).
   * - R23
     - At multiples of 16.67 kHz, 100 kHz included, every update sees the same ripple
       phase. The peak-to-peak figure is then near zero while the held value shifts
       with the phase, by -0.12 to +0.12 mV at 100 kHz (tt, 20 mV peak, four phases).
     - lesser
     - ``make ripple-phases``, which ``make ripple-sweep`` runs first, records the
       held shift against a clean supply at 16.7, 33.3, 50, 66.7, 83.3 and 100 kHz,
       each at four phases. The datasheet's section on supply ripple gives it.
     - ``doc/ripple-phases.csv`` (no row), tt, extracted core: -0.24 to +0.24 mV at
       66.7 kHz, the worst, and -0.134 to +0.134 mV at 100 kHz.
   * - R24
     - Eight units in a row put the fixed unit beside the centre, so a linear
       gradient across the row enters the 1:7 ratio that sets dVBE. 1 % of that ratio
       moves VREF by 1.3 mV.
     - moderate
     - The source row has the fixed unit in the middle with a dummy beside it and a
       dummy at each end. The seven steered units then have their centroid 1/7 of a
       pitch from the fixed unit, against 4/7 in a plain row of eight
       (``layout/core_sources.py``).
     - LVS in the core's configuration, and the current ratio that the model bench
       fits from ``benches/model/core.sp`` on the extracted core (CI).
   * - R25
     - The preset fixture starts with READY high. With an averaging hold every
       update of a two-cycle bench would then average. From a preset 0.600 V, two updates
       at a = 1/8 move VREF only 23 % of the way, and tc, mc and the trim search
       would read about a quarter of the true box, sigma and step.
     - serious
     - In the plan, averaging is a mode (QUIET, low by default) and every locked row
       is taken in the direct mode. Quiet-mode benches read the averaging's fixed
       point (Cs's sample at the end of P4), and one long run a corner shows VREF
       reaching it. Built so: QUIET is low by default and registered like LEVEL, the
       averaging starts only once READY is up, and the preset fixture presets the quiet
       flops, so every direct-mode bench is unchanged (``rtl/meesa_seq.sv``,
       ``benches/include/preset.inc``).
     - ``quiet_settled`` (30 averaging updates, VREF within 0.1 mV of Cs's sample at the
       end of P4, tt, ss and ff), ``quiet_vref_shift`` and ``quiet_alpha`` on the quiet
       bench (CI). The runs that built it read +0.044, +0.022 and +0.039 mV (note on the
       averaging hold).
   * - R26
     - ss, 1.62 V, -40 C, level 1. The hold was a transmission gate (w = 0.42, l = 1)
       with a standard-threshold pfet. Above about 0.85 V its nfet is off and the
       pfet passes some 20 nA into 4.9 pF, about 40 mV a window. READY then rises
       with VREF near 0.93 V. o3 and o4 pass the same range.
     - serious
     - o3 and o4 have twice the pmos width (``spice/meesa_core.sp``), and the hold
       switch's pmos is a low-threshold pfet (``spice/meesa_hold.sp``).
     - ``benches/switch.sp`` (``make switch``, run by hand, no row) prints the worst
       on-resistance of o3 and the hold from 0 to 1.25 V. ``level1_settling`` at ss
       and ``level_change_ready_error`` at ss and ff (CI).
   * - R27
     - Cs = (Ch + CL)/7, about 0.7 pF. A charge Q taken each update leaves Q/Cs on
       VREF with READY high, seven times the direct mode's droop. 4.2 fC an update is
       1 %, and a switch like the present hold switch (-1.1 fC) would put -1.5 to
       -2.2 mV on the fixed point.
     - serious
     - In the plan, the datasheet states the largest charge an update as an
       operating condition, and Cs's switches are sized for low charge. Built so: Cs's
       sample and share switches are identical and smallest-area, so their charges
       cancel at the fixed point, and the clear pull-down is a T-switch, because its
       1.2 pA at ff, 85 C stood 0.13 mV on the fixed point (note on the averaging hold).
       The datasheet states 0.65 fC an update in quiet mode and about 4 fC in the direct
       mode. The error is about 1.5 mV a fC, more than the plan's 1/Cs, because the
       charge also leaves Ch and the load between updates.
     - ``quiet_load`` on the load bench (a transmission gate and 0.2 fF once a cycle,
       24 averaging updates, at most 1 mV at tt, CI); -0.91 mV in the run that built
       it. The hold bench (``make hold``) gives the same load at tt, ss and ff: -0.90,
       -0.94 and -1.06 mV, so at ff the stated charge gives just over 1 mV.
   * - R28
     - At level 1 the feedback factor is about 43/551 = 0.078, so the transfer's time
       constant and its swing both double. O at P4 fall, 20 us after the transfer
       starts, would be about 4.4 mV short at ss, which also misses the 2 mV ripple
       row.
     - serious
     - P3 lasts four periods at level 1, an eight-period cycle. Three periods left O
       2.04 mV short at P4 fall in the top bench at tt (schematic) and 4.9 mV short
       at ss (note on the level-1 transfer).
     - ``level1_ripple`` and the top bench's other level-1 rows (``level1_vref``,
       ``level1_settling``, ``level1_ready_error``, and ``level1_sequence``, the fifth
       hold closing at 420 us, which holds the four-period P3 at every corner) (CI).
   * - R29
     - An rms within 10 % needs about 50 independent updates. Under averaging each
       update counts as a/(2 - a) = 1/15 of one, and a noise transient would need
       some 750 updates (45 ms), about three hours at the top bench's speed. The trim
       search alone (30 samples, 4 runs each, about 35 s a run) would take some 70
       core-minutes, as much as the whole CI of the time.
     - serious
     - The mc deck is the trim search, so the 30 samples run once for every mismatch
       row (``benches/mc.sp``). ``make test`` prints each bench's run times
       (``benches/run_times.py``). The quiet-mode noise is the noise bench's estimate
       times sqrt(a/(2 - a)), with a from a hold block's step in the same deck: 0.22 mV
       rms at tt (``make noise``, schematic), labelled an estimate. Benches that hold
       VDD steady take the sequencer as its logic view (``rtl/json2xspice.py``).
     - The CI log's bench times and the total of ``make test``; ``rtl/check_logic.py``
       in ``make seq``. The whole CI took 91 min on 8 cores (``.ci/run`` of commit
       edc1f41), over the 30-minute aim; the note on CI time has the attempts, and the
       item is on the open-items list.
   * - R30
     - At ff, 85 C with res and cap high the bias current is lowest, and O was 2.5 mV
       short at the hold's closing (2.2 mV ripple).
     - moderate
     - Op-amp tail at six units and second stage at twelve.
     - ``passives_high_ripple`` rows, ``make crossings``.

Planted faults
--------------

Each fault is a patch under ``tests/faults/`` that ``signoff run`` applies to a copy of
the project, with a build that remakes any generated file it touches. The faults check in
CI must find each one caught by the item named.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Fault
     - Slip
     - Caught by
   * - ``steered_units``
     - one steered source unit left out of the count (R16)
     - ``function_typical``, extracted core
   * - ``c1_count_slip``
     - C1's fixed count typed as 329 instead of 392 (R16)
     - ``function_typical``, extracted core; the model's VREF at 27 C moves with it
   * - ``open_c1_unit``
     - one C1 unit left unconnected in the drawn core (R16)
     - ``lvs`` in the core's configuration
   * - ``phase_overlap``
     - g2, and o3 with it, closing at P3 rise, as e2 and g3 open (R2)
     - ``sequencer_bench``
   * - ``no_level_ready_clear``
     - LEVEL left out of the sequencer's check for a new setting, so a change of level
       does not clear the ready count
     - ``level_change_ready_error``
   * - ``trim_bits_reversed``
     - the trim bits wired to the core in reverse order, TRIM4 on the one-unit group
     - ``trim_step``
   * - ``cs_overlap``
     - Cs's share switch closing at P4 fall while its sample switch is still closed, so
       Cs joins O to VREF directly (R25)
     - ``quiet_alpha``; the sequencer bench also reports it (300 failures a corner)
