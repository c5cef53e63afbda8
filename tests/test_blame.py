import json

import pytest

from blameshift.blame import (DIFF_COLUMNS, BlameError, _of_kind, attribute, change_of, command, diff,
                              explained_by_shares, judge, moved_quantity, sensitivity, write)
from blameshift.cache import hash_file
from blameshift.run import read_csv, write_csv

CELL = "sky130_fd_sc_hd__dfxtp_1"
NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"
THRESHOLD, FACTOR, DIBL = f"{NFET}:threshold", f"{NFET}:current_factor", f"{NFET}:dibl"
SETTINGS = {"kit": "sky130hd", "corner": "tt", "sim": {"max_step_ps": 5.0}, "constraint": {"pushout": 0.1}}
POINT = {"cell": CELL, "edge": "rise", "clock_slew_ns": "0.1", "lead_slew_ns": "0.2", "trail_slew_ns": "0.2"}
CONSTRAINT_COLUMNS = list(POINT) + ["s_inf_ps", "s_inf_bound_ps", "h_inf_ps", "h_inf_bound_ps", "s_knee_ps",
                                    "h_knee_ps", "knee_bound_ps", "status"]
CONTOUR_COLUMNS = list(POINT) + ["ray", "line_ps", "zero_s_ps", "zero_h_ps", "bound_ps"]
MONITOR_COLUMNS = ["model", "w_um", "l_um", "vt_lin_v", "dibl_mv_per_v", "current_factor_us"]

# J of the 2 by 2 case worked by hand: the threshold knob moves the threshold 10 mV and DIBL 2 mV/V
# and the point 5 ps, the DIBL knob -1 mV, 8 mV/V and -3 ps. So 10 j_t + 2 j_d = 5 and -j_t + 8 j_d = -3.
MATRIX = [[10.0, 2.0], [-1.0, 8.0]]
MOVES = [5.0, -3.0]
J_THRESHOLD, J_DIBL = 46 / 82, -25 / 82


def constraint(**values):
    row = dict(POINT, s_inf_ps=70, s_inf_bound_ps=0.5, h_inf_ps=-36, h_inf_bound_ps=0.5, s_knee_ps=100,
               h_knee_ps=-2.4, knee_bound_ps=0.5, status="met")
    row.update(values)
    return row


def rays(setup_line=20.0, setup_s=80.0):
    return [dict(POINT, ray="setup_branch_1", line_ps=setup_line, zero_s_ps=setup_s, bound_ps=0.5),
            dict(POINT, ray="hold_branch_1", line_ps=150.0, zero_h_ps=-30.0, bound_ps=0.5),
            dict(POINT, ray="knee", zero_s_ps=104.0, zero_h_ps=-2.4, bound_ps=0.5)]


def monitors(threshold_v="0.600000", dibl="20.000", factor="300.000"):
    """Only the 0.42/0.15 um row of the NFET is the one a diff reads."""
    return [{"model": NFET, "w_um": 4, "l_um": 0.3, "vt_lin_v": "0.500000", "dibl_mv_per_v": "9.000",
             "current_factor_us": "100.000"},
            {"model": NFET, "w_um": 0.36, "l_um": 0.15, "vt_lin_v": "0.700000", "dibl_mv_per_v": "40.000",
             "current_factor_us": "50.000"},
            {"model": NFET, "w_um": 0.42, "l_um": 0.15, "vt_lin_v": threshold_v, "dibl_mv_per_v": dibl,
             "current_factor_us": factor},
            {"model": PFET, "w_um": 0.42, "l_um": 0.15, "vt_lin_v": "0.400000", "dibl_mv_per_v": "30.000",
             "current_factor_us": "90.000"}]


def knobs(matrix=MATRIX, quantities=(THRESHOLD, DIBL)):
    return [{"knob": knob, "quantity": quantity, "change": matrix[k][q]}
            for k, knob in enumerate(quantities) for q, quantity in enumerate(quantities)]


def response(moves=MOVES, quantities=(THRESHOLD, DIBL), figure="s_knee"):
    return [dict(POINT, figure=figure, knob=knob, move_ps=move) for knob, move in zip(quantities, moves)]


