MEESA held output against the trim code at 27 C
* the sequencer as its logic view, as VDD holds steady in each transient and no figure
* reads the supply current (design note CI time)
.include $ROOT/build/rtl/meesa_top_logic.sp
.include $ROOT/benches/include/reference.inc
.include $ROOT/benches/include/preset.inc

.option klu

VENS ens 0 {vdd}

* the rows' codes in two runs, part 1 the step (codes 15 and 17) and part 2 the range
* (codes 0 and 31), or a group of four codes for the datasheet's curve (make trim-sweep
* runs groups 1 to 8, group g holding codes 4(g - 1) to 4g - 1)
.param part=1 group=0
VPART part 0 {part}
RPART part 0 1meg
VGROUP group 0 {group}
RGROUP group 0 1meg

.control
set num_threads=1
save vref

* two cycles from the running state at each code, VREF read 4 us after the second update
let cycle = @vcycle[dc]
let read_at = 2 * cycle
let stop = read_at + 1u
let part = @vpart[dc]
let group = @vgroup[dc]
if group > 0.5
  let first = 4 * (group - 1)
  let last = first + 3
  compose codes start=$&first stop=$&last step=1
else
  if part < 1.5
    compose codes values 15 17
  else
    compose codes values 0 31
  end
end
let count = length(codes)
let vref_at = vector(32)
let index = 0

while index < count
  let code = codes[index]
  alterparam trim=$&code
  reset
  tran 50n $&stop 0 0.5u
  meas tran vref_code find v(vref) at=$&read_at
  let vref_at[code] = vref_code
  echo "vref_code$&code = $&vref_code"
  let index = index + 1
end

if group < 0.5
  if part < 1.5
    let trim_step_mv = (vref_at[17] - vref_at[15]) / 2 * 1e3
    echo "trim_step_mv = $&trim_step_mv"
  else
    let trim_range_mv = (vref_at[31] - vref_at[0]) * 1e3
    echo "trim_range_mv = $&trim_range_mv"
  end
end
.endc
.end
