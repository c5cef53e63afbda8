"""The recovery and removal grid study on a 3 by 3 run whose tables bend at the middles of one axis."""

import math
import re
import types
from itertools import product

import pytest

from blameshift import reset
from blameshift.contour import NS, PS
from blameshift.folders import write_csv
from blameshift.grid import GridError, reset_study

CELL = "sg13g2_dfrbp_1"
GRID = [0.02, 0.5, 2.5]
MIDDLES = [0.26, 1.5]
REFINED = [0.02, 0.26, 0.5, 1.5, 2.5]


def bend(slew):
    """Straight on every interval of the refined axis, with a corner at each middle of the 3x3 grid."""
    return sum(abs(slew - middle) for middle in MIDDLES)


def bent_in_clock(kind, clock, slew):
    """Recovery and removal in ps at slews in ns, every corner of each table different."""
    return (170 - 40 * bend(clock) + 130 * slew) if kind == "recovery" else (-110 + 30 * clock - 120 * slew - 8 * bend(clock))


def bent_in_reset(kind, clock, slew):
    return (170 - 40 * clock + 130 * slew + 30 * bend(slew)) if kind == "recovery" else (-110 + 30 * clock - 120 * slew)


SHAPES = {"clock": (bent_in_clock, REFINED, GRID), "data": (bent_in_reset, GRID, REFINED)}


def write_run(folder, shape, drop=None, garble=None):
    rows = []
    for kind, clock, slew in product(reset.KINDS, GRID, GRID):
        row = {"cell": CELL, "table": f"{kind}_rising", "index_1": clock, "index_2": slew,
               "value": shape(kind, clock, slew) * PS / NS, "bound": 0.4 * PS / NS}
        if (kind, clock, slew) == drop:
            continue
        if (kind, clock, slew) == garble:
            row["value"] = "fast"
        rows.append(row)
    # A setup row of the same cell and another cell's recovery, which the study must not read
    rows.append({"cell": CELL, "table": "setup_rising", "index_1": 0.02, "index_2": 0.02, "value": 9.0, "bound": 0.0})
    rows.append({"cell": "other", "table": "recovery_rising", "index_1": 0.02, "index_2": 0.02, "value": 9.0, "bound": 0.0})
    write_csv(folder / "arcs.csv", rows, ["cell", "table", "index_1", "index_2", "value", "bound"])


def run(tmp_path, monkeypatch, shape, passes, unmet=(), **written):
    write_run(tmp_path, shape, **written)
    asked, lines = [], []

    def characterize(context, pairs):
        asked.append(list(pairs))
        found = {}
        for kind, (clock, slew) in product(reset.KINDS, pairs):
            value = shape(kind, clock / NS, slew / NS) * PS
            missing = (kind, round(clock / NS, 9), round(slew / NS, 9)) in unmet
            found[kind, clock, slew] = ((math.nan, math.inf, "no zero", 2.5 * PS) if missing
                                        else (value, 0.4 * PS, "", 2.5 * PS))
        return found

    monkeypatch.setattr(reset, "characterize", characterize)
    context = types.SimpleNamespace(settings={"check": {"limit_pct": 5.0, "limit_ps": 2.0}}, bound_limit=1 * PS)
    return reset_study(context, tmp_path, CELL, passes, lines.append), asked, lines


def seconds(values):
    return pytest.approx([value * NS for value in values], rel=1e-9)


@pytest.mark.parametrize("axis", SHAPES)
def test_one_pass_adds_the_middles_of_the_bent_axis(tmp_path, monkeypatch, axis):
    shape, clocks, slews = SHAPES[axis]

    (found_clocks, found_slews, rows, unmet), asked, _ = run(tmp_path, monkeypatch, shape, 1)

    assert found_clocks == seconds(clocks)
    assert found_slews == seconds(slews)
    # Every middle of both axes is bisected once, and no grid point
    middles = {(middle, other) for middle in MIDDLES for other in GRID} | {(other, middle) for middle in MIDDLES for other in GRID}
    assert {(round(clock / NS, 9), round(slew / NS, 9)) for clock, slew in asked[0]} == middles
    assert len(asked) == 1
    assert {row["axis"] for row in rows if row["joins"]} == {axis}
    assert all(row["edge"] == "reset" for row in rows)
    assert unmet and all(f"at the {axis} middle" in line for line in unmet)


