"""A named characterisation run: its stages, its folder under build/runs/ and the CSV tables in it."""

import json
import math
import time
from pathlib import Path

from . import __version__, arcs, contour, kits, monitor, netlist
from . import reset as reset_module
from .cache import Cache, hash_file, ngspice_version
from .context import Context, spiceinit
from .contour import PS
from .folders import RUNS, RunError, folder_of, read_csv, write_csv
from .pool import Pool

NS = 1e-9


class Stage:
    """Counts a stage's decks, simulated and cached transients, ngspice CPU time and wall time."""

    def __init__(self, pool, name, report):
        self.pool, self.name, self.report = pool, name, report

    def _counts(self):
        stats = self.pool.stats
        with stats.lock:
            return stats.decks, stats.transients, stats.cached, stats.cpu_seconds

    def __enter__(self):
        self.start = self._counts()
        self.started = time.monotonic()
        return self

    def __exit__(self, *exc):
        decks, simulated, cached, cpu_seconds = (now - before for now, before in zip(self._counts(), self.start))
        seconds = time.monotonic() - self.started
        self.report.append({"stage": self.name, "decks": decks, "transients": simulated, "cached": cached,
                            "cpu_seconds": round(cpu_seconds, 1), "seconds": round(seconds, 1)})
        print(f"stage {self.name}: {simulated} transients in {decks} decks ({cached} from cache), "
              f"{cpu_seconds:.0f} CPU-s of ngspice, {seconds:.0f} s wall", flush=True)
        return False


def model_files(context):
    """Every file the model lines reach, with its content hash."""
    files = context.modelset.files()
    files[str(context.extracted)] = hash_file(context.extracted)
    return files


CONSTRAINT_COLUMNS = ["cell", "edge", "clock_slew_ns", "lead_slew_ns", "trail_slew_ns", "far_ns", "reference_ps", "settle_ps",
                      "s_inf_ps", "s_inf_bound_ps", "h_inf_ps", "h_inf_bound_ps",
                      "s_knee_ps", "h_knee_ps", "knee_bound_ps", "knee_bisection_ps", "knee_timestep_ps",
                      "knee_propagated_ps", "timestep_measured", "s_written_ps", "h_written_ps",
                      "peak_share", "runt", "pessimism_ps", "point", "line_s_ps", "line_h_ps", "line_bound_ps",
                      "line_bisection_ps", "line_timestep_ps", "line_propagated_ps", "line_slope", "step_ps", "status", "note"]
CONTOUR_COLUMNS = ["cell", "edge", "clock_slew_ns", "lead_slew_ns", "trail_slew_ns", "ray", "line_ps", "rounds", "probes",
                   "pass_s_ps", "pass_h_ps", "fail_s_ps", "fail_h_ps", "zero_s_ps", "zero_h_ps", "excess_slope",
                   "bisection_ps", "timestep_ps", "bound_ps", "step_ps", "timestep_measured", "nonmonotone", "refinement_pass",
                   "chord_ps", "chord_miss_ps", "chord_limit_ps"]
ARC_COLUMNS = ["cell", "table", "pin", "related_pin", "index_1", "index_2", "value", "unit", "bound", "step_ps"]


