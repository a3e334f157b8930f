# The port budgets follow the mean arrival at the registers, which is known only once the tree is built.
set ::clock_tree_built 1
source $::env(FLOCDC_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
