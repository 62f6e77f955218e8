# PORT BUDGETS ON THE BUILT TREE
# The SDC counts the host's budgets from the mean clock arrival, which exists only now, so the
# flow's own repair after the tree is skipped and run here instead ('signoff help closing').
# SDC_FILE is unset in this stage.
set ::clock_tree_built 1
read_sdc $::env(PLL_CTRL_SDC)
estimate_parasitics -placement
repair_timing_helper
source $::env(PLL_CTRL_CONB_PADDING)
detailed_placement
check_placement -verbose