def constraint_rows(context, results):
    rows, rays = [], []
    for (edge, clock, lead, trail), result in sorted(results.items()):
        bench = result.bench
        row = {"cell": context.cell, "edge": edge, "clock_slew_ns": clock / NS, "lead_slew_ns": lead / NS,
               "trail_slew_ns": trail / NS,
               "far_ns": bench.far / NS, "reference_ps": bench.references.get(context.step, (math.nan,) * 2)[0] / PS,
               "settle_ps": bench.references.get(context.step, (math.nan,) * 2)[1] / PS}
        if result.s_inf is not None:
            row.update(s_inf_ps=result.s_inf / PS, s_inf_bound_ps=result.bounds.get("setup", math.inf) / PS)
        if result.h_inf is not None:
            row.update(h_inf_ps=result.h_inf / PS, h_inf_bound_ps=result.bounds.get("hold", math.inf) / PS)
        if result.s_knee is not None:
            bound = result.knee_bound
            terms = result.terms["knee"]
            written_s, written_h = result.s_knee + bound, result.h_knee + bound
            peak = bench.peak(written_s, written_h)
            row.update(s_knee_ps=result.s_knee / PS, h_knee_ps=result.h_knee / PS, knee_bound_ps=bound / PS,
                       knee_bisection_ps=terms["bisection"] / PS, knee_timestep_ps=terms["timestep"] / PS,
                       knee_propagated_ps=terms["propagated"] / PS, timestep_measured=terms["timestep_measured"],
                       s_written_ps=written_s / PS, h_written_ps=written_h / PS, peak_share=peak, runt=peak < 0.9,
                       pessimism_ps=((written_s - result.s_inf) + (written_h - result.h_inf)) / PS)
        row["point"] = result.point
        if result.point != "knee" and result.found is not None:
            # A line point: the contour's (s, h) on the rule's fixed line, and the pair it writes
            s, h = (result.line, result.found) if contour.line_side(result.point) == "hold" else (result.found, result.line)
            terms = result.terms["line"]
            row.update(line_s_ps=s / PS, line_h_ps=h / PS, line_bound_ps=result.bounds.get("line", math.inf) / PS,
                       line_bisection_ps=terms["bisection"] / PS, line_timestep_ps=terms.get("timestep", math.inf) / PS,
                       line_propagated_ps=terms.get("propagated", math.inf) / PS, line_slope=result.slope,
                       timestep_measured=terms.get("timestep_measured"))
            if result.written is not None:
                written_s, written_h = result.written
                peak = bench.peak(written_s, written_h)
                row.update(s_written_ps=written_s / PS, h_written_ps=written_h / PS, peak_share=peak, runt=peak < 0.9)
        # The finest step among the rays that set the point, at which its pair is simulated
        steps = [track.step for kind, track in result.tracks.items() if kind in result.terms and track.step]
        if result.point == "knee":
            steps = [track.step for kind, track in result.tracks.items() if kind in contour.RAYS and track.step]
        if steps:
            row["step_ps"] = min(steps) / PS
        row["status"] = "met" if result.met and result.written is not None else "unmet"
        row["note"] = "; ".join(result.notes)
        rows.append(row)
        for kind, track in result.tracks.items():
            low, high = track.ray.bracket
            zero = result.zeros.get(kind)
            if kind not in ("knee", *contour.WRITTEN_LINES) and lead != trail:
                continue
            ray_row = {"cell": context.cell, "edge": edge, "clock_slew_ns": clock / NS, "lead_slew_ns": lead / NS,
                       "trail_slew_ns": trail / NS,
                       "ray": kind, "rounds": track.ray.rounds, "probes": len(track.ray.probes),
                       "nonmonotone": track.ray.nonmonotone, "excess_slope": track.ray.slope()}
            if contour.line_side(kind):
                ray_row["line_ps"] = round(track.origin / PS, 2)
            refinement = result.refinement.get(kind)
            if refinement:
                ray_row["refinement_pass"] = refinement["pass"]
                for column, key in (("chord_ps", "chord"), ("chord_miss_ps", "miss"), ("chord_limit_ps", "limit")):
                    if refinement.get(key) is not None:
                        ray_row[column] = refinement[key] / PS
            for name, u in (("pass", low), ("fail", high), ("zero", zero)):
                if u is not None:
                    s, h = track.point(u)
                    ray_row[f"{name}_s_ps"], ray_row[f"{name}_h_ps"] = s / PS, h / PS
            own = "line" if kind in contour.WRITTEN_LINES else kind
            terms = result.terms.get(own, {})
            ray_row["bisection_ps"] = terms.get("bisection", math.inf) / PS
            ray_row["timestep_ps"] = terms.get("timestep", math.inf) / PS
            ray_row["bound_ps"] = result.bounds.get(own, math.inf) / PS
            if track.step:
                ray_row["step_ps"] = track.step / PS
            ray_row["timestep_measured"] = terms.get("timestep_measured")
            rays.append(ray_row)
    return rows, rays


