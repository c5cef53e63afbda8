"""The blameshift command."""

import argparse
import json
import shlex
import sys
from pathlib import Path

from . import BlameshiftError
from .cache import Cache
from .config import load
from .context import Context, spiceinit
from .pool import Pool



def command_characterize(arguments):
    from . import rule
    from .candidate import load as load_candidate
    from .run import characterize
    settings = load(arguments.config)
    if arguments.rule:
        # Only the rule study writes under another rule than the configuration's; the manifest keeps it.
        settings["constraint"]["rule"] = rule.named(arguments.rule)
    candidate = load_candidate(arguments.candidate) if arguments.candidate else None
    if arguments.base and not arguments.proof_only:
        raise BlameshiftError("--base seeds the whole contour at the proof slew pair, so it needs --proof-only")
    folder, stages, unmet = characterize(settings, arguments.config, arguments.run, arguments.cell or None,
                                         arguments.workers, arguments.netlists, candidate, arguments.proof_only,
                                         arguments.base, not arguments.no_branches)
    total = sum(stage["transients"] for stage in stages)
    seconds = sum(stage["seconds"] for stage in stages)
    print(f"run {arguments.run}: {total} transients simulated in {seconds:.0f} s; results in {folder}")
    for line in unmet:
        print(f"unmet: {line}")
    return 0


def command_liberty(arguments):
    from . import liberty, pairs, rule
    from . import reset as reset_module
    from .folders import folder_of, read_csv
    from .run import Stage
    command = f"blameshift liberty --config {shlex.quote(arguments.config)} --run {shlex.quote(arguments.run)}"
    written, left_out = liberty.write(arguments.run, arguments.out, command)
    for line in left_out:
        print(f"left out: {line}")
    for path in written:
        print(f"wrote {path}")
    if arguments.no_check:
        print("pair check not run (--no-check)")
        return 0
    settings = load(arguments.config)
    pool = Pool(workers=arguments.workers, cache=Cache(), spiceinit=spiceinit(settings))
    folder = folder_of(arguments.run)
    rows = read_csv(folder / "constraints.csv")
    rule_name = rule.of_run(json.loads((folder / "manifest.json").read_text()), f"run {folder}")
    failed, stages = 0, []
    for path in written:
        cell = path.stem
        context = Context(settings, cell, pool, Path(arguments.netlists) / f"{cell}.spice")
        timed = bool(liberty.read_constraints(path, cell, optional=True))
        if not timed:
            print(f"pair check of {cell}: no setup and hold tables are written, so there is no pair or entry to simulate")
        for mixed in (False, True) if timed else ():
            kind = "mixed-slew pair" if mixed else "written pair"
            with Stage(pool, f"{cell} {kind}s", stages):
                results = pairs.check(context, path, mixed, rows, rule_name)
            for result in results:
                print(f"{kind}: {cell} {result.line()}")
            misses = [result for result in results if not result.passed]
            print(f"{kind}s of {cell}: {len(results) - len(misses)} passed, {len(misses)} failed")
            failed += len(misses)
        if timed:
            with Stage(pool, f"{cell} table entries", stages):
                count, problems = pairs.tight(context, path, rows, rule_name)
            for line in problems:
                print(f"entry: {cell} {line}")
            print(f"table entries of {cell} against the points that set them: {count - len(problems)} tight, "
                  f"{len(problems)} not")
            failed += len(problems)
        problems = liberty.check_outputs(path, cell, context.kit, read_csv(folder / "arcs.csv"))
        for line in problems:
            print(f"output table: {cell} {line}")
        print(f"output tables of {cell} read back against arcs.csv: {'all agree' if not problems else f'{len(problems)} problems'}")
        failed += len(problems)
        if context.roles.ties:
            with Stage(pool, f"{cell} recovery and removal entries", stages):
                count, problems = reset_module.tight(context, path, read_csv(folder / "arcs.csv"))
            for line in problems:
                print(f"entry: {cell} {line}")
            print(f"recovery and removal entries of {cell}: {count - len(problems)} tight, {len(problems)} not")
            failed += len(problems)
    (folder / "checks.json").write_text(json.dumps({"name": f"{arguments.run} checks", "stages": stages}, indent=1) + "\n")
    print(f"pair check: {pool.stats.transients} transients simulated, {pool.stats.cached} from cache")
    return 1 if failed else 0


