"""Setup-hold contour of a flip-flop by a search along rays, and its diagonal knee.

A probe puts the leading data edge s before the clock and the trailing one h after it.
It passes when Q crosses half supply once and enters the band within 10% of its new rail
no later than the reference's band entry plus the push-out share of its clock-to-Q, then
stays there to the end of the window. Each ray is searched one probe a round, from a guess
taken from the slew pairs already done, and its point is the zero of the excess (band
entry less deadline) through the three switching probes nearest it.
"""

import math
import re
from dataclasses import dataclass, field

from . import BlameshiftError, progress, rule
from .decks import instance, pack, points
from .ray import Ray, RayError, inverse_interpolate

PS = 1e-12
NS = 1e-9


class ContourError(BlameshiftError):
    pass


@dataclass
class Verdict:
    passed: bool
    excess: float = None
    glitch: bool = False
    crossing: float = None
    settle: float = None


MEASURES = ("tfirst", "tlast", "tsettle", "vdead", "vworst", "vend")
MAY_MISS = ("tfirst", "tlast", "tsettle")


def verdict(values, deadline, vdd, rising):
    """Q must cross half supply once, and enter and stay within 10% of its new rail from the deadline on.

    The excess is the band entry (the last crossing of the 10% line) less the deadline,
    so its sign agrees with the verdict wherever Q switches cleanly.
    """
    first, last, settle = values["tfirst"], values["tlast"], values["tsettle"]
    if rising:
        held = values["vworst"] >= 0.9 * vdd and values["vend"] >= 0.9 * vdd
    else:
        held = values["vworst"] <= 0.1 * vdd and values["vend"] <= 0.1 * vdd
    if first is None or settle is None:
        return Verdict(False)
    single = last is not None and abs(last - first) < 0.01 * PS
    excess = settle - deadline
    return Verdict(excess <= 0 and single and held, excess, glitch=not single, crossing=first, settle=settle)


def deadline(bench, step):
    """The reference's band entry plus the push-out share of its clock-to-Q (50% to 50%)."""
    reference = bench.references.get(step)
    if reference is None:
        raise ContourError(f"no reference clock-to-Q at step {step / PS:g} ps for {bench.name}")
    crossing, settle = reference
    return bench.clock_mid + settle + bench.context.pushout * crossing


class Stimulus:
    """What every probe bench shares: the supply and the clock ramp (slew over 0.6, as the kit's 20-80% slews)."""

    deck_kind = "constraint"
    # A bench whose verdict times a capture against the reference's clock-to-Q
    needs_reference = True

    @property
    def vdd(self):
        return self.context.vdd

    @property
    def clock_ramp(self):
        return self.clock_slew / 0.6

    def deadline(self, step):
        return deadline(self, step)


@dataclass
class Bench(Stimulus):
    """The stimulus of one cell, D edge and slew pair, and the probes' verdicts."""

    context: object
    edge: str
    clock_slew: float
    lead_slew: float
    trail_slew: float
    references: dict = field(default_factory=dict)

    @property
    def lead_ramp(self):
        return self.lead_slew / 0.6

    @property
    def trail_ramp(self):
        return self.trail_slew / 0.6

    @property
    def far(self):
        ramp = max(self.lead_ramp, self.trail_ramp)
        return max(2 * NS, ramp + self.clock_ramp / 2 + 1 * NS)

    @property
    def clock_mid(self):
        init_end = 0.1 * NS + 2 * self.clock_ramp + 1 * NS
        return init_end + 0.5 * NS + self.far + max(self.lead_ramp, self.trail_ramp) / 2

    def reference_args(self):
        return self.far, self.far

    def reference_end(self):
        return self.window_end(self.far)

    def window_end(self, h):
        return self.clock_mid + self.clock_ramp / 2 + max(h, 0.0) + self.trail_ramp / 2 + 1.5 * NS

    @property
    def name(self):
        return (f"{self.edge}/c{self.clock_slew / PS:g}/d{self.lead_slew / PS:g}"
                + (f"-{self.trail_slew / PS:g}" if self.trail_slew != self.lead_slew else ""))

    def instance(self, key, index, s, h, deadline):
        vdd, tc = self.vdd, self.clock_mid
        ramp = self.clock_ramp
        clock = points([(0, 0), (0.1 * NS, 0), (0.1 * NS + ramp, vdd), (1.1 * NS + ramp, vdd),
                        (1.1 * NS + 2 * ramp, 0), (tc - ramp / 2, 0), (tc + ramp / 2, vdd)])
        lead, trail = (0.0, vdd), (vdd, 0.0)
        if self.edge == "fall":
            lead, trail = (vdd, 0.0), (0.0, vdd)
        window_end = self.window_end(h)
        return instance(
            "constraint", key, index, names=MEASURES, may_miss=MAY_MISS, stop=window_end + 10 * PS,
            edge=self.edge, s_ps=f"{s / PS:.4f}", h_ps=f"{h / PS:.4f}",
            clock_slew_ps=f"{self.clock_slew / PS:g}", watch_from=tc - ramp / 2, data_slew_ps=f"{self.lead_slew / PS:g}/{self.trail_slew / PS:g}",
            clock_points=clock, vdd=vdd,
            lead_from=lead[0], lead_to=lead[1],
            lead_start=tc - s - self.lead_ramp / 2, lead_end=tc - s + self.lead_ramp / 2,
            trail_from=trail[0], trail_to=trail[1],
            trail_start=tc + h - self.trail_ramp / 2, trail_end=tc + h + self.trail_ramp / 2,
            offset=vdd if self.edge == "rise" else 0.0,
            cell_line=self.context.cell_line(index), load=self.context.constraint_load,
            half=vdd / 2, band=0.9 * vdd if self.edge == "rise" else 0.1 * vdd,
            sense="rise" if self.edge == "rise" else "fall",
            deadline=min(deadline, window_end - 1 * PS), window_end=window_end,
            worst="min" if self.edge == "rise" else "max")

    def verdict(self, values, deadline):
        return verdict(values, deadline, self.vdd, self.edge == "rise")

    def peak(self, s, h):
        """Peak of the clipped data pulse as a share of the swing, with the clock edge at time 0."""
        def ramp(time, centre, length):
            return min(1.0, max(0.0, (time - centre) / length + 0.5))
        start, stop = -s - self.lead_ramp / 2, h + self.trail_ramp / 2
        if stop <= start:
            return 0.0
        times = [start + (stop - start) * k / 2000 for k in range(2001)]
        return max(max(0.0, ramp(time, -s, self.lead_ramp) - ramp(time, h, self.trail_ramp)) for time in times)


RAYS = ("setup", "hold", "knee")

# Branch rays of the whole contour at the proof slew pair: a setup-branch ray finds s at a
# fixed h, a hold-branch ray h at a fixed s. The line sits this many knee distances from
# its asymptote, where the knee lies one knee distance from both. On dfxtp_1 the contour
# meets its asymptotes about 2.5 knee distances out (run sky130hd_tt_proof), so the first two
# lines stay inside the bend. The third marks the corner where the contour has joined its
# asymptote (within 1 ps of it at 4 knee distances in the refined run sky130hd_tt_proof), so the
# refinement starts from a short segment there instead of halving the 2 ns from the far edge.
BRANCHES = {"setup_branch_1": 1.5, "setup_branch_2": 2.0, "setup_branch_3": 4.0,
            "hold_branch_1": 1.5, "hold_branch_2": 2.0, "hold_branch_3": 4.0}
MEETS = 2.5

# Rays on a fixed line: branch rays are points of the whole contour, midpoint rays are refinement
# rays whose point the chord already held, kept for the record. A refinement ray is named refine
# while it is searched, and a check ray of the contour check is named check. A hold_line ray finds
# the hold that a written setup needs (setup_line the setup that a written hold needs), and a
# pessimism ray finds where a written pair's own contour crosses one of its two entries.
LINE_RAY = re.compile(r"(setup|hold)_(?:(branch|midpoint|refine|check)_([1-9][0-9]*)|(line|pessimism))")
WRITTEN_LINES = ("hold_line", "setup_line")
# A line ray's slope |d(free)/d(fixed)| comes from one probe this far inward along the fixed axis.
SLOPE_STEP = 2 * PS


