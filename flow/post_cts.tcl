# port budgets against the built tree, then the repair that the CTS step was told to skip
set ::clock_tree_built 1
source $::env(OVERTIA_SDC_FILE)
set_propagated_clock [all_clocks]
repair_timing_helper
detailed_placement
check_placement -verbose
