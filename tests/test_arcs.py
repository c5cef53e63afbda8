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


# A bisected arc over its bound is traced again at half its step

@pytest.fixture
def step_context(settings_path, cell_netlist):
    from blameshift import config
    from blameshift.context import Context
    return Context(config.load(settings_path), "sky130_fd_sc_hd__dfxtp_1", None, cell_netlist)


def abrupt_arc(monkeypatch, keeps):
    """Rays whose bracket is 0.2 ps wide with no excess (a removal), whose ends keep their verdicts at half
    a step of keeps(step in ps) and flip otherwise; returns the traced steps."""
    import types

    from blameshift import arcs, contour
    from blameshift.contour import Verdict

    traced = []

    def advance(context, tracks, step, tag, report=None):
        for track in tracks:
            track.step = track.step or step
            traced.append(round(track.step / 1e-12, 3))
            track.ray.add(100e-12, Verdict(True))
            track.ray.add(100.2e-12, Verdict(False))

    def rerun(context, tracks, step, zeros=None):
        return {id(track): 0.2e-12 if keeps(round(2 * step / 1e-12, 3)) else float("inf") for track in tracks}

    monkeypatch.setattr(contour, "advance", advance)
    monkeypatch.setattr(contour, "rerun", rerun)
    bench = types.SimpleNamespace(far=2e-9, edge="rise", name="removal/synthetic")
    return traced, bench


@pytest.mark.parametrize("keeps, step, met", [({5.0: False, 2.5: True}.get, 2.5, True),
                                              ({5.0: False, 2.5: False, 1.25: True}.get, 1.25, True),
                                              (lambda step: False, 1.25, False)])
def test_arc_whose_bracket_end_flips_is_halved(monkeypatch, step_context, keeps, step, met):
    from blameshift import contour
    from blameshift.arcs import PulseTrack, settle_values

    traced, bench = abrupt_arc(monkeypatch, keeps)
    track = PulseTrack(bench, "removal", step_context.ray("removal", 4e-9, True, None))
    contour.advance(step_context, [track], step_context.step, "reset")

    (value, bound, note, final), = settle_values(step_context, [track], "removal")

    assert final == pytest.approx(step * 1e-12)
    assert traced[-1] == step and traced[0] == 5.0
    assert (note == "") is met
    if met:
        # bisection term half the 0.2 ps bracket, time-step term the bracket
        assert bound == pytest.approx(0.3e-12)
        assert value == pytest.approx(2e-9 - 100.1e-12 + 0.3e-12)