def line_side(kind):
    """"setup" for a ray at a fixed h, "hold" for one at a fixed s, None for the asymptotes and the knee."""
    match = LINE_RAY.fullmatch(kind)
    return match[1] if match else None


def contour_ray(kind):
    """True for the rays whose points make the whole contour."""
    match = LINE_RAY.fullmatch(kind)
    return kind in RAYS or (match is not None and match[2] == "branch")


def ray_point(kind, bench, u, origin=None):
    """(s, h) at distance u from the passing end of a ray."""
    far = bench.far
    if kind == "setup":
        return far - u, far
    if kind == "hold":
        return far, far - u
    side = line_side(kind)
    if side == "setup":
        return far - u, origin
    if side == "hold":
        return origin, far - u
    s_inf, h_inf, start = origin
    return s_inf + start - u, h_inf + start - u


def ray_length(kind, bench, origin=None):
    far = bench.far
    if kind == "knee":
        return origin[2]
    return 2 * far + max(bench.lead_ramp, bench.trail_ramp) + 1 * PS


def branch_lines(s_inf, h_inf, s_knee):
    """{branch ray: its fixed h (setup branch) or s (hold branch)}, rounded to 0.01 ps so that a CSV keeps it exactly."""
    distance = s_knee - s_inf
    lines = {}
    for kind, multiple in BRANCHES.items():
        line = (h_inf if kind.startswith("setup") else s_inf) + multiple * distance
        lines[kind] = round(line / PS, 2) * PS
    return lines


def branch_guess(kind, s_inf, h_inf, s_knee, line):
    """The branch's free coordinate on a straight line from the knee to where the contour meets its asymptote."""
    distance = s_knee - s_inf
    corner = h_inf if kind.startswith("setup") else s_inf
    share = min(max((MEETS - (line - corner) / distance) / (MEETS - 1), 0.0), 1.0) if distance > 0 else 0.0
    return (s_inf if kind.startswith("setup") else h_inf) + share * distance


@dataclass
class Track:
    bench: object
    kind: str
    ray: Ray
    origin: tuple = None
    # Maximum time step of the ray's transients; None until a stage gives it the run's
    step: float = None

    def point(self, u):
        return ray_point(self.kind, self.bench, u, self.origin)


def run_references(context, benches, step, tag):
    """Clock-to-Q with both data edges far away, for each bench, at the given step."""
    specs = [bench for bench in benches if step not in bench.references and bench.needs_reference]
    groups = {}
    for bench in specs:
        groups.setdefault(bench.edge, []).append(bench)
    decks = []
    for edge, group in sorted(groups.items()):
        def build(bench, index):
            return bench.instance(f"{context.cell}/reference/{tag}/{bench.name}", index, *bench.reference_args(),
                                  bench.reference_end() - 1 * NS)
        decks += pack(f"{context.cell} reference {edge} {tag}", context.head(step), group,
                      context.per_deck, step, build, f"{group[0].deck_kind} reference")
    outcomes = context.pool.run(decks)
    for bench in specs:
        outcome = outcomes[f"{context.cell}/reference/{tag}/{bench.name}"]
        if outcome.error:
            raise ContourError(f"reference run of {bench.name} failed: {outcome.error}")
        found = bench.verdict(outcome.values, bench.reference_end() - 1 * NS)
        if not found.passed:
            raise ContourError(f"reference run of {bench.name}: Q did not switch cleanly once and settle")
        bench.references[step] = (found.crossing - bench.clock_mid, found.settle - bench.clock_mid)


def advance(context, tracks, step, tag, report=None):
    """Runs the rounds of every track until each ray is done, each at its own step (step where it has none)."""
    for track in tracks:
        if track.step is None:
            track.step = recorded_step(context, track) or step
    for finer in sorted({track.step for track in tracks} - {step}):
        run_references(context, [track.bench for track in tracks if track.step == finer], finer, step_tag(context, finer))
    while True:
        active = [track for track in tracks if not track.ray.done]
        if report is not None:
            report(max((track.ray.rounds for track in tracks), default=0), len(active))
        if not active:
            return
        groups = {}
        for track in active:
            for u in track.ray.next_probes():
                groups.setdefault((track.kind, track.bench.edge, track.ray.rounds, track.step), []).append((track, u))
        decks = []
        for (kind, edge, round_number, own_step), specs in sorted(groups.items()):
            def build(spec, index):
                track, u = spec
                return track.bench.instance(probe_key(context, track, u, tag), index, *track.point(u),
                                            track.bench.deadline(track.step))
            decks += pack(f"{context.cell} {kind} {edge} round {round_number + 1} {tag}{step_title(context, own_step)}",
                          context.head(own_step), specs, context.per_deck, own_step, build, specs[0][0].bench.deck_kind)
        outcomes = context.pool.run(decks)
        for track in active:
            for u in track.ray.next_probes():
                outcome = outcomes[probe_key(context, track, u, tag)]
                if outcome.error:
                    track.ray.failed = outcome.error
                    track.ray.rounds = track.ray.max_rounds
                    break
                track.ray.add(u, track.bench.verdict(outcome.values, track.bench.deadline(track.step)))
            track.ray.rounds += 1


def recorded_step(context, track):
    """The step at which the full run traced this ray, where the context holds a full run's points (a CI
    sample traces each ray at it), else None."""
    steps = getattr(context, "recorded_steps", None)
    bench = track.bench
    if not steps or not hasattr(bench, "lead_slew"):
        return None

    def key(value):
        return float(f"{value:.6g}")

    line = key(track.origin / PS) if line_side(track.kind) else None
    return steps.get(("ray", bench.edge, key(bench.clock_slew / NS), key(bench.lead_slew / NS), key(bench.trail_slew / NS),
                      track.kind, line))


def step_tag(context, step):
    """The reference tag of a step finer than the run's."""
    return "full" if step == context.step else f"step{step / PS:g}"


def step_title(context, step):
    return "" if step is None or step == context.step else f" at {step / PS:g} ps"


def probe_key(context, track, u, tag):
    # Several written-line or pessimism rays may share a bench, each on its own line.
    line = f"/line{track.origin / PS:.4f}" if _own_line(track.kind) else ""
    finer = "" if track.step is None or track.step == context.step else f"/step{track.step / PS:g}"
    return f"{context.cell}/{track.kind}/{tag}{finer}/{track.bench.name}{line}/r{track.ray.rounds}/u{u / PS:.6f}"


def _own_line(kind):
    match = LINE_RAY.fullmatch(kind)
    return match is not None and match[4] is not None


def rerun(context, tracks, step, zeros=None):
    """The shift of each track's zero when its nearest probes and reference run at the given step;
    zeros, where given, gets each track's signed shift in u, {id(track): du}, where one was found.

    Where the two nearest probes give no shift (a half-step probe lost its excess because Q no longer
    switches, or two excesses came out equal), the next switching probe runs at the half step as well,
    and the shift comes from the probes that still switch on both sides of the zero.
    """
    run_references(context, [track.bench for track in tracks], step, "half")
    shifts = {}
    first = {id(track): track.ray.nearest() for track in tracks}
    halves = _half_step(context, [(track, probe) for track in tracks for probe in first[id(track)]], step)
    for track in tracks:
        nearest = first[id(track)]
        if track.ray.abrupt:
            # Bracket ends that keep their verdicts at half the step bound the shift by the bracket.
            kept = len(nearest) == 2 and all(
                halves.get((id(track), probe.u)) is not None and halves[id(track), probe.u].passed == probe.passed
                for probe in nearest)
            low, high = track.ray.bracket
            shifts[id(track)] = high - low if kept else math.inf
            continue
        shifts[id(track)] = _shifted(nearest, [halves.get((id(track), probe.u)) for probe in nearest], zeros, track)

    # A third probe where two did not serve
    again = {id(track): track.ray.nearest(3) for track in tracks if not track.ray.abrupt and math.isinf(shifts[id(track)])}
    extra = [(track, probe) for track in tracks if id(track) in again for probe in again[id(track)]
             if (id(track), probe.u) not in halves]
    if extra:
        halves.update(_half_step(context, extra, step))
        for track in tracks:
            if id(track) in again:
                probes = again[id(track)]
                shifts[id(track)] = _shifted(probes, [halves.get((id(track), probe.u)) for probe in probes], zeros, track)
    return shifts


