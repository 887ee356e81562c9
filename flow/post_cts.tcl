# TIMING REPAIR ON THE BUILT TREE
# The SDC is read again so that the port delays take the tree's mean arrival as their reference.
# Its loads come back with it, so the parasitics are estimated again before the repair.
set ::clock_tree_built 1
read_sdc $::env(ARTSIG_SDC)
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