def test_recovery_corner_by_hand(tmp_path, monkeypatch):
    # At the clock middle 1.5 ns and reset 0.5 ns the straight line gives the mean of the recovery at 0.5 and
    # 2.5 ns clock, 170 - 40 * 1.24 + 65 = 185.4 and 170 - 40 * 3.24 + 65 = 105.4, so 145.4 ps, where the bent
    # table has 170 - 40 * 1.24 + 65 = 185.4 ps: a miss of -40 ps against half of 5% of 185.4 ps.
    (_, _, rows, _), _, _ = run(tmp_path, monkeypatch, bent_in_clock, 1)

    row = next(row for row in rows if row["entry"] == "recovery" and row["axis"] == "clock"
               and abs(row["middle_ns"] - 1.5) < 1e-9 and abs(row["other_ns"] - 0.5) < 1e-9)
    assert row["interpolated_ps"] == pytest.approx(145.4, abs=1e-6)
    assert row["direct_ps"] == pytest.approx(185.4, abs=1e-6)
    assert row["miss_ps"] == pytest.approx(-40.0, abs=1e-6)
    assert row["limit_ps"] == pytest.approx(0.025 * 185.4, abs=1e-6)
    assert row["joins"]


@pytest.mark.parametrize("axis", SHAPES)
def test_pass_that_adds_nothing_ends_the_study(tmp_path, monkeypatch, axis):
    shape, clocks, slews = SHAPES[axis]

    (found_clocks, found_slews, rows, unmet), asked, _ = run(tmp_path, monkeypatch, shape, 3)

    assert (found_clocks, found_slews) == (seconds(clocks), seconds(slews))
    assert unmet == [] and len(asked) == 2
    # The second pass bisects the new grid points it lacks besides the new middles, never one twice.
    assert not set(asked[0]) & set(asked[1])
    assert not any(row["joins"] for row in rows if row["pass"] == 2)


def test_unmet_middle_stops_the_study(tmp_path, monkeypatch):
    point = ("removal", 1.5, 0.02)

    with pytest.raises(GridError, match=re.escape("removal at clock 1.5 ns, reset 0.02 ns: no zero")):
        run(tmp_path, monkeypatch, bent_in_clock, 1, unmet={point})


def test_incomplete_grid_fails(tmp_path, monkeypatch):
    with pytest.raises(GridError, match="not a whole grid"):
        run(tmp_path, monkeypatch, bent_in_clock, 1, drop=("removal", 0.5, 2.5))


def test_garbled_row_fails(tmp_path, monkeypatch):
    with pytest.raises(GridError, match="is garbled"):
        run(tmp_path, monkeypatch, bent_in_clock, 1, garble=("recovery", 0.5, 0.5))


def test_missing_arcs_file_fails(tmp_path):
    context = types.SimpleNamespace(settings={"check": {"limit_pct": 5.0, "limit_ps": 2.0}}, bound_limit=1 * PS)
    with pytest.raises(Exception):
        reset_study(context, tmp_path, CELL, 1, print)


def test_guard_comes_from_a_first_pass_without_misses(tmp_path, monkeypatch):
    from blameshift.grid import settled
    (_, _, rows, _), _, _ = run(tmp_path, monkeypatch, bent_in_clock, 1)

    with pytest.raises(GridError, match=r"the first pass misses at \d+ middles .* so no guard is written"):
        settled(rows)
    for row in rows:
        row["joins"] = False
    assert settled(rows) == rows
    with pytest.raises(GridError, match="no first pass"):
        settled([])


def test_removal_alone_moves_the_shared_index(tmp_path, monkeypatch):
    def removal_bent(kind, clock, slew):
        return bent_in_clock(kind, clock, slew) if kind == "removal" else 170 - 40 * clock + 130 * slew

    (clocks, slews, rows, _), _, _ = run(tmp_path, monkeypatch, removal_bent, 1)

    # The removal bends 8 ps at each corner: only the wider interval's middle misses half the bound.
    assert clocks == seconds([0.02, 0.5, 1.5, 2.5]) and slews == seconds(GRID)
    assert {row["entry"] for row in rows if row["joins"]} == {"removal"}
