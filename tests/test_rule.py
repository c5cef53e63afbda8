import pytest

from blameshift.contour import NS, PS
from blameshift.rule import RuleError, entries, needs, tables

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
    setup, hold, setup_key, hold_key = entries(knees(setup_from, hold_from), CLOCK, LEAD, TRAIL, SLEWS)

    assert (setup, hold) == (picoseconds(110), picoseconds(-30))
    assert setup_key == (CLOCK, LEAD, setup_from)
    assert hold_key == (CLOCK, hold_from, TRAIL)


def test_needs_names_exactly_the_knees_read():
    found = Reading(knees(GRID[0], TRAIL))

    entries(found, CLOCK, LEAD, TRAIL, SLEWS)

    rows = {(CLOCK, LEAD, other) for other in SLEWS}
    columns = {(CLOCK, other, TRAIL) for other in SLEWS}
    assert len(rows | columns) == 9
    assert needs(CLOCK, LEAD, TRAIL, SLEWS) == rows | columns
    assert found.read == rows | columns


@pytest.mark.parametrize("key", [(CLOCK, LEAD, GRID[2]), (CLOCK, GRID[1], TRAIL)])
def test_missing_knee_fails(key):
    found = knees(GRID[0], TRAIL)
    del found[key]

    with pytest.raises(RuleError, match="no knee at .* which the rule reads"):
        entries(found, CLOCK, LEAD, TRAIL, SLEWS)


def test_tables_on_a_grid_of_two_by_two():
    fast, slow = 0.05 * NS, 0.3 * NS
    written = {(0.1 * NS, fast, fast): (100, -40), (0.1 * NS, fast, slow): (104, -45),
               (0.1 * NS, slow, fast): (90, -35), (0.1 * NS, slow, slow): (95, -50),
               (0.5 * NS, fast, fast): (120, -30), (0.5 * NS, fast, slow): (118, -33),
               (0.5 * NS, slow, fast): (111, -38), (0.5 * NS, slow, slow): (115, -31)}

    setup, hold = tables({key: (s * PS, h * PS) for key, (s, h) in written.items()}, [0.1 * NS, 0.5 * NS],
                         [fast, slow])

    # Setup at a lead slew is the largest s over the trail slews, and hold at a trail slew the largest h
    # over the lead slews.
    assert setup == [[picoseconds(104), picoseconds(95)], [picoseconds(120), picoseconds(115)]]
    assert hold == [[picoseconds(-35), picoseconds(-45)], [picoseconds(-30), picoseconds(-31)]]
