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


NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def tables(value, outputs=("Q",)):
    slews, loads = [0.01e-9, 0.5e-9], [1e-15, 10e-15]
    values = {(slew, load): {output: {name: value(slew, load) for name in NAMES} for output in outputs}
              for slew in slews for load in loads}
    return DelayTables(slews, loads, values, outputs[0])


def test_midpoint_just_inside_half_bound_is_kept():
    grid = tables(lambda slew, load: 300e-12 + 0.1 * slew + 1000 * load)
    middle = (0.255e-9, 5.5e-15)
    linear = 300e-12 + 0.1 * middle[0] + 1000 * middle[1]

    # The limit is 2.5% of the simulated value, so a miss d joins the index once d > 0.025 * (331 + d),
    # that is past 8.487 ps
    inside = {"Q": {name: linear + 8.48e-12 for name in NAMES}}
    outside = {"Q": {name: linear + 8.50e-12 for name in NAMES}}

    assert misses_at(grid, middle, inside, SETTINGS) == []
    assert len(misses_at(grid, middle, outside, SETTINGS)) == 4


def test_small_value_uses_the_picosecond_bound():
    grid = tables(lambda slew, load: 20e-12)
    middle = (0.255e-9, 5.5e-15)

    assert misses_at(grid, middle, {"Q": {name: 20.9e-12 for name in NAMES}}, SETTINGS) == []
    assert len(misses_at(grid, middle, {"Q": {name: 21.1e-12 for name in NAMES}}, SETTINGS)) == 4


@pytest.mark.parametrize("missed", ["Q", "Q_N"])
def test_a_miss_of_either_output_joins_the_shared_grid(missed):
    grid = tables(lambda slew, load: 20e-12, ("Q", "Q_N"))
    middle = (0.255e-9, 5.5e-15)
    simulated = {output: {name: 21.1e-12 if output == missed else 20.0e-12 for name in NAMES} for output in ("Q", "Q_N")}

    found = misses_at(grid, middle, simulated, SETTINGS)

    assert [name for name, _, _ in found] == ([f"Q_N {name}" for name in NAMES] if missed == "Q_N" else list(NAMES))


# A second, inverted output: which clock edge each of its transitions is read after

@pytest.fixture
def sg_context(tmp_path):
    from blameshift.config import load
    from blameshift.context import Context
    from conftest import ROOT, TESTS
    settings = load(ROOT / "configs" / "sg13g2_typ.toml")
    return Context(settings, "sg13g2_dfrbp_1", None, TESTS / "fixtures" / "sg13g2_dfrbp_1.spice")


def measures(made):
    return {line.split()[2][:-1]: line for line in made.measures}


def test_inverted_output_falls_after_the_edge_where_q_rises(sg_context):
    from blameshift.arcs import delay_instance
    plain = delay_instance(sg_context, "q", 0, 20e-12, 5e-15)
    inverted = delay_instance(sg_context, "qn", 0, 20e-12, 5e-15, "Q_N", True)

    q, qn = measures(plain), measures(inverted)
    first_edge = q["tr50"].split("td=")[1]
    # Q rises after the first edge (capturing a 1); Q_N falls after that same edge and rises after the second.
    assert qn["tf50"].split("td=")[1] == first_edge
    assert qn["tr50"].split("td=")[1] == q["tf50"].split("td=")[1]
    assert "v(q_n0)" in qn["tf50"] and "v(q0)" in q["tr50"]
    assert inverted.edges == (plain.edges[1], plain.edges[0])
    assert "cq0 q_n0 0" in inverted.body and "cq0 q0 0" in plain.body


def test_cell_line_ties_the_reset_high_and_gives_q_n_its_own_node(sg_context):
    line = sg_context.cell_line(3)

    assert line == "x3 q3 q_n3 clk3 d3 vdd vdd 0 sg13g2_dfrbp_1"