def _half_step(context, specs, step):
    """{(id(track), u): Verdict or None} of probes run again at the given step."""
    groups = {}
    for track, probe in specs:
        groups.setdefault((track.kind, track.bench.edge), []).append((track, probe.u))
    decks = []
    for (kind, edge), group in sorted(groups.items()):
        def build(spec, index):
            track, u = spec
            return track.bench.instance(_half_key(context, track, u, step), index, *track.point(u), track.bench.deadline(step))
        decks += pack(f"{context.cell} {kind} {edge} half step at {step / PS:g} ps", context.head(step), group, context.per_deck, step, build,
                      group[0][0].bench.deck_kind)
    outcomes = context.pool.run(decks)
    found = {}
    for track, probe in specs:
        outcome = outcomes[_half_key(context, track, probe.u, step)]
        found[id(track), probe.u] = None if outcome.error else track.bench.verdict(outcome.values, track.bench.deadline(step))
    return found


def _half_key(context, track, u, step):
    line = f"/line{track.origin / PS:.4f}" if _own_line(track.kind) else ""
    return f"{context.cell}/{track.kind}/half{step / PS:g}/{track.bench.name}{line}/u{u / PS:.6f}"


def _shifted(probes, halves, zeros, track):
    shift, signed = _half_zero(probes, halves)
    if zeros is not None and signed is not None:
        zeros[id(track)] = signed
    return shift


def _shift(probes, halves):
    return _half_zero(probes, halves)[0]


def _half_zero(probes, halves):
    """The shift of the interpolated zero between the full-step probes and their half-step reruns,
    through the probes whose reruns still switch, which must lie on both sides of the zero, and the
    same shift with its sign, in u (None where there is no shift).

    A probe whose verdict changed at the half step has the half-step zero on its far side, so the shift
    is at least its distance from the full-step zero, whatever the interpolation gives.
    """
    used = [(probe, half) for probe, half in zip(probes, halves) if half is not None and half.excess is not None]
    if len(used) < 2 or len(used) < len(probes) and not ({half.excess > 0 for _, half in used} == {True, False}):
        return math.inf, None
    try:
        full = inverse_interpolate([(probe.u, probe.excess) for probe, _ in used])
        zero = inverse_interpolate([(probe.u, half.excess) for probe, half in used])
        shift = abs(zero - full)
    except RayError:
        return math.inf, None
    flipped = [abs(probe.u - full) for probe, half in zip(probes, halves) if half is not None and half.passed != probe.passed]
    shift = max([shift] + flipped)
    return shift, math.copysign(shift, zero - full)


@dataclass
class KneeResult:
    bench: object
    s_inf: float = None
    h_inf: float = None
    s_knee: float = None
    h_knee: float = None
    bounds: dict = field(default_factory=dict)
    terms: dict = field(default_factory=dict)
    zeros: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)
    tracks: dict = field(default_factory=dict)
    refinement: dict = field(default_factory=dict)
    unrefined: list = field(default_factory=list)

    # A point at unequal slews may be a line point instead of a knee: point is then its ray kind
    # (hold_line or setup_line), line the fixed coordinate, found the free one, slope |d(found)/d(line)|.
    point: str = "knee"
    line: float = None
    found: float = None
    slope: float = None

    @property
    def met(self):
        return not self.notes

    @property
    def knee_bound(self):
        return self.bounds.get("knee", math.inf)

    @property
    def written(self):
        """The (s, h) this point writes, moved out by its bound, or None where it has none."""
        if self.point == "knee":
            if self.s_knee is None or "knee" not in self.bounds:
                return None
            bound = self.bounds["knee"]
            return self.s_knee + bound, self.h_knee + bound
        if self.found is None or "line" not in self.bounds:
            return None
        bound = self.bounds["line"]
        return (self.line, self.found + bound) if line_side(self.point) == "hold" else (self.found + bound, self.line)


def settle_bounds(result, limit):
    """Each ray's bound from its terms (a knee's with half its asymptotes' bounds), and a note for any over limit."""
    _bounds(result)
    for kind, bound in result.bounds.items():
        if not bound <= limit:
            result.notes.append(f"{kind} bound {bound / PS:.3g} ps is over {limit / PS:g} ps")


def _bounds(result):
    for kind in [kind for kind in result.terms if kind != "knee"]:
        result.bounds[kind] = result.terms[kind]["bisection"] + result.terms[kind].get("timestep", math.inf)
    if "knee" in result.terms:
        propagated = (result.bounds.get("setup", math.inf) + result.bounds.get("hold", math.inf)) / 2
        result.terms["knee"]["propagated"] = propagated
        result.bounds["knee"] = result.terms["knee"]["bisection"] + result.terms["knee"].get("timestep", math.inf) + propagated


def stand_ins(tracks, shifts):
    """{(ray kind, D edge): the largest measured time-step shift}, which stands for that arc's other points."""
    largest = {}
    for track in tracks:
        arc = (track.kind, track.bench.edge)
        largest[arc] = max(largest.get(arc, 0.0), shifts[id(track)])
    return largest


# A step per ray

# A point over its bound is traced again at half the step at most this many times.
HALVINGS = 2


@dataclass
class Measured:
    """A ray's own time-step term, measured at half the step it was traced at."""
    track: object
    kind: str
    edge: str
    term: float

    @property
    def step(self):
        return self.track.step


def steepness(track):
    """|du/d excess| at the ray's zero: how far an error of the excess moves the zero. A ray with no
    excess slope (an abrupt bracket) is the steepest of all."""
    slope = track.ray.slope()
    return math.inf if not slope else 1 / abs(slope)


def stand_in(track, kind, edge, measured):
    """(term, step) that stand in for track's own time-step term: among the measured rays of its kind and D
    edge that are at least as steep, the largest term and the finest step; None where no measured ray is as
    steep. The finest step keeps a neighbour of a corner that needed half the step from staying at the
    coarse one, and the largest term keeps one lucky ray from setting the bound."""
    own = steepness(track)
    eligible = [item for item in measured if item.kind == kind and item.edge == edge and steepness(item.track) >= own]
    if not eligible:
        return None
    return max(item.term for item in eligible), min(item.step for item in eligible)


def measure(context, tracks, zeros=None):
    """Each track's time-step term, the shift of its zero at half its own step; {id(track): shift}."""
    by_step = {}
    for track in tracks:
        by_step.setdefault(track.step or context.step, []).append(track)
    shifts = {}
    for step, group in sorted(by_step.items(), reverse=True):
        shifts.update(rerun(context, group, step / 2, zeros))
    return shifts


def _advance_steps(context, tracks, tag, report=None):
    by_step = {}
    for track in tracks:
        by_step.setdefault(track.step or context.step, []).append(track)
    for step, group in sorted(by_step.items(), reverse=True):
        advance(context, group, step, tag, report)


