# Fill before detailed routing
# Fill cells go in ahead of the router, so that its final check covers them.
filler_placement $::env(FILL_CELLS)
check_placement
