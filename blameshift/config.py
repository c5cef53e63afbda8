"""Characterisation settings per kit and corner, read from configs/KIT_CORNER.toml."""

import tomllib
from pathlib import Path

from . import BlameshiftError


class ConfigError(BlameshiftError):
    pass


SECTIONS = {
    "sim": {"max_step_ps": float, "instances_per_deck": int},
    "constraint": {"pushout": float, "load_ff": float, "probes_per_round": int, "max_rounds": int,
                   "bracket_ps": float, "bisection_term_ps": float, "bound_limit_ps": float, "search_step_ps": float, "near_step_ps": float,
                   "clock_slews_ns": list, "data_slews_ns": list},
    "delay": {"clock_slews_ns": list, "loads_pf": list, "refine_passes": int, "refine_pct": float, "refine_ps": float,
              "max_step_ps": float},
    "pulse": {"clock_slews_ns": list, "load_ff": float},
    "capacitance": {"slew_ns": float},
}


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"configuration {path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ConfigError(f"configuration {path} can't be read: {error}") from None
    for key in ("kit", "corner", "cells"):
        if key not in data:
            raise ConfigError(f"configuration {path} has no {key}")
    if not isinstance(data["cells"], list) or not data["cells"] or not all(isinstance(cell, str) for cell in data["cells"]):
        raise ConfigError(f"configuration {path}: cells must be a list of cell names, not {data['cells']!r}")
    for section, keys in SECTIONS.items():
        if section not in data:
            raise ConfigError(f"configuration {path} has no [{section}]")
        if not isinstance(data[section], dict):
            raise ConfigError(f"configuration {path}: {section} must be a [{section}] table, not {data[section]!r}")
        for key, kind in keys.items():
            value = data[section].get(key)
            if value is None:
                raise ConfigError(f"configuration {path}: [{section}] has no {key}")
            if kind is float and isinstance(value, int) and not isinstance(value, bool):
                value = data[section][key] = float(value)
            if not isinstance(value, kind) or isinstance(value, bool):
                raise ConfigError(f"configuration {path}: [{section}] {key} must be a {kind.__name__}, not {value!r}")
            if kind is list and (not value or not all(isinstance(item, (int, float)) and item > 0 for item in value)
                                 or sorted(value) != value or len(set(value)) != len(value)):
                raise ConfigError(f"configuration {path}: [{section}] {key} must be positive numbers in rising order")
        unknown = set(data[section]) - set(keys)
        if unknown:
            raise ConfigError(f"configuration {path}: [{section}] has unknown keys {', '.join(sorted(unknown))}")
    if not 0 < data["constraint"]["pushout"] < 1:
        raise ConfigError(f"configuration {path}: pushout must lie between 0 and 1")
    if not 1 <= data["sim"]["instances_per_deck"] <= 16:
        raise ConfigError(f"configuration {path}: instances_per_deck must be 1 to 16")
    return data
