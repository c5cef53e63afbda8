import re
import types
from itertools import product

import pytest

from blameshift import grid
from blameshift.contour import NS, PS, KneeResult
from blameshift.grid import GridError, misses, study
from blameshift.run import CONSTRAINT_COLUMNS, read_csv, write_csv

from conftest import CELL

EDGES = ("rise", "fall")
GRID = [0.01, 0.5, 1.5]
MIDDLES = [0.255, 1.0]
REFINED = [0.01, 0.255, 0.5, 1.0, 1.5]
KNEE_BOUND, ASYMPTOTE_BOUND = 0.5, 0.3


def seconds(values):
    return pytest.approx([value * NS for value in values], rel=1e-9)


# interval middles

def test_every_interval_middle_of_both_axes():
    clocks, datas = [1.0, 2.0, 4.0], [10.0, 20.0, 40.0]

    found = grid.tests(clocks, datas)

    expected = [("clock", middle, data, middle, data, datas) for middle in (1.5, 3.0) for data in datas]
    expected += [("data", 15.0, clock, clock, 15.0, [10.0, 15.0, 20.0, 40.0]) for clock in clocks]
    expected += [("data", 30.0, clock, clock, 30.0, [10.0, 20.0, 30.0, 40.0]) for clock in clocks]
    assert sorted(found) == sorted(expected)


# misses

@pytest.mark.parametrize("direct, interpolated, missed, bound", [
    (20.0, 20.99, False, 1.0), (20.0, 21.01, True, 1.0), (20.0, 18.99, True, 1.0),
    (200.0, 204.99, False, 5.0), (200.0, 205.01, True, 5.0), (-200.0, -194.99, True, 5.0)])
def test_miss_against_1ps_or_2_5_percent(direct, interpolated, missed, bound):
    found, limit = misses(interpolated * PS, direct * PS, 0.025, 1 * PS)

    assert found is missed
    assert limit == pytest.approx(bound * PS, rel=1e-9)


# study on a 3x3 run with a synthetic contour

def bend(slew):
    """Straight on every interval of the refined axis, with a corner at each middle of the 3x3 grid."""
    return sum(abs(slew - middle) for middle in MIDDLES)


def bent_in_clock(clock, lead, trail):
    return 60 + 100 * bend(clock) + 20 * lead - 10 * trail, -30 + 60 * bend(clock) - 15 * lead + 25 * trail


def bent_in_data(clock, lead, trail):
    return 60 + 30 * clock + 100 * bend(lead) - 10 * trail, -30 + 20 * clock - 15 * lead + 60 * bend(trail)


SHAPES = {"clock": (bent_in_clock, REFINED, GRID), "data": (bent_in_data, GRID, REFINED)}


def written(shape, edge, clock, lead, trail):
    """Written knee (s, h) in ps at slews in ns, the fall edge 5 ps above the rise edge."""
    s, h = shape(clock, lead, trail)
    shift = 5 if edge == "fall" else 0
    return s + shift, h + shift


def write_run(folder, shape):
    rows = []
    for edge, clock, lead, trail in product(EDGES, GRID, GRID, GRID):
        s, h = written(shape, edge, clock, lead, trail)
        rows.append({"cell": CELL, "edge": edge, "clock_slew_ns": clock, "lead_slew_ns": lead, "trail_slew_ns": trail,
                     "s_inf_ps": written(shape, edge, clock, lead, lead)[0] - 40, "s_inf_bound_ps": ASYMPTOTE_BOUND,
                     "h_inf_ps": written(shape, edge, clock, trail, trail)[1] - 40, "h_inf_bound_ps": ASYMPTOTE_BOUND,
                     "s_knee_ps": s - KNEE_BOUND, "h_knee_ps": h - KNEE_BOUND, "knee_bound_ps": KNEE_BOUND,
                     "s_written_ps": s, "h_written_ps": h, "status": "met"})
    write_csv(folder / "constraints.csv", rows, CONSTRAINT_COLUMNS)


