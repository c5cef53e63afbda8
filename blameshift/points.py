"""A full run's points beside its Liberty, and the check of a small sample run against them.

`make library` writes lib/KIT_CORNER/CELL.points.csv with `python3 -m blameshift.points write`, so the
file is generated and never edited by hand. It holds every contour ray that found a zero, every
bisected arc with its bound and the time step that each was traced at, and each written setup, hold,
recovery and removal entry with its interpolation guard. CI traces a sample of the same grid at those time steps and
`compare` judges it point by point, and the off-grid check reads the full run's figures from here when
no full run folder is at hand.
"""

import argparse
import csv
import json
import math
import re
import sys
from pathlib import Path

from . import BlameshiftError, contour, guard, liberty
from .contour import PS
from .folders import folder_of, read_csv, write_csv
from .run import CONSTRAINT_COLUMNS, CONTOUR_COLUMNS


class PointsError(BlameshiftError):
    pass


KINDS = ("ray", "arc", "entry")
EDGES = ("rise", "fall")
SLEWS = ("clock_slew_ns", "lead_slew_ns", "trail_slew_ns")
COLUMNS = ["kind", "cell", "edge", *SLEWS, "ray", "line_ps", "zero_s_ps", "zero_h_ps", "bound_ps", "timestep_ps",
           "timestep_measured", "step_ps", "status", "timing_type", "table", "pin", "related_pin", "index_1", "index_2",
           "value", "unit", "bound", "guard_ps"]

# Columns read from a run folder
RAY_COLUMNS = ["cell", "edge", *SLEWS, "ray", "line_ps", "zero_s_ps", "zero_h_ps", "bound_ps", "timestep_ps",
               "timestep_measured", "step_ps"]
STATUS_COLUMNS = ["cell", "edge", *SLEWS, "status"]
BOUNDED_COLUMNS = ["cell", "table", "pin", "related_pin", "index_1", "index_2", "value", "unit", "bound", "step_ps"]
SAMPLE_RAY_COLUMNS = ["cell", "edge", *SLEWS, "ray", "line_ps", "zero_s_ps", "zero_h_ps", "bound_ps"]
SAMPLE_ARC_COLUMNS = ["cell", "table", "pin", "related_pin", "index_1", "index_2", "value", "unit", "bound"]
CONTOUR_SHAPE = list(dict.fromkeys([*CONTOUR_COLUMNS, "step_ps", "timestep_measured"]))

CHECK_COLUMNS = ["cell", "kind", "edge", *SLEWS, "ray", "line_ps", "table", "pin", "related_pin", "index_1", "index_2",
                 "full", "sample", "error", "limit", "unit", "status", "note"]
CHECK_KINDS = ("ray", "arc", "table", "capacitance")
CHECK_KEY = ["cell", "kind", "edge", *SLEWS, "ray", "line_ps", "table", "pin", "related_pin", "index_1", "index_2"]
# An unbounded arc of the sample may differ from the full Liberty by this fraction of the full value.
TABLE_LIMIT = 0.01

# (timing_type, table) of a written entry -> (D edge, guard entry), as the Liberty writer pairs them
GUARDED = {(timing_type, table): (edge, entry) for edge, tables in liberty.PAIRING.items()
           for timing_type, entry, table in zip(("setup_rising", "hold_rising"), guard.ENTRIES, tables)}


# Keys

def number_key(value):
    """A float rounded to the six significant digits that write_csv keeps, so 0.5 from a config meets "0.5"."""
    return float(f"{float(value):.6g}")


def ray_key(edge, clock_ns, lead_ns, trail_ns, ray, line_ps=None):
    line = None if line_ps in (None, "") else number_key(line_ps)
    return ("ray", edge, number_key(clock_ns), number_key(lead_ns), number_key(trail_ns), ray, line)


def arc_key(table, pin, related_pin, index_1, index_2=None):
    return ("arc", table, pin, related_pin, number_key(index_1), None if index_2 in (None, "") else number_key(index_2))


def figure(ray):
    """The zero that a ray kind is judged by: "s" for a ray that finds a setup, "h" for one that finds a hold.
    A knee moves both equally along its diagonal, so its s serves."""
    side = contour.line_side(ray)
    if side:
        return "s" if side == "setup" else "h"
    return {"setup": "s", "knee": "s", "hold": "h"}.get(ray)


