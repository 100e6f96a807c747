# ramres_ctrl timing at one Liberty corner

# check the settings
foreach name {RAMRES_TIMING_CORNER RAMRES_LIBERTY RAMRES_RESULTS} {
  if {![info exists ::env($name)]} {
    error "timing.tcl: $name is not set"
  }
}
set results $::env(RAMRES_RESULTS)
puts "timing: corner $::env(RAMRES_TIMING_CORNER), $::env(RAMRES_LIBERTY)"

# read the routed block with this corner's cells and the flow's parasitics
read_liberty $::env(RAMRES_LIBERTY)
read_db $results/6_final.odb
read_sdc [file join [file dirname [file normalize [info script]]] ramres_ctrl.sdc]
read_spef $results/6_final.spef
set_propagated_clock [get_clocks clk_cmp]

# every driver annotated and every endpoint constrained
report_parasitic_annotation
puts "check_setup: begin"
check_setup -verbose
puts "check_setup: end"

# paths for the log
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout}
report_check_types -min_pulse_width

# Stop if nothing is timed, which would read as an infinite slack.
set endpoints [llength [sta::endpoints]]
set setup [worst_slack -max]
set hold [worst_slack -min]
if {$endpoints == 0 || abs($setup) > 1e3 || abs($hold) > 1e3} {
  error "timing.tcl: no constrained path ($endpoints endpoints)"
}
puts "endpoints = $endpoints"
puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
