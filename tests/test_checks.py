import math

import pytest

from blameshift.checks import (CheckError, Outcome, contour_plan, contour_points, grid_value, judge_contour,
                               judge_offgrid, lookup, unrefined, worst)
from blameshift.contour import NS, PS

from conftest import CELL

PCT, FLOOR, BOUND_LIMIT = 5.0, 2 * PS, 1 * PS


def picoseconds(value):
    """pytest.approx of a time given in ps. Its own absolute tolerance of 1e-12 would pass a whole picosecond."""
    return pytest.approx(value * PS, rel=1e-9, abs=1e-9 * PS)


def named(outcomes, name):
    found = [outcome for outcome in outcomes if outcome.name == name]
    assert len(found) == 1, [outcome.name for outcome in outcomes]
    return found[0]


# contour_check.csv rows as read back

POINT = (CELL, "rise", "setup..knee", 1 / 3)
POINT_NAME = f"{CELL} rise D setup..knee at 0.3333"


def check_row(chord, direct, bound, fraction="0.3333", note=""):
    return {"cell": CELL, "edge": "rise", "segment": "setup..knee", "fraction": fraction, "side": "setup",
            "line_ps": "686.67", "chord_ps": str(chord), "direct_ps": str(direct), "bound_ps": str(bound),
            "error_ps": "", "limit_ps": "", "minus_2ps": "", "plus_2ps": "", "note": note}


def judged_contour(rows, expected=(POINT,)):
    return judge_contour(rows, set(expected), PCT, FLOOR, BOUND_LIMIT)


# Below 40 ps the limit is the 2 ps floor, at 100 ps it is 5% of the direct value.
LIMIT_CASES = [(20.0, 1.5, 2.0, True), (20.0, -1.7, 2.0, False), (100.0, -4.5, 5.0, True), (100.0, 4.7, 5.0, False)]


@pytest.mark.parametrize("direct, error, allowed, passes", LIMIT_CASES)
def test_contour_error_and_bound_against_the_limit(direct, error, allowed, passes):
    outcome = named(judged_contour([check_row(direct + error, direct, 0.4)]), POINT_NAME)

    assert outcome.passed is passes
    assert outcome.error == picoseconds(abs(error))
    assert outcome.bound == picoseconds(0.4)
    assert outcome.limit == picoseconds(allowed)


@pytest.mark.parametrize("bound, passes", [(1.0, True), (1.1, False)])
def test_contour_direct_bound_over_1ps_fails(bound, passes):
    outcome = named(judged_contour([check_row(20.0, 20.0, bound)]), POINT_NAME)

    assert outcome.passed is passes
    assert ("is over 1 ps" in outcome.note) is not passes


def test_missing_contour_point_fails():
    other = (CELL, "fall", "knee..hold_branch_1", 2 / 3)

    outcomes = judged_contour([check_row(20.0, 20.0, 0.4)], [POINT, other])

    assert named(outcomes, POINT_NAME).passed
    outcome = named(outcomes, f"{CELL} fall D knee..hold_branch_1 at 0.6667")
    assert not outcome.passed
    assert "missing from contour_check.csv" in outcome.note


@pytest.mark.parametrize("column", ["chord_ps", "direct_ps", "bound_ps"])
def test_garbled_contour_number_fails(column):
    row = check_row(20.0, 20.0, 0.4)
    row[column] = "20.0ps"

    with pytest.raises(CheckError, match=f"contour_check.csv line 2: {column} is '20.0ps', not a number"):
        judged_contour([row])


def test_contour_row_without_a_fraction_fails():
    with pytest.raises(CheckError, match="contour_check.csv line 2: the row names no check point"):
        judged_contour([check_row(20.0, 20.0, 0.4, fraction="")])


@pytest.mark.parametrize("second", ["0.3333", "0.33333"])
def test_contour_point_listed_twice_fails(second):
    rows = [check_row(20.0, 20.0, 0.4), check_row(20.0, 20.0, 0.4, fraction=second)]

    with pytest.raises(CheckError, match="contour_check.csv line 3: check point .* is there twice"):
        judged_contour(rows)


def test_contour_point_without_a_direct_zero_fails():
    row = check_row(20.0, "", "", note="the ray found no bracket")

    outcome = named(judged_contour([row]), POINT_NAME)

    assert not outcome.passed
    assert outcome.error == math.inf
    assert outcome.note == "the ray found no bracket"


