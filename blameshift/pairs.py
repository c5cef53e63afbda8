"""Simulates each written setup-hold pair together, read back from the written Liberty.

The rising-D contour's pair is setup_rising rise_constraint with hold_rising
fall_constraint, at the table's own slews; mixed pairs take the setup at one data slew
and the hold at another, with each data edge at its own slew.
"""

from dataclasses import dataclass

from . import BlameshiftError, guard, rule
from .contour import NS, PS, Bench, pair_instances
from .liberty import read_constraints

# Static timing checks a rising D against setup rise_constraint and the falling D that
# ends the pulse against hold fall_constraint. This is kept apart from the writer's own
# mapping, so a wrong writer fails here instead of agreeing with itself.
STA_PAIRS = {"rise": ("rise_constraint", "fall_constraint"), "fall": ("fall_constraint", "rise_constraint")}


class PairError(BlameshiftError):
    pass


@dataclass
class PairResult:
    edge: str
    clock_slew: float
    lead_slew: float
    trail_slew: float
    setup: float
    hold: float
    passed: bool
    note: str = ""

    def line(self):
        verdict = "passes" if self.passed else "FAILS"
        return (f"{self.edge} D, clock {self.clock_slew / PS:g} ps, setup edge {self.lead_slew / PS:g} ps, hold edge "
                f"{self.trail_slew / PS:g} ps: setup {self.setup / PS:.2f} ps with hold {self.hold / PS:.2f} ps {verdict}"
                + (f" ({self.note})" if self.note else ""))


def pairs_from_tables(tables, mixed=False):
    """(edge, clock, lead slew, trail slew, setup, hold) for each pair the tables allow."""
    found = []
    for edge, (setup_table, hold_table) in STA_PAIRS.items():
        clocks, datas, setups = tables["setup_rising", setup_table]
        _, _, holds = tables["hold_rising", hold_table]
        for i, clock in enumerate(clocks):
            for j, lead in enumerate(datas):
                for k, trail in enumerate(datas):
                    if (j == k) != (not mixed):
                        continue
                    found.append((edge, clock * NS, lead * NS, trail * NS, setups[i][j] * NS, holds[i][k] * NS))
    return found


def check(context, lib_path, mixed=False, rows=None, rule_name=None):
    """Each pair the tables allow, simulated together; with the run's constraints.csv rows, each pair at the
    finest step among the points that set its two entries."""
    tables = read_constraints(lib_path, context.cell)
    wanted = pairs_from_tables(tables, mixed)
    triples = [(Bench(context, edge, clock, lead, trail), setup, hold) for edge, clock, lead, trail, setup, hold in wanted]
    steps = [context.step] * len(wanted)
    if rows is not None:
        setting = {(timing_type, table, round(clock, 9), round(slew, 9)): row
                   for (timing_type, table, clock, slew), row in setting_points(rows, context.cell, rule_name).items()}

        def step_of(timing_type, table, clock, slew):
            row = setting.get((timing_type, table, round(clock / NS, 9), round(slew / NS, 9)))
            if row is None:
                raise PairError(f"no point of the run sets {timing_type} {table} at clock {clock / NS:g} ns, "
                                f"data {slew / NS:g} ns")
            return point_step(context, row)

        steps = [min(step_of("setup_rising", STA_PAIRS[edge][0], clock, lead),
                     step_of("hold_rising", STA_PAIRS[edge][1], clock, trail))
                 for edge, clock, lead, trail, _, _ in wanted]
    verdicts = by_step(context, triples, steps, "mixed" if mixed else "pairs")
    results = []
    for number, (edge, clock, lead, trail, setup, hold) in enumerate(wanted):
        verdict = verdicts[number]
        if isinstance(verdict, str):
            results.append(PairResult(edge, clock, lead, trail, setup, hold, False, verdict))
        else:
            note = "" if verdict.excess is None else f"excess {verdict.excess / PS:+.2f} ps"
            if verdict.glitch:
                note += ", Q glitches"
            results.append(PairResult(edge, clock, lead, trail, setup, hold, verdict.passed, note.strip(", ")))
    return results


def point_step(context, row):
    """The step at which a constraints.csv point was traced, the run's where the row gives none."""
    try:
        return float(row["step_ps"]) * PS if row.get("step_ps") else context.step
    except ValueError:
        raise PairError(f"constraints.csv: step_ps {row['step_ps']!r} is not a number") from None


