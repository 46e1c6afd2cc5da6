MEESA az switch for the model: charge left on X when az opens
.include @HEADER@
.include @NETLIST@

VDD vdd 0 {vdd}
VLOGIC vdd_logic 0 {vdd}
XBIAS vdd 0 vdd vbp vbpc vcm meesa_bias
XAMP vcm x o vdd 0 vbp meesa_opamp
XCORE vdd 0 x o vbp vbpc az azb e2 e2b e2 e2b e2 e2b hi hib g2 g2b g2 g2b g2 g2b
+ 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 meesa_core

* sampling phase: e2, g3, g4 and HI closed, the trim at code 16, az driven as the sequencer drives it
VE2 e2 0 {vdd}
VE2B e2b 0 0
VHI hi 0 {vdd}
VHIB hib 0 0
VG2 g2 0 0
VG2B g2b 0 {vdd}
VFALL fall_in 0 PWL(0 {vdd} 2u {vdd} 2.002u 0)
XFALL fall_in 0 0 vdd_logic vdd_logic fall_az sky130_fd_sc_hd__buf_2
XAND vdd_logic fall_az 0 0 vdd_logic vdd_logic az sky130_fd_sc_hd__and2_0
XINV az 0 0 vdd_logic vdd_logic azb sky130_fd_sc_hd__clkinv_1

.nodeset v(vbp)={vdd-1.2} v(vbpc)={vdd-1.46} v(vcm)=0.43 v(xbias.na)=0.55

.control
set num_threads=1
compose temps values -40 0 27 55 85
let index = 0
while index < 5
  let temp_now = temps[index]
  option temp=$&temp_now
  tran 2n 3u 0 10n
  * X just before az opens and 1 us after, once the channel charge has shared out
  let x_less_vcm = v(x) - v(vcm)
  meas tran x_before find x_less_vcm at=1.95u
  meas tran x_after find x_less_vcm at=3u
  let step_uv = (x_after - x_before) * 1e6
  echo "inject_temp_$&index = $&temp_now"
  echo "x_step_uv_$&index = $&step_uv"
  let index = index + 1
end

* at both ends of the supply, at the corner's temperature, because az's gate swings
* from VSS to VDD
option temp=@TEMP@
foreach supply_now 1.62 1.98
  alterparam vdd=$supply_now
  reset
  tran 2n 3u 0 10n
  let x_less_vcm = v(x) - v(vcm)
  meas tran x_before find x_less_vcm at=1.95u
  meas tran x_after find x_less_vcm at=3u
  let step_uv = (x_after - x_before) * 1e6
  echo "line_supply = $supply_now"
  echo "line_x_step_uv = $&step_uv"
end
.endc
.end
