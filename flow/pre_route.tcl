# Fill before detailed routing, so the router sees the filler cells' shapes.
filler_placement $::env(FILL_CELLS)
check_placement