# An infinite direct value makes the limit infinite and a negative bound offsets the error, yet both
# judges pass such rows.
def rejected(judge):
    """True when judging the row raises CheckError or gives a failing outcome."""
    try:
        return not judge().passed
    except CheckError:
        return True


@pytest.mark.parametrize("column, text", [("direct_ps", "inf"), ("bound_ps", "-5.0")])
def test_contour_row_with_an_impossible_number_fails(column, text):
    row = check_row(26.0, 20.0, 0.4)
    row[column] = text

    assert rejected(lambda: named(judged_contour([row]), POINT_NAME))


# offgrid_check.csv rows as read back

TRIPLE = ("0.2", "0.175", "0.65")


def offgrid_row(figure, sense, grid, direct, bound):
    return {"cell": CELL, "edge": "rise", "clock_slew_ns": TRIPLE[0], "lead_slew_ns": TRIPLE[1],
            "trail_slew_ns": TRIPLE[2], "figure": figure, "grid_ps": str(grid), "direct_ps": str(direct),
            "bound_ps": str(bound), "error_ps": "", "limit_ps": "", "sense": sense, "status": "", "note": ""}


def judged_offgrid(row, expected=()):
    return named(judge_offgrid([row], set(expected), PCT, FLOOR, BOUND_LIMIT),
                 f"{CELL} rise D at 0.2/0.175/0.65 ns {row['figure']}")


@pytest.mark.parametrize("direct, error, allowed, passes", LIMIT_CASES)
def test_offgrid_error_and_bound_against_the_limit(direct, error, allowed, passes):
    outcome = judged_offgrid(offgrid_row("s_knee", "both", direct + error, direct, 0.4))

    assert outcome.passed is passes
    assert outcome.error == picoseconds(abs(error))
    assert outcome.limit == picoseconds(allowed)


@pytest.mark.parametrize("bound, passes", [(1.0, True), (1.1, False)])
def test_offgrid_direct_bound_over_1ps_fails(bound, passes):
    outcome = judged_offgrid(offgrid_row("h_inf", "both", 20.0, 20.0, bound))

    assert outcome.passed is passes
    assert ("is over 1 ps" in outcome.note) is not passes


@pytest.mark.parametrize("direct, entry, passes", [(20.0, 19.99, False), (20.0, 20.0, True), (20.0, 21.99, True),
                                                   (20.0, 22.01, False), (100.0, 104.9, True), (100.0, 105.1, False)])
def test_written_entry_lies_above_the_rule_within_the_limit(direct, entry, passes):
    outcome = judged_offgrid(offgrid_row("setup_entry", "above", entry, direct, 0.4))

    assert outcome.passed is passes
    assert outcome.error == picoseconds(entry - direct)
    assert ("short of the rule" in outcome.note) is (entry < direct)


def test_missing_offgrid_point_fails():
    expected = {(CELL, "rise", 0.2, 0.175, 0.65, "s_inf"), (CELL, "rise", 0.2, 0.175, 0.65, "h_inf")}

    outcomes = judge_offgrid([offgrid_row("s_inf", "both", 20.0, 20.0, 0.4)], expected, PCT, FLOOR, BOUND_LIMIT)

    assert named(outcomes, f"{CELL} rise D at 0.2/0.175/0.65 ns s_inf").passed
    missing = named(outcomes, f"{CELL} rise D at 0.2/0.175/0.65 ns h_inf")
    assert not missing.passed
    assert "missing from offgrid_check.csv" in missing.note


def test_offgrid_point_listed_twice_fails():
    rows = [offgrid_row("s_inf", "both", 20.0, 20.0, 0.4), dict(offgrid_row("s_inf", "both", 20.0, 20.0, 0.4),
                                                              clock_slew_ns="0.20")]

    with pytest.raises(CheckError, match="offgrid_check.csv line 3: check point .* is there twice"):
        judge_offgrid(rows, set(), PCT, FLOOR, BOUND_LIMIT)


def test_offgrid_point_without_a_direct_zero_fails():
    row = dict(offgrid_row("h_knee", "both", 20.0, "", ""), note="the knee ray found no bracket")

    outcome = judged_offgrid(row)

    assert not outcome.passed
    assert outcome.note == "the knee ray found no bracket"


@pytest.mark.parametrize("column, text", [("direct_ps", "inf"), ("bound_ps", "-5.0")])
def test_offgrid_row_with_an_impossible_number_fails(column, text):
    row = offgrid_row("s_inf", "both", 26.0, 20.0, 0.4)
    row[column] = text

    assert rejected(lambda: judged_offgrid(row))


