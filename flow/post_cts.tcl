# Sparo timing repair after the clock tree

# Read the constraints again on the built tree
# The flow has unset SDC_FILE by this step, so the path comes in SPARO_SDC.
set ::clock_tree_built 1
source $::env(SPARO_SDC)

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
