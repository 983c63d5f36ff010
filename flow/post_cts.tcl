# Port delays count from the built tree, so the SDC is read again before the repair that the
# flow's own CTS step skips.
set ::clock_tree_built 1
source $::env(SAR_CAL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
