# Points files of a full run, and a sample run checked against them, on the made-up run in tests/cases/points

import shutil

import pytest

from blameshift import points
from blameshift.checks import grid_figures
from blameshift.contour import NS, PS
from blameshift.folders import read_csv, write_csv
from blameshift.points import PointsError

CELL = "sky130_fd_sc_hd__dfxtp_1"


@pytest.fixture
def here(cases, monkeypatch):
    # The full run's manifest names its guard file from this folder, as a real run names it from the checkout.
    folder = cases / "points"
    monkeypatch.chdir(folder)
    return folder


@pytest.fixture
def sample(here, tmp_path):
    folder = tmp_path / "sample"
    shutil.copytree(here / "sample", folder)
    return folder


def load(path):
    rows = read_csv(path)
    return rows, list(rows[0])


def edit(path, match, column, value):
    """Sets column of the one row of a CSV that matches, and returns that row as it was."""
    rows, columns = load(path)
    hits = [row for row in rows if all(row[key] == wanted for key, wanted in match.items())]
    assert len(hits) == 1
    before = dict(hits[0])
    hits[0][column] = value
    write_csv(path, rows, columns)
    return before


def check(here, sample):
    return points.compare(here / "full.points.csv", here / "full.lib", sample, CELL)


def full_ray(here, edge, slews, ray):
    found = [item for item in points.read(here / "full.points.csv", CELL)
             if item["kind"] == "ray" and (item["edge"], item["ray"]) == (edge, ray)
             and tuple(item[column] for column in points.SLEWS) == slews]
    assert len(found) == 1
    return found[0]


def test_sample_within_its_bounds_passes(here, sample, capsys):
    assert check(here, sample) == (30, [])
    assert points.main(["compare", "--points", str(here / "full.points.csv"), "--lib", str(here / "full.lib"),
                        "--run", str(sample), "--cell", CELL]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == f"sample against full, {CELL}: 30 passed, 0 failed"


@pytest.mark.parametrize("sign, share, passes", [(1, 0.99, True), (1, 1.01, False), (-1, 0.99, True), (-1, 1.01, False)])
def test_ray_against_bound_sum(here, sample, sign, share, passes):
    full = full_ray(here, "fall", (0.01, 0.5, 0.5), "hold")
    match = {"edge": "fall", "clock_slew_ns": "0.01", "lead_slew_ns": "0.5", "trail_slew_ns": "0.5", "ray": "hold"}
    bound = float(edit(sample / "contours.csv", match, "bound_ps", "0.5")["bound_ps"])
    assert bound != 0.5
    edit(sample / "contours.csv", match, "zero_h_ps", f"{full['zero_h_ps'] + sign * share * (0.5 + full['bound_ps']):.9g}")
    _, failed = check(here, sample)
    assert [(row["kind"], row["ray"]) for row in failed] == ([] if passes else [("ray", "hold")])


def test_ray_missing_either_side_fails(here, sample):
    rows, columns = load(sample / "contours.csv")
    extra = dict(rows[0], ray="hold_branch_1", line_ps="150")
    dropped = [row for row in rows if (row["edge"], row["lead_slew_ns"], row["ray"]) == ("fall", "0.5", "hold")]
    assert len(dropped) == 1
    write_csv(sample / "contours.csv", [row for row in rows if row is not dropped[0]] + [extra], columns)
    passed, failed = check(here, sample)
    assert passed == 29
    assert sorted((row["edge"], row["ray"], row["note"]) for row in failed) == [
        ("fall", "hold", "the sample has no such ray"), ("rise", "hold_branch_1", "the full run has no such ray")]


@pytest.mark.parametrize("share, passes", [(0.99, True), (1.01, False)])
def test_bounded_arc_against_bound_sum(here, sample, share, passes):
    full = [item for item in points.read(here / "full.points.csv", CELL)
            if item["kind"] == "arc" and item["table"] == "min_pulse_width_low" and item["index_1"] == 0.01][0]
    match = {"table": "min_pulse_width_low", "index_1": "0.01"}
    bound = float(edit(sample / "arcs.csv", match, "bound", "0.0012")["bound"])
    assert bound != 0.0012
    edit(sample / "arcs.csv", match, "value", f"{full['value'] + share * (0.0012 + full['bound']):.9g}")
    _, failed = check(here, sample)
    assert [(row["kind"], row["table"]) for row in failed] == ([] if passes else [("arc", "min_pulse_width_low")])


@pytest.mark.parametrize("factor, passes", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_delay_against_one_percent(here, sample, factor, passes):
    full = 0.4694  # cell_fall of Q at 0.01 ns and 0.01 pF in full.lib
    edit(sample / "arcs.csv", {"table": "cell_fall", "index_1": "0.01", "index_2": "0.01"}, "value", f"{full * factor:.9g}")
    _, failed = check(here, sample)
    assert [(row["kind"], row["table"]) for row in failed] == ([] if passes else [("table", "cell_fall")])


def test_garbled_check_rows_fail(here, sample):
    check(here, sample)
    rows = read_csv(sample / "sample_check.csv")
    expected = {tuple(row[column] for column in points.CHECK_KEY) for row in rows}
    rows[0]["sample"] = "999"
    del rows[1]
    passed, failed = points.judge(rows, expected)
    assert (passed, len(failed)) == (28, 2)


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace(",step_ps,", ",", 1), "no column step_ps"),
    (lambda text: text.replace("129.993", "129.99x", 1), "line 4: zero_s_ps of a ray row is '129.99x', not a number"),
    (lambda text: text.replace("\nray,", "\nrays,", 1), "line 2: kind is 'rays'"),
    (lambda text: "", "is empty"),
    (None, "is missing"),
])
def test_garbled_points_file_fails(here, sample, tmp_path, capsys, garble, message):
    path = tmp_path / "garbled.points.csv"
    if garble:
        path.write_text(garble((here / "full.points.csv").read_text()))
    with pytest.raises(PointsError, match=message):
        points.read(path, CELL)
    assert points.main(["compare", "--points", str(path), "--lib", str(here / "full.lib"),
                        "--run", str(sample), "--cell", CELL]) == 1
    assert "could not run" in capsys.readouterr().out