def retrace(context, results, wanted, tag):
    """Traces the rays wanted, {(key, kind): step}, again at their new steps from their old zeros. A knee
    whose asymptote was traced again starts afresh from its new corner, at its own step where it is not
    wanted itself. Returns the (key, kind) pairs traced, each with new terms that hold no time-step term."""
    traced = []
    lines = {item: step for item, step in wanted.items() if item[1] != "knee"}
    tracks = []
    for (key, kind), step in sorted(lines.items()):
        result = results[key]
        old = result.tracks[kind]
        zero = result.zeros.get(kind)
        ray = context.ray(kind, ray_length(kind, result.bench, old.origin), True, zero, zero is not None)
        result.tracks[kind] = track = Track(result.bench, kind, ray, old.origin, step)
        tracks.append((key, kind, track))
    _advance_steps(context, [track for _, _, track in tracks], tag, _progress(context, f"{tag} again"))
    moved = set()
    for key, kind, track in tracks:
        result = results[key]
        _forget(result, kind)
        zero, term = track.ray.finish(result.notes)
        traced.append((key, kind))
        if zero is None:
            continue
        result.zeros[kind] = zero
        result.terms[kind] = {"bisection": term}
        if kind == "setup":
            result.s_inf = ray_point(kind, result.bench, zero)[0]
        elif kind == "hold":
            result.h_inf = ray_point(kind, result.bench, zero)[1]
        if kind in ("setup", "hold"):
            moved.add(key)

    knees = {key: step for (key, kind), step in wanted.items() if kind == "knee"}
    for key in moved:
        if "knee" in results[key].tracks:
            knees.setdefault(key, results[key].tracks["knee"].step)
    tracks = []
    for key, step in sorted(knees.items()):
        result = results[key]
        old = result.tracks["knee"]
        _forget(result, "knee")
        if result.s_inf is None or result.h_inf is None:
            continue
        seed = result.s_knee - old.origin[0] if result.s_knee is not None else None
        track = knee_track(context, result.bench, result.s_inf, result.h_inf, {}, key[1], seed)
        track.step = step
        result.tracks["knee"] = track
        tracks.append((key, track))
    _advance_steps(context, [track for _, track in tracks], tag, _progress(context, f"{tag} knees again"))
    for key, track in tracks:
        result = results[key]
        zero, term = track.ray.finish(result.notes)
        traced.append((key, "knee"))
        if zero is None:
            continue
        result.zeros["knee"] = zero
        result.terms["knee"] = {"bisection": term}
        result.s_knee, result.h_knee = ray_point("knee", track.bench, zero, track.origin)
    return traced


def _forget(result, kind):
    """Drops what the ray's earlier trace left: its zero, terms, bound and notes."""
    result.zeros.pop(kind, None)
    result.terms.pop(kind, None)
    result.bounds.pop(kind, None)
    if kind == "knee":
        result.s_knee = result.h_knee = None
    result.notes[:] = [note for note in result.notes if not note.startswith(f"{kind} ray")]


def _over(result, limit):
    """The rays to trace again for each point of result over limit. A knee's own ray goes, and its
    asymptotes too where result holds them and half their bounds outweigh the knee's own time-step term."""
    rays = set()
    for kind, bound in result.bounds.items():
        if bound <= limit or kind not in result.tracks or kind not in result.terms:
            continue
        rays.add(kind)
        terms = result.terms[kind]
        if kind == "knee" and terms.get("propagated", 0.0) > terms.get("timestep", math.inf):
            rays |= {ray for ray in ("setup", "hold") if ray in result.tracks and ray in result.terms}
    return rays


def settle_steps(context, results, own, measured=None, zeros=None, tag="full"):
    """Time-step terms and bounds of every ray of results, {key: KneeResult}, with a step per ray.

    The rays of the points where own(key) holds measure their own terms at half their step. Each other
    ray takes the largest term of the measured rays of its kind at least as steep (stand_in), traced again
    first at the finest step among them where that is finer, and measures its own where none is as steep.
    A point whose whole bound is over the limit is traced again at half the step and measures its own
    term, at most HALVINGS times. measured holds the Measured rays that may stand in, and gains every ray measured here; zeros
    gets the signed half-step shifts as rerun gives them. Bounds are set, and notes of points still over
    the limit are left to settle_bounds.
    """
    measured = {} if measured is None else measured
    finest = context.step / 2 ** HALVINGS * (1 - 1e-9)
    for result in results.values():
        for track in result.tracks.values():
            track.step = track.step or context.step
    owned = {(key, kind) for key, result in results.items() if own(key) for kind in result.terms}

    def settle_owned():
        while True:
            todo = [(key, kind) for key, kind in sorted(owned) if kind in results[key].terms
                    and "timestep" not in results[key].terms[kind]]
            shifts = measure(context, [results[key].tracks[kind] for key, kind in todo], zeros)
            for key, kind in todo:
                result, track = results[key], results[key].tracks[kind]
                result.terms[kind].update(timestep=shifts[id(track)], timestep_measured=True, step=track.step)
                measured[id(track)] = Measured(track, kind, result.bench.edge, shifts[id(track)])
            wanted = {}
            for key in sorted({key for key, _ in owned}):
                result = results[key]
                if any("timestep" not in terms for terms in result.terms.values()):
                    continue
                _bounds(result)
                for kind in _over(result, context.bound_limit):
                    step = result.tracks[kind].step / 2
                    if step >= finest:
                        wanted[key, kind] = step
            if not wanted:
                return
            for key, kind in wanted:
                measured.pop(id(results[key].tracks[kind]), None)
            owned.update(retrace(context, results, wanted, tag))

    # Own terms first, so that stand-ins come from settled rays
    settle_owned()
    others = {(key, kind) for key, result in results.items() for kind in result.terms} - owned
    while True:
        others -= owned
        finer, newly = {}, set()
        for key, kind in sorted(others):
            result = results[key]
            if kind not in result.terms or "timestep" in result.terms[kind]:
                continue
            track = result.tracks[kind]
            chosen = stand_in(track, kind, result.bench.edge, measured.values())
            if chosen is None:
                newly.add((key, kind))
            elif chosen[1] < track.step * (1 - 1e-9):
                finer[key, kind] = chosen[1]
            else:
                result.terms[kind].update(timestep=chosen[0], timestep_measured=False, step=track.step)
        if finer:
            # A ray traced again at its stand-in's step looks for a stand-in once more, from its new zero, and
            # a knee of its point that measures its own term measures it again from its new corner.
            others.update(retrace(context, results, finer, tag))
            settle_owned()
            continue

        # A point over its bound measures its own terms, and is halved from there
        for key in sorted({key for key, _ in others}):
            result = results[key]
            if any("timestep" not in terms for terms in result.terms.values()):
                continue
            _bounds(result)
            if _over(result, context.bound_limit):
                newly |= {(key, kind) for kind in result.terms if (key, kind) in others}
        if not newly:
            break
        for key, kind in newly:
            for name in ("timestep", "timestep_measured", "step"):
                results[key].terms[kind].pop(name, None)
        owned.update(newly)
        others -= newly
        settle_owned()
    for result in results.values():
        _bounds(result)
    return measured


def guess(values, clocks, datas, clock, lead, trail):
    """A neighbour's figure (s_inf, h_inf or the knee's distance from its corner) moved as the first clock's moved.

    values maps (clock, lead slew, trail slew) to a figure already found. The contour shifts
    with the data slews almost equally at every clock slew, so the first clock's shift
    between the two slew pairs stands for the others'.
    """
    first = clocks[0]
    if lead != trail:
        here = values.get((clock, trail, trail))
        if clock == first:
            return here
        base, low, high = values.get((first, lead, trail)), values.get((first, trail, trail)), here
    else:
        index = datas.index(lead)
        if clock == first:
            return values.get((first, datas[index - 1], datas[index - 1])) if index else None
        if not index:
            return values.get((first, lead, lead))
        previous = datas[index - 1]
        base, low, high = (values.get((clock, previous, previous)), values.get((first, previous, previous)),
                           values.get((first, lead, lead)))
    if None in (base, low, high):
        return None
    return base + high - low


def knee_track(context, bench, s_inf, h_inf, knees, clock, seed=None):
    """The diagonal ray from the corner (s_inf, h_inf), its first probe guessed from the knees found so far,
    or from seed, a baseline knee's distance from its corner."""
    start = min(bench.far - s_inf, bench.far - h_inf)
    if seed is None:
        figure = guess(knees, context.constraint_clock_slews, context.constraint_data_slews, clock,
                       bench.lead_slew, bench.trail_slew)
        near = clock != context.constraint_clock_slews[0]
    else:
        figure, near = seed, True
    return Track(bench, "knee", context.ray("knee", start, False, None if figure is None else start - figure, near),
                 (s_inf, h_inf, start))


