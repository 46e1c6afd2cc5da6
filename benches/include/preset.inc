* Fixture for the short benches: the reference already running
* EN is high from the start (the deck drives ens), and the sequencer starts, by
* initial conditions on its flops, in the second half of P5 with READY up, so the
* first rising clock edge, at 1 us, opens P1 of cycle 1 and the second hold update ends at 116 us.
* The bias starts from its operating point (node guesses below), and VREF from
* the preset hold voltage; the first cycle's update then moves VREF by millivolts
* only, and the second update is the figure.

VCLKS clks 0 PULSE(0 {vdd} 1u 2n 2n 5u 10u)

* timestep ticks after every clock edge, as in the whole-circuit fixture
VTICKC tickc 0 PULSE(0 1 1.0005u 0.5n 0.5n 0.5n 5u)
RTICKC tickc 0 1meg
VTICKA ticka 0 PULSE(0 1 1.003u 1n 1n 1n 5u)
RTICKA ticka 0 1meg
VTICKB tickb 0 PULSE(0 1 1.007u 3n 3n 3n 5u)
RTICKB tickb 0 1meg

* sequencer state in the second half of P5: run, warm-up over, count = 5,
* transfer half set, falling-edge az and g2 halves set, READY set (two whole cycles
* counted), and the deck's level, quiet mode and trim code already through the
* synchronisers and registered, so the first P1 rise sees no change of setting.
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
.ic v(xtop.xseq.xff_cycles_1.a_1108_47#)={vdd}
.ic v(xtop.xseq.xff_whole_cycle.a_1108_47#)={vdd}

* C4's switches as P5 leaves them: at level 0 g4 open and o4 closed, at level 1 the reverse
.ic v(xtop.xseq.xff_rise_g4.a_1108_47#)={vdd*level}
.ic v(xtop.xseq.xff_fall_g4.a_1108_47#)={vdd*level} v(xtop.xseq.xff_fall_g4.a_761_289#)={vdd*level}
.ic v(xtop.xseq.xff_rise_o4.a_1108_47#)={vdd*(1 - level)}
.ic v(xtop.xseq.xff_fall_o4.a_1108_47#)={vdd*(1 - level)} v(xtop.xseq.xff_fall_o4.a_761_289#)={vdd*(1 - level)}

* quiet: both synchroniser stages and the register; with READY up, quiet mode averages,
* so the share switch is closed in the second half of P5
.ic v(xtop.xseq.xff_quiet_sync1.a_1108_47#)={vdd*quiet}
.ic v(xtop.xseq.xff_quiet_sync2.a_1108_47#)={vdd*quiet}
.ic v(xtop.xseq.xff_cycle_quiet.a_1108_47#)={vdd*quiet}
.ic v(xtop.xseq.xff_samp.a_1108_47#)=0
.ic v(xtop.xseq.xff_rise_share.a_1108_47#)={vdd}
.ic v(xtop.xseq.xff_fall_share.a_1108_47#)={vdd*quiet} v(xtop.xseq.xff_fall_share.a_761_289#)={vdd*quiet}

* level: both synchroniser stages and the register
.ic v(xtop.xseq.xff_level_sync1.a_1108_47#)={vdd*level}
.ic v(xtop.xseq.xff_level_sync2.a_1108_47#)={vdd*level}
.ic v(xtop.xseq.xff_cycle_level.a_1108_47#)={vdd*level}

* trim code, bit by bit: both synchroniser stages and the register (t0 to t4)
.param trim_bit0={floor(trim) - 2*floor(trim/2)}
.param trim_bit1={floor(trim/2) - 2*floor(trim/4)}
.param trim_bit2={floor(trim/4) - 2*floor(trim/8)}
.param trim_bit3={floor(trim/8) - 2*floor(trim/16)}
.param trim_bit4={floor(trim/16) - 2*floor(trim/32)}
.ic v(xtop.xseq.xff_trim_sync1_0.a_1108_47#)={vdd*trim_bit0} v(xtop.xseq.xff_trim_sync2_0.a_1108_47#)={vdd*trim_bit0} v(xtop.xseq.xff_t0.a_1108_47#)={vdd*trim_bit0}
.ic v(xtop.xseq.xff_trim_sync1_1.a_1108_47#)={vdd*trim_bit1} v(xtop.xseq.xff_trim_sync2_1.a_1108_47#)={vdd*trim_bit1} v(xtop.xseq.xff_t1.a_1108_47#)={vdd*trim_bit1}
.ic v(xtop.xseq.xff_trim_sync1_2.a_1108_47#)={vdd*trim_bit2} v(xtop.xseq.xff_trim_sync2_2.a_1108_47#)={vdd*trim_bit2} v(xtop.xseq.xff_t2.a_1108_47#)={vdd*trim_bit2}
.ic v(xtop.xseq.xff_trim_sync1_3.a_1108_47#)={vdd*trim_bit3} v(xtop.xseq.xff_trim_sync2_3.a_1108_47#)={vdd*trim_bit3} v(xtop.xseq.xff_t3.a_1108_47#)={vdd*trim_bit3}
.ic v(xtop.xseq.xff_trim_sync1_4.a_1108_47#)={vdd*trim_bit4} v(xtop.xseq.xff_trim_sync2_4.a_1108_47#)={vdd*trim_bit4} v(xtop.xseq.xff_t4.a_1108_47#)={vdd*trim_bit4}

* preset hold voltage, at the deck's level, on Cs too; preset_mv moves both
.param preset_mv=0
.ic v(vref)={0.6*(1 + level) + preset_mv*1e-3} v(xtop.xhold.cs)={0.6*(1 + level) + preset_mv*1e-3}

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