# worst point

def outcome(name, error, limit=2.0, bound=0.2, passed=True):
    return Outcome(name, error * PS, bound * PS, limit * PS, passed)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_larger_error(order):
    outcomes = [outcome("near", 1.0), outcome("nearer", 1.5)][::order]

    assert worst(outcomes).name == "nearer"


@pytest.mark.parametrize("order", [1, -1])
def test_failing_point_is_worse_than_any_passing_one(order):
    # The failing point is within its limit, but its direct bound of 1.2 ps is over 1 ps.
    failing, passing = outcome("bound", 0.1, limit=5.0, bound=1.2, passed=False), outcome("close", 1.7)

    assert passing.share > failing.share
    assert worst([failing, passing][::order]) is failing


# Liberty lookup

LIBERTY = """library (tiny) {
  lu_table_template (clock_by_data) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.1, 0.5");
    index_2 ("0.02, 0.2, 1.0");
  }
  lu_table_template (data_by_clock) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.2, 1.0");
    index_2 ("0.01, 0.1, 0.5");
  }
}
"""
CLOCKS, DATAS = [0.01, 0.1, 0.5], [0.02, 0.2, 1.0]
TABLE = [[10.0, 14.0, 30.0], [12.0, 17.0, 35.0], [20.0, 26.0, 50.0]]

# At 0.04/0.065 ns the shares are 1/3 along the clock slew and 1/4 along the data slew, which gives
# 1/2 * 10 + 1/4 * 12 + 1/6 * 14 + 1/12 * 17 by hand. At 0.2/0.8 ns they are 1/4 and 3/4 of the last intervals.
LOOKUPS = [(0.04, 0.065, 11.75), (0.2, 0.8, 33.875)]


@pytest.mark.parametrize("clock, data, value", LOOKUPS)
def test_lookup_off_the_grid(clock, data, value):
    assert lookup(LIBERTY, "clock_by_data", CLOCKS, DATAS, TABLE, clock, data) == pytest.approx(value, abs=1e-9)


@pytest.mark.parametrize("clock, data, value", LOOKUPS)
def test_template_with_the_data_slew_first_swaps_the_axes(clock, data, value):
    transposed = [list(column) for column in zip(*TABLE)]

    assert lookup(LIBERTY, "data_by_clock", DATAS, CLOCKS, transposed, clock, data) == pytest.approx(value, abs=1e-9)


# grid values of constraints.csv

GRID_CLOCKS, GRID_SLEWS = (0.1, 0.5, 1.5), (0.05, 0.3, 1.0)
OFFSETS = {"s_inf": 0.0, "h_inf": -150.0, "s_knee": 30.0, "h_knee": -120.0}


def grid_values():
    """Every figure at every (clock, lead, trail) of a 3x3x3 grid; no two corners of a cell are equal."""
    values = {}
    for figure, offset in OFFSETS.items():
        values[figure] = {
            (clock * NS, lead * NS, trail * NS): (offset + 100 + 10 * i + 3 * j ** 2 + 5 * k + 2 * i * j * k) * PS
            for i, clock in enumerate(GRID_CLOCKS) for j, lead in enumerate(GRID_SLEWS)
            for k, trail in enumerate(GRID_SLEWS)}
    return values


# At 0.2/0.175/0.1 ns the shares are 1/4, 1/2 and 1/5 of the first intervals, and at 1.25/0.65/0.825 ns
# they are 3/4, 1/2 and 3/4 of the last. s_inf reads the equal-slew knees at the lead slew and h_inf reads
# them at the trail slew. A knee at equal slews is bilinear on them too, and one at unequal slews is
# trilinear over every knee.
@pytest.mark.parametrize("figure, clock, lead, trail, value", [
    ("s_inf", 0.2, 0.175, 0.1, 106.75), ("s_inf", 1.25, 0.65, 0.825, 141.25),
    ("h_inf", 0.2, 0.175, 0.1, 104.2), ("h_inf", 1.25, 0.65, 0.825, 147.375),
    ("s_knee", 0.2, 0.175, 0.175, 106.75), ("h_knee", 1.25, 0.65, 0.65, 141.25),
    ("s_knee", 0.2, 0.175, 0.1, 105.05), ("h_knee", 0.2, 0.175, 0.1, 105.05),
    ("s_knee", 1.25, 0.65, 0.825, 142.9375), ("h_knee", 1.25, 0.65, 0.825, 142.9375)])
