# ------------------------------------------------------------------------------
# fill.tcl    filler cells ahead of detailed routing
# ------------------------------------------------------------------------------

# Fillers without decaps, placed ahead of detailed routing, route clean on
# this kit. The flow's own filler step after routing then finds no gaps.
filler_placement $::env(FILL_CELLS)
check_placement
