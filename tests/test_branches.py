from types import SimpleNamespace

import pytest

from blameshift.contour import (BRANCHES, MEETS, NS, PS, Seeds, Verdict, branch_guess, branch_lines, ray_length,
                                ray_point)
from blameshift.ray import Ray
from blameshift.run import CONTOUR_COLUMNS, RunError, seeds, write_csv

from conftest import CELL

S_INF, H_INF, S_KNEE = 70 * PS, -36 * PS, 100.004 * PS
DISTANCE = S_KNEE - S_INF


def picoseconds(value):
    """pytest.approx of a time given in ps. Its own absolute tolerance of 1e-12 would pass a whole picosecond."""
    return pytest.approx(value * PS, rel=1e-9, abs=1e-9 * PS)


# branch lines

def test_branch_lines_by_hand():
    # The knee distance is 30.004 ps. Setup-branch lines lie 1.5, 2 and 4 of it above h_inf, and hold-branch
    # lines as far beyond s_inf.
    lines = branch_lines(S_INF, H_INF, S_KNEE)

    assert set(lines) == set(BRANCHES)
    assert {kind: line / PS for kind, line in lines.items()} == {
        "setup_branch_1": pytest.approx(9.01, abs=1e-9), "setup_branch_2": pytest.approx(24.01, abs=1e-9),
        "setup_branch_3": pytest.approx(84.02, abs=1e-9), "hold_branch_1": pytest.approx(115.01, abs=1e-9),
        "hold_branch_2": pytest.approx(130.01, abs=1e-9), "hold_branch_3": pytest.approx(190.02, abs=1e-9)}


@pytest.mark.parametrize("s_knee, expected", [(80.00245 * PS, 20.0), (80.00255 * PS, 20.01)])
def test_branch_line_rounds_to_a_hundredth_of_a_picosecond(s_knee, expected):
    # Twice 10.00245 ps is 20.0049 ps, just under the half hundredth, and twice 10.00255 ps just over it.
    line = branch_lines(S_INF, 0.0, s_knee)["setup_branch_2"]

    assert line / PS == pytest.approx(expected, abs=1e-9)


# branch guesses

@pytest.mark.parametrize("kind, corner, free, knee", [("setup_branch_1", H_INF, S_INF, S_KNEE),
                                                      ("hold_branch_2", S_INF, H_INF, H_INF + DISTANCE)])
@pytest.mark.parametrize("multiple, share", [(1.0, 1.0), (0.5, 1.0), (1.75, 0.5), (1.5, 2 / 3), (MEETS, 0.0),
                                             (MEETS + 0.5, 0.0)])
def test_branch_guess_runs_from_the_knee_to_the_asymptote(kind, corner, free, knee, multiple, share):
    guess = branch_guess(kind, S_INF, H_INF, S_KNEE, corner + multiple * DISTANCE)

    assert guess == pytest.approx(free + share * DISTANCE, abs=1e-6 * PS)
    if multiple <= 1:
        assert guess == pytest.approx(knee, abs=1e-6 * PS)


def test_branch_guess_without_a_knee_distance_is_the_asymptote():
    assert branch_guess("setup_branch_1", S_INF, H_INF, S_INF, H_INF + 10 * PS) == S_INF


# points and lengths along each ray

def bench(far=2 * NS, lead_ramp=0.8 * NS, trail_ramp=0.3 * NS):
    return SimpleNamespace(far=far, lead_ramp=lead_ramp, trail_ramp=trail_ramp)


@pytest.mark.parametrize("kind, origin, point", [
    ("setup", None, (1950, 2000)), ("hold", None, (2000, 1950)),
    ("setup_branch_1", 9.01 * PS, (1950, 9.01)), ("hold_branch_2", 130.01 * PS, (130.01, 1950)),
    ("knee", (S_INF, H_INF, 1930 * PS), (1950, 1844))])
def test_ray_point(kind, origin, point):
    s, h = ray_point(kind, bench(), 50 * PS, origin)

    assert (s / PS, h / PS) == pytest.approx(point, abs=1e-6)


@pytest.mark.parametrize("lead_ramp, trail_ramp", [(0.8 * NS, 0.3 * NS), (0.3 * NS, 0.8 * NS)])
@pytest.mark.parametrize("kind", ["hold", *BRANCHES])
def test_ray_length_of_the_other_rays_is_that_of_the_setup_ray(kind, lead_ramp, trail_ramp):
    stand_in = bench(lead_ramp=lead_ramp, trail_ramp=trail_ramp)

    assert ray_length("setup", stand_in) == picoseconds(4801)
    assert ray_length(kind, stand_in, 9.01 * PS) == ray_length("setup", stand_in)


def test_knee_ray_length_is_its_start():
    assert ray_length("knee", bench(), (S_INF, H_INF, 1930 * PS)) == 1930 * PS


# excess slope at the zero

