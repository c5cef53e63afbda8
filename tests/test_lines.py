"""Rays on fixed lines (the rule's hold and setup lines and the pessimism rays) on synthetic pass regions."""

import math
import types

import pytest

from blameshift import config, contour, study
from blameshift.context import Context
from blameshift.contour import NS, PS, LineSpec, Verdict, trace_lines

from conftest import CELL

FAR = 2 * NS


@pytest.fixture
def context(settings_path, cell_netlist):
    """A real context whose simulating stages the tests replace."""
    return Context(config.load(settings_path), CELL, None, cell_netlist)


def bench(edge="rise"):
    return types.SimpleNamespace(far=FAR, edge=edge, lead_ramp=10 * PS, trail_ramp=10 * PS, name=f"{edge}/synthetic")


def on_region(monkeypatch, excess, shifts=None):
    """Replaces the simulating stages: excess(s, h) in ps decides every probe, and rerun gives shifts[kind]."""
    def verdict(s, h):
        value = excess(s / PS, h / PS)
        return Verdict(value is not None and value <= 0, None if value is None else value * PS)

    def references(context, benches, step, tag):
        pass

    def advance(context, tracks, step, tag, report=None):
        while not all(track.ray.done for track in tracks):
            for track in tracks:
                if track.ray.done:
                    continue
                for u in track.ray.next_probes():
                    track.ray.add(u, verdict(*track.point(u)))
                track.ray.rounds += 1

    def pairs(context, triples, step, tag):
        return {number: verdict(s, h) for number, (_, s, h) in enumerate(triples)}

    def rerun(context, tracks, step, zeros=None):
        return {id(track): (shifts or {}).get(track.kind, 0.0) for track in tracks}

    monkeypatch.setattr(contour, "run_references", references)
    monkeypatch.setattr(contour, "advance", advance)
    monkeypatch.setattr(contour, "pair_instances", pairs)
    monkeypatch.setattr(study, "pair_instances", pairs)
    monkeypatch.setattr(contour, "rerun", rerun)


# The propagated term: |dh/ds| times the fixed value's bound

@pytest.mark.parametrize("slope", [1.0, 3.0])
def test_hold_line_carries_the_setup_bound_through_the_slope(monkeypatch, context, slope):
    # The contour h = 200 - slope (s - 100) ps, passing above it
    on_region(monkeypatch, lambda s, h: 200 - slope * (s - 100) - h)

    result, = trace_lines(context, [LineSpec(bench(), "hold_line", 100 * PS, 0.3 * PS, guess=150 * PS)], "test",
                          {("hold_line", "rise"): 0.1 * PS})

    assert result.found == pytest.approx(200 * PS, abs=0.01 * PS)
    assert result.slope == pytest.approx(slope, rel=1e-3)
    assert result.terms["line"]["propagated"] == pytest.approx(0.3 * slope * PS, rel=1e-3)
    assert result.bounds["line"] == pytest.approx(result.terms["line"]["bisection"] + 0.1 * PS + 0.3 * slope * PS,
                                                  rel=1e-9)
    assert result.written == pytest.approx((100 * PS, result.found + result.bounds["line"]), rel=1e-12)


@pytest.mark.parametrize("slope", [1.0, 3.0])
def test_setup_line_carries_the_hold_bound_through_the_slope(monkeypatch, context, slope):
    # The contour s = 120 - slope (h - 10) ps, passing to its right
    on_region(monkeypatch, lambda s, h: 120 - slope * (h - 10) - s)

    result, = trace_lines(context, [LineSpec(bench(), "setup_line", 10 * PS, 0.3 * PS, guess=150 * PS)], "test",
                          {("setup_line", "rise"): 0.1 * PS})

    assert result.found == pytest.approx(120 * PS, abs=0.01 * PS)
    assert result.terms["line"]["propagated"] == pytest.approx(0.3 * slope * PS, rel=1e-3)
    assert result.written == pytest.approx((result.found + result.bounds["line"], 10 * PS), rel=1e-12)


