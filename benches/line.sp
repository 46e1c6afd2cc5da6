MEESA held output at both ends of the supply range
* the sequencer as its logic view, as VDD holds steady in each transient and no figure
* reads the supply current (design note CI time)
.include $ROOT/build/rtl/meesa_top_logic.sp
.include $ROOT/benches/include/reference.inc
.include $ROOT/benches/include/preset.inc

* KLU: figures within 1 uV of the default solver's in 73 to 86 % of its time (design
* note CI time); the ramp bench keeps the default solver, which is quicker there
.option klu

VENS ens 0 {vdd}

.control
set num_threads=1
save vref ready

compose supplies values 1.62 1.98
let vref_at = vector(2)
* the second update ends 5 us before the second cycle does
let cycle = @vcycle[dc]
let read_at = 2 * cycle
let stop = read_at + 1u
let index = 0

while index < 2
  let supply = supplies[index]
  alterparam vdd=$&supply
  reset
  * two cycles from the running state; VREF read 4 us after the second update,
  * once the hold switch's charge has landed, as in the top bench
  tran 50n $&stop 0 0.5u
  meas tran vref_s find v(vref) at=$&read_at
  let vref_at[index] = vref_s
  echo "vref_$&index = $&vref_s"
  let index = index + 1
end

let line_mv = abs(vref_at[1] - vref_at[0]) * 1e3
echo "line_mv = $&line_mv"
.endc
.end
