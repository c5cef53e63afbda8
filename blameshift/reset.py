"""Pass rules of an active-low asynchronous reset against the clock: recovery and removal.

Recovery: the reset is released (rises) some time before the rising clock edge, with D high and Q
reset. The release passes when the clock edge still captures D by the rule of the setup-hold contour:
Q crosses half supply once and enters the band within 10% of its high rail no later than the
reference's band entry plus the push-out share of its clock-to-Q, the reference being the same edge
with the release far before it.

Removal: the reset is asserted before the rising clock edge and released some time after it, with D
high. The release passes when the clock edge leaves the flop reset: Q stays within 10% of its low rail
and Q_N within 10% of its high rail from the clock edge to the end of the window, so a glitch on
either output fails.

Each value is the release time at which its rule switches, found by a bisection on the release time.
"""

from dataclasses import dataclass, field

from . import progress
from .arcs import ArcError, PulseTrack, settle_values
from .contour import NS, PS, Stimulus, advance, run_references
from .contour import verdict as capture_verdict
from .decks import instance, points

KINDS = ("recovery", "removal")


@dataclass
class ResetVerdict:
    passed: bool
    excess: float = None
    note: str = ""
    glitch: bool = False
    crossing: float = None
    settle: float = None
    intrusion: float = None


def recovery(values, deadline, vdd):
    """The clock edge after a release must capture a 1 by the deadline (contour.verdict's rule)."""
    found = capture_verdict(values, deadline, vdd, rising=True)
    note = "" if found.passed else ("Q never captured the 1" if found.excess is None else
                                   "Q glitched" if found.glitch else f"Q settled {found.excess * 1e12:+.3f} ps past the deadline")
    return ResetVerdict(found.passed, found.excess, note, found.glitch, found.crossing, found.settle)


def removal(values, vdd):
    """Q must stay low and Q_N high through the window: values["q_high"] is Q's highest voltage there and
    values["qn_low"] Q_N's lowest. The intrusion is the larger of the two into its band, in volts. It is not
    a time, so the verdict carries no excess and the ray bisects without interpolating."""
    for name in ("q_high", "qn_low"):
        if values.get(name) is None:
            raise ValueError(f"the removal deck gave no {name}")
    q_high, qn_low = values["q_high"], values["qn_low"]
    intrusion = max(q_high - 0.1 * vdd, 0.9 * vdd - qn_low)
    notes = []
    if q_high > 0.1 * vdd:
        notes.append(f"Q rose to {q_high / vdd:.0%} of the supply")
    if qn_low < 0.9 * vdd:
        notes.append(f"Q_N fell to {qn_low / vdd:.0%} of the supply")
    return ResetVerdict(intrusion <= 0, None, "; ".join(notes), intrusion=intrusion)