def test_write_then_read(here, tmp_path):
    path = points.write(here / "full", CELL, here / "full.lib", tmp_path / "out.points.csv")
    assert path.read_text() == (here / "full.points.csv").read_text()
    found = points.read(path, CELL)
    assert [sum(item["kind"] == kind for item in found) for kind in points.KINDS] == [32, 4, 16]

    knee = full_ray(here, "fall", (0.5, 0.5, 0.5), "knee")
    assert (knee["zero_s_ps"], knee["bound_ps"], knee["step_ps"], knee["timestep_measured"]) == (208.193, 0.3765, 2.5, False)
    # guard.json holds 1.04 ps for the falling-D setup at 0.5/0.5 ns, which is setup_rising fall_constraint.
    entry = [item for item in found if item["kind"] == "entry" and item["timing_type"] == "setup_rising"
             and item["table"] == "fall_constraint" and item["index_1"] == item["index_2"] == 0.5]
    assert [item["guard_ps"] for item in entry] == [1.04]


@pytest.mark.parametrize("file, column", [("contours.csv", "step_ps"), ("arcs.csv", "step_ps"), ("arcs.csv", None)])
def test_write_fails_without_a_file_or_column(here, tmp_path, file, column):
    run = tmp_path / "full"
    shutil.copytree(here / "full", run)
    if column:
        rows, columns = load(run / file)
        write_csv(run / file, rows, [name for name in columns if name != column])
    else:
        (run / file).unlink()
    with pytest.raises(PointsError, match=f"{file} (has no column {column}|is missing)"):
        points.write(run, CELL, here / "full.lib", tmp_path / "out.points.csv")


def test_constraint_and_contour_rows_give_the_run_back(here):
    found = points.read(here / "full.points.csv", CELL)
    rows = points.constraint_rows(found, CELL)
    run = read_csv(here / "full" / "constraints.csv")
    for edge in ("rise", "fall"):
        ours, theirs = grid_figures(rows, CELL, edge), grid_figures(run, CELL, edge)
        for figure, values in theirs.items():
            assert ours[figure] == pytest.approx(values, abs=0.001 * PS)

    # At unequal slews the asymptotes come from the setup edge's setup ray and the hold edge's hold ray.
    row = [row for row in rows if (row["edge"], row["lead_slew_ns"], row["trail_slew_ns"]) == ("rise", "0.01", "0.5")
           and row["clock_slew_ns"] == "0.01"][0]
    setup, hold = full_ray(here, "rise", (0.01, 0.01, 0.01), "setup"), full_ray(here, "rise", (0.01, 0.5, 0.5), "hold")
    assert (float(row["s_inf_ps"]), float(row["h_inf_ps"])) == (setup["zero_s_ps"], hold["zero_h_ps"])
    knee = full_ray(here, "rise", (0.01, 0.01, 0.5), "knee")
    assert float(row["s_written_ps"]) == pytest.approx(knee["zero_s_ps"] + knee["bound_ps"])

    contours = {(row["edge"], row["ray"], row["clock_slew_ns"], row["lead_slew_ns"], row["trail_slew_ns"]): row["timestep_ps"]
                for row in points.contour_rows(found, CELL)}
    assert contours == {(row["edge"], row["ray"], row["clock_slew_ns"], row["lead_slew_ns"], row["trail_slew_ns"]):
                        row["timestep_ps"] for row in read_csv(here / "full" / "contours.csv")}


