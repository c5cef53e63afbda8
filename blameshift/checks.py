"""Accuracy against direct runs: the whole contour off its rays, and the constraint tables off the grid.

Both checks bisect rays afresh through points that no search of the run placed, each to the usual
bound, and compare the direct zero with what the run's contour or tables give there. A point fails
when its error plus the direct run's bound is over the larger of 2 ps and 5% of the direct value.
The verdict is always taken from the CSV that the check writes, read back, so a garbled or
missing row fails the check rather than passing it.
"""

import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import BlameshiftError, contour, rule
from .contour import NS, PS, Bench, Track, advance, pair_instances, ray_length, rerun, run_references
from .folders import folder_of, read_csv, write_csv
from .interp import InterpolationError, bilinear, linear
from .liberty import read_constraints
from .pairs import STA_PAIRS

FRACTIONS = (1 / 3, 2 / 3)


class CheckError(BlameshiftError):
    pass


def limit(direct, pct, floor):
    """The larger of floor and pct percent of the direct value."""
    return max(floor, pct / 100 * abs(direct))


@dataclass
class Outcome:
    name: str
    error: float
    bound: float
    limit: float
    passed: bool
    note: str = ""

    @property
    def share(self):
        """(error + bound) over the limit; the check's worst point has the largest."""
        return (self.error + self.bound) / self.limit if self.limit else math.inf


def worst(outcomes):
    """The failing outcome past its limit by most, or else the passing one nearest its limit; a point that
    did not run counts as worst."""
    if not outcomes:
        raise CheckError("no check point to judge")
    return max(outcomes, key=lambda outcome: (not outcome.passed, not math.isfinite(outcome.share), outcome.share))


