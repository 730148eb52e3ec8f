# Input and output delays count from the mean clock arrival, which exists only
# once the tree is built, so the constraints are read again before repair. The
# parasitics are estimated again after them, because loads set later are timed
# wrongly until then.
set ::clock_tree_built 1
read_sdc $::env(WAKE_CTRL_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