def _waves(clocks, keys):
    """The first clock's keys, then the other clocks' keys, so each wave can guess from the one before."""
    return [[key for key in keys if key[1] == clocks[0]], [key for key in keys if key[1] != clocks[0]]]


def _progress(context, stage):
    def report(round_number, open_count):
        progress.report(f"{context.cell} {stage}", round_number, open_count, "rays", context.pool.stats.transients)
    return report


@dataclass
class Seeds:
    """A baseline's zeros at the proof slew pair, {(D edge, ray kind): (s, h)}, and its branch lines,
    {(D edge, branch kind): line}, refinement rays included. A candidate's rays start from them and trace
    the same branch lines. passes gives the refinement pass that placed a line, {(D edge, branch kind): pass}."""
    points: dict
    lines: dict
    passes: dict = field(default_factory=dict)


def characterize(context, proof_only=False, seeds=None, whole=True):
    """Asymptotes and diagonal knees for both D edges at every slew pair of the constraint grid, or with
    proof_only at the proof slew pair alone, where whole adds the branch rays of the whole contour.

    Returns {(D edge, clock slew, setup-edge slew, hold-edge slew): KneeResult}.
    """
    clocks, datas = context.constraint_clock_slews, context.constraint_data_slews
    proof = context.proof_pair
    pairs = [proof] if proof_only else [(clock, data) for clock in clocks for data in datas]
    results = {}
    for edge in ("rise", "fall"):
        for clock, data in pairs:
            results[edge, clock, data] = KneeResult(Bench(context, edge, clock, data, data))
    benches = [result.bench for result in results.values()]
    run_references(context, benches, context.step, "full")

    # Figures found so far, for the guesses: {(edge, kind): {(clock, lead, trail): figure}}
    found = {}
    report = _progress(context, "constraints")
    for data in datas:
        for wave in _waves(clocks, [key for key in results if key[2] == data]):
            tracks = []
            for key in wave:
                edge, clock, _ = key
                result = results[key]
                bench = result.bench
                for kind in ("setup", "hold"):
                    if seeds is not None and (edge, kind) in seeds.points:
                        figure, near = seeds.points[edge, kind][0 if kind == "setup" else 1], True
                    else:
                        figure = guess(found.get((edge, kind), {}), clocks, datas, clock, data, data)
                        near = clock != clocks[0]
                    start = None if figure is None else bench.far - figure
                    track = Track(bench, kind, context.ray(kind, ray_length(kind, bench), True, start, near))
                    result.tracks[kind] = track
                    tracks.append(track)
            advance(context, tracks, context.step, "full", report)

            knees = []
            for key in wave:
                edge, clock, _ = key
                result = results[key]
                bench = result.bench
                for kind in ("setup", "hold"):
                    zero, term = result.tracks[kind].ray.finish(result.notes)
                    if zero is None:
                        continue
                    s, h = ray_point(kind, bench, zero)
                    result.zeros[kind] = zero
                    result.terms[kind] = {"bisection": term}
                    if kind == "setup":
                        result.s_inf = s
                    else:
                        result.h_inf = h
                    found.setdefault((edge, kind), {})[clock, data, data] = s if kind == "setup" else h
                if result.s_inf is None or result.h_inf is None:
                    continue
                seed = None
                if seeds is not None and all((edge, kind) in seeds.points for kind in ("setup", "knee")):
                    seed = seeds.points[edge, "knee"][0] - seeds.points[edge, "setup"][0]
                track = knee_track(context, bench, result.s_inf, result.h_inf, found.get((edge, "knee"), {}), clock, seed)
                result.tracks["knee"] = track
                knees.append(track)
            advance(context, knees, context.step, "full", report)
            for key in wave:
                result = results[key]
                track = result.tracks.get("knee")
                if track is None:
                    continue
                zero, term = track.ray.finish(result.notes)
                if zero is None:
                    continue
                result.zeros["knee"] = zero
                result.terms["knee"] = {"bisection": term}
                result.s_knee, result.h_knee = ray_point("knee", track.bench, zero, track.origin)
                found.setdefault((key[0], "knee"), {})[key[1], data, data] = result.s_knee - result.s_inf

    if proof_only and whole:
        branches(context, [results[edge, *proof] for edge in ("rise", "fall")], seeds)
        if seeds is None:
            refine_whole(context, [results[edge, *proof] for edge in ("rise", "fall")])

    # Own time-step terms at the proof slew pair and the four corners; the other rays take stand-ins
    measured = {(clocks[0], datas[0]), (clocks[0], datas[-1]), (clocks[-1], datas[0]), (clocks[-1], datas[-1]), proof}
    signed = {}
    found_terms = settle_steps(context, results, lambda key: key[1:] in measured, zeros=signed)
    for result in results.values():
        settle_bounds(result, context.bound_limit)
    largest = {}
    for item in found_terms.values():
        largest[item.kind, item.edge] = max(largest.get((item.kind, item.edge), 0.0), item.term)
    everything = {(edge, clock, data, data): result for (edge, clock, data), result in results.items()}
    if not proof_only and rule.UNEQUAL[context.rule] == "knee":
        knees = {(edge, kind): values for (edge, kind), values in found.items() if kind == "knee"}
        everything.update(mixed_knees(context, results, found_terms, knees))
    elif not proof_only:
        everything.update(mixed_lines(context, results, largest, signed))
    return everything


def branches(context, results, seeds=None):
    """The branch rays of the whole contour for results that have a knee, on the seeds' lines where given."""
    tracks = []
    for result in results:
        bench = result.bench
        if result.s_knee is None:
            continue
        if seeds is not None:
            lines = {kind: line for (edge, kind), line in seeds.lines.items() if edge == bench.edge}
            if not set(BRANCHES) <= set(lines):
                result.notes.append("the baseline has no branch lines for this edge")
                continue
            result.refinement.update({kind: {"pass": seeds.passes[bench.edge, kind]} for kind in lines
                                      if (bench.edge, kind) in seeds.passes})
        else:
            lines = branch_lines(result.s_inf, result.h_inf, result.s_knee)
        for kind, line in lines.items():
            point = seeds.points.get((bench.edge, kind)) if seeds is not None else None
            if point is not None:
                figure = point[0 if kind.startswith("setup") else 1]
            else:
                figure = branch_guess(kind, result.s_inf, result.h_inf, result.s_knee, line)
            track = Track(bench, kind, context.ray(kind, ray_length(kind, bench), True, bench.far - figure, True), line)
            result.tracks[kind] = track
            tracks.append(track)
    advance(context, tracks, context.step, "full", _progress(context, "branches"))
    for result in results:
        for kind in [kind for kind in result.tracks if line_side(kind)]:
            track = result.tracks[kind]
            zero, term = track.ray.finish(result.notes)
            if zero is not None:
                result.zeros[kind] = zero
                result.terms[kind] = {"bisection": term}


# Refinement of the whole contour

def whole_points(result):
    """The whole contour of a result, [(ray kind, s, h)] from the setup asymptote to the hold asymptote."""
    bench = result.bench
    if result.s_knee is None or result.s_inf is None or result.h_inf is None:
        return []
    found = {kind: result.tracks[kind].point(zero) for kind, zero in result.zeros.items()
             if contour_ray(kind) and line_side(kind)}
    found.update(setup=(result.s_inf, bench.far), knee=(result.s_knee, result.h_knee), hold=(bench.far, result.h_inf))
    return ordered(found)


def ordered(found):
    """[(ray kind, s, h)] of the whole contour's points {kind: (s, h)}: the setup asymptote, the setup
    branches by falling h, the knee, the hold branches by rising s, the hold asymptote."""
    setups = sorted((kind for kind in found if line_side(kind) == "setup"), key=lambda kind: -found[kind][1])
    holds = sorted((kind for kind in found if line_side(kind) == "hold"), key=lambda kind: found[kind][0])
    return [(kind, *found[kind]) for kind in ["setup", *setups, "knee", *holds, "hold"]]


