"""Runs the constraint stage of dfxtp_1 at tt alone, with a given packing and maximum step.

    python3 studies/constraint_stage.py NAME INSTANCES_PER_DECK MAX_STEP_PS

It writes build/studies/NAME/result.json (each knee's figures, bounds, terms and probe
counts) and prints the transients, decks, ngspice CPU-seconds and the largest bound. Each
study keeps its own cache and work folders under build/studies/NAME, so studies can run
side by side.
"""

import json
import sys
import time
from pathlib import Path

from blameshift import contour
from blameshift.cache import Cache
from blameshift.context import Context, load_settings, spiceinit
from blameshift.contour import PS
from blameshift.pool import Pool

CELL = "sky130_fd_sc_hd__dfxtp_1"


def main(argv):
    name, per_deck, step = argv[0], int(argv[1]), float(argv[2])
    folder = Path("build/studies") / name
    settings = load_settings("configs/sky130hd_tt.toml")
    settings["sim"]["instances_per_deck"] = per_deck
    settings["sim"]["max_step_ps"] = step
    pool = Pool(workers=4, cache=Cache(folder / "cache"), work=folder / "work", spiceinit=spiceinit(settings))
    context = Context(settings, CELL, pool, f"build/extracted/{CELL}.spice")
    started = time.monotonic()
    results = contour.characterize(context)

    found = {}
    for key, result in results.items():
        label = " ".join([key[0]] + [f"{value / PS:g}" for value in key[1:]])
        found[label] = {
            "s_inf": result.s_inf and result.s_inf / PS, "h_inf": result.h_inf and result.h_inf / PS,
            "s_knee": result.s_knee and result.s_knee / PS, "h_knee": result.h_knee and result.h_knee / PS,
            "bounds": {kind: bound / PS for kind, bound in result.bounds.items()},
            "terms": {kind: {term: value / PS if isinstance(value, float) else value for term, value in terms.items()}
                      for kind, terms in result.terms.items()},
            "probes": {kind: len(track.ray.probes) for kind, track in result.tracks.items()},
            "notes": result.notes}
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "result.json").write_text(json.dumps(found, indent=1) + "\n")
    bounds = [bound for result in results.values() for bound in result.bounds.values()]
    print(f"{name}: {pool.stats.transients} transients in {pool.stats.decks} decks, {pool.stats.cpu_seconds:.0f} CPU-s, "
          f"{time.monotonic() - started:.0f} s wall, {sum(not result.met for result in results.values())} knees unmet, "
          f"largest bound {max(bounds) / PS:.3f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