def _text(value):
    if isinstance(value, bool):
        return str(value)
    if isinstance(value, float):
        return "inf" if math.isinf(value) else f"{value:.6g}"
    return "" if value is None else str(value)


# Writing

def _rows(path, columns):
    """A run CSV's rows, after checking that its header holds every column we read."""
    path = Path(path)
    if not path.is_file():
        raise PointsError(f"{path} is missing")
    with open(path, newline="") as handle:
        header = next(csv.reader(handle), [])
    missing = [column for column in columns if column not in header]
    if missing:
        raise PointsError(f"{path} has no column {', '.join(missing)}")
    return read_csv(path)


def _point(row, where):
    try:
        return (row["edge"], *(number_key(row[column]) for column in SLEWS))
    except (TypeError, ValueError):
        raise PointsError(f"{where}: the slews {[row[column] for column in SLEWS]} are not numbers") from None


def write(run_folder, cell, lib_path, out_path):
    """Writes the points file of one cell of a full run and its written Liberty; returns its path."""
    folder = folder_of(run_folder)
    manifest_path = folder / "manifest.json"
    if not manifest_path.is_file():
        raise PointsError(f"run folder {folder} has no manifest.json")
    manifest = json.loads(manifest_path.read_text())

    statuses = {}
    for number, row in enumerate(_rows(folder / "constraints.csv", STATUS_COLUMNS), start=2):
        if row["cell"] == cell:
            statuses[_point(row, f"{folder}/constraints.csv line {number}")] = row["status"]

    rows = []
    for number, row in enumerate(_rows(folder / "contours.csv", RAY_COLUMNS), start=2):
        if row["cell"] != cell or not (row["zero_s_ps"] and row["zero_h_ps"]):
            continue
        where = f"{folder}/contours.csv line {number}"
        status = statuses.get(_point(row, where))
        if status is None:
            raise PointsError(f"{where}: constraints.csv has no point for this {row['edge']} D {row['ray']} ray")
        rows.append({"kind": "ray", **{column: row[column] for column in RAY_COLUMNS}, "status": status})
    if not rows:
        raise PointsError(f"{folder}/contours.csv has no ray of {cell} with a zero")

    for row in _rows(folder / "arcs.csv", BOUNDED_COLUMNS):
        if row["cell"] == cell and row["bound"]:
            rows.append({"kind": "arc", **{column: row[column] for column in BOUNDED_COLUMNS}})

    rows += _entries(lib_path, cell, manifest.get("settings", {}).get("constraint", {}).get("guard"))
    reset_pins = {row["pin"] for row in rows if row["kind"] == "arc" and row["table"] in RESET_TABLES}
    for pin in sorted(reset_pins):
        rows += _reset_entries(lib_path, cell, pin, manifest.get("settings", {}).get("reset", {}).get("guard"))
    write_csv(out_path, rows, COLUMNS)

    # The file as written must read back.
    read(out_path, cell)
    return Path(out_path)


def _entries(lib_path, cell, guard_path):
    """entry rows of the written setup and hold tables, each with its interpolation guard (0 without a guard file)."""
    try:
        tables = liberty.read_constraints(lib_path, cell, optional=True)
        if not tables:
            return []
        clocks, datas, _ = next(iter(tables.values()))
        guards = guard.read(guard_path, clocks, datas) if guard_path else None
    except BlameshiftError as error:
        raise PointsError(str(error)) from None
    rows = []
    for (timing_type, table), (index_1, index_2, values) in sorted(tables.items()):
        if (index_1, index_2) != (clocks, datas):
            raise PointsError(f"{lib_path}: {timing_type} {table} of {cell} has another index than the other tables")
        edge, entry = GUARDED[timing_type, table]
        for i, clock in enumerate(index_1):
            for j, data in enumerate(index_2):
                rows.append({"kind": "entry", "cell": cell, "edge": edge, "timing_type": timing_type, "table": table,
                             "index_1": clock, "index_2": data, "value": values[i][j], "unit": "ns",
                             "guard_ps": float(guards[edge, entry][i][j]) if guards else 0.0})
    return rows


RESET_TABLES = liberty.RESET_TABLES
# Liberty and the points file keep six significant digits: an entry may differ from its arc's value plus its
# guard by the rounding of both, 2 fs at the largest entries.
RESET_ROUNDING = 2e-6