@dataclass
class Segment:
    """A straight piece of the whole contour between two neighbouring points (kind, s, h). On the setup
    side its rays run at a fixed h, on the hold side at a fixed s."""

    first: tuple
    second: tuple
    side: str

    @property
    def name(self):
        return f"{self.first[0]}..{self.second[0]}"

    @property
    def _axes(self):
        return (2, 1) if self.side == "setup" else (1, 2)

    def line(self, fraction):
        """The fixed coordinate at fraction of the way from the first point to the second."""
        fixed, _ = self._axes
        return self.first[fixed] + fraction * (self.second[fixed] - self.first[fixed])

    def chord(self, line):
        """The free coordinate of the straight segment on the given line."""
        fixed, free = self._axes
        a, b = self.first, self.second
        if b[fixed] == a[fixed]:
            raise ContourError(f"segment {self.name} has no extent along its lines")
        return a[free] + (b[free] - a[free]) * (line - a[fixed]) / (b[fixed] - a[fixed])

    def point(self, line, value):
        return (line, value) if self.side == "hold" else (value, line)


def segments(points):
    """The segments of a whole contour; those up to the knee lie on the setup side."""
    kinds = [point[0] for point in points]
    if "knee" not in kinds:
        raise ContourError("a whole contour needs its knee")
    knee = kinds.index("knee")
    return [Segment(points[i], points[i + 1], "setup" if i + 1 <= knee else "hold") for i in range(len(points) - 1)]


def chord_limit(value, share, floor):
    return max(floor, share * abs(value))


def refine(points, trace, passes, share, floor, numbers=None):
    """Refines a whole contour by rays through the middle of its segments.

    trace takes [(side, line, guess, number)] and gives for each the free coordinate of the direct
    zero on that line, or None. A point whose chord misses it by more than max(floor, share of the
    value) joins the contour as a branch, and both halves are tested in the next pass. Ray numbers go on
    from the largest that the points' names use on each side, or from numbers where given. Returns the refined points, a record of every ray,
    {kind: {pass, side, line, chord, value, miss, limit, joined, segment}}, and the segments left
    unmet, [(segment name, miss, limit)]: those that missed in the last pass, and any whose ray found no zero.
    """
    found = refine_all({None: points}, lambda wanted: trace([item[1:] for item in wanted]), passes, share, floor,
                       {None: numbers or {}})
    return found[None]


def refine_all(contours, trace, passes, share, floor, numbers=None):
    """refine for several whole contours at once, {name: points}, so that each pass traces all their rays
    together; trace takes [(name, side, line, guess, number)]. Returns {name: (points, record, unmet)}."""
    state = {}
    for name, contour_points in contours.items():
        used = {side: max([0] + [int(LINE_RAY.fullmatch(point[0])[3]) for point in contour_points
                                 if line_side(point[0]) == side]) for side in ("setup", "hold")}
        used.update((numbers or {}).get(name, {}))
        state[name] = {"points": list(contour_points), "numbers": used, "record": {}, "failed": [], "missed": [],
                       "todo": segments(contour_points)}
    for number in range(1, passes + 1):
        wanted = []
        for name, item in state.items():
            for segment in item["todo"]:
                item["numbers"][segment.side] = item["numbers"].get(segment.side, 0) + 1
                wanted.append((name, segment, round(segment.line(0.5) / PS, 2) * PS, item["numbers"][segment.side]))
        if not wanted:
            break
        found = trace([(name, segment.side, line, segment.chord(line), ray) for name, segment, line, ray in wanted])
        for item in state.values():
            item["todo"], item["missed"] = [], []
        for (name, segment, line, ray), value in zip(wanted, found):
            item = state[name]
            chord = segment.chord(line)
            entry = {"pass": number, "side": segment.side, "line": line, "chord": chord, "value": value,
                     "miss": None, "limit": None, "joined": False, "segment": segment.name}
            if value is None:
                item["record"][f"{segment.side}_midpoint_{ray}"] = entry
                item["failed"].append((segment.name, math.inf, math.nan))
                continue
            entry.update(miss=abs(value - chord), limit=chord_limit(value, share, floor))
            entry["joined"] = entry["miss"] > entry["limit"]
            kind = f"{segment.side}_{'branch' if entry['joined'] else 'midpoint'}_{ray}"
            item["record"][kind] = entry
            if entry["joined"]:
                point = (kind, *segment.point(line, value))
                item["points"].insert(item["points"].index(segment.second), point)
                item["todo"] += [Segment(segment.first, point, segment.side), Segment(point, segment.second, segment.side)]
                item["missed"].append((segment.name, entry["miss"], entry["limit"]))
    return {name: (item["points"], item["record"], item["failed"] + (item["missed"] if item["todo"] else []))
            for name, item in state.items()}


def refine_whole(context, results):
    """Refines the whole contour of each result in place: joined rays become branch tracks, the others
    midpoint tracks, and segments still missing after the last pass go to result.unrefined."""
    check = context.settings["check"]
    share, floor = check["limit_pct"] / 200, check["limit_ps"] / 2 * PS
    contours = {index: whole_points(result) for index, result in enumerate(results)}
    contours = {index: points for index, points in contours.items() if points}
    made = {}

    def trace(wanted):
        tracks = []
        for index, side, line, guess, number in wanted:
            bench = results[index].bench
            kind = f"{side}_refine_{number}"
            track = Track(bench, kind, context.ray(kind, ray_length(kind, bench), True, bench.far - guess, True), line)
            made[index, side, number] = track
            tracks.append(track)
        advance(context, tracks, context.step, "full", _progress(context, "refinement"))
        values = []
        for (index, side, _, _, _), track in zip(wanted, tracks):
            zero, _ = track.ray.finish(results[index].notes)
            values.append(None if zero is None else track.point(zero)[0 if side == "setup" else 1])
        return values

    found = refine_all(contours, trace, check["contour_passes"], share, floor)
    for index, (_, record, unmet) in found.items():
        result = results[index]
        result.unrefined = unmet
        for kind, entry in record.items():
            track = made[index, entry["side"], int(LINE_RAY.fullmatch(kind)[3])]
            track.kind = kind
            result.tracks[kind] = track
            zero, term = track.ray.zero()
            if zero is not None:
                result.zeros[kind] = zero
                result.terms[kind] = {"bisection": term}
            result.refinement[kind] = entry