@pytest.mark.parametrize("point, written", [("hold_line", (150.0, 20.5)), ("setup_line", (150.5, 20.0))])
def test_line_point_writes_its_free_axis(point, written):
    def ray(kind, lead, trail, s, h, line=None):
        return {"kind": "ray", "cell": CELL, "edge": "rise", "clock_slew_ns": 0.01, "lead_slew_ns": lead,
                "trail_slew_ns": trail, "ray": kind, "line_ps": line, "zero_s_ps": s, "zero_h_ps": h, "bound_ps": 0.5,
                "timestep_ps": 0.03, "timestep_measured": True, "step_ps": 5.0, "status": "met"}

    found = [ray("setup", 0.01, 0.01, 110.0, 1990.0), ray("hold", 0.5, 0.5, 1990.0, -8.0),
             ray(point, 0.01, 0.5, 150.0, 20.0, 150.0 if point == "hold_line" else 20.0)]
    row = points.constraint_rows(found, CELL)[0]
    assert (row["point"], row["s_inf_ps"], row["h_inf_ps"]) == (point, "110", "-8")
    assert (float(row["s_written_ps"]), float(row["h_written_ps"])) == written


def test_steps_keys_meet_a_config(here):
    found = points.steps(here / "full.points.csv", CELL)
    assert found[points.ray_key("fall", 1e-11 / NS, 0.5, 0.5, "knee")] == 2.5 * PS
    assert found[points.ray_key("rise", 0.5, 0.5, 0.5, "setup")] == 5 * PS
    assert found[points.arc_key("min_pulse_width_high", "CLK", "CLK", 0.5)] == 5 * PS


# Recovery and removal entries of a reset pin against the Liberty file and the run's values

@pytest.fixture
def reset_points(tmp_path):
    """(points items, Liberty path) of tests/cases/run_reset, every recovery entry carrying a 1.5 ps guard."""
    from conftest import guarded_reset_run
    folder, lib, guard_path = guarded_reset_run(tmp_path, [[1.5, 1.5], [1.5, 1.5]])
    rows = [{"kind": "arc", **row, "step_ps": "2.5"} for row in read_csv(folder / "arcs.csv") if row["table"] in points.RESET_TABLES]
    rows += points._entries(lib, "sg13g2_dfrbp_1", None)
    rows += points._reset_entries(lib, "sg13g2_dfrbp_1", "RESET_B", str(guard_path))
    items = [points._parsed({column: points._text(row.get(column, "")) for column in points.COLUMNS}, "test") for row in rows]
    return items, lib


def test_reset_entries_that_are_their_values_and_guards_pass(reset_points):
    items, lib = reset_points

    assert sum(item["kind"] == "entry" and item["timing_type"] in points.RESET_TABLES for item in items) == 8
    points._same_entries(items, "points.csv", lib, "sg13g2_dfrbp_1")


def test_reset_entry_changed_in_the_library_fails(reset_points):
    items, lib = reset_points
    # Recovery at 18.6/18.6 ps is 0.317 ns and its 1.5 ps guard; 10 ps less in the Liberty file
    lib.write_text(lib.read_text().replace('values ("0.3185, ', 'values ("0.3085, ', 1))

    with pytest.raises(PointsError, match="differ at recovery_rising rise_constraint 0.0186/0.0186 ns"):
        points._same_entries(items, "points.csv", lib, "sg13g2_dfrbp_1")


@pytest.mark.parametrize("guard_ps", [0.0, 3.0])
def test_reset_entry_that_is_not_its_value_and_guard_fails(reset_points, guard_ps):
    items, lib = reset_points
    entry = next(item for item in items if item["kind"] == "entry" and item["timing_type"] == "recovery_rising")
    entry["guard_ps"] = guard_ps

    with pytest.raises(PointsError, match="not its arc's 0.317 ns plus its"):
        points._same_entries(items, "points.csv", lib, "sg13g2_dfrbp_1")