def _reset_entries(lib_path, cell, pin, guard_path):
    """entry rows of the written recovery and removal tables of a reset pin, each with its interpolation guard."""
    try:
        tables = read_reset_tables(lib_path, cell, pin)
        guards = None
        if guard_path and tables:
            index_1, index_2, _ = next(iter(tables.values()))
            guards = guard.read(guard_path, index_1, index_2, guard.RESET_ENTRIES, guard.RESET_EDGES)
    except BlameshiftError as error:
        raise PointsError(str(error)) from None
    rows = []
    for timing_type, (index_1, index_2, values) in sorted(tables.items()):
        for i, clock in enumerate(index_1):
            for j, slew in enumerate(index_2):
                rows.append({"kind": "entry", "cell": cell, "edge": "reset", "pin": pin, "timing_type": timing_type,
                             "table": "rise_constraint", "index_1": clock, "index_2": slew, "value": values[i][j],
                             "unit": "ns", "guard_ps": float(guards["reset", timing_type.split("_")[0]][i][j]) if guards else 0.0})
    return rows


def read_reset_tables(lib_path, cell, pin):
    """{timing_type: (index_1, index_2, values)} of the recovery and removal tables of a reset pin."""
    found = liberty.read_pin_tables(lib_path, cell, pin)
    return {timing_type: table for (_, timing_type, kind), table in found.items()
            if timing_type in RESET_TABLES and kind == "rise_constraint"}


# Reading

def _parsed(row, where):
    """One row of a points file with its numbers parsed, empty cells as None; PointsError where it is garbled."""
    if None in row or None in row.values():
        raise PointsError(f"{where}: the row does not have the header's {len(COLUMNS)} fields")
    kind = row["kind"]
    if kind not in KINDS:
        raise PointsError(f"{where}: kind is {kind!r}, not ray, arc or entry")
    item = {column: row[column] or None for column in COLUMNS}

    def text(column, choices=None):
        if not row[column] or (choices and row[column] not in choices):
            wanted = f", not one of {', '.join(choices)}" if choices else ""
            raise PointsError(f"{where}: {column} of a {kind} row is {row[column]!r}{wanted}")

    def number(column, least=-math.inf, empty=False, positive=False):
        if empty and not row[column]:
            return
        try:
            value = float(row[column])
        except ValueError:
            raise PointsError(f"{where}: {column} of a {kind} row is {row[column]!r}, not a number") from None
        if not math.isfinite(value) or value < least or (positive and value <= 0):
            raise PointsError(f"{where}: {column} of a {kind} row is {row[column]!r}, out of range")
        item[column] = value

    text("cell")
    if kind == "ray":
        text("edge", EDGES)
        text("status", ("met", "unmet"))
        text("timestep_measured", ("True", "False"))
        item["timestep_measured"] = row["timestep_measured"] == "True"
        if figure(row["ray"]) is None:
            raise PointsError(f"{where}: {row['ray']!r} is not a ray kind")
        for column in SLEWS:
            number(column, positive=True)
        for column in ("zero_s_ps", "zero_h_ps"):
            number(column)
        for column in ("bound_ps", "timestep_ps"):
            number(column, least=0)
        number("step_ps", positive=True)
        number("line_ps", empty=True)
        if (item["line_ps"] is None) != (contour.line_side(row["ray"]) is None):
            raise PointsError(f"{where}: the {row['ray']} ray " + ("has a line_ps" if item["line_ps"] is not None
                                                                   else "has no line_ps"))
    elif kind == "arc":
        for column in ("table", "pin", "related_pin", "unit"):
            text(column)
        number("index_1", least=0)
        number("index_2", least=0, empty=True)
        number("value")
        number("bound", least=0)
        number("step_ps", positive=True)
    else:
        text("timing_type", ("setup_rising", "hold_rising", *RESET_TABLES))
        text("table", ("rise_constraint", "fall_constraint"))
        for column in ("index_1", "index_2"):
            number(column, positive=True)
        number("value")
        number("guard_ps", least=0)
    return item