def command_equivalence(arguments):
    from . import equivalence
    from .folders import folder_of, record, write_csv
    folder = folder_of(arguments.run)
    manifest_path = folder / "manifest.json"
    if not manifest_path.is_file():
        raise BlameshiftError(f"{manifest_path} is missing; run blameshift characterize first")
    manifest = json.loads(manifest_path.read_text())
    pool = Pool(workers=arguments.workers, cache=Cache(), spiceinit=manifest["spiceinit"])
    rows = []
    for cell in [entry["cell"] for entry in manifest["cells"]]:
        samples = folder / "samples" / cell
        subset_lines = _read(samples / "models.txt").rstrip("\n")
        full_lines = _read(samples / "models_full.txt").rstrip("\n")
        if subset_lines == full_lines:
            raise BlameshiftError(f"{cell}: the run read no model subset, so there is nothing to compare")
        for kind in equivalence.KINDS:
            text = _read(samples / f"{kind.replace(' ', '_')}.sp")
            row = dict(cell=cell, **equivalence.check(pool, kind, text, subset_lines, full_lines))
            largest = "" if row["largest"] is None else f", largest difference {row['largest']:.3g}"
            print(f"{cell} {kind}: {row['measurements']} measurements, {row['status']}{largest}"
                  + (f" ({row['note']})" if row["note"] else ""))
            rows.append(row)
    write_csv(folder / "equivalence.csv", rows, ["cell", "kind", "measurements", "largest", "full_cpu_seconds", "status", "note"])
    record(folder, "equivalence", {"rows": rows, "cpu_seconds": round(pool.stats.cpu_seconds, 1),
                                   "decks": pool.stats.decks, "cached": pool.stats.cached})
    failed = [row for row in rows if row["status"] != "equal"]
    print(f"equivalence of the model subset: {len(rows) - len(failed)} of {len(rows)} decks equal, "
          f"{pool.stats.decks} decks simulated in {pool.stats.cpu_seconds:.0f} CPU-s")
    return 1 if failed else 0


def _read(path):
    if not path.is_file():
        raise BlameshiftError(f"{path} is missing")
    return path.read_text()


def command_sensitivity(arguments):
    from . import pending, sensitivity
    settings = load(arguments.config)
    knobs, response, checks = sensitivity.run(settings, arguments.config, arguments.run, arguments.workers,
                                              arguments.netlists)
    listed = {key for _, key, _ in pending.rows(arguments.pending)} if arguments.pending else set()
    failed = 0
    for row in checks:
        key = f"blameshift:sensitivity_check:{row['cell']}/{row['edge']}/{row['figure']}"
        verdict = row["status"]
        if row["status"] != "agrees":
            verdict += ", a listed miss" if key in listed else ", not listed in the pending list"
            failed += key not in listed
        elif key in listed:
            verdict += f", but {key} still stands on the pending list"
            failed += 1
        print(f"check {row['cell']} {row['edge']} {row['figure']} under {row['knob']}: J predicts {row['predicted_ps']:+.3f} ps, "
              f"the search found {row['measured_ps']:+.3f} ps, difference {row['difference_ps']:+.3f} ps against the bound "
              f"{row['bound_ps']:.3f} ps: {verdict}")
    differing = [row for row in checks if row["status"] != "agrees"]
    print(f"sensitivities of {arguments.run}: {len(knobs)} knob readings, {len(response)} responses; "
          f"{len(checks) - len(differing)} of {len(checks)} predictions agree with the full search")
    return 1 if failed else 0


def command_check(arguments):
    from . import checks
    if arguments.kind == "energy":
        from . import energy
        from .folders import folder_of
        return energy.command(folder_of(arguments.run), arguments.workers)
    if arguments.kind == "paths":
        from . import paths
        if not arguments.lib:
            raise BlameshiftError("check paths needs --lib, the written Liberty file or its folder")
        return paths.command(arguments.run, arguments.config, arguments.lib, arguments.design, arguments.workers,
                             arguments.netlists)
    if arguments.kind == "offgrid" and not arguments.lib:
        raise BlameshiftError("check offgrid needs --lib, the written Liberty file or its folder")
    return checks.command(arguments.kind, arguments.run, arguments.config, arguments.workers, arguments.lib,
                          arguments.netlists, arguments.pending, arguments.points)


def command_grid(arguments):
    from . import grid
    return grid.command(arguments.run, arguments.config, arguments.workers, arguments.netlists, arguments.guard,
                        arguments.reset_only, arguments.reset_guard, arguments.passes)


def command_rule_study(arguments):
    from . import study
    return study.command(arguments.run, arguments.config, arguments.workers, arguments.netlists, arguments.out)


def command_diff(arguments):
    from . import blame
    return blame.command(arguments.base, arguments.candidate, arguments.out, arguments.expect, arguments.pending,
                         arguments.replay, arguments.replay_case)