def fake_direct(shape, asked, unmet=()):
    """contour.direct that takes knees from the shape and records (tag, wanted) of every call."""
    def direct(context, wanted, guesses, tag="direct", known=None):
        asked.append((tag, set(wanted)))
        results = {}
        for point in wanted:
            edge, clock, lead, trail = point
            for figure, slew in (("setup", lead), ("hold", trail)):
                if (edge, figure, clock, slew) not in known:
                    guesses(edge, figure, clock, slew, slew)
            guesses(edge, "knee", clock, lead, trail)
            s, h = written(shape, edge, clock / NS, lead / NS, trail / NS)
            # Each asymptote comes from its equal-slew bench, as in contour.direct.
            s_inf = written(shape, edge, clock / NS, lead / NS, lead / NS)[0] - 40
            h_inf = written(shape, edge, clock / NS, trail / NS, trail / NS)[1] - 40
            results[point] = KneeResult(
                None, s_inf=s_inf * PS, h_inf=h_inf * PS, s_knee=(s - KNEE_BOUND) * PS, h_knee=(h - KNEE_BOUND) * PS,
                bounds={"setup": ASYMPTOTE_BOUND * PS, "hold": ASYMPTOTE_BOUND * PS, "knee": KNEE_BOUND * PS},
                notes=["the ray found no bracket"] if point in unmet else [])
        return results
    return direct


def first_pass_points():
    """Every knee the rule reads at the middles of the 3x3 grid and the grid itself lacks."""
    slews = [value * NS for value in GRID]
    middles = [(low + high) / 2 for low, high in zip(slews, slews[1:])]
    points = {(clock, lead, trail) for clock in middles for lead in slews for trail in slews}
    for clock, middle in product(slews, middles):
        points |= {(clock, middle, other) for other in slews + [middle]}
        points |= {(clock, other, middle) for other in slews + [middle]}
    return {(edge, *point) for edge in EDGES for point in points}


def run_study(tmp_path, monkeypatch, shape, passes, unmet=()):
    write_run(tmp_path, shape)
    asked, lines = [], []
    monkeypatch.setattr("blameshift.contour.direct", fake_direct(shape, asked, unmet))
    context = types.SimpleNamespace(settings={"check": {"limit_pct": 5.0, "limit_ps": 2.0}}, rule="largest_knee")
    return study(context, tmp_path, CELL, passes, lines.append), asked, lines


@pytest.mark.parametrize("axis", SHAPES)
def test_one_pass_adds_the_middles_of_the_bent_axis(tmp_path, monkeypatch, axis):
    shape, clocks, datas = SHAPES[axis]

    (found_clocks, found_datas, rows, unmet), asked, lines = run_study(tmp_path, monkeypatch, shape, 1)

    assert found_clocks == seconds(clocks)
    assert found_datas == seconds(datas)
    assert [tag for tag, _ in asked] == ["grid1"]
    assert asked[0][1] == first_pass_points()

    # Two middles, three other slews, two edges, each with two entries and four contour figures
    assert len(unmet) == 72
    assert all(f"at the {axis} middle" in line and line.endswith(", joins") for line in unmet)
    assert any(line.startswith(f"pass 1: rise D setup at the {axis} middle 0.255 ns") for line in unmet)
    assert {row["axis"] for row in rows if row["joins"]} == {axis}
    assert len(lines) == len(rows) + 1

    # Limits, and the straight axis missed only by the rounding of constraints.csv
    for row in rows:
        assert row["limit_ps"] == pytest.approx(max(1.0, 0.025 * abs(row["direct_ps"])), rel=1e-9)
        if row["axis"] != axis:
            assert abs(row["miss_ps"]) < 0.01


@pytest.mark.parametrize("axis", SHAPES)
def test_pass_that_adds_nothing_ends_the_study(tmp_path, monkeypatch, axis):
    shape, clocks, datas = SHAPES[axis]

    (found_clocks, found_datas, rows, unmet), asked, _ = run_study(tmp_path, monkeypatch, shape, 3)

    assert found_clocks == seconds(clocks)
    assert found_datas == seconds(datas)
    assert unmet == []
    assert [tag for tag, _ in asked] == ["grid1", "grid2"]
    on_grid = {(edge, *(value * NS for value in key)) for edge in EDGES for key in product(GRID, GRID, GRID)}
    assert not asked[0][1] & asked[1][1]
    assert not (asked[0][1] | asked[1][1]) & on_grid
    assert {row["pass"] for row in rows} == {1, 2}
    assert not any(row["joins"] for row in rows if row["pass"] == 2)


