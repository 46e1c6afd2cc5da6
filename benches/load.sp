MEESA ADC-like load on VREF, in the deck's mode
* the sequencer as its logic view, as VDD holds steady in each transient and no figure
* reads the supply current (design note CI time)
.include $ROOT/build/rtl/meesa_top_logic.sp
.include $ROOT/benches/include/reference.inc
.include $ROOT/benches/include/preset.inc

* The default solver, not KLU: in quiet mode KLU read the charge over a cycle 13 % low
* (0.56 against 0.65 fC at tt after three updates, extracted core; the hold bench on the
* schematic reads 0.65). A quarter of the charge flows after the gate has opened, at
* picoampere currents near the solvers' tolerance.

* The load closes in P3, 21.5 us into each cycle. VREF and Cs start 2 mV low, near the
* loaded fixed point of the quiet mode, so that its updates track the load and not the preset.
.param load=1 load_ff=0.2 load_at=22.5u updates=24 preset_mv=-2
VENS ens 0 {vdd}
.include $ROOT/benches/include/load.inc

* quiet mode: up to the end of P4 in the cycle after the last update; direct mode: three cycles
.param quiet_stop={(updates + 1)*cycle - 8u} direct_stop={3*cycle + 1u}
.param tstop={quiet > 0.5 ? quiet_stop : direct_stop}
.tran 50n {tstop} 0 0.5u

.control
set num_threads=1
save vref v(xtop.o) v(xtop.xhold.cs) i(vmload) v(load_on) v(quiets) v(cycle)
run
rusage time

* Cycle k starts at 1 us + (k - 1) x cycle.
let cycle = v(cycle)[0]
let stop = time[length(time) - 1]
let load_charge = integ(i(vmload))

if v(quiets)[0] > 0.5
  * VREF against Cs's sample at the end of P4 after the last update
  let settled_at = stop - 1.05u
  let vref_less_cs = v(vref) - v(xtop.xhold.cs)
  meas tran settled find vref_less_cs at=$&settled_at
  let load_error_mv = settled * 1e3
  let updates = floor((stop + 8u) / cycle + 0.5) - 1
  echo "quiet_updates = $&updates"
else
  * VREF's largest drop below O's held value, from the second update's opening to the
  * third's closing
  let held_at = 2 * cycle - 4.05u
  let drop_from = 2 * cycle - 3u
  let drop_to = 3 * cycle - 14.5u
  meas tran o_held find v(xtop.o) at=$&held_at
  meas tran vref_low min v(vref) from=$&drop_from to=$&drop_to
  let load_error_mv = (vref_low - o_held) * 1e3
end
echo "load_error_mv = $&load_error_mv"

* charge over the cycle that ends 15 us after the last load, both ends away from the
* switches' edges
* Summed from the running integral, because meas integ misreads the current's
* step-to-step ringing while the gate switches.
meas tran last_load when v(load_on)=0.9 rise=last
let charge_to = last_load + 15u
let charge_from = charge_to - cycle
meas tran drawn_from find load_charge at=$&charge_from
meas tran drawn_to find load_charge at=$&charge_to
let load_fc = (drawn_to - drawn_from) * 1e15
echo "load_fc = $&load_fc"

* the part drawn while the gate is closed, 1 us either side
let closure_from = last_load - 1u
let closure_to = last_load + 3u
meas tran closure_start find load_charge at=$&closure_from
meas tran closure_end find load_charge at=$&closure_to
let closure_fc = (closure_end - closure_start) * 1e15
echo "closure_fc = $&closure_fc"
.endc
.end
