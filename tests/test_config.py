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
