"""Cost of a constraint probe with a given packing and maximum step, at a configuration's proof slew pair.

    python3 studies/packing.py CONFIG CELL INSTANCES_PER_DECK MAX_STEP_PS

Traces the asymptotes and the knee of both D edges at the proof slew pair (no branches), each ray
measuring its time-step term at half the step, in build/studies/packing_CELL_N_STEP/ with a cache of
its own, so every probe is simulated. Prints the transients, the ngspice CPU-seconds, their ratio
and each point's figures and bound.
"""

import json
import sys
from pathlib import Path

from blameshift import contour
from blameshift.cache import Cache
from blameshift.context import Context, load_settings, spiceinit
from blameshift.contour import PS
from blameshift.pool import Pool


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    config, cell, per_deck, step = argv[0], argv[1], int(argv[2]), float(argv[3])
    folder = Path("build/studies") / f"packing_{cell}_{per_deck}_{step:g}"
    settings = load_settings(config)
    settings["sim"]["instances_per_deck"] = per_deck
    settings["sim"]["max_step_ps"] = step
    pool = Pool(workers=4, cache=Cache(folder / "cache"), work=folder / "work", spiceinit=spiceinit(settings))
    context = Context(settings, cell, pool, f"build/extracted/{cell}.spice")
    results = contour.characterize(context, proof_only=True, whole=False)
    found = {"config": config, "cell": cell, "instances_per_deck": per_deck, "max_step_ps": step,
             "transients": pool.stats.transients, "cpu_seconds": round(pool.stats.cpu_seconds, 2),
             "cpu_seconds_per_transient": round(pool.stats.cpu_seconds / max(pool.stats.transients, 1), 3), "points": {}}
    for key, result in results.items():
        found["points"][key[0]] = {
            "s_inf_ps": result.s_inf / PS, "h_inf_ps": result.h_inf / PS, "s_knee_ps": result.s_knee / PS,
            "h_knee_ps": result.h_knee / PS, "bounds_ps": {kind: bound / PS for kind, bound in result.bounds.items()},
            "timestep_ps": {kind: terms.get("timestep", float("nan")) / PS for kind, terms in result.terms.items()},
            "notes": result.notes}
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "result.json").write_text(json.dumps(found, indent=1) + "\n")
    print(json.dumps(found, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