def test_grid_value_off_the_grid(figure, clock, lead, trail, value):
    found = grid_value(grid_values(), figure, clock * NS, lead * NS, trail * NS)

    assert found == picoseconds(value + OFFSETS[figure])


# A grid of a line rule holds no unequal knees, so a knee at unequal slews is the setup edge's equal-slew
# knee: the same values as at lead/lead above, off the grid in both axes and in the last interval.
@pytest.mark.parametrize("figure, clock, lead, trail, value", [
    ("s_knee", 0.2, 0.175, 0.1, 106.75), ("h_knee", 0.2, 0.175, 0.1, 106.75),
    ("s_knee", 1.25, 0.65, 0.825, 141.25), ("h_knee", 1.25, 0.65, 0.825, 141.25)])
def test_grid_value_without_unequal_knees_reads_the_setup_edge(figure, clock, lead, trail, value):
    values = {name: {key: value for key, value in table.items() if key[1] == key[2]} for name, table in grid_values().items()}

    found = grid_value(values, figure, clock * NS, lead * NS, trail * NS)

    assert found == picoseconds(value + OFFSETS[figure])


# whole contour from contours.csv

ZEROS = {"hold_midpoint_5": (150.0, -34.5), "hold": (2000.0, -36.0), "hold_branch_3": (190.01, -35.8),
         "setup_branch_1": (81.5, 9.01), "knee": (100.0, -6.0), "hold_branch_1": (115.01, -29.5),
         "setup_branch_4": (72.0, 60.0), "setup": (70.0, 2000.0), "setup_midpoint_5": (73.5, 40.0),
         "hold_branch_4": (170.0, -35.2), "setup_branch_2": (75.25, 24.01), "hold_branch_2": (130.01, -33.75),
         "setup_branch_3": (70.4, 110.01)}
ORDER = ["setup", "setup_branch_3", "setup_branch_4", "setup_branch_2", "setup_branch_1", "knee", "hold_branch_1",
         "hold_branch_2", "hold_branch_4", "hold_branch_3", "hold"]


def contour_rows():
    rows = []
    for edge, offset in (("rise", 0.0), ("fall", 3.0)):
        rows += [{"cell": CELL, "edge": edge, "ray": ray, "zero_s_ps": str(s + offset), "zero_h_ps": str(h + offset)}
                 for ray, (s, h) in ZEROS.items()]
    rows.append({"cell": "sky130_fd_sc_hd__dfxtp_2", "edge": "rise", "ray": "setup_branch_9", "zero_s_ps": "71.0",
                 "zero_h_ps": "80.0"})
    return rows


@pytest.mark.parametrize("edge, offset", [("rise", 0.0), ("fall", 3.0)])
def test_contour_points_run_from_the_setup_to_the_hold_asymptote(edge, offset):
    points = contour_points(contour_rows(), CELL, edge)

    assert [point[0] for point in points] == ORDER
    for ray, s, h in points:
        assert (s, h) == (picoseconds(ZEROS[ray][0] + offset), picoseconds(ZEROS[ray][1] + offset))


def test_contour_without_a_knee_fails():
    rows = [row for row in contour_rows() if row["ray"] != "knee" or row["edge"] != "fall"]

    with pytest.raises(CheckError, match=f"contours.csv, {CELL} fall D: no knee ray"):
        contour_points(rows, CELL, "fall")


def test_check_lines_lie_at_thirds_of_each_segment():
    points = [("setup", 70 * PS, 2000 * PS), ("setup_branch_1", 80 * PS, 30 * PS), ("knee", 100 * PS, -6 * PS),
              ("hold_branch_1", 130 * PS, -30 * PS), ("hold", 2000 * PS, -36 * PS)]

    plan = contour_plan(points)

    # Setup-side lines are values of h, hold-side lines values of s, each rounded to 0.01 ps.
    assert [(segment.name, fraction, line / PS) for segment, fraction, line, _ in plan] == [
        ("setup..setup_branch_1", 1 / 3, pytest.approx(1343.33, abs=1e-6)),
        ("setup..setup_branch_1", 2 / 3, pytest.approx(686.67, abs=1e-6)),
        ("setup_branch_1..knee", 1 / 3, pytest.approx(18.0, abs=1e-6)),
        ("setup_branch_1..knee", 2 / 3, pytest.approx(6.0, abs=1e-6)),
        ("knee..hold_branch_1", 1 / 3, pytest.approx(110.0, abs=1e-6)),
        ("knee..hold_branch_1", 2 / 3, pytest.approx(120.0, abs=1e-6)),
        ("hold_branch_1..hold", 1 / 3, pytest.approx(753.33, abs=1e-6)),
        ("hold_branch_1..hold", 2 / 3, pytest.approx(1376.67, abs=1e-6))]
    assert plan[2][3] == picoseconds(80 + 20 / 3)
    assert plan[5][3] == picoseconds(-22)


