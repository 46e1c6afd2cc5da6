MEESA op-amp loop gain through the real switches, autozero and transfer
* The loop is broken at the op-amp's inverting input, a gate, by a series
* source, so T = -v(x)/v(xin) is exact. Controls are static levels.

VDD vdd 0 {vdd}
XBIAS vdd 0 vdd vbp vbpc vcm meesa_bias
XAMP vcm xin o vdd 0 vbp meesa_opamp
VINJ xin x dc 0 ac 1
* trim at code 16: group 4 on E, the others on VSS
XCORE vdd 0 x o vbp vbpc az azb e2 e2b e2 e2b g4 g4b hi hib g2 g2b g2 g2b o4 o4b
+ 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 meesa_core
XHOLD o vref vdd 0 hold holdb clear 0 vdd 0 vdd meesa_hold
CLOAD vref 0 2p

* DC path for the transfer's operating point. 1 GOhm into about 6 pF puts its pole
* near 26 Hz, four decades under the unity-gain frequency; 1 TOhm would be no
* stronger than ngspice's gmin to ground and leaves the op-amp railed
RDC o x 1G

VAZ az 0 {vdd}
VAZB azb 0 0
VE2 e2 0 {vdd}
VE2B e2b 0 0
VHI hi 0 {vdd}
VHIB hib 0 0
VG2 g2 0 0
VG2B g2b 0 {vdd}

* C4's far plate switches with C3's at level 0 and stays on VSS at level 1
.param level=0
VG4 g4 0 {vdd}
VG4B g4b 0 0
VO4 o4 0 0
VO4B o4b 0 {vdd}
VLEVEL lev 0 {level}
RLEVEL lev 0 1meg
VHOLD hold 0 0
VHOLDB holdb 0 {vdd}
VCLEAR clear 0 0

* operating point guesses
* The constant-gm loop also has a state with almost no current, and each AC analysis
* solves its own operating point; without these the transfer case at ss landed there.
* X and O sit at VCM in both cases. Without their guesses the autozero case at ss fell
* back to a transient operating point and crossed unity at 1.6 Hz.
.nodeset v(x)=0.43 v(o)=0.43 v(vbp)={vdd-1.2} v(vbpc)={vdd-1.46} v(vcm)=0.43 v(xbias.na)=0.55

.control
set num_threads=1
let supply = @vdd[dc]
let pm_at = vector(2)
let index = 0

* autozero: AZ, E2, G3, G4 and HI closed; transfer: G2, O3, O4 at level 0 and the hold closed
while index < 2
  if index = 1
    alter vaz dc=0
    alter vazb dc=$&supply
    alter ve2 dc=0
    alter ve2b dc=$&supply
    alter vhi dc=0
    alter vhib dc=$&supply
    alter vg2 dc=$&supply
    alter vg2b dc=0
    alter vhold dc=$&supply
    alter vholdb dc=0
    if @vlevel[dc] < 0.5
      alter vg4 dc=0
      alter vg4b dc=$&supply
      alter vo4 dc=$&supply
      alter vo4b dc=0
    end
  end
  ac dec 40 1 100meg
  let loop_gain = -v(x) / v(xin)
  let loop_db = db(loop_gain)
  let loop_deg = cph(loop_gain) * 180 / pi
  meas ac unity_hz when loop_db=0 fall=1
  meas ac unity_deg find loop_deg at=$&unity_hz
  let pm_at[index] = 180 + unity_deg
  let index = index + 1
end

let pm_az_deg = pm_at[0]
let pm_tr_deg = pm_at[1]
let pm_deg = vecmin(pm_at)
echo "pm_az_deg = $&pm_az_deg"
echo "pm_tr_deg = $&pm_tr_deg"
echo "pm_deg = $&pm_deg"
.endc
.end
