MEESA pnp at 8I and I, gain and scale for a flat 0.600 V

vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

* bias block, enabled through a kit buffer
xen vdd_logic 0 0 vdd_logic vdd_logic bias_en sky130_fd_sc_hd__buf_2
xbias vdd 0 bias_en vbp vbpc vcm meesa_bias

* eight cascoded units into the 8I pnp
xunit0 src0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcasc0 e8 vbpc src0 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xunit1 src1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcasc1 e8 vbpc src1 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xunit2 src2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcasc2 e8 vbpc src2 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xunit3 src3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcasc3 e8 vbpc src3 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xunit4 src4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcasc4 e8 vbpc src4 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xunit5 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcasc5 e8 vbpc src5 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xunit6 src6 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcasc6 e8 vbpc src6 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xunit7 src7 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcasc7 e8 vbpc src7 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xq8 0 0 e8 sky130_fd_pr__pnp_05v5_W3p40L3p40

* one unit into the I pnp, through an ammeter
xunit_one src_one vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcasc_one drain_one vbpc src_one vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
vunit drain_one e1 0
xq1 0 0 e1 sky130_fd_pr__pnp_05v5_W3p40L3p40

.control
set num_threads=1

* VBE(8I) and dVBE at five temperatures
compose temps values -40 0 27 55 85
let vbe8 = vector(5)
let dvbe = vector(5)
let index = 0
while index < 5
  let temp_now = temps[index]
  option temp=$&temp_now
  op
  let vbe8[index] = v(e8)
  let dvbe[index] = v(e8) - v(e1)
  let dvbe_mv = (v(e8) - v(e1)) * 1e3
  let unit_ua = i(vunit) * 1e6
  let cascode_vsd = v(src_one) - v(e1)
  let vbe8_mv = v(e8) * 1e3
  echo "vbe8_mv_$&index = $&vbe8_mv"
  echo "dvbe_mv_$&index = $&dvbe_mv"
  echo "unit_ua_$&index = $&unit_ua"
  echo "cascode_vsd_$&index = $&cascode_vsd"
  let index = index + 1
end

* gain that minimises the box spread of VBE(8I) + G*dVBE
* The spread is convex and piecewise linear in G, so its minimum lies where two
* temperatures give equal sums: try every pair.
let g_zero_tc = 0
let spread_best = 1
let first = 0
while first < 4
  let second = first + 1
  while second < 5
    let g_try = (vbe8[first] - vbe8[second]) / (dvbe[second] - dvbe[first])
    let sum_try = vbe8 + g_try * dvbe
    let spread_try = vecmax(sum_try) - vecmin(sum_try)
    if spread_try < spread_best
      let spread_best = spread_try
      let g_zero_tc = g_try
    end
    let second = second + 1
  end
  let first = first + 1
end

* scale to 0.600 V at 27 C
let sum_v = vbe8[2] + g_zero_tc * dvbe[2]
let k_scale = 0.6 / sum_v
let box_mv = spread_best * 1e3
let box_ppm = spread_best / (sum_v * 125) * 1e6
print g_zero_tc sum_v k_scale
echo "box_mv = $&box_mv"
echo "box_ppm = $&box_ppm"
.endc

.end