@pytest.fixture
def make_run(tmp_path):
    model = tmp_path / "models" / "nfet.pm3.spice"
    model.parent.mkdir()
    model.write_text(".model nfet nmos level=54\n")

    def make(name, rows=None, contours=None, monitor=None, knob_rows=None, response_rows=None, **manifest):
        folder = tmp_path / name
        folder.mkdir()
        entry = {"name": name, "kit": "sky130hd", "corner": "tt", "settings": SETTINGS, "candidate": None,
                 "model_files": {str(model): hash_file(model)}, "cells": [{"cell": CELL}]}
        entry.update(manifest)
        (folder / "manifest.json").write_text(json.dumps(entry))
        write_csv(folder / "constraints.csv", rows or [constraint()], CONSTRAINT_COLUMNS)
        write_csv(folder / "contours.csv", rays() if contours is None else contours, CONTOUR_COLUMNS)
        write_csv(folder / "monitors.csv", monitor or monitors(), MONITOR_COLUMNS)
        if knob_rows is not None:
            write_csv(folder / "knobs.csv", knob_rows, ["knob", "quantity", "change"])
        if response_rows is not None:
            write_csv(folder / "response.csv", response_rows, list(POINT) + ["figure", "knob", "move_ps"])
        return folder
    make.model = model
    return make


@pytest.fixture
def threshold_pair(make_run):
    """Threshold +20 mV and DIBL +10 mV/V, with the knee's s 15 ps later."""
    base = make_run("base", knob_rows=knobs(), response_rows=response())
    cand = make_run("cand", rows=[constraint(s_knee_ps=115)], monitor=monitors("0.620000", "30.000"),
                    candidate={"name": "nmos_vth_plus_20mv", "description": "NMOS threshold 20 mV higher."})
    return base, cand


def row_of(result, figure):
    row, = [row for row in result.rows if row["figure"] == figure]
    return row


# attribution on a hand-made J and changes

@pytest.mark.parametrize("row, blamed", [({"A:dibl": 0.5, "B:dibl": 0.2}, "A:dibl"),
                                         ({"A:dibl": 0.2, "B:dibl": 0.5}, "B:dibl")])
def test_largest_share_is_blamed(row, blamed):
    status, shares, explained, residual, found = attribute(8.0, 1.0, {"A:dibl": 10.0, "B:dibl": 10.0}, row)
    assert (status, found) == ("moved", blamed)
    assert shares[0] == (blamed, 5.0)
    assert explained == pytest.approx(7.0) and residual == pytest.approx(1.0)


@pytest.mark.parametrize("bound, blamed", [(0.5, "tie: A:dibl, B:dibl"), (0.499, "A:dibl")])
def test_shares_within_the_bound_sum_tie(bound, blamed):
    assert attribute(9.5, bound, {"A:dibl": 10.0, "B:dibl": 9.0}, {"A:dibl": 0.5, "B:dibl": 0.5})[4] == blamed


@pytest.mark.parametrize("row, blamed", [
    ({"A:current_factor": 0.9, "B:current_factor": -0.85}, "opposing: A:current_factor, B:current_factor"),
    ({"A:current_factor": -0.85, "B:current_factor": 0.9}, "opposing: B:current_factor, A:current_factor"),
    ({"A:current_factor": 0.9, "B:current_factor": -0.096}, "opposing: A:current_factor, B:current_factor"),
    ({"A:current_factor": 0.9, "B:current_factor": -0.094}, "A:current_factor"),  # B's share is under the move
])
def test_opposing_shares_larger_than_the_move_blame_neither(row, blamed):
    # Shares of 9 ps against -8.5, -0.96 or -0.94 ps on a move of 0.95 ps
    changes = {"A:current_factor": 10.0, "B:current_factor": 10.0}
    assert attribute(0.95, 0.25, changes, row)[4] == blamed


