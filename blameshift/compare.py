"""Compares the values two runs write into Liberty, each constraint entry against the sum of its two bounds.

A setup or hold entry is the largest written knee over the other edge's slews, so its bound
is the bound of the knee that set it, in each run. Delays, transitions, capacitances and
pulse widths carry no bound in arcs.csv, so their largest differences are printed for reading.

    python3 -m blameshift.compare OLD_RUN NEW_RUN
"""

import sys
from pathlib import Path

from . import BlameshiftError
from .pairs import STA_PAIRS, setting_knees
from .rule import RuleError
from .folders import read_csv


# arcs.csv units to the printed ones (ps and fF)
SCALES = {"ns": 1000.0, "pF": 1000.0}


class CompareError(BlameshiftError):
    pass


def _number(row, column, where):
    try:
        return float(row[column])
    except (KeyError, TypeError, ValueError):
        raise CompareError(f"{where}: {column} is {row.get(column)!r}, not a number") from None


def entries(rows, where):
    """{(table, cell, clock, data slew): (written ps, bound ps)} of every setup and hold entry.

    The knee that sets each entry is the one the table-entry check uses (pairs.setting_knees).
    """
    for row in rows:
        if row.get("status") != "met":
            raise CompareError(f"{where}: the knee {row.get('edge')} {row.get('clock_slew_ns')}/{row.get('lead_slew_ns')}/"
                               f"{row.get('trail_slew_ns')} ns is {row.get('status')}, so its run wrote no table")
        if "cell" not in row or "edge" not in row:
            raise CompareError(f"{where}: constraints.csv has no cell or edge column")
        if row["edge"] not in STA_PAIRS:
            raise CompareError(f"{where}: a knee has D edge {row['edge']!r}, not rise or fall")
        for column in ("clock_slew_ns", "lead_slew_ns", "trail_slew_ns", "s_written_ps", "h_written_ps", "knee_bound_ps"):
            _number(row, column, where)
    if not rows:
        raise CompareError(f"{where} has no knee")
    found = {}
    for cell in sorted({row["cell"] for row in rows}):
        try:
            setting = setting_knees(rows, cell)
        except RuleError as error:
            raise CompareError(f"{where}: {error}") from None
        for (timing_type, table, clock, data), row in setting.items():
            column = "s_written_ps" if timing_type == "setup_rising" else "h_written_ps"
            label = f"{'setup' if timing_type == 'setup_rising' else 'hold'} {table}"
            found[label, cell, clock, data] = (float(row[column]), float(row["knee_bound_ps"]))
    return found


def compare(old_rows, new_rows, old_name="old", new_name="new"):
    """[(table, entries, largest difference ps, its allowed ps, entries over)] and the rows that are over.

    The new run may write more entries, where its grid has gained slews; those are not judged.
    """
    old, new = entries(old_rows, old_name), entries(new_rows, new_name)
    lacking = sorted(set(old) - set(new))
    if lacking:
        raise CompareError(f"{new_name} writes no entry at {lacking[:3]}, which {old_name} writes")
    tables = {}
    for key in sorted(old):
        (a, bound_a), (b, bound_b) = old[key], new[key]
        tables.setdefault(key[0], []).append((abs(b - a), bound_a + bound_b, key))
    summary, over = [], []
    for table, differences in tables.items():
        largest = max(differences, key=lambda item: item[0])
        outside = [item for item in differences if item[0] > item[1]]
        over += outside
        summary.append((table, len(differences), largest[0], largest[1], len(outside)))
    return summary, over


def arcs(old_rows, new_rows, old_name="old", new_name="new"):
    """{table: (entries, largest relative difference, largest absolute difference, bound sum there or None,
    entries over the sum of their bounds)} of arcs.csv. Only rows with a bound in both runs are judged."""
    def keyed(rows, where):
        try:
            found = {}
            for row in rows:
                scale = SCALES.get(row.get("unit"), 1.0)
                bound = _number(row, "bound", where) * scale if row.get("bound") not in (None, "") else None
                found[row["cell"], row["table"], row["pin"], row["related_pin"], row["index_1"], row["index_2"]] = (
                    _number(row, "value", where) * scale, bound)
            return found
        except KeyError as error:
            raise CompareError(f"{where}: arcs.csv has no column {error.args[0]}") from None
    old, new = keyed(old_rows, old_name), keyed(new_rows, new_name)
    if set(old) != set(new):
        raise CompareError(f"arcs.csv of the two runs hold different points: {sorted(set(old) ^ set(new))[:3]}")
    tables = {}
    for key in old:
        (a, bound_a), (b, bound_b) = old[key], new[key]
        relative = abs(b - a) / abs(a) if a else (0.0 if b == a else float("inf"))
        allowed = bound_a + bound_b if bound_a is not None and bound_b is not None else None
        tables.setdefault(key[1], []).append((relative, abs(b - a), allowed))
    found = {}
    for table, values in tables.items():
        largest = max(values, key=lambda value: value[1])
        over = sum(1 for value in values if value[2] is not None and value[1] > value[2])
        found[table] = (len(values), max(value[0] for value in values), largest[1], largest[2], over)
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m blameshift.compare OLD_RUN NEW_RUN", file=sys.stderr)
        return 2
    old, new = map(Path, argv)
    try:
        summary, over = compare(read_csv(old / "constraints.csv"), read_csv(new / "constraints.csv"), str(old), str(new))
        delays = arcs(read_csv(old / "arcs.csv"), read_csv(new / "arcs.csv"), str(old), str(new))
    except BlameshiftError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    print(f"written values of {new} against {old}")
    added = len(entries(read_csv(new / "constraints.csv"), str(new))) - sum(row[1] for row in summary)
    if added:
        print(f"{added} entries of {new} lie at slews that {old} did not characterise, and are not judged")
    failed = []
    print(f"{'table':34s} {'entries':>7s} {'largest ps':>11s} {'allowed ps':>11s} {'over':>5s}")
    for table, count, largest, allowed, outside in summary:
        print(f"{table:34s} {count:7d} {largest:11.3f} {allowed:11.3f} {outside:5d}")
    for table, (count, relative, absolute, allowed, outside) in sorted(delays.items()):
        unit = "fF" if table.endswith("capacitance") else "ps"
        if allowed is None:
            print(f"{table:34s} {count:7d} {'':>11s} {'':>11s} {'':>5s}  largest {relative * 100:.3f}% "
                  f"({absolute:.3g} {unit}), not judged: a run has no bound")
        else:
            print(f"{table:34s} {count:7d} {absolute:11.3f} {allowed:11.3f} {outside:5d}")
        if outside:
            failed.append(f"over: {table}: {outside} entries moved more than the sum of their two bounds")
    for difference, allowed, key in over:
        print(f"over: {key[0]} {key[1]} clock {key[2]:g} ns, data {key[3]:g} ns moved {difference:.3f} ps, "
              f"more than the sum of its bounds {allowed:.3f} ps")
    for line in failed:
        print(line)
    return 1 if over or failed else 0


if __name__ == "__main__":
    sys.exit(main())
