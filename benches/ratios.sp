MEESA core alone: effective capacitor ratios seen from X, couplings included

vdd vdd 0 {vdd}
xcore vdd 0 x o vdd vdd az azb e2 e2b g3 g3b g4 g4b hi hib g2 g2b o3 o3b o4 o4b
+ t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b meesa_core

* every array switch open, sources off
vaz az 0 0
vazb azb 0 {vdd}
ve2 e2 0 0
ve2b e2b 0 {vdd}
vg2 g2 0 0
vg2b g2b 0 {vdd}
vg3 g3 0 0
vg3b g3b 0 {vdd}
vg4 g4 0 0
vg4b g4b 0 {vdd}
vo3 o3 0 0
vo3b o3b 0 {vdd}
vo4 o4 0 0
vo4b o4b 0 {vdd}
vhi hi 0 0
vhib hib 0 {vdd}

* trim at code 16; a group's plate always has one of its two switches closed, so every
* plate is driven as well
vt0 t0 0 0
vt0b t0b 0 {vdd}
vt1 t1 0 0
vt1b t1b 0 {vdd}
vt2 t2 0 0
vt2b t2b 0 {vdd}
vt3 t3 0 0
vt3b t3b 0 {vdd}
vt4 t4 0 {vdd}
vt4b t4b 0 0

* X held at its autozero level; each plate driven in turn, the rest held
vx x 0 0.45
vplate_e xcore.e 0 0.6 ac 0
vplate_c2l xcore.c2l 0 0.3 ac 0
vplate_c3f xcore.c3f 0 0.3 ac 0
vplate_c4f xcore.c4f 0 0.3 ac 0
vplate_o o 0 0.3 ac 0
vplate_c1t0 xcore.c1t0 0 0 ac 0
vplate_c1t1 xcore.c1t1 0 0 ac 0
vplate_c1t2 xcore.c1t2 0 0 ac 0
vplate_c1t3 xcore.c1t3 0 0 ac 0
vplate_c1t4 xcore.c1t4 0 0.6 ac 0

.control
set num_threads=1
let omega = 2 * pi * 1e5

foreach plate e c2l c3f c4f o c1t0 c1t1 c1t2 c1t3 c1t4
  alter @vplate_{$plate}[acmag] = 1
  ac lin 1 1e5 1e5
  let c_{$plate} = imag(i(vx)) / omega
  alter @vplate_{$plate}[acmag] = 0
end

* C1 at code 16 is its fixed part and the 16-unit group. O reaches the far plates of C3
* and C4 in the transfer, so its coupling counts with them at level 0 and with C3 alone
* at level 1, where C4 must equal C3 and O's coupling for VREF to double.
let c1 = ac1.c_e + ac10.c_c1t4
let c2 = ac2.c_c2l
let c3 = ac3.c_c3f + ac5.c_o
let c4 = ac4.c_c4f
let c34 = c3 + c4
let c1_ff = c1 * 1e15
let c2_ff = c2 * 1e15
let c34_ff = c34 * 1e15
let o_x_ff = ac5.c_o * 1e15
let c1_c2 = c1 / c2
let c2_c34 = c2 / c34
let c4_c3 = c4 / c3
echo "c1_ff = $&c1_ff"
echo "c2_ff = $&c2_ff"
echo "c34_ff = $&c34_ff"
echo "o_x_ff = $&o_x_ff"
echo "c1_c2 = $&c1_c2"
echo "c2_c34 = $&c2_c34"
echo "c4_c3 = $&c4_c3"

* each trim group in units of C1's fixed part
let unit = ac1.c_e / 392
let t0_units = ac6.c_c1t0 / unit
let t1_units = ac7.c_c1t1 / unit
let t2_units = ac8.c_c1t2 / unit
let t3_units = ac9.c_c1t3 / unit
let t4_units = ac10.c_c1t4 / unit
echo "t0_units = $&t0_units"
echo "t1_units = $&t1_units"
echo "t2_units = $&t2_units"
echo "t3_units = $&t3_units"
echo "t4_units = $&t4_units"
.endc
.end