def by_step(context, triples, steps, tag):
    """pair_instances for (bench, s, h) triples, each at its own step; {index: Verdict or error text}."""
    groups = {}
    for number, step in enumerate(steps):
        groups.setdefault(step, []).append(number)
    found = {}
    for step, numbers in sorted(groups.items(), reverse=True):
        verdicts = pair_instances(context, [triples[number] for number in numbers], step,
                                  tag if step == context.step else f"{tag} at {step / PS:g} ps")
        found.update({number: verdicts[index] for index, number in enumerate(numbers)})
    return found


def setting_points(rows, cell, rule_name):
    """{(timing_type, table, clock, data slew): the constraints.csv row whose point sets that entry}, by the
    written-point rule rule_name."""
    found = {}
    for edge, (setup_table, hold_table) in STA_PAIRS.items():
        points = {(float(row["clock_slew_ns"]), float(row["lead_slew_ns"]), float(row["trail_slew_ns"])): row
                  for row in rows if row["cell"] == cell and row["edge"] == edge}
        written = {key: (float(row["s_written_ps"]), float(row["h_written_ps"])) for key, row in points.items()}
        clocks = sorted({key[0] for key in points})
        slews = sorted({key[1] for key in points} | {key[2] for key in points})
        for clock in clocks:
            for slew in slews:
                _, _, setup_key, hold_key = rule.entries(rule_name, written, clock, slew, slew, slews)
                found["setup_rising", setup_table, clock, slew] = points[setup_key]
                found["hold_rising", hold_table, clock, slew] = points[hold_key]
    return found


def pulled_in(row, by):
    """The written pair of a constraints.csv row moved `by` toward failing: a knee along its diagonal, a
    line point along its free axis only (its fixed value is another entry's)."""
    s, h = float(row["s_written_ps"]) * PS, float(row["h_written_ps"]) * PS
    point = row.get("point") or "knee"
    if point == "knee":
        return s - by, h - by
    if point == "hold_line":
        return s, h - by
    if point == "setup_line":
        return s - by, h
    raise PairError(f"constraints.csv: point {point!r} is not knee, hold_line or setup_line")


def tight(context, lib_path, rows, rule_name):
    """Each table entry must equal the point that sets it plus its interpolation guard, and that point
    pulled 2 ps in must fail.

    The written pair only shows that an entry is long enough. Pulling the setting point in past its
    bound shows that it is not longer than its own contour, so a factor of 2 or a point from the wrong
    edge is caught.
    """
    tables = read_constraints(lib_path, context.cell)
    setting = setting_points(rows, context.cell, rule_name)
    guard_path = context.settings["constraint"].get("guard")
    guards = guard.read(guard_path, *tables["setup_rising", "rise_constraint"][:2]) if guard_path else None
    problems, triples, steps, keys, simulated = [], [], [], [], {}
    for (timing_type, table, clock, slew), row in sorted(setting.items()):
        clocks, datas, values = tables[timing_type, table]
        column = "s_written_ps" if timing_type == "setup_rising" else "h_written_ps"
        written = values[clocks.index(clock)][datas.index(slew)] * NS
        extra = 0.0
        if guards:
            edge = {pair[0 if timing_type == "setup_rising" else 1]: edge for edge, pair in STA_PAIRS.items()}[table]
            entry = "setup" if timing_type == "setup_rising" else "hold"
            extra = guards[edge, entry][clocks.index(clock)][datas.index(slew)] * PS
        point = float(row[column]) * PS
        if abs(written - point - extra) > 1e-5 * max(abs(point), 1 * NS):
            problems.append(f"{timing_type} {table} at clock {clock:g} ns, data {slew:g} ns is {written / PS:.2f} ps, "
                            f"but the point that sets it {'and its guard give' if guard_path else 'gives'} "
                            f"{(point + extra) / PS:.2f} ps")
        # A point that sets both a setup and a hold entry is simulated once.
        if id(row) not in simulated:
            simulated[id(row)] = len(triples)
            bench = Bench(context, row["edge"], clock * NS, float(row["lead_slew_ns"]) * NS, float(row["trail_slew_ns"]) * NS)
            triples.append((bench, *pulled_in(row, 2 * PS)))
            steps.append(point_step(context, row))
        keys.append(((timing_type, table, clock, slew), simulated[id(row)]))
    verdicts = by_step(context, triples, steps, "tight")
    for key, number in keys:
        verdict = verdicts[number]
        if isinstance(verdict, str) or verdict.passed:
            problems.append(f"{key[0]} {key[1]} at clock {key[2]:g} ns, data {key[3]:g} ns: the point that sets it, "
                            "pulled 2 ps in, " + ("passes, so the entry is longer than its contour"
                                                  if not isinstance(verdict, str) else f"did not run: {verdict}"))
    return len(keys), problems
