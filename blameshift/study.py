"""The rule study: each written-point rule's entries and the pessimism they cost, from full runs.

Every rule of blameshift.rule reads the same equal-slew knees. The study reads one full run made under
each rule (`characterize --rule`, which traces that rule's points at unequal slews and takes the knees
from the cache), and checks that the three runs hold the same knees. At the study's clock and data slews
(the kit's index points) each rule's entries are taken over every data slew of the grid, as the Liberty
writer takes them, without the interpolation guard. At every pair that static timing can form there (D
edge, clock slew, setup-edge slew, hold-edge slew), with the rule's setup S and hold H:

- the written pair (S, H) is simulated; a pair that fails is reported as failing, never as pessimism;
- the setup pessimism is S less the s where that pair's contour crosses h = H, and the hold pessimism
  H less the h where it crosses s = S, each a bisection at the fixed other value;
- each figure is then tested by a second simulation: the pair pulled in by the figure less 2 ps must
  pass and by the figure plus 2 ps must fail.

The rule with the least median setup pessimism over the pairs is the one to fix in the configuration,
among the rules whose pairs all pass and whose run met every point it traced.
"""

import json
import math
import os
import statistics
from dataclasses import dataclass

from . import BlameshiftError, contour, rule
from .checks import _number
from .contour import NS, PS, Bench, LineSpec, pair_instances, trace_lines
from .folders import read_csv, write_csv

SECOND = 2 * PS

COLUMNS = ["rule", "edge", "clock_slew_ns", "lead_slew_ns", "trail_slew_ns", "setup_ps", "hold_ps", "pair",
           "setup_pessimism_ps", "setup_bound_ps", "hold_pessimism_ps", "hold_bound_ps", "setup_less_2ps",
           "setup_plus_2ps", "hold_less_2ps", "hold_plus_2ps", "note"]
RUN_COLUMNS = ["rule", "run", "points", "unmet", "worst_bound_ps"]


class StudyError(BlameshiftError):
    pass


@dataclass
class Pessimism:
    """A written pair's pessimism. passed is the pair's own verdict; a figure is None where its ray found
    no crossing, and note says why."""
    passed: bool
    setup: float = None
    setup_bound: float = None
    hold: float = None
    hold_bound: float = None
    note: str = ""


def pessimism(context, pairs, tag, stand_ins=None):
    """[Pessimism] of written pairs [(bench, S, H)], in order.

    The pair is simulated first, and a failing pair gets no figures. A crossing beyond the written
    value (negative pessimism past its bound) also marks the pair as failing."""
    verdicts = pair_instances(context, pairs, context.step, f"{tag} pair")
    specs = []
    for bench, setup, hold in pairs:
        specs.append(LineSpec(bench, "setup_pessimism", hold, guess=setup, near=True))
        specs.append(LineSpec(bench, "hold_pessimism", setup, guess=hold, near=True))
    found = trace_lines(context, specs, tag, stand_ins)
    out = []
    for number, (bench, setup, hold) in enumerate(pairs):
        verdict = verdicts[number]
        if isinstance(verdict, str):
            out.append(Pessimism(False, note=f"the written pair did not run: {verdict}"))
            continue
        if not verdict.passed:
            out.append(Pessimism(False, note="the written pair fails"))
            continue
        across, along = found[2 * number], found[2 * number + 1]
        item = Pessimism(True)
        notes = []
        if across.found is not None:
            item.setup, item.setup_bound = setup - across.found, across.bounds.get("line", math.inf)
        notes += [f"setup ray: {note}" for note in across.notes]
        if along.found is not None:
            item.hold, item.hold_bound = hold - along.found, along.bounds.get("line", math.inf)
        notes += [f"hold ray: {note}" for note in along.notes]
        for name, figure, bound in (("setup", item.setup, item.setup_bound), ("hold", item.hold, item.hold_bound)):
            if figure is not None and figure + bound < 0:
                item.passed = False
                notes.append(f"the contour needs {-figure / PS:.2f} ps more {name} than the pair has")
        item.note = "; ".join(notes)
        out.append(item)
    return out


