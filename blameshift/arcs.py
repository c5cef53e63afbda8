"""Clock-to-Q tables of every output, pin capacitance and minimum clock pulse width.

Delay tables start from the kit's index points. Each pass simulates the midpoint of
every interval of each axis, and a midpoint that bilinear interpolation misses by more
than half the arc bound joins the index.
"""

import math
from dataclasses import dataclass, field

from . import BlameshiftError, progress
from .contour import (HALVINGS, MAY_MISS, MEASURES, NS, PS, Stimulus, Track, _advance_steps, advance, measure,
                      run_references, verdict)
from .decks import instance, pack, points
from .interp import bilinear

FF = 1e-15
PF = 1e-12
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


# Q settles within 1 ns plus 25 ns a pF of load before the next clock edge.
SETTLE_BASE = 1 * NS


class ArcError(BlameshiftError):
    pass


def delay_instance(context, key, index, clock_slew, load, output=None, inverted=False):
    """Two clock edges, the first capturing a 1 and the second a 0, with the load on output (the main
    output by default). An inverted output falls after the first edge and rises after the second."""
    vdd, ramp = context.vdd, clock_slew / 0.6
    settle = SETTLE_BASE + 25 * NS * (load / PF)
    data_ramp = 20 * PS / 0.6
    init_fall = 0.1 * NS + ramp + 0.5 * NS
    data_rise = init_fall + ramp + 0.3 * NS
    edge_one = data_rise + data_ramp + 1 * NS
    clock_fall = edge_one + ramp + settle
    data_fall = clock_fall + ramp + 0.3 * NS
    edge_two = data_fall + data_ramp + 1 * NS
    stop = edge_two + ramp + settle
    clock = points([(0, 0), (0.1 * NS, 0), (0.1 * NS + ramp, vdd), (init_fall, vdd), (init_fall + ramp, 0),
                    (edge_one, 0), (edge_one + ramp, vdd), (clock_fall, vdd), (clock_fall + ramp, 0),
                    (edge_two, 0), (edge_two + ramp, vdd)])
    data = points([(0, 0), (data_rise, 0), (data_rise + data_ramp, vdd), (data_fall, vdd), (data_fall + data_ramp, 0)])
    rise_edge, fall_edge = (edge_two, edge_one) if inverted else (edge_one, edge_two)
    made = instance("delay", key, index, names=("tr50", "tr20", "tr80", "tf50", "tf80", "tf20"), may_miss=(),
                    stop=stop, clock_slew_ps=f"{clock_slew / PS:g}", load_ff=f"{load / FF:g}", clock_points=clock,
                    data_points=data, cell_line=context.cell_line(index), load=load, half=vdd / 2, low=0.2 * vdd,
                    high=0.8 * vdd, rise_edge=rise_edge, fall_edge=fall_edge,
                    out=context.output_node(output or context.roles.output, index))
    made.edges = (rise_edge + ramp / 2, fall_edge + ramp / 2)
    return made


def _delay_key(context, tag, pair, output):
    # The main output keeps the key it had before a cell could have a second output.
    pin = "" if output == context.roles.output else f"/{output}"
    return f"{context.cell}/delay/{tag}/{pair[0] / PS:g}/{pair[1] / FF:g}{pin}"


def simulate_delays(context, pairs, tag):
    """{(clock slew, load): {output: {table: seconds}}} for each pair and each output of the cell, the
    load on that output alone."""
    pairs = sorted(set(pairs))
    specs = [(pair, output, inverted) for pair in pairs for output, inverted in context.roles.all_outputs()]
    edges = {}

    def build(spec, index):
        pair, output, inverted = spec
        made = delay_instance(context, _delay_key(context, tag, pair, output), index, *pair, output, inverted)
        edges[pair, output] = made.edges
        return made
    step = context.settings["delay"]["max_step_ps"] * PS
    decks = pack(f"{context.cell} clock-to-Q {tag}", context.head(), specs, context.per_deck, step, build, "clock-to-Q")
    outcomes = context.pool.run(decks)
    found = {}
    for pair, output, _ in specs:
        outcome = outcomes[_delay_key(context, tag, pair, output)]
        if outcome.error:
            raise ArcError(f"clock-to-{output} at clock slew {pair[0] / PS:g} ps, load {pair[1] / FF:g} fF failed: "
                           f"{outcome.error}")
        values, (rise_edge, fall_edge) = outcome.values, edges[pair, output]
        here = {"cell_rise": values["tr50"] - rise_edge, "cell_fall": values["tf50"] - fall_edge,
                "rise_transition": values["tr80"] - values["tr20"], "fall_transition": values["tf20"] - values["tf80"]}
        if min(here.values()) <= 0:
            raise ArcError(f"clock-to-{output} at {pair}: a delay or transition is not positive: {here}")
        found.setdefault(pair, {})[output] = here
    return found