def identity(item):
    """A parsed row's key: ray_key or arc_key, or ("entry", timing_type, table, clock, data)."""
    if item["kind"] == "ray":
        return ray_key(item["edge"], *(item[column] for column in SLEWS), item["ray"], item["line_ps"])
    if item["kind"] == "arc":
        return arc_key(item["table"], item["pin"], item["related_pin"], item["index_1"], item["index_2"])
    return ("entry", item["timing_type"], item["table"], number_key(item["index_1"]), number_key(item["index_2"]))


def read(path, cell):
    """The parsed and checked rows of one cell of a points file."""
    path = Path(path)
    if not path.is_file():
        raise PointsError(f"points file {path} is missing")
    rows = read_csv(path)
    if not rows:
        raise PointsError(f"points file {path} is empty")
    missing = [column for column in COLUMNS if column not in rows[0]]
    if missing:
        raise PointsError(f"points file {path} has no column {', '.join(missing)}")
    found, seen = [], set()
    for number, row in enumerate(rows, start=2):
        where = f"points file {path} line {number}"
        item = _parsed(row, where)
        if item["cell"] != cell:
            continue
        key = identity(item)
        if key in seen:
            raise PointsError(f"{where}: {key} is there twice")
        seen.add(key)
        found.append(item)
    if not any(item["kind"] == "ray" for item in found):
        raise PointsError(f"points file {path} has no rays of {cell}")
    return found


def steps(path, cell):
    """{ray_key or arc_key: the maximum time step in seconds that the full run traced it at}."""
    found = {}
    for item in read(path, cell):
        if item["kind"] != "entry":
            found[identity(item)] = item["step_ps"] * PS
    return found


# Rows for the off-grid check

def constraint_rows(points_rows, cell):
    """constraints.csv rows of the full run's points, as read_csv gives them: asymptotes, the knee or line
    point, its bounds and the pair it writes before any guard."""
    rays = {(item["edge"], *(item[column] for column in SLEWS), item["ray"]): item
            for item in points_rows if item["kind"] == "ray" and item["cell"] == cell}
    kinds = ("knee", *contour.WRITTEN_LINES)
    points = sorted({key[:4] for key in rays if key[4] in kinds})
    if not points:
        raise PointsError(f"the points of {cell} hold no knee or line ray")
    rows = []
    for edge, clock, lead, trail in points:
        where = f"{cell} {edge} D at {clock:g}/{lead:g}/{trail:g} ns"
        found = [kind for kind in kinds if (edge, clock, lead, trail, kind) in rays]
        if len(found) != 1:
            raise PointsError(f"{where}: the points hold {' and '.join(found)} rays, not one point")
        point = found[0]
        item = rays[edge, clock, lead, trail, point]
        setup, hold = rays.get((edge, clock, lead, lead, "setup")), rays.get((edge, clock, trail, trail, "hold"))
        if setup is None or hold is None:
            raise PointsError(f"{where}: no equal-slew {'setup' if setup is None else 'hold'} ray for its asymptote")

        s, h, bound = item["zero_s_ps"], item["zero_h_ps"], item["bound_ps"]
        if point == "knee":
            written = (s + bound, h + bound)
        elif point == "hold_line":
            written = (s, h + bound)
        else:
            written = (s + bound, h)
        row = dict.fromkeys(CONSTRAINT_COLUMNS, "")
        row.update(cell=cell, edge=edge, clock_slew_ns=clock, lead_slew_ns=lead, trail_slew_ns=trail,
                   s_inf_ps=setup["zero_s_ps"], s_inf_bound_ps=setup["bound_ps"],
                   h_inf_ps=hold["zero_h_ps"], h_inf_bound_ps=hold["bound_ps"],
                   timestep_measured=item["timestep_measured"], s_written_ps=written[0], h_written_ps=written[1],
                   point=point, status=item["status"])
        if point == "knee":
            row.update(s_knee_ps=s, h_knee_ps=h, knee_bound_ps=bound, knee_timestep_ps=item["timestep_ps"])
        else:
            row.update(line_s_ps=s, line_h_ps=h, line_bound_ps=bound, line_timestep_ps=item["timestep_ps"])
        rows.append({column: _text(value) for column, value in row.items()})
    return rows


