MEESA LEVEL changed with EN high
* From the running reference (preset fixture) at the deck's level, LEVEL changes
* 5 us in, during P1 of cycle 1. It passes the synchroniser and is registered at the
* P1 rise of cycle 2, 1 us + cycle, where READY must fall before VREF moves.
* the sequencer as its logic view, as VDD holds steady in each transient and no figure
* reads the supply current (design note CI time)
.include $ROOT/build/rtl/meesa_top_logic.sp
.include $ROOT/benches/include/reference.inc
.include $ROOT/benches/include/preset.inc

.option klu

.param level_to={1 - level} level_at=5u
VENS ens 0 {vdd}

* timestep ticks after LEVEL's edge, as after the clock's
VTICKL tickl 0 PWL(0 0 5.003u 0 5.007u 1 5.016u 0)
RTICKL tickl 0 1meg

* three cycles at the new level after the one in which it is registered
.param new_cycle={level_to > 0.5 ? 80u : 60u}
.param tstop={1u + cycle + 3*new_cycle}
.tran 50n {tstop} 0 0.5u

.control
set num_threads=1
save vref ready v(xtop.o) xtop.hold v(cycle)
run

let stop = time[length(time) - 1]

* final value: the third update at the new level
let final_at = stop - 1u
meas tran vref_final find v(vref) at=$&final_at
echo "vref_v = $&vref_final"

* READY's first fall after LEVEL changes, and its return
* Taken from the vectors, so that a READY that never falls gives the run's end.
let level_at = 5u
let ready_low = (v(ready) lt 0.9) * (time gt level_at)
let fall_t = vecmin(time + (1 - ready_low))
let ready_fall_us = fall_t * 1e6
echo "ready_fall_us = $&ready_fall_us"
meas tran vref_old find v(vref) at=$&level_at
let ready_back = (v(ready) gt 0.9) * (time gt fall_t)
let ready_t = vecmin(time + (1 - ready_back))
let ready_us = ready_t * 1e6
echo "ready_us = $&ready_us"

* largest error while READY is asserted, as a share of the level it stands for: the old
* one until READY falls, the new one after
let asserted = (v(ready) gt 0.9) * (time gt level_at)
let before = time lt fall_t
let old_error = abs(v(vref) - vref_old) / vref_old * before
let new_error = abs(v(vref) - vref_final) / vref_final * (1 - before)
let ready_error_pct = vecmax((old_error + new_error) * asserted) * 100
echo "ready_error_pct = $&ready_error_pct"
.endc
.end
