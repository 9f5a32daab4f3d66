# After the tree: port budgets move to the registers' mean arrival, then repair

set ::clock_tree_built 1
source $::env(AMELOK_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
