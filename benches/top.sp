MEESA whole reference from enable
.include $ROOT/spice/meesa_top.sp
.include $ROOT/benches/include/reference.inc
.include $ROOT/benches/include/drive.inc

* EN at 3 us, so P1 of cycle 1 starts at 15 us and lasts three periods
VENS ens 0 PULSE(0 {vdd} 3u 2n 2n 1 2)

.control
set num_threads=1
save vref ready xtop.hold xtop.por_n v(xtop.o) v(xtop.x) v(xtop.xcore.e) v(xtop.xcore.c2l) i(vdd) i(v.xtop.vmseq) i(v.xtop.vmbias) i(v.xtop.vmamp) i(v.xtop.vmcore) i(v.xtop.vmhold) i(v.xtop.vmpor)
tran 50n 335u 0 0.5u

* cycle 1 holds P1 for two extra periods; cycle 5 runs from 275 us: P2 fall 290,
* P3 fall 300, P4 fall 320, P5 fall 330
meas tran vref_v find v(vref) at=334u

* held output after each earlier update, for the start-up curve
meas tran vref_update_1 find v(vref) at=94u
meas tran vref_update_2 find v(vref) at=154u
meas tran vref_update_3 find v(vref) at=214u
meas tran vref_update_4 find v(vref) at=274u

* held-output ripple over cycles 4 and 5
meas tran vref_max max v(vref) from=215u to=335u
meas tran vref_min min v(vref) from=215u to=335u
let ripple_mv = (vref_max - vref_min) * 1e3
echo "ripple_mv = $&ripple_mv"

* sequence check: the fifth hold update closes at 320 us
meas tran hold_close_t when v(xtop.hold)=0.9 rise=5
let hold_close_us = hold_close_t * 1e6
echo "hold_close_us = $&hold_close_us"

* EN at 3 us to the later of READY and VREF staying inside 1 %
meas tran ready_t when v(ready)=0.9 rise=1
let outside = abs(v(vref) - vref_v) gt (0.01 * vref_v)
let outside_t = vecmax(time * outside)
let settled_t = (ready_t + outside_t + abs(ready_t - outside_t)) / 2
let settle_periods = (settled_t - 3u) / 10u
echo "settle_periods = $&settle_periods"
let ready_periods = (ready_t - 3u) / 10u
echo "ready_periods = $&ready_periods"

* worst output error while READY is asserted
let ready_error = abs(v(vref) - vref_v) * (v(ready) gt 0.9)
let ready_error_mv = vecmax(ready_error) * 1e3
echo "ready_error_mv = $&ready_error_mv"

* average supply current over cycles 4 and 5
meas tran idd avg i(vdd) from=215u to=335u
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"
meas tran seq_avg avg i(v.xtop.vmseq) from=215u to=335u
meas tran bias_avg avg i(v.xtop.vmbias) from=215u to=335u
meas tran amp_avg avg i(v.xtop.vmamp) from=215u to=335u
meas tran core_avg avg i(v.xtop.vmcore) from=215u to=335u
meas tran hold_avg avg i(v.xtop.vmhold) from=215u to=335u
meas tran por_avg avg i(v.xtop.vmpor) from=215u to=335u
let seq_ua = seq_avg * 1e6
let bias_ua = bias_avg * 1e6
let amp_ua = amp_avg * 1e6
let core_ua = core_avg * 1e6
let hold_ua = hold_avg * 1e6
let por_ua = por_avg * 1e6
echo "seq_ua = $&seq_ua"
echo "bias_ua = $&bias_ua"
echo "amp_ua = $&amp_ua"
echo "core_ua = $&core_ua"
echo "hold_ua = $&hold_ua"
echo "por_ua = $&por_ua"

* O at hold close minus O at hold open
meas tran o_close find v(xtop.o) at=319.95u
meas tran o_open find v(xtop.o) at=329.95u
let o_step_mv = (o_close - o_open) * 1e3
echo "o_step_mv = $&o_step_mv"

* C2 left plate against E at the sampling instant
* Taken as one difference vector, because meas keeps seven digits and the two
* node voltages agree to more than that.
let c2l_less_e = v(xtop.xcore.c2l) - v(xtop.xcore.e)
meas tran c2l_error find c2l_less_e at=289.95u
let c2l_error_uv = c2l_error * 1e6
echo "c2l_error_uv = $&c2l_error_uv"

* X drift while it holds its sample
* Read from 1 us after the sampling instant, once az's channel charge has shared
* out, up to P3 rise, where e2 and g34 open and move X through the floating
* plates without changing the charge on X.
meas tran x_sample find v(xtop.x) at=291u
meas tran x_transfer find v(xtop.x) at=294.95u
let x_drift_uv = (x_transfer - x_sample) * 1e6
echo "x_drift_uv = $&x_drift_uv"
.endc
.end
