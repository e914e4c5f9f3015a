# ------------------------------------------------------------------------------
# post_cts.tcl    timing repair against the built clock tree
# ------------------------------------------------------------------------------

# Port delays count from the mean clock arrival of the built tree, so the
# constraints are read again before repair.
set ::clock_tree_built 1
source $::env(KRIMAR_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
