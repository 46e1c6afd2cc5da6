MEESA held output against the trim code at 27 C
.include $ROOT/spice/meesa_top.sp
.include $ROOT/benches/include/reference.inc
.include $ROOT/benches/include/preset.inc

.option klu

VENS ens 0 {vdd}

.control
set num_threads=1
save vref

* two cycles from the running state at each code, VREF read 4 us after the second update
let cycle = @vcycle[dc]
let read_at = 2 * cycle
let stop = read_at + 1u
compose codes values 0 15 16 17 31
let vref_at = vector(5)
let index = 0

while index < 5
  let code = codes[index]
  alterparam trim=$&code
  reset
  tran 50n $&stop 0 0.5u
  meas tran vref_code find v(vref) at=$&read_at
  let vref_at[index] = vref_code
  echo "vref_code$&code = $&vref_code"
  let index = index + 1
end

let trim_step_mv = (vref_at[3] - vref_at[1]) / 2 * 1e3
echo "trim_step_mv = $&trim_step_mv"
let trim_range_mv = (vref_at[4] - vref_at[0]) * 1e3
echo "trim_range_mv = $&trim_range_mv"
.endc
.end
