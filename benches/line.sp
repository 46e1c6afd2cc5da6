MEESA held output at both ends of the supply range
.include $ROOT/spice/meesa_top.sp
.include $ROOT/benches/include/drive.inc

.control
set num_threads=1
save vref ready

compose supplies values 1.62 1.98
let vref_at = vector(2)
let index = 0

* three cycles a supply; the third update ends at 190 us
while index < 2
  let supply = supplies[index]
  alter vdd dc=$&supply
  alter vdrv dc=$&supply
  alter @vclks[pulse] = [ 0 $&supply 5u 2n 2n 5u 10u ]
  alter @vens[pulse] = [ 0 $&supply 3u 2n 2n 1 2 ]
  tran 50n 195u 0 0.5u
  meas tran vref_s find v(vref) at=194u
  let vref_at[index] = vref_s
  echo "vref_$&index = $&vref_s"
  let index = index + 1
end

let line_mv = abs(vref_at[1] - vref_at[0]) * 1e3
echo "line_mv = $&line_mv"
.endc
.end
