* Fixture for the short benches: the reference already running
* EN is high from the start (the deck drives ens), and the sequencer starts, by
* initial conditions on its flops, in the second half of P5 with READY up, so the
* first rising clock edge, at 1 us, opens P1 of cycle 1 and the second hold update ends at 116 us.
* The bias starts from its operating point (node guesses below), and VREF from
* the preset hold voltage; the first cycle's update then moves VREF by millivolts
* only, and the second update is the figure.

VCLKS clks 0 PULSE(0 {vdd} 1u 2n 2n 5u 10u)

* timestep ticks after every clock edge, as in the whole-circuit fixture
VTICKA ticka 0 PULSE(0 1 1.003u 1n 1n 1n 5u)
RTICKA ticka 0 1meg
VTICKB tickb 0 PULSE(0 1 1.007u 3n 3n 3n 5u)
RTICKB tickb 0 1meg

* sequencer state in the second half of P5: run, warm-up over, count = 5,
* transfer half set, falling-edge az and g2 halves set, READY set (two cycles
* counted).
* Q of a kit flop is its slave node a_1108_47#; a falling-edge flop's slave is
* transparent while the clock is low, so its master node a_761_289# is set too.
.ic v(xtop.xseq.xff_sync1.a_1108_47#)={vdd}
.ic v(xtop.xseq.xff_bias_en.a_1108_47#)={vdd}
.ic v(xtop.xseq.xff_warm_0.a_1108_47#)=0
.ic v(xtop.xseq.xff_warm_1.a_1108_47#)={vdd}
.ic v(xtop.xseq.xff_count_0.a_1108_47#)={vdd}
.ic v(xtop.xseq.xff_count_1.a_1108_47#)=0
.ic v(xtop.xseq.xff_count_2.a_1108_47#)={vdd}
.ic v(xtop.xseq.xff_rise_sample.a_1108_47#)=0
.ic v(xtop.xseq.xff_rise_transfer.a_1108_47#)={vdd}
.ic v(xtop.xseq.xff_fall_az.a_1108_47#)={vdd} v(xtop.xseq.xff_fall_az.a_761_289#)={vdd}
.ic v(xtop.xseq.xff_hi.a_1108_47#)=0 v(xtop.xseq.xff_hi.a_761_289#)=0
.ic v(xtop.xseq.xff_fall_g2.a_1108_47#)={vdd} v(xtop.xseq.xff_fall_g2.a_761_289#)={vdd}
.ic v(xtop.xseq.xff_hold.a_1108_47#)=0 v(xtop.xseq.xff_hold.a_761_289#)=0
.ic v(xtop.xseq.xff_cycles_0.a_1108_47#)=0
.ic v(xtop.xseq.xff_ready.a_1108_47#)={vdd}

* preset hold voltage
.ic v(vref)=0.6

* Newton needs more than the default 100 iterations for the operating point at
* ss, -40 C, 1.62 V with the extracted core; when it fails, ngspice falls back to a
* transient operating point, which loses the preset, so allow 500.
.option itl1=500

* power-on reset released, as long after power-up
* Without these the operating point failed at -40 C, ngspice fell back to a
* transient one that ramps the supplies, and the reset fired and cleared the preset.
.ic v(xtop.por_n)={vdd} v(xtop.xpor.rst)=0 v(xtop.xpor.dly)={vdd}

* bias operating point guesses, so the solution is the running one and not the
* constant-gm loop's zero-current state
.nodeset v(xtop.vbp)={vdd-1.2} v(xtop.vbpc)={vdd-1.46} v(xtop.vcm)=0.43 v(xtop.xbias.na)=0.55