def contour_rows(points_rows, cell):
    """contours.csv rows of the full run's rays with a zero, as read_csv gives them."""
    rows = []
    for item in points_rows:
        if item["kind"] != "ray" or item["cell"] != cell:
            continue
        row = dict.fromkeys(CONTOUR_SHAPE, "")
        row.update({column: item[column] for column in ("cell", "edge", *SLEWS, "ray", "line_ps", "zero_s_ps", "zero_h_ps",
                                                       "timestep_ps", "bound_ps", "timestep_measured", "step_ps")})
        rows.append({column: _text(value) for column, value in row.items()})
    return rows


# Sample against full

def compare(points_path, full_lib_path, sample_folder, cell):
    """Judges a sample run of one cell against the full run's points and Liberty and writes sample_check.csv
    into the sample folder; returns (passed count, failed rows), read back from that file."""
    points = read(points_path, cell)
    _same_entries(points, points_path, full_lib_path, cell)
    folder = Path(sample_folder)
    rays = [row for row in _rows(folder / "contours.csv", SAMPLE_RAY_COLUMNS) if row["cell"] == cell]
    arcs = [row for row in _rows(folder / "arcs.csv", SAMPLE_ARC_COLUMNS) if row["cell"] == cell]
    found = (_ray_checks(points, rays, cell, folder) + _arc_checks(points, [row for row in arcs if row["bound"]], cell)
             + _table_checks(full_lib_path, [row for row in arcs if not row["bound"]], cell))
    found = [{column: _text(row.get(column)) for column in CHECK_COLUMNS} for row in found]
    path = folder / "sample_check.csv"
    write_csv(path, found, CHECK_COLUMNS)

    # The verdict comes from the file as written.
    return judge(read_csv(path), {tuple(row[column] for column in CHECK_KEY) for row in found})


def _same_entries(points, points_path, lib_path, cell):
    """Fails unless the points file holds exactly the setup, hold, recovery and removal entries of the Liberty
    file, so a points file left from another library is never judged against this one, and unless each
    recovery and removal entry is its arc's value plus its guard."""
    try:
        tables = liberty.read_constraints(lib_path, cell, optional=True)
        reset_pins = {item["pin"] for item in points if item["kind"] == "arc" and item["table"] in RESET_TABLES}
        for pin in reset_pins:
            tables.update({(timing_type, "rise_constraint"): table
                           for timing_type, table in read_reset_tables(lib_path, cell, pin).items()})
    except BlameshiftError as error:
        raise PointsError(str(error)) from None
    written = {("entry", timing_type, table, number_key(clock), number_key(data)): values[i][j]
               for (timing_type, table), (clocks, datas, values) in tables.items()
               for i, clock in enumerate(clocks) for j, data in enumerate(datas)}
    held = {identity(item): item["value"] for item in points if item["kind"] == "entry"}
    for key in sorted(set(written) | set(held), key=str):
        if key not in held or key not in written or not math.isclose(held[key], written[key], rel_tol=1e-6, abs_tol=1e-9):
            _, timing_type, table, clock, data = key
            raise PointsError(f"{points_path} and {lib_path} differ at {timing_type} {table} {clock:g}/{data:g} ns "
                              f"({held.get(key)} against {written.get(key)} ns); write the points file again from the run "
                              f"that wrote the library")

    # Recovery and removal entries against the run's values and their guards
    arcs = {(item["table"], number_key(item["index_1"]), number_key(item["index_2"])): item
            for item in points if item["kind"] == "arc" and item["table"] in RESET_TABLES}
    for item in points:
        if item["kind"] != "entry" or item["timing_type"] not in RESET_TABLES:
            continue
        key = (item["timing_type"], number_key(item["index_1"]), number_key(item["index_2"]))
        arc = arcs.get(key)
        if arc is None:
            raise PointsError(f"{points_path}: the {key[0]} entry at {key[1]:g}/{key[2]:g} ns has no arc row")
        if not math.isclose(item["value"], arc["value"] + item["guard_ps"] / 1000, rel_tol=0, abs_tol=RESET_ROUNDING):
            raise PointsError(f"{points_path}: the {key[0]} entry at {key[1]:g}/{key[2]:g} ns is {item['value']:g} ns, not "
                              f"its arc's {arc['value']:g} ns plus its {item['guard_ps']:g} ps guard")


