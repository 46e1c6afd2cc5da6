MEESA QUIET changed with EN high
* From the running reference (preset fixture) in the deck's mode, QUIET changes during P1
* of cycle 2, once cycle 1 has moved VREF off the preset. It passes the synchroniser and is
* registered at the P1 rise of cycle 3, 1 us + 2 cycles, where READY must fall; READY
* returns two cycles later, and in quiet mode the cycle after that averages.
* the sequencer as its logic view, as VDD holds steady in each transient and no figure
* reads the supply current (design note CI time)
.include $ROOT/build/rtl/meesa_top_logic.sp
.include $ROOT/benches/include/reference.inc
.include $ROOT/benches/include/preset.inc

.option klu

.param quiet_to={1 - quiet} quiet_at={cycle + 5u}
VENS ens 0 {vdd}

* timestep ticks after QUIET's edge, as after the clock's
VTICKQ tickq 0 PWL(0 0 {quiet_at + 3n} 0 {quiet_at + 7n} 1 {quiet_at + 16n} 0)
RTICKQ tickq 0 1meg

* the cycle before the change, the one in which it is registered, two cycles behind
* READY and one in the new mode
.param tstop={1u + 5*cycle}
.tran 50n {tstop} 0 0.5u

.control
set num_threads=1
save vref ready xtop.hold xtop.share v(cycle)
run

let stop = time[length(time) - 1]

* final value, 1 us before the end
let final_at = stop - 1u
meas tran vref_final find v(vref) at=$&final_at
echo "vref_v = $&vref_final"

* READY's first fall after QUIET changes, and its return
* Taken from the vectors, so that a READY that never falls gives the run's end.
let quiet_at = v(cycle)[0] + 5u
let ready_low = (v(ready) lt 0.9) * (time gt quiet_at)
let fall_t = vecmin(time + (1 - ready_low))
let ready_fall_us = fall_t * 1e6
echo "ready_fall_us = $&ready_fall_us"
meas tran vref_old find v(vref) at=$&quiet_at
let ready_back = (v(ready) gt 0.9) * (time gt fall_t)
let ready_t = vecmin(time + (1 - ready_back))
let ready_us = ready_t * 1e6
echo "ready_us = $&ready_us"

* largest error while READY is asserted: against the old value until READY falls, the
* final one after
let asserted = (v(ready) gt 0.9) * (time gt quiet_at)
let before = time lt fall_t
let old_error = abs(v(vref) - vref_old) * before
let new_error = abs(v(vref) - vref_final) * (1 - before)
let ready_error_mv = vecmax((old_error + new_error) * asserted) * 1e3
echo "ready_error_mv = $&ready_error_mv"

* last hold and share closings, to show which mode each cycle ran in
meas tran hold_last when v(xtop.hold)=0.9 rise=last
let hold_last_us = hold_last * 1e6
echo "hold_last_us = $&hold_last_us"
meas tran share_last when v(xtop.share)=0.9 rise=last
let share_last_us = share_last * 1e6
echo "share_last_us = $&share_last_us"
.endc
.end
