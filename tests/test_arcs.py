import pytest

from blameshift.arcs import DelayTables, misses_at, wider

SETTINGS = {"refine_pct": 2.5, "refine_ps": 1.0}


def test_wider_pulse_wins_in_either_order():
    one, zero = (166e-12, 0.05e-12, ""), (233e-12, 0.05e-12, "")

    assert wider([one, zero]) == zero
    assert wider([zero, one]) == zero


def test_unmet_pulse_stays_unmet():
    met, unmet = (300e-12, 0.05e-12, ""), (float("nan"), float("inf"), "pulse ray found no pass-fail bracket")

    assert wider([met, unmet]) == unmet
    assert wider([unmet, met]) == unmet


def tables(value):
    slews, loads = [0.01e-9, 0.5e-9], [1e-15, 10e-15]
    values = {(slew, load): {name: value(slew, load) for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
              for slew in slews for load in loads}
    return DelayTables(slews, loads, values)


def test_midpoint_just_inside_half_bound_is_kept():
    grid = tables(lambda slew, load: 300e-12 + 0.1 * slew + 1000 * load)
    middle = (0.255e-9, 5.5e-15)
    linear = 300e-12 + 0.1 * middle[0] + 1000 * middle[1]

    # The limit is 2.5% of the simulated value, so a miss d joins the index once d > 0.025 * (331 + d),
    # that is past 8.487 ps
    inside = {name: linear + 8.48e-12 for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    outside = {name: linear + 8.50e-12 for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}

    assert misses_at(grid, middle, inside, SETTINGS) == []
    assert len(misses_at(grid, middle, outside, SETTINGS)) == 4


def test_small_value_uses_the_picosecond_bound():
    grid = tables(lambda slew, load: 20e-12)
    middle = (0.255e-9, 5.5e-15)

    assert misses_at(grid, middle, {name: 20.9e-12 for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}, SETTINGS) == []
    assert len(misses_at(grid, middle, {name: 21.1e-12 for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}, SETTINGS)) == 4
