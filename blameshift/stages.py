"""Prints the stage table of one or more run manifests, with ngspice CPU time and wall time."""

import csv
import json
import statistics
import sys
from pathlib import Path

from . import BlameshiftError

COUNTS = ("decks", "transients", "cached")
TIMES = ("cpu_seconds", "seconds")


class StagesError(BlameshiftError):
    pass


def _number(value, whole):
    if isinstance(value, bool):
        return False
    return isinstance(value, int) if whole else isinstance(value, (int, float))


def load(path):
    """(run name, stages) of one manifest, with every count and time checked."""
    path = Path(path)
    try:
        manifest = json.loads(path.read_text())
    except OSError as error:
        raise StagesError(f"{path}: cannot be read ({error.strerror or error})") from None
    except (ValueError, UnicodeDecodeError) as error:
        raise StagesError(f"{path}: not a JSON manifest ({error})") from None
    if not isinstance(manifest, dict) or not isinstance(manifest.get("stages"), list):
        raise StagesError(f"{path}: has no list of stages")

    stages = []
    for number, stage in enumerate(manifest["stages"], 1):
        if not isinstance(stage, dict):
            raise StagesError(f"{path}: stage {number} is not a record")
        name = stage.get("stage", f"number {number}")
        # A run made before the pool counted CPU time has neither key, and a zero would pass for a real value.
        missing = [key for key in ("decks", "cpu_seconds") if key not in stage]
        if missing:
            raise StagesError(f"{path}: stage {name!r} has no {' or '.join(missing)}; it was recorded before "
                              "ngspice CPU time was counted and must be run again")
        for key in COUNTS + TIMES:
            if not _number(stage.get(key), key in COUNTS):
                raise StagesError(f"{path}: stage {name!r} has no valid {key} ({stage.get(key)!r})")
        stages.append(stage)
    return manifest.get("name") or path.parent.name, stages


def _row(label, decks, transients, cached, cpu_seconds, seconds, width):
    share = f"{cpu_seconds / transients:.2f}" if transients else "-"
    return (f"{label:{width}s} {decks:6d} {transients:10d} {cached:7d} {cpu_seconds:13.1f} {seconds:8.1f} "
            f"{share:>15s}")


def table(paths, cpu_bar_minutes=None):
    """Lines of the stage table over every manifest, then their total and the CPU time of the whole run.

    A CPU bar is printed with the total, as met or over; it is a budget, so it fails nothing.
    """
    runs = [load(path) for path in paths]
    rows = []
    for run, stages in runs:
        for stage in stages:
            label = stage["stage"] if len(runs) == 1 else f"{run}: {stage['stage']}"
            rows.append((label, *(stage[key] for key in COUNTS + TIMES)))
    totals = [sum(row[column] for row in rows) for column in range(1, 6)]
    width = max([len("stage"), len("total")] + [len(row[0]) for row in rows])

    lines = [f"{'stage':{width}s} {'decks':>6s} {'transients':>10s} {'cached':>7s} {'ngspice CPU-s':>13s} "
             f"{'wall s':>8s} {'CPU-s/transient':>15s}"]
    lines += [_row(*row, width) for row in rows]
    lines.append(_row("total", *totals, width))
    lines.append(f"ngspice CPU time: {totals[3]:.0f} CPU-s, {totals[3] / 60:.1f} CPU-minutes")
    if cpu_bar_minutes is not None:
        verdict = "met" if totals[3] <= cpu_bar_minutes * 60 else "over"
        lines.append(f"against the budget of {cpu_bar_minutes:g} CPU-minutes: {verdict}; on 2 cores about "
                     f"{totals[3] / 120:.1f} minutes of ngspice")
    return lines


def kinds(path):
    """Lines of the per-kind table of one manifest: decks, transients and CPU-seconds of each kind of deck."""
    path = Path(path)
    try:
        found = json.loads(path.read_text()).get("deck_kinds")
    except (OSError, ValueError, UnicodeDecodeError, AttributeError) as error:
        raise StagesError(f"{path}: not a readable manifest ({error})") from None
    if not isinstance(found, dict) or not found:
        raise StagesError(f"{path}: has no deck_kinds")
    lines = [f"{'deck kind':24s} {'decks':>6s} {'transients':>10s} {'ngspice CPU-s':>13s} {'CPU-s/transient':>15s}"]
    for kind, entry in sorted(found.items()):
        try:
            decks, transients, cpu = entry["decks"], entry["transients"], float(entry["cpu_seconds"])
        except (KeyError, TypeError, ValueError):
            raise StagesError(f"{path}: deck kind {kind!r} has no valid decks, transients and cpu_seconds") from None
        share = f"{cpu / transients:.2f}" if transients else "-"
        lines.append(f"{kind:24s} {decks:6d} {transients:10d} {cpu:13.1f} {share:>15s}")
    return lines


def probes(path, median_limit=None):
    """Lines of the probe counts per ray kind in a run's contours.csv: rays, median and largest.

    With a limit, a median ray over it raises after the lines are made (StagesError carries them).
    """
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise StagesError(f"{path}: cannot be read ({error.strerror or error})") from None
    counts = {}
    for number, row in enumerate(rows, 2):
        try:
            count = int(row["probes"])
            kind = row["ray"] if row["ray"] != "knee" else (
                "knee" if row["lead_slew_ns"] == row["trail_slew_ns"] else "knee, unequal slews")
        except (KeyError, TypeError, ValueError):
            raise StagesError(f"{path}:{number}: no ray kind and probe count") from None
        counts.setdefault(kind, []).append(count)
    if not counts:
        raise StagesError(f"{path}: has no rays")
    lines = [f"{'ray':20s} {'rays':>5s} {'median probes':>13s} {'largest':>8s}"]
    for kind, values in counts.items():
        lines.append(f"{kind:20s} {len(values):5d} {statistics.median(values):13g} {max(values):8d}")
    every = [value for values in counts.values() for value in values]
    lines.append(f"{'every ray':20s} {len(every):5d} {statistics.median(every):13g} {max(every):8d}")
    if median_limit is not None:
        median = statistics.median(every)
        verdict = "met" if median <= median_limit else "missed"
        lines.append(f"median ray: {median:g} probes against a limit of {median_limit:g}, {verdict}")
        if median > median_limit:
            raise StagesError("\n".join(lines))
    return lines


USAGE = ("usage: python3 -m blameshift.stages [--cpu-bar MINUTES] MANIFEST [MANIFEST ...]\n"
         "       python3 -m blameshift.stages --kinds MANIFEST\n"
         "       python3 -m blameshift.stages --probes CONTOURS_CSV [--median-limit N]")


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    try:
        options = {}
        for flag in ("--cpu-bar", "--median-limit"):
            if flag in argv:
                at = argv.index(flag)
                options[flag] = float(argv[at + 1])
                del argv[at:at + 2]
    except (IndexError, ValueError):
        print(USAGE, file=sys.stderr)
        return 2
    if not argv or (argv[0] in ("--kinds", "--probes") and len(argv) != 2):
        print(USAGE, file=sys.stderr)
        return 2
    try:
        if argv[0] == "--kinds":
            lines = kinds(argv[1])
        elif argv[0] == "--probes":
            lines = probes(argv[1], options.get("--median-limit"))
        else:
            lines = table(argv, options.get("--cpu-bar"))
    except StagesError as error:
        print(f"blameshift.stages: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
