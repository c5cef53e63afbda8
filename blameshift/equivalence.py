"""Runs sample decks of a run once with its model subset and once with the whole corner section.

Every measurement of the two runs must agree within 0.01 fs (or the same number in volts),
which in practice means the printed digits are equal. A deck that fails on either side, or a
measurement printed on one side only, fails the check.
"""

import re

from . import BlameshiftError
from .measure import parse

TOLERANCE = 1e-17
KINDS = ("constraint", "clock-to-Q", "pulse", "capacitance")
_MEASURE = re.compile(r"^\s*\.meas(?:ure)?\s+\w+\s+(\w+)", re.I)


class EquivalenceError(BlameshiftError):
    pass


def measures(text):
    names = [match[1].lower() for match in map(_MEASURE.match, text.splitlines()) if match]
    if not names:
        raise EquivalenceError("the sample deck has no .meas line, so there is nothing to compare")
    return names


def swap(text, subset_lines, full_lines):
    """The deck text with its model subset lines replaced by the whole corner section's."""
    if text.count(subset_lines) != 1:
        raise EquivalenceError(f"the sample deck holds the subset lines {text.count(subset_lines)} times, not once")
    return text.replace(subset_lines, full_lines)


def compare(subset_values, full_values):
    """(name, subset value, full value) of each measurement that differs by more than the tolerance."""
    differences = []
    for name in subset_values:
        a, b = subset_values[name], full_values[name]
        if (a is None) != (b is None) or (a is not None and abs(a - b) > TOLERANCE):
            differences.append((name, a, b))
    return differences


def check(pool, kind, text, subset_lines, full_lines):
    """One row of the check: the deck kind, its measurement count, the largest difference and what failed.

    The largest difference is in each measurement's own unit (seconds or volts).
    """
    row = {"kind": kind, "measurements": 0, "largest": None, "full_cpu_seconds": None, "status": "fail", "note": ""}
    try:
        names = measures(text)
        decks = (("subset", text), ("full", swap(text, subset_lines, full_lines)))
    except EquivalenceError as error:
        row["note"] = str(error)
        return row
    row["measurements"] = len(names)
    values = {}
    for side, deck in decks:
        before = pool.stats.cpu_seconds
        try:
            values[side] = pool.run_text(deck, 1, lambda output: parse(output, names, names), f"{kind} equivalence")
        except BlameshiftError as error:
            row["note"] = f"the {side} deck failed: {error}"
            return row
        if side == "full":
            row["full_cpu_seconds"] = round(pool.stats.cpu_seconds - before, 2)
    printed = [name for name in names if values["subset"][name] is not None and values["full"][name] is not None]
    if not printed:
        row["note"] = "no measurement printed a value on both sides"
        return row
    row["largest"] = max(abs(values["subset"][name] - values["full"][name]) for name in printed)
    differences = compare(values["subset"], values["full"])
    if differences:
        name, a, b = differences[0]
        row["note"] = f"{len(differences)} measurement(s) differ, first {name}: {a} with the subset, {b} in full"
        return row
    row["status"] = "equal"
    return row
