from pathlib import Path

import pytest

from blameshift.candidate import CandidateError, load

CANDIDATES = Path(__file__).resolve().parent / "cases" / "candidates"
BAD = CANDIDATES / "bad"


# committed candidates

@pytest.mark.parametrize("path", sorted(CANDIDATES.glob("*.toml")), ids=lambda path: path.stem)
def test_committed_candidate_loads(path):
    candidate = load(path)
    assert candidate.name == path.stem
    assert candidate.options or candidate.library or candidate.replaces or candidate.knobs


def test_replacement_is_named_from_the_candidate_folder():
    candidate = load(CANDIDATES / "special_nfet_vth0.toml")
    (kit_file, new_file), = candidate.replaces.items()
    assert kit_file.name == "sky130_fd_pr__special_nfet_01v8__tt.pm3.spice"
    assert new_file == CANDIDATES / "files" / "sky130_fd_pr__special_nfet_01v8__tt_vth0.pm3.spice"


def test_size_at_its_limit_loads():
    knob, = load(CANDIDATES / "limit" / "drive_scale_at_limit.toml").knobs
    assert (knob.kind, knob.size) == ("drive_scale", 0.5)


# bad candidates

def test_garbled_toml_names_the_line():
    with pytest.raises(CandidateError, match=r"garbled\.toml can't be read: .*at line 5"):
        load(BAD / "garbled.toml")


@pytest.mark.parametrize("name, line, message", [
    ("unknown_key", 4, "unknown key 'corner'"),
    ("nokit", 4, "unknown kit 'nokit'"),
    ("unknown_kind", 7, "unknown knob kind 'body_bias'"),
    ("unknown_model", 8, "kit sky130hd has no monitor device 'sky130_fd_pr__nfet_03v3_nvt'"),
    ("size_text", 8, "size must be a number, not '20m'"),
    ("drive_scale_past_limit", 8, "a drive_scale of 0.501 is past the 0.5"),
    ("twice", 12, "gate_shift is put on sky130_fd_pr__nfet_01v8 twice"),
    ("knob_without_size", 11, r"each \[\[knob\]\] needs exactly kind, models and size"),
    ("replace_without_kit_file", 7, r"kit file .*__tt_vth0\.pm3\.spice is missing"),
    ("replace_without_file", 7, r"candidate file .*bad/sky130_fd_pr__special_nfet_01v8__tt_vth0\.pm3\.spice is missing"),
    ("library_without_path", 7, r"library .*sky130_ff\.lib\.spice is missing"),
    ("misspelt_option", 4, "option 'methd' is not one that a candidate may set"),
    ("unknown_method", 4, "method must be one of gear, trap, trapezoidal, not 'euler'"),
])
def test_bad_candidate_names_the_line(name, line, message):
    with pytest.raises(CandidateError, match=rf"{name}\.toml:{line}: {message}"):
        load(BAD / f"{name}.toml")


def test_unknown_table_names_the_line():
    with pytest.raises(CandidateError, match=r"unknown_table\.toml:5: unknown key 'knobs'"):
        load(BAD / "unknown_table.toml")


def test_size_nan_fails():
    with pytest.raises(CandidateError, match=r"size_nan\.toml:8:"):
        load(BAD / "size_nan.toml")


def test_candidate_that_changes_nothing_fails():
    with pytest.raises(CandidateError, match=r"changes_nothing\.toml changes nothing"):
        load(BAD / "changes_nothing.toml")


def test_candidate_that_is_not_utf8_fails():
    with pytest.raises(CandidateError, match=r"not_utf8\.toml is not UTF-8 text"):
        load(BAD / "not_utf8.toml")


def test_missing_candidate_fails(tmp_path):
    with pytest.raises(CandidateError, match=r"absent\.toml is missing"):
        load(tmp_path / "absent.toml")
