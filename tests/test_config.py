import re

import pytest

from blameshift.config import ConfigError, load


def test_project_settings_load(settings_path):
    settings = load(settings_path)
    assert settings["kit"] == "sky130hd"
    assert settings["constraint"]["bound_limit_ps"] == 1.0
    assert isinstance(settings["sim"]["max_step_ps"], float)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ConfigError, match=r"absent\.toml is missing"):
        load(tmp_path / "absent.toml")


def test_garbled_toml_fails(cases):
    with pytest.raises(ConfigError, match=r"garbled\.toml can't be read"):
        load(cases / "garbled.toml")


def test_bytes_that_are_not_text_fail(cases):
    with pytest.raises(ConfigError, match=r"not_utf8\.toml can't be read"):
        load(cases / "not_utf8.toml")


def test_missing_key_fails(cases):
    with pytest.raises(ConfigError, match=r"\[constraint\] has no bound_limit_ps"):
        load(cases / "missing_bound_limit.toml")


def test_section_that_is_not_a_table_fails(cases):
    with pytest.raises(ConfigError, match=r"sim must be a \[sim\] table"):
        load(cases / "sim_not_a_table.toml")


def test_cells_as_one_string_fails(cases):
    with pytest.raises(ConfigError, match="cells must be a list"):
        load(cases / "cells_not_a_list.toml")


@pytest.mark.parametrize("key", ["kit", "corner", "cells"])
def test_missing_top_key_fails(tmp_path, settings_path, key):
    lines = [line for line in settings_path.read_text().splitlines() if not line.startswith(f"{key} =")]
    path = tmp_path / "settings.toml"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ConfigError, match=f"has no {key}$"):
        load(path)


def edited(tmp_path, settings_path, key, line):
    """The project settings with the line that sets key replaced by line, or dropped where line is None."""
    lines = settings_path.read_text().splitlines()
    found = [number for number, text in enumerate(lines) if text.startswith(f"{key} =")]
    assert len(found) == 1, key
    lines[found[0]:found[0] + 1] = [] if line is None else [line]
    path = tmp_path / "settings.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("triple", ["[0.5, 0.2, 0.2]", "[0.07, 0.255, 1.2]", "[0.07, 0.2, 1.0]"])
def test_offgrid_triple_on_the_grid_fails(tmp_path, settings_path, triple):
    path = edited(tmp_path, settings_path, "offgrid", f"offgrid = [[0.9, 1.2, 1.2], {triple}]")

    with pytest.raises(ConfigError, match=re.escape(f"offgrid entry {triple} lies on the constraint grid")):
        load(path)


@pytest.mark.parametrize("triple", ["[2.0, 0.2, 0.2]", "[0.07, 0.005, 1.2]", "[0.07, 0.2, 1.6]"])
def test_offgrid_triple_outside_the_grid_fails(tmp_path, settings_path, triple):
    path = edited(tmp_path, settings_path, "offgrid", f"offgrid = [{triple}]")

    with pytest.raises(ConfigError, match=re.escape(f"offgrid entry {triple} lies outside the constraint grid")):
        load(path)


@pytest.mark.parametrize("value, entry", [("[[0.07, 0.2]]", "[0.07, 0.2]"), ("[[0.07, 0.2, 0.2, 0.2]]", "[0.07, 0.2, 0.2, 0.2]"),
                                          ("[[0.07, 0.2, 'fast']]", "[0.07, 0.2, 'fast']"),
                                          ("[[0.07, 0.2, true]]", "[0.07, 0.2, True]"),
                                          ("[[0.07, 0.2, -0.2]]", "[0.07, 0.2, -0.2]"), ("[0.07, 0.2, 0.2]", "0.07")])
def test_offgrid_entry_that_is_not_three_slews_fails(tmp_path, settings_path, value, entry):
    path = edited(tmp_path, settings_path, "offgrid", f"offgrid = {value}")

    with pytest.raises(ConfigError, match=re.escape(f"offgrid entry {entry} is not [clock, setup edge, hold edge] in ns")):
        load(path)


@pytest.mark.parametrize("key", ["limit_pct", "limit_ps", "contour_passes", "grid_passes", "offgrid"])
def test_missing_check_key_fails(tmp_path, settings_path, key):
    path = edited(tmp_path, settings_path, key, None)

    with pytest.raises(ConfigError, match=re.escape(f"[check] has no {key}")):
        load(path)


@pytest.mark.parametrize("key", ["contour_passes", "grid_passes"])
def test_negative_passes_fail(tmp_path, settings_path, key):
    path = edited(tmp_path, settings_path, key, f"{key} = -1")

    with pytest.raises(ConfigError, match=re.escape("[check] passes can't be negative")):
        load(path)


@pytest.mark.parametrize("line", ["proof_slews_ns = [0.5, 0.3]", "proof_slews_ns = [0.5]", "proof_slews_ns = [0.7, 0.5]"])
def test_proof_pair_off_the_grid_fails(tmp_path, settings_path, line):
    path = edited(tmp_path, settings_path, "proof_slews_ns", line)

    with pytest.raises(ConfigError, match="proof_slews_ns must be a clock and a data slew of the grid"):
        load(path)


@pytest.mark.parametrize("line, message", [("rule = \"nokit\"", "rule 'nokit' is not one of slow_edge, mirror, largest_knee"),
                                           ("rule = 3", r"\[constraint\] rule must be a str"),
                                           (None, r"\[constraint\] has no rule")])
def test_unknown_or_missing_rule_fails(tmp_path, settings_path, line, message):
    path = edited(tmp_path, settings_path, "rule", line)

    with pytest.raises(ConfigError, match=message):
        load(path)


