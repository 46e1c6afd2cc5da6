MEESA held output over temperature, box method
.include $ROOT/spice/meesa_top.sp
.include $ROOT/benches/include/drive.inc

.control
set num_threads=1
save vref ready v(xtop.xcore.e)

compose temps values -40 0 27 55 85
let vref_at = vector(5)
let index = 0

* three cycles a temperature; the third update ends at 190 us
while index < 5
  let temp_now = temps[index]
  option temp=$&temp_now
  tran 50n 195u 0 0.5u
  meas tran vref_t find v(vref) at=194u
  meas tran vbe_t find v(xtop.xcore.e) at=194u
  let vref_at[index] = vref_t
  echo "vref_$&index = $&vref_t"
  echo "vbe_$&index = $&vbe_t"
  let index = index + 1
end

let tc_ppm = (vecmax(vref_at) - vecmin(vref_at)) / (vref_at[2] * 125) * 1e6
echo "tc_ppm = $&tc_ppm"
.endc
.end
