import pytest

from blameshift.contour import NS, PS
from blameshift.rule import RULES, RuleError, entries, named, needs, of_run, tables

CLOCK, LEAD, TRAIL = 0.2 * NS, 0.175 * NS, 0.65 * NS
GRID = [0.05 * NS, 0.3 * NS, 1.0 * NS]
SLEWS = sorted(GRID + [LEAD, TRAIL])


def picoseconds(value):
    return pytest.approx(value * PS, rel=1e-9, abs=1e-9 * PS)


def knees(setup_from, hold_from):
    """Knees at the off-grid triple's rows and columns, the largest s at hold-edge slew setup_from and
    the largest h at setup-edge slew hold_from, and larger knees that the rule must not read."""
    found = {}
    for number, other in enumerate(SLEWS):
        found[CLOCK, other, TRAIL] = (90 * PS, (-40 - number) * PS)
        found[CLOCK, LEAD, other] = ((100 + number) * PS, (-50 - number) * PS)
    found[CLOCK, LEAD, setup_from] = (110 * PS, found[CLOCK, LEAD, setup_from][1])
    found[CLOCK, hold_from, TRAIL] = (found[CLOCK, hold_from, TRAIL][0], -30 * PS)
    found[CLOCK, GRID[1], GRID[1]] = (500 * PS, 500 * PS)
    found[0.5 * NS, LEAD, TRAIL] = (500 * PS, 500 * PS)
    return found


class Reading(dict):
    """Knees that remember which of them were read."""

    def __init__(self, *args):
        super().__init__(*args)
        self.read = set()

    def __getitem__(self, key):
        self.read.add(key)
        return super().__getitem__(key)


@pytest.mark.parametrize("setup_from, hold_from", [(GRID[0], TRAIL), (TRAIL, GRID[0])])
def test_entries_off_the_grid_take_the_largest_knee_of_each_edge(setup_from, hold_from):
    setup, hold, setup_key, hold_key = entries("largest_knee", knees(setup_from, hold_from), CLOCK, LEAD, TRAIL, SLEWS)

    assert (setup, hold) == (picoseconds(110), picoseconds(-30))
    assert setup_key == (CLOCK, LEAD, setup_from)
    assert hold_key == (CLOCK, hold_from, TRAIL)


def test_needs_names_exactly_the_knees_read():
    found = Reading(knees(GRID[0], TRAIL))

    entries("largest_knee", found, CLOCK, LEAD, TRAIL, SLEWS)

    rows = {(CLOCK, LEAD, other) for other in SLEWS}
    columns = {(CLOCK, other, TRAIL) for other in SLEWS}
    assert len(rows | columns) == 9
    assert needs("largest_knee", CLOCK, LEAD, TRAIL, SLEWS) == rows | columns
    assert found.read == rows | columns


@pytest.mark.parametrize("key", [(CLOCK, LEAD, GRID[2]), (CLOCK, GRID[1], TRAIL)])
def test_missing_knee_fails(key):
    found = knees(GRID[0], TRAIL)
    del found[key]

    with pytest.raises(RuleError, match="no written point at .* which the largest_knee rule reads"):
        entries("largest_knee", found, CLOCK, LEAD, TRAIL, SLEWS)


def test_tables_on_a_grid_of_two_by_two():
    fast, slow = 0.05 * NS, 0.3 * NS
    written = {(0.1 * NS, fast, fast): (100, -40), (0.1 * NS, fast, slow): (104, -45),
               (0.1 * NS, slow, fast): (90, -35), (0.1 * NS, slow, slow): (95, -50),
               (0.5 * NS, fast, fast): (120, -30), (0.5 * NS, fast, slow): (118, -33),
               (0.5 * NS, slow, fast): (111, -38), (0.5 * NS, slow, slow): (115, -31)}

    setup, hold = tables("largest_knee", {key: (s * PS, h * PS) for key, (s, h) in written.items()},
                         [0.1 * NS, 0.5 * NS], [fast, slow])

    # Setup at a lead slew is the largest s over the trail slews, and hold at a trail slew the largest h
    # over the lead slews.
    assert setup == [[picoseconds(104), picoseconds(95)], [picoseconds(120), picoseconds(115)]]
    assert hold == [[picoseconds(-35), picoseconds(-45)], [picoseconds(-30), picoseconds(-31)]]


# The slow-edge rule and its mirror on made-up written points

