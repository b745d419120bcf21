# Fill goes in before detailed routing, so that the router works around it and its count of
# violations covers the fill cells too.
filler_placement $::env(FILL_CELLS)
check_placement
