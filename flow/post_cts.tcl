# port budgets against the built tree
set ::clock_tree_built 1
source $::env(FLOW_CONSTRAINTS)

repair_timing_helper
detailed_placement
check_placement -verbose