def _ray_checks(points, rows, cell, folder):
    full = {identity(item): item for item in points if item["kind"] == "ray"}
    sample, empty, clocks, datas = {}, set(), set(), set()
    for number, row in enumerate(rows, start=2):
        try:
            key = ray_key(row["edge"], *(row[column] for column in SLEWS), row["ray"], row["line_ps"])
        except (TypeError, ValueError):
            raise PointsError(f"{folder}/contours.csv line {number}: the ray's slews or line are not numbers") from None
        clocks.add(key[2])
        datas |= {key[3], key[4]}
        if row["zero_s_ps"] and row["zero_h_ps"]:
            sample[key] = row
        else:
            empty.add(key)
    if not sample:
        raise PointsError(f"{folder}/contours.csv has no ray of {cell} with a zero")

    checks = []
    for key, row in sample.items():
        check = {"cell": cell, "kind": "ray", **{column: row[column] for column in ("edge", *SLEWS, "ray", "line_ps")},
                 "unit": "ps", "status": "fail"}
        side = figure(row["ray"])
        item = full.get(key)
        if side is None:
            check["note"] = f"{row['ray']!r} is not a ray kind"
        elif item is None:
            check["note"] = "the full run has no such ray"
        else:
            column = f"zero_{side}_ps"
            check.update(full=item[column], note=column)
            try:
                value, bound = float(row[column]), float(row["bound_ps"])
            except ValueError:
                value = bound = math.nan
            if not (math.isfinite(value) and 0 <= bound < math.inf):
                check["note"] = f"the sample's {column} or bound_ps is not a finite number"
            else:
                error, limit = abs(value - item[column]), bound + item["bound_ps"]
                check.update(sample=row[column], error=f"{error:.9g}", limit=f"{limit:.9g}",
                             status="pass" if error <= limit else "fail")
        checks.append(check)

    # Full rays on the sample's grid that the sample lacks
    for key, item in full.items():
        if key not in sample and key[2] in clocks and key[3] in datas and key[4] in datas:
            column = f"zero_{figure(item['ray'])}_ps"
            checks.append({"cell": cell, "kind": "ray", "edge": item["edge"], **{column_: item[column_] for column_ in SLEWS},
                           "ray": item["ray"], "line_ps": item["line_ps"], "full": item[column], "unit": "ps",
                           "status": "fail", "note": "the sample ray found no zero" if key in empty
                           else "the sample has no such ray"})
    return checks


def _arc_checks(points, rows, cell):
    """Bisected arcs (pulse widths, recovery, removal) against the full run's, within the sum of their bounds."""
    full = {identity(item): item for item in points if item["kind"] == "arc"}
    sample, grids, checks = {}, {}, []
    for row in rows:
        try:
            key = arc_key(row["table"], row["pin"], row["related_pin"], row["index_1"], row["index_2"])
        except (TypeError, ValueError):
            key = None
        check = {"cell": cell, "kind": "arc",
                 **{column: row[column] for column in ("table", "pin", "related_pin", "index_1", "index_2", "unit")},
                 "status": "fail"}
        item = full.get(key)
        if key is None:
            check["note"] = "the sample arc's index is not a number"
        elif item is None:
            check["note"] = "the full run has no such arc"
        elif item["unit"] != row["unit"]:
            check.update(full=item["value"], note=f"the full run's arc is in {item['unit']}")
        else:
            try:
                value, bound = float(row["value"]), float(row["bound"])
            except ValueError:
                value = bound = math.nan
            check["full"] = item["value"]
            if not (math.isfinite(value) and 0 <= bound < math.inf):
                check["note"] = "the sample's value or bound is not a finite number"
            else:
                error, limit = abs(value - item["value"]), bound + item["bound"]
                check.update(sample=row["value"], error=f"{error:.9g}", limit=f"{limit:.9g}",
                             status="pass" if error <= limit else "fail")
        checks.append(check)
        if key is not None:
            sample[key] = row
            grid = grids.setdefault(key[1:4], (set(), set()))
            grid[0].add(key[4])
            grid[1].add(key[5])

    # Full arcs on the sample's grid that the sample lacks, and whole tables that it lacks
    absent = set()
    for key, item in full.items():
        base = {"cell": cell, "kind": "arc", **{column: item[column] for column in ("table", "pin", "related_pin")},
                "unit": item["unit"], "status": "fail"}
        grid = grids.get(key[1:4])
        if grid is None:
            if key[1:4] not in absent:
                absent.add(key[1:4])
                checks.append(dict(base, note="the sample has no row of this table"))
        elif key not in sample and key[4] in grid[0] and key[5] in grid[1]:
            checks.append(dict(base, index_1=item["index_1"], index_2=item["index_2"], full=item["value"],
                               note="the sample has no such arc"))
    return checks


