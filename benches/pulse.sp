MEESA EN low for one clock period in a given phase
* From the running reference (preset fixture), EN falls 7 us into the phase
* (phase 1 to 5, from a deck parameter), so in P4 it falls while the hold is
* closed, and rises one period later.
.include $ROOT/spice/meesa_top.sp
.include $ROOT/benches/include/reference.inc
.include $ROOT/benches/include/preset.inc

* KLU in place of the default sparse solver gives the same timesteps and figures
* in about three quarters of the time a step (design note on short-bench run time)
.option klu

* X floats in the operating point, since the az switch is open. At ss, -40 C
* Newton then reaches it only after about 2500 iterations of gmin stepping, and
* with this guess it converges directly (design note on short-bench run time).
.nodeset v(xtop.x)=0.9 v(xtop.o)=0

* P1 starts at 1 us, P2 at 11, P3 at 21 (two periods), P4 at 41, P5 at 51
.param en_fall={phase < 4 ? 8u + 10u * (phase - 1) : 18u + 10u * (phase - 1)}
.param en_rise={en_fall + 10u}
VENS ens 0 PWL(0 {vdd} {en_fall} {vdd} {en_fall + 2n} 0 {en_rise} 0 {en_rise + 2n} {vdd})

* timestep ticks after both EN edges, as after the clock's
VTICKE ticke 0 PWL(0 0 {en_fall + 3n} 0 {en_fall + 7n} 1 {en_fall + 16n} 0 {en_rise + 3n} 0 {en_rise + 7n} 1 {en_rise + 16n} 0)
RTICKE ticke 0 1meg

.control
set num_threads=1
save vdd vref ready en xtop.hold v(xtop.o)
tran 50n 271u 0 0.5u

* final value: the reference restarted and running again
meas tran vref_final find v(vref) at=270u
echo "vref_v = $&vref_final"

* READY must fall with EN
meas tran en_fall_t when v(en)=0.9 fall=1
meas tran ready_fall_t when v(ready)=0.9 fall=1
let ready_fall_ns = (ready_fall_t - en_fall_t) * 1e9
echo "ready_fall_ns = $&ready_fall_ns"

meas tran ready_t when v(ready)=0.9 rise=1
let ready_periods = (ready_t - en_fall_t - 10u) / 10u
echo "ready_periods = $&ready_periods"

* worst output error while READY is asserted after the pulse
* Before it, READY stands on the preset hold voltage, which is not the corner's.
meas tran en_rise_t when v(en)=0.9 rise=1
let asserted = (v(ready) gt 0.9) * (time gt en_rise_t)
let ready_error = abs(v(vref) - vref_final) * asserted
let ready_error_mv = vecmax(ready_error) * 1e3
echo "ready_error_mv = $&ready_error_mv"
.endc
.end
