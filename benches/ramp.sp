MEESA supply ramp with EN already high
* forced = 0: VDD rises from 0 V with every node at zero.
* forced = 1: VDD starts at 0.6 V, where the hd latches already hold a state, with
* READY, BIAS_EN, the hold and the transfer halves set and the count in P3A.
* ramp sets the rise time (100 us or 1 ms). With stall = 1, VDD stops for 600 us just
* above the power-on reset's release at the corner (1.48 V at ss, 1.32 V at ff in the
* por bench), then rises to its corner value in 20 us.
.include $ROOT/spice/meesa_top.sp
.include $ROOT/benches/include/drive.inc

.param forced=0 ramp=100u stall=0
.param rise_time={ramp} stalled={stall}
.param vstart={0.6*forced}
.param vstall={vdd < 1.8 ? 1.50 : 1.35}
.param tstall={stalled > 0.5 ? rise_time * (vstall - vstart) / (vdd - vstart) : rise_time}
.param tresume={stalled > 0.5 ? tstall + 600u : rise_time + 10u}
.param tup={tresume + 20u}
.param tstop={stalled > 0.5 ? tup + 300u : rise_time + 300u}

* supplies ramp together; EN and the settings follow their driver's supply
VDD vdd 0 PWL(0 {vstart} {tstall} {stalled > 0.5 ? vstall : vdd} {tresume} {stalled > 0.5 ? vstall : vdd} {tup} {vdd})
VDRV vdrv 0 PWL(0 {vstart} {tstall} {stalled > 0.5 ? vstall : vdd} {tresume} {stalled > 0.5 ? vstall : vdd} {tup} {vdd})
VENS ens 0 {vdd}
XCLKD clks 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
XEND ens 0 0 vdrv vdrv en sky130_fd_sc_hd__buf_2
.include $ROOT/benches/include/settings.inc
XTOP vdd 0 clk en level quiet trim4 trim3 trim2 trim1 trim0 vref ready meesa_top
CLOAD vref 0 2p

* worst flop states, or zero
* The clock starts low, so a falling-edge flop has its master latch set as well.
.ic v(xtop.xseq.xff_cycles_1.a_1108_47#)={vstart} v(xtop.xseq.xff_whole_cycle.a_1108_47#)={vstart}
.ic v(xtop.xseq.xff_cycles_0.a_1108_47#)=0
.ic v(xtop.xseq.xff_sync1.a_1108_47#)={vstart}
.ic v(xtop.xseq.xff_bias_en.a_1108_47#)={vstart}
.ic v(xtop.xseq.xff_warm_0.a_1108_47#)=0
.ic v(xtop.xseq.xff_warm_1.a_1108_47#)={vstart}
.ic v(xtop.xseq.xff_count_0.a_1108_47#)=0
.ic v(xtop.xseq.xff_count_1.a_1108_47#)={vstart}
.ic v(xtop.xseq.xff_count_2.a_1108_47#)=0
.ic v(xtop.xseq.xff_rise_sample.a_1108_47#)=0
.ic v(xtop.xseq.xff_rise_transfer.a_1108_47#)={vstart}
.ic v(xtop.xseq.xff_fall_az.a_1108_47#)=0 v(xtop.xseq.xff_fall_az.a_761_289#)=0
.ic v(xtop.xseq.xff_hi.a_1108_47#)=0 v(xtop.xseq.xff_hi.a_761_289#)=0
.ic v(xtop.xseq.xff_fall_g2.a_1108_47#)={vstart} v(xtop.xseq.xff_fall_g2.a_761_289#)={vstart}
.ic v(xtop.xseq.xff_hold.a_1108_47#)={vstart} v(xtop.xseq.xff_hold.a_761_289#)={vstart}

.tran 50n {tstop} 0 0.5u

.control
set num_threads=1
save vdd vref ready xtop.por_n xtop.bor_n xtop.bias_en v(xtop.o)
run

* final value, 1 us before the end
let tend = time[length(time) - 1] - 1u
meas tran vref_final find v(vref) at=$&tend
echo "vref_v = $&vref_final"

meas tran release_t when v(xtop.por_n)=0.9 rise=1
let release_us = release_t * 1e6
echo "release_us = $&release_us"

meas tran ready_t when v(ready)=0.9 rise=1
let ready_us = ready_t * 1e6
echo "ready_us = $&ready_us"

* READY against the supply of the moment, once the supply is above 1 V
* Below about 0.6 V every logic output sits near 0.6 VDD, and no logic on the
* chip reads levels there.
let asserted = (v(ready) gt 0.5 * v(vdd)) * (v(vdd) gt 1)
let ready_error = abs(v(vref) - vref_final) * asserted
let ready_error_mv = vecmax(ready_error) * 1e3
echo "ready_error_mv = $&ready_error_mv"
.endc
.end
