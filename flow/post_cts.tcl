# -----------------------------------------------------------------------------
# post_cts.tcl         Timing repair after the clock tree
# -----------------------------------------------------------------------------

# The output window counts from the CLK8 pin, so the constraints are read
# again with the built tree before repair, and repair sees its latency.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
