MEESA supply dip with EN high, from the running reference
* VDD falls in 3 us from its corner value to {depth} at 62 us, just after the first hold
* update, stays there for 20 us and returns in 3 us. The clock, EN and setting drivers
* keep their own clean supply.
.include $ROOT/spice/meesa_top.sp
.include $ROOT/benches/include/preset.inc
.include $ROOT/benches/include/preset_flops.inc

.option klu
.nodeset v(xtop.x)=0.9 v(xtop.o)=0

.param depth=1.35
VDD vdd 0 PWL(0 {vdd} 62u {vdd} 65u {depth} 85u {depth} 88u {vdd})
VDRV vdrv 0 {vdd}
VENS ens 0 {vdd}
XCLKD clks 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
XEND ens 0 0 vdrv vdrv en sky130_fd_sc_hd__buf_2
.include $ROOT/benches/include/settings.inc

XTOP vdd 0 clk en level quiet trim4 trim3 trim2 trim1 trim0 vref ready meesa_top
CLOAD vref 0 2p

.control
set num_threads=1
save vdd vref ready xtop.por_n xtop.bor_n xtop.bias_en xtop.hold v(xtop.o) i(v.xtop.vmbias)
tran 50n 475u 0 0.5u

* final value, after the eighth hold update (461 to 471 us)
meas tran vref_final find v(vref) at=474u
echo "vref_v = $&vref_final"

* largest change of VREF from the dip on, READY or not
let after = time ge 62u
let vref_shift_mv = vecmax(abs(v(vref) - vref_final) * after) * 1e3
echo "vref_shift_mv = $&vref_shift_mv"

* READY against its own supply, from the dip on
let asserted = (v(ready) gt 0.5 * v(vdd)) * after
let ready_error_mv = vecmax(abs(v(vref) - vref_final) * asserted) * 1e3
echo "ready_error_mv = $&ready_error_mv"

* resets seen: lowest POR_N and BOR_N against VDD from the dip on
let por_low = vecmin(v(xtop.por_n) / v(vdd) + (1 - after))
let bor_low = vecmin(v(xtop.bor_n) / v(vdd) + (1 - after))
echo "por_low = $&por_low"
echo "bor_low = $&bor_low"

* READY again after the dip
meas tran ready_back_t when v(ready)=0.9 rise=1 from=88u
let ready_back_us = ready_back_t * 1e6
echo "ready_back_us = $&ready_back_us"

* bias current over the last period against the period before the dip
meas tran bias_before avg i(v.xtop.vmbias) from=51u to=61u
meas tran bias_after avg i(v.xtop.vmbias) from=464u to=474u
let bias_ratio = bias_after / bias_before
let bias_before_na = bias_before * 1e9
echo "bias_before_na = $&bias_before_na"
echo "bias_ratio = $&bias_ratio"
.endc
.end
