MEESA supply ramp with EN already high
* forced = 0: VDD rises from 0 V with every node at zero.
* forced = 1: VDD starts at 0.6 V, where the hd latches already hold a state, with
* READY, BIAS_EN, the hold and the transfer halves set and the count in P3A.
.include $ROOT/spice/meesa_top.sp
.include $ROOT/benches/include/drive.inc

.param vstart={0.6*forced}

* supplies ramp together in 100 us; EN follows its driver's supply
VDD vdd 0 PWL(0 {vstart} 100u {vdd})
VDRV vdrv 0 PWL(0 {vstart} 100u {vdd})
VENS ens 0 {vdd}
XCLKD clks 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
XEND ens 0 0 vdrv vdrv en sky130_fd_sc_hd__buf_2
XTOP vdd 0 clk en vref ready meesa_top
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

.control
set num_threads=1
save vdd vref ready xtop.por_n xtop.bias_en v(xtop.o)
tran 50n 400u 0 0.5u

* final value: the last hold update, which ends at the run's end
meas tran vref_final find v(vref) at=399u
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
