MEESA loop for the model at level 1: C4's far plate on VSS, one cycle from static drivers
.include @HEADER@
.include @NETLIST@

VDD vdd 0 {vdd}
VLOGIC vdd_logic 0 {vdd}
XBIAS vdd 0 vdd vbp vbpc vcm meesa_bias
XAMP vcm x o vdd 0 vbp meesa_opamp
XCORE vdd 0 x o vbp vbpc az azb e2 e2b e2 e2b vdd 0 hi hib g2 g2b g2 g2b 0 vdd
+ 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 meesa_core
XHOLD o vref vdd 0 hold holdb clear 0 vdd 0 vdd meesa_hold
CLOAD vref 0 2p

* the sequencer's level-1 intervals: az opens at 2 us, e2 and g3 at 7 us, the transfer
* starts at 12 us and runs two periods longer than at level 0, and the hold closes at
* 52 us and opens at 62 us. VREF starts at the static estimate of O, as after earlier
* updates, because at level 1 O is still millivolts short when the hold closes and its
* last approach with the hold closed sets the update. The transfer then runs on to 132 us
* before the hold closes again until 142 us, which gives the settled O and the hold's own
* step at 1.2 V.
VAZIN az_in 0 PWL(0 {vdd} 2u {vdd} 2.002u 0)
XAZD az_in 0 0 vdd_logic vdd_logic az sky130_fd_sc_hd__buf_2
XAZI az 0 0 vdd_logic vdd_logic azb sky130_fd_sc_hd__clkinv_1
VE2IN e2_in 0 PWL(0 {vdd} 7u {vdd} 7.002u 0)
XE2D e2_in 0 0 vdd_logic vdd_logic e2 sky130_fd_sc_hd__buf_2
XE2I e2 0 0 vdd_logic vdd_logic e2b sky130_fd_sc_hd__clkinv_1
VHIIN hi_in 0 PWL(0 {vdd} 12u {vdd} 12.002u 0)
XHID hi_in 0 0 vdd_logic vdd_logic hi sky130_fd_sc_hd__buf_2
XHII hi 0 0 vdd_logic vdd_logic hib sky130_fd_sc_hd__clkinv_1
VG2IN g2_in 0 PWL(0 0 12u 0 12.002u {vdd})
XG2D g2_in 0 0 vdd_logic vdd_logic g2 sky130_fd_sc_hd__buf_2
XG2I g2 0 0 vdd_logic vdd_logic g2b sky130_fd_sc_hd__clkinv_1
VHOLDIN hold_in 0 PWL(0 0 52u 0 52.002u {vdd} 62u {vdd} 62.002u 0 132u 0 132.002u {vdd} 142u {vdd} 142.002u 0)
XHOLDD hold_in 0 0 vdd_logic vdd_logic hold sky130_fd_sc_hd__buf_2
XHOLDI hold 0 0 vdd_logic vdd_logic holdb sky130_fd_sc_hd__clkinv_1
VCLEARIN clear_in 0 0
XCLEARD clear_in 0 0 vdd_logic vdd_logic clear sky130_fd_sc_hd__buf_2
.ic v(vref)=@OTARGET@

* Gain from O at VCM, where autozero leaves it, to O at its level-1 transfer level,
* inverting about VCM through 1 GOhm. The small-signal gain at 1.2 V reads 84 to 91 dB at
* tt against about 81 dB over the whole swing, which is what moves X.
XGAIN gain_inp gain_inn gain_out vdd 0 vbp meesa_opamp
VGAIN_INP gain_inp 0 dc @VCM@
VGAIN_SET gain_set 0 {2*@VCM@-@OTARGET@}
RGAIN_IN gain_set gain_inn 1G
RGAIN_FB gain_out gain_inn 1G

* the hold capacitor and load alone at 1.2 V, for the droop
XHOLD_C cap_o cap_vref vdd 0 0 vdd 0 0 vdd 0 vdd meesa_hold
VCAP_O cap_o 0 {2*0.6}
VCAP_VREF cap_vref 0 {2*0.6}
CCAP_LOAD cap_vref 0 2p

.nodeset v(vbp)={vdd-1.2} v(vbpc)={vdd-1.46} v(vcm)=0.43 v(xbias.na)=0.55 v(o)=0.45 v(x)=0.45
.option itl1=500

.control
set num_threads=1
save v(o) v(vref) i(vcap_vref) v(gain_out) v(gain_inp) v(gain_inn)
let set_target = 2 * @VCM@ - @OTARGET@
compose temps values -40 0 27 55 85
let index = 0
while index < 5
  let temp_now = temps[index]
  option temp=$&temp_now
  op
  let leak_fa = -i(vcap_vref) * 1e15
  echo "level1_leak_fa_$&index = $&leak_fa"
  let out_now = v(gain_out)
  let in_now = v(gain_inp) - v(gain_inn)
  set out_target = "$&out_now"
  set in_target = "$&in_now"
  alter vgain_set dc = @VCM@
  op
  let gain = ($out_target - v(gain_out)) / ($in_target - (v(gain_inp) - v(gain_inn)))
  let gain_db = 20 * log10(gain)
  echo "level1_gain_db_$&index = $&gain_db"
  alter vgain_set dc = $&set_target

  tran 10n 147u 0 50n
  meas tran o_settled find v(o) at=131.95u
  meas tran vref_open find v(vref) at=141.95u
  meas tran vref_after find v(vref) at=146u
  let hold_step_mv = (vref_after - vref_open) * 1e3
  echo "level1_o_settled_$&index = $&o_settled"
  echo "level1_hold_step_mv_$&index = $&hold_step_mv"
  if temp_now = @TEMP@
    linearize v(o) v(vref)
    wrdata level1_wave.txt v(o) v(vref)
  end
  let index = index + 1
end
.endc
.end
