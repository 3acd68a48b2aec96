# Timing repair once the clock tree is built

# Read the constraints again, so that the port budgets count from the tree's arrival
set ::clock_tree_built 1
source $::env(SOLVER_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