@dataclass
class ResetBench(Stimulus):
    """D held high, the reset asserted from the start and released (RESET_B rising) value before the
    clock edge (recovery) or value after it (removal)."""

    deck_kind = "reset"
    context: object
    kind: str
    clock_slew: float
    reset_slew: float
    references: dict = field(default_factory=dict)
    edge: str = "rise"

    @property
    def needs_reference(self):
        return self.kind == "recovery"

    @property
    def reset_pin(self):
        return self.context.roles.ties[0][0]

    @property
    def reset_ramp(self):
        return self.reset_slew / 0.6

    @property
    def far(self):
        return max(2 * NS, self.reset_ramp + self.clock_ramp / 2 + 1 * NS)

    @property
    def clock_mid(self):
        return 0.5 * NS + self.far + self.reset_ramp / 2 + self.clock_ramp / 2

    @property
    def name(self):
        return f"{self.kind}/c{self.clock_slew / PS:g}/r{self.reset_slew / PS:g}"

    def release(self, value):
        return self.clock_mid - value if self.kind == "recovery" else self.clock_mid + value

    def reference_args(self):
        return (self.far,)

    def reference_end(self):
        return self.window_end(self.far)

    def window_end(self, value):
        return max(self.clock_mid + self.clock_ramp / 2, self.release(value) + self.reset_ramp / 2) + 1.5 * NS

    def deadline(self, step):
        # Removal has no capture to time, so no reference.
        return super().deadline(step) if self.kind == "recovery" else self.window_end(self.far)

    def instance(self, key, index, value, deadline):
        vdd, ramp, tc = self.vdd, self.clock_ramp, self.clock_mid
        clock = points([(0, 0), (tc - ramp / 2, 0), (tc + ramp / 2, vdd)])
        data = points([(0, vdd), (1 * NS, vdd)])
        release = self.release(value)
        reset = points([(0, 0), (release - self.reset_ramp / 2, 0), (release + self.reset_ramp / 2, vdd)])
        window_end = self.window_end(value)
        context = self.context
        nets = {context.roles.clock: f"clk{index}", context.roles.data: f"d{index}",
                context.roles.output: f"q{index}", self.reset_pin: f"rb{index}"}
        return instance(
            "reset", key, index, names=("tfirst", "tlast", "tsettle", "vdead", "vworst", "vend", "q_high", "qn_low"),
            may_miss=("tfirst", "tlast", "tsettle"), stop=window_end + 10 * PS, kind=self.kind,
            release_ps=f"{value / PS:.4f}", clock_slew_ps=f"{self.clock_slew / PS:g}",
            reset_slew_ps=f"{self.reset_slew / PS:g}", clock_points=clock, data_points=data, reset_points=reset,
            cell_line=context.cell_line(index, nets), load=context.constraint_load, half=vdd / 2, band=0.9 * vdd,
            watch_from=tc - ramp / 2, deadline=min(deadline, window_end - 1 * PS), window_end=window_end)

    def verdict(self, values, deadline):
        if self.kind == "recovery":
            return recovery(values, deadline, self.vdd)
        return removal(values, self.vdd)


def characterize(context, pairs=None):
    """{(kind, clock slew, reset slew): (value, bound, note, step)} of recovery and removal over their grid
    ([reset] clock_slews_ns and reset_slews_ns, else the constraint grid) or at the given (clock
    slew, reset slew) pairs, each the zero of its ray moved out by its bound (bisection and time-step terms)."""
    if pairs is None:
        pairs = [(clock, reset) for clock in context.reset_clock_slews for reset in context.reset_slews]
    clocks = sorted({clock for clock, _ in pairs})
    benches = [ResetBench(context, kind, clock, reset) for kind in KINDS for clock, reset in pairs]
    run_references(context, [bench for bench in benches if bench.kind == "recovery"], context.step, "reset")

    def report(round_number, open_count):
        progress.report(f"{context.cell} recovery and removal", round_number, open_count, "rays",
                        context.pool.stats.transients)

    # The first clock slew's values are the guesses at the other clock slews, with the same RESET_B slew.
    tracks, first = [], {}
    for wave in ([bench for bench in benches if bench.clock_slew == clocks[0]],
                 [bench for bench in benches if bench.clock_slew != clocks[0]]):
        made = []
        for bench in wave:
            value = first.get((bench.kind, bench.reset_slew))
            guess = None if value is None else bench.far - value
            made.append(PulseTrack(bench, bench.kind, context.ray(bench.kind, 2 * bench.far, True, guess, value is not None)))
        advance(context, made, context.step, "reset", report)
        for track in made:
            zero = track.ray.zero()[0]
            if zero is not None and track.bench.clock_slew == clocks[0]:
                first[track.bench.kind, track.bench.reset_slew] = track.bench.far - zero
        tracks += made
    return {(track.bench.kind, track.bench.clock_slew, track.bench.reset_slew): found
            for track, found in zip(tracks, settle_values(context, tracks, "recovery or removal"))}


# Clear and preset: RESET_B falling with Q at 1, Q falling (clear) and Q_N rising (preset)

# Output role -> (Liberty timing_type, its two tables, the output's sense)
ARCS = {False: ("clear", ("cell_fall", "fall_transition"), "fall"), True: ("preset", ("cell_rise", "rise_transition"), "rise")}


