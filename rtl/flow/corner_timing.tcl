# Routed sequencer at one corner, with its own Liberty and the flow's extracted parasitics
foreach name {LIBERTY RESULTS SDC REPORT} {
  if { ![info exists ::env(TIMING_$name)] } {
    error "corner_timing: TIMING_$name is not set"
  }
}
set results $::env(TIMING_RESULTS)
set report $::env(TIMING_REPORT)

read_liberty $::env(TIMING_LIBERTY)
read_db $results/6_final.odb
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# A path that nothing constrains would leave its slack out of the figures.
sta::redirect_string_begin
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
set problems [sta::redirect_string_end]
if { [string trim $problems] ne "" } {
  error "corner_timing: the constraints leave paths out:\n$problems"
}

set file [open $report w]
puts $file "liberty $::env(TIMING_LIBERTY)"
close $file
report_parasitic_annotation -report_unannotated >> $report
report_checks -path_delay max -group_path_count 5 -fields {slew cap} -digits 4 >> $report
report_checks -path_delay min -group_path_count 5 -fields {slew cap} -digits 4 >> $report

set file [open $report a]
puts $file "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts $file "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
close $file
