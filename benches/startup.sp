MEESA bias start-up from BIAS_EN

* supplies: bias block alone on vdd_bias so that idd_ua and off_na are its own
vbias vdd_bias 0 {vdd}
vload vdd_load 0 {vdd}
vlogic vdd_logic 0 {vdd}

* BIAS_EN from a kit buffer, rising at 10 us
ven en_in 0 pwl(0 0 10u 0 10.001u {vdd})
xdrv en_in 0 0 vdd_logic vdd_logic bias_en sky130_fd_sc_hd__buf_2

xdut vdd_bias 0 bias_en vbp vbpc vcm meesa_bias

* replica cascoded unit into 0.6 V
xrep_unit rep_mid vbp vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xrep_casc rep_out vbpc rep_mid vdd_load sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
rrep rep_out rep_sense 1k
vrep rep_sense 0 0.6

* gate loads: core units and op-amp on VBP, core cascodes on VBPC
xload_vbp vdd_load vbp vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=20
xload_vbpc vdd_load vbpc vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=8

* second copy, stopped with BIAS_EN high
* A pfet pulls VBP to VDD from 50 to 52 us, which stops the constant-gm loop as a deep
* supply dip would. The loop must start again on its own.
vbias2 vdd_bias2 0 {vdd}
vkill kill_gate 0 pwl(0 {vdd} 50u {vdd} 50.01u 0 52u 0 52.01u {vdd})
xkill vbp2 kill_gate vdd_bias2 vdd_bias2 sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdut2 vdd_bias2 0 bias_en vbp2 vbpc2 vcm2 meesa_bias
xrep2_unit rep2_mid vbp2 vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xrep2_casc rep2_out vbpc2 rep2_mid vdd_load sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
rrep2 rep2_out rep2_sense 1k
vrep2 rep2_sense 0 0.6
xload2_vbp vdd_load vbp2 vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=20
xload2_vbpc vdd_load vbpc2 vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=8

.control
set num_threads=1
option method=gear
tran 10n 100u

let half = v(vdd_bias)[0]/2
meas tran t_en when v(bias_en)=$&half rise=1
meas tran i_final avg i(vrep) from=95u to=100u
meas tran vcm_final avg v(vcm) from=95u to=100u
meas tran vbp_final avg v(vbp) from=95u to=100u
meas tran vbpc_final avg v(vbpc) from=95u to=100u
meas tran idd_on avg i(vbias) from=90u to=100u
meas tran idd_off avg i(vbias) from=5u to=9.9u
meas tran i_before_stop avg i(vrep2) from=45u to=50u
meas tran i_after_stop avg i(vrep2) from=95u to=100u
meas tran i_stopped min i(vrep2) from=50u to=53u

* settling band
* The upper-level trace is forced above the band before the edge, so its last crossing
* exists even when the current never overshoots, and then falls at the edge itself.
let irep = i(vrep)
let band_high = 1.05*i_final
let band_low = 0.95*i_final
let irep_forced = irep + 2*i_final*(time lt t_en)
meas tran t_high when irep_forced=$&band_high cross=LAST
meas tran t_low when irep=$&band_low cross=LAST
let t_settle = t_low
if t_high gt t_low
  let t_settle = t_high
end

let start_us = (t_settle - t_en)*1e6
let unit_ua = i_final*1e6
let vcm_v = vcm_final
let vbp_v = vbp_final
let vbpc_v = vbpc_final
let idd_ua = -idd_on*1e6
let off_na = -idd_off*1e9
echo "start_us = $&start_us"
echo "unit_ua = $&unit_ua"
echo "vcm_v = $&vcm_v"
echo "vbp_v = $&vbp_v"
echo "vbpc_v = $&vbpc_v"
echo "idd_ua = $&idd_ua"
echo "off_na = $&off_na"

* the stopped copy: its current at the end against before the stop
let restart_ratio = i_after_stop / i_before_stop
let stopped_ratio = i_stopped / i_before_stop
echo "restart_ratio = $&restart_ratio"
echo "stopped_ratio = $&stopped_ratio"
.endc

.end