def second_simulation(context, pairs, figures, tag):
    """For each (bench, S, H) and its Pessimism, the verdicts of the pair pulled in by each figure less and
    plus SECOND: {(number, "setup" or "hold", "less" or "plus"): "pass", "fail" or "error"}."""
    probes, keys = [], []
    for number, ((bench, setup, hold), item) in enumerate(zip(pairs, figures)):
        if not item.passed:
            continue
        for name, figure in (("setup", item.setup), ("hold", item.hold)):
            if figure is None:
                continue
            for side, pull in (("less", figure - SECOND), ("plus", figure + SECOND)):
                probes.append((bench, setup - pull, hold) if name == "setup" else (bench, setup, hold - pull))
                keys.append((number, name, side))
    verdicts = pair_instances(context, probes, context.step, f"{tag} second")
    return {key: ("error" if isinstance(verdicts[number], str) else "pass" if verdicts[number].passed else "fail")
            for number, key in enumerate(keys)}


def knees_of(rows, cell):
    """{edge: {(clock, slew, slew): (s written, h written, bound)}} and {(edge, kind, clock, slew): (value, bound)}
    of a run's equal-slew rows, in seconds."""
    knees, asymptotes = {}, {}
    for row in rows:
        if row["cell"] != cell or row["lead_slew_ns"] != row["trail_slew_ns"]:
            continue
        where = f"constraints.csv, {cell} {row['edge']} D at {row['clock_slew_ns']}/{row['lead_slew_ns']} ns"
        if row["status"] != "met":
            raise StudyError(f"{where} is unmet")
        clock, slew = (_number(row, column, where) * NS for column in ("clock_slew_ns", "lead_slew_ns"))
        knees.setdefault(row["edge"], {})[clock, slew, slew] = tuple(
            _number(row, column, where) * PS for column in ("s_written_ps", "h_written_ps", "knee_bound_ps"))
        asymptotes[row["edge"], "setup", clock, slew] = (_number(row, "s_inf_ps", where) * PS,
                                                        _number(row, "s_inf_bound_ps", where) * PS)
        asymptotes[row["edge"], "hold", clock, slew] = (_number(row, "h_inf_ps", where) * PS,
                                                       _number(row, "h_inf_bound_ps", where) * PS)
    if set(knees) != {"rise", "fall"}:
        raise StudyError(f"constraints.csv has no knees of both D edges of {cell}")
    return knees, asymptotes


def stand_ins_of(folder, cell):
    """{(ray kind, edge): time-step term} for the study's rays: the run's largest measured knee term per D edge."""
    found = {}
    for row in read_csv(folder / "contours.csv"):
        if row["cell"] == cell and row["ray"] == "knee":
            value = _number(row, "timestep_ps", "contours.csv") * PS
            found[row["edge"]] = max(found.get(row["edge"], 0.0), value)
    if set(found) != {"rise", "fall"}:
        raise StudyError(f"contours.csv has no knee rays of both D edges of {cell}")
    return {(kind, edge): value for edge, value in found.items()
            for kind in ("knee", "hold_line", "setup_line", "setup_pessimism", "hold_pessimism")}


def run_points(rows, cell):
    """{edge: {(clock, lead, trail): (s written, h written)}} of one run's points, and the run's (points, unmet
    points, worst bound in ps) over every point it traced. An unmet point that has a written pair (its bound
    is over the limit) still gives its entries here, so that its rule's pessimism can be compared."""
    written, count, unmet, worst = {}, 0, 0, 0.0
    for row in rows:
        if row["cell"] != cell:
            continue
        count += 1
        point = row.get("point") or "knee"
        bound = row.get("knee_bound_ps" if point == "knee" else "line_bound_ps")
        worst = max(worst, float(bound)) if bound not in (None, "") else math.inf
        if row["status"] != "met":
            unmet += 1
            try:
                if not all(math.isfinite(float(row[column])) for column in ("s_written_ps", "h_written_ps")):
                    continue
            except (KeyError, TypeError, ValueError):
                continue
        where = f"constraints.csv, {cell} {row['edge']} D at {row['clock_slew_ns']}/{row['lead_slew_ns']}/{row['trail_slew_ns']} ns"
        key = tuple(_number(row, column, where) * NS for column in ("clock_slew_ns", "lead_slew_ns", "trail_slew_ns"))
        written.setdefault(row["edge"], {})[key] = (_number(row, "s_written_ps", where) * PS,
                                                   _number(row, "h_written_ps", where) * PS)
    return written, (count, unmet, worst)


