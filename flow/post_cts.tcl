# =============================================================================
# post_cts.tcl -- timing repair after the clock trees are built
# =============================================================================

set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
