# budgets against the built tree
set ::clock_tree_built 1
source $::env(CAL_FSM_SDC)

# The SDC sets the port loads again, so the parasitics are estimated afresh before repair.
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
