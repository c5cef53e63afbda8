"""Refinement of the constraint grid, run once as a study whose result is fixed in configs/.

For every interval of each axis the written-point rule in force is recomputed at the interval's middle
from knees and lines found by direct runs, per D edge, and compared with the straight line between the grid's own
entries. A middle that misses by more than half the accuracy bound joins the index, and the next pass
tests the new intervals. The grid's own points come from the run, and every further knee and line the
rule reads is traced afresh.
"""

import math

from . import BlameshiftError, contour, guard, rule
from .checks import FIGURES, CheckError, grid_figures, grid_guesses
from .contour import NS, PS
from .folders import read_csv, write_csv
from .interp import linear
from .liberty import RESET_TABLES

COLUMNS = ["pass", "edge", "axis", "low_ns", "high_ns", "middle_ns", "other_ns", "entry", "direct_ps", "interpolated_ps",
           "miss_ps", "limit_ps", "joins"]


class GridError(BlameshiftError):
    pass


def tests(clocks, datas):
    """(axis, middle, other, clock, data slew, rule slews) of every interval middle of both axes."""
    found = []
    for low, high in zip(clocks, clocks[1:]):
        middle = (low + high) / 2
        found += [("clock", middle, data, middle, data, datas) for data in datas]
    for low, high in zip(datas, datas[1:]):
        middle = (low + high) / 2
        found += [("data", middle, clock, clock, middle, sorted(datas + [middle])) for clock in clocks]
    return found


def misses(interpolated, direct, share, floor):
    """Half the accuracy bound: the larger of floor and share of the direct value."""
    bound = max(floor, share * abs(direct))
    return abs(interpolated - direct) > bound, bound


def judged(number, edge, entry, axis, ends, middle, other, direct, interpolated, share, floor, name, second):
    """(grid.csv row, report line) of one interval middle; second names the other axis of a clock-axis middle."""
    missed, limit = misses(interpolated, direct, share, floor)
    row = {"pass": number, "edge": edge, "axis": axis, **ends, "middle_ns": middle / NS, "other_ns": other / NS,
           "entry": entry, "direct_ps": direct / PS, "interpolated_ps": interpolated / PS,
           "miss_ps": (interpolated - direct) / PS, "limit_ps": limit / PS, "joins": missed}
    line = (f"pass {number}: {name} at the {axis} middle {middle / NS:g} ns "
            f"({second if axis == 'clock' else 'clock'} {other / NS:g} ns): direct {direct / PS:.2f} ps, "
            f"interpolated {interpolated / PS:.2f} ps, miss {(interpolated - direct) / PS:+.2f} ps "
            f"against {limit / PS:.2f} ps" + (", joins" if missed else ""))
    return row, line


def keep(kept, middle, out, report, joined, unmet):
    """Records one judged middle: its row, its line reported, and where it misses, the middle joining its axis."""
    row, line = kept
    out.append(row)
    report(line)
    if row["joins"]:
        joined[row["axis"]].add(middle)
        unmet.append(line)


