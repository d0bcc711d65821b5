# Timing repair on the built tree

# The port budgets count from the tree's mean arrival, so the constraints are read again once it exists.
# SDC_FILE is gone by this stage, hence our own variable.
set ::clock_tree_built 1
source $::env(WTA8_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
