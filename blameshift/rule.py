"""The written-point rules: which points of the setup-hold contours set a setup and a hold entry.

Static timing looks up setup at the slew of the leading data edge and hold at the slew of the
trailing one, independently, so a written setup S(l) and hold H(t) must pass together on the
contour of every pair of slews (l, t). Each rule reads one written point (s, h) per clock slew
and slew pair, {(clock, setup-edge slew, hold-edge slew): (s, h)}; at equal slews it is the
diagonal knee, and at unequal slews it is what the rule traces there:

- slow_edge: S(l) is the equal-slew knee's s. At (l, t) the point is the h that the contour needs
  at s = S(l), so H(t) is the largest of those over every setup-edge slew l. A slow edge raises
  the hold of its own slew and nothing else.
- mirror: H(t) is the equal-slew knee's h, and at (l, t) the point is the s that the contour needs
  at h = H(t), so S(l) is the largest of those over every hold-edge slew t.
- largest_knee: at (l, t) the point is that pair's own diagonal knee; S(l) is the largest knee s
  over every hold-edge slew and H(t) the largest knee h over every setup-edge slew.

The rule in force is fixed in the configuration by the rule study (doc/rule_study.md). The Liberty
writer calls entries() at the grid's slews, and the off-grid check at slews between them.
"""

from . import BlameshiftError

RULES = ("slow_edge", "mirror", "largest_knee")

# The ray that each rule traces at unequal slews: a hold at a fixed s, a setup at a fixed h, or the diagonal knee.
UNEQUAL = {"slow_edge": "hold_line", "mirror": "setup_line", "largest_knee": "knee"}

KNEE = ("setup and hold come from the setup-hold contour at a push-out of 10% of the clock-to-Q on Q's entry into "
        "the band within 10% of its new rail. At each clock slew and pair of data-edge slews the knee is the contour "
        "point on the diagonal through the independent asymptotes (s - s_inf = h - h_inf), moved out along that "
        "diagonal by its error bound")

TEXTS = {
    "slow_edge": KNEE + (". Setup at a data slew is that slew's knee s. Hold at a data slew is the largest h that the "
                         "contour of any setup-edge slew needs at that setup-edge slew's written setup, each found by a "
                         "bisection in h at that fixed s and moved out by its bound, which carries the setup's bound "
                         "through the contour's slope. A data pulse that is stable from the setup value before the clock "
                         "edge to the hold value after it is captured whatever the slews of its two edges, and a slow "
                         "edge raises only the hold of its own slew"),
    "mirror": KNEE + (". Hold at a data slew is that slew's knee h. Setup at a data slew is the largest s that the contour "
                      "of any hold-edge slew needs at that hold-edge slew's written hold, each found by a bisection in s "
                      "at that fixed h and moved out by its bound"),
    "largest_knee": KNEE + (", and at unequal slews the knee is that pair's own. Setup at a data slew is the largest "
                            "knee s over every hold-edge slew, and hold the largest knee h over every setup-edge slew, so "
                            "a data pulse that is stable from the setup value before the clock edge to the hold value "
                            "after it is captured whatever the slews of its two edges"),
}

# The objective by which the rule study chose the rule in force.
OBJECTIVE = ("the least median setup pessimism (the written setup less the s where that pair's contour crosses the "
             "written hold) over the static-timing pairs of dfxtp_1 at tt at the kit's index points, among the rules "
             "whose pairs all pass and whose every traced point meets the 1 ps bound")


class RuleError(BlameshiftError):
    pass


def named(name):
    """The rule's name, or RuleError for a name that is not a rule."""
    if name not in RULES:
        raise RuleError(f"no written-point rule {name!r}; the rules are {', '.join(RULES)}")
    return name


def of_run(manifest, where):
    """The rule a run was made under, from its manifest's settings."""
    name = manifest.get("settings", {}).get("constraint", {}).get("rule")
    if name is None:
        raise RuleError(f"{where} names no written-point rule in its settings")
    return named(name)


def text(name):
    return TEXTS[named(name)]


def needs(name, clock, lead, trail, slews):
    """The (clock, setup-edge slew, hold-edge slew) points that the rule reads for setup at lead and hold at trail."""
    named(name)
    setup = {(clock, lead, lead)} if name == "slow_edge" else {(clock, lead, other) for other in slews}
    hold = {(clock, trail, trail)} if name == "mirror" else {(clock, other, trail) for other in slews}
    return setup | hold


def entries(name, written, clock, lead, trail, slews):
    """(setup at the setup-edge slew lead, hold at the hold-edge slew trail) and the points that set them.

    written maps (clock, setup-edge slew, hold-edge slew) to the written point (s, h); slews are
    the data slews that static timing can pair with either edge. Where two points tie, the one at
    the smaller other-edge slew sets the entry.
    """
    named(name)
    if not slews:
        raise RuleError("the rule needs at least one data slew")
    missing = sorted(needs(name, clock, lead, trail, slews) - set(written))
    if missing:
        raise RuleError(f"no written point at (clock, setup edge, hold edge) {missing[0]}, which the {name} rule reads")
    others = sorted(slews)
    if name == "slow_edge":
        setup_key = (clock, lead, lead)
    else:
        setup_key = max(((clock, lead, other) for other in others), key=lambda key: written[key][0])
    if name == "mirror":
        hold_key = (clock, trail, trail)
    else:
        hold_key = max(((clock, other, trail) for other in others), key=lambda key: written[key][1])
    return written[setup_key][0], written[hold_key][1], setup_key, hold_key


def tables(name, written, clocks, slews):
    """(setup rows, hold rows) over clocks and slews, row i at clocks[i], column j at slews[j]."""
    setup, hold = [], []
    for clock in clocks:
        found = [entries(name, written, clock, slew, slew, slews) for slew in slews]
        setup.append([entry[0] for entry in found])
        hold.append([entry[1] for entry in found])
    return setup, hold
