# Gear integration in place of trap (gear): no point of the whole contours moves, none is unmet,
# and no device quantity moves.
blamed = "none"
all_met = true