def mixed_knees(context, results, measured=None, knees=None):
    """Knees with the setup edge at one data slew and the hold edge at another.

    Static timing looks up setup at the leading edge's slew and hold at the trailing
    edge's, so every pair of unequal slews needs its own knee. The asymptotes come from
    the equal-slew runs, because each depends on one data edge only. knees holds the
    equal-slew knees' distances from their corners, {(edge, "knee"): {(clock, lead, trail): d}},
    from which each ray's first probe is guessed, and measured the equal-slew rays' Measured terms,
    which may stand in for the knees here.
    """
    clocks, datas = context.constraint_clock_slews, context.constraint_data_slews
    found = {key: dict(values) for key, values in (knees or {}).items()}
    mixed = {}
    for (edge, clock, data), result in list(results.items()):
        for trail in datas:
            if trail == data:
                continue
            setup, hold = result, results[edge, clock, trail]
            knee = KneeResult(Bench(context, edge, clock, data, trail))
            knee.s_inf, knee.h_inf = setup.s_inf, hold.h_inf
            knee.bounds["setup"], knee.bounds["hold"] = setup.bounds.get("setup", math.inf), hold.bounds.get("hold", math.inf)
            knee.notes = [f"setup asymptote: {note}" for note in setup.notes if note.startswith("setup")]
            knee.notes += [f"hold asymptote: {note}" for note in hold.notes if note.startswith("hold")]
            mixed[edge, clock, data, trail] = knee
    run_references(context, [knee.bench for knee in mixed.values()], context.step, "full")
    report = _progress(context, "mixed knees")
    for wave in _waves(clocks, list(mixed)):
        tracks = []
        for key in wave:
            knee = mixed[key]
            if knee.s_inf is None or knee.h_inf is None:
                continue
            track = knee_track(context, knee.bench, knee.s_inf, knee.h_inf, found.get((key[0], "knee"), {}), key[1])
            knee.tracks["knee"] = track
            tracks.append(track)
        advance(context, tracks, context.step, "mixed", report)
        for key in wave:
            track = mixed[key].tracks.get("knee")
            zero = track.ray.zero()[0] if track is not None else None
            if zero is not None:
                s, _ = ray_point("knee", track.bench, zero, track.origin)
                found.setdefault((key[0], "knee"), {})[key[1:]] = s - mixed[key].s_inf

    # Own time-step terms at the extreme clocks with the most unequal edges; the other knees take
    # stand-ins from these and the equal-slew knees
    corners = {(clock, lead, trail) for clock in (clocks[0], clocks[-1])
               for lead, trail in ((datas[0], datas[-1]), (datas[-1], datas[0]))}
    for key, knee in mixed.items():
        track = knee.tracks.get("knee")
        if track is None:
            knee.notes.append("no knee without both asymptotes")
            continue
        zero, term = track.ray.finish(knee.notes)
        if zero is None:
            continue
        knee.zeros["knee"] = zero
        knee.terms["knee"] = {"bisection": term}
        knee.s_knee, knee.h_knee = ray_point("knee", track.bench, zero, track.origin)
    settle_steps(context, mixed, lambda key: key[1:] in corners, dict(measured or {}), tag="mixed")
    for knee in mixed.values():
        settle_bounds(knee, context.bound_limit)
    return mixed


@dataclass
class LineSpec:
    """One ray on a fixed line: a hold at a fixed s (hold_line, hold_pessimism) or a setup at a fixed h.

    line_bound is the fixed value's own bound, which the found value inherits through the contour's
    slope. With measure, the ray measures its own time-step term at half_line, the fixed value as it
    comes out at half the step (None where that could not be found)."""
    bench: object
    kind: str
    line: float
    line_bound: float = 0.0
    guess: float = None
    near: bool = False
    measure: bool = False
    half_line: float = None


def trace_lines(context, specs, tag, stand_ins=None, settle=True):
    """Rays on fixed lines; returns a KneeResult for each spec, in order, with point, line, found and slope.

    Each found value's bound is its bisection term, its time-step term and its slope times the line's
    bound. The slope comes from one probe SLOPE_STEP inward along the fixed axis at the found value
    and the ray's excess slope at its zero. A measured ray's time-step term is the shift of its zero
    when its nearest probes run at half the step on the half-step line. Without settle the bounds are
    left to settle_lines, for points traced in several calls.
    """
    if not specs:
        return []
    run_references(context, [spec.bench for spec in specs], context.step, "full")
    tracks = []
    for spec in specs:
        start = None if spec.guess is None else spec.bench.far - spec.guess
        ray = context.ray(spec.kind, ray_length(spec.kind, spec.bench), True, start, spec.near)
        tracks.append(Track(spec.bench, spec.kind, ray, spec.line))
    advance(context, tracks, context.step, tag, _progress(context, tag))
    results = []
    for spec, track in zip(specs, tracks):
        result = KneeResult(spec.bench, point=spec.kind, line=spec.line)
        result.tracks[spec.kind] = track
        zero, term = track.ray.finish(result.notes)
        if zero is not None:
            result.zeros[spec.kind] = zero
            result.found = track.point(zero)[1 if line_side(spec.kind) == "hold" else 0]
            result.terms["line"] = {"bisection": term}
        results.append(result)

    # The slope at each found value, from one probe moved inward along the fixed axis, where the line
    # has a bound to carry (a line at a written table value has none)
    placed = [(result, track) for result, track, spec in zip(results, tracks, specs)
              if result.found is not None and spec.line_bound > 0]
    probes = []
    for result, track in placed:
        s, h = track.point(result.zeros[track.kind])
        probes.append((track.bench, s - SLOPE_STEP, h) if line_side(track.kind) == "hold" else (track.bench, s, h - SLOPE_STEP))
    verdicts = pair_instances(context, probes, context.step, f"{tag} slope") if probes else {}
    for number, (result, track) in enumerate(placed):
        verdict, along = verdicts[number], track.ray.slope()
        if isinstance(verdict, str):
            reason = f"the probe {SLOPE_STEP / PS:g} ps inward did not run: {verdict}"
        elif verdict.excess is None:
            reason = f"Q never switched at the probe {SLOPE_STEP / PS:g} ps inward"
        elif not along:
            reason = "the ray has no excess slope at its zero"
        else:
            result.slope = abs(verdict.excess / SLOPE_STEP) / abs(along)
            continue
        result.slope = math.inf
        result.notes.append(f"{track.kind} ray: no slope, as {reason}")

    # Time-step terms of the measured rays, on their half-step lines
    measured = [(result, track, spec) for result, track, spec in zip(results, tracks, specs)
                if spec.measure and result.found is not None]
    halved = [(result, Track(track.bench, track.kind, track.ray, spec.half_line)) for result, track, spec in measured
              if spec.half_line is not None]
    shifts = rerun(context, [half for _, half in halved], context.step / 2) if halved else {}
    for result, half in halved:
        result.terms["line"].update(timestep=shifts[id(half)], timestep_measured=True)
    for result, track, spec in measured:
        if spec.half_line is None:
            result.terms["line"].update(timestep=math.inf, timestep_measured=True)
            result.notes.append(f"{track.kind} ray: its line has no value at half the step")
    if settle:
        settle_lines(context, list(zip(results, specs)), stand_ins)
    return results


def settle_lines(context, points, stand_ins=None):
    """Each line point's bound, for [(KneeResult, LineSpec)]. A ray that measured no time-step term of its
    own takes the largest measured among points of its kind and D edge or stand_ins[(kind, edge)],
    whichever is larger, and has none (an infinite term) where neither is known."""
    stand_ins = stand_ins or {}
    largest = {}
    for result, spec in points:
        terms = result.terms.get("line", {})
        if terms.get("timestep_measured"):
            key = (spec.kind, spec.bench.edge)
            largest[key] = max(largest.get(key, 0.0), terms["timestep"])
    for result, spec in points:
        if "line" not in result.terms:
            continue
        terms = result.terms["line"]
        key = (spec.kind, spec.bench.edge)
        if not terms.get("timestep_measured"):
            known = [value for value in (largest.get(key), stand_ins.get(key)) if value is not None]
            terms.update(timestep=max(known) if known else math.inf, timestep_measured=False)
        terms["propagated"] = 0.0 if spec.line_bound == 0 else (result.slope if result.slope is not None else math.inf) * spec.line_bound
        result.bounds["line"] = terms["bisection"] + terms["timestep"] + terms["propagated"]
        if not result.bounds["line"] <= context.bound_limit:
            result.notes.append(f"{spec.kind} bound {result.bounds['line'] / PS:.3g} ps is over {context.bound_limit / PS:g} ps")


def line_guess(found, references, clocks, clock, lead, trail, kind):
    """A line's free value moved from the first clock's as the equal-slew knee it shares moved.

    found maps (clock, lead, trail) to free values already found on lines of this kind; references
    maps (clock, slew) to the free coordinate of the equal-slew knee at the slew the line shares with
    it (the hold edge's for a hold line, the setup edge's for a setup line)."""
    shared = trail if line_side(kind) == "hold" else lead
    here = references.get((clock, shared))
    if clock == clocks[0] or here is None:
        return here
    base, low = found.get((clocks[0], lead, trail)), references.get((clocks[0], shared))
    if base is None or low is None:
        return here
    return base + here - low


