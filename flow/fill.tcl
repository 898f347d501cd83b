# Fillers go in before detailed routing, so the router sees them. Decaps are
# left out of FILL_CELLS.
filler_placement $::env(FILL_CELLS)
check_placement
