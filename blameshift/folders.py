"""A run's folder under build/runs/: its manifest and the CSV tables in it."""

import csv
import json
import math
from pathlib import Path

from . import BlameshiftError

RUNS = Path("build/runs")


class RunError(BlameshiftError):
    pass


def folder_of(run):
    """A run's folder: the path itself where it is a folder, else build/runs/RUN."""
    return Path(run) if Path(run).is_dir() else RUNS / run


def record(folder, key, entry):
    """Sets one key of a run's manifest.json and keeps the others."""
    path = Path(folder) / "manifest.json"
    manifest = json.loads(path.read_text()) if path.is_file() else {}
    manifest[key] = entry
    path.write_text(json.dumps(manifest, indent=1, sort_keys=True) + "\n")


def write_csv(path, rows, columns):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: _cell(row.get(key)) for key in columns})


def _cell(value):
    if isinstance(value, float):
        return "inf" if math.isinf(value) else ("" if math.isnan(value) else f"{value:.6g}")
    return "" if value is None else value


def read_csv(path):
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))
