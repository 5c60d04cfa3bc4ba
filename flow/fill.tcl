# fill before detailed routing, so that the router sees the fill cells
filler_placement $::env(FILL_CELLS)
check_placement
