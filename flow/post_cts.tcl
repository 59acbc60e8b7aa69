# read the constraints again so that the output budgets count from the built tree
set ::clock_tree_built 1
source $::env(BIGLUM_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
