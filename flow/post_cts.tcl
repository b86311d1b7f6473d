# Timing repair after the clock tree
# The flow skips its own repair after CTS. Sourcing the SDC again with the
# tree marked as built gives the repair propagated clocks.
set ::clock_tree_built 1
source $::env(LNA_CTRL_SDC)
repair_timing_helper
detailed_placement
