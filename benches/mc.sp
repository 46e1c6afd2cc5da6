MEESA held output, one mismatch sample
.include $ROOT/spice/meesa_top.sp
.include $ROOT/benches/include/reference.inc
.include $ROOT/benches/include/preset.inc
VENS ens 0 {vdd}

.control
set num_threads=1
save vref ready

* two cycles from the running state; VREF read 4 us after the second update,
* once the hold switch's charge has landed, as in the top bench
tran 50n 121u 0 0.5u
meas tran vref_v find v(vref) at=120u
.endc
.end
