MEESA whole reference from enable
.include $ROOT/spice/meesa_top.sp
.include $ROOT/benches/include/reference.inc
.include $ROOT/benches/include/drive.inc

* KLU: figures within 1 uV of the default solver's in 73 to 86 % of its time (design
* note CI time); the ramp bench keeps the default solver, which is quicker there
.option klu

* EN at 3 us, so P1 of cycle 1 starts at 15 us and lasts three periods
VENS ens 0 PULSE(0 {vdd} 3u 2n 2n 1 2)

* five cycles: the first is 20 us longer, for the warm-up in P1
.param tstop={35u + 5*cycle}
.tran 50n {tstop} 0 0.5u

.control
set num_threads=1
save vref ready xtop.hold xtop.share v(quiets) xtop.por_n v(xtop.o) v(xtop.x) v(xtop.xcore.e) v(xtop.xcore.c2l) i(vdd) i(v.xtop.vmseq) i(v.xtop.vmbias) i(v.xtop.vmamp) i(v.xtop.vmcore) i(v.xtop.vmhold) i(v.xtop.vmpor) i(v.xtop.vmbor) v(cycle)
run

* Cycle n starts at 35 us + (n - 1) x cycle. In a cycle, az opens 15 us in (P2 fall),
* the transfer starts 25 us in, the hold closes 15 us before the end (P4 fall) and
* opens 5 us before it (P5 fall).
let cycle = v(cycle)[0]
let start4 = 35u + 3 * cycle
let start5 = 35u + 4 * cycle
let stop = start5 + cycle
let vref_at = stop - 1u
meas tran vref_v find v(vref) at=$&vref_at

* held output after each earlier update, for the start-up curve
let index = 1
while index < 5
  let update_at = 35u + index * cycle - 1u
  meas tran vref_update find v(vref) at=$&update_at
  echo "vref_update_$&index = $&vref_update"
  let index = index + 1
end

* held-output ripple over cycles 4 and 5
meas tran vref_max max v(vref) from=$&start4 to=$&stop
meas tran vref_min min v(vref) from=$&start4 to=$&stop
let ripple_mv = (vref_max - vref_min) * 1e3
echo "ripple_mv = $&ripple_mv"

* sequence check: the fifth hold update closes 15 us before cycle 5 ends
* In quiet mode the hold closes only for the two updates behind READY, and the third
* share, 5 us before cycle 5 ends, is read instead.
if v(quiets)[0] < 0.5
  meas tran hold_close_t when v(xtop.hold)=0.9 rise=5
  let hold_close_us = hold_close_t * 1e6
  echo "hold_close_us = $&hold_close_us"
else
  meas tran share_close_t when v(xtop.share)=0.9 rise=3
  let share_close_us = share_close_t * 1e6
  echo "share_close_us = $&share_close_us"
end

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
meas tran idd avg i(vdd) from=$&start4 to=$&stop
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"
meas tran seq_avg avg i(v.xtop.vmseq) from=$&start4 to=$&stop
meas tran bias_avg avg i(v.xtop.vmbias) from=$&start4 to=$&stop
meas tran amp_avg avg i(v.xtop.vmamp) from=$&start4 to=$&stop
meas tran core_avg avg i(v.xtop.vmcore) from=$&start4 to=$&stop
meas tran hold_avg avg i(v.xtop.vmhold) from=$&start4 to=$&stop
meas tran por_avg avg i(v.xtop.vmpor) from=$&start4 to=$&stop
meas tran bor_avg avg i(v.xtop.vmbor) from=$&start4 to=$&stop
let seq_ua = seq_avg * 1e6
let bias_ua = bias_avg * 1e6
let amp_ua = amp_avg * 1e6
let core_ua = core_avg * 1e6
let hold_ua = hold_avg * 1e6
let por_ua = por_avg * 1e6
let bor_ua = bor_avg * 1e6
echo "seq_ua = $&seq_ua"
echo "bias_ua = $&bias_ua"
echo "amp_ua = $&amp_ua"
echo "core_ua = $&core_ua"
echo "hold_ua = $&hold_ua"
echo "por_ua = $&por_ua"
echo "bor_ua = $&bor_ua"

* O at hold close minus O at hold open
let close_at = stop - 15.05u
let open_at = stop - 5.05u
meas tran o_close find v(xtop.o) at=$&close_at
meas tran o_open find v(xtop.o) at=$&open_at
let o_step_mv = (o_close - o_open) * 1e3
echo "o_step_mv = $&o_step_mv"

* C2 left plate against E at the sampling instant
* Taken as one difference vector, because meas keeps seven digits and the two
* node voltages agree to more than that.
let c2l_less_e = v(xtop.xcore.c2l) - v(xtop.xcore.e)
let sample_at = start5 + 14.95u
meas tran c2l_error find c2l_less_e at=$&sample_at
let c2l_error_uv = c2l_error * 1e6
echo "c2l_error_uv = $&c2l_error_uv"

* X drift while it holds its sample
* Read from 1 us after the sampling instant, once az's channel charge has shared
* out, up to P3 rise, where e2 and g3 open and move X through the floating
* plates without changing the charge on X.
let drift_from = start5 + 16u
let drift_to = start5 + 19.95u
meas tran x_sample find v(xtop.x) at=$&drift_from
meas tran x_transfer find v(xtop.x) at=$&drift_to
let x_drift_uv = (x_transfer - x_sample) * 1e6
echo "x_drift_uv = $&x_drift_uv"
.endc
.end
