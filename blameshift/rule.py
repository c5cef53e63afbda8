"""The written-point rule: which knees of the setup-hold contour set a setup and a hold entry.

Static timing looks up setup at the slew of the leading data edge and hold at the slew of
the trailing one, independently. Setup at a data slew is therefore the largest written knee s
over every hold-edge slew, and hold the largest written knee h over every setup-edge slew.
The Liberty writer calls this at the grid's slews, and the off-grid check at slews between them.
"""

from . import BlameshiftError

TEXT = ("setup and hold come from the setup-hold contour at a push-out of 10% of the clock-to-Q on Q's entry into "
        "the band within 10% of its new rail. At each clock slew and pair of data-edge slews the knee is the contour point "
        "on the diagonal through the independent asymptotes (s - s_inf = h - h_inf), moved out along that diagonal by "
        "its error bound. Setup at a data slew is the largest knee s over every hold-edge slew, and hold the "
        "largest knee h over every setup-edge slew, so a data pulse that is stable from the setup value before "
        "the clock edge to the hold value after it is captured whatever the slews of its two edges")


class RuleError(BlameshiftError):
    pass


def needs(clock, lead, trail, slews):
    """The (clock, setup-edge slew, hold-edge slew) knees that the rule reads for setup at lead and hold at trail."""
    return {(clock, lead, other) for other in slews} | {(clock, other, trail) for other in slews}


def entries(knees, clock, lead, trail, slews):
    """(setup at the setup-edge slew lead, hold at the hold-edge slew trail) and the knees that set them.

    knees maps (clock, setup-edge slew, hold-edge slew) to the written knee (s, h); slews are the
    data slews that static timing can pair with either edge.
    """
    if not slews:
        raise RuleError("the rule needs at least one data slew")
    missing = sorted(needs(clock, lead, trail, slews) - set(knees))
    if missing:
        raise RuleError(f"no knee at (clock, setup edge, hold edge) {missing[0]}, which the rule reads")
    setup_key = max(((clock, lead, other) for other in slews), key=lambda key: knees[key][0])
    hold_key = max(((clock, other, trail) for other in slews), key=lambda key: knees[key][1])
    return knees[setup_key][0], knees[hold_key][1], setup_key, hold_key


def tables(knees, clocks, slews):
    """(setup rows, hold rows) over clocks and slews, row i at clocks[i], column j at slews[j]."""
    setup, hold = [], []
    for clock in clocks:
        found = [entries(knees, clock, slew, slew, slews) for slew in slews]
        setup.append([entry[0] for entry in found])
        hold.append([entry[1] for entry in found])
    return setup, hold
