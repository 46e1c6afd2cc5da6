MEESA LEVEL changed with EN high
* From the running reference (preset fixture) at the deck's level, LEVEL changes
* 5 us in, during P1 of cycle 1. It passes the synchroniser and is registered at the
* P1 rise of cycle 2, 1 us + cycle, where READY must fall before VREF moves.
.include $ROOT/spice/meesa_top.sp
.include $ROOT/benches/include/reference.inc
.include $ROOT/benches/include/preset.inc

.option klu

.param level_to={1 - level} level_at=5u
VENS ens 0 {vdd}

* timestep ticks after LEVEL's edge, as after the clock's
VTICKL tickl 0 PWL(0 0 5.003u 0 5.007u 1 5.016u 0)
RTICKL tickl 0 1meg

* three cycles at the new level after the one in which it is registered
.param new_cycle={level_to > 0.5 ? 70u : 60u}
.param tstop={1u + cycle + 3*new_cycle}
.tran 50n {tstop} 0 0.5u

.control
set num_threads=1
save vref ready v(xtop.o) xtop.hold v(cycle)
run

let cycle = v(cycle)[0]
let registered_t = 1u + cycle
let stop = time[length(time) - 1]

* final value: the third update at the new level
let final_at = stop - 1u
meas tran vref_final find v(vref) at=$&final_at
echo "vref_v = $&vref_final"

* READY's fall after the registering edge, and its return
* Printed only when they happen, so a READY that never falls still gives the error below.
let fell = vecmax((v(ready) lt 0.9) * (time ge registered_t))
if fell > 0.5
  meas tran ready_fall_t when v(ready)=0.9 fall=1 from=$&registered_t
  let ready_fall_ns = (ready_fall_t - registered_t) * 1e9
  echo "ready_fall_ns = $&ready_fall_ns"
  let rose = vecmax((v(ready) gt 0.9) * (time gt ready_fall_t))
  if rose > 0.5
    meas tran ready_t when v(ready)=0.9 rise=1 from=$&ready_fall_t
    let ready_us = ready_t * 1e6
    echo "ready_us = $&ready_us"
  end
end

* largest error while READY is asserted, as a share of the new level
* Before the registering edge READY stands on the old level, as it should. After it,
* READY is given the 100 ns to fall that the pulse_ready_fall row gives it after EN,
* because a flop and a gate lie between the clock edge and the pin; VREF cannot move
* before the hold closes at P4 fall, 45 us later at the earliest.
let window_t = registered_t + 100n
let asserted = (v(ready) gt 0.9) * (time ge window_t)
let ready_error = abs(v(vref) - vref_final) * asserted
let ready_error_pct = vecmax(ready_error) / vref_final * 100
echo "ready_error_pct = $&ready_error_pct"
.endc
.end