@pytest.mark.parametrize("status, move, residual, explained", [
    ("moved", 9.0, 1.0, "yes"), ("moved", 9.0, 1.001, "no"),          # the bound sum of 1 ps sets the limit
    ("moved", -20.0, -2.0, "yes"), ("moved", -20.0, 2.001, "no"),     # a tenth of the move does
    ("moved", 9.0, None, ""), ("not moved", 0.5, 0.1, ""),
])
def test_explained_by_the_bound_sum_or_a_tenth_of_the_move(status, move, residual, explained):
    assert explained_by_shares(status, move, 1.0, residual) == explained


@pytest.mark.parametrize("move, status", [(1.001, "moved"), (-1.001, "moved"), (1.0, "not moved"), (0.999, "not moved")])
def test_move_against_the_bound_sum(move, status):
    assert attribute(move, 1.0, {}, {})[0] == status


def test_moved_without_a_moved_quantity_is_unexplained():
    assert attribute(3.0, 1.0, {}, {"A:dibl": 0.5})[4] == "unexplained"


@pytest.mark.parametrize("quantity, base, past, under", [
    (THRESHOLD, 600.0, 601.001, 600.999), (DIBL, 20.0, 21.001, 20.999), (FACTOR, 300.0, 301.503, 301.497)])
def test_quantity_moves_past_its_resolution(quantity, base, past, under):
    assert moved_quantity(quantity, change_of(quantity, base, past))
    assert not moved_quantity(quantity, change_of(quantity, base, under))


@pytest.mark.parametrize("base, cand", [(300.0, 301.5), (160.0, 160.8)])
def test_current_factor_at_exactly_its_resolution_has_not_moved(base, cand):
    assert not moved_quantity(FACTOR, change_of(FACTOR, base, cand))


def test_point_exactly_at_its_bound_sum_has_not_moved(make_run):
    result = diff(make_run("base", rows=[constraint(s_knee_ps=100.1)]), make_run("cand", rows=[constraint(s_knee_ps=101.1)]))
    assert row_of(result, "s_knee")["status"] == "not moved"


# J = R M^-1

def test_sensitivity_by_hand_on_two_by_two():
    rows, condition = sensitivity(MATRIX, [THRESHOLD, DIBL], {"s_knee": MOVES})
    assert rows["s_knee"][THRESHOLD] == pytest.approx(J_THRESHOLD)
    assert rows["s_knee"][DIBL] == pytest.approx(J_DIBL)
    assert condition < 100


def test_diff_shares_and_residual(threshold_pair):
    row = row_of(diff(*threshold_pair), "s_knee")
    threshold, dibl = 20 * J_THRESHOLD, 10 * J_DIBL
    assert row["shares"] == f"{THRESHOLD}={threshold:+.3f}; {DIBL}={dibl:+.3f}"
    assert row["residual_ps"] == pytest.approx(15 - threshold - dibl)
    assert (row["status"], row["blamed"], row["arc"]) == ("moved", THRESHOLD, "setup_rising")
    assert row_of(diff(*threshold_pair), "h_knee")["blamed"] == "none"


@pytest.mark.parametrize("matrix", [[[10.0, 20.0], [5.0, 10.0]], [[5.0, 0.0], [0.0, 0.0995]]], ids=["singular", "near"])
def test_ill_conditioned_matrix_fails(matrix):
    # The current factor column is scaled by 0.5 %, so the near case is 100.5 only after scaling.
    with pytest.raises(BlameError, match="the knob matrix M is singular or nearly so"):
        sensitivity(matrix, [FACTOR, THRESHOLD], {})


def test_matrix_just_under_the_limit_passes():
    assert sensitivity([[5.0, 0.0], [0.0, 0.1005]], [FACTOR, THRESHOLD], {})[1] == pytest.approx(99.5, abs=0.01)


def test_singular_knob_file_fails(make_run):
    base = make_run("base", knob_rows=knobs([[10.0, 20.0], [5.0, 10.0]]), response_rows=response())
    with pytest.raises(BlameError, match=r"singular or nearly so \(condition number"):
        diff(base, make_run("cand"))