def mixed_lines(context, results, largest, signed):
    """The rule's line points at unequal slews from the equal-slew knees (results, by (edge, clock, slew)).

    A hold line at (lead, trail) runs at the written s of the lead slew's knee and inherits its bound;
    a setup line at the written h of the trail slew's knee. The points at the extreme clocks with the
    most unequal edges measure their own time-step terms on the line that the knee gives at half the
    step (signed holds the knees' signed half-step shifts in u, {id(track): du}); the others take the
    largest measured, or the equal-slew knees' largest (largest[("knee", edge)]) where that is larger.
    """
    kind = rule.UNEQUAL[context.rule]
    hold = line_side(kind) == "hold"
    clocks, datas = context.constraint_clock_slews, context.constraint_data_slews
    corners = {(clock, lead, trail) for clock in (clocks[0], clocks[-1])
               for lead, trail in ((datas[0], datas[-1]), (datas[-1], datas[0]))}
    references = {}
    for (edge, clock, data), result in results.items():
        if result.written is not None:
            references[edge, clock, data] = result.written[1 if hold else 0]
    mixed, found, traced = {}, {}, []
    for wave in _waves(clocks, [(edge, clock, lead, trail) for (edge, clock, lead) in results for trail in datas
                                if trail != lead]):
        specs, keys = [], []
        for key in wave:
            edge, clock, lead, trail = key
            fixed = results[edge, clock, lead if hold else trail]
            bench = Bench(context, edge, clock, lead, trail)
            point = mixed[key] = KneeResult(bench, point=kind)
            point.s_inf, point.h_inf = results[edge, clock, lead].s_inf, results[edge, clock, trail].h_inf
            if fixed.written is None:
                point.notes.append(f"no {kind} without the knee at {(lead if hold else trail) / PS:g} ps")
                continue
            line = fixed.written[0 if hold else 1]
            measure = key[1:] in corners
            half_line = None
            if measure and id(fixed.tracks.get("knee")) in signed:
                half_line = line - signed[id(fixed.tracks["knee"])]
            guess = line_guess(found.get(edge, {}), {(c, d): value for (e, c, d), value in references.items() if e == edge},
                               clocks, clock, lead, trail, kind)
            specs.append(LineSpec(bench, kind, line, fixed.knee_bound, guess, clock != clocks[0], measure, half_line))
            keys.append(key)
        for key, spec, result in zip(keys, specs, trace_lines(context, specs, "mixed", settle=False)):
            result.s_inf, result.h_inf = mixed[key].s_inf, mixed[key].h_inf
            mixed[key] = result
            traced.append((result, spec))
            if result.found is not None:
                found.setdefault(key[0], {})[key[1:]] = result.found
    settle_lines(context, traced, {(kind, edge): value for (ray, edge), value in largest.items() if ray == "knee"})
    return mixed


def direct(context, wanted, guesses, tag="direct", known=None, measured=None, stand_ins=None):
    """Asymptotes and knees found afresh at (edge, clock, setup-edge slew, hold-edge slew) points, for the
    checks against the grid.

    guesses(edge, figure, clock, lead, trail) gives a first guess of s_inf ("setup"), h_inf ("hold") or
    the knee's distance from its corner ("knee"), or None. known holds asymptotes already found,
    {(edge, "setup" or "hold", clock, slew): (value, bound)}, which are not searched again. Every ray
    measures its own time-step term, or with measured, only the rays of those points do, and the others
    take stand_ins[(ray kind, edge)]. Returns {point: KneeResult}.
    """
    known = known or {}
    benches = {}

    def bench(edge, clock, lead, trail):
        if (edge, clock, lead, trail) not in benches:
            benches[edge, clock, lead, trail] = Bench(context, edge, clock, lead, trail)
        return benches[edge, clock, lead, trail]

    # Asymptotes, each from its equal-slew bench and shared by every point that reads it
    asymptotes = {}
    for edge, clock, lead, trail in sorted(wanted):
        for kind, slew in (("setup", lead), ("hold", trail)):
            if (edge, kind, clock, slew) in asymptotes or (edge, kind, clock, slew) in known:
                continue
            place = bench(edge, clock, slew, slew)
            figure = guesses(edge, kind, clock, slew, slew)
            start = None if figure is None else place.far - figure
            asymptotes[edge, kind, clock, slew] = Track(place, kind, context.ray(kind, ray_length(kind, place), True, start,
                                                                                 figure is not None))
    run_references(context, list(benches.values()), context.step, "full")
    advance(context, list(asymptotes.values()), context.step, tag, _progress(context, "direct asymptotes"))
    found = {}
    for key, track in asymptotes.items():
        notes = []
        zero, term = track.ray.finish(notes)
        value = None if zero is None else track.point(zero)[0 if key[1] == "setup" else 1]
        found[key] = (value, term, notes)

    # Knees from the asymptotes' corners
    results, knees = {}, []
    for point in sorted(wanted):
        edge, clock, lead, trail = point
        result = results[point] = KneeResult(bench(*point))
        for kind, slew in (("setup", lead), ("hold", trail)):
            if (edge, kind, clock, slew) in known:
                value, bound = known[edge, kind, clock, slew]
                result.bounds[kind] = bound
                setattr(result, "s_inf" if kind == "setup" else "h_inf", value)
                continue
            value, term, notes = found[edge, kind, clock, slew]
            result.notes += notes
            result.tracks[kind] = asymptotes[edge, kind, clock, slew]
            if value is not None:
                result.terms[kind] = {"bisection": term}
                setattr(result, "s_inf" if kind == "setup" else "h_inf", value)
        if result.s_inf is None or result.h_inf is None:
            result.notes.append("no knee without both asymptotes")
            continue
        track = knee_track(context, result.bench, result.s_inf, result.h_inf, {}, clock,
                           guesses(edge, "knee", clock, lead, trail))
        result.tracks["knee"] = track
        knees.append(track)
    run_references(context, list(benches.values()), context.step, "full")
    advance(context, knees, context.step, tag, _progress(context, "direct knees"))
    for result in results.values():
        track = result.tracks.get("knee")
        if track is None:
            continue
        zero, term = track.ray.finish(result.notes)
        if zero is not None:
            result.zeros["knee"] = zero
            result.terms["knee"] = {"bisection": term}
            result.s_knee, result.h_knee = ray_point("knee", track.bench, zero, track.origin)

    # Time-step term of every ray searched here, or of the measured points' rays
    chosen = {id(result.tracks[kind]) for point, result in results.items() if measured is None or point in measured
              for kind in result.terms}
    tracks = [track for track in list(asymptotes.values()) + knees
              if id(track) in chosen and track.ray.zero()[0] is not None]
    shifts = rerun(context, tracks, context.step / 2)
    for result in results.values():
        for kind, terms in result.terms.items():
            own = id(result.tracks[kind]) in shifts
            terms["timestep"] = shifts[id(result.tracks[kind])] if own else stand_ins.get((kind, result.bench.edge), math.inf)
            terms["timestep_measured"] = own
        settle_bounds(result, context.bound_limit)
    return results


def pair_instances(context, pairs, step, tag):
    """Simulates (bench, s, h) triples together; {index: Verdict or error text}."""
    run_references(context, [bench for bench, _, _ in pairs], step, "full" if step == context.step else tag)
    specs = list(enumerate(pairs))
    groups = {}
    for spec in specs:
        groups.setdefault(spec[1][0].edge, []).append(spec)
    decks = []
    for edge, group in sorted(groups.items()):
        def build(spec, index):
            number, (bench, s, h) = spec
            return bench.instance(f"{context.cell}/pair/{tag}/{number}", index, s, h, bench.deadline(step))
        decks += pack(f"{context.cell} pairs {edge} {tag}", context.head(step), group, context.per_deck, step, build,
                      "constraint")
    outcomes = context.pool.run(decks)
    found = {}
    for number, (bench, s, h) in specs:
        outcome = outcomes[f"{context.cell}/pair/{tag}/{number}"]
        found[number] = outcome.error or bench.verdict(outcome.values, bench.deadline(step))
    return found