def study(context, folders, cell, slews, report=print):
    """The rule study of one cell over full runs made under each rule from the same knees; returns
    (pair rows, run rows, sweep rows at the first clock slew, summary)."""
    runs = {}
    for folder in folders:
        manifest = json.loads((folder / "manifest.json").read_text())
        name = rule.of_run(manifest, f"run {folder}")
        if name in runs:
            raise StudyError(f"two runs were made under rule {name}: {runs[name][0]} and {folder}")
        runs[name] = (folder, read_csv(folder / "constraints.csv"))
    if set(runs) != set(rule.RULES):
        raise StudyError(f"the study needs one full run under each rule ({', '.join(rule.RULES)}), not {sorted(runs)}")
    first = runs[rule.RULES[0]]
    knees, asymptotes = knees_of(first[1], cell)
    for name, (folder, rows) in runs.items():
        if knees_of(rows, cell)[0] != knees:
            raise StudyError(f"run {folder} has other equal-slew knees than run {first[0]}, so the rules can't be compared")
    datas = sorted({key[1] for key in knees["rise"]})
    clocks_run = sorted({key[0] for key in knees["rise"]})
    missing = [value for value in slews if not any(abs(value - data) < 1e-15 for data in datas)
               or not any(abs(value - clock) < 1e-15 for clock in clocks_run)]
    if missing:
        raise StudyError(f"the study slews {[value / NS for value in missing]} ns are not on the runs' grid")
    slews = [next(data for data in datas if abs(data - value) < 1e-15) for value in slews]
    clocks = [next(clock for clock in clocks_run if abs(clock - value) < 1e-15) for value in slews]
    stand_ins = stand_ins_of(first[0], cell)

    entries, run_rows = {}, []
    for name in rule.RULES:
        folder, rows = runs[name]
        written, (count, unmet, worst) = run_points(rows, cell)
        run_rows.append({"rule": name, "run": folder.name, "points": count, "unmet": unmet, "worst_bound_ps": worst})
        for edge in ("rise", "fall"):
            for clock in clocks:
                for lead in slews:
                    for trail in slews:
                        try:
                            setup, hold, _, _ = rule.entries(name, written.get(edge, {}), clock, lead, trail, datas)
                        except rule.RuleError as error:
                            entries[name, edge, clock, lead, trail] = None
                            report(f"rule {name}, {edge} D at {clock / NS:g}/{lead / NS:g}/{trail / NS:g} ns: {error}")
                            continue
                        entries[name, edge, clock, lead, trail] = (setup, hold)

    keys = sorted(key for key, value in entries.items() if value is not None)
    pairs = [(Bench(context, *key[1:]), *entries[key]) for key in keys]
    figures = pessimism(context, pairs, "study pessimism", stand_ins)
    second = second_simulation(context, pairs, figures, "study")
    pair_rows = []
    for key in sorted(entries):
        name, edge, clock, lead, trail = key
        row = {"rule": name, "edge": edge, "clock_slew_ns": clock / NS, "lead_slew_ns": lead / NS,
               "trail_slew_ns": trail / NS}
        if entries[key] is None:
            pair_rows.append(dict(row, pair="no entry", note="the run has no entry here: a point it reads has no "
                                                              "finite bound"))
            continue
        number = keys.index(key)
        (bench, setup, hold), item = pairs[number], figures[number]
        row.update(setup_ps=setup / PS, hold_ps=hold / PS, pair="pass" if item.passed else "fail", note=item.note)
        for figure in ("setup", "hold"):
            value, bound = getattr(item, figure), getattr(item, f"{figure}_bound")
            if value is not None:
                row[f"{figure}_pessimism_ps"], row[f"{figure}_bound_ps"] = value / PS, bound / PS
            for side in ("less", "plus"):
                row[f"{figure}_{side}_2ps"] = second.get((number, figure, side), "")
        pair_rows.append(row)
    summary = summarize(pair_rows, run_rows, [clock / NS for clock in clocks])
    for line in summary["lines"]:
        report(line)
    sweep_rows = sweep(context, knees, asymptotes, clocks[0], slews, stand_ins)
    return pair_rows, run_rows, sweep_rows, summary


SWEEP = (0.5, 1.0, 2.0, 4.0)
SWEEP_COLUMNS = ["edge", "clock_slew_ns", "lead_slew_ns", "trail_slew_ns", "ray", "s_ps", "h_ps", "bound_ps", "note"]


