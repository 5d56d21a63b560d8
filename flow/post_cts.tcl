# Timing repair on the built tree

# Read the constraints again so that every port delay counts with the tree in place
set ::clock_tree_built 1
source $::env(TRIM_CTRL_SDC_FILE)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