def study(context, folder, cell, passes, report=print):
    """Passes of grid refinement from a full run; returns (clocks, datas, rows of grid.csv, unmet lines)."""
    rows = read_csv(folder / "constraints.csv")
    check = context.settings["check"]
    share, floor = check["limit_pct"] / 200, check["limit_ps"] / 2 * PS
    values = {edge: grid_figures(rows, cell, edge) for edge in ("rise", "fall")}
    clocks = sorted({key[0] for key in values["rise"]["s_knee"]})
    datas = sorted({key[1] for key in values["rise"]["s_knee"]})

    rule_name = context.rule
    kind = rule.UNEQUAL[rule_name]
    # Written points and asymptotes known so far, {edge: {(clock, lead, trail): (s, h)}} and
    # {(edge, kind, clock, slew): (value, bound)}, and the equal-slew knees' bounds, which their lines carry
    knees = {edge: {key: (values[edge]["s_written"][key], values[edge]["h_written"][key]) for key in values[edge]["s_written"]}
             for edge in values}
    knee_bounds = {}
    for row in rows:
        if row["cell"] == cell and row["lead_slew_ns"] == row["trail_slew_ns"]:
            key = (float(row["clock_slew_ns"]) * NS, float(row["lead_slew_ns"]) * NS, float(row["trail_slew_ns"]) * NS)
            knee_bounds.setdefault(row["edge"], {})[key] = float(row["knee_bound_ps"]) * PS
    # A line that measures no time-step term of its own takes the run's largest of its kind.
    stand_ins = {}
    for row in read_csv(folder / "contours.csv") if kind != "knee" else []:
        if row["cell"] == cell and row["ray"] in ("knee", *contour.WRITTEN_LINES) and row["timestep_ps"]:
            key = (row["ray"], row["edge"])
            stand_ins[key] = max(stand_ins.get(key, 0.0), float(row["timestep_ps"]) * PS)
    asymptotes = {}
    for row in rows:
        if row["cell"] == cell and row["lead_slew_ns"] == row["trail_slew_ns"]:
            clock, slew = float(row["clock_slew_ns"]) * NS, float(row["lead_slew_ns"]) * NS
            asymptotes[row["edge"], "setup", clock, slew] = (float(row["s_inf_ps"]) * PS, float(row["s_inf_bound_ps"]) * PS)
            asymptotes[row["edge"], "hold", clock, slew] = (float(row["h_inf_ps"]) * PS, float(row["h_inf_bound_ps"]) * PS)

    # The contour's own figures, {edge: {figure: {(clock, lead, trail): value}}}, asymptotes at equal slews
    figures = {edge: {figure: dict(values[edge][figure]) for figure in ("s_knee", "h_knee")} for edge in values}

    def figure_at(edge, figure, clock, data):
        if figure in ("s_inf", "h_inf"):
            return asymptotes[edge, "setup" if figure == "s_inf" else "hold", clock, data][0]
        return figures[edge][figure][clock, data, data]

    guesses = grid_guesses(values)

    def trace(wanted, tag):
        wanted = {point for point in wanted if point[1:] not in knees[point[0]]}
        if not wanted:
            return
        results = contour.direct(context, wanted, guesses, tag, asymptotes)
        for (edge, clock, lead, trail), result in results.items():
            if not result.met:
                raise GridError(f"{edge} D knee at {clock / NS:g}/{lead / NS:g}/{trail / NS:g} ns: {'; '.join(result.notes)}")
            knees[edge][clock, lead, trail] = result.written
            knee_bounds.setdefault(edge, {})[clock, lead, trail] = result.bounds["knee"]
            figures[edge]["s_knee"][clock, lead, trail] = result.s_knee
            figures[edge]["h_knee"][clock, lead, trail] = result.h_knee
            for ray, slew, value in (("setup", lead, result.s_inf), ("hold", trail, result.h_inf)):
                asymptotes.setdefault((edge, ray, clock, slew), (value, result.bounds[ray]))

    def trace_lines(wanted, tag):
        """The rule's lines at unequal slews, each at the written value of the equal-slew knee it shares."""
        wanted = sorted(point for point in wanted if point[1:] not in knees[point[0]])
        hold = kind == "hold_line"
        specs = []
        for edge, clock, lead, trail in wanted:
            fixed = (clock, lead, lead) if hold else (clock, trail, trail)
            other = (clock, trail, trail) if hold else (clock, lead, lead)
            specs.append(contour.LineSpec(contour.Bench(context, edge, clock, lead, trail), kind,
                                          knees[edge][fixed][0 if hold else 1], knee_bounds[edge][fixed],
                                          guess=knees[edge][other][1 if hold else 0]))
        for (edge, clock, lead, trail), result in zip(wanted, contour.trace_lines(context, specs, tag, stand_ins)):
            if not result.met:
                raise GridError(f"{edge} D {kind} at {clock / NS:g}/{lead / NS:g}/{trail / NS:g} ns: {'; '.join(result.notes)}")
            knees[edge][clock, lead, trail] = result.written

    out, unmet = [], []
    for number in range(1, passes + 1):
        planned = tests(clocks, datas)
        wanted = set()
        for edge in ("rise", "fall"):
            wanted |= {(edge, clock, lead, trail) for clock in clocks for lead in datas for trail in datas}
            for _, _, _, clock, data, slews in planned:
                # Every equal-slew knee of the middle's clock slew, which the lines there are fixed by
                wanted |= {(edge, clock, slew, slew) for slew in slews}
                wanted |= {(edge, *key) for key in rule.needs(rule_name, clock, data, data, slews)}
        if kind == "knee":
            trace(wanted, f"grid{number}")
        else:
            trace({point for point in wanted if point[2] == point[3]}, f"grid{number}")
            trace_lines({point for point in wanted if point[2] != point[3]}, f"grid{number} lines")

        joined, unmet = {"clock": set(), "data": set()}, []

        def ends(axis, middle):
            index = clocks if axis == "clock" else datas
            low, high = next((a, b) for a, b in zip(index, index[1:]) if abs((a + b) / 2 - middle) < 1e-15)
            return {"low_ns": low / NS, "high_ns": high / NS}

        for edge in ("rise", "fall"):
            setup, hold = rule.tables(rule_name, knees[edge], clocks, datas)
            for axis, middle, other, clock, data, slews in planned:
                direct_setup, direct_hold, _, _ = rule.entries(rule_name, knees[edge], clock, data, data, slews)
                compared = []
                for entry, table, direct in (("setup", setup, direct_setup), ("hold", hold, direct_hold)):
                    if axis == "clock":
                        compared.append((entry, direct, linear(clocks, [row[datas.index(data)] for row in table], clock)))
                    else:
                        compared.append((entry, direct, linear(datas, table[clocks.index(clock)], data)))

                # The asymptotes and the knee at equal slews, against the grid's own figures
                for figure in FIGURES:
                    if axis == "clock":
                        line = [figure_at(edge, figure, grid, data) for grid in clocks]
                        compared.append((figure, figure_at(edge, figure, clock, data), linear(clocks, line, clock)))
                    else:
                        line = [figure_at(edge, figure, clock, grid) for grid in datas]
                        compared.append((figure, figure_at(edge, figure, clock, data), linear(datas, line, data)))

                for entry, direct, interpolated in compared:
                    kept = judged(number, edge, entry, axis, ends(axis, middle), middle, other, direct, interpolated,
                                  share, floor, f"{edge} D {entry}", "data")
                    keep(kept, middle, out, report, joined, unmet)
        if not joined["clock"] and not joined["data"]:
            break
        clocks = sorted(set(clocks) | joined["clock"])
        datas = sorted(set(datas) | joined["data"])
        report(f"pass {number}: clock slews {', '.join(f'{value / NS:g}' for value in clocks)} ns, "
               f"data slews {', '.join(f'{value / NS:g}' for value in datas)} ns")
    return clocks, datas, out, unmet