def test_line_bound_just_past_the_limit_is_unmet(monkeypatch, context):
    # Slope 3 and a setup bound of 0.3 ps put 0.9 ps on top of the 0.05 ps bisection floor; a 0.06 ps
    # time-step term makes 1.01 ps, just past the 1 ps limit, and 0.04 ps keeps it at 0.99 ps.
    on_region(monkeypatch, lambda s, h: 200 - 3 * (s - 100) - h)
    specs = [LineSpec(bench(edge), "hold_line", 100 * PS, 0.3 * PS, guess=150 * PS) for edge in ("rise", "fall")]

    over, under = trace_lines(context, specs, "test", {("hold_line", "rise"): 0.06 * PS, ("hold_line", "fall"): 0.04 * PS})

    assert over.terms["line"]["bisection"] == pytest.approx(0.05 * PS)
    assert over.bounds["line"] == pytest.approx(1.01 * PS, rel=1e-3) and not over.met
    assert under.bounds["line"] == pytest.approx(0.99 * PS, rel=1e-3) and under.met


def test_measured_line_runs_at_its_half_step_line(monkeypatch, context):
    on_region(monkeypatch, lambda s, h: 200 - (s - 100) - h, shifts={"hold_line": 0.2 * PS})
    seen = []
    real = contour.rerun

    def rerun(context, tracks, step, zeros=None):
        seen.extend(track.origin for track in tracks)
        return real(context, tracks, step, zeros)

    monkeypatch.setattr(contour, "rerun", rerun)
    specs = [LineSpec(bench(), "hold_line", 100 * PS, 0.3 * PS, guess=150 * PS, measure=True, half_line=100.4 * PS),
             LineSpec(bench(), "hold_line", 110 * PS, 0.3 * PS, guess=150 * PS)]

    measured, other = trace_lines(context, specs, "test", {("hold_line", "rise"): 0.05 * PS})

    assert seen == [pytest.approx(100.4 * PS)]
    assert measured.terms["line"]["timestep"] == pytest.approx(0.2 * PS) and measured.terms["line"]["timestep_measured"]
    # The unmeasured line takes the largest measured of its kind, which is above the stand-in.
    assert other.terms["line"]["timestep"] == pytest.approx(0.2 * PS) and not other.terms["line"]["timestep_measured"]


def test_measured_line_without_a_half_step_line_is_unmet(monkeypatch, context):
    on_region(monkeypatch, lambda s, h: 200 - (s - 100) - h)

    result, = trace_lines(context, [LineSpec(bench(), "hold_line", 100 * PS, 0.3 * PS, guess=150 * PS, measure=True)],
                          "test")

    assert math.isinf(result.bounds["line"]) and not result.met
    assert any("no value at half the step" in note for note in result.notes)


def test_line_without_a_stand_in_has_no_bound(monkeypatch, context):
    on_region(monkeypatch, lambda s, h: 200 - (s - 100) - h)

    result, = trace_lines(context, [LineSpec(bench(), "hold_line", 100 * PS, 0.3 * PS, guess=150 * PS)], "test")

    assert math.isinf(result.terms["line"]["timestep"]) and not result.met


def test_slope_probe_that_never_switches_leaves_the_line_unmet(monkeypatch, context):
    # Q never switches 2 ps inward of the line, so there is no slope to carry the bound through.
    on_region(monkeypatch, lambda s, h: None if s < 99.5 else 200 - (s - 100) - h)

    result, = trace_lines(context, [LineSpec(bench(), "hold_line", 100 * PS, 0.3 * PS, guess=150 * PS)], "test",
                          {("hold_line", "rise"): 0.1 * PS})

    assert math.isinf(result.slope) and not result.met


# Pessimism of a written pair

BOUND = 0.05 + 0.1  # bisection floor and the stand-in time-step term, ps


def diagonal(limit):
    """A pass region s + h >= limit ps, whose crossings at a fixed h or s are exactly known."""
    return lambda s, h: limit - (s + h)