def _number(row, column, where):
    """A finite number; a bound, an error or a limit can't be negative either."""
    text = row.get(column)
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise CheckError(f"{where}: {column} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise CheckError(f"{where}: {column} is {text!r}, not a finite number")
    if value < 0 and column in ("bound_ps", "error_ps", "limit_ps"):
        raise CheckError(f"{where}: {column} is {text!r}, which can't be negative")
    return value


# Whole contour at the proof slew pair

CONTOUR_CHECK_COLUMNS = ["cell", "edge", "segment", "fraction", "side", "line_ps", "chord_ps", "direct_ps", "bound_ps",
                         "error_ps", "limit_ps", "minus_2ps", "plus_2ps", "note"]
# A check figure is simulated once more in decks of its own: 2 ps past its direct zero toward failing
# must fail, and 2 ps toward passing must pass.
SECOND = 2 * PS


def contour_points(rows, cell, edge):
    """The whole contour of one cell and D edge from contours.csv rows, [(ray, s, h)] from the setup
    asymptote to the hold asymptote, as contour.whole_points orders it."""
    mine = {row["ray"]: row for row in rows if row["cell"] == cell and row["edge"] == edge}
    where = f"contours.csv, {cell} {edge} D"
    for kind in contour.RAYS:
        if kind not in mine:
            raise CheckError(f"{where}: no {kind} ray")
    found = {}
    for kind, row in mine.items():
        if contour.contour_ray(kind):
            found[kind] = (_number(row, "zero_s_ps", f"{where} {kind}") * PS, _number(row, "zero_h_ps", f"{where} {kind}") * PS)
    if not {"setup", "hold"} <= {contour.line_side(kind) for kind in found}:
        raise CheckError(f"{where}: the run has no branch rays, so it holds no whole contour")
    return contour.ordered(found)


def contour_plan(points):
    """[(segment, fraction, line, chord)]: the check lines at one third and two thirds of each segment."""
    plan = []
    for segment in contour.segments(points):
        for fraction in FRACTIONS:
            line = round(segment.line(fraction) / PS, 2) * PS
            plan.append((segment, fraction, line, segment.chord(line)))
    return plan


def judge_contour(rows, expected, pct, floor, bound_limit):
    """Outcomes of contour_check.csv rows, recomputed from their numbers; expected holds every
    (cell, edge, segment, fraction) that must be there."""
    outcomes, seen = [], set()
    for number, row in enumerate(rows, start=2):
        where = f"contour_check.csv line {number}"
        try:
            key = (row["cell"], row["edge"], row["segment"], f"{float(row['fraction']):.4f}")
        except (KeyError, TypeError, ValueError):
            raise CheckError(f"{where}: the row names no check point") from None
        if key in seen:
            raise CheckError(f"{where}: check point {key} is there twice")
        seen.add(key)
        name = f"{key[0]} {key[1]} D {key[2]} at {key[3]}"
        if not row.get("direct_ps"):
            outcomes.append(Outcome(name, math.inf, math.inf, math.nan, False, row.get("note") or "no direct zero"))
            continue
        chord, direct = _number(row, "chord_ps", where), _number(row, "direct_ps", where)
        bound = _number(row, "bound_ps", where)
        error = abs(direct - chord)
        allowed = limit(direct, pct, floor / PS)
        passed = error + bound <= allowed and bound <= bound_limit / PS
        note = "" if bound <= bound_limit / PS else f"direct bound {bound:.3g} ps is over {bound_limit / PS:g} ps"
        outcomes.append(Outcome(name, error * PS, bound * PS, allowed * PS, passed, note))
    seconds = [row for row in rows if row.get("minus_2ps") or row.get("plus_2ps")]
    if len(seconds) != 1 or seconds[0].get("minus_2ps") != "fail" or seconds[0].get("plus_2ps") != "pass":
        found = ", ".join(f"{row.get('minus_2ps')!r} and {row.get('plus_2ps')!r}" for row in seconds) or "none"
        outcomes.append(Outcome("second simulation", math.inf, math.inf, math.nan, False,
                                f"one check point 2 ps toward failing must fail and 2 ps toward passing pass; found {found}"))
    missing = sorted({(cell, edge, segment, f"{fraction:.4f}") for cell, edge, segment, fraction in expected} - seen)
    for cell, edge, segment, fraction in missing:
        outcomes.append(Outcome(f"{cell} {edge} D {segment} at {fraction}", math.inf, math.inf, math.nan, False,
                                "the check point is missing from contour_check.csv"))
    return outcomes


def check_contour(context, folder, cell):
    """Direct bisections at one third and two thirds of each segment of a proof-only run's whole contour;
    returns the rows of contour_check.csv and the points that must be there."""
    rows = [row for row in read_csv(folder / "contours.csv") if row["cell"] == cell]
    clock, lead = context.proof_pair
    plans, tracks = {}, []
    for edge in ("rise", "fall"):
        bench = Bench(context, edge, clock, lead, lead)
        plans[edge] = (bench, contour_plan(contour_points(rows, cell, edge)))
    for edge, (bench, plan) in plans.items():
        for number, (segment, fraction, line, chord) in enumerate(plan, start=1):
            kind = f"{segment.side}_check_{number}"
            tracks.append(Track(bench, kind, context.ray(kind, ray_length(kind, bench), True, bench.far - chord, True), line))
    run_references(context, [bench for bench, _ in plans.values()], context.step, "full")
    advance(context, tracks, context.step, "check", contour._progress(context, "contour check"))
    zeros = {id(track): track.ray.finish([]) for track in tracks}
    shifts = rerun(context, [track for track in tracks if zeros[id(track)][0] is not None], context.step / 2)

    out, expected, position = [], set(), 0
    for edge, (bench, plan) in plans.items():
        for segment, fraction, line, chord in plan:
            track = tracks[position]
            position += 1
            expected.add((cell, edge, segment.name, fraction))
            notes = []
            zero, term = track.ray.finish(notes)
            row = {"cell": cell, "edge": edge, "segment": segment.name, "fraction": f"{fraction:.4f}", "side": segment.side,
                   "line_ps": line / PS, "chord_ps": chord / PS}
            if zero is None:
                row["note"] = "; ".join(notes) or "no zero"
            else:
                direct = track.point(zero)[0 if segment.side == "setup" else 1]
                bound = term + shifts.get(id(track), math.inf)
                row.update(direct_ps=direct / PS, bound_ps=bound / PS, error_ps=abs(direct - chord) / PS,
                           limit_ps=limit(direct, context.settings["check"]["limit_pct"],
                                          context.settings["check"]["limit_ps"] * PS) / PS,
                           note="; ".join(notes))
            out.append(row)

    # Second simulation of the check point nearest its limit
    ran = [row for row in out if row.get("direct_ps") is not None]
    if ran:
        row = max(ran, key=lambda row: (row["error_ps"] + row["bound_ps"]) / row["limit_ps"])
        bench = plans[row["edge"]][0]
        line, direct = row["line_ps"] * PS, row["direct_ps"] * PS
        probes = []
        for offset in (-SECOND, SECOND):
            value = direct + offset
            probes.append((bench, *((value, line) if row["side"] == "setup" else (line, value))))
        verdicts = pair_instances(context, probes, context.step, "second")
        for column, verdict in zip(("minus_2ps", "plus_2ps"), (verdicts[0], verdicts[1])):
            row[column] = "error" if isinstance(verdict, str) else ("pass" if verdict.passed else "fail")
    return out, expected


# Constraint tables off the grid

OFFGRID_COLUMNS = ["cell", "edge", "clock_slew_ns", "lead_slew_ns", "trail_slew_ns", "figure", "grid_ps", "direct_ps",
                   "bound_ps", "error_ps", "limit_ps", "sense", "status", "note"]
FIGURES = ("s_inf", "h_inf", "s_knee", "h_knee")


def grid_figures(rows, cell, edge):
    """{figure: {(clock, lead, trail) in seconds: value}} of a full run's constraints.csv rows; the knee
    figures come from the knees alone, the asymptotes and written pairs from every point."""
    found = {figure: {} for figure in (*FIGURES, "s_written", "h_written")}
    for row in rows:
        if row["cell"] != cell or row["edge"] != edge:
            continue
        where = f"constraints.csv, {cell} {edge} D"
        if row["status"] != "met":
            raise CheckError(f"{where} at {row['clock_slew_ns']}/{row['lead_slew_ns']}/{row['trail_slew_ns']} ns is unmet")
        key = tuple(_number(row, column, where) * NS for column in ("clock_slew_ns", "lead_slew_ns", "trail_slew_ns"))
        knee = (row.get("point") or "knee") == "knee"
        for figure in found:
            if knee or figure not in ("s_knee", "h_knee"):
                found[figure][key] = _number(row, f"{figure}_ps", where) * PS
    if not found["s_knee"]:
        raise CheckError(f"constraints.csv has no {edge} D knee of {cell}")
    return found


def grid_value(values, figure, clock, lead, trail):
    """The grid's figure at a slew triple: bilinear over (clock, lead) for s_inf, (clock, trail) for h_inf, and
    for a knee bilinear over the equal-slew knees where lead equals trail. At unequal slews a knee is
    trilinear over every knee where the grid holds unequal knees (the largest-knee rule reads them), and
    otherwise the setup edge's equal-slew knee, bilinear at (clock, lead)."""
    table = values[figure]
    clocks = sorted({key[0] for key in table})
    slews = sorted({key[1] for key in table})
    unequal = any(key[1] != key[2] for key in table)
    try:
        if figure == "s_inf" or (figure in ("s_knee", "h_knee") and (lead == trail or not unequal)):
            return bilinear(clocks, slews, [[table[c, d, d] for d in slews] for c in clocks], clock, lead)
        if figure == "h_inf":
            return bilinear(clocks, slews, [[table[c, d, d] for d in slews] for c in clocks], clock, trail)
        planes = [bilinear(clocks, slews, [[table[c, d, t] for d in slews] for c in clocks], clock, lead) for t in slews]
        return linear(slews, planes, trail)
    except KeyError as error:
        raise CheckError(f"the grid has no {figure} at {error.args[0]}") from None
    except InterpolationError as error:
        raise CheckError(f"{figure}: {error}") from None


def grid_guesses(values):
    """guesses for contour.direct from a run's figures {edge: grid_figures}: s_inf, h_inf and the knee's
    distance from its corner, interpolated over the grid."""
    def guesses(edge, figure, clock, lead, trail):
        if figure == "knee":
            return (grid_value(values[edge], "s_knee", clock, lead, trail)
                    - grid_value(values[edge], "s_inf", clock, lead, trail))
        return grid_value(values[edge], "s_inf" if figure == "setup" else "h_inf", clock, lead, trail)
    return guesses


_TEMPLATE = r'lu_table_template\s*\(\s*"?{name}"?\s*\)\s*\{{(.*?)\}}'


def lookup(lib_text, template, index_1, index_2, values, clock, data):
    """A constraint table's value at a clock and data slew (ns), with the axes taken from its template's
    variables, as static timing reads them."""
    match = re.search(_TEMPLATE.format(name=re.escape(template)), lib_text, re.S)
    if not match:
        raise CheckError(f"the Liberty file has no template {template}")
    variables = dict(re.findall(r"(variable_[12])\s*:\s*(\w+)\s*;", match[1]))
    axes = {variables.get("variable_1"): 0, variables.get("variable_2"): 1}
    if set(axes) != {"related_pin_transition", "constrained_pin_transition"}:
        raise CheckError(f"template {template} does not index the related and constrained pin transitions: {variables}")
    place = [None, None]
    place[axes["related_pin_transition"]] = clock
    place[axes["constrained_pin_transition"]] = data
    try:
        return bilinear(index_1, index_2, values, *place)
    except InterpolationError as error:
        raise CheckError(f"template {template}: {error}") from None


def _slews(*values):
    return tuple(round(value / NS, 9) for value in values)


def offgrid_wanted(triples, slews, rule_name, edges=("rise", "fall")):
    """{(edge, clock, lead, trail)}: the knees traced afresh at the triples, in seconds. Every rule reads the
    equal-slew knees of both data edges' slews; the largest-knee rule also reads each unequal pair's knee."""
    wanted = set()
    for clock, lead, trail in triples:
        for edge in edges:
            wanted |= {(edge, clock, lead, lead), (edge, clock, trail, trail)}
            if rule.UNEQUAL[rule_name] == "knee":
                wanted |= {(edge, *key) for key in rule.needs(rule_name, clock, lead, trail, sorted(set(slews) | {lead, trail}))}
    return wanted


def offgrid_lines(context, triples, slews, rule_name, entry, edges=("rise", "fall")):
    """The rule's lines at each triple, {(edge, clock, lead, trail): KneeResult}, each at the interpolated
    entry that fixes it. entry(edge, "setup" or "hold", clock, slew) is the written table's value there.

    A hold line at (l, trail) runs at the interpolated setup of slew l, for l over the grid's slews and both
    of the triple's, and a setup line at (lead, t) at the interpolated hold of slew t. The line's fixed value is
    a table value, known exactly, so nothing propagates; each line measures its own time-step term."""
    kind = rule.UNEQUAL[rule_name]
    if kind == "knee":
        return {}
    hold = kind == "hold_line"
    keys, specs = [], []
    for clock, lead, trail in triples:
        around = sorted(set(slews) | {lead, trail})
        for edge in edges:
            for other in around:
                key = (edge, clock, other, trail) if hold else (edge, clock, lead, other)
                if key in keys:
                    continue
                line = entry(edge, "setup", clock, other) if hold else entry(edge, "hold", clock, other)
                keys.append(key)
                specs.append(contour.LineSpec(Bench(context, *key), kind, line, 0.0, measure=True, half_line=line))
    return dict(zip(keys, contour.trace_lines(context, specs, "offgrid lines")))


def check_offgrid(context, folder, cell, lib_path, points_path=None):
    """The asymptotes, knees and written entries at the configured slew triples against direct runs, and
    the written pair there simulated; returns the rows of offgrid_check.csv and the expected points.

    The rule in force is recomputed at each triple: under the slow-edge rule the setup entry must be at
    least the direct equal-slew knee at the setup edge's slew, and the hold entry at least the largest h
    that the setup-edge slews (the grid's and the triple's) need at their interpolated setup; each by at
    most 5% or 2 ps more. With points_path the grid's figures come from a full run's points file (CI checks
    the committed full library from a sample run's folder), else from the run's own tables."""
    withheld = context.settings["constraint"].get("left_out")
    if withheld:
        # The setup and hold tables are left out of the library, so only the reset's tables lie off the grid.
        if read_constraints(lib_path, cell, optional=True):
            raise CheckError(f"{lib_path}: {cell} holds setup and hold tables that the configuration leaves out")
        print(f"offgrid check: {cell} setup and hold not checked, as the library leaves them out: {withheld}")
        return check_reset_offgrid(context, lib_path)
    if points_path:
        from . import points
        items = points.read(points_path, cell)
        rows, rays = points.constraint_rows(items, cell), points.contour_rows(items, cell)
    else:
        rows, rays = read_csv(folder / "constraints.csv"), read_csv(folder / "contours.csv")
    rule_name = rule.of_run(json.loads((folder / "manifest.json").read_text()), f"run {folder}")
    values = {edge: grid_figures(rows, cell, edge) for edge in ("rise", "fall")}
    slews = sorted({key[1] for key in values["rise"]["s_knee"]})
    triples = [tuple(value * NS for value in triple) for triple in context.settings["check"]["offgrid"]]

    guesses = grid_guesses(values)

    # The triples' own rays measure their time-step terms; the knees that only the rule reads take the
    # run's largest measured term of their kind, as the run's own points do.
    stand_ins = {}
    for row in rays:
        if row["cell"] == cell and row["ray"] in contour.RAYS:
            key = (row["ray"], row["edge"])
            stand_ins[key] = max(stand_ins.get(key, 0.0), _number(row, "timestep_ps", "contours.csv") * PS)
    # The triples' own knees measure their time-step terms: the unequal one where the rule reads unequal
    # knees, else both data edges' equal-slew knees.
    knee_rule = rule.UNEQUAL[rule_name] == "knee"
    measured = ({(edge, clock, lead, trail) for clock, lead, trail in triples for edge in ("rise", "fall")} if knee_rule
                else {(edge, clock, slew, slew) for clock, lead, trail in triples for slew in (lead, trail)
                      for edge in ("rise", "fall")})
    results = contour.direct(context, offgrid_wanted(triples, slews, rule_name), guesses, measured=measured,
                             stand_ins=stand_ins)
    templates = {}
    tables = read_constraints(lib_path, cell, templates)
    lib_text = Path(lib_path).read_text()
    pct, floor = context.settings["check"]["limit_pct"], context.settings["check"]["limit_ps"] * PS

    def entry(edge, which, clock, slew):
        timing_type = "setup_rising" if which == "setup" else "hold_rising"
        table = STA_PAIRS[edge][0 if which == "setup" else 1]
        index_1, index_2, numbers = tables[timing_type, table]
        return lookup(lib_text, templates[timing_type, table], index_1, index_2, numbers, clock / NS, slew / NS) * NS

    lines = offgrid_lines(context, triples, slews, rule_name, entry)

    out, expected, pairs = [], set(), []
    for clock, lead, trail in triples:
        for edge in ("rise", "fall"):
            base = {"cell": cell, "edge": edge, "clock_slew_ns": clock / NS, "lead_slew_ns": lead / NS,
                    "trail_slew_ns": trail / NS}
            # The knee figures are the triple's own knee where the rule reads unequal knees, else the setup
            # edge's equal-slew knee, as grid_value interpolates them.
            here = results[edge, clock, lead, trail if knee_rule else lead]
            far = results[edge, clock, trail, trail]
            figures = {"s_inf": (here.s_inf, here.bounds.get("setup")), "h_inf": (far.h_inf, far.bounds.get("hold")),
                       "s_knee": (here.s_knee, here.bounds.get("knee")), "h_knee": (here.h_knee, here.bounds.get("knee"))}
            for figure, (direct, bound) in figures.items():
                expected.add((cell, edge, *_slews(clock, lead, trail), figure))
                row = dict(base, figure=figure, sense="both",
                           grid_ps=grid_value(values[edge], figure, clock, lead, trail) / PS)
                if direct is None or bound is None:
                    row["note"] = "; ".join(here.notes) or "no direct zero"
                else:
                    row.update(direct_ps=direct / PS, bound_ps=bound / PS, error_ps=abs(direct - row["grid_ps"] * PS) / PS,
                               limit_ps=limit(direct, pct, floor) / PS, note="; ".join(here.notes))
                out.append(row)

            # Written entries against the rule recomputed from direct points
            around = sorted(set(slews) | {lead, trail})
            knees = {key[1:]: result.written for key, result in results.items()
                     if key[0] == edge and key[1] == clock and result.written is not None}
            found = {key[1:]: result.written for key, result in lines.items()
                     if key[0] == edge and key[1] == clock and result.written is not None}
            setting_results = dict(results)
            setting_results.update(lines)
            try:
                setup_rule, hold_rule, setup_key, hold_key = offgrid_rule(rule_name, knees, found, clock, lead, trail, around)
            except rule.RuleError as error:
                setup_rule = hold_rule = None
                reason = str(error)
            entries = {}
            for figure, timing_type, slew, wanted, key, which in (
                    ("setup_entry", "setup_rising", lead, setup_rule, setup_key if setup_rule is not None else None, "setup"),
                    ("hold_entry", "hold_rising", trail, hold_rule, hold_key if hold_rule is not None else None, "hold")):
                expected.add((cell, edge, *_slews(clock, lead, trail), figure))
                table_value = entry(edge, which, clock, slew)
                entries[figure] = table_value
                row = dict(base, figure=figure, sense="above", grid_ps=table_value / PS)
                if wanted is None:
                    row["note"] = reason
                else:
                    setting = _setting(setting_results, lines, rule_name, edge, key, which)
                    row.update(direct_ps=wanted / PS, bound_ps=setting / PS,
                               error_ps=(table_value - wanted) / PS, limit_ps=limit(wanted, pct, floor) / PS,
                               note="set by the point at {:g}/{:g}/{:g} ns".format(*(slew_of / NS for slew_of in key)))
                out.append(row)
            expected.add((cell, edge, *_slews(clock, lead, trail), "pair"))
            pairs.append((base, Bench(context, edge, clock, lead, trail), entries["setup_entry"], entries["hold_entry"]))

    # The written pair at each triple, simulated together
    verdicts = pair_instances(context, [(bench, setup, hold) for _, bench, setup, hold in pairs], context.step, "offgrid")
    for number, (base, _, setup, hold) in enumerate(pairs):
        verdict = verdicts[number]
        if isinstance(verdict, str):
            out.append(dict(base, figure="pair", sense="passes", status="fail", note=verdict))
            continue
        note = f"setup {setup / PS:.2f} ps, hold {hold / PS:.2f} ps"
        if verdict.excess is not None:
            note += f", excess {verdict.excess / PS:+.2f} ps"
        out.append(dict(base, figure="pair", sense="passes", status="pass" if verdict.passed else "fail", note=note))
    found, wanted = check_reset_offgrid(context, lib_path)
    return out + found, expected | wanted


# The edge column of a reset row; such a row's lead and trail slews are both the reset pin's.
RESET_EDGE = "reset"


def reset_offgrid_pairs(context):
    """[(clock slew, reset slew)] in seconds at which a cell with an asynchronous reset is checked off the
    grid; [] for a cell without one, and a cell with one whose configuration names none fails."""
    if not context.roles.ties:
        return []
    pairs = context.settings["check"].get("reset_offgrid")
    if not pairs:
        raise CheckError(f"{context.cell} has an asynchronous reset, but [check] reset_offgrid names no "
                         f"(clock, reset slew) pair to check its recovery and removal at")
    return [(clock * NS, slew * NS) for clock, slew in pairs]


def check_reset_offgrid(context, lib_path):
    """Recovery and removal at the configured (clock, reset slew) pairs: the written table read as static
    timing reads it against a direct bisection there, within 5% or 2 ps with the direct bound counted,
    and the release at the table's value simulated, which must pass. Returns (rows, expected points)."""
    from . import reset
    from .liberty import read_pin_tables
    pairs = reset_offgrid_pairs(context)
    if not pairs:
        return [], set()
    cell, pin = context.cell, context.roles.ties[0][0]
    templates = {}
    tables = read_pin_tables(lib_path, cell, pin, templates)
    lib_text = Path(lib_path).read_text()
    pct, floor = context.settings["check"]["limit_pct"], context.settings["check"]["limit_ps"] * PS
    direct = reset.characterize(context, pairs)
    out, expected, probes, probed = [], set(), [], []
    for kind in reset.KINDS:
        key = (context.roles.clock, f"{kind}_rising", "rise_constraint")
        for clock, slew in pairs:
            base = {"cell": cell, "edge": RESET_EDGE, "clock_slew_ns": clock / NS, "lead_slew_ns": slew / NS,
                    "trail_slew_ns": slew / NS}
            expected |= {(cell, RESET_EDGE, *_slews(clock, slew, slew), figure) for figure in (kind, f"{kind} release")}
            if key not in tables:
                out.append(dict(base, figure=kind, sense="both", note=f"{kind}_rising of {pin} is not in {lib_path}"))
                continue
            index_1, index_2, values = tables[key]
            written = lookup(lib_text, templates[key], index_1, index_2, values, clock / NS, slew / NS) * NS
            value, bound, note, _ = direct[kind, clock, slew]
            row = dict(base, figure=kind, sense="both", grid_ps=written / PS, note=note)
            if math.isfinite(value):
                row.update(direct_ps=value / PS, bound_ps=bound / PS, error_ps=abs(written - value) / PS,
                           limit_ps=limit(value, pct, floor) / PS)
            out.append(row)
            probes.append((reset.ResetBench(context, kind, clock, slew), written))
            probed.append((base, kind, written))
    run_references(context, [bench for bench, _ in probes if bench.needs_reference], context.step, "reset")
    for (base, kind, written), verdict in zip(probed, reset.single(context, probes, "offgrid reset")):
        if isinstance(verdict, str):
            out.append(dict(base, figure=f"{kind} release", sense="passes", status="fail", note=verdict))
            continue
        note = f"released {written / PS:.2f} ps {'before' if kind == 'recovery' else 'after'} the clock edge"
        out.append(dict(base, figure=f"{kind} release", sense="passes", status="pass" if verdict.passed else "fail",
                        note=note + (f": {verdict.note}" if verdict.note else "")))
    return out, expected


def offgrid_rule(rule_name, knees, lines, clock, lead, trail, around):
    """The rule recomputed at an off-grid triple: (setup, hold, setup key, hold key) from direct knees and,
    for a line rule, the lines at the interpolated entries, each {(clock, lead, trail): written (s, h)}.

    Under the largest-knee rule the knees alone serve. Under a line rule every point of the line side is a
    line, the equal-slew one included (it runs at the interpolated entry, not at the knee), and the other
    entry is the direct equal-slew knee."""
    kind = rule.UNEQUAL[rule.named(rule_name)]
    if kind == "knee":
        return rule.entries(rule_name, knees, clock, lead, trail, around)
    hold = kind == "hold_line"
    written = dict(lines)
    fixed = (clock, lead, lead) if hold else (clock, trail, trail)
    if fixed not in knees:
        raise rule.RuleError(f"no direct knee at (clock, setup edge, hold edge) {fixed}, which the {rule_name} rule reads")
    if fixed in written:
        # At equal slews of the triple the knee gives the one entry and the line the other.
        written[fixed] = (knees[fixed][0], written[fixed][1]) if hold else (written[fixed][0], knees[fixed][1])
    else:
        written[fixed] = knees[fixed]
    return rule.entries(rule_name, written, clock, lead, trail, around)


def _setting(results, lines, rule_name, edge, key, which):
    """The bound of the direct point that sets a recomputed entry: a line's where the rule traced one there,
    the knee's otherwise."""
    kind = rule.UNEQUAL[rule_name]
    line_entry = (kind == "hold_line" and which == "hold") or (kind == "setup_line" and which == "setup")
    if line_entry and (edge, *key) in lines:
        return lines[edge, *key].bounds.get("line", math.inf)
    return results[edge, *key].bounds.get("knee", math.inf)


def point_name(key):
    """A check point's name from (cell, edge, clock, lead, trail, figure)."""
    if key[1] == RESET_EDGE:
        return "{} reset at clock {:g} ns, reset {:g} ns {}".format(key[0], key[2], key[3], key[5])
    return "{} {} D at {:g}/{:g}/{:g} ns {}".format(*key)


def judge_offgrid(rows, expected, pct, floor, bound_limit):
    """Outcomes of offgrid_check.csv rows, recomputed from their numbers; expected holds every
    (cell, edge, clock, lead, trail, figure) that must be there."""
    outcomes, seen = [], set()
    for number, row in enumerate(rows, start=2):
        where = f"offgrid_check.csv line {number}"
        try:
            key = (row["cell"], row["edge"], *(round(float(row[column]), 9) for column in
                                                ("clock_slew_ns", "lead_slew_ns", "trail_slew_ns")), row["figure"])
        except (KeyError, TypeError, ValueError):
            raise CheckError(f"{where}: the row names no check point") from None
        if key in seen:
            raise CheckError(f"{where}: check point {key} is there twice")
        seen.add(key)
        name = point_name(key)
        sense = row.get("sense")
        if sense == "passes":
            if row.get("status") not in ("pass", "fail"):
                raise CheckError(f"{where}: a pair's status is {row.get('status')!r}, not pass or fail")
            passed = row["status"] == "pass"
            outcomes.append(Outcome(name, 0.0 if passed else math.inf, 0.0, 1.0, passed, row.get("note", "")))
            continue
        if sense not in ("both", "above"):
            raise CheckError(f"{where}: sense is {sense!r}, not both, above or passes")
        if not row.get("direct_ps"):
            outcomes.append(Outcome(name, math.inf, math.inf, math.nan, False, row.get("note") or "no direct zero"))
            continue
        grid, direct, bound = (_number(row, column, where) for column in ("grid_ps", "direct_ps", "bound_ps"))
        allowed = limit(direct, pct, floor / PS)
        if sense == "both":
            error = abs(grid - direct)
            passed = error + bound <= allowed and bound <= bound_limit / PS
            note = "" if bound <= bound_limit / PS else f"direct bound {bound:.3g} ps is over {bound_limit / PS:g} ps"
        else:
            error = grid - direct
            passed = 0.0 <= error <= allowed and bound <= bound_limit / PS
            note = "the entry is short of the rule" if error < 0 else ""
            bound = 0.0
        outcomes.append(Outcome(name, error * PS, bound * PS, allowed * PS, passed, note))
    for key in sorted(set(expected) - seen, key=str):
        outcomes.append(Outcome(point_name(key), math.inf, math.inf, math.nan, False,
                                "the check point is missing from offgrid_check.csv"))
    return outcomes


# The command

def _context(config, folder, cell, workers, netlists):
    from .cache import Cache
    from .config import load
    from .context import Context, spiceinit
    from .pool import Pool

    settings = load(config)
    manifest = json.loads((folder / "manifest.json").read_text())
    if manifest.get("candidate"):
        raise CheckError(f"run {folder} is a candidate's; the checks judge a baseline run")
    for section in ("sim", "constraint"):
        if manifest.get("settings", {}).get(section) != settings[section]:
            raise CheckError(f"run {folder} was made with other [{section}] settings than {config}")
    pool = Pool(workers=workers, cache=Cache(), spiceinit=spiceinit(settings))
    return manifest, Context(settings, cell, pool, Path(netlists) / f"{cell}.spice")


REFINEMENT_KEY = "blameshift:contour:refinement:{cell}/{edge}/{segment}"


def unrefined(manifest, listed):
    """Lines for each segment that the run left unrefined, and whether every one stands on the pending
    list by its key while no listed key is stale."""
    lines, keys, failed = [], set(), False
    for entry in manifest.get("cells", []):
        for item in entry.get("unrefined", []):
            key = REFINEMENT_KEY.format(cell=entry["cell"], **item)
            keys.add(key)
            listed_here = key in listed
            failed |= not listed_here
            lines.append(f"unrefined: {entry['cell']} {item['edge']} D {item['segment']}, chord misses by "
                         f"{item['miss_ps']:.3g} ps against {item['limit_ps']:.3g} ps: "
                         + ("a listed miss" if listed_here else f"not listed as {key}"))
    prefix = REFINEMENT_KEY.split("{")[0]
    for key in sorted(key for key in listed if key.startswith(prefix) and key not in keys):
        failed = True
        lines.append(f"unrefined: {key} stands on the pending list, but the run refined that segment")
    return lines, failed


def command(kind, run, config, workers=None, lib=None, netlists="build/extracted", pending=None, points=None):
    """Runs one check on every cell of a run; prints each point and returns 1 if any fails."""
    from .run import Stage

    folder = folder_of(run)
    manifest_path = folder / "manifest.json"
    if not manifest_path.is_file():
        raise CheckError(f"{manifest_path} is missing; run blameshift characterize first")
    cells = [entry["cell"] for entry in json.loads(manifest_path.read_text())["cells"]]
    rows, expected, stages, pool = [], set(), [], None
    for cell in cells:
        manifest, context = _context(config, folder, cell, workers, netlists)
        pool = context.pool
        check = context.settings["check"]
        with Stage(pool, f"{cell} {kind} check", stages):
            if kind == "contour":
                if not manifest.get("branches"):
                    raise CheckError(f"run {folder} has no whole contour; make it with characterize --proof-only")
                found, wanted = check_contour(context, folder, cell)
            else:
                if manifest.get("proof_only"):
                    raise CheckError(f"run {folder} traced the proof slew pair alone, so it has no tables to check")
                lib_path = Path(lib) / f"{cell}.lib" if lib and Path(lib).is_dir() else Path(lib or "")
                found, wanted = check_offgrid(context, folder, cell, lib_path,
                                              points.format(cell=cell) if points else None)
        rows += found
        expected |= wanted
    name = "contour_check.csv" if kind == "contour" else "offgrid_check.csv"
    columns = CONTOUR_CHECK_COLUMNS if kind == "contour" else OFFGRID_COLUMNS
    write_csv(folder / name, rows, columns)

    # The verdict comes from the file as written.
    judge = judge_contour if kind == "contour" else judge_offgrid
    outcomes = judge(read_csv(folder / name), expected, check["limit_pct"], check["limit_ps"] * PS, context.bound_limit)
    for outcome in outcomes:
        verdict = "passes" if outcome.passed else "FAILS"
        if outcome.name.endswith(" pair"):
            print(f"{kind} check: {outcome.name} simulated together: {verdict} ({outcome.note})")
            continue
        if outcome.name.endswith(" release"):
            print(f"{kind} check: {outcome.name} simulated at the table's value: {verdict} ({outcome.note})")
            continue
        print(f"{kind} check: {outcome.name}: error {outcome.error / PS:.3f} ps, direct bound {outcome.bound / PS:.3f} ps, "
              f"limit {outcome.limit / PS:.3f} ps: {verdict}" + (f" ({outcome.note})" if outcome.note else ""))
    failed = [outcome for outcome in outcomes if not outcome.passed]
    if kind == "contour":
        from .pending import rows as pending_rows
        listed = {key for _, key, _ in pending_rows(pending)} if pending else set()
        lines, stale = unrefined(json.loads(manifest_path.read_text()), listed)
        for line in lines:
            print(line)
        if stale:
            failed.append(Outcome("refinement", math.inf, math.inf, math.nan, False, "unlisted or stale refinement rows"))
    top = worst(outcomes)
    if math.isfinite(top.error) and top.limit and not top.name.endswith((" pair", " release")):
        against = (f"error {top.error / PS:.3f} ps plus bound {top.bound / PS:.3f} ps against {top.limit / PS:.3f} ps")
    else:
        against = "passes" if top.passed else f"FAILS ({top.note})"
    print(f"{kind} check of {run}: {len(outcomes) - len(failed)} of {len(outcomes)} points pass; worst {top.name}, "
          f"{against}; {pool.stats.transients} transients, {pool.stats.cpu_seconds:.0f} CPU-s of ngspice")
    (folder / f"{kind}_check.json").write_text(json.dumps({"name": f"{run} {kind} check", "stages": stages}, indent=1) + "\n")
    return 1 if failed else 0
