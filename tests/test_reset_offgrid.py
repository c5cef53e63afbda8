"""Recovery and removal off the grid: the written table read as static timing reads it, against a direct
bisection and a simulation at the table's value, both stood in for here by made-up results."""

import math
from types import SimpleNamespace

import pytest

from blameshift import checks, reset
from blameshift.checks import CheckError, check_reset_offgrid, judge_offgrid
from blameshift.contour import NS, PS

CELL = "sg13g2_dfrbp_1"
PCT, FLOOR, BOUND_LIMIT = 5.0, 2 * PS, 1 * PS
# In the last interval of both axes of tests/cases/reset_tables.lib: half way along the clock slew and a
# quarter along the reset slew, so worked out, recovery is 3/8 * 230 + 1/8 * 560 + 3/8 * 140 + 1/8 * 460 = 266.25 ps
# and removal 3/8 * -200 + 1/8 * -510 + 3/8 * -120 + 1/8 * -430 = -237.5 ps.
PAIR = (1.5 * NS, 1.0 * NS)
BY_HAND = {"recovery": 266.25, "removal": -237.5}


def context(pairs=([1.5, 1.0],)):
    check = {"limit_pct": PCT, "limit_ps": FLOOR / PS}
    if pairs is not None:
        check["reset_offgrid"] = [list(pair) for pair in pairs]
    return SimpleNamespace(cell=CELL, roles=SimpleNamespace(ties=[("RESET_B", 1)], clock="CLK"),
                           settings={"check": check}, step=2.5 * PS)


def run(monkeypatch, lib, direct, verdicts=None):
    """The check's rows and expected points, with direct {kind: (value ps, bound ps)} and verdicts
    {kind: passed or an error text}; returns them with the probes the check simulated."""
    probed = []

    def characterize(_, pairs):
        assert pairs == [PAIR]
        return {(kind, *PAIR): ((value * PS, bound * PS, "", 2.5 * PS) if value is not None else (math.nan, math.inf, "no zero", 2.5 * PS))
                for kind, (value, bound) in direct.items()}

    def single(_, probes, tag):
        probed.extend((bench.kind, value / PS) for bench, value in probes)
        found = []
        for bench, _ in probes:
            verdict = (verdicts or {}).get(bench.kind, True)
            found.append(verdict if isinstance(verdict, str) else reset.ResetVerdict(verdict, note="" if verdict else "Q rose"))
        return found

    monkeypatch.setattr(reset, "characterize", characterize)
    monkeypatch.setattr(reset, "single", single)
    monkeypatch.setattr(checks, "run_references", lambda *arguments: None)
    rows, expected = check_reset_offgrid(context(), lib)
    return rows, expected, probed


def outcome(rows, expected, name):
    found = [item for item in judge_offgrid(rows, expected, PCT, FLOOR, BOUND_LIMIT)
             if item.name == f"{CELL} reset at clock 1.5 ns, reset 1 ns {name}"]
    assert len(found) == 1
    return found[0]


def test_table_is_read_as_static_timing_reads_it_and_its_value_simulated(monkeypatch, cases):
    rows, expected, probed = run(monkeypatch, cases / "reset_tables.lib", {"recovery": (266.0, 0.4), "removal": (-237.0, 0.3)})

    for kind, value in BY_HAND.items():
        row = next(row for row in rows if row["figure"] == kind)
        assert row["grid_ps"] == pytest.approx(value, abs=1e-9)
        assert outcome(rows, expected, kind).passed
        assert outcome(rows, expected, f"{kind} release").passed
    # Each kind's own table value is the one simulated.
    assert sorted(probed) == sorted((kind, pytest.approx(value, abs=1e-9)) for kind, value in BY_HAND.items())


# The limit is 5% of the direct value. With a 0.4 ps bound a direct value 12.2 ps below the table passes and
# 12.4 ps below fails (0.05 * 254.05 = 12.70 ps against 12.6 ps, 0.05 * 253.85 = 12.69 ps against 12.8 ps), and
# 13.5 ps above passes and 13.7 ps above fails (13.99 against 13.9 ps, 14.0 against 14.1 ps).
@pytest.mark.parametrize("direct, passes", [(266.25 - 12.2, True), (266.25 - 12.4, False), (266.25 + 13.5, True),
                                            (266.25 + 13.7, False)])
