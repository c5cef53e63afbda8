"""The excess along one ray of a run's whole contour, at offsets from its zero, for doc/method.md (Sensitivities).

Run from the repository root after make proof:
    python3 studies/excess_curve.py sky130hd_tt_proof fall knee 10,5,2,1,0.5,0.25,0,-0.25,-0.5,-1,-2
An offset is in ps toward the passing side (more setup or hold), along the ray's free coordinates.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from blameshift import config
from blameshift.cache import Cache
from blameshift.context import Context, spiceinit
from blameshift.contour import PS, Bench, run_references
from blameshift.decks import pack
from blameshift.pool import Pool
from blameshift.run import folder_of, read_csv

CELL = "sky130_fd_sc_hd__dfxtp_1"


def main(run, edge, ray, offsets):
    settings = config.load("configs/sky130hd_tt.toml")
    pool = Pool(cache=Cache(), spiceinit=spiceinit(settings))
    context = Context(settings, CELL, pool, f"build/extracted/{CELL}.spice")
    row = next(row for row in read_csv(folder_of(run) / "contours.csv")
               if (row["cell"], row["edge"], row["ray"]) == (CELL, edge, ray)
               and float(row["clock_slew_ns"]) * 1e-9 == context.proof_pair[0])
    s0, h0 = float(row["zero_s_ps"]) * PS, float(row["zero_h_ps"]) * PS
    bench = Bench(context, edge, *context.proof_pair, context.proof_pair[1])
    run_references(context, [bench], context.step, "full")

    # setup rays move s, hold rays h, the knee both
    moves_s = not ray.startswith("hold")
    moves_h = not (ray.startswith("setup"))
    specs = [(offset, s0 + offset * PS * moves_s, h0 + offset * PS * moves_h) for offset in offsets]

    def build(spec, index):
        return bench.instance(f"curve/{edge}/{ray}/{spec[0]:g}", index, spec[1], spec[2], bench.deadline(context.step))

    outcomes = pool.run(pack(f"{CELL} excess curve", context.head(), specs, 1, context.step, build, "constraint"))
    print(f"{run} {edge} {ray}: zero at s = {s0 / PS:.3f} ps, h = {h0 / PS:.3f} ps")
    print("| Offset (ps) | Excess (ps) | Verdict |")
    print("|---|---|---|")
    for offset, _, _ in specs:
        outcome = outcomes[f"curve/{edge}/{ray}/{offset:g}"]
        verdict = bench.verdict(outcome.values, bench.deadline(context.step))
        excess = "Q never switched" if verdict.excess is None else f"{verdict.excess / PS:+.3f}"
        print(f"| {offset:+g} | {excess} | {'pass' if verdict.passed else 'fail'} |")


if __name__ == "__main__":
    if len(sys.argv) != 5:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2], sys.argv[3], [float(value) for value in sys.argv[4].split(",")])