def ray_with(*probes, fail_known=True):
    ray = Ray("setup_branch_1", 100 * PS, fail_known=fail_known)
    for u, passed, excess, *glitch in probes:
        ray.add(u * PS, Verdict(passed, None if excess is None else excess * PS, bool(glitch)))
    return ray


@pytest.mark.parametrize("order", [1, -1])
def test_slope_is_the_secant_of_the_bracket_ends(order):
    # The outer probes alone would give 9 ps over 15 ps.
    probes = [(5, True, -3.0), (10, True, -0.5), (14, False, 1.5), (20, False, 6.0)][::order]

    assert ray_with(*probes).slope() == pytest.approx(0.5)


@pytest.mark.parametrize("probes", [
    [(10, True, -0.5), (14, False, None)],
    [(10, True, -0.5), (14, False, 1.5, "glitch")],
    [(10, True, -0.5), (14, False, -0.1)]])
def test_abrupt_ray_has_no_slope(probes):
    assert ray_with(*probes).slope() is None


@pytest.mark.parametrize("probes, fail_known", [([(10, True, -0.5)], False), ([(10, False, 1.5)], True)])
def test_ray_without_a_bracket_has_no_slope(probes, fail_known):
    assert ray_with(*probes, fail_known=fail_known).slope() is None


# seeds read back from contours.csv

POINT = {"cell": CELL, "clock_slew_ns": "0.5", "lead_slew_ns": "0.5", "trail_slew_ns": "0.5"}
ZEROS = {"setup": (70.0, 2000.0), "hold": (2000.0, -36.0), "knee": (100.0, -6.0), "setup_branch_1": (81.5, 9.01),
         "setup_branch_2": (75.25, 24.01), "hold_branch_1": (115.01, -29.5), "hold_branch_2": (130.01, -33.75)}
LINES = {"setup_branch_1": 9.01, "setup_branch_2": 24.01, "hold_branch_1": 115.01, "hold_branch_2": 130.01}


def contour_rows():
    rows = []
    for edge, offset in (("rise", 0.0), ("fall", 3.0)):
        for ray, (s, h) in ZEROS.items():
            line = LINES[ray] + offset if ray in LINES else ""
            rows.append(dict(POINT, edge=edge, ray=ray, line_ps=line, zero_s_ps=s + offset, zero_h_ps=h + offset))
    rows.append(dict(POINT, cell="sky130_fd_sc_hd__dfxtp_2", edge="rise", ray="setup", zero_s_ps=50.0,
                     zero_h_ps=2000.0))
    return rows


def row_of(rows, edge, ray):
    return next(row for row in rows if row["cell"] == CELL and row["edge"] == edge and row["ray"] == ray)


def written(tmp_path, rows):
    write_csv(tmp_path / "contours.csv", rows, CONTOUR_COLUMNS)
    return tmp_path


def test_seeds_read_back_in_seconds(tmp_path):
    found = seeds(written(tmp_path, contour_rows()), CELL)

    assert isinstance(found, Seeds)
    assert set(found.points) == {(edge, ray) for edge in ("rise", "fall") for ray in ZEROS}
    for edge, offset in (("rise", 0.0), ("fall", 3.0)):
        for ray, (s, h) in ZEROS.items():
            assert found.points[edge, ray] == (picoseconds(s + offset), picoseconds(h + offset))
        for ray, line in LINES.items():
            assert found.lines[edge, ray] == picoseconds(line + offset)
    assert len(found.lines) == 8


def test_branch_without_a_zero_keeps_its_line(tmp_path):
    rows = contour_rows()
    row_of(rows, "rise", "hold_branch_1").update(zero_s_ps="", zero_h_ps="")

    found = seeds(written(tmp_path, rows), CELL)

    assert ("rise", "hold_branch_1") not in found.points
    assert found.lines["rise", "hold_branch_1"] == picoseconds(115.01)


def test_branch_without_a_line_fails(tmp_path):
    rows = contour_rows()
    row_of(rows, "fall", "hold_branch_2")["line_ps"] = ""

    with pytest.raises(RunError, match="branch ray hold_branch_2 of .* has no line"):
        seeds(written(tmp_path, rows), CELL)


def test_contour_without_branch_rays_fails(tmp_path):
    rows = [row for row in contour_rows() if row["ray"] not in BRANCHES]

    with pytest.raises(RunError, match="no whole contour"):
        seeds(written(tmp_path, rows), CELL)


def test_other_cell_alone_has_no_seeds(tmp_path):
    with pytest.raises(RunError, match="no whole contour of sky130_fd_sc_hd__dfxtp_1"):
        seeds(written(tmp_path, contour_rows()[-1:]), CELL)


def test_missing_contours_fail(tmp_path):
    with pytest.raises(RunError, match="missing"):
        seeds(tmp_path, CELL)


@pytest.mark.parametrize("key", ["line_ps", "zero_s_ps"])
def test_garbled_number_fails(tmp_path, key):
    rows = contour_rows()
    row_of(rows, "rise", "setup_branch_1")[key] = "81.5ps"

    with pytest.raises(RunError):
        seeds(written(tmp_path, rows), CELL)