def test_unmet_knee_stops_the_study(tmp_path, monkeypatch):
    point = ("rise", (0.01 * NS + 0.5 * NS) / 2, 0.01 * NS, 0.5 * NS)

    with pytest.raises(GridError, match=re.escape("rise D knee at 0.255/0.01/0.5 ns: the ray found no bracket")):
        run_study(tmp_path, monkeypatch, bent_in_clock, 1, unmet={point})


@pytest.mark.parametrize("first, second", [(3.0, 5.0), (5.0, 3.0)])
def test_interval_reports_its_largest_miss_against_its_limit(first, second):
    rows = [{"axis": "data", "low_ns": 0.5, "high_ns": 1.0, "joins": True, "miss_ps": -first, "limit_ps": 2.0, "entry": "hold"},
            {"axis": "data", "low_ns": 0.5, "high_ns": 1.0, "joins": True, "miss_ps": second, "limit_ps": 4.0, "entry": "setup"},
            {"axis": "clock", "low_ns": 0.01, "high_ns": 0.5, "joins": False, "miss_ps": 9.0, "limit_ps": 10.0, "entry": "setup"}]

    found = grid.intervals(rows)

    assert [(axis, low, high) for axis, low, high, _ in found] == [("data", 0.5, 1.0)]
    assert found[0][3]["entry"] == ("hold" if first / 2.0 > second / 4.0 else "setup")


# The slow-edge rule: lines at the written setup of the setup edge's knee

def write_line_run(folder, shape):
    """write_run with the unequal rows as hold lines and the contours.csv rows the stand-ins come from."""
    write_run(folder, shape)
    rows = read_csv(folder / "constraints.csv")
    for row in rows:
        row["point"] = "knee" if row["lead_slew_ns"] == row["trail_slew_ns"] else "hold_line"
    write_csv(folder / "constraints.csv", rows, CONSTRAINT_COLUMNS)
    write_csv(folder / "contours.csv", [{"cell": CELL, "edge": edge, "ray": ray, "timestep_ps": 0.2}
                                        for edge in EDGES for ray in ("knee", "hold_line")], ["cell", "edge", "ray", "timestep_ps"])


def test_slow_edge_middles_trace_lines_at_the_knees_written_setup(tmp_path, monkeypatch):
    write_line_run(tmp_path, bent_in_clock)
    asked, specs = [], []
    monkeypatch.setattr("blameshift.contour.direct", fake_direct(bent_in_clock, asked))

    def trace_lines(context, wanted, tag, stand_ins=None, settle=True):
        specs.extend(wanted)
        found = []
        for spec in wanted:
            bench = spec.bench
            result = KneeResult(bench, point=spec.kind, line=spec.line)
            result.found = written(bent_in_clock, bench.edge, bench.clock_slew / NS, bench.lead_slew / NS,
                                   bench.trail_slew / NS)[1] * PS
            result.bounds["line"] = 0.5 * PS
            found.append(result)
        return found

    monkeypatch.setattr("blameshift.contour.trace_lines", trace_lines)
    context = types.SimpleNamespace(settings={"check": {"limit_pct": 5.0, "limit_ps": 2.0}}, rule="slow_edge")

    study(context, tmp_path, CELL, 1, [].append)

    # Only equal-slew knees are traced directly; every unequal point is a hold line.
    assert all(point[2] == point[3] for _, wanted in asked for point in wanted)
    assert specs and all(spec.kind == "hold_line" for spec in specs)
    for spec in specs:
        bench = spec.bench
        assert bench.lead_slew != bench.trail_slew
        knee = written(bent_in_clock, bench.edge, bench.clock_slew / NS, bench.lead_slew / NS, bench.lead_slew / NS)
        assert spec.line == pytest.approx(knee[0] * PS, rel=1e-9)
        assert spec.line_bound == pytest.approx(KNEE_BOUND * PS, rel=1e-9)
