"""Characterisation settings per kit and corner, read from configs/KIT_CORNER.toml."""

import tomllib
from pathlib import Path

from . import BlameshiftError, rule


class ConfigError(BlameshiftError):
    pass


SECTIONS = {
    "sim": {"max_step_ps": float, "instances_per_deck": int},
    "constraint": {"pushout": float, "load_ff": float, "probes_per_round": int, "max_rounds": int,
                   "bracket_ps": float, "bisection_term_ps": float, "bound_limit_ps": float, "search_step_ps": float, "near_step_ps": float,
                   "clock_slews_ns": list, "data_slews_ns": list, "proof_slews_ns": list, "rule": str},
    "delay": {"clock_slews_ns": list, "loads_pf": list, "refine_passes": int, "refine_pct": float, "refine_ps": float,
              "max_step_ps": float},
    "pulse": {"clock_slews_ns": list, "load_ff": float},
    "capacitance": {"slew_ns": float},
    "check": {"limit_pct": float, "limit_ps": float, "contour_passes": int, "grid_passes": int, "offgrid": list},
}


# Keys that a configuration may leave out
OPTIONAL = {"constraint": {"guard": str, "points": str, "left_out": str}, "check": {"study_slews_ns": list, "reset_offgrid": list}}
# An optional section: the recovery and removal grid of a cell with a reset, (clock, reset slew) in ns, and its
# interpolation guard. Without it recovery and removal take the constraint grid.
RESET_SECTION = {"clock_slews_ns": list, "reset_slews_ns": list}
RESET_OPTIONAL = {"guard": str}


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
            if (section, key) == ("check", "offgrid"):
                _triples(path, value, data["constraint"])
                continue
            if (section, key) == ("constraint", "proof_slews_ns"):
                continue
            if kind is list and not _rising(value):
                raise ConfigError(f"configuration {path}: [{section}] {key} must be positive numbers in rising order")
        unknown = set(data[section]) - set(keys) - set(OPTIONAL.get(section, ()))
        if unknown:
            raise ConfigError(f"configuration {path}: [{section}] has unknown keys {', '.join(sorted(unknown))}")
    if data["constraint"]["rule"] not in rule.RULES:
        raise ConfigError(f"configuration {path}: [constraint] rule {data['constraint']['rule']!r} is not one of "
                          f"{', '.join(rule.RULES)}")
    proof = data["constraint"]["proof_slews_ns"]
    if (len(proof) != 2 or proof[0] not in data["constraint"]["clock_slews_ns"]
            or proof[1] not in data["constraint"]["data_slews_ns"]):
        raise ConfigError(f"configuration {path}: [constraint] proof_slews_ns must be a clock and a data slew of the grid")
    for section, keys in OPTIONAL.items():
        for key, kind in keys.items():
            if key in data[section] and not isinstance(data[section][key], kind):
                raise ConfigError(f"configuration {path}: [{section}] {key} must be a {kind.__name__}")
    study = data["check"].get("study_slews_ns")
    if study is not None and not _rising(study):
        raise ConfigError(f"configuration {path}: [check] study_slews_ns must be positive numbers in rising order")
    if "reset" in data:
        _reset_section(path, data["reset"])
    if "reset_offgrid" in data["check"]:
        _reset_pairs(path, data["check"]["reset_offgrid"], data)
    if data["check"]["contour_passes"] < 0 or data["check"]["grid_passes"] < 0:
        raise ConfigError(f"configuration {path}: [check] passes can't be negative")
    if not 0 < data["constraint"]["pushout"] < 1:
        raise ConfigError(f"configuration {path}: pushout must lie between 0 and 1")
    if not 1 <= data["sim"]["instances_per_deck"] <= 16:
        raise ConfigError(f"configuration {path}: instances_per_deck must be 1 to 16")
    return data


def _rising(values):
    """Whether values is a list of positive numbers in strictly rising order."""
    return (isinstance(values, list) and bool(values)
            and all(isinstance(item, (int, float)) and not isinstance(item, bool) and item > 0 for item in values)
            and sorted(values) == values and len(set(values)) == len(values))


def _triples(path, triples, constraint):
    """Off-grid check points: [clock, setup-edge, hold-edge slew] in ns, clock and data slews off the constraint grid."""
    if not triples:
        raise ConfigError(f"configuration {path}: [check] offgrid names no slew triple")
    for triple in triples:
        if (not isinstance(triple, list) or len(triple) != 3
                or not all(isinstance(item, (int, float)) and not isinstance(item, bool) and item > 0 for item in triple)):
            raise ConfigError(f"configuration {path}: [check] offgrid entry {triple!r} is not [clock, setup edge, hold edge] in ns")
        clock, lead, trail = triple
        grid = constraint.get("clock_slews_ns", []), constraint.get("data_slews_ns", [])
        if clock in grid[0] or lead in grid[1] or trail in grid[1]:
            raise ConfigError(f"configuration {path}: [check] offgrid entry {triple!r} lies on the constraint grid")
        if not (min(grid[0]) < clock < max(grid[0]) and all(min(grid[1]) < item < max(grid[1]) for item in (lead, trail))):
            raise ConfigError(f"configuration {path}: [check] offgrid entry {triple!r} lies outside the constraint grid")


def _reset_pairs(path, pairs, settings):
    """Off-grid check points of recovery and removal: [clock, reset slew] in ns, both inside their grid and off
    its index points."""
    if not pairs:
        raise ConfigError(f"configuration {path}: [check] reset_offgrid names no pair")
    grid = reset_grid(settings)
    for pair in pairs:
        if (not isinstance(pair, list) or len(pair) != 2
                or not all(isinstance(item, (int, float)) and not isinstance(item, bool) and item > 0 for item in pair)):
            raise ConfigError(f"configuration {path}: [check] reset_offgrid entry {pair!r} is not [clock, reset slew] in ns")
        clock, slew = pair
        if clock in grid[0] or slew in grid[1]:
            raise ConfigError(f"configuration {path}: [check] reset_offgrid entry {pair!r} lies on the recovery and removal grid")
        if not (min(grid[0]) < clock < max(grid[0]) and min(grid[1]) < slew < max(grid[1])):
            raise ConfigError(f"configuration {path}: [check] reset_offgrid entry {pair!r} lies outside the recovery and "
                              f"removal grid")


def _reset_section(path, reset):
    if not isinstance(reset, dict):
        raise ConfigError(f"configuration {path}: reset must be a [reset] table, not {reset!r}")
    unknown = set(reset) - set(RESET_SECTION) - set(RESET_OPTIONAL)
    if unknown:
        raise ConfigError(f"configuration {path}: [reset] has unknown keys {', '.join(sorted(unknown))}")
    for key in RESET_SECTION:
        value = reset.get(key)
        if value is None:
            raise ConfigError(f"configuration {path}: [reset] has no {key}")
        if not _rising(value):
            raise ConfigError(f"configuration {path}: [reset] {key} must be positive numbers in rising order")
    if "guard" in reset and not isinstance(reset["guard"], str):
        raise ConfigError(f"configuration {path}: [reset] guard must be a str")


def reset_grid(settings):
    """(clock slews, reset slews) in ns of the recovery and removal grid: [reset]'s, else the constraint grid."""
    if settings.get("reset"):
        return settings["reset"]["clock_slews_ns"], settings["reset"]["reset_slews_ns"]
    constraint = settings.get("constraint", {})
    return constraint.get("clock_slews_ns", []), constraint.get("data_slews_ns", [])
