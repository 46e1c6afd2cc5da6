MEESA loop for the model: one cycle of the core, op-amp and hold from static drivers
.include @HEADER@
.include @NETLIST@

VDD vdd 0 {vdd}
VLOGIC vdd_logic 0 {vdd}
XBIAS vdd 0 vdd vbp vbpc vcm meesa_bias
XAMP vcm x o vdd 0 vbp meesa_opamp
XCORE vdd 0 x o vbp vbpc az azb e2 e2b e2 e2b e2 e2b hi hib g2 g2b g2 g2b g2 g2b
+ 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 meesa_core
XHOLD o vref vdd 0 hold holdb clear 0 vdd 0 vdd meesa_hold
CLOAD vref 0 2p

* one cycle with the sequencer's intervals: az opens at 2 us, e2, g3 and g4 at 7 us, the
* transfer starts at 12 us, the hold closes from the cleared output at 32 us and opens
* at 42 us. It closes again from 52 to 62 us with VREF already near O, as in every
* later update, which gives the hold's own step, and CLEAR pulls VREF down from 67 us.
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
VHOLDIN hold_in 0 PWL(0 0 32u 0 32.002u {vdd} 42u {vdd} 42.002u 0 52u 0 52.002u {vdd} 62u {vdd} 62.002u 0)
XHOLDD hold_in 0 0 vdd_logic vdd_logic hold sky130_fd_sc_hd__buf_2
XHOLDI hold 0 0 vdd_logic vdd_logic holdb sky130_fd_sc_hd__clkinv_1
VCLEARIN clear_in 0 PWL(0 {vdd} 31u {vdd} 31.002u 0 67u 0 67.002u {vdd})
XCLEARD clear_in 0 0 vdd_logic vdd_logic clear sky130_fd_sc_hd__buf_2

* gain with O at its transfer level, inverting about VCM through 1 GOhm
XGAIN gain_inp gain_inn gain_out vdd 0 vbp meesa_opamp
VGAIN_INP gain_inp 0 dc @VCM@ ac 1
VGAIN_SET gain_set 0 {2*@VCM@-@OTARGET@}
RGAIN_IN gain_set gain_inn 1G
RGAIN_FB gain_out gain_inn 1G

* the hold capacitor and load alone, for the droop and the hold's capacitance
XHOLD_C cap_o cap_vref vdd 0 0 vdd 0 0 vdd 0 vdd meesa_hold
VCAP_O cap_o 0 0.6
VCAP_VREF cap_vref 0 0.6 ac 1
CCAP_LOAD cap_vref 0 2p

* bias and autozero operating point guesses; the transient's own operating point at ss,
* -40 C otherwise landed with O and X near 0.12 V
.nodeset v(vbp)={vdd-1.2} v(vbpc)={vdd-1.46} v(vcm)=0.43 v(xbias.na)=0.55 v(o)=0.45 v(x)=0.45
.option itl1=500

.control
set num_threads=1
save v(o) v(vref) v(x) v(vcm) i(vcap_vref) v(gain_out) v(gain_inp) v(gain_inn)
let omega = 2 * pi * 1e5
compose temps values -40 0 27 55 85
let index = 0
while index < 5
  let temp_now = temps[index]
  option temp=$&temp_now
  echo "transfer_temp_$&index = $&temp_now"

  ac lin 1 0.1 0.1
  let gain_db = real(db(v(gain_out) / (v(gain_inp) - v(gain_inn))))
  echo "gain_db_$&index = $&gain_db"

  tran 10n 72u 0 50n
  meas tran o_settled find v(o) at=31.95u
  meas tran vref_first find v(vref) at=41.95u
  meas tran vref_open find v(vref) at=61.95u
  meas tran vref_after find v(vref) at=66u
  let hold_step_mv = (vref_after - vref_open) * 1e3
  let vref_cleared = vref_after * exp(-1)
  meas tran clear_t when v(vref)=$&vref_cleared fall=1 from=67u
  let clear_tau_us = (clear_t - 67u) * 1e6
  echo "o_settled_$&index = $&o_settled"
  echo "vref_first_$&index = $&vref_first"
  echo "hold_step_mv_$&index = $&hold_step_mv"
  echo "clear_tau_us_$&index = $&clear_tau_us"
  if temp_now = @TEMP@
    linearize v(o) v(vref) v(x) v(vcm)
    wrdata transfer_wave.txt v(o) v(vref) v(x) v(vcm)
  end

* droop from the hold's leakage at 0.6 V
  op
  let leak_fa = -i(vcap_vref) * 1e15
  echo "leak_fa_$&index = $&leak_fa"
  let index = index + 1
end

* the hold's step at both ends of the supply, at the corner's temperature
option temp=@TEMP@
foreach supply_now 1.62 1.98
  alterparam vdd=$supply_now
  reset
  tran 10n 67u 0 50n
  meas tran vref_open find v(vref) at=61.95u
  meas tran vref_after find v(vref) at=66u
  let hold_step_mv = (vref_after - vref_open) * 1e3
  echo "line_supply = $supply_now"
  echo "line_hold_step_mv = $&hold_step_mv"
end
alterparam vdd=@VDD@
reset

ac lin 1 1e5 1e5
let ch_ff = real(-imag(i(vcap_vref)) / omega * 1e15)
echo "ch_ff = $&ch_ff"
.endc
.end
