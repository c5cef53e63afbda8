"""The diff of two run folders, with every contour move set beside the device quantities that moved.

We pair the figures of both runs point by point and call a point moved when it shifted by more than
the sum of its two bounds. Where the baseline folder holds knob sensitivities, we turn them into
J = R M^-1 and give each moved quantity its share J Δq of the move, and the largest share is blamed.
A replay folder is read here too, and its moves go beside the candidate's. The replay module imports
this one and never the other way round, so a diff does not pull in the simulation side.
"""

import csv
import hashlib
import json
import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from . import BlameshiftError
from .cache import CacheError, hash_file
from .folders import folder_of, read_csv, write_csv


class BlameError(BlameshiftError):
    pass


# Quantity kinds: monitors.csv column, unit of the change, resolution
KINDS = {
    "threshold": ("vt_lin_v", "mV", 1.0),
    "current_factor": ("current_factor_us", "%", 0.5),
    "dibl": ("dibl_mv_per_v", "mV/V", 1.0),
}
READING_UNITS = {"threshold": "mV", "current_factor": "µS", "dibl": "mV/V"}

# Constraint figures: value column, bound column
FIGURES = {
    "s_inf": ("s_inf_ps", "s_inf_bound_ps"),
    "h_inf": ("h_inf_ps", "h_inf_bound_ps"),
    "s_knee": ("s_knee_ps", "knee_bound_ps"),
    "h_knee": ("h_knee_ps", "knee_bound_ps"),
}
BRANCH = re.compile(r"(setup|hold)_branch_([1-9][0-9]*)")
LINE_TOLERANCE_PS = 0.005
CONDITION_LIMIT = 100.0

SLEWS = ("clock_slew_ns", "lead_slew_ns", "trail_slew_ns")
POINT = ("cell", "edge") + SLEWS
CONSTRAINT_COLUMNS = POINT + tuple(column for pair in FIGURES.values() for column in pair) + ("status",)
CONTOUR_COLUMNS = POINT + ("ray", "line_ps", "zero_s_ps", "zero_h_ps", "bound_ps")
MONITOR_COLUMNS = ("model", "w_um", "l_um") + tuple(column for column, _, _ in KINDS.values())
KNOB_COLUMNS = ("knob", "quantity", "change")
RESPONSE_COLUMNS = POINT + ("figure", "knob", "move_ps")
MANIFEST_KEYS = ("kit", "corner", "name", "settings", "model_files", "candidate", "cells")

DIFF_COLUMNS = ["cell", "arc", "edge", "clock_slew_ns", "lead_slew_ns", "trail_slew_ns", "figure", "base_ps", "cand_ps",
                "move_ps", "bound_ps", "status", "shares", "explained_ps", "residual_ps", "explained", "blamed"]
QUANTITY_COLUMNS = ["quantity", "unit", "base", "cand", "change", "moved"]
EXPECT_KEYS = {"blamed", "least_moved", "all_met", "explained", "change", "replayed"}
REPLAY_DIFF_COLUMNS = ["replay_move_ps", "replay_bound_ps", "replay_residual_ps", "replay_limit_ps", "replay_explained",
                       "replay_shares", "interaction_ps", "linear_blamed"]
# With explained = true the residual of a moved point may be its bound sum or this share of its move.
EXPLAINED = 0.10

# Differences of values printed to six digits carry float noise near a resolution or bound,
# so they are rounded to this many decimals before any strict comparison.
DECIMALS = 9


@dataclass
class Entry:
    value: float | None
    bound: float | None
    met: bool
    line: float | None = None


@dataclass
class Run:
    folder: Path
    manifest: dict
    cells: list
    figures: dict                     # {(point, figure): Entry}
    readings: dict                    # {quantity: value in its reading unit}
    geometry: dict                    # {model: (w_um, l_um)}

    @property
    def name(self):
        return self.manifest["name"]


@dataclass
class Diff:
    base: Run
    cand: Run
    quantities: list
    rows: list
    condition: float | None = None
    unpaired: list = field(default_factory=list)
    replay: object = None             # the full replay's Run, where one was given
    singles: dict = field(default_factory=dict)


# Reading a run folder

def _number(text, where, column, empty=False):
    """A float, or None for an empty cell where empty is allowed."""
    text = "" if text is None else str(text).strip()
    if not text:
        if empty:
            return None
        raise BlameError(f"{where}: {column} is empty")
    try:
        return float(text)
    except ValueError:
        raise BlameError(f"{where}: {column} is {text!r}, not a number") from None


def _slew(text, where, column):
    value = _number(text, where, column)
    if not math.isfinite(value):
        raise BlameError(f"{where}: {column} is {text!r}, not a slew")
    return f"{value:.6g}"


def _table(path, columns):
    if not path.is_file():
        raise BlameError(f"{path} is missing")
    with open(path, newline="") as handle:
        header = next(csv.reader(handle), None)
    if header is None:
        raise BlameError(f"{path} is empty, not even a header")
    missing = [column for column in columns if column not in header]
    if missing:
        raise BlameError(f"{path} has no column {', '.join(missing)}")
    return read_csv(path)


def _point(row, where):
    if row["edge"] not in ("rise", "fall"):
        raise BlameError(f"{where}: edge is {row['edge']!r}, not rise or fall")
    if not row["cell"]:
        raise BlameError(f"{where}: cell is empty")
    return (row["cell"], row["edge"]) + tuple(_slew(row[column], where, column) for column in SLEWS)


def _manifest(folder):
    path = folder / "manifest.json"
    if not path.is_file():
        raise BlameError(f"{path} is missing")
    try:
        manifest = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise BlameError(f"{path} can't be read: {error}") from None
    if not isinstance(manifest, dict):
        raise BlameError(f"{path} holds no JSON object")
    missing = [key for key in MANIFEST_KEYS if key not in manifest]
    if missing:
        raise BlameError(f"{path} has no {', '.join(missing)}")
    if not isinstance(manifest["settings"], dict):
        raise BlameError(f"{path}: settings is not a table")
    if not isinstance(manifest["model_files"], dict):
        raise BlameError(f"{path}: model_files is not a table of file hashes")
    cells = manifest["cells"]
    if not isinstance(cells, list) or not all(isinstance(entry, dict) and "cell" in entry for entry in cells):
        raise BlameError(f"{path}: cells is not a list of objects with a cell")
    candidate = manifest["candidate"]
    if candidate is not None and not (isinstance(candidate, dict) and "name" in candidate and "description" in candidate):
        raise BlameError(f"{path}: candidate is neither null nor an object with name and description")
    return manifest


