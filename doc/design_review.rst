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
     - Whole-circuit benches (CI). The sequencer's self-checking bench and the
       overlapping-phases fault are pending. The review asked for g34 and az never
       to be on together, but both are closed during sampling by design; the pairs
       that must never overlap are e2 with g2 and g34 with o34.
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
     - Pending: the sequencer bench with EN pulses of 0.3, 1 and 3 periods in every
       phase, and a top run at ss with EN low for one period at P4.
   * - R8
     - The op-amp's noise frozen on X when az opens reaches VREF times Ctot/C34,
       about 0.6 mV rms with a 1.5 pF Cc.
     - moderate
     - The sampled-noise estimate includes the op-amp in autozero. Cc was first
       5 pF and is now 2.6 pF, because 5 pF left O 3 mV short at ss when the hold
       closed (op-amp Miller capacitor note); the estimate must show whether the
       architecture's 0.3 mV rms budget still holds.
     - Pending with the datasheet: ``.noise`` on the op-amp in autozero,
       integrated, times Ctot/C34, plus kT/C, labelled an estimate.
   * - R9
     - A stopped clock at ff, 85 C leaves READY high on a drooping VREF.
     - lesser
     - None. The specification defines operation on a running clock, and R5
       bounds the droop.
     - Pending with the datasheet: droop rate from a top run at ff with CLK
       stopped, outside CI.
   * - R10
     - About 87 whole-circuit runs would take 35 to 80 minutes of CI.
     - moderate
     - Only the top bench runs from EN. tc, line and mc start from the running
       reference (the sequencer's flops, the bias and VREF preset) and run two
       cycles of 121 us, 19 to 26 s a run on one thread; the fault reruns
       ``function_typical`` at tt alone. tc runs its five temperatures in one
       deck and takes two to three minutes, past the one-minute aim (preset fixture
       note).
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
