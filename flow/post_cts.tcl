# Timing repair after the tree, against the SDC read again with propagated clocks.
set ::clock_tree_built 1
source $::env(KAUPASS_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
