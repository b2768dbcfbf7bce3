# fill before detailed routing: the router then sees the filled rows and leaves them clean
filler_placement $::env(FILL_CELLS)
check_placement