def _constraints(folder, cells, figures):
    path = folder / "constraints.csv"
    statuses = {}
    for number, row in enumerate(_table(path, CONSTRAINT_COLUMNS), start=2):
        where = f"{path} line {number}"
        point = _point(row, where)
        if point[0] not in cells:
            raise BlameError(f"{where}: cell {point[0]} is not among the manifest's cells")
        if point in statuses:
            raise BlameError(f"{where}: the point is in constraints.csv twice")
        if row["status"] not in ("met", "unmet"):
            raise BlameError(f"{where}: status is {row['status']!r}, not met or unmet")
        statuses[point] = row["status"] == "met"
        for figure, (column, bound_column) in FIGURES.items():
            value = _number(row[column], where, column, empty=True)
            bound = _number(row[bound_column], where, bound_column, empty=True)
            figures[point, figure] = _entry(value, bound, statuses[point])
    return statuses


def _entry(value, bound, met, line=None):
    # An infinite value or bound is how write_csv records a zero or bound that was not found.
    found = value is not None and bound is not None and math.isfinite(value) and math.isfinite(bound)
    return Entry(value if found else None, bound if found else None, met and found, line)


def _contours(folder, statuses, figures):
    path = folder / "contours.csv"
    for number, row in enumerate(_table(path, CONTOUR_COLUMNS), start=2):
        match = BRANCH.fullmatch(row["ray"])
        if not match:
            continue
        where = f"{path} line {number}"
        point = _point(row, where)
        if point not in statuses:
            raise BlameError(f"{where}: ray {row['ray']} has no row of its point in constraints.csv")
        if (point, row["ray"]) in figures:
            raise BlameError(f"{where}: ray {row['ray']} is in contours.csv twice")
        line = _number(row["line_ps"], where, "line_ps")
        if not math.isfinite(line):
            raise BlameError(f"{where}: line_ps is {row['line_ps']!r}, not a line")
        column = "zero_s_ps" if match[1] == "setup" else "zero_h_ps"
        value = _number(row[column], where, column, empty=True)
        bound = _number(row["bound_ps"], where, "bound_ps", empty=True)
        figures[point, row["ray"]] = _entry(value, bound, statuses[point], line)


def _monitors(folder):
    """Each model's quantities at its drawn length, the widest row there."""
    path = folder / "monitors.csv"
    return readings(_table(path, MONITOR_COLUMNS), path, first_line=2)


def _geometry(row, where):
    """The words of a row's geometry column; a file without the column holds monitor rows only."""
    if "geometry" not in row:
        return {"monitor"}
    text = row["geometry"] or ""
    words = set(text.split())
    if not words or words - {"monitor", "cell"}:
        raise BlameError(f"{where}: geometry is {text!r}, not monitor, cell or both")
    return words


def _monitor_row(row, where):
    """{column: value} of one monitor row; an empty model or a number that is garbled or not finite fails."""
    if not row["model"]:
        raise BlameError(f"{where}: model is empty")
    numbers = {column: _number(row[column], where, column) for column in MONITOR_COLUMNS[1:]}
    bad = [column for column, value in numbers.items() if not math.isfinite(value)]
    if bad:
        raise BlameError(f"{where}: {bad[0]} is {row[bad[0]]!r}, not a reading")
    return numbers


def _rows_of(rows, path, first_line, geometry):
    """(where, row, numbers) of each row read at a geometry of that kind (monitor or cell)."""
    for number, row in enumerate(rows, start=first_line):
        where = f"{path} line {number}"
        if geometry in _geometry(row, where):
            yield where, row, _monitor_row(row, where)


def _in_reading_units(numbers):
    """{quantity kind: reading in mV, uS or mV/V} of one parsed monitor row."""
    return {kind: numbers[column] * (1000.0 if kind == "threshold" else 1.0) for kind, (column, _, _) in KINDS.items()}


def readings(rows, path, first_line=1):
    """({MODEL:quantity: reading in mV, uS or mV/V}, {model: (W, L)}) of monitor rows, each model read at its
    drawn length (the least L) and the widest row there; path names the rows' source in messages.
    Rows read only at a cell's geometry are left out."""
    chosen = {}
    for where, row, numbers in _rows_of(rows, path, first_line, "monitor"):
        place = (-numbers["l_um"], numbers["w_um"])
        earlier = chosen.get(row["model"])
        if earlier is not None and earlier[0] == place:
            raise BlameError(f"{where}: {row['model']} is read twice at {numbers['w_um']:g}/{numbers['l_um']:g} um")
        if earlier is None or place > earlier[0]:
            chosen[row["model"]] = (place, numbers)
    if not chosen:
        raise BlameError(f"{path} holds no reading")
    readings, geometry = {}, {}
    for model, (_, numbers) in sorted(chosen.items()):
        geometry[model] = (numbers["w_um"], numbers["l_um"])
        readings.update({f"{model}:{kind}": value for kind, value in _in_reading_units(numbers).items()})
        if numbers["current_factor_us"] <= 0:
            raise BlameError(f"{path}: {model} has a current factor of {numbers['current_factor_us']:g} uS, "
                             "so its relative change can't be taken")
    return readings, geometry


def cell_readings(rows, path, first_line=1):
    """{(model, W, L): {quantity: reading in mV, uS or mV/V}} of the rows read at a cell's geometry,
    empty for a file from before cell rows; path names the rows' source in messages."""
    found = {}
    for where, row, numbers in _rows_of(rows, path, first_line, "cell"):
        key = (row["model"], numbers["w_um"], numbers["l_um"])
        if key in found:
            raise BlameError(f"{where}: {row['model']} is read twice at {numbers['w_um']:g}/{numbers['l_um']:g} um")
        if numbers["current_factor_us"] <= 0:
            raise BlameError(f"{where}: {row['model']} has a current factor of {numbers['current_factor_us']:g} uS, "
                             "so its relative change can't be taken")
        found[key] = _in_reading_units(numbers)
    return found


