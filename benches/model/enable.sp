MEESA held output after the first two updates from EN, for the model's comparison
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/meesa_top.sp
.include @ROOT@/benches/include/reference.inc
.include @ROOT@/benches/include/drive.inc

* EN at 3 us, as in the top bench: updates end at 90 us and 150 us
VENS ens 0 PULSE(0 {vdd} 3u 2n 2n 1 2)

.control
set num_threads=1
save vref ready xtop.hold xtop.bias_en v(xtop.o) v(xtop.x) v(xtop.xcore.e)
tran 50n 156u 0 0.5u

meas tran update1_v find v(vref) at=94u
meas tran update2_v find v(vref) at=154u
meas tran bias_en_t when v(xtop.bias_en)=0.9 rise=1
meas tran ready_t when v(ready)=0.9 rise=1
echo "update1_v = $&update1_v"
echo "update2_v = $&update2_v"
let bias_en_us = bias_en_t * 1e6
let ready_us = ready_t * 1e6
echo "bias_en_us = $&bias_en_us"
echo "ready_us = $&ready_us"
@SAVE@
.endc
.end
