# Fillers go in before detailed routing, where the router sees them, so the
# later fill step finds no room left.
filler_placement $::env(FILL_CELLS)
check_placement