@pytest.mark.parametrize("line", ["study_slews_ns = [0.5, 0.01]", "study_slews_ns = []", "study_slews_ns = [-0.01]"])
def test_study_slews_must_rise(tmp_path, settings_path, line):
    path = edited(tmp_path, settings_path, "study_slews_ns", line)

    with pytest.raises(ConfigError, match="study_slews_ns must be positive numbers in rising order"):
        load(path)


def with_reset_pairs(tmp_path, settings_path, value):
    """The project settings with a [check] reset_offgrid line after its offgrid line."""
    line = next(text for text in settings_path.read_text().splitlines() if text.startswith("offgrid ="))
    return edited(tmp_path, settings_path, "offgrid", f"{line}\nreset_offgrid = {value}")


def test_reset_pair_off_the_grid_loads(tmp_path, settings_path):
    assert load(with_reset_pairs(tmp_path, settings_path, "[[0.9, 1.2]]"))["check"]["reset_offgrid"] == [[0.9, 1.2]]


@pytest.mark.parametrize("pair", ["[0.5, 0.2]", "[0.07, 0.255]"])
def test_reset_pair_on_the_grid_fails(tmp_path, settings_path, pair):
    with pytest.raises(ConfigError, match=re.escape(f"reset_offgrid entry {pair} lies on the recovery and removal grid")):
        load(with_reset_pairs(tmp_path, settings_path, f"[[0.9, 1.2], {pair}]"))


@pytest.mark.parametrize("pair", ["[2.0, 0.2]", "[0.07, 0.005]", "[0.07, 1.6]"])
def test_reset_pair_outside_the_grid_fails(tmp_path, settings_path, pair):
    with pytest.raises(ConfigError, match=re.escape(f"reset_offgrid entry {pair} lies outside the recovery and removal grid")):
        load(with_reset_pairs(tmp_path, settings_path, f"[{pair}]"))


@pytest.mark.parametrize("value, entry", [("[[0.07, 0.2, 0.2]]", "[0.07, 0.2, 0.2]"), ("[[0.07, 'fast']]", "[0.07, 'fast']"),
                                          ("[[0.07, -0.2]]", "[0.07, -0.2]"), ("[0.07, 0.2]", "0.07")])
def test_reset_pair_that_is_not_two_slews_fails(tmp_path, settings_path, value, entry):
    with pytest.raises(ConfigError, match=re.escape(f"reset_offgrid entry {entry} is not [clock, reset slew] in ns")):
        load(with_reset_pairs(tmp_path, settings_path, value))


def test_empty_reset_pairs_fail(tmp_path, settings_path):
    with pytest.raises(ConfigError, match="reset_offgrid names no pair"):
        load(with_reset_pairs(tmp_path, settings_path, "[]"))


def with_reset_grid(tmp_path, settings_path, lines, pairs=None):
    """The project settings with a [reset] section of lines at the end, and reset pairs after its offgrid line."""
    text = settings_path.read_text()
    if pairs:
        text = text.replace("\noffgrid = [", f"\nreset_offgrid = {pairs}\noffgrid = [", 1)
    path = tmp_path / "settings.toml"
    path.write_text(text + "\n[reset]\n" + "\n".join(lines) + "\n")
    return path


def test_reset_grid_of_its_own_holds_the_reset_pairs(tmp_path, settings_path):
    # 0.5 ns lies on the constraint grid but not on this reset grid, so the pair is off the reset grid.
    path = with_reset_grid(tmp_path, settings_path, ["clock_slews_ns = [0.01, 0.4, 1.5]", "reset_slews_ns = [0.01, 0.3, 1.5]"],
                           "[[0.5, 0.2]]")

    settings = load(path)
    assert settings["check"]["reset_offgrid"] == [[0.5, 0.2]]
    assert settings["reset"]["clock_slews_ns"] == [0.01, 0.4, 1.5]


def test_reset_pair_on_its_own_grid_fails(tmp_path, settings_path):
    path = with_reset_grid(tmp_path, settings_path, ["clock_slews_ns = [0.01, 0.4, 1.5]", "reset_slews_ns = [0.01, 0.3, 1.5]"],
                           "[[0.4, 0.2]]")

    with pytest.raises(ConfigError, match=re.escape("reset_offgrid entry [0.4, 0.2] lies on the recovery and removal grid")):
        load(path)


@pytest.mark.parametrize("lines, message", [
    (["clock_slews_ns = [0.01, 1.5]"], "[reset] has no reset_slews_ns"),
    (["reset_slews_ns = [0.01, 1.5]"], "[reset] has no clock_slews_ns"),
    (["clock_slews_ns = [1.5, 0.01]", "reset_slews_ns = [0.01, 1.5]"], "[reset] clock_slews_ns must be positive numbers"),
    (["clock_slews_ns = [0.01, 1.5]", "reset_slews_ns = [0.01, 0.01]"], "[reset] reset_slews_ns must be positive numbers"),
    (["clock_slews_ns = [0.01, 1.5]", "reset_slews_ns = []"], "[reset] reset_slews_ns must be positive numbers"),
    (["clock_slews_ns = [0.01, 1.5]", "reset_slews_ns = [0.01, 1.5]", "guard = 3"], "[reset] guard must be a str"),
    (["clock_slews_ns = [0.01, 1.5]", "reset_slews_ns = [0.01, 1.5]", "slews = [0.1]"], "[reset] has unknown keys slews")])
def test_garbled_reset_grid_fails(tmp_path, settings_path, lines, message):
    with pytest.raises(ConfigError, match=re.escape(message)):
        load(with_reset_grid(tmp_path, settings_path, lines))
