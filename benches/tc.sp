MEESA held output over temperature, box method
* the sequencer as its logic view, as VDD holds steady in each transient and no figure
* reads the supply current (design note CI time)
.include $ROOT/build/rtl/meesa_top_logic.sp
.include $ROOT/benches/include/reference.inc
.include $ROOT/benches/include/preset.inc

* KLU in place of the default sparse solver gives the same timesteps and figures
* in about three quarters of the time a step (design note on short-bench run time)
.option klu

VENS ens 0 {vdd}

.control
set num_threads=1
save vref ready v(xtop.xcore.e)

compose temps values -40 0 27 55 85
let vref_at = vector(5)
* the second update ends 5 us before the second cycle does
let cycle = @vcycle[dc]
let read_at = 2 * cycle
let stop = read_at + 1u
let index = 0

while index < 5
  let temp_now = temps[index]
  option temp=$&temp_now
  * two cycles from the running state; VREF read 4 us after the second update,
  * once the hold switch's charge has landed, as in the top bench
  tran 50n $&stop 0 0.5u
  meas tran vref_t find v(vref) at=$&read_at
  meas tran vbe_t find v(xtop.xcore.e) at=$&read_at
  let vref_at[index] = vref_t
  echo "vref_$&index = $&vref_t"
  echo "vbe_$&index = $&vbe_t"
  let index = index + 1
end

* box method: (max - min) / (V at 27 C x 125 C)
let tc_ppm = (vecmax(vref_at) - vecmin(vref_at)) / (vref_at[2] * 125) * 1e6
echo "tc_ppm = $&tc_ppm"
.endc
.end