def command_replay(arguments):
    from . import replay
    return replay.command(arguments.base, arguments.candidate, load(arguments.config), arguments.config, arguments.run,
                          arguments.singles, arguments.workers, arguments.netlists)


def command_monitor(arguments):
    from . import kits, monitor
    from .candidate import load as load_candidate
    from .folders import RUNS
    kit = kits.kit(arguments.kit)
    kit.corner(arguments.corner)
    candidates = [load_candidate(path) for path in arguments.candidate or []]
    if arguments.run:
        name = arguments.run
    elif arguments.document:
        name = "document"
    else:
        name = "_".join([kit.name, arguments.corner] + [candidate.name for candidate in candidates])
    path, rows, stats = monitor.run(kit, arguments.corner, RUNS / name, candidates, arguments.document, arguments.workers,
                                    arguments.netlist or [])
    print(f"monitor {name}: {len(rows)} readings from {stats.decks} deck(s) simulated and "
          f"{stats.cached} sweep(s) from cache, {stats.seconds:.1f} s in ngspice; wrote {path}")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="blameshift", description="Setup-hold contours, Liberty and blame for flip-flops.")
    commands = parser.add_subparsers(dest="command", required=True)

    characterize = commands.add_parser("characterize", help="characterise the cells of a configuration into a run folder")
    characterize.add_argument("--config", default="configs/sky130hd_tt.toml")
    characterize.add_argument("--run", required=True, help="run name; results go to build/runs/NAME")
    characterize.add_argument("--cell", action="append", help="only this cell (repeatable)")
    characterize.add_argument("--workers", type=int, default=None, help="ngspice processes at once (default: cores)")
    characterize.add_argument("--netlists", default="build/extracted")
    characterize.add_argument("--candidate", help="a candidate TOML file whose model set replaces the kit corner's")
    characterize.add_argument("--rule", help="trace the unequal-slew points of this written-point rule instead of the "
                                             "configuration's (for make rule-study)")
    characterize.add_argument("--proof-only", action="store_true",
                              help="only the proof slew pair (the middle of the constraint grid), with its whole contour")
    characterize.add_argument("--no-branches", action="store_true",
                              help="with --proof-only, the asymptotes and knees without the branch rays")
    characterize.add_argument("--base", help="a proof-only run whose zeros and branch lines the rays start from")
    characterize.set_defaults(handler=command_characterize)

    liberty = commands.add_parser("liberty", help="write Liberty from a run folder and simulate each written pair")
    liberty.add_argument("--config", default="configs/sky130hd_tt.toml")
    liberty.add_argument("--run", required=True)
    liberty.add_argument("--out", required=True, help="folder for CELL.lib")
    liberty.add_argument("--workers", type=int, default=None)
    liberty.add_argument("--netlists", default="build/extracted")
    liberty.add_argument("--no-check", action="store_true", help="write only, without the pair check")
    liberty.set_defaults(handler=command_liberty)

    equivalence = commands.add_parser("equivalence",
                                      help="rerun a run's sample decks with the whole corner section in place of its model subset")
    equivalence.add_argument("--run", required=True)
    equivalence.add_argument("--workers", type=int, default=None)
    equivalence.set_defaults(handler=command_equivalence)

    sensitivity = commands.add_parser("sensitivity", help="knob matrix M and contour response R of a proof-only baseline run")
    sensitivity.add_argument("--config", default="configs/sky130hd_tt.toml")
    sensitivity.add_argument("--run", required=True)
    sensitivity.add_argument("--workers", type=int, default=None)
    sensitivity.add_argument("--netlists", default="build/extracted")
    sensitivity.add_argument("--pending", help="the pending list; a check that differs must stand on it by its key")
    sensitivity.set_defaults(handler=command_sensitivity)

    diff = commands.add_parser("diff", help="every contour move of a candidate run beside the device quantities that moved")
    diff.add_argument("base", help="baseline run (name or folder); its sensitivities give the shares")
    diff.add_argument("candidate", help="candidate run (name or folder)")
    diff.add_argument("--out", help="folder for diff.csv, quantities.csv, report.md and contours.png (default: the candidate's)")
    diff.add_argument("--expect", help="a TOML file of what the diff must show; any miss fails the command")
    diff.add_argument("--pending", help="the pending list; a point that misses its expectation must stand on it as "
                                        "blameshift:proof:CASE:CELL/EDGE/FIGURE")
    diff.add_argument("--replay", help="a replay of the candidate (the full replay's run), whose moves, residuals "
                                       "and single-quantity shares go beside the linear ones")
    diff.add_argument("--replay-case", help="with --replay and --pending: every point the replay leaves "
                                            "unexplained must stand there as blameshift:replay:CASE:CELL/EDGE/FIGURE")
    diff.set_defaults(handler=command_diff)

    replay = commands.add_parser("replay", help="the candidate's measured device changes applied at every cell "
                                                "geometry to the baseline's devices, and the contour traced again")
    replay.add_argument("base", help="the proof-only baseline run")
    replay.add_argument("candidate", help="a candidate run traced from the baseline (--base)")
    replay.add_argument("--run", help="name of the full replay's run (default CANDIDATE_replay)")
    replay.add_argument("--singles", action="store_true",
                        help="also one replay for each moved quantity of one model, for the shares")
    replay.add_argument("--config", default="configs/sky130hd_tt.toml")
    replay.add_argument("--workers", type=int, default=None)
    replay.add_argument("--netlists", default="build/extracted")
    replay.set_defaults(handler=command_replay)

    monitor = commands.add_parser("monitor", help="read the kit's monitor NMOS and PMOS into a run folder")
    monitor.add_argument("--kit", required=True)
    monitor.add_argument("--corner", required=True)
    monitor.add_argument("--candidate", action="append",
                         help="a candidate TOML file; repeatable only with --document")
    monitor.add_argument("--document", action="store_true",
                         help='the bench of "Which Parameter Bent the Curve" (4/0.3 nfet_01v8, 27 C), for the corner and each candidate')
    monitor.add_argument("--run", help="run name; results go to build/runs/NAME (default KIT_CORNER[_CANDIDATE], or document)")
    monitor.add_argument("--netlist", action="append",
                         help="an extracted cell netlist whose device sizes are read as well; repeatable")
    monitor.add_argument("--workers", type=int, default=None)
    monitor.set_defaults(handler=command_monitor)

    check = commands.add_parser("check", help="accuracy against direct runs: the whole contour off its rays (contour), "
                                              "the constraint tables off the grid (offgrid), or timed paths of a "
                                              "mapped design against one transient (paths), or the energy method "
                                              "against the clock driver of \"Find the Missing Femtojoules\" (energy)")
    check.add_argument("kind", choices=("contour", "offgrid", "paths", "energy"))
    check.add_argument("--run", required=True, help="a proof-only baseline for contour, a full run for offgrid")
    check.add_argument("--config", default="configs/sky130hd_tt.toml")
    check.add_argument("--lib", help="for offgrid and paths: the written Liberty file, or the folder that holds CELL.lib")
    check.add_argument("--design", default="tests/cases/designs/paths.toml", help="for paths: the design case")
    check.add_argument("--workers", type=int, default=None)
    check.add_argument("--netlists", default="build/extracted")
    check.add_argument("--points", help="for offgrid: a full run's points file (CELL may be written {cell}), whose "
                       "figures stand for the run's own tables")
    check.add_argument("--pending", help="for contour: the pending list, where every segment left unrefined must stand")
    check.set_defaults(handler=command_check)

    grid = commands.add_parser("grid", help="the constraint grid's interval middles against direct runs, "
                                            "a study whose index goes into configs/")
    grid.add_argument("--run", required=True, help="a full run of the grid in force")
    grid.add_argument("--config", default="configs/sky130hd_tt.toml")
    grid.add_argument("--workers", type=int, default=None)
    grid.add_argument("--netlists", default="build/extracted")
    grid.add_argument("--guard", help="write the interpolation guard of the run's grid, from the study's first pass, "
                                      "into this file")
    grid.add_argument("--passes", type=int, default=None, help="passes of the study, [check] grid_passes by default")
    grid.add_argument("--reset-only", action="store_true", help="only the recovery and removal grid of a cell with a reset")
    grid.add_argument("--reset-guard", help="write the interpolation guard of the run's recovery and removal grid, from "
                                            "its study's first pass, into this file")
    grid.set_defaults(handler=command_grid)

    ruled = commands.add_parser("rule-study", help="each written-point rule's entries and their setup and hold "
                                                   "pessimism at every static-timing pair of the study's slews")
    ruled.add_argument("--run", required=True, action="append",
                       help="a full run made under one rule (characterize --rule); give one for each rule")
    ruled.add_argument("--out", help="the run folder name that gets the study's tables (default: the first run's)")
    ruled.add_argument("--config", default="configs/sky130hd_tt.toml")
    ruled.add_argument("--workers", type=int, default=None)
    ruled.add_argument("--netlists", default="build/extracted")
    ruled.set_defaults(handler=command_rule_study)

    arguments = parser.parse_args(argv)
    try:
        return arguments.handler(arguments)
    except BlameshiftError as error:
        print(f"blameshift {arguments.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