# The side states of a reset arc, (CLK, D) while RESET_B falls; each arc is written at its slowest.
SIDES = ((1, 1), (1, 0), (0, 1), (0, 0))


def clear_instance(context, key, index, reset_slew, load, output, inverted, side=(1, 1)):
    """The clock captures a 1, CLK and D then settle at the side state's levels, then RESET_B falls; the load
    on output, whose 50% and 20-80% times are read."""
    vdd, clock_ramp, reset_ramp = context.vdd, 20 * PS / 0.6, reset_slew / 0.6
    settle = 1 * NS + 25 * NS * (load / 1e-12)
    clock_edge = 0.5 * NS
    side_at = clock_edge + clock_ramp + 0.5 * NS
    fall = side_at + clock_ramp + settle
    clock = points([(0, 0), (clock_edge, 0), (clock_edge + clock_ramp, vdd), (side_at, vdd),
                    (side_at + clock_ramp, side[0] * vdd)])
    data = points([(0, vdd), (side_at, vdd), (side_at + clock_ramp, side[1] * vdd)])
    reset = points([(0, vdd), (fall, vdd), (fall + reset_ramp, 0)])
    pin = output or context.roles.output
    nets = {context.roles.clock: f"clk{index}", context.roles.data: f"d{index}", context.roles.output: f"q{index}",
            context.roles.ties[0][0]: f"rb{index}"}
    sense = ARCS[inverted][2]
    made = instance("clear", key, index, names=("t50", "t20", "t80"), may_miss=(), stop=fall + reset_ramp + settle,
                    reset_slew_ps=f"{reset_slew / PS:g}", load_ff=f"{load / 1e-15:g}", pin=pin, clock_points=clock,
                    data_points=data, reset_points=reset, cell_line=context.cell_line(index, nets), load=load,
                    out=context.output_node(pin, index), half=vdd / 2, low=0.2 * vdd, high=0.8 * vdd, sense=sense,
                    edge=fall)
    made.edge = fall + reset_ramp / 2
    return made


def simulate_clear(context, pairs, tag):
    """{(reset slew, load): {output: {table: seconds}}}: Q's clear and Q_N's preset, each output loaded alone,
    each at the side state (CLK and D) that gives the longest delay, with that state's transition."""
    pairs = sorted(set(pairs))
    specs = [(pair, output, inverted, side) for pair in pairs for output, inverted in context.roles.all_outputs()
             for side in SIDES]
    edges = {}

    def key(pair, output, side):
        return f"{context.cell}/clear/{tag}/{pair[0] / PS:g}/{pair[1] / 1e-15:g}/{output}/clk{side[0]}d{side[1]}"

    def build(spec, index):
        pair, output, inverted, side = spec
        made = clear_instance(context, key(pair, output, side), index, *pair, output, inverted, side)
        edges[pair, output, side] = made.edge
        return made
    step = context.settings["delay"]["max_step_ps"] * PS
    from .decks import pack
    decks = pack(f"{context.cell} clear and preset {tag}", context.head(), specs, context.per_deck, step, build, "clear")
    outcomes = context.pool.run(decks)
    found = {}
    for pair, output, inverted, side in specs:
        outcome = outcomes[key(pair, output, side)]
        if outcome.error:
            raise ArcError(f"{context.roles.ties[0][0]} to {output} at {pair[0] / PS:g} ps, {pair[1] / 1e-15:g} fF, "
                           f"CLK={side[0]} D={side[1]} failed: {outcome.error}")
        values = outcome.values
        delay, transition = ARCS[inverted][1]
        here = {delay: values["t50"] - edges[pair, output, side],
                transition: abs(values["t80"] - values["t20"])}
        if min(here.values()) <= 0:
            raise ArcError(f"{context.roles.ties[0][0]} to {output} at {pair}, CLK={side[0]} D={side[1]}: a delay or "
                           f"transition is not positive: {here}")
        slowest = found.setdefault(pair, {}).get(output)
        if slowest is None or here[delay] > slowest[delay]:
            found[pair][output] = here
    return found


# Minimum low pulse width of RESET_B