@dataclass
class DelayTables:
    slews: list
    loads: list
    values: dict
    main: str = None
    misses: list = field(default_factory=list)
    passes: int = 0

    def table(self, name, output):
        return [[self.values[slew, load][output][name] for load in self.loads] for slew in self.slews]


def misses_at(tables, point, simulated, settings):
    """Tables of every output whose bilinear value at point misses the simulated one by more than half the
    arc bound; the outputs share one grid."""
    missed = []
    for output in sorted(simulated):
        for name in [name for name in TABLES if name in simulated[output]]:
            guess = bilinear(tables.slews, tables.loads, tables.table(name, output), *point)
            true = simulated[output][name]
            if abs(guess - true) > max(settings["refine_pct"] / 100 * abs(true), settings["refine_ps"] * PS):
                missed.append((name if output == tables.main else f"{output} {name}", guess, true))
    return missed


def characterize_delays(context, simulate=None, stage="clock-to-Q"):
    """Delay tables of every output over the [delay] grid, refined: simulate(context, pairs, tag) gives
    {(slew, load): {output: {table: seconds}}}, clock-to-Q by default."""
    simulate_delays_here = simulate or simulate_delays
    settings = context.settings["delay"]
    slews = [value * NS for value in settings["clock_slews_ns"]]
    loads = [value * PF for value in settings["loads_pf"]]
    values = simulate_delays_here(context, [(slew, load) for slew in slews for load in loads], "grid")
    tables = DelayTables(slews, loads, values, context.roles.output)
    for number in range(settings["refine_passes"]):
        tables.passes = number + 1
        tables.misses = []
        added = False
        for axis in (0, 1):
            index = tables.slews if axis == 0 else tables.loads
            other = tables.loads if axis == 0 else tables.slews
            middles = [(a + b) / 2 for a, b in zip(index, index[1:])]
            wanted = [(middle, value) if axis == 0 else (value, middle) for middle in middles for value in other]
            tables.values.update(simulate_delays_here(context, [pair for pair in wanted if pair not in tables.values],
                                                      f"pass{number + 1}"))
            grown = []
            for middle in middles:
                rows = [(middle, value) if axis == 0 else (value, middle) for value in other]
                missed = [(row, miss) for row in rows for miss in misses_at(tables, row, tables.values[row], settings)]
                if missed:
                    grown.append(middle)
                    tables.misses += missed
            if grown:
                added = True
                if axis == 0:
                    tables.slews = sorted(tables.slews + grown)
                else:
                    tables.loads = sorted(tables.loads + grown)
                fill = [(slew, load) for slew in tables.slews for load in tables.loads if (slew, load) not in tables.values]
                tables.values.update(simulate_delays_here(context, fill, f"pass{number + 1}fill"))
        progress.report(f"{context.cell} {stage} refinement", number + 1, len({row for row, _ in tables.misses}),
                        "points", context.pool.stats.transients)
        if not added:
            tables.misses = []
            break
    return tables


def capacitance_instance(context, key, index, pin, slew):
    """Charge into pin over a rising and a falling ramp, the clock and D held low. A pin that is otherwise
    tied (an asynchronous reset) gets a source of its own."""
    vdd, ramp = context.vdd, slew / 0.6
    rise_start, fall_start = 1 * NS, 3 * NS
    wave = points([(0, 0), (rise_start, 0), (rise_start + ramp, vdd), (fall_start, vdd), (fall_start + ramp, 0)])
    still = points([(0, 0), (5 * NS, 0)])
    clock_points, data_points = (wave, still) if pin == context.roles.clock else (still, wave)
    source, extra, nets = "clk" if pin == context.roles.clock else "d", "", None
    if pin in dict(context.roles.ties):
        source = pin.lower()
        clock_points = data_points = still
        extra = f"\nv{source}{index} {source}{index} 0 pwl({wave})"
        nets = {context.roles.clock: f"clk{index}", context.roles.data: f"d{index}",
                context.roles.output: f"q{index}", pin: f"{source}{index}"}
    return instance("capacitance", key, index, names=("qrise", "qfall"), may_miss=(), stop=5 * NS,
                    pin=pin, slew_ps=f"{slew / PS:g}", clock_points=clock_points, data_points=data_points,
                    cell_line=context.cell_line(index, nets), load=context.constraint_load, source=source, extra=extra,
                    rise_from=rise_start, rise_to=rise_start + ramp + 0.5 * NS,
                    fall_from=fall_start, fall_to=fall_start + ramp + 0.5 * NS)


