MEESA core for the model: VBE at 8I and at I, unit current and line
.include @HEADER@
.include @NETLIST@

VDD vdd 0 {vdd}
XBIAS vdd 0 vdd vbp vbpc vcm meesa_bias

* every switch open, HI steering the seven units, the trim at code 16
XCORE vdd 0 x o vbp vbpc az azb e2 e2b g34 g34b g34 g34b hi hib g2 g2b o34 o34b o34 o34b
+ 0 ton 0 ton 0 ton 0 ton ton 0 meesa_core
VTON ton 0 {vdd}
VAZ az 0 0
VAZB azb 0 {vdd}
VE2 e2 0 0
VE2B e2b 0 {vdd}
VG2 g2 0 0
VG2B g2b 0 {vdd}
VG34 g34 0 0
VG34B g34b 0 {vdd}
VO34 o34 0 0
VO34B o34b 0 {vdd}
VHI hi 0 {vdd}
VHIB hib 0 0

* replica unit into its own pnp, for the unit current
XREP_UNIT rep_mid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
XREP_CASC rep_drain vbpc rep_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
VREP rep_drain rep_e 0
XREP_Q 0 0 rep_e sky130_fd_pr__pnp_05v5_W3p40L3p40

.nodeset v(vbp)={vdd-1.2} v(vbpc)={vdd-1.46} v(vcm)=0.43 v(xbias.na)=0.55

.control
set num_threads=1
let supply = @vdd[dc]

* VBE at 8I and at I at the five temperatures
compose temps values -40 0 27 55 85
let index = 0
while index < 5
  let temp_now = temps[index]
  option temp=$&temp_now
  alter vhi dc=$&supply
  alter vhib dc=0
  op
  let vbe_high = v(xcore.e)
  let unit_ua = i(vrep) * 1e6
  let vcm_v = v(vcm)
  echo "temp_$&index = $&temp_now"
  echo "vbe_high_$&index = $&vbe_high"
  echo "unit_ua_$&index = $&unit_ua"
  echo "vcm_$&index = $&vcm_v"
  alter vhi dc=0
  alter vhib dc=$&supply
  op
  let vbe_low = v(xcore.e)
  echo "vbe_low_$&index = $&vbe_low"
  let index = index + 1
end

* line, at 27 C, over the supply range
option temp=27
foreach supply_now 1.62 1.98
  alter vdd dc=$supply_now
  alter vaz dc=0
  alter vazb dc=$supply_now
  alter ve2b dc=$supply_now
  alter vg2b dc=$supply_now
  alter vg34b dc=$supply_now
  alter vo34b dc=$supply_now
  alter vton dc=$supply_now
  alter vhi dc=$supply_now
  alter vhib dc=0
  op
  let line_high = v(xcore.e)
  echo "line_supply = $supply_now"
  echo "line_high = $&line_high"
  alter vhi dc=0
  alter vhib dc=$supply_now
  op
  let line_low = v(xcore.e)
  echo "line_low = $&line_low"
end
.endc
.end