def test_recovery_off_the_grid_against_the_limit(monkeypatch, cases, direct, passes):
    rows, expected, _ = run(monkeypatch, cases / "reset_tables.lib", {"recovery": (direct, 0.4), "removal": (-237.5, 0.3)})

    assert outcome(rows, expected, "recovery").passed is passes


def test_direct_bound_over_1ps_fails(monkeypatch, cases):
    rows, expected, _ = run(monkeypatch, cases / "reset_tables.lib", {"recovery": (266.25, 1.1), "removal": (-237.5, 0.3)})

    assert not outcome(rows, expected, "recovery").passed
    assert outcome(rows, expected, "removal").passed


def test_direct_bisection_without_a_zero_fails(monkeypatch, cases):
    rows, expected, _ = run(monkeypatch, cases / "reset_tables.lib", {"recovery": (266.25, 0.4), "removal": (None, None)})

    assert not outcome(rows, expected, "removal").passed


@pytest.mark.parametrize("verdict", [False, "ngspice stopped"])
def test_table_value_that_fails_in_simulation_fails(monkeypatch, cases, verdict):
    rows, expected, _ = run(monkeypatch, cases / "reset_tables.lib", {"recovery": (266.25, 0.4), "removal": (-237.5, 0.3)},
                            {"removal": verdict})

    assert not outcome(rows, expected, "removal release").passed
    assert outcome(rows, expected, "recovery release").passed


def test_table_missing_from_the_library_fails(monkeypatch, cases, tmp_path):
    text = (cases / "reset_tables.lib").read_text()
    lib = tmp_path / "no_removal.lib"
    lib.write_text(text.replace("timing_type : removal_rising;", "timing_type : min_pulse_width;"))

    rows, expected, _ = run(monkeypatch, lib, {"recovery": (266.25, 0.4), "removal": (-237.5, 0.3)})

    found = outcome(rows, expected, "removal")
    assert not found.passed and "removal_rising of RESET_B is not in" in found.note


def test_a_missing_row_fails(monkeypatch, cases):
    rows, expected, _ = run(monkeypatch, cases / "reset_tables.lib", {"recovery": (266.25, 0.4), "removal": (-237.5, 0.3)})

    kept = [row for row in rows if row["figure"] != "recovery release"]

    found = outcome(kept, expected, "recovery release")
    assert not found.passed and "missing from offgrid_check.csv" in found.note


def test_missing_library_fails(monkeypatch, tmp_path):
    with pytest.raises(Exception, match="is missing"):
        run(monkeypatch, tmp_path / "absent.lib", {"recovery": (266.25, 0.4), "removal": (-237.5, 0.3)})


def test_a_cell_with_a_reset_and_no_pair_to_check_fails(cases):
    with pytest.raises(CheckError, match="reset_offgrid names no"):
        check_reset_offgrid(context(pairs=None), cases / "reset_tables.lib")


def test_a_cell_without_a_reset_has_nothing_to_check(cases):
    plain = context()
    plain.roles.ties = []

    assert check_reset_offgrid(plain, cases / "reset_tables.lib") == ([], set())


def left_out_context():
    found = context()
    found.settings["constraint"] = {"left_out": "left out while they miss the off-grid check"}
    return found


def test_left_out_setup_and_hold_leave_the_reset_to_check(monkeypatch, cases, capsys):
    monkeypatch.setattr(checks, "check_reset_offgrid", lambda context, lib: (["reset rows"], {"reset points"}))

    assert checks.check_offgrid(left_out_context(), None, CELL, cases / "reset_tables.lib") == (["reset rows"], {"reset points"})
    assert "setup and hold not checked, as the library leaves them out" in capsys.readouterr().out


def test_left_out_setup_and_hold_that_the_library_holds_fail(monkeypatch, cases, tmp_path):
    text = (cases / "reset_tables.lib").read_text()
    lib = tmp_path / "with_setup.lib"
    # A setup table under the data pin, which the configuration says is left out
    lib.write_text(text.replace('    pin ("RESET_B") {', '''    pin ("D") {
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint ("reset_timing_3x3") {
          index_1 ("0.02, 0.5, 2.5");
          index_2 ("0.02, 0.5, 2.5");
          values ("0.1, 0.2, 0.3", "0.1, 0.2, 0.3", "0.1, 0.2, 0.3");
        }
      }
    }
    pin ("RESET_B") {''', 1))
    monkeypatch.setattr(checks, "check_reset_offgrid", lambda context, lib: ([], set()))

    with pytest.raises(Exception, match="setup and hold"):
        checks.check_offgrid(left_out_context(), None, CELL, lib)
