MEESA sampled-noise estimate at VREF from .noise, autozero and transfer
* The figures are an estimate. ngspice has no periodic noise analysis and its devices
* are silent in transient, so each sampling instant is a .noise run in the static
* configuration that holds there, and the spectra are combined below.

VDD vdd 0 {vdd}
XBIAS vdd 0 vdd vbp vbpc vcm meesa_bias
VPROBE inp vcm dc 0 ac 1
XAMP inp x o vdd 0 vbp meesa_opamp
* level 0, trim at code 16: group 4 on E, the others on VSS
XCORE vdd 0 x o vbp vbpc az azb e2 e2b e2 e2b e2 e2b hi hib g2 g2b g2 g2b g2 g2b
+ 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 meesa_core
XHOLD o vref vdd 0 hold holdb clear 0 vdd 0 vdd meesa_hold
CLOAD vref 0 2p

* DC path for the transfer's operating point
* 1 TOhm with gmin at 1 fS puts its pole near 0.03 Hz, so the transfer's gain from
* VCM to VREF is Ctot/C34 over the whole band. With 1 GOhm the two instants no longer
* matched in the bottom decades. noisy=0 because the chip has no such path.
RDC o x 1T noisy=0

* bias operating point guesses, as in the loop bench
.nodeset v(vbp)={vdd-1.2} v(vbpc)={vdd-1.46} v(vcm)=0.43 v(xbias.na)=0.55

* charge frozen on X when az opens, referred to VREF
* Ctot/C34 (the gain of EKX) is read from the transfer's AC run. The unit counts
* c1_units (C1 at code 16), c2_units, c3_units, c4_units and c34_units come from make noise, which reads spice/meesa_units.py.
EKX xsense 0 x 0 1
BQ q 0 v = v(xsense) - {c1_units/c34_units}*v(xcore.e) - {c2_units/c34_units}*v(xcore.c2l) - {c3_units/c34_units}*v(xcore.c3f) - {c4_units/c34_units}*v(xcore.c4f)

* transfer, with g2, o3, o4 and the hold closed
VAZ az 0 0
VAZB azb 0 {vdd}
VE2 e2 0 0
VE2B e2b 0 {vdd}
VHI hi 0 0
VHIB hib 0 {vdd}
VG2 g2 0 {vdd}
VG2B g2b 0 0
VHOLD hold 0 {vdd}
VHOLDB holdb 0 0
VCLEAR clear 0 0

* second hold block in averaging mode, O ideal, for a (as in the hold bench)
* VREF starts 20 mV above O. The share switch's own charge holds the fixed point off Cs's
* sample (fixed_offset_mv = 0.34 in the hold bench at tt, schematic) and biases a by that
* offset over the step, so the step is made large.
VOAVG o_avg 0 0.6
XHOLDAVG o_avg vref_avg vdd 0 0 vdd 0 samp sampb share shareb meesa_hold
CLOADAVG vref_avg 0 2p
.ic v(vref_avg)=0.62 v(xholdavg.cs)=0.62
VSAMPIN samp_in 0 PULSE(0 {vdd} 40u 2n 2n 10u 60u)
XSAMPD samp_in 0 0 vdd vdd samp sky130_fd_sc_hd__buf_2
XSAMPI samp 0 0 vdd vdd sampb sky130_fd_sc_hd__clkinv_1
VSHAREIN share_in 0 PULSE(0 {vdd} 55u 2n 2n 5u 60u)
XSHARED share_in 0 0 vdd vdd share sky130_fd_sc_hd__buf_2
XSHAREI share 0 0 vdd vdd shareb sky130_fd_sc_hd__clkinv_1

.control
set num_threads=1
option gmin=1e-15
let supply = @vdd[dc]
* az opens at P2 fall, the hold at P5 fall
let interval = 40e-6

* the bias must be running, not in its zero-current state
op
let vcm_transfer = v(vcm)
echo "vcm_transfer_v = $&vcm_transfer"
if vcm_transfer < 0.2
  echo "noise: the bias sits in its zero-current state"
  quit 1
end

* gain from VCM to VREF in transfer
ac dec 10 100 10k
meas ac ratio_db find vdb(vref) at=1k
let ratio = 10^(ratio_db/20)
alter ekx gain=$&ratio
set ratio = $&ratio

* transfer, VREF at the hold's opening
noise v(vref) vprobe dec 20 1 10g 1

* autozero, with az, e2, g3, g4 and hi closed
alter vaz dc=$&supply
alter vazb dc=0
alter ve2 dc=$&supply
alter ve2b dc=0
alter vhi dc=$&supply
alter vhib dc=0
alter vg2 dc=0
alter vg2b dc=$&supply
alter vhold dc=0
alter vholdb dc=$&supply
op
let vcm_autozero = v(vcm)
echo "vcm_autozero_v = $&vcm_autozero"
if vcm_autozero < 0.2
  echo "noise: the bias sits in its zero-current state"
  quit 1