_PIN = re.compile(r"\n    pin \(\"([^\"]+)\"\) \{(.*?)\n    \}", re.S)


def _pins(lib_path, cell):
    """{pin: (direction, {rise_capacitance/fall_capacitance: pF})} of one cell of a written Liberty file."""
    path = Path(lib_path)
    try:
        text, start = liberty.cell_text(path, cell)
    except liberty.LibertyError as error:
        raise PointsError(str(error)) from None
    pins = {}
    for match in _PIN.finditer(text, start):
        direction = re.search(r"direction\s*:\s*(\w+)", match[2])
        found = re.findall(r"\b(rise_capacitance|fall_capacitance)\s*:\s*([^;\s]+)\s*;", match[2])
        try:
            pins[match[1]] = (direction[1] if direction else None, {table: float(value) for table, value in found})
        except ValueError:
            raise PointsError(f"{path}: a capacitance of {cell} pin {match[1]} is not a number") from None
    return pins


def _lookup(found, row):
    """(full value, note) of a sample's delay or transition row in the full Liberty's tables of its pin."""
    tables = [table for (related, _, name), table in found.items()
              if related == row["related_pin"] and name == row["table"]]
    if len(tables) != 1:
        return None, (f"the full Liberty has {'no' if not tables else 'more than one'} {row['table']} of {row['pin']} "
                      f"from {row['related_pin']}")
    index_1, index_2, values = tables[0]
    try:
        i = [number_key(value) for value in index_1].index(number_key(row["index_1"]))
        j = [number_key(value) for value in index_2].index(number_key(row["index_2"]))
    except (TypeError, ValueError):
        return None, f"the full table has no index point {row['index_1']}/{row['index_2']}"
    return values[i][j], ""


def _table_checks(lib_path, rows, cell):
    """Delays, transitions and capacitances of the sample against the full Liberty at the same index points,
    within 1% of the full value."""
    pins = _pins(lib_path, cell)
    try:
        tables = {pin: liberty.read_pin_tables(lib_path, cell, pin) for pin, (direction, _) in pins.items()
                  if direction == "output"}
    except BlameshiftError as error:
        raise PointsError(str(error)) from None

    checks, seen = [], set()
    for row in rows:
        check = {"cell": cell, **{column: row[column] for column in ("table", "pin", "related_pin", "index_1", "index_2",
                                                                      "unit")}, "status": "fail"}
        if row["table"].endswith("capacitance"):
            check["kind"], unit = "capacitance", "pF"
            seen.add(("capacitance", row["pin"], row["table"]))
            full = pins.get(row["pin"], (None, {}))[1].get(row["table"])
            note = "" if full is not None else f"the full Liberty has no {row['table']} of {row['pin']}"
        else:
            check["kind"], unit = "table", "ns"
            seen.add(("table", row["pin"], row["related_pin"], row["table"]))
            full, note = _lookup(tables.get(row["pin"], {}), row)
        check.update(full=full, note=note)
        try:
            value = float(row["value"])
        except ValueError:
            value = math.nan
        if full is None:
            pass
        elif row["unit"] != unit:
            check["note"] = f"the sample's unit is {row['unit']!r}, not {unit}"
        elif not math.isfinite(value):
            check["note"] = f"the sample's value {row['value']!r} is not a finite number"
        else:
            error, limit = abs(value - full), TABLE_LIMIT * abs(full)
            check.update(sample=row["value"], error=f"{error:.9g}", limit=f"{limit:.9g}",
                         status="pass" if error <= limit else "fail")
        checks.append(check)

    # Tables and capacitances of the full Liberty that the sample lacks
    for pin, found in tables.items():
        for related, _, table in found:
            if ("table", pin, related, table) not in seen:
                checks.append({"cell": cell, "kind": "table", "table": table, "pin": pin, "related_pin": related,
                               "unit": "ns", "status": "fail", "note": "the sample has no row of this table"})
    for pin, (_, capacitances) in pins.items():
        for table in capacitances:
            if ("capacitance", pin, table) not in seen:
                checks.append({"cell": cell, "kind": "capacitance", "table": table, "pin": pin, "unit": "pF",
                               "status": "fail", "note": "the sample has no such capacitance"})
    return checks


