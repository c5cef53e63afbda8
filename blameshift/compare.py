"""Compares two runs' contour figures, each against the sum of its two bounds, and their arcs.

The figures are the ones every written-point rule reads: the asymptotes and the diagonal knee at each
clock slew and equal pair of data slews, with the bounds of constraints.csv. The written setup and hold
entries are not compared, because a run written under another rule (blameshift.rule) writes other
entries from the same contours. Delays, transitions, capacitances and pulse widths carry no bound in
arcs.csv, so their largest differences are printed for reading.

    python3 -m blameshift.compare OLD_RUN NEW_RUN
"""

import sys
from pathlib import Path

from . import BlameshiftError
from .pairs import STA_PAIRS
from .folders import read_csv


# arcs.csv units to the printed ones (ps and fF)
SCALES = {"ns": 1000.0, "pF": 1000.0}

# Contour figure -> (value column, bound column) of constraints.csv
FIGURES = {"s_inf": ("s_inf_ps", "s_inf_bound_ps"), "h_inf": ("h_inf_ps", "h_inf_bound_ps"),
           "s_knee": ("s_knee_ps", "knee_bound_ps"), "h_knee": ("h_knee_ps", "knee_bound_ps")}


class CompareError(BlameshiftError):
    pass


def _number(row, column, where):
    try:
        return float(row[column])
    except (KeyError, TypeError, ValueError):
        raise CompareError(f"{where}: {column} is {row.get(column)!r}, not a number") from None


def entries(rows, where):
    """{(figure with D edge, cell, clock, data slew): (value ps, bound ps)} of every equal-slew row."""
    found = {}
    for row in rows:
        if "cell" not in row or "edge" not in row:
            raise CompareError(f"{where}: constraints.csv has no cell or edge column")
        if row["edge"] not in STA_PAIRS:
            raise CompareError(f"{where}: a point has D edge {row['edge']!r}, not rise or fall")
        lead, trail = (_number(row, column, where) for column in ("lead_slew_ns", "trail_slew_ns"))
        if lead != trail:
            continue
        if row.get("status") != "met":
            raise CompareError(f"{where}: the knee {row['edge']} {row.get('clock_slew_ns')}/{lead:g} ns is "
                               f"{row.get('status')}, so its run wrote no table")
        clock = _number(row, "clock_slew_ns", where)
        for figure, (value, bound) in FIGURES.items():
            found[f"{row['edge']} D {figure}", row["cell"], clock, lead] = (_number(row, value, where),
                                                                          _number(row, bound, where))
    if not found:
        raise CompareError(f"{where} has no knee at equal slews")
    return found


def compare(old_rows, new_rows, old_name="old", new_name="new"):
    """[(figure, points, largest difference ps, its allowed ps, points over)] and the rows that are over.

    The new run may hold more points, where its grid has gained slews; those are not judged.
    """
    old, new = entries(old_rows, old_name), entries(new_rows, new_name)
    lacking = sorted(set(old) - set(new))
    if lacking:
        raise CompareError(f"{new_name} has no figure at {lacking[:3]}, which {old_name} has")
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
    lacking = sorted(set(old) - set(new), key=str)
    if lacking:
        raise CompareError(f"arcs.csv of {new_name} lacks points that {old_name} holds: {lacking[:3]}")
    # The new run may hold more points (a refined or a full grid against a sample); those are not judged.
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
    print(f"contour figures and arcs of {new} against {old}")
    added = len(entries(read_csv(new / "constraints.csv"), str(new))) - sum(row[1] for row in summary)
    if added:
        print(f"{added} figures of {new} lie at slews that {old} did not characterise, and are not judged")
    failed = []
    print(f"{'figure or table':34s} {'points':>7s} {'largest ps':>11s} {'allowed ps':>11s} {'over':>5s}")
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
