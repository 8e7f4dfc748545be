# fill the rows before detailed routing, so that the router sees the fill cells and leaves them clean
filler_placement $::env(FILL_CELLS)
check_placement