def load(folder):
    """A run folder's manifest, figures and monitor readings; anything missing or garbled fails."""
    folder = Path(folder)
    if not folder.is_dir():
        raise BlameError(f"run folder {folder} is missing")
    manifest = _manifest(folder)
    cells = [entry["cell"] for entry in manifest["cells"]]
    figures = {}
    statuses = _constraints(folder, set(cells), figures)
    _contours(folder, statuses, figures)
    readings, geometry = _monitors(folder)
    return Run(folder, manifest, cells, figures, readings, geometry)


def manifest_digest(folder):
    """SHA-256 of the parts of a run's manifest that say what it is, so a replay knows its baseline and candidate."""
    manifest = json.loads((Path(folder) / "manifest.json").read_text())
    stable = {key: manifest.get(key) for key in MANIFEST_KEYS}
    return hashlib.sha256(json.dumps(stable, sort_keys=True).encode()).hexdigest()


# Refusals

def _first_difference(base, cand, path=()):
    """The dotted key path where two settings first differ, or None."""
    if isinstance(base, dict) and isinstance(cand, dict):
        for key in sorted(set(base) | set(cand), key=str):
            if key not in base or key not in cand:
                return ".".join(map(str, path + (key,)))
            found = _first_difference(base[key], cand[key], path + (key,))
            if found:
                return found
        return None
    if base != cand:
        return ".".join(map(str, path)) or "settings"
    return None


def _check_pair(base, cand):
    for key in ("kit", "corner"):
        if base.manifest[key] != cand.manifest[key]:
            raise BlameError(f"runs of different kits (or corners) can't be diffed: {base.name} is {key} "
                             f"{base.manifest[key]!r}, {cand.name} is {cand.manifest[key]!r}")
    differs = _first_difference(base.manifest["settings"], cand.manifest["settings"])
    if differs:
        raise BlameError(f"the runs were made with different settings, first at {differs}")
    for run in (base, cand):
        for name, recorded in sorted(run.manifest["model_files"].items()):
            if not Path(name).is_file():
                raise BlameError(f"model file {name} of run {run.name} is gone")
            try:
                now = hash_file(name)
            except (OSError, CacheError) as error:
                raise BlameError(f"model file {name} of run {run.name} can't be hashed: {error}") from None
            if now != recorded:
                raise BlameError(f"model file {name} has changed since run {run.name} recorded it")
    if set(base.readings) != set(cand.readings):
        only = sorted(set(base.readings) ^ set(cand.readings))
        raise BlameError(f"the runs read different models or quantities, for example {only[0]}")
    for model, place in base.geometry.items():
        if cand.geometry[model] != place:
            raise BlameError(f"{model} is read at {place[0]:g}/{place[1]:g} um in {base.name} and at "
                             f"{cand.geometry[model][0]:g}/{cand.geometry[model][1]:g} um in {cand.name}")


# Quantities

def _kind(quantity):
    return quantity.rsplit(":", 1)[1]


def change_of(quantity, base, cand):
    """Change in the quantity's own unit: mV, % of the baseline current factor, or mV/V."""
    if _kind(quantity) == "current_factor":
        return round(100.0 * (cand / base - 1.0), DECIMALS)
    return round(cand - base, DECIMALS)


def moved_quantity(quantity, change):
    return abs(change) > KINDS[_kind(quantity)][2]


def _quantities(base, cand):
    rows = []
    for quantity in sorted(base.readings):
        change = change_of(quantity, base.readings[quantity], cand.readings[quantity])
        rows.append({"quantity": quantity, "unit": KINDS[_kind(quantity)][1], "base": base.readings[quantity],
                     "cand": cand.readings[quantity], "change": change, "moved": moved_quantity(quantity, change)})
    return rows


# Sensitivities

def sensitivity(matrix, quantities, responses):
    """{figure: row of J}, where matrix[k][q] is knob k's change of quantity q and responses[figure]
    holds the figure's move under each knob, in the matrix's row order. A knob's move is the sum
    of J times its quantity changes, so each row j solves matrix j = moves.

    Returns (J rows, condition number of M with each quantity column scaled by its resolution).
    """
    matrix = numpy.asarray(matrix, dtype=float)
    count = len(quantities)
    if matrix.shape != (count, count):
        raise BlameError(f"the knob matrix M is {matrix.shape[0]} by {matrix.shape[1]}, not square over "
                         f"its {count} quantities")
    scaled = matrix / numpy.array([KINDS[_kind(quantity)][2] for quantity in quantities])
    singular = numpy.linalg.svd(scaled, compute_uv=False)
    condition = math.inf if singular[-1] == 0 else float(singular[0] / singular[-1])
    if not condition <= CONDITION_LIMIT:
        raise BlameError(f"the knob matrix M is singular or nearly so (condition number {condition:.4g} with each "
                         f"quantity scaled by its resolution, limit {CONDITION_LIMIT:g}), so its shares would be noise")
    rows = {}
    for figure, moves in responses.items():
        rows[figure] = dict(zip(quantities, numpy.linalg.solve(matrix, numpy.asarray(moves, dtype=float))))
    return rows, condition


