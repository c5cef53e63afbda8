import pytest

from blameshift import kits
from blameshift.candidate import Knob
from blameshift.contour import BRANCHES, PS
from blameshift.sensitivity import (KNOBS, SensitivityError, changes, knee_move, knob_candidate,
                                    knob_candidates, knob_zero, measured_moves, next_places, quantities, ray_moves,
                                    response)

NFET, SPECIAL, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__special_nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"
EDGES = ("rise", "fall")


def picoseconds(value):
    """pytest.approx of a time given in ps. Its own absolute tolerance of 1e-12 would pass a whole picosecond."""
    return pytest.approx(value * PS, rel=1e-9, abs=1e-9 * PS)


# knee move

def test_knee_move_with_both_asymptotes_moving():
    # With the tangent (1, -3), dE/dh = -0.5 * 1 / 4 = -0.125. The asymptotes move 4 ps and 1 ps,
    # so ds = (2 + 0.125 * 3) / 0.5 = 4.75 ps and dh = 4.75 - 3 = 1.75 ps.
    ds, dh = knee_move(2 * PS, 0.5, (1.0, -3.0), 4 * PS, 1 * PS)

    assert ds == picoseconds(4.75)
    assert dh == picoseconds(1.75)


def test_knee_move_with_the_asymptotes_swapped():
    ds, dh = knee_move(2 * PS, 0.5, (1.0, -3.0), 1 * PS, 4 * PS)

    assert ds == picoseconds(3.25)
    assert dh == picoseconds(6.25)


@pytest.mark.parametrize("tangent", [(1.0, -3.0), (3.0, -1.0)])
def test_knee_move_without_asymptote_move(tangent):
    ds, dh = knee_move(-1.5 * PS, 0.25, tangent, 0.0, 0.0)

    assert ds == picoseconds(-6)
    assert dh == picoseconds(-6)


@pytest.mark.parametrize("along, across", [(1.0, -3.0), (3.0, -1.0)])
def test_knee_slides_along_the_contour_when_only_s_inf_moves(along, across):
    ds, dh = knee_move(0.0, 0.5, (along, across), 4 * PS, 0.0)

    assert ds > 0 > dh
    assert ds / dh == pytest.approx(along / across)
    assert ds - dh == picoseconds(4)


@pytest.mark.parametrize("slope, tangent", [
    (0.5, (-1.0, -3.0)), (0.5, (0.0, -3.0)), (0.5, (1.0, 3.0)), (0.5, (1.0, 0.0)), (-0.5, (1.0, -3.0)),
    (0.0, (1.0, -3.0))])
def test_knee_move_of_the_wrong_sense_fails(slope, tangent):
    with pytest.raises(SensitivityError, match="do not describe"):
        knee_move(1 * PS, slope, tangent, 0.0, 0.0)


# response at the zeros

# (excess slope, knob excess less base excess in ps) of each ray of the rise edge, and the same
# with the other sign for the fall edge. The branch points give the knee a tangent of (20, -60) ps.
SLOPES = {"setup": (0.5, 2.0), "hold": (0.25, 0.25), "knee": (0.5, 2.0), "setup_branch_1": (0.8, 0.4),
          "setup_branch_2": (1.6, 0.4), "hold_branch_1": (0.4, -0.2), "hold_branch_2": (2.5, 1.0)}
ZEROS = {"setup_branch_1": ("80", "20"), "hold_branch_1": ("100", "-40")}


def ray_rows(overrides=None):
    rays = {}
    for edge in EDGES:
        for ray, (slope, _) in SLOPES.items():
            s, h = ZEROS.get(ray, ("0", "0"))
            rays[edge, ray] = {"edge": edge, "ray": ray, "excess_slope": f"{slope:g}", "zero_s_ps": s, "zero_h_ps": h}
    for (edge, ray), values in (overrides or {}).items():
        rays[edge, ray].update(values)
    return rays


def excesses():
    base = {(edge, ray): (30.0 if ray == "knee" else -4.0) * PS for edge in EDGES for ray in SLOPES}
    knob = {(edge, ray): base[edge, ray] + (1 if edge == "rise" else -1) * change * PS
            for edge in EDGES for ray, (_, change) in SLOPES.items()}
    return base, knob


def one_probe(rays):
    base, knob = excesses()
    return ray_moves(rays, base, {key: [(0.0, excess)] for key, excess in knob.items()})


