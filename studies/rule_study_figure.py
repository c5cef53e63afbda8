"""Draws the rule study's contours at its first clock slew: one panel per data-slew pair and D edge.

    python3 studies/rule_study_figure.py RUN_FOLDER OUT.png

Each panel is one contour of dfxtp_1 (setup-edge slew down the rows, hold-edge slew across the
columns, rising D on the left and falling D on the right), drawn through the points of
rule_sweep.csv and the crossings that the pessimism rays of rule_study.csv found, with the
asymptotes (from the first run the study read) dashed and each rule's written pair (S, H) marked.
"""

import csv
import json
import math
import sys
from pathlib import Path

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

MARKERS = {"slow_edge": ("o", "tab:blue"), "mirror": ("s", "tab:orange"), "largest_knee": ("^", "tab:green")}


def read(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    folder, out = Path(argv[0]), Path(argv[1])
    sweep = read(folder / "rule_sweep.csv")
    study = read(folder / "rule_study.csv")
    # The asymptotes come from the first of the study's runs, which all hold the same knees.
    runs = json.loads((folder / "rule_study.json").read_text())["runs"]
    knees = read(folder.parent / runs[0] / "constraints.csv")
    if not sweep:
        print(f"{folder}/rule_sweep.csv has no rows", file=sys.stderr)
        return 1
    clock = float(sweep[0]["clock_slew_ns"])
    slews = sorted({float(row["lead_slew_ns"]) for row in sweep})
    asymptotes = {}
    for row in knees:
        if row["lead_slew_ns"] == row["trail_slew_ns"] and float(row["clock_slew_ns"]) == clock:
            asymptotes[row["edge"], "s", float(row["lead_slew_ns"])] = float(row["s_inf_ps"])
            asymptotes[row["edge"], "h", float(row["lead_slew_ns"])] = float(row["h_inf_ps"])

    figure = Figure(figsize=(13, 6.5), dpi=72)
    FigureCanvasAgg(figure)
    size = len(slews)
    for column_block, edge in enumerate(("rise", "fall")):
        for i, lead in enumerate(slews):
            for j, trail in enumerate(slews):
                axes = figure.add_subplot(size, 2 * size, i * 2 * size + column_block * size + j + 1)
                s_inf, h_inf = asymptotes[edge, "s", lead], asymptotes[edge, "h", trail]
                points = [(float(row["s_ps"]), float(row["h_ps"])) for row in sweep
                          if row["edge"] == edge and float(row["lead_slew_ns"]) == lead
                          and float(row["trail_slew_ns"]) == trail and row["s_ps"]]
                marks = []
                for row in study:
                    if (row["edge"], float(row["clock_slew_ns"]), float(row["lead_slew_ns"]),
                            float(row["trail_slew_ns"])) != (edge, clock, lead, trail):
                        continue
                    setup, hold = float(row["setup_ps"]), float(row["hold_ps"])
                    marks.append((row["rule"], setup, hold, row["pair"]))
                    if row["setup_pessimism_ps"]:
                        points.append((setup - float(row["setup_pessimism_ps"]), hold))
                    if row["hold_pessimism_ps"]:
                        points.append((setup, hold - float(row["hold_pessimism_ps"])))
                # Along the contour from the setup asymptote to the hold asymptote
                points.sort(key=lambda point: -math.atan2(point[1] - h_inf, point[0] - s_inf))
                if points:
                    axes.plot([p[0] for p in points], [p[1] for p in points], "-", color="black", linewidth=1)
                axes.axvline(s_inf, color="grey", linestyle="--", linewidth=0.7)
                axes.axhline(h_inf, color="grey", linestyle="--", linewidth=0.7)
                for name, setup, hold, verdict in marks:
                    marker, colour = MARKERS.get(name, ("x", "red"))
                    axes.plot([setup], [hold], marker, color=colour, markersize=5,
                              markerfacecolor=colour if verdict == "pass" else "none",
                              label=name if (i, j, column_block) == (0, 0, 0) else None)
                everything = points + [(setup, hold) for _, setup, hold, _ in marks]
                low_s = min([s_inf] + [p[0] for p in everything])
                high_s = max(p[0] for p in everything) if everything else s_inf + 100
                low_h = min([h_inf] + [p[1] for p in everything])
                high_h = max(p[1] for p in everything) if everything else h_inf + 100
                pad_s, pad_h = 0.08 * (high_s - low_s) + 5, 0.08 * (high_h - low_h) + 5
                axes.set_xlim(low_s - pad_s, high_s + pad_s)
                axes.set_ylim(low_h - pad_h, high_h + pad_h)
                axes.tick_params(labelsize=6)
                axes.set_title(f"{edge} D, {lead * 1000:g}/{trail * 1000:g} ps", fontsize=7)
                if j == 0 and column_block == 0:
                    axes.set_ylabel("hold h (ps)", fontsize=7)
                if i == size - 1:
                    axes.set_xlabel("setup s (ps)", fontsize=7)
    figure.legend(loc="upper center", ncol=3, fontsize=8)
    figure.suptitle(f"dfxtp_1 contours at {clock * 1000:g} ps clock slew: rows setup-edge slew, columns hold-edge slew; "
                    "a hollow marker is a pair that fails", fontsize=9, y=0.94)
    figure.tight_layout(rect=(0, 0, 1, 0.92))
    figure.savefig(out)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
