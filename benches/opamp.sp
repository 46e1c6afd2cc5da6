MEESA op-amp loop margins, gain, slew and offset

.param vcm=0.45

* supplies: the autozero copy has its own, so idd_ua is one op-amp
vdd vdd 0 {vdd}
vdd_az vdd_az 0 {vdd}

* bias diode, one unit at 0.25 uA, and VCM
xdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
ibias vbp 0 0.25u
vcm vcm 0 {vcm}

* autozero: OUT through a transmission gate into X, 6 pF
* The loop is broken at the INN gate, so T = -v(x)/v(inn) is exact.
xaz vcm inn_az out_az vdd_az 0 vbp meesa_opamp
xaz_n out_az vdd x_az 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xaz_p out_az 0 x_az vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
cx_az x_az 0 6p
vinj_az inn_az x_az dc 0 ac 1

* autozero with 50 kOhm in place of the switch
xr50 vcm inn_r50 out_r50 vdd 0 vbp meesa_opamp
rsw_r50 out_r50 x_r50 50k
cx_r50 x_r50 0 6p
vinj_r50 inn_r50 x_r50 dc 0 ac 1

* transfer: 1 pF from OUT to X, 5 pF on X, hold and load through a switch
* Part of X's 5 pF hangs on a step source, so a 1 V step moves OUT by 0.5 V.
* The 10 GOhm resistor only sets the DC point of X.
xtr vcm inn_tr out_tr vdd 0 vbp meesa_opamp
cf_tr out_tr x_tr 1p
rdc_tr out_tr x_tr 10G
cx_tr x_tr 0 4.5p
cs_tr x_tr step 0.5p
vstep step 0 pwl(0 0 10u 0 10.1u -1 70u -1 70.1u 0)
vinj_tr inn_tr x_tr dc 0 ac 1
xtr_n out_tr vdd hold_tr 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xtr_p out_tr 0 hold_tr vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
chold_tr hold_tr 0 3p
cload_tr hold_tr 0 2p

* gain at the ends of the output range, inverting about VCM
* OUT sits at 2*VCM - v(set), 0.3 V and 1.0 V for VCM of 0.45 V.
vin_lo inp_lo 0 dc {vcm} ac 1
vset_lo set_lo 0 {2*vcm-0.3}
xlo inp_lo inn_lo out_lo vdd 0 vbp meesa_opamp
rin_lo set_lo inn_lo 1G
rfb_lo out_lo inn_lo 1G

vin_hi inp_hi 0 dc {vcm} ac 1
vset_hi set_hi 0 {2*vcm-1.0}
xhi inp_hi inn_hi out_hi vdd 0 vbp meesa_opamp
rin_hi set_hi inn_hi 1G
rfb_hi out_hi inn_hi 1G

.control
set num_threads=1

* operating point
op
let idd_ua = -i(vdd_az)*1e6
let vos_mv = (v(inn_az) - v(vcm))*1000
let out_lo_v = v(out_lo)
let out_hi_v = v(out_hi)
echo "idd_ua = $&idd_ua"
echo "vos_mv = $&vos_mv"
echo "out_lo_v = $&out_lo_v"
echo "out_hi_v = $&out_hi_v"

* loop gains
ac dec 40 0.1 100meg
let gain = mag(-v(out_az)/v(inn_az))
let t_az = -v(x_az)/v(inn_az)
let t_r50 = -v(x_r50)/v(inn_r50)
let t_tr = -v(x_tr)/v(inn_tr)
let tmag_az = mag(t_az)
let tmag_r50 = mag(t_r50)
let tmag_tr = mag(t_tr)
let tph_az = cph(t_az)*180/pi
let tph_r50 = cph(t_r50)*180/pi
let tph_tr = cph(t_tr)*180/pi
let gain_lo = mag(v(out_lo)/(v(inp_lo) - v(inn_lo)))
let gain_hi = mag(v(out_hi)/(v(inp_hi) - v(inn_hi)))

meas ac a0 find gain at=0.1
meas ac ugf when gain=1
meas ac fc_az when tmag_az=1
meas ac ph_az find tph_az at=fc_az
meas ac fc_r50 when tmag_r50=1
meas ac ph_r50 find tph_r50 at=fc_r50
meas ac fc_tr when tmag_tr=1
meas ac ph_tr find tph_tr at=fc_tr
meas ac a_lo find gain_lo at=0.1
meas ac a_hi find gain_hi at=0.1

let a0_db = 20*log10(a0)
let ugf_mhz = ugf/1e6
let pm_az_deg = 180 + ph_az
let pm_az50k_deg = 180 + ph_r50
let pm_tr_deg = 180 + ph_tr
let fc_tr_khz = fc_tr/1e3
let a0_lo_db = 20*log10(a_lo)
let a0_hi_db = 20*log10(a_hi)
echo "a0_db = $&a0_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_az_deg = $&pm_az_deg"
echo "pm_az50k_deg = $&pm_az50k_deg"
echo "pm_tr_deg = $&pm_tr_deg"
echo "fc_tr_khz = $&fc_tr_khz"
echo "a0_lo_db = $&a0_lo_db"
echo "a0_hi_db = $&a0_hi_db"

* transfer step, 0.5 V up at 10 us and down at 70 us
tran 20n 130u
let slope = deriv(v(out_tr))
meas tran rise_max max slope from=10u to=40u
meas tran fall_min min slope from=70u to=100u
meas tran out_base find v(out_tr) at=9.9u
meas tran out_top find v(out_tr) at=69.9u
meas tran out_end find v(out_tr) at=129.9u
meas tran out_rise find v(out_tr) at=30.1u
meas tran out_fall find v(out_tr) at=90.1u

let slew_up = rise_max/1e6
let slew_down = -fall_min/1e6
let slew_v_per_us = slew_up
if slew_down lt slew_up
  let slew_v_per_us = slew_down
end
let step_v = out_top - out_base
let err_rise = abs(out_rise - out_top)*1000
let err_fall = abs(out_fall - out_end)*1000
let settle_mv = err_rise
if err_fall gt err_rise
  let settle_mv = err_fall
end
echo "slew_v_per_us = $&slew_v_per_us"
echo "step_v = $&step_v"
echo "settle_mv = $&settle_mv"
.endc

.end
