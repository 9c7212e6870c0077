# Timing repair against the built tree

# The SDC sets its port delays against the tree's mean arrival once it exists.
set ::clock_tree_built 1
source $::env(FLOW_SDC)

repair_timing_helper

detailed_placement
check_placement -verbose