def test_one_probe_moves_each_zero_by_the_excess_change_over_the_slope():
    base, knob = excesses()
    moves = ray_moves(ray_rows(), base, {key: [(0.0, excess)] for key, excess in knob.items()})

    expected = {"setup": 4.0, "hold": 1.0, "knee": 4.0, "setup_branch_1": 0.5, "setup_branch_2": 0.25,
                "hold_branch_1": -0.5, "hold_branch_2": 0.4}
    for edge, sign in (("rise", 1), ("fall", -1)):
        for ray, move in expected.items():
            assert moves[edge, ray] == picoseconds(sign * move), (edge, ray)


# The knob's excess is 2 - 2x - 0.5x^2 ps at x ps toward passing, on a ray of slope 2. One probe
# puts its zero at 1 ps, a second reads -0.5 ps there and its secant gives 0.8 ps, and a third
# there reads 0.08 ps, so the inverse quadratic through the three gives 0.82874 ps (the true zero
# is 0.82843 ps).
def bending(x):
    return (2 - 2 * x - 0.5 * x * x) * PS


def test_two_probes_take_the_secant():
    rays = {("rise", "setup"): {"excess_slope": "2"}}
    places = next_places(rays, {("rise", "setup"): [(0.0, bending(0))]})
    assert places["rise", "setup"] == picoseconds(1.0)

    moves = ray_moves(rays, {("rise", "setup"): 0.0}, {("rise", "setup"): [(0.0, bending(0)), (1.0 * PS, bending(1))]})

    assert moves["rise", "setup"] == picoseconds(0.8)


def test_three_probes_take_the_inverse_quadratic():
    samples = [(0.0, bending(0)), (1.0 * PS, bending(1)), (0.8 * PS, bending(0.8))]
    assert knob_zero(samples, 2.0) == picoseconds(0.8287356322)


def test_next_probe_goes_only_where_the_zero_is_not_settled():
    rays = {("rise", "setup"): {"excess_slope": "2"}, ("rise", "hold"): {"excess_slope": "2"}}
    samples = {("rise", "setup"): [(0.0, bending(0)), (1.0 * PS, bending(1))],
               ("rise", "hold"): [(0.0, 0.019 * PS)]}   # 0.0095 ps off, inside the 0.01 ps
    places = next_places(rays, samples)
    assert list(places) == [("rise", "setup")]
    assert places["rise", "setup"] == picoseconds(0.8)
    samples["rise", "hold"] = [(0.0, 0.021 * PS)]        # 0.0105 ps off
    assert ("rise", "hold") in next_places(rays, samples)


def test_probes_of_equal_excess_fail():
    with pytest.raises(SensitivityError, match="same excess"):
        knob_zero([(0.0, 1.0 * PS), (1.0 * PS, 1.0 * PS)], 2.0)


def test_secant_takes_the_baseline_zero_off():
    rays = {("fall", "hold"): {"excess_slope": "4"}}
    moves = ray_moves(rays, {("fall", "hold"): 0.4 * PS}, {("fall", "hold"): [(0.0, 2 * PS), (0.5 * PS, 0.0)]})
    assert moves["fall", "hold"] == picoseconds(0.5 - 0.1)


def test_knee_takes_the_asymptote_moves_and_the_branch_tangent():
    moves = {(edge, ray): sign * move * PS for edge, sign in (("rise", 1), ("fall", -1))
             for ray, move in (("setup", 4.0), ("hold", 1.0), ("knee", 4.0))}

    found = response(ray_rows(), moves)

    # As in test_knee_move_with_both_asymptotes_moving, and all three moves flip sign on the fall edge.
    assert found["rise", "s_inf"] == picoseconds(4.0) and found["rise", "h_inf"] == picoseconds(1.0)
    assert found["rise", "s_knee"] == picoseconds(4.75)
    assert found["rise", "h_knee"] == picoseconds(1.75)
    assert found["fall", "s_knee"] == picoseconds(-4.75)
    assert found["fall", "h_knee"] == picoseconds(-1.75)
    assert len(found) == 2 * 4


def test_branch_points_the_wrong_way_round_fail():
    rays = ray_rows({("fall", "setup_branch_1"): {"zero_s_ps": "100", "zero_h_ps": "-40"},
                     ("fall", "hold_branch_1"): {"zero_s_ps": "80", "zero_h_ps": "20"}})
    with pytest.raises(SensitivityError, match="do not describe"):
        response(rays, one_probe(rays))


