MEESA held output on a rippling supply
.include $ROOT/spice/meesa_top.sp
.include $ROOT/benches/include/reference.inc
.include $ROOT/benches/include/preset.inc
.include $ROOT/benches/include/preset_flops.inc

* KLU in place of the default sparse solver gives the same timesteps and figures
* in about three quarters of the time a step (design note on short-bench run time)
.option klu

* X floats in the operating point, since the az switch is open. At ss, -40 C
* Newton then reaches it only after about 2500 iterations of gmin stepping, and
* with this guess it converges directly (design note on short-bench run time).
.nodeset v(xtop.x)=0.9 v(xtop.o)=0

VENS ens 0 {vdd}

* ripple frequency and phase, read back in the control block
* ripple_deg is the ripple's phase at the clock edges that open P1 (1 us, 61 us and
* so on). Its default starts the ripple at zero phase at time zero, as the supply
* rows run it.
.param ripple_deg={360 * ripple_hz * 1u}
VFREQ freq 0 {ripple_hz}
RFREQ freq 0 1meg
VDEG deg 0 {ripple_deg}
RDEG deg 0 1meg

.control
set num_threads=1
save vref

* 20 mV peak on the reference's own supply
* VDRV stays clean: the clock and enable come from the chip's logic, and their
* buffers stand in for it. A frequency of zero leaves VDD clean, for the held
* value that the synchronous points are compared with.
let supply = @vdd[dc]
let ripple_hz = @vfreq[dc]
let ripple_deg = @vdeg[dc]
let start_deg = ripple_deg - 360 * ripple_hz * 1u
if ripple_hz > 0
  alter @vdd[sin] = [ $&supply 0.02 $&ripple_hz 0 0 $&start_deg ]
end
let ripple_khz = ripple_hz / 1e3
echo "ripple_khz = $&ripple_khz"
echo "ripple_deg = $&ripple_deg"

* ripple phases that the updates see
* An update every 60 us sees the ripple advance by frac(f x 60 us) of a period, so the
* pattern repeats after the least k with k x f x 60 us whole. One phase means a
* synchronous frequency, where every update sees the same phase.
let turns = ripple_hz * 60u
let phases = 20
let k = 20
while k > 0
  let whole = floor(k * turns + 0.5)
  if abs(k * turns - whole) < 1e-6
    let phases = k
  end
  let k = k - 1
end
echo "phases = $&phases"

* updates after the first, one a phase, at least five
let updates = phases
if updates < 5
  let updates = 5
end
echo "updates = $&updates"

* update n ends with the hold's opening at 56 us + (n - 1) x 60 us
let stop = 60u * (updates + 1) + 1u
tran 50n $&stop 0 0.5u

* held output, read 4 us after each hold opening, as in the top bench
let held = vector(updates)
let index = 0
while index < updates
  let read_at = 60u * (index + 2)
  meas tran held_now find v(vref) at=$&read_at
  let held[index] = held_now
  let index = index + 1
end
let held_ptp_mv = (vecmax(held) - vecmin(held)) * 1e3
echo "held_ptp_mv = $&held_ptp_mv"

* mean held value, to seven digits for the shift against the clean supply
let held_v = mean(held)
print held_v

* whole output over the same updates, hold transients included
meas tran vref_max max v(vref) from=60u to=$&stop
meas tran vref_min min v(vref) from=60u to=$&stop
let vref_ptp_mv = (vref_max - vref_min) * 1e3
echo "vref_ptp_mv = $&vref_ptp_mv"
.endc
.end