def arc_rows(context, delays, capacitance, pulses, resets=None, unmet=None):
    """arcs.csv rows: clock-to-output delays, pin capacitance, clock pulse widths and, for a cell with an
    asynchronous reset, its clear and preset delays, recovery, removal and low pulse width. A reset point
    over its bound has no row; its line goes to unmet, and the Liberty writer leaves its table out."""
    rows = []
    for (slew, load), values in sorted(delays.values.items()):
        if slew not in delays.slews or load not in delays.loads:
            continue
        for output, _ in context.roles.all_outputs():
            for table in arcs.TABLES:
                rows.append({"cell": context.cell, "table": table, "pin": output, "related_pin": context.roles.clock,
                             "index_1": slew / NS, "index_2": load / 1e-12, "value": values[output][table] / NS,
                             "unit": "ns"})
    for pin, (rise, fall) in capacitance.items():
        rows.append({"cell": context.cell, "table": "rise_capacitance", "pin": pin, "value": rise / 1e-12, "unit": "pF"})
        rows.append({"cell": context.cell, "table": "fall_capacitance", "pin": pin, "value": fall / 1e-12, "unit": "pF"})
    for (level, slew), (width, bound, note, step) in sorted(pulses.items()):
        if note:
            raise RunError(f"minimum {level} pulse width at clock slew {slew / PS:g} ps: {note}")
        rows.append({"cell": context.cell, "table": f"min_pulse_width_{level}", "pin": context.roles.clock,
                     "related_pin": context.roles.clock, "index_1": slew / NS, "value": width / NS, "unit": "ns",
                     "bound": bound / NS, "step_ps": step / PS})
    if resets:
        reset = context.roles.ties[0][0]
        clear, timings, widths = resets
        for (slew, load), values in sorted(clear.values.items()):
            if slew not in clear.slews or load not in clear.loads:
                continue
            for output, tables in sorted(values.items()):
                for table, value in sorted(tables.items()):
                    rows.append({"cell": context.cell, "table": table, "pin": output, "related_pin": reset,
                                 "index_1": slew / NS, "index_2": load / 1e-12, "value": value / NS, "unit": "ns"})
        for (kind, clock, slew), (value, bound, note, step) in sorted(timings.items()):
            if note:
                unmet.append(f"{context.cell} {kind} at clock slew {clock / PS:g} ps, {reset} slew {slew / PS:g} ps: {note}")
                continue
            rows.append({"cell": context.cell, "table": f"{kind}_rising", "pin": reset, "related_pin": context.roles.clock,
                         "index_1": clock / NS, "index_2": slew / NS, "value": value / NS, "unit": "ns",
                         "bound": bound / NS, "step_ps": step / PS})
        for slew, (width, bound, note, step) in sorted(widths.items()):
            if note:
                unmet.append(f"{context.cell} minimum low pulse width of {reset} at slew {slew / PS:g} ps: {note}")
                continue
            rows.append({"cell": context.cell, "table": "min_pulse_width_low", "pin": reset, "related_pin": reset,
                         "index_1": slew / NS, "value": width / NS, "unit": "ns", "bound": bound / NS, "step_ps": step / PS})
    return rows


def write_samples(folder, context, samples):
    """The last deck of each kind, with the model lines it holds and the corner section's, for the equivalence check."""
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.sp"):
        old.unlink()
    (folder / "models.txt").write_text(context.modelset.text() + "\n")
    (folder / "models_full.txt").write_text(context.modelset.text(full=True) + "\n")
    for kind, text in samples.items():
        (folder / f"{kind.replace(' ', '_')}.sp").write_text(text)


# Files that later commands add to a run folder, removed when the run is made again
DERIVED = ("knobs.csv", "response.csv", "sensitivity_check.csv", "sensitivity.json", "diff.csv", "quantities.csv",
           "report.md", "contours.png", "checks.json", "equivalence.csv")


def seeds(folder, cell, zeros_from=None):
    """The zeros and branch lines of a run's whole contour at its proof slew pair, for a candidate to start from;
    with zeros_from the zeros are that run's, on the same lines (a replay starts from its candidate's zeros)."""
    points, lines, passes = _contour_rays(folder, cell)
    if not lines:
        raise RunError(f"{folder} has no whole contour of {cell}; make it with characterize --proof-only")
    if zeros_from is not None:
        zeros = _contour_rays(zeros_from, cell)[0]
        points = {key: zeros.get(key, point) for key, point in points.items()}
    return contour.Seeds(points, lines, passes)