def judge(rows, expected):
    """(passed count, failed rows) of sample_check.csv rows, recomputed from their own numbers; expected holds
    the key (CHECK_KEY) of every row that must be there."""
    passed, failed, seen = 0, [], set()
    for row in rows:
        key = tuple(row.get(column) for column in CHECK_KEY)
        reason = "the row is there twice" if key in seen else _reason(row)
        seen.add(key)
        if reason is None:
            passed += 1
        else:
            failed.append(dict(row, note=reason))
    for key in sorted(expected - seen, key=str):
        failed.append(dict(zip(CHECK_KEY, key), status="fail", note="the row is missing from sample_check.csv"))
    return passed, failed


def _reason(row):
    """None for a row that passes, else why it fails."""
    if None in row or None in row.values():
        return "the row does not have the header's fields"
    if row["kind"] not in CHECK_KINDS:
        return f"kind is {row['kind']!r}, not one of {', '.join(CHECK_KINDS)}"
    if row["status"] != "pass":
        return row["note"] or f"status is {row['status']!r}"
    try:
        full, sample, limit = (float(row[column]) for column in ("full", "sample", "limit"))
    except ValueError:
        return "a passing row's full, sample or limit is not a number"
    if not (math.isfinite(full) and math.isfinite(sample) and 0 <= limit < math.inf):
        return "a passing row's full, sample or limit is not a finite number"
    if abs(full - sample) > limit:
        return f"the row passes, but its error {abs(full - sample):.6g} {row['unit']} is over its limit"
    return None


def describe(row):
    """One line of a failed row."""
    if row.get("kind") == "ray":
        place = (f"{row.get('edge')} D at {row.get('clock_slew_ns')}/{row.get('lead_slew_ns')}/{row.get('trail_slew_ns')} ns "
                 f"{row.get('ray')}" + (f" at line {row['line_ps']} ps" if row.get("line_ps") else ""))
    else:
        index = "/".join(row[column] for column in ("index_1", "index_2") if row.get(column))
        place = (f"{row.get('table')} of {row.get('pin')}" + (f" from {row['related_pin']}" if row.get("related_pin") else "")
                 + (f" at {index}" if index else ""))
    numbers = ", ".join(f"{column} {row[column]}" for column in ("full", "sample", "error", "limit") if row.get(column))
    unit = f" {row['unit']}" if numbers and row.get("unit") else ""
    return f"FAILS {row.get('kind')} {place}" + (f": {numbers}{unit}" if numbers else "") + f" ({row.get('note')})"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m blameshift.points",
                                     description="A full run's points file, and a sample run checked against it.")
    commands = parser.add_subparsers(dest="command", required=True)
    written = commands.add_parser("write", help="write the points file of one cell of a full run")
    written.add_argument("--run", required=True, help="the full run's name or folder")
    written.add_argument("--cell", required=True)
    written.add_argument("--lib", required=True, help="the Liberty file written from that run")
    written.add_argument("--out", required=True, help="the points file, lib/KIT_CORNER/CELL.points.csv")
    compared = commands.add_parser("compare", help="check a sample run against a points file and its Liberty")
    compared.add_argument("--points", required=True)
    compared.add_argument("--lib", required=True, help="the full Liberty file")
    compared.add_argument("--run", required=True, help="the sample run's name or folder")
    compared.add_argument("--cell", required=True)
    args = parser.parse_args(argv)

    if args.command == "write":
        try:
            path = write(args.run, args.cell, args.lib, args.out)
        except BlameshiftError as error:
            print(f"points: {error}", file=sys.stderr)
            return 1
        print(f"wrote {path}, generated from run {args.run} and {args.lib}")
        return 0

    try:
        passed, failed = compare(args.points, args.lib, folder_of(args.run), args.cell)
    except BlameshiftError as error:
        print(f"sample against full, {args.cell}: the check could not run: {error}")
        return 1
    for row in failed:
        print(describe(row))
    print(f"sample against full, {args.cell}: {passed} passed, {len(failed)} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
