# ============================================================================
# flow/post_cts.tcl   Timing repair after the clock tree
# ============================================================================
# The CTS step's own repair is skipped. The SDC is read again with the tree
# marked as built, so the repair below times propagated clocks.

set ::clock_tree_built 1
source $::env(AZOT_CTRL_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
