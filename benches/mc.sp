MEESA held output, one mismatch sample, and its trim at 27 C
* the sequencer as its logic view, as VDD holds steady in each transient and no figure
* reads the supply current (design note CI time)
.include $ROOT/build/rtl/meesa_top_logic.sp
.include $ROOT/benches/include/reference.inc
.include $ROOT/benches/include/preset.inc

* KLU, as in the tc bench: the sample runs four or five times
.option klu

VENS ens 0 {vdd}

.control
set num_threads=1
save vref

* two cycles from the running state; VREF read 4 us after the second update,
* once the hold switch's charge has landed, as in the top bench
let cycle = @vcycle[dc]
let read_at = 2 * cycle
let stop = read_at + 1u

* the search's state, made before the first run so that it outlives each run's plot
let target = 0.6
let step = 0.633m
let best_code = 16
let best_vref = 0
let last_code = 16
let last_vref = 0
let code = 16
let tries = 0
let trimmed_error_mv = 0
let trimmed_box_mv = 0
let trimmed_cold_mv = 0
let trimmed_hot_mv = 0

* untrimmed, code 16
tran 50n $&stop 0 0.5u
meas tran vref_v find v(vref) at=$&read_at

* trim search: a code from the nominal step, then one more from the step this sample shows
* The nominal step is dVBE / C34 at 27 C, 54.45 mV / 86 units.
let best_vref = vref_v
let last_vref = vref_v
while tries < 2
  let code = last_code + floor((target - last_vref) / step + 0.5)
  if code > 31
    let code = 31
  end
  if code < 0
    let code = 0
  end
  if code = last_code
    break
  end
  alterparam trim=$&code
  reset
  tran 50n $&stop 0 0.5u
  meas tran vref_code find v(vref) at=$&read_at
  if abs(vref_code - target) < abs(best_vref - target)
    let best_code = code
    let best_vref = vref_code
  end
  let step = (vref_code - last_vref) / (code - last_code)
  let last_code = code
  let last_vref = vref_code
  let tries = tries + 1
end
echo "trim_code = $&best_code"
echo "trimmed_vref_v = $&best_vref"
let trimmed_error_mv = abs(best_vref - target) * 1e3
echo "trimmed_error_mv = $&trimmed_error_mv"

* the trimmed sample at both ends of the temperature range
alterparam trim=$&best_code
reset
option temp=-40
tran 50n $&stop 0 0.5u
meas tran vref_cold find v(vref) at=$&read_at
* a measure lives in its run's plot, so the next run would hide it
let trimmed_cold_mv = abs(vref_cold - target) * 1e3
option temp=85
tran 50n $&stop 0 0.5u
meas tran vref_hot find v(vref) at=$&read_at
let trimmed_hot_mv = abs(vref_hot - target) * 1e3
echo "trimmed_cold_mv = $&trimmed_cold_mv"
echo "trimmed_hot_mv = $&trimmed_hot_mv"
let trimmed_box_mv = trimmed_error_mv
if trimmed_cold_mv > trimmed_box_mv
  let trimmed_box_mv = trimmed_cold_mv
end
if trimmed_hot_mv > trimmed_box_mv
  let trimmed_box_mv = trimmed_hot_mv
end
echo "trimmed_box_mv = $&trimmed_box_mv"
.endc
.end
