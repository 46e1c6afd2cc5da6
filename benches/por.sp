MEESA power-on reset: release, brown-out, fast ramp and idle current

* Four copies, each on its own supply through 100 Ohm and 20 pF of local decoupling,
* each loaded by the A input of an hd and2 as in the sequencer.

* slow ramp, slow fall to 0.8 V and recovery
vs1 s1 0 pwl(0 0 1m 1.62 1.3m 1.62 2.3m 0.8 2.4m 0.8 3.4m 1.62)
rs1 s1 vdd1 100
cs1 vdd1 0 20p
xpor1 vdd1 0 por1 meesa_por
xlog1 por1 vdd1 0 0 vdd1 vdd1 y1 sky130_fd_sc_hd__and2_0

* 100 us ramp, then 10 us at 0.9 V
vs2 s2 0 pwl(0 0 100u 1.62 400u 1.62 401u 0.9 411u 0.9 412u 1.62)
rs2 s2 vdd2 100
cs2 vdd2 0 20p
xpor2 vdd2 0 por2 meesa_por
xlog2 por2 vdd2 0 0 vdd2 vdd2 y2 sky130_fd_sc_hd__and2_0

* 1 us ramp
vs3 s3 0 pwl(0 0 1u 1.62)
rs3 s3 vdd3 100
cs3 vdd3 0 20p
xpor3 vdd3 0 por3 meesa_por
xlog3 por3 vdd3 0 0 vdd3 vdd3 y3 sky130_fd_sc_hd__and2_0

* idle current at 1.98 V, gate on its own supply so that only the block is measured
vs4 s4 0 pwl(0 0 10u 1.98)
rs4 s4 vdd4 100
cs4 vdd4 0 20p
xpor4 vdd4 0 por4 meesa_por
vlog4 vlog4 0 pwl(0 0 10u 1.98)
xlog4 por4 vlog4 0 0 vlog4 vlog4 y4 sky130_fd_sc_hd__and2_0

.save v(vdd1) v(por1) v(vdd2) v(por2) v(vdd3) v(por3) v(vdd4) v(por4) i(vs4)

.control
set num_threads=1
tran 50n 3.4m 0 1u

* release and brown-out levels on the slow run
meas tran t_logic when v(vdd1)=0.5 rise=1
meas tran t_armed when v(vdd1)=0.7 rise=1
let half1 = v(por1) - 0.5*v(vdd1)
meas tran t_release when half1=0 rise=1 from=$&t_armed
meas tran vdd_release find v(vdd1) at=t_release
meas tran t_reassert when half1=0 fall=1 from=$&t_release
meas tran vdd_reassert find v(vdd1) at=t_reassert
meas tran t_recover when half1=0 rise=1 from=$&t_reassert
meas tran vdd_recover find v(vdd1) at=t_recover
let release_v = vdd_release
let reassert_v = vdd_reassert
let recover_v = vdd_recover
let hysteresis_mv = (release_v - reassert_v)*1e3

* transitions of the slow run, which must be exactly three
let state = (half1 gt 0) * (time gt t_logic)
let edges = 0
let k = 1
let n = length(state)
while k lt n
  if state[k] ne state[k-1]
    let edges = edges + 1
  end
  let k = k + 1
end

* worst low and high while the logic holds a state
let low_window = (v(vdd1) ge 0.5) * (time lt t_release - 1u)
let low_ratio = vecmax(low_window * v(por1) / (v(vdd1) + 1e-3))
let high_window = (time gt t_release + 10u) * (time lt t_reassert - 1u)
let high_ratio = vecmin(high_window * v(por1) / v(vdd1) + (1 - high_window))

* brown-out dip to 0.9 V
meas tran t_armed2 when v(vdd2)=0.7 rise=1
let half2 = v(por2) - 0.5*v(vdd2)
meas tran t_release2 when half2=0 rise=1 from=$&t_armed2
meas tran vdd_release2 find v(vdd2) at=t_release2
let release_100us_v = vdd_release2
let low_window2 = (v(vdd2) ge 0.5) * (time lt t_release2 - 1u)
let low_ratio_100us = vecmax(low_window2 * v(por2) / (v(vdd2) + 1e-3))
let dip_window = (time gt 401u) * (time lt 412u)
let dip_ratio = vecmin(dip_window * v(por2) / v(vdd2) + (1 - dip_window))
echo "dip_ratio = $&dip_ratio"
if dip_ratio lt 0.2
  meas tran t_dip when half2=0 fall=1 from=$&t_release2
  meas tran t_back when half2=0 rise=1 from=$&t_dip
  let dip_delay_us = (t_dip - 401u)*1e6
  let dip_release_us = (t_back - 412u)*1e6
  echo "dip_delay_us = $&dip_delay_us"
  echo "dip_release_us = $&dip_release_us"
end

* reset pulse on the 1 us ramp, from VDD at 0.9 V
meas tran t_09 when v(vdd3)=0.9 rise=1
meas tran t_logic3 when v(vdd3)=0.5 rise=1
let half3 = v(por3) - 0.5*v(vdd3)
meas tran t_release3 when half3=0 rise=1 from=$&t_09
let pulse_us = (t_release3 - t_09)*1e6
let low_window3 = (v(vdd3) ge 0.5) * (time lt t_release3 - 1u)
let low_ratio_fast = vecmax(low_window3 * v(por3) / (v(vdd3) + 1e-3))

* idle current from the transient, 2.4 ms after the supply settles
meas tran idd_avg avg i(vs4) from=2.4m to=3.4m
meas tran vpor_end find v(por4) at=3.4m
let idd_na = -idd_avg*1e9

echo "release_v = $&release_v"
echo "reassert_v = $&reassert_v"
echo "recover_v = $&recover_v"
echo "hysteresis_mv = $&hysteresis_mv"
echo "edges = $&edges"
echo "low_ratio = $&low_ratio"
echo "high_ratio = $&high_ratio"
echo "release_100us_v = $&release_100us_v"
echo "low_ratio_100us = $&low_ratio_100us"
echo "pulse_us = $&pulse_us"
echo "low_ratio_fast = $&low_ratio_fast"
echo "idd_na = $&idd_na"
echo "high_end_v = $&vpor_end"
.endc

.end
