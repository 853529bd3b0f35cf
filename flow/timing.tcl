# Routed timing at one corner

set corner $::env(TIMING_CORNER)
set libraries $::env([string toupper $corner]_LIB_FILES)
set results $::env(RESULTS_DIR)
set report $::env(TIMING_REPORT)

# Load the routed design with this corner's Liberty only
foreach library $libraries {
    read_liberty $library
}
read_db $results/6_final.odb
read_spef $results/6_final.spef

# Apply the constraints with the tree built. Read the SPEF once more after
# them, because OpenSTA times a load set after the SPEF wrongly until then.
set ::clock_tree_built 1
source $::env(BLENDFOLD_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# Stop on any constraint warning or an empty timing graph
set checks [file rootname $report].checks
check_setup -verbose > $checks
set channel [open $checks]
set warnings [string trim [read $channel]]
close $channel
if {$warnings ne ""} {
    error "check_setup at the $corner corner:\n$warnings"
}
set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold [sta::time_sta_ui [sta::worst_slack_cmd min]]
if {$setup > 1e20 || $hold > 1e20} {
    error "no timed path at the $corner corner"
}

# Write the report
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
set channel [open $report w]
puts $channel "corner = $corner"
puts $channel [format "setup_slack_ns = %.3f" $setup]
puts $channel [format "hold_slack_ns = %.3f" $hold]
close $channel
puts "$corner: wrote $report"