def _sensitivities(base):
    """(J rows keyed by (point, figure), condition), or ({}, None) where the baseline has no knobs."""
    knobs_path, response_path = base.folder / "knobs.csv", base.folder / "response.csv"
    if not knobs_path.exists() and not response_path.exists():
        return {}, None
    for path in (knobs_path, response_path):
        if not path.is_file():
            raise BlameError(f"{path} is missing, while its partner file is there")

    changes = {}
    for number, row in enumerate(_table(knobs_path, KNOB_COLUMNS), start=2):
        where = f"{knobs_path} line {number}"
        key = (row["knob"], row["quantity"])
        for name in key:
            if name not in base.readings:
                raise BlameError(f"{where}: {name} is not a quantity of run {base.name}")
        if key in changes:
            raise BlameError(f"{where}: knob {key[0]} has two rows for {key[1]}")
        changes[key] = _number(row["change"], where, "change")
        if not math.isfinite(changes[key]):
            raise BlameError(f"{where}: change is {row['change']!r}, not a number")
    if not changes:
        raise BlameError(f"{knobs_path} holds no knob")
    knobs = sorted({knob for knob, _ in changes})
    quantities = sorted({quantity for _, quantity in changes})
    if knobs != quantities:
        raise BlameError(f"{knobs_path}: the knobs {', '.join(knobs)} do not aim at the quantities "
                         f"{', '.join(quantities)}, so M is not square")
    for knob in knobs:
        for quantity in quantities:
            if (knob, quantity) not in changes:
                raise BlameError(f"{knobs_path}: knob {knob} has no row for {quantity}")
    matrix = [[changes[knob, quantity] for quantity in quantities] for knob in knobs]

    moves = {}
    for number, row in enumerate(_table(response_path, RESPONSE_COLUMNS), start=2):
        where = f"{response_path} line {number}"
        point = _point(row, where)
        if row["figure"] not in FIGURES and not BRANCH.fullmatch(row["figure"]):
            raise BlameError(f"{where}: figure {row['figure']!r} is none of {', '.join(FIGURES)} or a branch ray")
        if row["knob"] not in knobs:
            raise BlameError(f"{where}: knob {row['knob']} is not in knobs.csv")
        found = moves.setdefault((point, row["figure"]), {})
        if row["knob"] in found:
            raise BlameError(f"{where}: {row['figure']} has two rows for knob {row['knob']}")
        found[row["knob"]] = _number(row["move_ps"], where, "move_ps")
        if not math.isfinite(found[row["knob"]]):
            raise BlameError(f"{where}: move_ps is {row['move_ps']!r}, not a number")
    responses = {}
    for (point, figure), found in moves.items():
        missing = [knob for knob in knobs if knob not in found]
        if missing:
            raise BlameError(f"{response_path}: {figure} at {_label(point)} has no row for knob {missing[0]}")
        responses[point, figure] = [found[knob] for knob in knobs]
    return sensitivity(matrix, quantities, responses)


# Attribution

def attribute(move, bound, changes, row):
    """(status, shares, explained, residual, blamed) of one point.

    move and bound are None for an unmet point, changes holds the moved quantities only, and row is the
    figure's row of J, or None without sensitivities. Shares are [(quantity, ps)], largest first.
    """
    if move is None:
        return "unmet", [], None, None, "unmet"
    moved = round(abs(move), DECIMALS) > round(bound, DECIMALS)
    status = "moved" if moved else "not moved"
    if row is None:
        blamed = ("no sensitivity" if changes else "unexplained") if moved else "none"
        return status, [], None, None, blamed
    missing = [quantity for quantity in changes if quantity not in row]
    if missing:
        raise BlameError(f"{missing[0]} moved, but the baseline has no knob for it, so its share can't be found")
    shares = sorted(((quantity, row[quantity] * change) for quantity, change in changes.items()),
                    key=lambda share: (-abs(share[1]), share[0]))
    explained = sum(share for _, share in shares)
    if not moved:
        blamed = "none"
    elif not shares:
        blamed = "unexplained"
    elif (len(shares) > 1 and shares[0][1] * shares[1][1] < 0
          and min(abs(shares[0][1]), abs(shares[1][1])) > abs(move)):
        # Two shares that cancel, each larger than the move itself, blame neither.
        blamed = f"opposing: {shares[0][0]}, {shares[1][0]}"
    elif len(shares) > 1 and round(abs(shares[0][1]) - abs(shares[1][1]), DECIMALS) <= round(bound, DECIMALS):
        blamed = f"tie: {shares[0][0]}, {shares[1][0]}"
    else:
        blamed = shares[0][0]
    return status, shares, explained, move - explained, blamed


def explained_by_shares(status, move, bound, residual):
    """yes or no for a moved point with shares: its residual is within its bound sum or a tenth of its move."""
    if status != "moved" or residual is None:
        return ""
    limit = max(bound, EXPLAINED * abs(move))
    return "yes" if round(abs(residual), DECIMALS) <= round(limit, DECIMALS) else "no"


def _arc(figure):
    return "setup_rising" if figure.startswith("s") else "hold_rising"


def _figure_order(figure):
    if figure in FIGURES:
        return (0, list(FIGURES).index(figure), 0)
    match = BRANCH.fullmatch(figure)
    return (1, 0 if match[1] == "setup" else 1, int(match[2]))


def _point_order(cells, point):
    cell = cells.index(point[0]) if point[0] in cells else len(cells)
    return (cell, point[0], point[1], *map(float, point[2:]))


def _order(cells):
    return lambda key: (*_point_order(cells, key[0]), _figure_order(key[1]))


def _label(point):
    return f"{point[0]} {point[1]} D, clock {point[2]} ns, setup edge {point[3]} ns, hold edge {point[4]} ns"


def _row_label(row):
    return f"{_label(tuple(row[column] for column in POINT))}, {row['figure']}"


# Replay beside the diff

def load_replay(folder, base, cand):
    """(full replay run, {quantity: single replay run}) of a replay folder, checked against its baseline and
    candidate runs by their manifests."""
    folder = Path(folder)
    path = folder / "replay.json"
    if not path.is_file():
        raise BlameError(f"{path} is missing; run blameshift replay first")
    try:
        record = json.loads(path.read_text())
        runs = record["runs"]
        digests = record["base_digest"], record["candidate_digest"]
    except (json.JSONDecodeError, UnicodeDecodeError, KeyError, TypeError) as error:
        raise BlameError(f"{path} can't be read: {error}") from None
    if digests[0] != manifest_digest(base.folder):
        raise BlameError(f"replay {folder} was made on another baseline than run {base.name}")
    if digests[1] != manifest_digest(cand.folder):
        raise BlameError(f"replay {folder} was made of another candidate than run {cand.name}")
    if not isinstance(runs, dict) or "full" not in runs:
        raise BlameError(f"{path} names no full replay")
    for run in runs.values():
        manifest = _manifest(folder_of(run))
        if manifest["settings"] != base.manifest["settings"] or manifest.get("base") != base.name:
            raise BlameError(f"replay run {manifest['name']} was not traced on the lines of run {base.name} "
                             "with its settings")
    full = load(folder_of(runs["full"]))
    singles = {label: load(folder_of(run)) for label, run in runs.items() if label != "full"}
    return full, singles


