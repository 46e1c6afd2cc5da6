MEESA core alone: effective capacitor ratios seen from X, couplings included

vdd vdd 0 {vdd}
xcore vdd 0 x o vdd vdd az azb e2 e2b g34 g34b hi hib g2 g2b o34 o34b meesa_core

* every switch open, sources off
vaz az 0 0
vazb azb 0 {vdd}
ve2 e2 0 0
ve2b e2b 0 {vdd}
vg2 g2 0 0
vg2b g2b 0 {vdd}
vg34 g34 0 0
vg34b g34b 0 {vdd}
vo34 o34 0 0
vo34b o34b 0 {vdd}
vhi hi 0 0
vhib hib 0 {vdd}

* X held at its autozero level; each plate driven in turn, the rest held
vx x 0 0.45
vplate_e xcore.e 0 0.6 ac 0
vplate_c2l xcore.c2l 0 0.3 ac 0
vplate_c34f xcore.c34f 0 0.3 ac 0
vplate_o o 0 0.3 ac 0

.control
set num_threads=1
let omega = 2 * pi * 1e5

foreach plate e c2l c34f o
  alter @vplate_{$plate}[acmag] = 1
  ac lin 1 1e5 1e5
  let c_{$plate} = imag(i(vx)) / omega
  alter @vplate_{$plate}[acmag] = 0
end

* O reaches C3 + C4's far plates in the transfer, so its coupling counts with them
let c1 = ac1.c_e
let c2 = ac2.c_c2l
let c34 = ac3.c_c34f + ac4.c_o
let co = ac4.c_o
let c1_ff = c1 * 1e15
let c2_ff = c2 * 1e15
let c34_ff = c34 * 1e15
let o_x_ff = co * 1e15
let c1_c2 = c1 / c2
let c2_c34 = c2 / c34
echo "c1_ff = $&c1_ff"
echo "c2_ff = $&c2_ff"
echo "c34_ff = $&c34_ff"
echo "o_x_ff = $&o_x_ff"
echo "c1_c2 = $&c1_c2"
echo "c2_c34 = $&c2_c34"
.endc
.end