def _contour_rays(folder, cell):
    """({(edge, ray): (s, h)} of the rays that found a zero, {(edge, ray): line}, {(edge, ray): refinement pass})
    of a run's contour rays of one cell."""
    rows = [row for row in read_csv(Path(folder) / "contours.csv") if row["cell"] == cell]
    points, lines, passes = {}, {}, {}

    def number(row, key):
        try:
            return float(row[key]) * PS
        except ValueError:
            raise RunError(f"{folder}/contours.csv: {key} of the {row['edge']} {row['ray']} ray of {cell} is "
                           f"{row[key]!r}, not a number") from None

    for row in rows:
        if not contour.contour_ray(row["ray"]):
            continue
        if contour.line_side(row["ray"]):
            if not row["line_ps"]:
                raise RunError(f"{folder}/contours.csv: branch ray {row['ray']} of {cell} has no line")
            lines[row["edge"], row["ray"]] = number(row, "line_ps")
            if row.get("refinement_pass"):
                passes[row["edge"], row["ray"]] = int(row["refinement_pass"])
        if row["zero_s_ps"] and row["zero_h_ps"]:
            points[row["edge"], row["ray"]] = (number(row, "zero_s_ps"), number(row, "zero_h_ps"))
    return points, lines, passes


def undrawn(candidate, paths):
    """Fails when a knob of the candidate is given at a size that none of the cells draws."""
    wanted = {(model, knob.geometry) for knob in candidate.knobs if knob.geometry for model in knob.models}
    if not wanted:
        return
    drawn = set()
    for path in paths:
        drawn |= {(model, shape) for model, shapes in netlist.geometries(path, sorted({m for m, _ in wanted})).items()
                  for shape in shapes}
    missing = sorted(wanted - drawn)
    if missing:
        model, (w_um, l_um) = missing[0]
        raise RunError(f"candidate {candidate.name} puts a knob on {model} at {w_um:g}/{l_um:g} um, which none of "
                       f"the cells draws")


