# Timing repair after the clock tree

# Read the constraints again now that the tree exists, so that the port
# budgets follow the mean clock arrival, then repair as the stock step would.
# The flow clears SDC_FILE at this stage, so the path comes in LOGIC_SDC_FILE.
set ::clock_tree_built 1
source $::env(LOGIC_SDC_FILE)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
