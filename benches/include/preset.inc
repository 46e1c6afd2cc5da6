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
* Each ff_<Q net> is a flop's state: the logic view takes it as the flop's initial
* state, and a deck on the kit cells adds preset_flops.inc, which sets their nodes.
.param ff_sync1=1
.param ff_bias_en=1
.param ff_warm_0=0
.param ff_warm_1=1
.param ff_count_0=1
.param ff_count_1=0
.param ff_count_2=1
.param ff_rise_sample=0
.param ff_rise_transfer=1
.param ff_fall_az=1
.param ff_hi=0
.param ff_fall_g2=1
.param ff_hold=0
.param ff_cycles_0=0
.param ff_cycles_1=1
.param ff_whole_cycle=1

* C4's switches as P5 leaves them: at level 0 g4 open and o4 closed, at level 1 the reverse
.param ff_rise_g4={level}
.param ff_fall_g4={level}
.param ff_rise_o4={1 - level}
.param ff_fall_o4={1 - level}

* quiet: both synchroniser stages and the register; with READY up, quiet mode averages,
* so the share switch is closed in the second half of P5
.param ff_quiet_sync1={quiet}
.param ff_quiet_sync2={quiet}
.param ff_cycle_quiet={quiet}
.param ff_samp=0
.param ff_rise_share=1
.param ff_fall_share={quiet}

* level: both synchroniser stages and the register
.param ff_level_sync1={level}
.param ff_level_sync2={level}
.param ff_cycle_level={level}

* trim code, bit by bit: both synchroniser stages and the register (t0 to t4)
.param trim_bit0={floor(trim) - 2*floor(trim/2)}
.param trim_bit1={floor(trim/2) - 2*floor(trim/4)}
.param trim_bit2={floor(trim/4) - 2*floor(trim/8)}
.param trim_bit3={floor(trim/8) - 2*floor(trim/16)}
.param trim_bit4={floor(trim/16) - 2*floor(trim/32)}
.param ff_trim_sync1_0={trim_bit0} ff_trim_sync2_0={trim_bit0} ff_t0={trim_bit0}
.param ff_trim_sync1_1={trim_bit1} ff_trim_sync2_1={trim_bit1} ff_t1={trim_bit1}
.param ff_trim_sync1_2={trim_bit2} ff_trim_sync2_2={trim_bit2} ff_t2={trim_bit2}
.param ff_trim_sync1_3={trim_bit3} ff_trim_sync2_3={trim_bit3} ff_t3={trim_bit3}
.param ff_trim_sync1_4={trim_bit4} ff_trim_sync2_4={trim_bit4} ff_t4={trim_bit4}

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