def test_knob_without_a_row_fails(make_run):
    base = make_run("base", knob_rows=knobs()[:-1], response_rows=response())
    with pytest.raises(BlameError, match=f"knob {DIBL} has no row for {DIBL}"):
        diff(base, make_run("cand"))


def test_response_without_a_knob_fails(make_run):
    base = make_run("base", knob_rows=knobs(), response_rows=response()[:1])
    with pytest.raises(BlameError, match=f"s_knee at .* has no row for knob {DIBL}"):
        diff(base, make_run("cand"))


def test_moved_quantity_without_a_knob_fails(make_run):
    base = make_run("base", knob_rows=knobs(), response_rows=response())
    pfet = monitors()
    pfet[3]["vt_lin_v"] = "0.420000"
    with pytest.raises(BlameError, match=f"{PFET}:threshold moved, but the baseline has no knob for it"):
        diff(base, make_run("cand", monitor=pfet))


def test_without_knobs_there_are_no_shares(make_run):
    result = diff(make_run("base"), make_run("cand", rows=[constraint(s_knee_ps=115)], monitor=monitors("0.620000")))
    row = row_of(result, "s_knee")
    assert (row["shares"], row["residual_ps"], row["blamed"]) == ("", None, "no sensitivity")


def test_unmet_point_never_counts_as_not_moved(make_run):
    result = diff(make_run("base"), make_run("cand", rows=[constraint(status="unmet")]))
    assert {row["status"] for row in result.rows} == {"unmet"}


def test_monitor_reads_the_widest_row_at_the_drawn_length(threshold_pair):
    changes = {row["quantity"]: row["change"] for row in diff(*threshold_pair).quantities}
    assert changes[THRESHOLD] == pytest.approx(20.0)
    assert changes[DIBL] == pytest.approx(10.0)
    assert changes[FACTOR] == 0.0


# refusals

def test_changed_model_file_fails(make_run):
    base, cand = make_run("base"), make_run("cand")
    make_run.model.write_text(".model nfet nmos level=54 vth0=0.5\n")
    with pytest.raises(BlameError, match="model file .*nfet.pm3.spice has changed since run base"):
        diff(base, cand)


def test_missing_model_file_fails(make_run):
    base, cand = make_run("base"), make_run("cand")
    make_run.model.unlink()
    with pytest.raises(BlameError, match="model file .*nfet.pm3.spice of run base is gone"):
        diff(base, cand)


@pytest.mark.parametrize("key, value", [("kit", "nokit"), ("corner", "ff")])
def test_different_kit_or_corner_refuses(make_run, key, value):
    with pytest.raises(BlameError, match=r"runs of different kits \(or corners\) can't be diffed"):
        diff(make_run("base"), make_run("cand", **{key: value}))


def test_different_settings_name_the_key(make_run):
    settings = dict(SETTINGS, sim={"max_step_ps": 10.0})
    with pytest.raises(BlameError, match="different settings, first at sim.max_step_ps"):
        diff(make_run("base"), make_run("cand", settings=settings))


def test_model_in_one_run_only_fails(make_run):
    with pytest.raises(BlameError, match=f"different models or quantities, for example {PFET}:current_factor"):
        diff(make_run("base"), make_run("cand", monitor=monitors()[:3]))


def test_missing_monitors_fails(make_run):
    cand = make_run("cand")
    (cand / "monitors.csv").unlink()
    with pytest.raises(BlameError, match="monitors.csv is missing"):
        diff(make_run("base"), cand)


def test_garbled_number_names_its_column(make_run):
    with pytest.raises(BlameError, match=r"constraints.csv line 2: s_knee_ps is '10l.5', not a number"):
        diff(make_run("base"), make_run("cand", rows=[constraint(s_knee_ps="10l.5")]))


def test_branch_ray_on_another_line_fails(make_run):
    with pytest.raises(BlameError, match="setup_branch_1 at .* traced different rays"):
        diff(make_run("base"), make_run("cand", contours=rays(setup_line=20.006)))


