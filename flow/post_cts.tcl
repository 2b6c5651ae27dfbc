# ORFS has unset SDC_FILE by this step, so the path comes in SIGIL_SDC. The SDC is read again
# once the tree is built, so that hold repair sees propagated clocks.
set ::clock_tree_built 1
source $::env(SIGIL_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
