"""The short report of the own accuracy checks, from what each check printed."""

import pytest

from blameshift.report import checks

SUMMARY = "offgrid check of run_x: 3 of 4 points pass; worst cell reset at clock 2.35 ns, reset 0.3 ns recovery, FAILS"


def test_report_keeps_the_summary_failures_and_what_was_not_checked(tmp_path):
    (tmp_path / "run_x_offgrid_check.txt").write_text("\n".join([
        "offgrid check: cell setup and hold not checked, as the library leaves them out: left out",
        "offgrid check: cell reset at clock 2.35 ns, reset 0.3 ns removal: error 0.8 ps: passes",
        "offgrid check: cell reset at clock 2.35 ns, reset 0.3 ns recovery: error 9.0 ps: FAILS",
        SUMMARY + "; 32 transients, 54 CPU-s of ngspice"]) + "\n")

    text = checks("run_x", tmp_path)

    assert "    offgrid check: cell setup and hold not checked, as the library leaves them out: left out" in text
    assert "recovery: error 9.0 ps: FAILS" in text
    assert "removal: error 0.8 ps: passes" not in text
    # The cost is left to CI's stage table.
    assert text.rstrip().endswith("    " + SUMMARY)


def test_empty_check_output_fails(tmp_path):
    (tmp_path / "run_x_contour_check.txt").write_text("\n")

    with pytest.raises(ValueError, match="printed no verdict"):
        checks("run_x", tmp_path)


def test_folder_without_check_output_fails(tmp_path):
    with pytest.raises(ValueError, match="holds no check output"):
        checks("run_x", tmp_path)
