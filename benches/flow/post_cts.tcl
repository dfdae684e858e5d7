# SDC_FILE is erased by this stage, so the path comes under a name of our own.
set ::clock_tree_built 1
source $::env(SUKHET_SEQ_SDC)

# The loads were set again after the estimate, so estimate again before repair.
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