@pytest.mark.parametrize("ray", ["hold", "knee", "hold_branch_2"])
@pytest.mark.parametrize("slope", ["", "0.5ps", "nan", "inf", None])
def test_empty_or_garbled_excess_slope_fails(ray, slope):
    rays = ray_rows()
    if slope is None:
        del rays["fall", ray]["excess_slope"]
    else:
        rays["fall", ray]["excess_slope"] = slope
    with pytest.raises(SensitivityError, match="excess_slope"):
        one_probe(rays)


@pytest.mark.parametrize("slope", ["0", "-0.5"])
def test_setup_slope_of_the_wrong_sense_fails(slope):
    with pytest.raises(SensitivityError, match="must grow"):
        one_probe(ray_rows({("rise", "setup"): {"excess_slope": slope}}))


# monitor quantities

def monitor_row(model, w_um, l_um, vt_lin_v, factor, dibl):
    return {"model": model, "w_um": w_um, "l_um": l_um, "vt_lin_v": vt_lin_v, "current_factor_us": factor,
            "dibl_mv_per_v": dibl}


# The 0.42/0.15 um NFET row is the one read: 4/0.3 um is wider but longer, 0.36/0.15 um narrower.
MONITOR_ROWS = [monitor_row(NFET, "4", "0.3", "0.400000", "900.000", "9.000"),
                monitor_row(NFET, "0.42", "0.15", "0.452500", "120.000", "31.500"),
                monitor_row(NFET, "0.36", "0.15", "0.470000", "100.000", "35.000"),
                monitor_row(NFET, "0.42", "0.16", "0.460000", "110.000", "30.000"),
                monitor_row(PFET, "0.42", "0.15", "-0.600000", "40.000", "20.000")]


@pytest.mark.parametrize("order", [1, -1])
def test_quantities_at_the_shortest_and_widest_row(order):
    values = quantities(MONITOR_ROWS[::order])

    assert values == {f"{NFET}:threshold": pytest.approx(452.5), f"{NFET}:current_factor": 120.0,
                      f"{NFET}:dibl": 31.5, f"{PFET}:threshold": pytest.approx(-600.0),
                      f"{PFET}:current_factor": 40.0, f"{PFET}:dibl": 20.0}


def test_changes_in_their_units():
    base = {f"{NFET}:threshold": 452.5, f"{NFET}:current_factor": 120.0, f"{NFET}:dibl": 31.5}
    other = {f"{NFET}:threshold": 450.5, f"{NFET}:current_factor": 126.0, f"{NFET}:dibl": 33.0}

    assert changes(base, other) == {f"{NFET}:threshold": pytest.approx(-2.0),
                                    f"{NFET}:current_factor": pytest.approx(5.0), f"{NFET}:dibl": pytest.approx(1.5)}
    assert changes(other, base)[f"{NFET}:current_factor"] == pytest.approx(-100 / 21)


def test_quantity_in_the_baseline_only_fails():
    base = {f"{NFET}:threshold": 452.5, f"{PFET}:threshold": -600.0}
    with pytest.raises(SensitivityError, match=f"{PFET}:threshold is read in one model set only"):
        changes(base, {f"{NFET}:threshold": 450.5})


def test_quantity_in_the_other_set_only_fails():
    other = {f"{NFET}:threshold": 450.5, f"{PFET}:threshold": -600.0}
    with pytest.raises(SensitivityError, match="one model set only"):
        changes({f"{NFET}:threshold": 452.5}, other)


# measured moves between two traced contours

CELL_NAME = "sky130_fd_sc_hd__dfxtp_1"


def constraint_row(edge, shift=0.0, bound=0.25):
    return {"cell": CELL_NAME, "edge": edge, "s_inf_ps": f"{70 + shift:g}", "s_inf_bound_ps": f"{bound:g}",
            "h_inf_ps": f"{-36 - 0.5 * shift:g}", "h_inf_bound_ps": f"{2 * bound:g}",
            "s_knee_ps": f"{100 + 1.5 * shift:g}", "h_knee_ps": f"{-2.4 + 0.25 * shift:g}",
            "knee_bound_ps": f"{4 * bound:g}"}