def _replay_move(run, base, key):
    """(move, bound) of one point of a replay against the baseline, or None where either is unmet."""
    old, new = base.figures.get(key), run.figures.get(key)
    if old is None or new is None or old.value is None or new.value is None or not (old.met and new.met):
        return None
    return new.value - old.value, new.bound


def attribute_replay(key, move, cand_bound, base, full, singles):
    """The replay's columns of one diff point: its move, the residual, whether it explains the candidate's
    move, each single replay's share, the interaction, and the label with the largest share."""
    replayed = _replay_move(full, base, key)
    if move is None or replayed is None:
        return {"replay_explained": "unmet"}, None
    replay_move, replay_bound = replayed
    residual = move - replay_move
    limit = max(cand_bound + replay_bound, EXPLAINED * abs(move))
    shares = []
    for label, run in sorted(singles.items()):
        single = _replay_move(run, base, key)
        if single is None:
            return {"replay_move_ps": replay_move, "replay_bound_ps": replay_bound, "replay_residual_ps": residual,
                    "replay_limit_ps": limit, "replay_explained": "yes" if abs(residual) <= limit else "no",
                    "replay_shares": f"{label} unmet"}, None
        shares.append((label, single[0]))
    shares.sort(key=lambda share: (-abs(share[1]), share[0]))
    columns = {"replay_move_ps": replay_move, "replay_bound_ps": replay_bound, "replay_residual_ps": residual,
               "replay_limit_ps": limit, "replay_explained": "yes" if abs(residual) <= limit else "no",
               "replay_shares": "; ".join(f"{label}={share:+.3f}" for label, share in shares),
               "interaction_ps": replay_move - sum(share for _, share in shares) if shares else None}
    return columns, (shares[0][0] if shares else None)


def reproduces(rows):
    """Points whose replay residual is past the bound sum of the candidate and the replay, for a knob candidate's
    replay, which is the same change and must reproduce every move."""
    found = []
    for row in rows:
        if row.get("replay_explained") == "unmet" or row.get("replay_residual_ps") is None:
            found.append((row, "unmet in the candidate or the replay"))
            continue
        limit = row["cand_bound_ps"] + row["replay_bound_ps"]
        if abs(row["replay_residual_ps"]) > limit:
            found.append((row, f"residual {row['replay_residual_ps']:+.3f} ps past {limit:.3f} ps"))
    return found


def diff(base_folder, cand_folder, replay_folder=None):
    """Every common point of two runs with its move, status, shares and blamed quantity; with a replay, its move,
    residual and single-quantity shares beside them, and the blame taken from the largest replay share."""
    base, cand = load(base_folder), load(cand_folder)
    _check_pair(base, cand)
    full, singles = load_replay(replay_folder, base, cand) if replay_folder is not None else (None, {})

    common = sorted(set(base.figures) & set(cand.figures), key=_order(base.cells))
    for key in common:
        lines = base.figures[key].line, cand.figures[key].line
        if lines[0] is not None and abs(lines[0] - lines[1]) > LINE_TOLERANCE_PS:
            raise BlameError(f"{key[1]} at {_label(key[0])} lies on line {lines[0]:g} ps in {base.name} and on "
                             f"{lines[1]:g} ps in {cand.name}, so the runs traced different rays")
    if not common:
        raise BlameError(f"runs {base.name} and {cand.name} have no point in common")
    unpaired = sorted(set(base.figures) ^ set(cand.figures), key=_order(base.cells))

    quantities = _quantities(base, cand)
    changes = {row["quantity"]: row["change"] for row in quantities if row["moved"]}
    rows_of_j, condition = _sensitivities(base)

    rows = []
    for point, figure in common:
        old, new = base.figures[point, figure], cand.figures[point, figure]
        both = old.value is not None and new.value is not None
        met = old.met and new.met
        move = new.value - old.value if both else None
        bound = old.bound + new.bound if both else None
        status, shares, explained, residual, blamed = attribute(
            move if met else None, bound, changes, rows_of_j.get((point, figure)))
        rows.append({"cell": point[0], "arc": _arc(figure), "edge": point[1], "clock_slew_ns": point[2],
                     "lead_slew_ns": point[3], "trail_slew_ns": point[4], "figure": figure,
                     "base_ps": old.value, "cand_ps": new.value, "move_ps": move, "bound_ps": bound, "status": status,
                     "shares": "; ".join(f"{quantity}={share:+.3f}" for quantity, share in shares),
                     "explained_ps": explained, "residual_ps": residual,
                     "explained": explained_by_shares(status, move, bound, residual), "blamed": blamed})
        if full is not None:
            columns, largest = attribute_replay((point, figure), move if met else None, new.bound if both else None,
                                                base, full, singles)
            rows[-1].update(columns, linear_blamed=blamed, cand_bound_ps=new.bound if both else None)
            if largest is not None and status == "moved":
                rows[-1]["blamed"] = largest
    return Diff(base, cand, quantities, rows, condition, unpaired, full, singles)


# Output

def _ps(value, sign=False):
    if value is None:
        return ""
    return f"{value:+.3f}" if sign else f"{value:.3f}"


def point_line(row):
    """One point as the report and the command print it."""
    text = f"{_row_label(row)} ({row['arc']}): {row['status']}"
    if row["move_ps"] is not None:
        text += f", move {_ps(row['move_ps'], True)} ps, bound {_ps(row['bound_ps'])} ps"
    if row["shares"]:
        text += f", shares {row['shares']}"
    if row["residual_ps"] is not None:
        text += f", residual {_ps(row['residual_ps'], True)} ps"
    if row["explained"]:
        text += f", explained {row['explained']}"
    if row.get("replay_move_ps") is not None:
        text += (f", replay move {_ps(row['replay_move_ps'], True)} ps, replay residual "
                 f"{_ps(row['replay_residual_ps'], True)} ps, replay explains {row['replay_explained']}")
        if row.get("replay_shares"):
            text += f", replay shares {row['replay_shares']}"
    elif row.get("replay_explained"):
        text += f", replay {row['replay_explained']}"
    return text + f", blamed {row['blamed']}"