@dataclass
class ResetPulseBench(Stimulus):
    """Q at 1, then a RESET_B low pulse of width w (between its 50% points) that must leave Q reset."""

    deck_kind = "reset pulse"
    context: object
    reset_slew: float
    references: dict = field(default_factory=dict)
    edge: str = "fall"
    clock_slew: float = 20 * PS

    @property
    def reset_ramp(self):
        return self.reset_slew / 0.6

    @property
    def far(self):
        return 2 * NS + self.reset_ramp

    @property
    def clock_mid(self):
        # The pulse's falling edge, from which Q's fall is timed
        return 2 * NS + self.reset_ramp / 2

    @property
    def name(self):
        return f"reset_pulse/r{self.reset_slew / PS:g}"

    def reference_args(self):
        return (self.far,)

    def reference_end(self):
        return self.window_end(self.far)

    def window_end(self, width):
        return self.clock_mid + max(width, 0.0) + self.reset_ramp + 1.5 * NS

    def instance(self, key, index, width, deadline):
        context, vdd, ramp = self.context, self.vdd, self.reset_ramp
        fall, rise = self.clock_mid, self.clock_mid + width
        clock_ramp = self.clock_ramp
        clock = points([(0, 0), (0.5 * NS, 0), (0.5 * NS + clock_ramp, vdd)])
        data = points([(0, vdd), (1 * NS, vdd)])
        if rise - ramp / 2 <= fall + ramp / 2:
            # A pulse narrower than its ramps: the two ramps meet below the rail.
            low = max(0.0, vdd * (1 - (width + ramp) / (2 * ramp)))
            reset = points([(0, vdd), (fall - ramp / 2, vdd), ((fall + rise) / 2, low), (rise + ramp / 2, vdd)])
        else:
            reset = points([(0, vdd), (fall - ramp / 2, vdd), (fall + ramp / 2, 0), (rise - ramp / 2, 0),
                            (rise + ramp / 2, vdd)])
        window_end = self.window_end(width)
        nets = {context.roles.clock: f"clk{index}", context.roles.data: f"d{index}", context.roles.output: f"q{index}",
                context.roles.ties[0][0]: f"rb{index}"}
        return instance("reset_pulse", key, index, names=("tfirst", "tlast", "tsettle", "vdead", "vworst", "vend"),
                        may_miss=("tfirst", "tlast", "tsettle"), stop=window_end + 10 * PS, width_ps=f"{width / PS:.4f}",
                        reset_slew_ps=f"{self.reset_slew / PS:g}", clock_points=clock, data_points=data,
                        reset_points=reset, cell_line=context.cell_line(index, nets), load=context.constraint_load,
                        half=vdd / 2, band=0.1 * vdd, watch_from=fall - ramp / 2,
                        deadline=min(deadline, window_end - 1 * PS), window_end=window_end)

    def verdict(self, values, deadline):
        return capture_verdict(values, deadline, self.vdd, rising=False)


def characterize_pulse(context, slews):
    """{reset slew: (width, bound, note, step)}: the narrowest RESET_B low pulse that resets Q, moved out by its bound."""
    benches = [ResetPulseBench(context, slew) for slew in slews]
    run_references(context, benches, context.step, "reset pulse")

    def report(round_number, open_count):
        progress.report(f"{context.cell} reset pulse width", round_number, open_count, "pulses",
                        context.pool.stats.transients)

    tracks = [PulseTrack(bench, "reset_pulse", context.ray("pulse", bench.far, True, None)) for bench in benches]
    advance(context, tracks, context.step, "full", report)
    return {track.bench.reset_slew: found for track, found in zip(tracks, settle_values(context, tracks, "reset pulse"))}


