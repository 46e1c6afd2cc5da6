MEESA core for the model: capacitances seen from X, couplings included
.include @HEADER@
.include @NETLIST@

VDD vdd 0 {vdd}
XBIAS vdd 0 vdd vbp vbpc vcm meesa_bias
XCORE vdd 0 x o vbp vbpc az azb e2 e2b g34 g34b g34 g34b hi hib g2 g2b o34 o34b o34 o34b
+ t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b meesa_core

* The op-amp's input gate is part of X's own capacitance. It is read on a copy of the
* op-amp apart from the core, because with the op-amp on X, a driven O reaches X through
* the op-amp's inner nodes (29 fF at tt), which is its gain and not a coupling.
XAMP_ALONE vcm amp_in amp_out vdd 0 vbp meesa_opamp
VAMP_IN amp_in 0 0.467 ac 0
VAMP_OUT amp_out 0 0.6

* every switch open, the trim at code 16 (group 16 on E, the rest on VSS)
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
VHI hi 0 0
VHIB hib 0 {vdd}
VT0 t0 0 0
VT0B t0b 0 {vdd}
VT1 t1 0 0
VT1B t1b 0 {vdd}
VT2 t2 0 0
VT2B t2b 0 {vdd}
VT3 t3 0 0
VT3B t3b 0 {vdd}
VT4 t4 0 {vdd}
VT4B t4b 0 0

* X held at its autozero level; each plate driven in turn, the rest held
VX x 0 0.467
VPLATE_E xcore.e 0 0.6 ac 0
VPLATE_C2L xcore.c2l 0 0.3 ac 0
VPLATE_C34F c34f 0 0.3 ac 0
VPLATE_C3F xcore.c3f c34f 0
VPLATE_C4F xcore.c4f c34f 0
VPLATE_O o 0 0.6 ac 0

.nodeset v(vbp)={vdd-1.2} v(vbpc)={vdd-1.46} v(vcm)=0.43 v(xbias.na)=0.55

.control
set num_threads=1
let omega = 2 * pi * 1e5

foreach plate e c2l c34f o
  alter @vplate_{$plate}[acmag] = 1
  ac lin 1 1e5 1e5
  let c_{$plate} = imag(i(vx)) / omega * 1e15
  alter @vplate_{$plate}[acmag] = 0
end

* X against every other node of the core
alter @vx[acmag] = 1
ac lin 1 1e5 1e5
let c_x = -imag(i(vx)) / omega * 1e15

* the op-amp's input alone
alter @vx[acmag] = 0
alter @vamp_in[acmag] = 1
ac lin 1 1e5 1e5
let c_amp = -imag(i(vamp_in)) / omega * 1e15
alter @vamp_in[acmag] = 0

* C3 alone, as at level 1, where C4's far plate stays on VSS
alter @vplate_c3f[acmag] = 1
ac lin 1 1e5 1e5
let c_c3 = imag(i(vx)) / omega * 1e15
alter @vplate_c3f[acmag] = 0

* E at codes 0 and 31, every trim group on VSS and then on E
let supply = @vdd[dc]
set high = "$&supply"
alter @vplate_e[acmag] = 1
alter @vt4[dc] = 0
alter @vt4b[dc] = $high
ac lin 1 1e5 1e5
let c_e = imag(i(vx)) / omega * 1e15
foreach bit 0 1 2 3 4
  alter @vt{$bit}[dc] = $high
  alter @vt{$bit}b[dc] = 0
end
ac lin 1 1e5 1e5
let c_e = imag(i(vx)) / omega * 1e15

echo "c1_ff = $&ac1.c_e"
echo "c2_ff = $&ac2.c_c2l"
echo "c34_ff = $&ac3.c_c34f"
echo "cxo_ff = $&ac4.c_o"
echo "cx_core_ff = $&ac5.c_x"
echo "camp_ff = $&ac6.c_amp"
echo "c3_ff = $&ac7.c_c3"
echo "c1_code0_ff = $&ac8.c_e"
echo "c1_code31_ff = $&ac9.c_e"
.endc
.end
