# Timing repair once the tree is built: the SDC is read again so that the port
# budgets count from the tree's mean arrival
set ::clock_tree_built 1
source $::env(GROCA_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
