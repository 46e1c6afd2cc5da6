MEESA held output at one level and trim code from the running reference, for the model's comparison
.include @HEADER@
.include @NETLIST@
* the sequencer as its logic view, as VDD holds steady in each transient and no figure
* reads the supply current (design note CI time)
.include @ROOT@/build/rtl/meesa_top_logic.sp
.include @ROOT@/benches/include/reference.inc
.include @ROOT@/benches/include/preset.inc
.param level=@LEVEL@ trim=@TRIM@

.option klu

VENS ens 0 {vdd}

.control
set num_threads=1
save vref

* two cycles from the running state, VREF read 4 us after the second update, as in tc
let cycle = @vcycle[dc]
let read_at = 2 * cycle
let stop = read_at + 1u
tran 50n $&stop 0 0.5u
meas tran vref_at find v(vref) at=$&read_at
echo "vref_0 = $&vref_at"
.endc
.end