def _reading(row):
    kind = _kind(row["quantity"])
    return f"{row['base']:.3f}", f"{row['cand']:.3f}", READING_UNITS[kind]


def report(result):
    base, cand = result.base, result.cand
    replayed_by = f" --replay {result.replay.name}" if result.replay is not None else ""
    lines = [f"<!-- Generated by `blameshift diff {base.name} {cand.name}{replayed_by}`; do not edit. -->",
             f"# Run {cand.name} against run {base.name}", ""]
    candidate = cand.manifest["candidate"]
    if candidate is None:
        lines.append(f"Run {cand.name} carries no candidate, so it is a second baseline of "
                     f"{cand.manifest['kit']} {cand.manifest['corner']}.")
    else:
        lines += [f"Run {cand.name} carries candidate {candidate['name']} on {cand.manifest['kit']} "
                  f"{cand.manifest['corner']}, which is described as follows.", "", f"> {candidate['description']}"]
    if base.manifest["candidate"] is not None:
        lines += ["", f"Note that the baseline run {base.name} itself carries candidate {base.manifest['candidate']['name']}."]

    counts = {status: sum(row["status"] == status for row in result.rows) for status in ("moved", "not moved", "unmet")}
    lines += ["", f"Of {len(result.rows)} points in both runs, {counts['moved']} moved by more than the sum of their "
              f"two bounds, {counts['not moved']} did not and {counts['unmet']} are unmet in a run. "
              + (f"{len(result.unpaired)} points are in one run only and are not compared. " if result.unpaired else "")
              + ("Shares come from the baseline's knob sensitivities, whose matrix M has a condition number of "
                 f"{result.condition:.3g} with each quantity scaled by its resolution."
                 if result.condition is not None else
                 "The baseline holds no knob sensitivities, so no point has shares.")]
    judged = [row for row in result.rows if row["explained"]]
    if judged:
        unexplained = sum(row["explained"] == "no" for row in judged)
        lines += ["", f"Of the {len(judged)} moved points with shares, {len(judged) - unexplained} are explained by them "
                  f"(residual within the bound sum or {EXPLAINED:.0%} of the move) and {unexplained} are not. "
                  "The blame of a point that is not explained is a lead, not a finding."]
    if result.replay is not None:
        replayed = [row for row in result.rows if row.get("replay_explained") in ("yes", "no")]
        explained = sum(row["replay_explained"] == "yes" for row in replayed)
        unmet = sum(row.get("replay_explained") == "unmet" for row in result.rows)
        lines += ["", f"{explained} of {len(replayed)} points are explained by the replay (run {result.replay.name}, "
                  f"{len(result.singles)} single-quantity replays). A point is explained when the candidate's move less "
                  f"the replay's is within the bound sum of the two runs or {EXPLAINED:.0%} of the move."
                  + (f" {unmet} points unmet in the candidate or the replay are not counted." if unmet else "")
                  + (" Where single replays were run, the blamed quantity is the one with the largest replay share, and "
                     "the linear shares stay beside it." if result.singles else "")]
    lines += [""]

    lines += ["## Quantities", "",
              "The readings are taken at each model's drawn length, at the widest width read there. "
              "A quantity moved when its change is past its resolution.", "",
              "| Quantity | Base | Candidate | Unit | Change | Resolution | Moved |", "|---|---|---|---|---|---|---|"]
    for row in result.quantities:
        old, new, unit = _reading(row)
        resolution = KINDS[_kind(row["quantity"])][2]
        lines.append(f"| {row['quantity']} | {old} | {new} | {unit} | {row['change']:+.3f} {row['unit']} | "
                     f"{resolution:g} {row['unit']} | {'yes' if row['moved'] else 'no'} |")

    if result.replay is not None:
        lines += _solve_table(result.replay.folder)

    groups = {}
    for row in result.rows:
        groups.setdefault((row["cell"], row["edge"]), []).append(row)
    for (cell, edge), rows in groups.items():
        lines += ["", f"## {cell}, {edge} D", "",
                  "Slews are in ns (clock / setup edge / hold edge), moves and shares in ps.", "",
                  "| Slews | Figure | Arc | Move | Bound | Status | Shares | Residual | Explained | Blamed |",
                  "|---|---|---|---|---|---|---|---|---|---|"]
        for row in rows:
            lines.append(f"| {row['clock_slew_ns']} / {row['lead_slew_ns']} / {row['trail_slew_ns']} | {row['figure']} | "
                         f"{row['arc']} | {_ps(row['move_ps'], True)} | {_ps(row['bound_ps'])} | {row['status']} | "
                         f"{row['shares']} | {_ps(row['residual_ps'], True)} | {row['explained']} | {row['blamed']} |")
        if result.replay is not None:
            lines += ["", f"Replay of {cell}, {edge} D: the replay's move, the residual (candidate move less replay "
                          "move), the share of each single replay and the interaction (full replay less their sum), "
                          "in ps.", "",
                      "| Figure | Move | Replay move | Residual | Explained | Replay shares | Interaction | Linear blame |",
                      "|---|---|---|---|---|---|---|---|"]
            for row in rows:
                lines.append(f"| {row['figure']} | {_ps(row['move_ps'], True)} | {_ps(row.get('replay_move_ps'), True)} | "
                             f"{_ps(row.get('replay_residual_ps'), True)} | {row.get('replay_explained', '')} | "
                             f"{row.get('replay_shares') or ''} | {_ps(row.get('interaction_ps'), True)} | "
                             f"{row.get('linear_blamed', '')} |")
    return "\n".join(lines) + "\n"


