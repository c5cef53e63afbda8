import bisect
import csv
import math

import pytest

from blameshift import config, contour
from blameshift.context import Context
from blameshift.contour import NS, PS, Verdict, _shift
from blameshift.ray import FLOOR, Probe, Ray, RayError, inverse_interpolate

CELL = "sky130_fd_sc_hd__dfxtp_1"


def passed(excess):
    return Verdict(excess <= 0, excess)


def failed(excess=None):
    return Verdict(False, excess)


def ray_with(*probes, length=100 * PS, fail_known=True):
    ray = Ray("setup", length, fail_known=fail_known)
    for u, verdict in probes:
        ray.add(u * PS, verdict)
    return ray


# bisection on a synthetic excess curve

@pytest.mark.parametrize("fail_known", [True, False])
def test_zero_of_quadratic_excess(fail_known):
    u0, slope, curve = 123.456 * PS, 0.5, 0.5 / (1000 * PS)

    def excess(u):
        return slope * (u - u0) + curve * (u - u0) ** 2

    ray = Ray("setup", 400 * PS, fail_known=fail_known, per_round=3, bracket=1 * PS, max_rounds=14)
    while not ray.done:
        for u in ray.next_probes():
            ray.add(u, Verdict(excess(u) <= 0, excess(u)))
        ray.rounds += 1

    zero, term = ray.zero()
    low, high = ray.bracket
    assert ray.rounds < ray.max_rounds
    assert high - low <= 1 * PS
    assert abs(zero - 123.456 * PS) < 0.01 * PS
    assert FLOOR <= term <= 0.5 * PS
    assert not ray.nonmonotone


def test_pass_beyond_fail_is_nonmonotone():
    ray = ray_with((10, passed(-3 * PS)), (20, failed(2 * PS)), (30, passed(-1 * PS)))
    assert ray.nonmonotone
    assert ray.bracket == (10 * PS, 20 * PS)


def test_passes_below_fail_are_monotone():
    ray = ray_with((10, passed(-3 * PS)), (15, passed(-1 * PS)), (20, failed(2 * PS)))
    assert not ray.nonmonotone


def test_fail_side_that_never_switches_gives_midpoint():
    ray = ray_with((10, passed(-3 * PS)), (14, failed()))
    zero, term = ray.zero()
    assert zero == pytest.approx(12 * PS, rel=1e-12)
    assert term == pytest.approx(2 * PS, rel=1e-12)


def test_glitching_fail_side_gives_midpoint():
    ray = ray_with((10, passed(-3 * PS)), (14, Verdict(False, 1 * PS, glitch=True)))
    assert ray.zero() == (pytest.approx(12 * PS, rel=1e-12), pytest.approx(2 * PS, rel=1e-12))


def test_narrow_bracket_term_is_floored():
    ray = ray_with((10, passed(-1 * PS)), (10.02, failed()))
    assert ray.zero()[1] == FLOOR


def test_no_pass_gives_no_zero():
    ray = ray_with((10, failed(2 * PS)))
    assert ray.zero() == (None, math.inf)


def test_unknown_fail_end_gives_no_zero():
    ray = ray_with((10, passed(-2 * PS)), fail_known=False)
    assert ray.bracket == (10 * PS, None)
    assert ray.zero() == (None, math.inf)


# inverse interpolation

def test_inverse_interpolate_three_points():
    assert inverse_interpolate([(10, -1), (14, 1), (20, 2)]) == pytest.approx(32 / 3, rel=1e-12)


def test_inverse_interpolate_two_points():
    assert inverse_interpolate([(10, -1), (14, 3)]) == pytest.approx(11, rel=1e-12)


def test_inverse_interpolate_equal_excess_fails():
    with pytest.raises(RayError, match="same excess"):
        inverse_interpolate([(10, -1), (14, 1), (20, 1)])


# least and greatest, probes given in both orders

@pytest.mark.parametrize("order", [1, -1])
def test_first_fail_is_least(order):
    probes = [(30, failed(5 * PS)), (20, failed(2 * PS))][::order]
    ray = ray_with((10, passed(-3 * PS)), *probes)
    assert ray.first_fail() == 20 * PS


