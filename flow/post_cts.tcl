# Timing repair after the clock tree

# Read the constraints again, so that the port budgets count from the tree
set ::clock_tree_built 1
source $::env(BLENDFOLD_SDC)

# Repair, then legalise with the tie cells padded
repair_timing_helper
source [file join [file dirname [info script]] padding.tcl]
detailed_placement
check_placement -verbose
