import pytest

from blameshift.contour import PS, verdict

VDD = 1.8
DEADLINE = 1000 * PS


def values(first=900 * PS, last=None, settle=950 * PS, worst=1.79, end=1.8):
    return {"tfirst": first, "tlast": first if last is None else last, "tsettle": settle,
            "vdead": worst, "vworst": worst, "vend": end}


def test_clean_capture_passes_with_negative_excess():
    found = verdict(values(), DEADLINE, VDD, rising=True)

    assert found.passed
    assert found.excess == pytest.approx(-50 * PS)


def test_band_entry_just_past_deadline_fails():
    found = verdict(values(settle=1000.01 * PS), DEADLINE, VDD, rising=True)

    assert not found.passed
    assert found.excess == pytest.approx(0.01 * PS)


def test_second_half_supply_crossing_is_a_glitch():
    found = verdict(values(last=1200 * PS), DEADLINE, VDD, rising=True)

    assert not found.passed
    assert found.glitch


def test_dip_out_of_band_after_deadline_fails():
    found = verdict(values(worst=0.9 * VDD - 0.001), DEADLINE, VDD, rising=True)

    assert not found.passed


def test_falling_capture_uses_low_band():
    low = verdict(values(worst=0.1 * VDD - 0.001, end=0.0), DEADLINE, VDD, rising=False)
    high = verdict(values(worst=0.1 * VDD + 0.001, end=0.0), DEADLINE, VDD, rising=False)

    assert low.passed
    assert not high.passed


def test_q_never_switching_fails_without_excess():
    found = verdict(values(first=None, settle=None), DEADLINE, VDD, rising=True)

    assert not found.passed
    assert found.excess is None


def test_peak_share_by_hand():
    from types import SimpleNamespace
    from blameshift.contour import Bench
    context = SimpleNamespace(vdd=VDD)

    # Equal 500 ps slews make 833.3 ps ramps; s + h = 416.7 ps leaves a pulse at half the swing
    equal = Bench(context, "rise", 10 * PS, 500 * PS, 500 * PS)
    # The 16.7 ps rise centred at -100 ps ends at -91.7 ps, when the 833.3 ps fall centred at
    # +200 ps (so begun at -216.7 ps) has gone 125 ps, 15% of the swing, so D peaks at 0.85
    mixed = Bench(context, "rise", 10 * PS, 10 * PS, 500 * PS)

    assert equal.peak(208.33 * PS, 208.33 * PS) == pytest.approx(0.5, abs=2e-3)
    assert equal.peak(500 * PS, 500 * PS) == pytest.approx(1.0)
    assert mixed.peak(100 * PS, 200 * PS) == pytest.approx(0.85, abs=2e-3)


def test_largest_time_step_shift_stands_in_either_order():
    from types import SimpleNamespace
    from blameshift.contour import stand_ins

    def track(kind, edge):
        return SimpleNamespace(kind=kind, bench=SimpleNamespace(edge=edge))
    small, large, other = track("setup", "rise"), track("setup", "rise"), track("setup", "fall")
    shifts = {id(small): 0.1 * PS, id(large): 0.4 * PS, id(other): 0.9 * PS}

    assert stand_ins([small, large, other], shifts)[("setup", "rise")] == pytest.approx(0.4 * PS)
    assert stand_ins([large, small, other], shifts)[("setup", "rise")] == pytest.approx(0.4 * PS)
    assert stand_ins([small, large, other], shifts)[("setup", "fall")] == pytest.approx(0.9 * PS)


def test_failing_probe_with_negative_excess_gives_midpoint():
    from blameshift.contour import Verdict
    from blameshift.ray import Ray

    # Q entered the band early, then sagged out and stayed out: the probe fails with excess -2 ps
    ray = Ray("setup", 100 * PS)
    ray.add(0.0, Verdict(True, -30 * PS))
    ray.add(10 * PS, Verdict(True, -5 * PS))
    ray.add(11 * PS, Verdict(False, -2 * PS))
    ray.add(12 * PS, Verdict(False, 3 * PS))

    zero, term = ray.zero()

    assert zero == pytest.approx(10.5 * PS)
    assert term == pytest.approx(0.5 * PS)


def test_abrupt_ray_reruns_its_bracket_ends():
    from blameshift.contour import Verdict
    from blameshift.ray import Ray

    # Q never switches past the boundary, so the first fail has no excess
    ray = Ray("pulse", 100 * PS)
    ray.add(0.0, Verdict(True, -90 * PS))
    ray.add(40 * PS, Verdict(True, -86 * PS))
    ray.add(40.4 * PS, Verdict(False))
    ray.add(60 * PS, Verdict(False))

    assert ray.abrupt
    assert sorted(probe.u for probe in ray.nearest()) == [40 * PS, 40.4 * PS]
    assert ray.zero()[0] == pytest.approx(40.2 * PS)


def test_switching_ray_reruns_nearest_two():
    from blameshift.contour import Verdict
    from blameshift.ray import Ray

    ray = Ray("setup", 100 * PS)
    for u, excess in ((0.0, -30), (9.0, -6), (10.0, -1), (10.5, 2), (12.0, 9)):
        ray.add(u * PS, Verdict(excess <= 0, excess * PS))

    assert not ray.abrupt
    assert sorted(round(probe.u / PS, 1) for probe in ray.nearest()) == [10.0, 10.5]
