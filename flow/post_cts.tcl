# The port budgets count from the built tree, so the SDC is read again before repair.
# The flow has unset SDC_FILE by this step, hence the path under its own name.
set ::clock_tree_built 1
source $::env(TRIM_SAR_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