def sweep(context, knees, asymptotes, clock, slews, stand_ins):
    """Points of each contour at one clock slew for the study's figure: at every data-slew pair, hold rays at
    fixed s and setup rays at fixed h, SWEEP times the equal-slew knee's distance from its corner past the
    asymptote (the setup edge's knee on the s side, the hold edge's on the h side)."""
    specs, keys = [], []
    for edge in ("rise", "fall"):
        for lead in slews:
            for trail in slews:
                bench = Bench(context, edge, clock, lead, trail)
                s_inf, h_inf = asymptotes[edge, "setup", clock, lead][0], asymptotes[edge, "hold", clock, trail][0]
                s_far = max(knees[edge][clock, lead, lead][0] - s_inf, 5 * PS)
                h_far = max(knees[edge][clock, trail, trail][1] - h_inf, 5 * PS)
                for share in SWEEP:
                    specs.append(LineSpec(bench, "hold_pessimism", s_inf + share * s_far, guess=h_inf + h_far / share))
                    specs.append(LineSpec(bench, "setup_pessimism", h_inf + share * h_far, guess=s_inf + s_far / share))
                    keys += [(edge, lead, trail, "hold"), (edge, lead, trail, "setup")]
    rows = []
    for (edge, lead, trail, side), result in zip(keys, trace_lines(context, specs, "study sweep", stand_ins)):
        row = {"edge": edge, "clock_slew_ns": clock / NS, "lead_slew_ns": lead / NS, "trail_slew_ns": trail / NS,
               "ray": f"{side} at a fixed {'s' if side == 'hold' else 'h'}", "note": "; ".join(result.notes)}
        if result.found is not None:
            s, h = (result.line, result.found) if side == "hold" else (result.found, result.line)
            row.update(s_ps=s / PS, h_ps=h / PS, bound_ps=result.bounds.get("line", math.inf) / PS)
        rows.append(row)
    return rows


def summarize(pair_rows, run_rows, clocks):
    """Per rule and clock slew: median and largest setup and hold pessimism, failing pairs, second-simulation
    disagreements and the run's unmet points; and the rule that the objective chooses."""
    summary = {"rules": {}, "lines": []}
    for name in rule.RULES:
        mine = [row for row in pair_rows if row["rule"] == name]
        run = next(row for row in run_rows if row["rule"] == name)
        entry = {"run": run["run"], "pairs": len(mine), "failing": sum(row["pair"] == "fail" for row in mine),
                 "no_entry": sum(row["pair"] == "no entry" for row in mine),
                 "no_figure": sum(row["pair"] == "pass" and (row.get("setup_pessimism_ps") is None
                                                              or row.get("hold_pessimism_ps") is None) for row in mine),
                 "second_disagrees": sum(row.get(f"{figure}_{side}_2ps", "") not in ("", wanted) for row in mine
                                         for figure in ("setup", "hold")
                                         for side, wanted in (("less", "pass"), ("plus", "fail"))),
                 "points": run["points"], "unmet_points": run["unmet"], "worst_point_bound_ps": run["worst_bound_ps"],
                 "clocks": {}}
        for scope, chosen in [("all", mine)] + [(f"{clock:g}", [row for row in mine if row["clock_slew_ns"] == clock])
                                                for clock in clocks]:
            setups = [row["setup_pessimism_ps"] for row in chosen if row.get("setup_pessimism_ps") is not None]
            holds = [row["hold_pessimism_ps"] for row in chosen if row.get("hold_pessimism_ps") is not None]
            entry["clocks"][scope] = {"median_setup_ps": statistics.median(setups) if setups else None,
                                      "largest_setup_ps": max(setups, default=None),
                                      "median_hold_ps": statistics.median(holds) if holds else None,
                                      "largest_hold_ps": max(holds, default=None)}
        summary["rules"][name] = entry
    eligible = {name: entry["clocks"]["all"]["median_setup_ps"] for name, entry in summary["rules"].items()
                if not entry["failing"] and not entry["no_entry"] and not entry["no_figure"] and not entry["unmet_points"]
                and entry["clocks"]["all"]["median_setup_ps"] is not None}
    summary["chosen"] = min(eligible, key=eligible.get) if eligible else None
    least = {name: entry["clocks"]["all"]["median_setup_ps"] for name, entry in summary["rules"].items()
             if entry["clocks"]["all"]["median_setup_ps"] is not None}
    summary["least_median_setup"] = min(least, key=least.get) if least else None
    for name, entry in summary["rules"].items():
        figures = entry["clocks"]["all"]
        summary["lines"].append(
            f"rule {name} (run {entry['run']}): {entry['pairs']} pairs, {entry['failing']} failing, {entry['no_entry']} "
            f"without an entry, {entry['no_figure']} "
            f"without a figure, {entry['second_disagrees']} second simulations disagreeing; median setup pessimism "
            f"{_ps(figures['median_setup_ps'])}, largest {_ps(figures['largest_setup_ps'])}; median hold pessimism "
            f"{_ps(figures['median_hold_ps'])}, largest {_ps(figures['largest_hold_ps'])}; {entry['unmet_points']} of "
            f"the run's {entry['points']} points unmet, worst bound {_ps(entry['worst_point_bound_ps'])}")
    summary["lines"].append(f"least median setup pessimism: {summary['least_median_setup']}; chosen under the objective "
                            f"(every pair passes, every point of the run met): {summary['chosen']}")
    return summary