def characterize(settings, config_path, name, cells=None, workers=None, netlists="build/extracted", candidate=None,
                 proof_only=False, base=None, whole=True, zeros_from=None):
    """Characterises cells into build/runs/NAME with the kit's corner or a candidate's model set.

    With proof_only only the proof slew pair is traced, with the branch rays of its whole contour
    unless whole is False; base names a run whose zeros and branch lines the rays start from.
    """
    folder = RUNS / name
    folder.mkdir(parents=True, exist_ok=True)
    for derived in DERIVED:
        (folder / derived).unlink(missing_ok=True)
    pool = Pool(workers=workers, cache=Cache(), spiceinit=spiceinit(settings))
    stages, constraint_all, contour_all, arc_all, manifest_cells, unmet = [], [], [], [], [], []
    if candidate is not None:
        undrawn(candidate, [Path(netlists) / f"{cell}.spice" for cell in cells or settings["cells"]])
    files = {}
    for cell in cells or settings["cells"]:
        context = Context(settings, cell, pool, Path(netlists) / f"{cell}.spice", candidate)
        files.update(model_files(context))
        pool.samples = {}
        with Stage(pool, f"{cell} constraints", stages):
            start = seeds(folder_of(base), cell, folder_of(zeros_from) if zeros_from else None) if base else None
            results = contour.characterize(context, proof_only, start, whole)
        rows, rays = constraint_rows(context, results)
        constraint_all += rows
        contour_all += rays
        unmet += [f"{cell} {row['edge']} D at clock {row['clock_slew_ns']:g} ns, setup edge {row['lead_slew_ns']:g} ns, "
                  f"hold edge {row['trail_slew_ns']:g} ns: {row['note']}" for row in rows if row["status"] != "met"]
        entry = {"cell": cell, "model_subset": context.modelset.record()}
        if proof_only and whole:
            entry["unrefined"] = [{"edge": key[0], "segment": name, "miss_ps": miss / PS, "limit_ps": limit / PS}
                                  for key, result in sorted(results.items()) for name, miss, limit in result.unrefined]
            for item in entry["unrefined"]:
                print(f"unrefined: {cell} {item['edge']} D {item['segment']}: the chord still misses by "
                      f"{item['miss_ps']:.3g} ps against {item['limit_ps']:.3g} ps after the last pass")
        if not proof_only:
            with Stage(pool, f"{cell} clock-to-Q", stages):
                delays = arcs.characterize_delays(context)
            with Stage(pool, f"{cell} capacitance", stages):
                capacitance = arcs.characterize_capacitance(context)
            with Stage(pool, f"{cell} pulse width", stages):
                pulses = arcs.characterize_pulse(context)
            resets = None
            if context.roles.ties:
                with Stage(pool, f"{cell} clear and preset", stages):
                    clear = arcs.characterize_delays(context, reset_module.simulate_clear, "clear and preset")
                with Stage(pool, f"{cell} recovery and removal", stages):
                    timings = reset_module.characterize(context)
                with Stage(pool, f"{cell} reset pulse width", stages):
                    widths = reset_module.characterize_pulse(
                        context, [value * NS for value in settings["pulse"]["clock_slews_ns"]])
                resets = (clear, timings, widths)
            arc_all += arc_rows(context, delays, capacitance, pulses, resets, unmet)
            entry.update({"delay_slews_ns": [slew / NS for slew in delays.slews],
                          "delay_loads_pf": [load / 1e-12 for load in delays.loads],
                          "refinement_passes": delays.passes,
                          "refinement_misses": [f"{row[0] / NS:g} ns, {row[1] / 1e-12:g} pF: {miss[0]}"
                                                for row, miss in delays.misses]})
        write_samples(folder / "samples" / cell, context, pool.samples)
        manifest_cells.append(entry)

    # Monitor readings of the same model set
    kit = kits.kit(settings["kit"])
    drawn = [Path(netlists) / f"{cell}.spice" for cell in cells or settings["cells"]]
    with Stage(pool, "monitors", stages):
        monitor_rows = monitor.read(pool, [monitor.model_set(kit, settings["corner"], candidate)], netlists=drawn)
    write_csv(folder / "monitors.csv", monitor_rows, monitor.COLUMNS)

    write_csv(folder / "constraints.csv", constraint_all, CONSTRAINT_COLUMNS)
    write_csv(folder / "contours.csv", contour_all, CONTOUR_COLUMNS)
    write_csv(folder / "arcs.csv", arc_all, ARC_COLUMNS)
    manifest = {"name": name, "kit": settings["kit"], "corner": settings["corner"], "config": str(config_path),
                "settings": settings, "cells": manifest_cells, "model_files": files,
                "options": ".options num_threads=1" + (f" {candidate.options}" if candidate and candidate.options else ""),
                "spiceinit": spiceinit(settings), "candidate": candidate_record(candidate),
                "proof_only": proof_only, "branches": proof_only and whole, "base": str(base) if base else None,
                "ngspice": ngspice_version(), "code_version": __version__, "stages": stages, "unmet": unmet,
                "deck_kinds": {kind: {"decks": decks, "transients": count, "cpu_seconds": round(cpu, 2)}
                               for kind, (decks, count, cpu) in sorted(pool.stats.kinds.items())}}
    earlier = folder / "manifest.json"
    if earlier.is_file():
        # The monitor readings of the same run are made by their own command.
        kept = {key: value for key, value in json.loads(earlier.read_text()).items() if key in ("monitor", "document")}
        manifest.update(kept)
    earlier.write_text(json.dumps(manifest, indent=1, sort_keys=True) + "\n")
    return folder, stages, unmet


def candidate_record(candidate):
    if candidate is None:
        return None
    return {"name": candidate.name, "path": str(candidate.path), "sha256": hash_file(candidate.path),
            "description": candidate.description, "options": candidate.options,
            "library": list(candidate.library) if candidate.library else None,
            "replaces": {str(kit): str(new) for kit, new in (candidate.replaces or {}).items()},
            "knobs": [{"kind": knob.kind, "models": list(knob.models), "size": knob.size,
                       **({"w_um": knob.w_um, "l_um": knob.l_um} if knob.geometry else {})}
                      for knob in candidate.knobs]}
