# ------------------------------------------------------------------------
# post_cts.tcl  port budgets from the built tree, then timing repair
# ------------------------------------------------------------------------

# The stock CTS step repairs against the clk port. Sourcing the SDC again
# with the tree built moves every port budget to the registers' mean clock
# arrival before repair, so the flow sees what the corner timing sees.
set ::clock_tree_built 1
source $::env(ROWSIEVE_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
