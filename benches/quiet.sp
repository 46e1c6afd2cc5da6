MEESA quiet mode from the running reference: a, the fixed point and the shift from direct
* the sequencer as its logic view, as VDD holds steady in each transient and no figure
* reads the supply current (design note CI time)
.include $ROOT/build/rtl/meesa_top_logic.sp
.include $ROOT/benches/include/reference.inc
.include $ROOT/benches/include/preset.inc

.option klu

* VREF and Cs start 2 mV above the preset, so the first updates take a step of a few mV
.param quiet=1 preset_mv=2 updates=30
VENS ens 0 {vdd}

* every cycle averages, and the run ends 1 us after P4 of the cycle after the last update
.param tstop={(updates + 1)*cycle - 8u}
.tran 50n {tstop} 0 0.5u

.control
set num_threads=1
save vref v(xtop.xhold.cs)

* made before the first run, so that they outlive its plot
let cycle = @vcycle[dc]
let direct_at = 2 * cycle
let direct_stop = direct_at + 1u
let vref_quiet_v = 0

run
rusage time

* Cycle k starts at 1 us + (k - 1) x cycle. Cs's sample switch opens 10 us before the
* cycle ends (P5 rise) and the share closes 5 us before it (P5 fall).
let stop = time[length(time) - 1]
let updates = floor((stop + 8u) / cycle + 0.5) - 1
echo "quiet_updates = $&updates"

* a from the first two updates: VREF's move over Cs's sample less VREF, both read
* between the sample switch opening and the share, and VREF less 0.6 V, which keeps the
* small moves in meas's seven digits
let cs_1_at = cycle - 7u
let cs_2_at = cs_1_at + cycle
let before_1_at = cycle - 5u
let before_2_at = before_1_at + cycle
let before_3_at = before_2_at + cycle
let vref_less_nominal = v(vref) - 0.6
let cs_less_nominal = v(xtop.xhold.cs) - 0.6
meas tran cs_1 find cs_less_nominal at=$&cs_1_at
meas tran cs_2 find cs_less_nominal at=$&cs_2_at
meas tran vref_1 find vref_less_nominal at=$&before_1_at
meas tran vref_2 find vref_less_nominal at=$&before_2_at
meas tran vref_3 find vref_less_nominal at=$&before_3_at
let alpha_1 = (vref_2 - vref_1) / (cs_1 - vref_1)
let alpha_2 = (vref_3 - vref_2) / (cs_2 - vref_2)
let alpha = (alpha_1 + alpha_2) / 2
echo "alpha_1 = $&alpha_1"
echo "alpha_2 = $&alpha_2"
echo "alpha = $&alpha"

* the long run only: VREF against Cs's sample at the end of P4 after the last update,
* then the direct mode from the same preset
if updates ge 24
  * Taken as one difference vector, because meas keeps seven digits.
  let vref_less_cs = v(vref) - v(xtop.xhold.cs)
  let settled_at = stop - 1.05u
  meas tran settled find vref_less_cs at=$&settled_at
  let settled_mv = settled * 1e3
  echo "settled_mv = $&settled_mv"
  meas tran vref_quiet find v(vref) at=$&settled_at
  let vref_quiet_v = vref_quiet
  echo "vref_quiet_v = $&vref_quiet_v"

  * two direct cycles; VREF read 4 us after the second update, once the hold switch's
  * charge has landed
  alterparam quiet=0
  reset
  tran 50n $&direct_stop 0 0.5u
  rusage time
  meas tran vref_direct find v(vref) at=$&direct_at
  echo "vref_direct_v = $&vref_direct"
  let vref_shift_mv = (vref_quiet_v - vref_direct) * 1e3
  echo "vref_shift_mv = $&vref_shift_mv"
end
.endc
.end