# Second simulation of one check figure

@pytest.mark.parametrize("minus, plus, passes", [("fail", "pass", True), ("pass", "pass", False), ("fail", "fail", False),
                                                 ("pass", "fail", False), ("", "", False)])
def test_second_simulation_must_fail_short_and_pass_long(minus, plus, passes):
    row = check_row(21.0, 20.0, 0.4)
    row["minus_2ps"], row["plus_2ps"] = minus, plus

    outcomes = judged_contour([row])

    second = [outcome for outcome in outcomes if outcome.name == "second simulation"]
    assert bool(second) != passes
    assert named(outcomes, POINT_NAME).passed


def test_second_simulation_on_two_rows_fails():
    rows = [check_row(21.0, 20.0, 0.4), check_row(21.0, 20.0, 0.4, fraction="0.6667")]
    for row in rows:
        row["minus_2ps"], row["plus_2ps"] = "fail", "pass"

    outcomes = judged_contour(rows, expected=(POINT, (CELL, "rise", "setup..knee", 2 / 3)))

    assert not named(outcomes, "second simulation").passed


# Segments left unrefined against the pending list

def manifest_with(*segments):
    return {"cells": [{"cell": CELL, "unrefined": [{"edge": "rise", "segment": segment, "miss_ps": 3.2, "limit_ps": 1.0}
                                                   for segment in segments]}]}


def test_unrefined_segment_must_be_listed():
    key = f"blameshift:contour:refinement:{CELL}/rise/hold_branch_2..hold_branch_3"

    assert unrefined(manifest_with("hold_branch_2..hold_branch_3"), set())[1]
    assert not unrefined(manifest_with("hold_branch_2..hold_branch_3"), {key})[1]


def test_stale_refinement_row_fails():
    key = f"blameshift:contour:refinement:{CELL}/rise/hold_branch_2..hold_branch_3"

    lines, failed = unrefined(manifest_with(), {key})

    assert failed
    assert "refined that segment" in lines[0]


# The rule recomputed at an off-grid triple

def test_offgrid_slow_edge_takes_the_knee_for_setup_and_the_largest_line_for_hold():
    from blameshift.checks import offgrid_rule
    clock, lead, trail, grid = 0.07, 0.2, 0.9, [0.01, 0.5, 1.5]
    around = sorted(grid + [lead, trail])
    knees = {(clock, lead, lead): (110.0, 5.0), (clock, trail, trail): (300.0, 40.0)}
    # Each line's h at the interpolated setup of its setup-edge slew; the 0.01 ns one needs the most.
    lines = {(clock, other, trail): (50.0 + other, 60.0 - 10 * other) for other in around}
    lines[clock, 0.01, trail] = (60.0, 75.0)

    setup, hold, setup_key, hold_key = offgrid_rule("slow_edge", knees, lines, clock, lead, trail, around)

    assert (setup, setup_key) == (110.0, (clock, lead, lead))
    assert (hold, hold_key) == (75.0, (clock, 0.01, trail))


def test_offgrid_slow_edge_at_equal_slews_takes_the_line_for_hold():
    from blameshift.checks import offgrid_rule
    clock, slew = 0.07, 0.2
    around = [0.01, 0.2, 0.5]
    knees = {(clock, slew, slew): (110.0, 5.0)}
    lines = {(clock, 0.01, slew): (60.0, 3.0), (clock, slew, slew): (112.0, 4.0), (clock, 0.5, slew): (200.0, 1.0)}

    setup, hold, _, hold_key = offgrid_rule("slow_edge", knees, lines, clock, slew, slew, around)

    # The equal-slew line at the interpolated setup needs 4 ps; the knee's 5 ps is not read.
    assert (setup, hold, hold_key) == (110.0, 4.0, (clock, slew, slew))


def test_offgrid_line_rule_without_its_knee_fails():
    from blameshift.checks import offgrid_rule
    from blameshift.rule import RuleError

    with pytest.raises(RuleError, match="no direct knee"):
        offgrid_rule("mirror", {}, {(0.07, 0.2, 0.9): (1.0, 2.0)}, 0.07, 0.2, 0.9, [0.2, 0.9])
