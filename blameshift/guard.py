"""Interpolation guard of the written setup and hold tables, from the grid study's interval middles.

Static timing interpolates each table bilinearly, and where the rule's value is concave in a slew
the straight line between two entries runs below it. The grid study measures that shortfall at the
middle of every interval of each axis. Inside a cell the shortfalls of the two axes add, so a cell's
guard is the largest clock-axis shortfall on its two data lines plus the largest data-axis shortfall on
its two clock lines, and each entry carries the largest guard of the cells around it.
"""

import json
import math
from pathlib import Path

from . import BlameshiftError

ENTRIES = ("setup", "hold")
EDGES = ("rise", "fall")
# A reset's recovery and removal tables, studied on their own grid; their rows carry the edge "reset".
RESET_ENTRIES = ("recovery", "removal")
RESET_EDGES = ("reset",)


class GuardError(BlameshiftError):
    pass


def _key(value):
    return round(float(value), 9)


def guards(rows, clocks, datas, entries=ENTRIES):
    """{(edge, entry): rows of guards in ps over clocks x datas (ns)} from grid.csv rows of one pass."""
    shortfall = {}
    for row in rows:
        if row["entry"] not in entries:
            continue
        try:
            key = (row["edge"], row["entry"], row["axis"], _key(row["middle_ns"]), _key(row["other_ns"]))
            miss = float(row["miss_ps"])
        except (KeyError, ValueError):
            raise GuardError(f"grid.csv row {row!r} is garbled") from None
        if not math.isfinite(miss):
            raise GuardError(f"grid.csv row {row!r} has no miss")
        shortfall[key] = max(0.0, -miss)

    def short(edge, entry, axis, low, high, others):
        found = []
        for other in others:
            key = (edge, entry, axis, _key((low + high) / 2), _key(other))
            if key not in shortfall:
                raise GuardError(f"the grid study has no {edge}{'' if edge == 'reset' else ' D'} {entry} at the {axis} "
                                 f"middle {(low + high) / 2:g} ns "
                                 f"({'data' if axis == 'clock' else 'clock'} {other:g} ns)")
            found.append(shortfall[key])
        return max(found)

    found = {}
    for edge in sorted({row["edge"] for row in rows if row["entry"] in entries}):
        for entry in entries:
            cells = [[short(edge, entry, "clock", clocks[i], clocks[i + 1], datas[j:j + 2])
                      + short(edge, entry, "data", datas[j], datas[j + 1], clocks[i:i + 2])
                      for j in range(len(datas) - 1)] for i in range(len(clocks) - 1)]
            found[edge, entry] = [[max(cells[a][b] for a in (i - 1, i) for b in (j - 1, j)
                                       if 0 <= a < len(clocks) - 1 and 0 <= b < len(datas) - 1)
                                   for j in range(len(datas))] for i in range(len(clocks))]
    return found


def write(path, found, clocks, datas, source):
    data = {"generated": source, "clock_slews_ns": clocks, "data_slews_ns": datas,
            "guards_ps": [{"edge": edge, "entry": entry, "values": values} for (edge, entry), values in sorted(found.items())]}
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


def read(path, clocks, datas, kinds=ENTRIES, edges=EDGES):
    """{(edge, entry): rows of guards in ps} of a guard file made for exactly these index points (ns)."""
    path = Path(path)
    if not path.is_file():
        raise GuardError(f"guard file {path} is missing")
    try:
        data = json.loads(path.read_text())
        grid = ([_key(value) for value in data["clock_slews_ns"]], [_key(value) for value in data["data_slews_ns"]])
        entries = {(item["edge"], item["entry"]): item["values"] for item in data["guards_ps"]}
    except (ValueError, KeyError, TypeError):
        raise GuardError(f"guard file {path} can't be read") from None
    if grid != ([_key(value) for value in clocks], [_key(value) for value in datas]):
        raise GuardError(f"guard file {path} was made for the grid {grid}, not this run's")
    for key in [(edge, entry) for edge in edges for entry in kinds]:
        values = entries.get(key)
        if (not isinstance(values, list) or len(values) != len(clocks)
                or any(not isinstance(row, list) or len(row) != len(datas) for row in values)
                or any(not isinstance(value, (int, float)) or not 0 <= value < math.inf for row in values for value in row)):
            raise GuardError(f"guard file {path} has no usable {key[0]}{'' if key[0] == 'reset' else ' D'} {key[1]} guards")
    return entries
