# After the clock tree: read the SDC again with the tree built (clocks propagated, I/O budgets from
# the built tree), repair setup and hold at both corners, legalise what the repair moved.
set ::clock_tree_built 1
source $::env(CHEBBIREF_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
