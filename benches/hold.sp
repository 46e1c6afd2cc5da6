MEESA hold block in averaging mode, O ideal
* O is a source at the level's output, VREF starts off_mv above it, and Cs samples O
* from P4 rise to P5 rise and shares with VREF from P5 fall to P1 rise of a 60 us cycle.
* The block alone, so it runs in seconds: a from the first update, the fixed point
* against Cs's sample after 40 updates, and the droop the averaging turns into it.

.param level=0 off_mv=5 load=0 load_ff=0.2
VDD vdd 0 {vdd}
VLOGIC vdd_logic 0 {vdd}
VO o 0 {0.6*(1 + level)}
XHOLD o vref vdd 0 hold holdb clear samp sampb share shareb meesa_hold
CLOAD vref 0 2p
.ic v(vref)={0.6*(1 + level) + off_mv*1e-3}

* controls through kit cells, as the sequencer drives them
VHOLDIN hold_in 0 0
XHOLDD hold_in 0 0 vdd_logic vdd_logic hold sky130_fd_sc_hd__buf_2
XHOLDI hold 0 0 vdd_logic vdd_logic holdb sky130_fd_sc_hd__clkinv_1
VCLEARIN clear_in 0 0
XCLEARD clear_in 0 0 vdd_logic vdd_logic clear sky130_fd_sc_hd__buf_2
VSAMPIN samp_in 0 PULSE(0 {vdd} 40u 2n 2n 10u 60u)
XSAMPD samp_in 0 0 vdd_logic vdd_logic samp sky130_fd_sc_hd__buf_2
XSAMPI samp 0 0 vdd_logic vdd_logic sampb sky130_fd_sc_hd__clkinv_1
VSHAREIN share_in 0 PULSE(0 {vdd} 55u 2n 2n 5u 60u)
XSHARED share_in 0 0 vdd_logic vdd_logic share sky130_fd_sc_hd__buf_2
XSHAREI share 0 0 vdd_logic vdd_logic shareb sky130_fd_sc_hd__clkinv_1

* ADC-like load in P3 of each cycle, with load = 1
.param cycle=60u load_at=21.5u
.include $ROOT/benches/include/load.inc

.tran 20n 2.41m 0 0.2u

.control
set num_threads=1
save v(vref) v(o) v(xhold.cs) i(vmload)
run

* Cs's sample, read 2 us into P5 once the sample switch has opened; VREF before and
* after the share
let n = 0
meas tran vref_0 find v(vref) at=54u
meas tran cs_1 find v(xhold.cs) at=52u
meas tran vref_1 find v(vref) at=114u
let alpha = (vref_1 - vref_0) / (cs_1 - vref_0)
echo "alpha = $&alpha"

* fixed point after 40 updates: VREF just before the share against Cs's sample
meas tran cs_40 find v(xhold.cs) at=2.392m
meas tran vref_40 find v(vref) at=2.394m
let fixed_offset_mv = (vref_40 - cs_40) * 1e3
echo "fixed_offset_mv = $&fixed_offset_mv"
meas tran o_40 find v(o) at=2.392m
let sample_offset_mv = (cs_40 - o_40) * 1e3
echo "sample_offset_mv = $&sample_offset_mv"

* VREF against Cs at the end of P4 after 39 updates, Cs still on O
let vref_less_cs = v(vref) - v(xhold.cs)
meas tran settled find vref_less_cs at=2.38995m
let settled_mv = settled * 1e3
echo "settled_mv = $&settled_mv"

* charge drawn from VREF by the load over the cycle before
* Summed from the running integral, because meas integ misreads the current's
* step-to-step ringing while the gate switches.
let load_charge = integ(i(vmload))
meas tran charge_from find load_charge at=2.33m
meas tran charge_to find load_charge at=2.39m
let load_fc = (charge_to - charge_from) * 1e15
echo "load_fc = $&load_fc"

* VREF's droop between shares, over the last cycle
meas tran vref_after find v(vref) at=2.341m
let droop_mv_per_ms = (vref_after - vref_40) * 1e3 / 0.053
echo "droop_mv_per_ms = $&droop_mv_per_ms"
.endc
.end