@pytest.mark.parametrize("margin", [BOUND + 0.01, 0.5 * BOUND, 40.0])
def test_pessimism_of_a_passing_pair(monkeypatch, context, margin):
    # The written pair (100, 50) lies margin ps inside the region, so both figures are the margin.
    on_region(monkeypatch, diagonal(150 - margin))
    stand_ins = {(kind, "rise"): 0.1 * PS for kind in ("setup_pessimism", "hold_pessimism")}

    item, = study.pessimism(context, [(bench(), 100 * PS, 50 * PS)], "test", stand_ins)

    assert item.passed
    assert item.setup == pytest.approx(margin * PS, abs=0.01 * PS)
    assert item.hold == pytest.approx(margin * PS, abs=0.01 * PS)
    assert item.setup_bound == pytest.approx(BOUND * PS, rel=1e-6)


@pytest.mark.parametrize("margin", [-0.01, -30.0])
def test_pair_that_fails_is_failing_not_zero(monkeypatch, context, margin):
    on_region(monkeypatch, diagonal(150 - margin))

    item, = study.pessimism(context, [(bench(), 100 * PS, 50 * PS)], "test", {})

    assert not item.passed
    assert item.setup is None and item.hold is None
    assert "fails" in item.note


def test_pessimism_in_both_orders_of_the_pairs(monkeypatch, context):
    on_region(monkeypatch, diagonal(140))
    stand_ins = {(kind, "rise"): 0.1 * PS for kind in ("setup_pessimism", "hold_pessimism")}

    first = study.pessimism(context, [(bench(), 100 * PS, 50 * PS), (bench(), 120 * PS, 60 * PS)], "test", stand_ins)
    second = study.pessimism(context, [(bench(), 120 * PS, 60 * PS), (bench(), 100 * PS, 50 * PS)], "test", stand_ins)

    assert [item.setup / PS for item in first] == pytest.approx([10, 40], abs=0.01)
    assert [item.setup / PS for item in second] == pytest.approx([40, 10], abs=0.01)


def test_second_simulation_pulls_each_figure_in(monkeypatch, context):
    on_region(monkeypatch, diagonal(130))
    stand_ins = {(kind, "rise"): 0.1 * PS for kind in ("setup_pessimism", "hold_pessimism")}
    pairs = [(bench(), 100 * PS, 50 * PS)]
    figures = study.pessimism(context, pairs, "test", stand_ins)

    second = study.second_simulation(context, pairs, figures, "test")

    assert second == {(0, "setup", "less"): "pass", (0, "setup", "plus"): "fail",
                      (0, "hold", "less"): "pass", (0, "hold", "plus"): "fail"}


# The table-entry check pulls a line point in along its free axis only

@pytest.mark.parametrize("point, expected", [("knee", (98, -42)), ("", (98, -42)), ("hold_line", (100, -42)),
                                             ("setup_line", (98, -40))])
def test_point_pulled_in_moves_only_what_it_found(point, expected):
    from blameshift.pairs import pulled_in
    row = {"s_written_ps": "100", "h_written_ps": "-40", "point": point}

    assert pulled_in(row, 2 * PS) == pytest.approx((expected[0] * PS, expected[1] * PS))


def test_point_of_an_unknown_kind_fails():
    from blameshift.pairs import PairError, pulled_in

    with pytest.raises(PairError, match="point 'branch' is not knee, hold_line or setup_line"):
        pulled_in({"s_written_ps": "100", "h_written_ps": "-40", "point": "branch"}, 2 * PS)


def test_rays_on_one_bench_keep_their_own_probe_keys(context):
    from blameshift.contour import Track, probe_key
    from blameshift.ray import Ray
    first, second, branch = (Track(bench(), "hold_pessimism", Ray("hold_pessimism", 1 * NS), 100 * PS),
                             Track(bench(), "hold_pessimism", Ray("hold_pessimism", 1 * NS), 120 * PS),
                             Track(bench(), "hold_branch_1", Ray("hold_branch_1", 1 * NS), 100 * PS))

    keys = {probe_key(context, track, 50 * PS, "t") for track in (first, second, branch)}

    assert len(keys) == 3
    # A branch ray's key is the one it had before lines carried their own, so the cache still serves it.
    assert probe_key(context, branch, 50 * PS, "t") == f"{CELL}/hold_branch_1/t/rise/synthetic/r0/u50.000000"