def reset_study(context, folder, cell, passes, report=print):
    """Passes of refinement of a reset's recovery and removal grid from a full run's arcs.csv: the middle of
    every interval of each axis bisected directly and compared with the straight line between the grid's own
    entries, a middle that misses by more than half the accuracy bound joining the index, as study does for
    setup and hold. Returns (clocks, reset slews, rows of grid.csv, unmet lines)."""
    from . import reset
    check = context.settings["check"]
    share, floor = check["limit_pct"] / 200, check["limit_ps"] / 2 * PS
    values = {}
    for row in read_csv(folder / "arcs.csv"):
        if row["cell"] == cell and row["table"] in RESET_TABLES:
            try:
                key = (row["table"].split("_")[0], float(row["index_1"]) * NS, float(row["index_2"]) * NS)
                values[key] = float(row["value"]) * NS
            except (KeyError, ValueError):
                raise GridError(f"arcs.csv row {row!r} is garbled") from None
    clocks, slews = sorted({key[1] for key in values}), sorted({key[2] for key in values})
    if not values or len(values) != len(reset.KINDS) * len(clocks) * len(slews):
        raise GridError(f"run {folder} holds {len(values)} recovery and removal points of {cell}, not a whole grid of each")

    out, unmet = [], []
    for number in range(1, passes + 1):
        planned = tests(clocks, slews)
        wanted = {(clock, slew) for clock in clocks for slew in slews}
        wanted |= {(clock, slew) for _, _, _, clock, slew, _ in planned}
        wanted = sorted(pair for pair in wanted if any((kind, *pair) not in values for kind in reset.KINDS))
        for (kind, clock, slew), (value, bound, note, _) in (reset.characterize(context, wanted) if wanted else {}).items():
            if not (math.isfinite(value) and bound <= context.bound_limit):
                raise GridError(f"{kind} at clock {clock / NS:g} ns, reset {slew / NS:g} ns: {note or 'no zero'}")
            values[kind, clock, slew] = value

        joined, unmet = {"clock": set(), "data": set()}, []
        for kind in reset.KINDS:
            for axis, middle, other, clock, slew, _ in planned:
                if axis == "clock":
                    index, interpolated = clocks, linear(clocks, [values[kind, grid, slew] for grid in clocks], clock)
                else:
                    index, interpolated = slews, linear(slews, [values[kind, clock, grid] for grid in slews], slew)
                low, high = next((a, b) for a, b in zip(index, index[1:]) if abs((a + b) / 2 - middle) < 1e-15)
                kept = judged(number, "reset", kind, axis, {"low_ns": low / NS, "high_ns": high / NS}, middle, other,
                              values[kind, clock, slew], interpolated, share, floor, kind, "reset")
                keep(kept, middle, out, report, joined, unmet)
        if not joined["clock"] and not joined["data"]:
            break
        clocks = sorted(set(clocks) | joined["clock"])
        slews = sorted(set(slews) | joined["data"])
        report(f"pass {number}: recovery and removal clock slews {', '.join(f'{value / NS:g}' for value in clocks)} ns, "
               f"reset slews {', '.join(f'{value / NS:g}' for value in slews)} ns")
    return clocks, slews, out, unmet