def branch_rays(shift=0.0, bound=0.25):
    # Each branch keeps its line, so only its free coordinate moves.
    return {(edge, ray): {"zero_s_ps": f"{80 + shift:g}" if ray.startswith("setup") else "115",
                          "zero_h_ps": "9" if ray.startswith("setup") else f"{-30 - 2 * shift:g}",
                          "bound_ps": f"{bound:g}"}
            for edge in EDGES for ray in BRANCHES}


def test_measured_moves_and_bound_sums():
    base_rows = [constraint_row("rise"), constraint_row("fall")]
    knob_rows = [constraint_row("fall", shift=-2.0, bound=0.1), constraint_row("rise", shift=2.0, bound=0.1)]

    found = measured_moves(base_rows, knob_rows, branch_rays(), branch_rays(shift=2.0, bound=0.1))

    for edge, sign in (("rise", 1), ("fall", -1)):
        for figure, move, bound in (("s_inf", 2.0, 0.35), ("h_inf", -1.0, 0.7), ("s_knee", 3.0, 1.4),
                                    ("h_knee", 0.5, 1.4)):
            assert found[edge, figure] == (picoseconds(sign * move), picoseconds(bound)), (edge, figure)
        for ray in BRANCHES:
            move = 2.0 if ray.startswith("setup") else -4.0
            assert found[edge, ray] == (picoseconds(move), picoseconds(0.35)), (edge, ray)


def test_measured_moves_with_an_empty_figure_fail():
    knob_rows = [constraint_row("rise", shift=2.0), constraint_row("fall", shift=2.0)]
    knob_rows[1]["h_knee_ps"] = ""
    with pytest.raises(SensitivityError, match="check run: h_knee_ps"):
        measured_moves([constraint_row("rise"), constraint_row("fall")], knob_rows, branch_rays(), branch_rays())


def test_measured_moves_without_an_edge_fail():
    with pytest.raises(SensitivityError):
        measured_moves([constraint_row("rise"), constraint_row("fall")], [constraint_row("rise", shift=2.0)],
                       branch_rays(), branch_rays())


def test_measured_moves_take_the_named_cell():
    other = [dict(constraint_row(edge, shift=50.0), cell="other_cell") for edge in ("rise", "fall")]
    base_rows = other + [constraint_row("rise"), constraint_row("fall")]
    knob_rows = [constraint_row("rise", shift=2.0, bound=0.1), constraint_row("fall", shift=2.0, bound=0.1)] + other

    found = measured_moves(base_rows, knob_rows, branch_rays(), branch_rays(), CELL_NAME)

    assert found["rise", "s_inf"][0] == picoseconds(2.0)
    with pytest.raises(SensitivityError, match="2 constraint rows"):
        measured_moves(base_rows, knob_rows, branch_rays(), branch_rays())


# knob candidates

# 2 mV of threshold, 1% of current and 2 mV/V of DIBL, each up and down
SIZES = {"threshold": ("gate_shift", 0.002), "current_factor": ("drive_scale", 0.01), "dibl": ("coupling", 0.002)}


def test_knob_candidates_of_sky130hd(tmp_path):
    kit = kits.kit("sky130hd")
    candidates = knob_candidates(kit, tmp_path / "knobs")

    models = [NFET, SPECIAL, PFET]
    assert [device.model for device in kit.monitors] == models
    assert [quantity for quantity, _, _ in KNOBS] == list(SIZES)
    assert sorted(candidates) == sorted((f"{model}:{quantity}", sign) for model in models for quantity in SIZES
                                        for sign in ("up", "down"))
    for model in models:
        for quantity, (kind, size) in SIZES.items():
            for sign, factor in (("up", 1), ("down", -1)):
                candidate = candidates[f"{model}:{quantity}", sign]
                assert candidate.kit == "sky130hd"
                assert candidate.knobs == (Knob(kind, (model,), factor * size),)
                assert candidate.path == (tmp_path / "knobs" / f"{model}__{quantity}_{sign}.toml").resolve()
    assert len(list((tmp_path / "knobs").iterdir())) == 18


def test_check_knob_takes_its_own_size(tmp_path):
    kit = kits.kit("sky130hd")
    plain = knob_candidate(kit, tmp_path, NFET, "threshold")
    check = knob_candidate(kit, tmp_path, NFET, "threshold", 0.010, "_check")

    assert plain.knobs == (Knob("gate_shift", (NFET,), 0.002),)
    assert check.knobs == (Knob("gate_shift", (NFET,), 0.010),)
    assert check.path.name == f"{NFET}__threshold_check.toml"
    assert check.name != plain.name
