# Repair after the clock tree

# Read the constraints again so that the port delays count from the built tree
set ::clock_tree_built 1
source $::env(NUMIRA_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