def characterize_capacitance(context):
    """{pin: (rise, fall) in farads}, charge over swing, of the clock, D and every tied pin."""
    slew = context.settings["capacitance"]["slew_ns"] * NS
    pins = [context.roles.clock, context.roles.data] + [pin for pin, _ in context.roles.ties]
    decks = pack(f"{context.cell} pin capacitance", context.head(), pins, context.per_deck, context.step,
                 lambda pin, index: capacitance_instance(context, f"{context.cell}/capacitance/{pin}", index, pin, slew),
                 "capacitance")
    outcomes = context.pool.run(decks)
    found = {}
    for pin in pins:
        outcome = outcomes[f"{context.cell}/capacitance/{pin}"]
        if outcome.error:
            raise ArcError(f"capacitance of {pin} failed: {outcome.error}")
        found[pin] = (abs(outcome.values["qrise"]) / context.vdd, abs(outcome.values["qfall"]) / context.vdd)
    return found


@dataclass
class PulseBench(Stimulus):
    """A clock pulse of width w (between its 50% points) that must capture D: a 1 for edge rise, a 0 for fall."""

    deck_kind = "pulse"
    context: object
    level: str
    clock_slew: float
    references: dict = field(default_factory=dict)
    edge: str = "rise"

    @property
    def far(self):
        return 2 * NS + self.clock_ramp

    @property
    def name(self):
        return f"{self.level}/{self.edge}/c{self.clock_slew / PS:g}"

    @property
    def data_rise(self):
        return 0.1 * NS + 2 * self.clock_ramp + 1.5 * NS

    @property
    def clock_mid(self):
        if self.level == "high":
            return self.data_rise + 1.5 * NS + self.clock_ramp / 2
        return self.data_rise + 1 * NS + self.far + self.clock_ramp

    def reference_args(self):
        return (self.far,)

    def reference_end(self):
        return self.window_end(self.far)

    def window_end(self, width):
        tail = max(width, 0.0) if self.level == "high" else 0.0
        return self.clock_mid + tail + self.clock_ramp + 1.5 * NS

    def instance(self, key, index, width, deadline):
        vdd, ramp, tc = self.vdd, self.clock_ramp, self.clock_mid
        if self.level == "high":
            base = points([(0, 0), (0.1 * NS, 0), (0.1 * NS + ramp, vdd), (1.1 * NS + ramp, vdd), (1.1 * NS + 2 * ramp, 0)])
            lead_mid, trail_mid, sign = tc, tc + width, "+"
        else:
            base = points([(0, 0), (0.1 * NS, 0), (0.1 * NS + ramp, vdd)])
            lead_mid, trail_mid, sign = tc - width, tc, "-"
        old, new = (0.0, vdd) if self.edge == "rise" else (vdd, 0.0)
        data = points([(0, old), (self.data_rise, old), (self.data_rise + 20 * PS / 0.6, new)])
        window_end = self.window_end(width)
        return instance(
            "pulse", key, index, names=MEASURES, may_miss=MAY_MISS,
            stop=window_end + 10 * PS, level=self.level, width_ps=f"{width / PS:.4f}",
            clock_slew_ps=f"{self.clock_slew / PS:g}", base_points=base, vdd=vdd,
            lead_start=lead_mid - ramp / 2, lead_end=lead_mid + ramp / 2,
            trail_start=trail_mid - ramp / 2, trail_end=trail_mid + ramp / 2, pulse_sign=sign,
            data_points=data, cell_line=self.context.cell_line(index), load=self.context.pulse_load,
            half=vdd / 2, band=0.9 * vdd if self.edge == "rise" else 0.1 * vdd, sense=self.edge,
            worst="min" if self.edge == "rise" else "max", watch_from=tc - ramp / 2, deadline=min(deadline, window_end - 1 * PS), window_end=window_end)

    def verdict(self, values, deadline):
        return verdict(values, deadline, self.vdd, self.edge == "rise")


