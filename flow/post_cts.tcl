# Timing repair once the clock tree is built. The port budgets count the tree, so the SDC is read
# again with the clock propagated before repair_timing sees the ports.
set ::clock_tree_built 1
source $::env(FLOW_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
