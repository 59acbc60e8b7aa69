# place the fillers now so that the detailed router routes around them
filler_placement $::env(FILL_CELLS)
check_placement
