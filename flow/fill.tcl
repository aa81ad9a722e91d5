# Fill goes in ahead of detailed routing, so the router's violation count covers it too.
filler_placement $::env(FILL_CELLS)
check_placement
