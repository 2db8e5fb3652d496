# Filler cells before detailed routing, so the router sees them (signoff help closing); the flow's own
# fill step after routing then finds no gap left.
log_cmd filler_placement $::env(FILL_CELLS)
check_placement
