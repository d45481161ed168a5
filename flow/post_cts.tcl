# Timing repair after clock tree synthesis

# Read the constraints again on the built tree, then repair and legalise
set ::clock_tree_built 1
source $::env(SUMLUX_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