@pytest.mark.parametrize("order", [1, -1])
def test_last_pass_is_greatest_below_fail(order):
    probes = [(5, passed(-4 * PS)), (12, passed(-1 * PS)), (25, passed(-2 * PS))][::order]
    ray = ray_with(*probes, (20, failed(2 * PS)))
    assert ray.last_pass() == 12 * PS


@pytest.mark.parametrize("order", [1, -1])
def test_third_point_is_the_nearest_to_the_bracket(order):
    # The quadratic through (20, 2) puts the zero at 32/3, and through (2, -3) it would be 12.5.
    others = [(20, failed(2 * PS)), (2, passed(-3 * PS))][::order]
    ray = ray_with((10, passed(-1 * PS)), (14, failed(1 * PS)), *others)
    zero, term = ray.zero()
    assert zero == pytest.approx(32 / 3 * PS, rel=1e-9)
    assert term == pytest.approx(4 / 3 * PS, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_probes_to_zero(order):
    others = [(20, failed(2 * PS)), (2, passed(-3 * PS))][::order]
    ray = ray_with((10, passed(-1 * PS)), (14, failed(1 * PS)), *others)
    assert [probe.u / PS for probe in ray.nearest(3)] == pytest.approx([10, 14, 2])


# error bound against bound_limit_ps

@pytest.fixture
def knee_context(settings_path, cell_netlist):
    """A real context cut down to one slew pair. Each test replaces the stages that simulate."""
    context = Context(config.load(settings_path), CELL, None, cell_netlist)
    context.constraint_clock_slews = [0.5 * NS]
    context.constraint_data_slews = [0.5 * NS]
    return context


def characterize_with(monkeypatch, context, widths, shifts):
    """Runs contour.characterize with each ray bracketed `widths[kind]` wide and `shifts[kind]` as its time-step term."""
    def references(context, benches, step, tag):
        for bench in benches:
            bench.references.setdefault(step, 300 * PS)

    def advance(context, tracks, step, tag, report=None):
        for track in tracks:
            middle = track.ray.length / 2
            track.ray.add(middle, Verdict(True, -2 * PS))
            track.ray.add(middle + widths[track.kind], Verdict(False, 2 * PS))

    def rerun(context, tracks, step, zeros=None):
        return {id(track): shifts[track.kind] for track in tracks}

    monkeypatch.setattr(contour, "run_references", references)
    monkeypatch.setattr(contour, "advance", advance)
    monkeypatch.setattr(contour, "rerun", rerun)
    return contour.characterize(context)


def test_bound_just_past_limit_is_unmet(monkeypatch, knee_context):
    assert knee_context.bound_limit == pytest.approx(1 * PS)
    widths = {"setup": 0.8 * PS, "hold": 0.8 * PS, "knee": 0.1 * PS}
    shifts = {"setup": 0.61 * PS, "hold": 0.59 * PS, "knee": 0.0}
    results = characterize_with(monkeypatch, knee_context, widths, shifts)

    assert len(results) == 2
    for result in results.values():
        assert result.bounds["setup"] == pytest.approx(1.01 * PS)
        assert result.bounds["hold"] == pytest.approx(0.99 * PS)
        assert not result.met
        assert any(note.startswith("setup bound") for note in result.notes)
        assert not any(note.startswith("hold") for note in result.notes)


def test_bounds_within_limit_are_met(monkeypatch, knee_context):
    widths = {"setup": 0.2 * PS, "hold": 0.2 * PS, "knee": 0.2 * PS}
    shifts = {"setup": 0.1 * PS, "hold": 0.1 * PS, "knee": 0.1 * PS}
    results = characterize_with(monkeypatch, knee_context, widths, shifts)

    for result in results.values():
        assert result.notes == []
        assert result.met
        assert result.knee_bound == pytest.approx(0.4 * PS)


# zero-seeking steps on synthetic excess curves

def run_ray(excess, length=400 * PS, per_round=1, guess=None, fail_known=True, max_rounds=40):
    """Runs a ray to its end on excess(u), which gives None where Q never switches."""
    ray = Ray("setup", length, fail_known=fail_known, guess=guess, per_round=per_round, max_rounds=max_rounds)
    while not ray.done:
        for u in ray.next_probes():
            value = excess(u)
            ray.add(u, Verdict(value is not None and value <= 0, value))
        ray.rounds += 1
    return ray


def kept_and_honest(ray, u0):
    zero, term = ray.zero()
    low, high = ray.bracket
    assert ray.rounds < ray.max_rounds
    assert low <= u0 <= high
    assert high - low <= 1 * PS
    assert abs(zero - u0) <= term
    assert not ray.nonmonotone


@pytest.mark.parametrize("per_round", [1, 3])
@pytest.mark.parametrize("guess", [None, 180 * PS, 260 * PS])
def test_kink_at_the_zero(per_round, guess):
    u0 = 211.37 * PS

    def excess(u):
        return 0.4 * (u - u0) if u < u0 else 9.0 * (u - u0)
    kept_and_honest(run_ray(excess, per_round=per_round, guess=guess), u0)


@pytest.mark.parametrize("per_round", [1, 3])
@pytest.mark.parametrize("guess", [None, 150 * PS, 300 * PS])
def test_flat_stretch_before_the_zero(per_round, guess):
    u0 = 233.3 * PS

    def excess(u):
        if u > u0 + 6 * PS:
            return None
        return max(-30 * PS, 2.5 * (u - u0))
    ray = run_ray(excess, per_round=per_round, guess=guess)
    kept_and_honest(ray, u0)
    if per_round == 1:
        assert len(ray.probes) <= 16


@pytest.mark.parametrize("per_round", [1, 3])
def test_zero_in_the_last_interval(per_round):
    length = 400 * PS
    u0 = length - 0.3 * PS

    def excess(u):
        return 3.0 * (u - u0)
    kept_and_honest(run_ray(excess, length=length, per_round=per_round), u0)


@pytest.mark.parametrize("per_round", [1, 3])
def test_zero_in_the_first_interval(per_round):
    u0 = 0.4 * PS

    def excess(u):
        return None if u > u0 + 3 * PS else 3.0 * (u - u0)
    kept_and_honest(run_ray(excess, per_round=per_round), u0)


def test_guess_walk_doubles_toward_the_pass():
    ray = Ray("knee", 2000 * PS, fail_known=False, guess=1500 * PS, step=40 * PS)
    assert ray.next_probes() == [1500 * PS]
    ray.add(1500 * PS, failed())
    ray.rounds += 1
    assert ray.next_probes() == [pytest.approx(1460 * PS)]
    ray.add(1460 * PS, failed())
    assert ray.next_probes() == [pytest.approx(1380 * PS)]


def test_guess_walk_doubles_toward_the_fail():
    ray = Ray("knee", 2000 * PS, fail_known=False, guess=500 * PS, step=40 * PS)
    ray.add(500 * PS, passed(-30 * PS))
    assert ray.next_probes() == [pytest.approx(540 * PS)]
    ray.add(540 * PS, passed(-30 * PS))
    assert ray.next_probes() == [pytest.approx(620 * PS)]


def test_walk_reaches_the_unknown_end_itself():
    ray = Ray("knee", 100 * PS, fail_known=False, guess=60 * PS, step=40 * PS)
    ray.add(60 * PS, passed(-30 * PS))
    assert ray.next_probes() == [100 * PS]


def test_no_pass_walks_to_the_start_of_the_ray():
    ray = Ray("setup", 400 * PS, guess=30 * PS, step=40 * PS)
    ray.add(30 * PS, failed())
    assert ray.next_probes() == [0.0]


def test_probe_stays_inside_the_bracket():
    # The excess of the two ends puts the zero at 10.2; the probe keeps 1/16 of the bracket from each end.
    ray = ray_with((10, passed(-0.1 * PS)), (14, failed(1.9 * PS)), (30, failed(10 * PS)))
    ray.per_round = 1
    (u,) = ray.next_probes()
    assert 10 * PS < u < 14 * PS
    low, high = ray.bracket
    assert (low, high) == (10 * PS, 14 * PS)


def test_no_probe_a_round_is_refused():
    with pytest.raises(RayError, match="at least one probe"):
        Ray("setup", 100 * PS, per_round=0)


# guesses from the slew pairs already done

CLOCKS, DATAS = [1, 2, 3], [10, 20, 30]


def test_guess_at_the_first_pair_is_none():
    assert contour.guess({}, CLOCKS, DATAS, 1, 10, 10) is None


def test_guess_takes_the_first_clocks_shift():
    values = {(2, 10, 10): 100.0, (1, 10, 10): 50.0, (1, 20, 20): 80.0}
    assert contour.guess(values, CLOCKS, DATAS, 2, 20, 20) == pytest.approx(130.0)


@pytest.mark.parametrize("first, other", [(50.0, 70.0), (70.0, 50.0)])
def test_guess_for_unequal_slews_moves_with_the_hold_edge(first, other):
    values = {(1, 10, 30): 40.0, (1, 30, 30): first, (3, 30, 30): other}
    assert contour.guess(values, CLOCKS, DATAS, 3, 10, 30) == pytest.approx(40.0 + other - first)
    assert contour.guess(values, CLOCKS, DATAS, 1, 10, 30) == first


def test_guess_with_a_missing_neighbour_is_none():
    values = {(2, 10, 10): 100.0, (1, 20, 20): 80.0}
    assert contour.guess(values, CLOCKS, DATAS, 2, 20, 20) is None


# a step in the excess, as a glitch that touches the band edge makes

def step_excess(u0, below, above, slope=1.0):
    def excess(u):
        return min(below, below + slope * (u - u0)) if u < u0 else above + slope * (u - u0)
    return excess


@pytest.mark.parametrize("below, above", [(-2 * PS, 2 * PS), (-20 * PS, 30 * PS)])
def test_step_in_the_excess_ends_within_the_rounds(below, above):
    u0 = 211.37 * PS
    ray = run_ray(step_excess(u0, below, above), max_rounds=24)
    zero, term = ray.zero()
    low, high = ray.bracket
    assert ray.rounds < ray.max_rounds
    assert low <= u0 <= high
    assert term <= max(zero - low, high - zero, FLOOR)


def test_term_is_never_more_than_the_far_end_of_the_bracket():
    # The quadratic through (12, 40) lies outside the bracket, and its gap to the linear zero is large.
    ray = ray_with((10, passed(-1 * PS)), (10.1, failed(1 * PS)), (12, failed(40 * PS)))
    zero, term = ray.zero()
    assert zero == pytest.approx(10.05 * PS)
    assert term == pytest.approx(0.05 * PS)


@pytest.mark.xfail(strict=True, reason="listed miss: with a step in the excess the quadratic zero can land inside "
                                       "the bracket but off the true zero by more than |quadratic - linear|, so the "
                                       "bisection term understates the error")
def test_step_with_slope_gives_an_honest_term():
    u0 = 1900 * PS
    ray = run_ray(step_excess(u0, -0.5 * PS, 3 * PS, slope=3.0), length=4000 * PS, guess=u0 + 13.1 * PS,
                  max_rounds=24)
    zero, term = ray.zero()
    assert abs(zero - u0) <= term


# a hold asymptote whose excess is flat for most of the ray

def sampled_excess(rows):
    """Excess(u) by straight lines between the samples, None past the last one and next to a sample where Q never switched."""
    points = sorted((float(row["u_ps"]) * PS, float(row["excess_ps"]) * PS if row["excess_ps"] else None) for row in rows)
    places = [u for u, _ in points]

    def excess(u):
        index = bisect.bisect_left(places, u)
        if index == 0:
            return points[0][1]
        if index == len(points):
            return None
        (u_a, e_a), (u_b, e_b) = points[index - 1], points[index]
        if u == u_b:
            return e_b
        if e_a is None or e_b is None:
            return None
        return e_a + (e_b - e_a) * (u - u_a) / (u_b - u_a)
    return excess


def scan_zero(rows):
    """u of the scan's own zero, straight between its last pass and first fail."""
    scan = sorted((float(row["u_ps"]) * PS, row["passed"] == "True", row["excess_ps"]) for row in rows
                  if row["source"] == "scan")
    for (u_a, passed_a, e_a), (u_b, passed_b, e_b) in zip(scan, scan[1:]):
        if passed_a and not passed_b:
            e_a, e_b = float(e_a) * PS, float(e_b) * PS
            return u_a - e_a * (u_b - u_a) / (e_b - e_a)
    raise AssertionError("the scan has no pass-fail change")


def test_flat_hold_excess_closes_within_the_rounds(cases, settings_path):
    # Rising D at 0.25 ns clock and 10 ps data slews, searched from no guess: the excess stays near -38 ps
    # from h = 995 ps down to about 90 ps and then rises steeply through its zero near 26.85 ps.
    with open(cases / "search" / "hold_t7.csv", newline="") as file:
        rows = list(csv.DictReader(file))
    excess = sampled_excess(rows)
    constraint = config.load(settings_path)["constraint"]
    bench = contour.Bench(None, "rise", 0.25 * NS, 0.01 * NS, 0.01 * NS)
    ray = Ray("hold", contour.ray_length("hold", bench), fail_known=True, step=constraint["search_step_ps"] * PS,
              per_round=constraint["probes_per_round"], bracket=constraint["bracket_ps"] * PS,
              max_rounds=constraint["max_rounds"], term=constraint["bisection_term_ps"] * PS)
    while not ray.done:
        for u in ray.next_probes():
            value = excess(u)
            ray.add(u, Verdict(value is not None and value <= 0, value))
        ray.rounds += 1

    zero, term = ray.zero()
    low, high = ray.bracket
    assert ray.rounds < constraint["max_rounds"]
    assert high - low <= 1 * PS
    assert term <= 1 * PS
    assert abs(zero - scan_zero(rows)) <= 1 * PS


# time-step shift from half-step reruns

def probe(u_ps, excess_ps, passed=None):
    return Probe(u_ps * PS, excess_ps <= 0 if passed is None else passed, excess_ps * PS)


def half(excess_ps, passed=None):
    if excess_ps is None:
        return Verdict(bool(passed), None)
    return Verdict(excess_ps <= 0 if passed is None else passed, excess_ps * PS)


def test_shift_of_two_switching_reruns():
    # Full step: zero at 10.5 ps; half step: zero at 10.25 ps.
    shift = _shift([probe(10, -1), probe(11, 1)], [half(-0.5), half(1.5)])
    assert shift == pytest.approx(0.25 * PS, rel=1e-9)


def test_rerun_that_lost_its_excess_gives_no_shift_from_two():
    assert math.isinf(_shift([probe(10, -1), probe(11, 1)], [half(-0.5), half(None, passed=False)]))


def test_third_probe_on_the_other_side_gives_the_shift():
    # The nearest pass fails at the half step, the fail no longer switches, and the farther pass still passes.
    probes = [probe(10, -1), probe(11, 70), probe(8, -30)]
    halves = [half(2), half(None, passed=False), half(-20)]
    shift = _shift(probes, halves)
    full_zero = inverse_interpolate([(10 * PS, -1 * PS), (11 * PS, 70 * PS), (8 * PS, -30 * PS)])
    half_zero = inverse_interpolate([(10 * PS, 2 * PS), (8 * PS, -20 * PS)])
    assert math.isfinite(shift)
    assert shift == pytest.approx(abs(half_zero - inverse_interpolate([(10 * PS, -1 * PS), (8 * PS, -30 * PS)])), rel=1e-9)
    assert full_zero != half_zero


def test_third_probe_on_the_same_side_gives_no_shift():
    probes = [probe(10, -1), probe(11, 70), probe(8, -30)]
    assert math.isinf(_shift(probes, [half(-2), half(None, passed=False), half(-20)]))


def test_flipped_verdict_sets_a_floor_under_the_shift():
    # The pass at 10 ps fails at the half step, so the half-step zero lies beyond it, 0.5 ps from the
    # full-step zero at 10.5 ps; the quadratic through the reruns alone puts it 0.04 ps away.
    probes = [probe(9, -3), probe(10, -1), probe(11, 1)]
    halves = [half(-0.73), half(2.32), half(0.36)]
    quadratic = inverse_interpolate([(9 * PS, -0.73 * PS), (10 * PS, 2.32 * PS), (11 * PS, 0.36 * PS)])
    assert abs(quadratic - 10.5 * PS) < 0.1 * PS

    assert _shift(probes, halves) == pytest.approx(0.5 * PS, rel=1e-9)
