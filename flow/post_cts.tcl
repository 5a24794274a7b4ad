# ------------------------------------------------------------------------------
# post_cts.tcl   timing repair on the built clock tree
# ------------------------------------------------------------------------------

# The SDC is read again once the tree exists, so that it propagates the clock
# and the repair sees real latencies at both corners.
set ::clock_tree_built 1
source $::env(SAR_LOGIC_SDC)

estimate_parasitics -placement
repair_timing_helper

source [file join [file dirname [info script]] padding.tcl]
detailed_placement
check_placement -verbose
