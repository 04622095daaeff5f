# PRE_DETAIL_ROUTE hook: fillers (no decaps, FILL_CELLS) go in before detailed routing, so the
# router sees them; the flow's own filler step after routing then finds no gap left.
filler_placement $::env(FILL_CELLS)
check_placement