def _solve_table(folder):
    """The replay's solve at every cell geometry: the change wanted, the change reached and the knob sizes."""
    rows = [row for row in read_csv(Path(folder) / "solve.csv") if row["replay"] == "full"]
    lines = ["", "## Replay at the cells' geometries", "",
             "Each row is one device size that the cells draw. Wanted is the candidate's change there, and reached "
             "is what the wrapped baseline device reads after the solve's step and correction (mV, % and mV/V). "
             "A miss past the quantity's resolution is marked.", "",
             "| Model | W/L (µm) | Quantity | Wanted | Reached | Status | Gate shift (V) | Drive scale | Coupling (V/V) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['model']} | {row['w_um']}/{row['l_um']} | {row['quantity']} | "
                     f"{float(row['wanted']):+.3f} | {float(row['reached']):+.3f} | {row['status']} | "
                     f"{float(row['gate_shift']):+.5f} | {float(row['drive_scale']):+.5f} | {float(row['coupling']):+.5f} |")
    return lines


COLOURS = {"base": "tab:blue", "cand": "tab:orange", "replay": "tab:green"}


def _contour(run, point):
    """(setup branch, knee, hold branch) points in ps and the asymptotes (s_inf, h_inf) of one point."""
    setup, hold = [], []
    for (where, figure), found in run.figures.items():
        if where != point or found.value is None or found.line is None:
            continue
        if figure.startswith("setup"):
            setup.append((found.value, found.line))
        else:
            hold.append((found.line, found.value))
    knee = run.figures.get((point, "s_knee")), run.figures.get((point, "h_knee"))
    knee = (knee[0].value, knee[1].value) if all(item and item.value is not None for item in knee) else None
    asymptotes = tuple(getattr(run.figures.get((point, name)), "value", None) for name in ("s_inf", "h_inf"))
    return sorted(setup, key=lambda xy: -xy[1]), knee, sorted(hold), asymptotes


def plot(result, path):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    points = sorted({point for run in (result.base, result.cand) for (point, _), found in run.figures.items()
                     if found.line is not None}, key=lambda point: _point_order(result.base.cells, point))
    columns = min(3, max(1, len(points)))
    rows = max(1, math.ceil(len(points) / columns))
    figure = Figure(figsize=(5.0 * columns, 4.0 * rows))
    FigureCanvasAgg(figure)
    if not points:
        axes = figure.add_subplot(1, 1, 1)
        axes.text(0.5, 0.5, "neither run has branch rays", ha="center", va="center")
        axes.set_axis_off()
    for number, point in enumerate(points, start=1):
        axes = figure.add_subplot(rows, columns, number)
        runs = (("base", result.base), ("cand", result.cand)) + ((("replay", result.replay),) if result.replay else ())
        for tag, run in runs:
            colour = COLOURS[tag]
            setup, knee, hold, (s_inf, h_inf) = _contour(run, point)
            trace = setup + ([knee] if knee else []) + hold
            if trace:
                axes.plot(*zip(*trace), "o-", color=colour, markersize=3, linewidth=1, label=f"{tag} {run.name}")
            if knee:
                axes.plot(*knee, "*", color=colour, markersize=12)
            if s_inf is not None:
                axes.axvline(s_inf, color=colour, linestyle="--", linewidth=0.8)
            if h_inf is not None:
                axes.axhline(h_inf, color=colour, linestyle="--", linewidth=0.8)
        axes.set_title(f"{point[0]}\n{point[1]} D, slews {point[2]} / {point[3]} / {point[4]} ns", fontsize=8)
        axes.set_xlabel("setup s (ps)")
        axes.set_ylabel("hold h (ps)")
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": None})


def write(result, out_folder):
    """diff.csv, quantities.csv, report.md and contours.png in out_folder; returns their paths."""
    out = Path(out_folder)
    out.mkdir(parents=True, exist_ok=True)
    paths = [out / "diff.csv", out / "quantities.csv", out / "report.md", out / "contours.png"]
    write_csv(paths[0], result.rows, DIFF_COLUMNS + (REPLAY_DIFF_COLUMNS if result.replay is not None else []))
    write_csv(paths[1], [dict(row, moved="yes" if row["moved"] else "no") for row in result.quantities],
              QUANTITY_COLUMNS)
    paths[2].write_text(report(result))
    plot(result, paths[3])
    return paths


def _replay_rows(result, case, pending):
    """Every point that the replay leaves unexplained must stand in the pending list as
    blameshift:replay:CASE:CELL/EDGE/FIGURE, and every such row must still be unexplained; the count of misses."""
    from . import pending as pending_list

    if result.replay is None or pending is None:
        raise BlameError("a replay case needs --replay and --pending")
    prefix = f"blameshift:replay:{case}:"
    listed = {key[len(prefix):] for _, key, _ in pending_list.rows(pending) if key.startswith(prefix)}
    unexplained = {f"{row['cell']}/{row['edge']}/{row['figure']}": row for row in result.rows
                   if row.get("replay_explained") in ("no", "unmet")}
    failed = 0
    for key, row in sorted(unexplained.items()):
        if key in listed:
            print(f"listed miss: {prefix}{key}: the replay leaves a residual of {_ps(row.get('replay_residual_ps'), True)} ps")
        else:
            print(f"unexplained by the replay and not listed: {prefix}{key}")
            failed += 1
    for key in sorted(listed - set(unexplained)):
        print(f"{prefix}{key} stands on the pending list, but the replay explains that point")
        failed += 1
    return failed


# Expectations

def _expectation(path):
    path = Path(path)
    if not path.is_file():
        raise BlameError(f"expectation {path} is missing")
    try:
        expect = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise BlameError(f"expectation {path} can't be read: {error}") from None
    unknown = sorted(set(expect) - EXPECT_KEYS)
    if unknown:
        raise BlameError(f"expectation {path}: unknown key {unknown[0]!r}")
    if expect.get("blamed") not in (*KINDS, "none"):
        raise BlameError(f"expectation {path}: blamed must be one of {', '.join(KINDS)} or none, "
                         f"not {expect.get('blamed')!r}")
    least = expect.get("least_moved", 0)
    if isinstance(least, bool) or not isinstance(least, int) or least < 0:
        raise BlameError(f"expectation {path}: least_moved must be a count, not {least!r}")
    for key in ("all_met", "explained", "replayed"):
        if not isinstance(expect.get(key, False), bool):
            raise BlameError(f"expectation {path}: {key} must be true or false")
    changes = expect.get("change", [])
    if not isinstance(changes, list):
        raise BlameError(f"expectation {path}: change must be an array of tables ([[change]])")
    for entry in changes:
        if not isinstance(entry, dict) or set(entry) != {"quantity", "value", "within"}:
            raise BlameError(f"expectation {path}: each [[change]] needs exactly quantity, value and within")
        numbers = [entry["value"], entry["within"]]
        if not isinstance(entry["quantity"], str) or any(isinstance(value, bool) or not isinstance(value, (int, float))
                                                         for value in numbers) or entry["within"] < 0:
            raise BlameError(f"expectation {path}: [[change]] of {entry['quantity']!r} needs a name, a value and "
                             "a tolerance of zero or more")
    return expect