def lines(setup_from, hold_from):
    """Written points at the triple's row and column. At unequal slews a point is what the rule traced
    there; the largest h over the setup-edge slews comes from hold_from and the largest s over the hold-edge
    slews from setup_from, and the equal-slew knees are smaller in both."""
    found = {}
    for number, other in enumerate(SLEWS):
        found[CLOCK, other, TRAIL] = (90 * PS, (-40 - number) * PS)
        found[CLOCK, LEAD, other] = ((100 + number) * PS, (-50 - number) * PS)
    found[CLOCK, LEAD, LEAD] = (95 * PS, -60 * PS)
    found[CLOCK, TRAIL, TRAIL] = (85 * PS, -55 * PS)
    found[CLOCK, LEAD, setup_from] = (110 * PS, found[CLOCK, LEAD, setup_from][1])
    found[CLOCK, hold_from, TRAIL] = (found[CLOCK, hold_from, TRAIL][0], -30 * PS)
    return found


@pytest.mark.parametrize("hold_from", [GRID[0], LEAD, GRID[2]])
def test_slow_edge_takes_the_knee_for_setup_and_the_largest_line_for_hold(hold_from):
    setup, hold, setup_key, hold_key = entries("slow_edge", lines(GRID[2], hold_from), CLOCK, LEAD, TRAIL, SLEWS)

    # The 110 ps at (LEAD, GRID[2]) is a hold line's fixed s, not a setup the rule reads.
    assert setup == picoseconds(95) and setup_key == (CLOCK, LEAD, LEAD)
    assert hold == picoseconds(-30) and hold_key == (CLOCK, hold_from, TRAIL)


@pytest.mark.parametrize("setup_from", [GRID[0], TRAIL, GRID[2]])
def test_mirror_takes_the_knee_for_hold_and_the_largest_line_for_setup(setup_from):
    setup, hold, setup_key, hold_key = entries("mirror", lines(setup_from, GRID[1]), CLOCK, LEAD, TRAIL, SLEWS)

    assert setup == picoseconds(110) and setup_key == (CLOCK, LEAD, setup_from)
    assert hold == picoseconds(-55) and hold_key == (CLOCK, TRAIL, TRAIL)


@pytest.mark.parametrize("name", ["slow_edge", "largest_knee"])
def test_a_tie_is_set_by_the_smaller_slew_in_either_order(name):
    # GRID[0] and GRID[2] both need -30 ps; the second dict holds the same points in the reverse order.
    first = lines(GRID[2], GRID[2])
    first[CLOCK, GRID[0], TRAIL] = (90 * PS, -30 * PS)
    second = dict(reversed(list(first.items())))

    _, hold, _, hold_key = entries(name, first, CLOCK, LEAD, TRAIL, SLEWS)
    _, other, _, other_key = entries(name, second, CLOCK, LEAD, TRAIL, SLEWS)

    assert hold == picoseconds(-30) and hold_key == (CLOCK, GRID[0], TRAIL)
    assert other == picoseconds(-30) and other_key == (CLOCK, GRID[0], TRAIL)


@pytest.mark.parametrize("name", RULES)
def test_needs_names_exactly_the_points_each_rule_reads(name):
    found = Reading(lines(GRID[0], TRAIL))

    entries(name, found, CLOCK, LEAD, TRAIL, SLEWS)

    assert found.read == needs(name, CLOCK, LEAD, TRAIL, SLEWS)
    assert len(found.read) == {"slow_edge": 6, "mirror": 6, "largest_knee": 9}[name]


def test_tables_of_the_slow_edge_rule_on_a_grid_of_two_by_two():
    fast, slow = 0.05 * NS, 0.3 * NS
    written = {(0.1 * NS, fast, fast): (100, -40), (0.1 * NS, fast, slow): (100, 60),
               (0.1 * NS, slow, fast): (300, -38), (0.1 * NS, slow, slow): (300, 20),
               (0.5 * NS, fast, fast): (120, -30), (0.5 * NS, fast, slow): (120, 70),
               (0.5 * NS, slow, fast): (310, -33), (0.5 * NS, slow, slow): (310, 25)}

    setup, hold = tables("slow_edge", {key: (s * PS, h * PS) for key, (s, h) in written.items()},
                         [0.1 * NS, 0.5 * NS], [fast, slow])

    # Setup is each slew's own knee; the slow hold edge pays for the fast setup edge's short setup.
    assert setup == [[picoseconds(100), picoseconds(300)], [picoseconds(120), picoseconds(310)]]
    assert hold == [[picoseconds(-38), picoseconds(60)], [picoseconds(-30), picoseconds(70)]]


@pytest.mark.parametrize("name", ["nokit", "", "slow-edge"])
def test_unknown_rule_fails(name):
    with pytest.raises(RuleError, match="no written-point rule"):
        named(name)
    with pytest.raises(RuleError, match="no written-point rule"):
        entries(name, lines(GRID[0], TRAIL), CLOCK, LEAD, TRAIL, SLEWS)


def test_run_without_a_rule_fails():
    assert of_run({"settings": {"constraint": {"rule": "mirror"}}}, "run x") == "mirror"
    with pytest.raises(RuleError, match="run x names no written-point rule"):
        of_run({"settings": {"constraint": {}}}, "run x")