def tight(context, lib_path, rows):
    """Each recovery and removal entry must equal its run's value plus its interpolation guard where the
    configuration names a guard file, must pass when simulated at its written value, and that value pulled 2 ps
    in past its bound must fail. Returns (entries, problems)."""
    from . import guard
    from .liberty import RESET_TABLES, read_pin_tables
    reset = context.roles.ties[0][0]
    tables = read_pin_tables(lib_path, context.cell, reset)
    guard_path = context.settings.get("reset", {}).get("guard")
    guards = (guard.read(guard_path, [value / NS for value in context.reset_clock_slews],
                         [value / NS for value in context.reset_slews], guard.RESET_ENTRIES, guard.RESET_EDGES)
              if guard_path else None)
    problems, probes, keys, held = [], [], [], []
    measured = [row for row in rows if row["cell"] == context.cell and row["table"] in RESET_TABLES]
    if not measured:
        return 0, [f"arcs.csv has no recovery or removal rows of {context.cell}"]
    benches = {}
    points = len(context.reset_clock_slews) * len(context.reset_slews)
    for row in measured:
        kind = row["table"].split("_")[0]
        clock, slew = float(row["index_1"]) * NS, float(row["index_2"]) * NS
        value, bound = float(row["value"]) * NS, float(row["bound"]) * NS
        entry = tables.get((context.roles.clock, row["table"], "rise_constraint"))
        if entry is None:
            # The writer leaves a table out where a point of it is unmet, and the run has no row for that point.
            if sum(other["table"] == row["table"] for other in measured) < points:
                continue
            problems.append(f"{row['table']} of {reset} is not in the Liberty file")
            continue
        index_1, index_2, values = entry
        first = [number for number, value_1 in enumerate(index_1) if abs(value_1 - clock / NS) < 1e-9]
        second = [number for number, value_2 in enumerate(index_2) if abs(value_2 - slew / NS) < 1e-9]
        if not first or not second:
            problems.append(f"{row['table']} at {row['index_1']}/{row['index_2']} ns is not on the table's index")
            continue
        written = values[first[0]][second[0]] * NS
        added = 0.0
        if guards:
            added = guards["reset", kind][first[0]][second[0]] * PS
        if abs(written - value - added) > 1e-5 * max(abs(value), 1 * NS):
            problems.append(f"{row['table']} at clock {clock / NS:g} ns, {reset} {slew / NS:g} ns is {written / PS:.2f} ps, "
                            f"but the run found {value / PS:.2f} ps" + (f" and its guard is {added / PS:.2f} ps" if guards else ""))
        bench = benches.setdefault((kind, clock, slew), ResetBench(context, kind, clock, slew))
        probes.append((bench, value - bound - 2 * PS))
        held.append((bench, written))
        keys.append(f"{row['table']} at clock {clock / NS:g} ns, {reset} {slew / NS:g} ns")
    run_references(context, [bench for bench in benches.values() if bench.needs_reference], context.step, "reset")
    verdicts = single(context, probes + held, "tight reset")
    for key, verdict in zip(keys, verdicts[:len(probes)]):
        if isinstance(verdict, str):
            problems.append(f"{key}: pulled 2 ps in past its bound, did not run: {verdict}")
        elif verdict.passed:
            problems.append(f"{key}: pulled 2 ps in past its bound, it still passes, so the entry is longer than it needs")
    for key, verdict in zip(keys, verdicts[len(probes):]):
        if isinstance(verdict, str):
            problems.append(f"{key}: at its written value, did not run: {verdict}")
        elif not verdict.passed:
            problems.append(f"{key}: at its written value it fails ({verdict.note or 'no note'})")
    return len(keys), problems


def single(context, probes, tag):
    """Verdicts of single reset probes [(bench, value)], in order."""
    from .decks import pack
    decks = pack(f"{context.cell} {tag}", context.head(context.step), list(enumerate(probes)), context.per_deck,
                 context.step, lambda spec, index: spec[1][0].instance(f"{context.cell}/{tag}/{spec[0]}", index, spec[1][1],
                                                                       spec[1][0].deadline(context.step)), "reset")
    outcomes = context.pool.run(decks)
    found = []
    for number, (bench, _) in enumerate(probes):
        outcome = outcomes[f"{context.cell}/{tag}/{number}"]
        found.append(outcome.error or bench.verdict(outcome.values, bench.deadline(context.step)))
    return found
