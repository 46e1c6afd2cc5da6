MEESA held output, one mismatch sample
.include $ROOT/spice/meesa_top.sp
.include $ROOT/benches/include/drive.inc

.control
set num_threads=1
save vref ready

* three cycles; the third update ends at 190 us
tran 50n 195u 0 0.5u
meas tran vref_v find v(vref) at=194u
.endc
.end
