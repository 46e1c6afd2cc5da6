MEESA brown-out detector on a slow supply ramp
* VDD stays at its corner value for 100 us, falls to 0.6 V in 1 ms, waits 50 us and
* returns in 1 ms. The bias block's BIAS_EN is tied to VDD, as the running sequencer holds it.
.include $ROOT/spice/meesa_top.sp

VS vdd 0 PWL(0 {vdd} 100u {vdd} 1.1m 0.6 1.15m 0.6 2.15m {vdd})

xbias vdd 0 vdd vbp vbpc vcm meesa_bias
xdut vdd 0 vbp vbpc bor_n meesa_bor

* gate loads: core units and op-amp on VBP, core cascodes on VBPC
xload_vbp vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=20
xload_vbpc vdd vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=8

.control
set num_threads=1
save vdd bor_n vbp vbpc
tran 100n 2.2m 0 1u

* levels at which BOR_N crosses half the supply
let half = v(bor_n) - 0.5 * v(vdd)
meas tran bor_start find v(bor_n) at=95u
meas tran vdd_start find v(vdd) at=95u
meas tran t_fall when half=0 fall=1 from=100u
meas tran fall_v find v(vdd) at=t_fall
* Below about 1 V the bias runs at a few nA and BOR_N can read high, while the power-on
* reset holds the sequencer there. The release is therefore the last rise.
meas tran t_rise when half=0 rise=last from=1.15m
meas tran rise_v find v(vdd) at=t_rise
let bor_fall_v = fall_v
let bor_rise_v = rise_v
let bor_hysteresis_mv = (rise_v - fall_v) * 1e3
let bor_start_ratio = bor_start / vdd_start
echo "bor_fall_v = $&bor_fall_v"
echo "bor_rise_v = $&bor_rise_v"
echo "bor_hysteresis_mv = $&bor_hysteresis_mv"
echo "bor_start_ratio = $&bor_start_ratio"

* VBPC where BOR_N falls, against the leg's nfet
meas tran vbpc_fall find v(vbpc) at=t_fall
let vbpc_fall_mv = vbpc_fall * 1e3
echo "vbpc_fall_mv = $&vbpc_fall_mv"
.endc
.end