end
noise v(q) vprobe dec 20 1 10g 1

* spectra split into core, hold and the rest
* The core's devices are the array's switches, the pnp, its sources and the dump.
* Anything not listed counts with the op-amp and the bias block, VCM included.
* ngspice numbers the plots after the analyses above, so a new analysis there
* renames noise1 (transfer) and noise3 (autozero).
foreach run noise1 noise3
  setplot $run
  let core = 0*frequency
  foreach device xsrc.xunit0 xsrc.xunit1 xsrc.xunit2 xsrc.xunit3 xsrc.xunit4 xsrc.xunit5 xsrc.xunit6 xsrc.xunit7 xsrc.xcasc0 xsrc.xcasc1 xsrc.xcasc2 xsrc.xcasc3 xsrc.xcasc4 xsrc.xcasc5 xsrc.xcasc6 xsrc.xcasc7 xkeep
    let core = core + onoise.m.xcore.{$device}.msky130_fd_pr__pfet_01v8^2
  end
  foreach switch xaz xe2 xg2 xg3 xg4 xo3 xo4 xt0e xt0g xt1e xt1g xt2e xt2g xt3e xt3g xt4e xt4g xto_e xto_dump
    let core = core + onoise.m.xcore.{$switch}.xn.msky130_fd_pr__nfet_01v8^2
    let core = core + onoise.m.xcore.{$switch}.xp.msky130_fd_pr__pfet_01v8_lvt^2
  end
  foreach dump xdump0 xdump1 xdump2 xdump3
    let core = core + onoise_q.xcore.{$dump}.qsky130_fd_pr__pnp_05v5_w0p68l0p68^2
  end
  let core = core + onoise_q.xcore.xq.qsky130_fd_pr__pnp_05v5_w3p40l3p40^2
  let hold = onoise.m.xhold.xhn.msky130_fd_pr__nfet_01v8^2 + onoise.m.xhold.xcl.msky130_fd_pr__nfet_01v8^2
  let hold = hold + onoise.m.xhold.xhp.msky130_fd_pr__pfet_01v8_lvt^2
  let amp = onoise_spectrum^2 - core - hold
end

* double sampling
* The op-amp's and VCM's noise enters both instants through the same input, so
* their spectra combine as S_az + S_tr - 2 sqrt(S_az S_tr) cos(2 pi f T), which
* is 4 sin^2(pi f T) S below both loops' bandwidths and the plain sum well above.
* The phase difference of the two loops is ignored. The array's and the hold's
* devices differ between the instants and add plainly.
* Above a few kHz the cosine turns faster than the grid, so it is averaged over
* each point's own band, from half a step below to half a step above.
let upper = 2*pi*interval*frequency*10^(1/40)
let lower = 2*pi*interval*frequency/10^(1/40)
let cosine = (sin(upper) - sin(lower))/(upper - lower)
let cds = amp + noise1.amp - 2*sqrt(amp*noise1.amp)*cosine
let plain = onoise_spectrum^2 + noise1.onoise_spectrum^2
let total = cds + core + noise1.core + noise1.hold

* integrals, 20 points a decade
let span = length(frequency)*ln(10)/20
let az_uv = 1e6*sqrt(span*mean(amp*frequency))
let transfer_uv = 1e6*sqrt(span*mean(noise1.amp*frequency))
let cds_uv = 1e6*sqrt(span*mean(cds*frequency))
let array_uv = 1e6*sqrt(span*mean((core + noise1.core)*frequency))
let hold_uv = 1e6*sqrt(span*mean(noise1.hold*frequency))
let total_est_uv = 1e6*sqrt(span*mean(total*frequency))
let plain_est_uv = 1e6*sqrt(span*mean(plain*frequency))
let top_decade_pct = 100*mean(total*frequency*(frequency gt 1.1e9))/mean(total*frequency)

echo "estimate, uV rms at VREF, from .noise at both instants"
echo "ratio = $ratio"
echo "az_uv = $&az_uv"
echo "transfer_uv = $&transfer_uv"
echo "cds_uv = $&cds_uv"
echo "array_uv = $&array_uv"
echo "hold_uv = $&hold_uv"
echo "total_est_uv = $&total_est_uv"
echo "plain_est_uv = $&plain_est_uv"
echo "top_decade_pct = $&top_decade_pct"

* quiet mode: the same noise averaged over updates, times sqrt(a/(2 - a)), with a from one
* update of the averaging hold
tran 20n 62u 0 0.2u
meas tran avg_before find v(vref_avg) at=54u
meas tran avg_sample find v(xholdavg.cs) at=52u
meas tran avg_after find v(vref_avg) at=61u
let alpha = (avg_after - avg_before) / (avg_sample - avg_before)
let quiet_est_uv = noise3.total_est_uv * sqrt(alpha / (2 - alpha))
echo "estimate, uV rms at VREF in quiet mode"
echo "alpha = $&alpha"
echo "quiet_est_uv = $&quiet_est_uv"
.endc
.end