def test_branch_ray_within_the_line_tolerance_is_compared(make_run):
    result = diff(make_run("base"), make_run("cand", contours=rays(setup_line=20.004, setup_s=82.0)))
    assert row_of(result, "setup_branch_1")["move_ps"] == pytest.approx(2.0)


def test_no_point_in_common_fails(make_run):
    with pytest.raises(BlameError, match="no point in common"):
        diff(make_run("base"), make_run("cand", rows=[constraint(clock_slew_ns="0.5")], contours=[]))


# expectations

def expect(tmp_path, text):
    path = tmp_path / "expect.toml"
    path.write_text(text)
    return path


@pytest.fixture
def dibl_pair(make_run):
    """DIBL +20 mV/V alone, with the knee's s 10 ps earlier."""
    base = make_run("base", knob_rows=knobs(), response_rows=response())
    return base, make_run("cand", rows=[constraint(s_knee_ps=90)], monitor=monitors(dibl="40.000"))


@pytest.mark.parametrize("text, lines", [
    ('blamed = "threshold"', []),
    ('blamed = "dibl"', [f"s_knee: expected the blame on a dibl, found {THRESHOLD}"]),
    ('blamed = "none"', ["s_knee: expected no move, found +15.000 ps against a bound of 1.000 ps",
                         f"{DIBL}: expected no quantity to move, found a change of +10.000 mV/V",
                         f"{THRESHOLD}: expected no quantity to move, found a change of +20.000 mV"]),
    ('blamed = "threshold"\nleast_moved = 1', []),
    ('blamed = "threshold"\nleast_moved = 2', ["moved points: expected at least 2, found 1"]),
    ('blamed = "threshold"\n[[change]]\nquantity = "%s"\nvalue = 20.0\nwithin = 1.0' % THRESHOLD, []),
    ('blamed = "threshold"\n[[change]]\nquantity = "%s"\nvalue = 10.0\nwithin = 1.0' % THRESHOLD,
     [f"{THRESHOLD}: expected a change of +10 mV within 1, found +20.000 mV"]),
    ('blamed = "threshold"\nall_met = true', []),
])
def test_judge_threshold_run(tmp_path, threshold_pair, text, lines):
    found = judge(diff(*threshold_pair), expect(tmp_path, text))
    assert len(found) == len(lines)
    for line, wanted in zip(found, lines):
        assert wanted in line


@pytest.mark.parametrize("text, failed", [('blamed = "dibl"', 0), ('blamed = "threshold"', 1)])
def test_judge_dibl_run(tmp_path, dibl_pair, text, failed):
    result = diff(*dibl_pair)
    assert row_of(result, "s_knee")["blamed"] == DIBL
    assert len(judge(result, expect(tmp_path, text))) == failed


@pytest.mark.parametrize("threshold, s_knee, failed", [
    ("0.620000", 109.0, 0), ("0.620000", 109.2, 1),   # residual 0.829 or 1.029 ps against the bound sum of 1 ps
    ("0.640000", 121.0, 0), ("0.640000", 121.6, 1),   # residual 1.610 or 2.210 ps against 10% of the move
])
def test_judge_explained_holds_the_residual_to_the_bound_or_a_tenth(tmp_path, make_run, threshold, s_knee, failed):
    # Threshold +20 mV gives shares of +11.22 and -3.05 ps, +40 mV +22.44 and -3.05 ps.
    base = make_run("base", knob_rows=knobs(), response_rows=response())
    cand = make_run("cand", rows=[constraint(s_knee_ps=s_knee)], monitor=monitors(threshold, "30.000"))
    found = judge(diff(base, cand), expect(tmp_path, 'blamed = "threshold"\nexplained = true'))
    assert len(found) == failed
    assert all("expected a residual within" in line for line in found)


@pytest.mark.parametrize("blamed, passed", [("tie: A:threshold, B:threshold", True), ("tie: A:threshold, B:dibl", False),
                                            ("tie: A:dibl, B:threshold", False), ("A:dibl", False),
                                            ("unexplained", False)])
def test_tie_of_one_kind_is_of_that_kind(blamed, passed):
    assert _of_kind(blamed, "threshold") is passed


