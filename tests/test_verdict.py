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
