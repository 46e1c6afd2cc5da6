MEESA held output with the clock stopped after an update
.include $ROOT/spice/meesa_top.sp
.include $ROOT/benches/include/reference.inc
.include $ROOT/benches/include/preset.inc
.include $ROOT/benches/include/preset_flops.inc
VENS ens 0 {vdd}

.control
set num_threads=1
save vref ready xtop.hold v(xtop.o)

* clock stops low after 12 pulses, just after the second update's P5 fall at
* 116 us, so the hold stays open and O stays in the transfer loop
let supply = @vdd[dc]
alter @vclks[pulse] = [ 0 $&supply 1u 2n 2n 5u 10u 12 ]
tran 50n 2.12m 0 5u

meas tran vref_held find v(vref) at=120u
meas tran vref_late find v(vref) at=2.12m
let droop_mv_per_ms = (vref_held - vref_late) * 1e3 / 2
echo "droop_mv_per_ms = $&droop_mv_per_ms"
let vref_late_v = vref_late
echo "vref_late_v = $&vref_late_v"

* READY is not cleared by a stopped clock
meas tran ready_late find v(ready) at=2.12m
echo "ready_late_v = $&ready_late"

meas tran hold_max max v(xtop.hold) from=0.13m to=2.12m
echo "hold_max_v = $&hold_max"
.endc
.end