def test_judge_none_passes_on_an_unmoved_run(tmp_path, make_run):
    assert judge(diff(make_run("base"), make_run("cand")), expect(tmp_path, 'blamed = "none"\nall_met = true')) == []


def test_judge_all_met_fails_on_an_unmet_knee(tmp_path, make_run):
    result = diff(make_run("base"), make_run("cand", rows=[constraint(s_knee_ps="")]))
    found = judge(result, expect(tmp_path, 'blamed = "none"\nall_met = true'))
    assert any("in run cand: expected every point met, found s_knee unmet" in line for line in found)
    assert any("s_knee: expected a point met in both runs" in line for line in found)


@pytest.mark.parametrize("text, message", [('blamed = "none"\nwithin = 2', "unknown key 'within'"),
                                           ('blamed = "vth"', "blamed must be one of"),
                                           ('blamed = "none', "can't be read")])
def test_bad_expectation_fails(tmp_path, make_run, text, message):
    with pytest.raises(BlameError, match=message):
        judge(diff(make_run("base"), make_run("cand")), expect(tmp_path, text))


def test_missing_expectation_fails(tmp_path, make_run):
    with pytest.raises(BlameError, match="expectation .*absent.toml is missing"):
        judge(diff(make_run("base"), make_run("cand")), tmp_path / "absent.toml")


# output

def test_written_diff_reads_back(tmp_path, threshold_pair):
    write(diff(*threshold_pair), tmp_path / "out")
    rows = read_csv(tmp_path / "out" / "diff.csv")
    assert list(rows[0]) == DIFF_COLUMNS
    knee, = [row for row in rows if row["figure"] == "s_knee"]
    assert (knee["move_ps"], knee["bound_ps"], knee["status"], knee["blamed"]) == ("15", "1", "moved", THRESHOLD)
    assert len(rows) == 6


def test_contours_png_is_reproducible(tmp_path, threshold_pair):
    result = diff(*threshold_pair)
    first, second = (write(result, tmp_path / name)[3].read_bytes() for name in ("one", "two"))
    assert first.startswith(b"\x89PNG\r\n\x1a\n")
    assert first == second


@pytest.mark.parametrize("rows, code, printed", [
    ([], 1, "unmet expectation: "),                                                       # not listed
    ([f"blameshift:proof:expect:{CELL}/rise/s_knee  not met: a listed miss"], 0, "listed miss: "),
    ([f"blameshift:proof:expect:{CELL}/rise/s_knee  not met", f"blameshift:proof:expect:{CELL}/rise/h_knee  not met"],
     1, "h_knee stands on the pending list, but that point meets its expectation"),        # a row under which nothing fails
    ([f"blameshift:proof:other:{CELL}/rise/s_knee  not met"], 1, "unmet expectation: "),  # another case's row
])
def test_command_takes_listed_misses_from_the_pending_list(tmp_path, threshold_pair, capsys, rows, code, printed):
    pending = tmp_path / "pending"
    pending.write_text("".join(f"{row}\n" for row in rows))
    assert command(*threshold_pair, expect=expect(tmp_path, 'blamed = "dibl"'), pending=pending) == code
    assert printed in capsys.readouterr().out


def test_command_without_a_pending_list_file_fails(tmp_path, threshold_pair):
    with pytest.raises(SystemExit, match="pending list .* is missing"):
        command(*threshold_pair, expect=expect(tmp_path, 'blamed = "dibl"'), pending=tmp_path / "nothing")


def test_command_prints_points_and_unmet_expectations(tmp_path, threshold_pair, capsys):
    assert command(*threshold_pair, expect=expect(tmp_path, 'blamed = "dibl"')) == 1
    printed = capsys.readouterr().out
    assert f"s_knee (setup_rising): moved, move +15.000 ps, bound 1.000 ps" in printed
    assert "unmet expectation: " in printed
    report = (threshold_pair[1] / "report.md").read_text()
    assert report.startswith("<!-- Generated by `blameshift diff base cand`")
    assert "NMOS threshold 20 mV higher." in report