def _ps(value):
    return "none" if value is None else f"{value:.2f} ps"


def command(runs, config, workers=None, netlists="build/extracted", out=None):
    """The study over full runs made under each rule; its tables go to out, or to the first run's folder."""
    from .cache import Cache
    from .config import load
    from .context import Context, spiceinit
    from .folders import folder_of
    from .pool import Pool
    from .run import Stage

    settings = load(config)
    folders = [folder_of(run) for run in runs]
    folder = folder_of(out) if out else folders[0]
    folder.mkdir(parents=True, exist_ok=True)
    manifest = json.loads((folders[0] / "manifest.json").read_text())
    slews = [value * NS for value in settings["check"].get("study_slews_ns", [])]
    if not slews:
        raise StudyError(f"configuration {config} names no [check] study_slews_ns")
    pool = Pool(workers=workers, cache=Cache(), spiceinit=spiceinit(settings))
    stages, pair_rows, run_rows, sweep_rows, summaries = [], [], [], [], {}
    for cell in [entry["cell"] for entry in manifest["cells"]]:
        context = Context(settings, cell, pool, f"{netlists}/{cell}.spice")
        with Stage(pool, f"{cell} rule study", stages):
            pairs, ran, swept, summary = study(context, folders, cell, slews)
        pair_rows += [dict(row, cell=cell) for row in pairs]
        run_rows += [dict(row, cell=cell) for row in ran]
        sweep_rows += [dict(row, cell=cell) for row in swept]
        summaries[cell] = {key: value for key, value in summary.items() if key != "lines"}
    write_csv(folder / "rule_study.csv", pair_rows, ["cell"] + COLUMNS)
    write_csv(folder / "rule_runs.csv", run_rows, ["cell"] + RUN_COLUMNS)
    write_csv(folder / "rule_sweep.csv", sweep_rows, ["cell"] + SWEEP_COLUMNS)
    (folder / "rule_study.json").write_text(json.dumps(
        {"name": folder.name, "runs": [path.name for path in folders], "rule_in_force": settings["constraint"]["rule"],
         "study_slews_ns": [value / NS for value in slews], "cells": summaries, "stages": stages,
         "transients": pool.stats.transients, "cached": pool.stats.cached,
         "cpu_seconds": round(pool.stats.cpu_seconds, 1), "cores": os.cpu_count()},
        indent=1) + "\n")
    print(f"rule study of {', '.join(runs)}: {pool.stats.transients} transients, {pool.stats.cpu_seconds:.0f} CPU-s of ngspice")
    return 0


