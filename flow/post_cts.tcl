# port budgets move to the built tree, so timing is repaired here and not in the stock step
set ::clock_tree_built 1
source $::env(ENCODER_SDC)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
