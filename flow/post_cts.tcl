# ------------------------------------------------------------------------------
# post_cts.tcl          timing repair after the latch gate tree
# ------------------------------------------------------------------------------

# The flow leaves SDC_FILE unset here, so the constraints come in under
# CONTROLLER_SDC and are read again with the built tree's latencies.
set ::clock_tree_built 1
read_sdc $::env(CONTROLLER_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
