MEESA EN low for a given time in a given phase
* From the running reference (preset fixture), EN falls 7 us into the phase
* (phase 1 to 5, from a deck parameter), so in P4 it falls while the hold is
* closed, and rises en_low later (one period, or a runt of 2 or 20 ns).
.include $ROOT/spice/meesa_top.sp
.include $ROOT/benches/include/reference.inc
.include $ROOT/benches/include/preset.inc
.include $ROOT/benches/include/preset_flops.inc

* KLU in place of the default sparse solver gives the same timesteps and figures
* in about three quarters of the time a step (design note on short-bench run time)
.option klu

* As BOR_N falls during the restart, the count flops could change state inside one step,
* because a kit latch node holds under 2 fC and the default chgtol of 10 fC hides it from
* the truncation-error test. At 1 fC the test sees it, for about half as much time again
* (design note on the sequencer in ngspice).
.option chgtol=1e-15

* X floats in the operating point, since the az switch is open. At ss, -40 C
* Newton then reaches it only after about 2500 iterations of gmin stepping, and
* with this guess it converges directly (design note on short-bench run time).
.nodeset v(xtop.x)=0.9 v(xtop.o)=0

* EN's low time, one period unless a row sets it
.param en_low=10u

* P1 starts at 1 us, P2 at 11, P3 at 21 (two periods), P4 at 41, P5 at 51
.param en_fall={phase < 4 ? 8u + 10u * (phase - 1) : 18u + 10u * (phase - 1)}
.param en_rise={en_low + en_fall}

* Edges of 1 ns leave a 2 ns runt a flat bottom of 1 ns, and en_low is the time
* between the edges' midpoints.
VENS ens 0 PWL(0 {vdd} {en_fall} {vdd} {en_fall + 1n} 0 {en_rise} 0 {en_rise + 1n} {vdd})

* timestep ticks after each EN edge, as after the clock's
* One source an edge, because a runt's second tick would start inside the first.
VTICKF tickf 0 PWL(0 0 {en_fall + 3n} 0 {en_fall + 7n} 1 {en_fall + 16n} 0)
RTICKF tickf 0 1meg
VTICKR tickr 0 PWL(0 0 {en_rise + 3n} 0 {en_rise + 7n} 1 {en_rise + 16n} 0)
RTICKR tickr 0 1meg

.control
set num_threads=1
save vdd vref ready en ens xtop.hold v(xtop.o)
tran 50n 271u 0 0.5u

* final value: the reference restarted and running again
meas tran vref_final find v(vref) at=270u
echo "vref_v = $&vref_final"

* EN's low time at the pin, after the driver
meas tran en_fall_t when v(en)=0.9 fall=1
meas tran en_rise_t when v(en)=0.9 rise=1
let en_low_ns = (en_rise_t - en_fall_t) * 1e9
echo "en_low_ns = $&en_low_ns"

* READY must fall with EN
* READY is gated by EN itself, and the kit cells carry no wiring capacitance, so both
* cross half supply inside one timestep and their difference is a few ps of either sign.
* We count from the edge at the driver's input, a breakpoint, so the figure includes
* the buffer's delay.
meas tran ens_fall_t when v(ens)=0.9 fall=1
meas tran ready_fall_t when v(ready)=0.9 fall=1
let ready_fall_ns = (ready_fall_t - ens_fall_t) * 1e9
echo "ready_fall_ns = $&ready_fall_ns"

meas tran ready_t when v(ready)=0.9 rise=1
let ready_periods = (ready_t - en_rise_t) / 10u
echo "ready_periods = $&ready_periods"

* worst output error while READY is asserted after the pulse
* Before it, READY stands on the preset hold voltage, which is not the corner's.
let asserted = (v(ready) gt 0.9) * (time gt en_rise_t)
let ready_error = abs(v(vref) - vref_final) * asserted
let ready_error_mv = vecmax(ready_error) * 1e3
echo "ready_error_mv = $&ready_error_mv"
.endc
.end
