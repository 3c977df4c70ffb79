# ============================================================================
# pre_route.tcl     filler cells ahead of detailed routing
# ============================================================================

# Fillers go in before detailed routing. The stock fill step after routing
# then finds no gap left.
filler_placement $::env(FILL_CELLS)
check_placement
