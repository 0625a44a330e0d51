# Calibration logic fillers

# Place the fillers before detailed routing, so that its DRC covers them
filler_placement $::env(FILL_CELLS)
check_placement