def report(folder):
    """doc/rule_study.md from a run folder's rule_study.json and rule_study.csv."""
    summary = json.loads((folder / "rule_study.json").read_text())
    rows = read_csv(folder / "rule_study.csv")
    lines = [f"<!-- Generated by `python3 -m blameshift.study {folder.as_posix()}` after `make rule-study`; do not edit. -->",
             f"# Rule study: runs {', '.join(summary['runs'])}", "",
             "Each written-point rule of `blameshift.rule`, from one full run made under it (the same equal-slew knees in "
             "each), at the kit's index points "
             f"({', '.join(f'{value:g}' for value in summary['study_slews_ns'])} ns on the clock and both data-edge axes), "
             "with every entry taken over all data slews of the runs' grid and no interpolation guard. At every pair that "
             "static timing can form there, the written pair is simulated, and the setup pessimism (the written setup less "
             "the s where that pair's contour crosses the written hold) and the hold pessimism (the written hold less the h "
             "where it crosses the written setup) are bisected. Each figure is then simulated again pulled in by itself less "
             "2 ps, which must pass, and plus 2 ps, which must fail. A pair has no entry where its rule's run has a point "
             "that it reads without a finite bound; the medians are over the pairs that have figures. Times in ps.", "",
             f"Objective: {rule.OBJECTIVE}.", ""]
    for cell, entry in summary["cells"].items():
        lines += [f"## {cell}", "", "| rule | run | pairs | failing | without an entry | median setup pessimism | largest | "
                  "median hold pessimism | largest | points of the run unmet | worst point bound | second simulations "
                  "disagreeing |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for name, figures in entry["rules"].items():
            total = figures["clocks"]["all"]
            lines.append(f"| {name} | {figures['run']} | {figures['pairs']} | {figures['failing']} | {figures['no_entry']} | "
                         f"{_cell(total['median_setup_ps'])} | "
                         f"{_cell(total['largest_setup_ps'])} | {_cell(total['median_hold_ps'])} | "
                         f"{_cell(total['largest_hold_ps'])} | {figures['unmet_points']} of {figures['points']} | "
                         f"{_cell(figures['worst_point_bound_ps'])} | {figures['second_disagrees']} |")
        lines += ["", f"Least median setup pessimism: **{entry['least_median_setup']}**. Chosen under the objective: "
                  f"**{entry['chosen']}**. Rule in force in the configuration: **{summary['rule_in_force']}**.", "",
                  "Median setup / hold pessimism per clock slew:", "",
                  "| rule | " + " | ".join(f"clock {key} ns" for key in entry["rules"][rule.RULES[0]]["clocks"] if key != "all")
                  + " |", "|---|" + "---|" * (len(entry["rules"][rule.RULES[0]]["clocks"]) - 1)]
        for name, figures in entry["rules"].items():
            lines.append(f"| {name} | " + " | ".join(f"{_cell(value['median_setup_ps'])} / {_cell(value['median_hold_ps'])}"
                                                    for key, value in figures["clocks"].items() if key != "all") + " |")
        lines += ["", "Every pair: written setup S and hold H, and their pessimism P_s and P_h, for each rule "
                  "(a failing pair shows fail):", "",
                  "| D edge | clock | setup edge | hold edge | " + " | ".join(f"{name} S / H | {name} P_s / P_h"
                                                                         for name in rule.RULES) + " |",
                  "|---|---|---|---|" + "---|---|" * len(rule.RULES)]
        mine = [row for row in rows if row["cell"] == cell]
        keys = sorted({(row["edge"], float(row["clock_slew_ns"]), float(row["lead_slew_ns"]), float(row["trail_slew_ns"]))
                       for row in mine}, key=lambda key: (key[0] != "rise", key[1:]))
        by_key = {(row["rule"], row["edge"], float(row["clock_slew_ns"]), float(row["lead_slew_ns"]),
                   float(row["trail_slew_ns"])): row for row in mine}
        for key in keys:
            cells = []
            for name in rule.RULES:
                row = by_key.get((name, *key))
                if row is None or row["pair"] == "no entry":
                    cells += ["no entry", ""]
                    continue
                cells.append(f"{float(row['setup_ps']):.1f} / {float(row['hold_ps']):.1f}")
                if row["pair"] != "pass":
                    cells.append("fail")
                else:
                    cells.append(f"{_text(row['setup_pessimism_ps'])} / {_text(row['hold_pessimism_ps'])}")
            lines.append(f"| {key[0]} | {key[1]:g} | {key[2]:g} | {key[3]:g} | " + " | ".join(cells) + " |")
        lines += ["", f"![contours at {summary['study_slews_ns'][0]:g} ns clock slew](rule_study.png)", "",
                  f"The figure (`studies/rule_study_figure.py`) shows each contour at {summary['study_slews_ns'][0]:g} ns "
                  "clock slew from the study's rays, with its asymptotes dashed and each rule's written pair marked."]
    lines += ["", f"The study needs {summary['transients'] + summary['cached']} transients besides the three runs; this "
                  f"report's invocation simulated {summary['transients']} of them ({summary['cpu_seconds']:.0f} CPU-s of "
                  f"ngspice on a machine of {summary['cores']} cores) and read {summary['cached']} from the cache.", ""]
    return "\n".join(lines)


def _cell(value):
    return "" if value is None else f"{value:.1f}"


def _text(value):
    return "none" if value in (None, "") else f"{float(value):.1f}"


def main(argv=None):
    import sys
    from pathlib import Path
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m blameshift.study RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        print(report(Path(argv[0])))
    except (OSError, KeyError, ValueError, BlameshiftError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