@dataclass
class PulseTrack(Track):
    """A ray whose point is one value, far - u: a pulse width, a recovery or a removal time."""

    def point(self, u):
        return (self.bench.far - u,)


def settle_values(context, tracks, name):
    """[(value, bound, note, step)] of PulseTrack rays, in order: each zero moved out by its bound (bisection
    term and the shift of the zero at half the ray's step), NaN where the ray found none, and a note where the
    bound is over the limit or the ray is in doubt. A ray over the limit is traced again at half its step and
    its term measured at a quarter, at most HALVINGS times, as a contour point is."""
    tracks = list(tracks)
    for track in tracks:
        track.step = track.step or context.step
    finest = context.step / 2 ** HALVINGS * (1 - 1e-9)
    shifts = measure(context, [track for track in tracks if track.ray.zero()[0] is not None])

    def bound(track):
        return track.ray.zero()[1] + shifts.get(id(track), math.inf)

    for _ in range(HALVINGS):
        over = [index for index, track in enumerate(tracks)
                if not bound(track) <= context.bound_limit and track.step / 2 >= finest]
        if not over:
            break
        for index in over:
            old = tracks[index]
            zero = old.ray.zero()[0]
            ray = context.ray(old.ray.kind, old.ray.length, old.ray.fail_known, zero, zero is not None)
            tracks[index] = PulseTrack(old.bench, old.kind, ray, old.origin, old.step / 2)
        again = [tracks[index] for index in over]
        _advance_steps(context, again, "again")
        shifts.update(measure(context, [track for track in again if track.ray.zero()[0] is not None]))

    found = []
    for track in tracks:
        notes = []
        zero, term = track.ray.finish(notes)
        total = term + shifts.get(id(track), math.inf)
        if not total <= context.bound_limit:
            notes.append(f"{name} bound {total / PS:.3g} ps is over {context.bound_limit / PS:g} ps")
        found.append((track.bench.far - zero + total if zero is not None else math.nan, total, "; ".join(notes), track.step))
    return found


def characterize_pulse(context):
    """{(level, clock slew): (width, bound, note, step)}, the wider of capturing a 1 and a 0.

    Each width is the zero of its ray moved out by its bound (bisection and time-step terms).
    """
    slews = [value * NS for value in context.settings["pulse"]["clock_slews_ns"]]
    context.pulse_load = context.settings["pulse"]["load_ff"] * FF
    benches = [PulseBench(context, level, slew, edge=edge) for level in ("high", "low") for slew in slews
               for edge in ("rise", "fall")]
    run_references(context, benches, context.step, "pulse")

    # The first clock slew's widths are the guesses for the other slews'.
    def report(round_number, open_count):
        progress.report(f"{context.cell} pulse width", round_number, open_count, "pulses", context.pool.stats.transients)

    tracks, first = [], {}
    for wave in ([bench for bench in benches if bench.clock_slew == slews[0]],
                 [bench for bench in benches if bench.clock_slew != slews[0]]):
        wave_tracks = []
        for bench in wave:
            width = first.get((bench.level, bench.edge))
            guess = None if width is None else bench.far - width
            wave_tracks.append(PulseTrack(bench, f"pulse_{bench.level}", context.ray("pulse", bench.far, True, guess)))
        advance(context, wave_tracks, context.step, "full", report)
        for track in wave_tracks:
            zero = track.ray.zero()[0]
            if zero is not None and track.bench.clock_slew == slews[0]:
                first[track.bench.level, track.bench.edge] = track.bench.far - zero
        tracks += wave_tracks

    widths = {}
    for track, found in zip(tracks, settle_values(context, tracks, "pulse")):
        widths.setdefault((track.bench.level, track.bench.clock_slew), []).append(found)

    return {key: wider(choices) for key, choices in widths.items()}


def wider(choices):
    """The widest (width, bound, note, step) of capturing a 1 and a 0; an unmet one wins, so the point stays unmet."""
    unmet = [choice for choice in choices if choice[2]]
    return unmet[0] if unmet else max(choices, key=lambda choice: choice[0])
