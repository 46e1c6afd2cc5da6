* The preset fixture's sequencer state on the kit flops, for a deck whose sequencer is
* the kit-cell netlist: include after preset.inc, which gives each ff_<Q net>.
* Q of a kit flop is its slave node a_1108_47#; a falling-edge flop's slave is
* transparent while the clock is low, so its master node a_761_289# is set too.
.ic v(xtop.xseq.xff_sync1.a_1108_47#)={vdd*ff_sync1}
.ic v(xtop.xseq.xff_bias_en.a_1108_47#)={vdd*ff_bias_en}
.ic v(xtop.xseq.xff_warm_0.a_1108_47#)={vdd*ff_warm_0}
.ic v(xtop.xseq.xff_warm_1.a_1108_47#)={vdd*ff_warm_1}
.ic v(xtop.xseq.xff_count_0.a_1108_47#)={vdd*ff_count_0}
.ic v(xtop.xseq.xff_count_1.a_1108_47#)={vdd*ff_count_1}
.ic v(xtop.xseq.xff_count_2.a_1108_47#)={vdd*ff_count_2}
.ic v(xtop.xseq.xff_rise_sample.a_1108_47#)={vdd*ff_rise_sample}
.ic v(xtop.xseq.xff_rise_transfer.a_1108_47#)={vdd*ff_rise_transfer}
.ic v(xtop.xseq.xff_fall_az.a_1108_47#)={vdd*ff_fall_az} v(xtop.xseq.xff_fall_az.a_761_289#)={vdd*ff_fall_az}
.ic v(xtop.xseq.xff_hi.a_1108_47#)={vdd*ff_hi} v(xtop.xseq.xff_hi.a_761_289#)={vdd*ff_hi}
.ic v(xtop.xseq.xff_fall_g2.a_1108_47#)={vdd*ff_fall_g2} v(xtop.xseq.xff_fall_g2.a_761_289#)={vdd*ff_fall_g2}
.ic v(xtop.xseq.xff_hold.a_1108_47#)={vdd*ff_hold} v(xtop.xseq.xff_hold.a_761_289#)={vdd*ff_hold}
.ic v(xtop.xseq.xff_cycles_0.a_1108_47#)={vdd*ff_cycles_0}
.ic v(xtop.xseq.xff_cycles_1.a_1108_47#)={vdd*ff_cycles_1}
.ic v(xtop.xseq.xff_whole_cycle.a_1108_47#)={vdd*ff_whole_cycle}
.ic v(xtop.xseq.xff_rise_g4.a_1108_47#)={vdd*ff_rise_g4}
.ic v(xtop.xseq.xff_fall_g4.a_1108_47#)={vdd*ff_fall_g4} v(xtop.xseq.xff_fall_g4.a_761_289#)={vdd*ff_fall_g4}
.ic v(xtop.xseq.xff_rise_o4.a_1108_47#)={vdd*ff_rise_o4}
.ic v(xtop.xseq.xff_fall_o4.a_1108_47#)={vdd*ff_fall_o4} v(xtop.xseq.xff_fall_o4.a_761_289#)={vdd*ff_fall_o4}
.ic v(xtop.xseq.xff_quiet_sync1.a_1108_47#)={vdd*ff_quiet_sync1}
.ic v(xtop.xseq.xff_quiet_sync2.a_1108_47#)={vdd*ff_quiet_sync2}
.ic v(xtop.xseq.xff_cycle_quiet.a_1108_47#)={vdd*ff_cycle_quiet}
.ic v(xtop.xseq.xff_samp.a_1108_47#)={vdd*ff_samp}
.ic v(xtop.xseq.xff_rise_share.a_1108_47#)={vdd*ff_rise_share}
.ic v(xtop.xseq.xff_fall_share.a_1108_47#)={vdd*ff_fall_share} v(xtop.xseq.xff_fall_share.a_761_289#)={vdd*ff_fall_share}
.ic v(xtop.xseq.xff_level_sync1.a_1108_47#)={vdd*ff_level_sync1}
.ic v(xtop.xseq.xff_level_sync2.a_1108_47#)={vdd*ff_level_sync2}
.ic v(xtop.xseq.xff_cycle_level.a_1108_47#)={vdd*ff_cycle_level}
.ic v(xtop.xseq.xff_trim_sync1_0.a_1108_47#)={vdd*ff_trim_sync1_0}
.ic v(xtop.xseq.xff_trim_sync2_0.a_1108_47#)={vdd*ff_trim_sync2_0}
.ic v(xtop.xseq.xff_t0.a_1108_47#)={vdd*ff_t0}
.ic v(xtop.xseq.xff_trim_sync1_1.a_1108_47#)={vdd*ff_trim_sync1_1}
.ic v(xtop.xseq.xff_trim_sync2_1.a_1108_47#)={vdd*ff_trim_sync2_1}
.ic v(xtop.xseq.xff_t1.a_1108_47#)={vdd*ff_t1}
.ic v(xtop.xseq.xff_trim_sync1_2.a_1108_47#)={vdd*ff_trim_sync1_2}
.ic v(xtop.xseq.xff_trim_sync2_2.a_1108_47#)={vdd*ff_trim_sync2_2}
.ic v(xtop.xseq.xff_t2.a_1108_47#)={vdd*ff_t2}
.ic v(xtop.xseq.xff_trim_sync1_3.a_1108_47#)={vdd*ff_trim_sync1_3}
.ic v(xtop.xseq.xff_trim_sync2_3.a_1108_47#)={vdd*ff_trim_sync2_3}
.ic v(xtop.xseq.xff_t3.a_1108_47#)={vdd*ff_t3}
.ic v(xtop.xseq.xff_trim_sync1_4.a_1108_47#)={vdd*ff_trim_sync1_4}
.ic v(xtop.xseq.xff_trim_sync2_4.a_1108_47#)={vdd*ff_trim_sync2_4}
.ic v(xtop.xseq.xff_t4.a_1108_47#)={vdd*ff_t4}
