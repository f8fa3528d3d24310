# PORT BUDGETS FROM THE TREE
# SDC_FILE is unset in this stage, so the constraints come by a name of their own.
set ::clock_tree_built 1
source $::env(WAIMEA_SDC)
estimate_parasitics -placement

# REPAIR
repair_timing_helper
detailed_placement
check_placement -verbose