def _unmet_points(run):
    found = {}
    for (point, figure), entry in run.figures.items():
        if not entry.met:
            found.setdefault(point, []).append(figure)
    return found


def _of_kind(blamed, kind):
    """True where the blamed quantity, or every quantity of a tie, is of the kind."""
    names = blamed[len("tie: "):].split(", ") if blamed.startswith("tie: ") else [blamed]
    return all(re.fullmatch(rf"[^:]+:{kind}", name) for name in names)


def judge(result, expect_path):
    """One line per unmet expectation of the TOML file at expect_path; an empty list when all are met."""
    return [line for _, line in misses(result, expect_path)]


def misses(result, expect_path):
    """(key, line) of each unmet expectation. The key of a point's miss is CELL/EDGE/FIGURE, by which a
    pending row can list it; a miss of a quantity or of a whole run has no key and can't be listed."""
    expect = _expectation(expect_path)
    found = []
    kind = expect["blamed"]
    for row in result.rows:
        where = _row_label(row)
        key = f"{row['cell']}/{row['edge']}/{row['figure']}"
        if row["status"] == "unmet":
            # An unmet point is never taken as one that did not move.
            found.append((key, f"{where}: expected a point met in both runs so its move can be judged, found it unmet"))
        elif row["status"] == "moved" and kind == "none":
            found.append((key, f"{where}: expected no move, found {_ps(row['move_ps'], True)} ps against a bound of "
                               f"{_ps(row['bound_ps'])} ps"))
        elif row["status"] == "moved" and not _of_kind(row["blamed"], kind):
            found.append((key, f"{where}: expected the blame on a {kind}, found {row['blamed']}"))
        elif row["status"] == "moved" and expect.get("explained", False) and row["explained"] != "yes":
            # The shares must account for the move, so a J too large or too small is seen as well as a wrong one.
            limit = max(row["bound_ps"], EXPLAINED * abs(row["move_ps"]))
            found.append((key, f"{where}: expected a residual within {_ps(limit)} ps (the bound sum or "
                               f"{EXPLAINED:.0%} of the move), found {_ps(row['residual_ps'], True)} ps"))
    if kind == "none":
        for row in result.quantities:
            if row["moved"]:
                found.append((None, f"{row['quantity']}: expected no quantity to move, found a change of "
                                    f"{row['change']:+.3f} {row['unit']}"))

    if expect.get("replayed", False):
        if result.replay is None:
            found.append((None, "expected a replay that reproduces every move, but no replay was given"))
        for row, note in reproduces(result.rows):
            found.append((f"{row['cell']}/{row['edge']}/{row['figure']}",
                          f"{_row_label(row)}: expected the replay to reproduce the move within the bound sum, {note}"))

    moved = sum(row["status"] == "moved" for row in result.rows)
    least = expect.get("least_moved", 0)
    if moved < least:
        found.append((None, f"moved points: expected at least {least}, found {moved}"))

    if expect.get("all_met", False):
        for run in (result.base, result.cand):
            for point, figures in sorted(_unmet_points(run).items(), key=lambda item: _point_order(run.cells, item[0])):
                found.append((None, f"{_label(point)} in run {run.name}: expected every point met, found "
                                    f"{', '.join(sorted(figures, key=_figure_order))} unmet"))

    changes = {row["quantity"]: row for row in result.quantities}
    for entry in expect.get("change", []):
        row = changes.get(entry["quantity"])
        if row is None:
            raise BlameError(f"expectation {expect_path}: the runs have no quantity {entry['quantity']}")
        if not abs(row["change"] - entry["value"]) <= entry["within"]:
            found.append((None, f"{entry['quantity']}: expected a change of {entry['value']:+g} {row['unit']} within "
                                f"{entry['within']:g}, found {row['change']:+.3f} {row['unit']}"))
    return found


def command(base, cand, out=None, expect=None, pending=None, replay=None, replay_case=None):
    """blameshift diff BASE CAND: writes the diff into out (the candidate's folder by default),
    prints each point and each unmet expectation, and returns 1 when an expectation is unmet.

    With pending, a point's miss whose key stands there as blameshift:proof:CASE:KEY (CASE being
    the expectation file's name) is a listed miss, and a listed key that no longer misses fails.
    A refusal is raised as BlameError for the command line to print."""
    from . import pending as pending_list

    base_folder, cand_folder = folder_of(base), folder_of(cand)
    result = diff(base_folder, cand_folder, folder_of(replay) if replay is not None else None)
    found = misses(result, expect) if expect is not None else []
    paths = write(result, Path(out) if out is not None else cand_folder)
    prefix = f"blameshift:proof:{Path(expect).stem}:" if expect is not None else None
    listed = ({key[len(prefix):] for _, key, _ in pending_list.rows(pending) if key.startswith(prefix)}
              if pending and prefix else set())
    for row in result.rows:
        print(point_line(row))
    failed = 0
    for key, line in found:
        if key is not None and key in listed:
            print(f"listed miss: {line}")
        else:
            print(f"unmet expectation: {line}")
            failed += 1
    for key in sorted(listed - {key for key, _ in found}):
        print(f"unmet expectation: {prefix}{key} stands on the pending list, but that point meets its expectation")
        failed += 1
    if replay_case is not None:
        failed += _replay_rows(result, replay_case, pending)
    print(f"wrote {', '.join(str(path) for path in paths)}")
    return 1 if failed else 0
