# Input and output delays count from the mean clock arrival once the tree is built, so the
# SDC is read again before the repair that the flow would otherwise run on the ideal budgets.
set ::clock_tree_built 1
read_sdc $::env(EMPSTAT_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
