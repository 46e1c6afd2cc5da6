MEESA held output against the trim code at 27 C
.include $ROOT/spice/meesa_top.sp
.include $ROOT/benches/include/reference.inc
.include $ROOT/benches/include/preset.inc

.option klu

VENS ens 0 {vdd}

* every code when all_codes is 1, for the datasheet's curve (make trim-sweep)
.param all_codes=0
VALL all 0 {all_codes}
RALL all 0 1meg

.control
set num_threads=1
save vref

* two cycles from the running state at each code, VREF read 4 us after the second update
let cycle = @vcycle[dc]
let read_at = 2 * cycle
let stop = read_at + 1u
if @vall[dc] > 0.5
  compose codes start=0 stop=31 step=1
else
  compose codes values 0 15 16 17 31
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

let trim_step_mv = (vref_at[17] - vref_at[15]) / 2 * 1e3
echo "trim_step_mv = $&trim_step_mv"
let trim_range_mv = (vref_at[31] - vref_at[0]) * 1e3
echo "trim_range_mv = $&trim_range_mv"
.endc
.end