def settled(rows):
    """The first pass's rows, from which a guard is made, where no middle of that pass misses: a grid with a
    missing interval leaves its tables out rather than guard them."""
    first = [row for row in rows if row["pass"] == 1]
    missing = [row for row in first if row["joins"]]
    if missing:
        row = max(missing, key=lambda row: abs(row["miss_ps"]) / row["limit_ps"])
        raise GridError(f"the first pass misses at {len(missing)} middles (the worst the {row['entry']} at the {row['axis']} "
                        f"middle {row['middle_ns']:g} ns, {row['miss_ps']:+.2f} ps against {row['limit_ps']:.2f} ps), so "
                        f"no guard is written for this grid")
    if not first:
        raise GridError("the study has no first pass to make a guard from")
    return first


def intervals(rows):
    """[(axis, low ns, high ns, row)]: for each interval that the rows found missing, the row of its largest
    miss against its limit."""
    groups = {}
    for row in rows:
        if row["joins"]:
            groups.setdefault((row["axis"], row["low_ns"], row["high_ns"]), []).append(row)
    return [(*key, max(mine, key=lambda row: abs(row["miss_ps"]) / row["limit_ps"])) for key, mine in sorted(groups.items())]


def command(run, config, workers=None, netlists="build/extracted", guard_path=None, reset_only=False,
            reset_guard_path=None, passes=None):
    import json
    from .cache import Cache
    from .config import load
    from .context import Context, spiceinit
    from .folders import folder_of
    from .pool import Pool
    from .run import Stage

    settings = load(config)
    passes = settings["check"]["grid_passes"] if passes is None else passes
    if passes < 1:
        raise GridError(f"a grid study needs at least one pass, not {passes}")
    folder = folder_of(run)
    manifest = json.loads((folder / "manifest.json").read_text())
    pool = Pool(workers=workers, cache=Cache(), spiceinit=spiceinit(settings))
    stages, rows, failed = [], [], 0
    for cell in [entry["cell"] for entry in manifest["cells"]]:
        context = Context(settings, cell, pool, f"{netlists}/{cell}.spice")
        found, unmet, reset_index = [], [], None
        if context.roles.ties:
            # The recovery and removal grid is refined on its own index points.
            with Stage(pool, f"{cell} recovery and removal grid study", stages):
                *reset_index, found, unmet = reset_study(context, folder, cell, passes)
            for key, values in zip(("clock_slews_ns", "reset_slews_ns"), reset_index):
                print(f"{cell}: [reset] {key} = [{', '.join(f'{value / NS:g}' for value in values)}]")
            if reset_guard_path:
                grid = [sorted({float(row[column]) for row in read_csv(folder / "arcs.csv")
                                if row["cell"] == cell and row["table"] in RESET_TABLES}) for column in ("index_1", "index_2")]
                guard.write(reset_guard_path, guard.guards(settled(found), *grid, guard.RESET_ENTRIES), *grid,
                            f"by `blameshift grid --run {run} --reset-guard {reset_guard_path}` from the first pass of "
                            f"the recovery and removal grid study of run {manifest['name']}")
                print(f"{cell}: wrote the recovery and removal guard of the grid {grid} into {reset_guard_path}")
        elif reset_only:
            raise GridError(f"{cell} has no asynchronous reset, so it has no recovery and removal grid")
        if not reset_only:
            with Stage(pool, f"{cell} grid study", stages):
                try:
                    clocks, datas, constraint_found, constraint_unmet = study(context, folder, cell, passes)
                except CheckError as error:
                    raise GridError(str(error)) from None
            found, unmet = constraint_found + found, constraint_unmet + unmet
            if guard_path:
                grid = [sorted({float(row[column]) for row in read_csv(folder / "constraints.csv") if row["cell"] == cell})
                        for column in ("clock_slew_ns", "lead_slew_ns")]
                guard.write(guard_path, guard.guards([row for row in constraint_found if row["pass"] == 1], *grid), *grid,
                            f"by `blameshift grid --run {run} --guard {guard_path}` from the first pass of the grid study "
                            f"of run {manifest['name']}")
                print(f"{cell}: wrote the interpolation guard of the grid {grid} into {guard_path}")
            print(f"{cell}: clock_slews_ns = [{', '.join(f'{value / NS:g}' for value in clocks)}]")
            print(f"{cell}: data_slews_ns = [{', '.join(f'{value / NS:g}' for value in datas)}]")
        rows += found
        for line in unmet:
            print(f"still missing after the last pass: {line}")
        failed += len(unmet)
        # Each study's own last pass: the setup and hold study and the reset's may end at different passes.
        for reset_rows in (False, True):
            mine = [row for row in found if (row["edge"] == "reset") is reset_rows]
            last = max((row["pass"] for row in mine), default=0)
            for axis, low, high, row in intervals([row for row in mine if row["pass"] == last]):
                if reset_rows:
                    key = f"blameshift:grid:{cell}/reset/{axis}/{low:g}-{high:g}"
                    what = f"{row['entry']} ({'reset' if axis == 'clock' else 'clock'}"
                else:
                    key = f"blameshift:grid:{cell}/{axis}/{low:g}-{high:g}"
                    what = f"{row['edge']} D {row['entry']} ({'data' if axis == 'clock' else 'clock'}"
                print(f"{key}  not met: at its middle the {what} {row['other_ns']:g} ns) is interpolated "
                      f"{row['miss_ps']:+.2f} ps from the direct {row['direct_ps']:.2f} ps, past half the bound "
                      f"({row['limit_ps']:.2f} ps), in the grid study of run {manifest['name']}")
    write_csv(folder / ("reset_grid.csv" if reset_only else "grid.csv"), rows, COLUMNS)
    print(f"grid study of {run}: {pool.stats.transients} transients, {pool.stats.cpu_seconds:.0f} CPU-s of ngspice")
    return 1 if failed else 0
