# Port delays count from the built tree, so the SDC is read again with the clock propagated
# before timing repair.
set ::clock_tree_built 1
source $::env(CONVERSION_CONTROL_SDC)

repair_timing_helper

detailed_placement
check_placement -verbose
