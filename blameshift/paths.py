"""Timed paths: a design of flops alone, mapped by Yosys onto a written Liberty, timed by OpenSTA and simulated whole.

Yosys maps the design in tests/cases/designs/ with dfflibmap onto the library's flop. We write
the design's SPEF and SDC from its case file, and OpenSTA reports every launch and capture pair
for both Q edges, max and min, then writes the SDF and reads it back. The same nets with the same
RC go into one transient of the extracted cells, and each path's arrival from the launching CLK
pin's 50% point to the capturing D pin's 50% point is compared with OpenSTA's.
"""

import math
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import BlameshiftError, spef
from .folders import read_csv, write_csv

NS = 1e-9
PS = 1e-12
STA_SCRIPTS = Path(__file__).resolve().parent.parent / "sta"
TOOL_SECONDS = 600

# Read back from the SDF, an arrival may move by half a unit of the SDF's last digit (4 digits of 1 ns)
# on each of its two arcs, and by as much again from the report's own rounding of its two times.
SDF_LIMIT = 0.2 * PS
CONSTANT = re.compile(r"^1'b[01]$")


class PathError(BlameshiftError):
    pass


# Design case

@dataclass
class Case:
    path: Path
    design: Path
    top: str
    clock_port: str
    data_port: str
    flops: int
    period: float
    clock_transition: float
    input_delay: float
    input_transition: float
    wire_ff: float
    res_ohm: float
    pattern: list
    limit_pct: float


def _section(data, name, keys, where):
    section = data.get(name)
    if not isinstance(section, dict):
        raise PathError(f"{where}: no [{name}] table")
    missing = [key for key in keys if key not in section]
    if missing:
        raise PathError(f"{where}: [{name}] lacks {', '.join(missing)}")
    values = {}
    for key in keys:
        value = section[key]
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value < 0:
            raise PathError(f"{where}: [{name}] {key} must be a number at least 0, not {value!r}")
        values[key] = float(value)
    return values


def load_case(path):
    path = Path(path)
    if not path.is_file():
        raise PathError(f"design case {path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise PathError(f"{path}: {error}") from None
    for key in ("design", "top", "clock_port", "data_port", "flops", "limit_pct"):
        if key not in data:
            raise PathError(f"{path}: no {key}")
    design = path.parent / data["design"]
    if not design.is_file():
        raise PathError(f"{path}: design {design} is missing")
    sdc = _section(data, "sdc", ("period_ns", "clock_transition_ns", "input_delay_ns", "input_transition_ns"), path)
    rc = _section(data, "parasitics", ("wire_ff_per_pin", "res_ohm_per_sink"), path)
    pattern = data.get("pattern", {}).get("data")
    if not isinstance(pattern, list) or not pattern or any(bit not in (0, 1) or isinstance(bit, bool) for bit in pattern):
        raise PathError(f"{path}: [pattern] data must be a list of 0 and 1")
    if sdc["period_ns"] <= 0 or not 0 < sdc["input_delay_ns"] < sdc["period_ns"]:
        raise PathError(f"{path}: the input delay must lie inside a positive clock period")
    if rc["res_ohm_per_sink"] <= 0:
        raise PathError(f"{path}: every sink needs a series resistance")
    return Case(path, design, data["top"], data["clock_port"], data["data_port"], int(data["flops"]),
                sdc["period_ns"] * NS, sdc["clock_transition_ns"] * NS, sdc["input_delay_ns"] * NS,
                sdc["input_transition_ns"] * NS, rc["wire_ff_per_pin"], rc["res_ohm_per_sink"], pattern,
                float(data["limit_pct"]))


# Liberty flop

@dataclass
class Flop:
    cell: str
    clock: str
    data: str
    output: str
    inputs: tuple
    ties: dict = field(default_factory=dict)   # pin: 0 or 1, for a scan or set-reset flop used as a plain one

    @property
    def plain(self):
        return not self.ties and set(self.inputs) == {self.clock, self.data}


def _groups(text, kind):
    """(name, body) of each `kind (name) { ... }` group at any depth, by brace matching."""
    found = []
    for match in re.finditer(rf"\b{kind}\s*\(([^)]*)\)\s*\{{", text):
        depth, index = 1, match.end()
        while depth and index < len(text):
            depth += {"{": 1, "}": -1}.get(text[index], 0)
            index += 1
        if depth:
            raise PathError(f"Liberty group {kind} ({match[1]}) is not closed")
        found.append((match[1].replace('"', "").strip(), text[match.end():index - 1]))
    return found


def _attribute(body, name):
    match = re.search(rf"\b{name}\s*:\s*\"?([^\";]*)\"?\s*;", body)
    return match[1].strip() if match else None


def _evaluate(expression, values):
    """A Liberty function of pins (!, &, |, ', parentheses, juxtaposition as and) for 0/1 values."""
    text = re.sub(r"([A-Za-z_]\w*)\s*'", r"!\1", expression)
    tokens = re.findall(r"[A-Za-z_]\w*|[!&|*+()]|\S", text)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def primary():
        token = take() if peek() is not None else None
        if token == "!":
            return 1 - primary()
        if token == "(":
            value = either()
            if take() != ")":
                raise PathError(f"unbalanced function {expression!r}")
            return value
        if token in values:
            return values[token]
        if token in ("0", "1"):
            return int(token)
        raise PathError(f"function {expression!r} has an unknown term {token!r}")

    def both():
        value = primary()
        while peek() is not None and (peek() in ("&", "*", "!", "(") or re.match(r"[A-Za-z_]", peek())):
            if peek() in ("&", "*"):
                take()
            value &= primary()
        return value

    def either():
        value = both()
        while peek() in ("|", "+"):
            take()
            value |= both()
        return value

    result = either()
    if position != len(tokens):
        raise PathError(f"function {expression!r} could not be read past {tokens[position]!r}")
    return result


def read_flop(text, where="Liberty"):
    """The one flop of a written Liberty, with the ties that make it a plain rising-edge D flop."""
    cells = _groups(text, "cell")
    if len(cells) != 1:
        raise PathError(f"{where} holds {len(cells)} cells; a written library holds one flop")
    cell, body = cells[0]
    ffs = _groups(body, "ff")
    if len(ffs) != 1:
        raise PathError(f"{where}: cell {cell} has no single ff group")
    ff = ffs[0][1]
    clock, next_state = _attribute(ff, "clocked_on"), _attribute(ff, "next_state")
    if not clock or not next_state or not re.fullmatch(r"[A-Za-z_]\w*", clock):
        raise PathError(f"{where}: cell {cell} is not clocked on the rising edge of one pin")
    pins = {name: _attribute(pin_body, "direction") for name, pin_body in _groups(body, "pin")}
    inputs = tuple(name for name, direction in pins.items() if direction == "input")
    outputs = [name for name, pin_body in _groups(body, "pin")
               if pins[name] == "output" and (_attribute(pin_body, "function") or "").replace(" ", "") == ff_state(ffs)]
    if len(outputs) != 1:
        raise PathError(f"{where}: cell {cell} has no single output whose function is the flop's state")
    if "D" not in inputs or clock not in inputs:
        raise PathError(f"{where}: cell {cell} has no input D beside its clock {clock}")

    # Ties: the first values of the other inputs for which next_state is D and clear and preset stay off
    others = [pin for pin in inputs if pin not in (clock, "D")]
    controls = [_attribute(ff, name) for name in ("clear", "preset")]
    for number in range(2 ** len(others)):
        ties = {pin: (number >> bit) & 1 for bit, pin in enumerate(others)}
        plain = all(_evaluate(next_state, dict(ties, D=d)) == d for d in (0, 1))
        quiet = all(not control or _evaluate(control, dict(ties, D=0)) == 0 for control in controls)
        if plain and quiet:
            return Flop(cell, clock, "D", outputs[0], inputs, ties)
    raise PathError(f"{where}: no tie of {', '.join(others)} makes {cell} a plain D flop")


def ff_state(ffs):
    match = re.match(r"\s*([^,\s]+)", ffs[0][0])
    return match[1] if match else ""


# Mapped netlist

@dataclass
class Instance:
    name: str
    cell: str
    pins: dict


@dataclass
class Netlist:
    module: str
    inputs: list
    instances: list

    def nets(self):
        found = {}
        for instance in self.instances:
            for pin, net in instance.pins.items():
                if CONSTANT.match(net):
                    continue
                found.setdefault(net, []).append((instance, pin))
        return found


_DECLARATION = re.compile(r"^(input|output|wire)\s+(?:\[[^\]]*\]\s*)?([\w\\$.\[\]]+)\s*;$")
_INSTANCE = re.compile(r"^([\w\\$]+)\s+([\w\\$]+)\s*\((.*)\)\s*;$", re.S)
_CONNECTION = re.compile(r"^\.(\w+)\(\s*([^()\s]+)\s*\)$")


def read_netlist(text, where="netlist"):
    """A flat structural module as Yosys writes it: ports, wires and instances with named pins."""
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    header = re.search(r"\bmodule\s+([\w\\$]+)\s*\(([^)]*)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not header:
        raise PathError(f"{where}: no module")
    module, body = header[1], header[3]
    inputs, instances = [], []
    for statement in (part.strip() for part in body.split(";")):
        if not statement:
            continue
        declared = _DECLARATION.match(statement + ";")
        if declared:
            if declared[1] == "input":
                inputs.append(declared[2])
            continue
        made = _INSTANCE.match(statement + ";")
        if not made or made[1] in ("assign", "input", "output", "wire"):
            raise PathError(f"{where}: cannot read the statement {statement[:80]!r}")
        pins = {}
        for part in (piece.strip() for piece in made[3].split(",")):
            connection = _CONNECTION.match(part)
            if not connection:
                raise PathError(f"{where}: instance {made[2]} has the connection {part!r}")
            pins[connection[1]] = connection[2]
        instances.append(Instance(made[2], made[1], pins))
    if not instances:
        raise PathError(f"{where}: module {module} has no instances")
    return Netlist(module, inputs, instances)


def counted(netlist, flop, expected):
    """Fails unless the netlist holds exactly the expected number of the flop and no other cell."""
    others = sorted({instance.cell for instance in netlist.instances if instance.cell != flop.cell})
    if others:
        raise PathError(f"the mapped netlist holds cells other than {flop.cell}: {', '.join(others)}")
    if len(netlist.instances) != expected:
        raise PathError(f"the mapped netlist holds {len(netlist.instances)} {flop.cell}, the design {expected}")


def map_design(case, liberty, out, log):
    """Yosys dfflibmap of the design onto the library's flop; the mapped netlist's text."""
    environment = dict(os.environ, DESIGN=str(case.design), TOP=case.top, LIBERTY=str(liberty), OUT=str(out), MAP="liberty")
    _tool(["yosys", "-c", str(STA_SCRIPTS / "map.tcl")], environment, log, "Yosys")
    if not Path(out).is_file():
        raise PathError(f"Yosys wrote no netlist {out}")
    return Path(out).read_text()


def _tool(command, environment, log, name):
    try:
        done = subprocess.run(command, capture_output=True, text=True, env=environment, timeout=TOOL_SECONDS)
    except FileNotFoundError:
        raise PathError(f"{command[0]} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise PathError(f"{name} ran past {TOOL_SECONDS} s") from None
    output = done.stdout + done.stderr
    Path(log).write_text(output)
    if done.returncode:
        raise PathError(f"{name} exited with {done.returncode}; see {log}")
    noisy = [line for line in output.splitlines() if re.search(r"\b(warning|error)\b", line, re.I)]
    if noisy:
        raise PathError(f"{name} printed {len(noisy)} warning or error line(s), the first {noisy[0].strip()!r}; see {log}")
    return output


# Nets, SPEF and SDC

@dataclass(frozen=True)
class TimedPath:
    launch: str          # instance
    capture: str         # instance
    kind: str            # data: launch CLK to capture D; clock: launch CLK to capture CLK

    @property
    def name(self):
        return f"{self.launch}->{self.capture}" + (" (clock)" if self.kind == "clock" else "")


def nets(case, netlist, flop):
    """The design's nets as stars: each pin with the case's wire capacitance, each sink behind its resistance."""
    found = []
    for net, pins in sorted(netlist.nets().items()):
        drivers = [(f"{instance.name}:{pin}", "O") for instance, pin in pins if pin == flop.output]
        if net in netlist.inputs:
            drivers.append((net, "I"))
        if len(drivers) != 1:
            raise PathError(f"net {net} has {len(drivers)} drivers")
        sinks = [(f"{instance.name}:{pin}", "I") for instance, pin in pins if pin != flop.output]
        found.append(spef.star(net, drivers[0], sinks, case.wire_ff, case.res_ohm))
    return found


def timed_paths(netlist, flop):
    """Every launch and capture pair: a Q net's D sinks, and its clock sinks as clock paths."""
    by_net = netlist.nets()
    found = []
    for instance in netlist.instances:
        for sink, pin in by_net.get(instance.pins.get(flop.output), []):
            if pin == flop.data:
                found.append(TimedPath(instance.name, sink.name, "data"))
            elif pin == flop.clock:
                found.append(TimedPath(instance.name, sink.name, "clock"))
    return sorted(found, key=lambda path: (path.kind, path.launch, path.capture))


def sdc_text(case, netlist, flop):
    lines = [f"# Written by blameshift check paths from {case.path.name}",
             f"create_clock -name clk -period {case.period / NS:g} [get_ports {case.clock_port}]"]
    generated = [path for path in timed_paths(netlist, flop) if path.kind == "clock"]
    for number, launch in enumerate(sorted({path.launch for path in generated}), 1):
        lines.append(f"create_generated_clock -name gclk{number} -source [get_ports {case.clock_port}] -divide_by 1 "
                     f"[get_pins {launch}/{flop.output}]")
    lines += ["set_propagated_clock [all_clocks]",
              f"set_input_transition {case.clock_transition / NS:g} [get_ports {case.clock_port}]",
              f"set_input_transition {case.input_transition / NS:g} [get_ports {case.data_port}]",
              f"set_input_delay {case.input_delay / NS:g} -clock clk [get_ports {case.data_port}]"]
    return "\n".join(lines) + "\n"


# OpenSTA report

@dataclass
class Point:
    pin: str
    edge: str
    time: float
    delay: float
    slew: float = None
    cap: float = None


@dataclass
class Report:
    launch: str
    through: str
    capture: str
    edge: str
    delay: str
    points: list

    def time(self, pin):
        times = [point.time for point in self.points if point.pin == pin]
        if len(times) != 1:
            raise PathError(f"the {self.delay} path {self.launch} to {self.capture} ({self.edge}) "
                            f"passes {pin} {len(times)} times")
        return times[0]


_MARK = re.compile(r"^== path (\S+) (\S+) (\S+) (rise|fall) (max|min)$")
_POINT = re.compile(r"^([\s\d.\-]*?)\s([\^v])\s+(\S+)\s+\(([^)]*)\)\s*$")
_TEXT = re.compile(r"^\s+(-?\d+\.\d+\s+)*(clock \S+ \((rise|fall) edge\)|clock source latency|"
                   r"clock network delay \((ideal|propagated)\)|time given to startpoint)\s*$")


def _columns(header):
    """Right ends of the numeric columns named in the report's header line."""
    return {match[0].lower(): match.end() for match in re.finditer(r"Cap|Slew|Delay|Time", header)}


def _point(line, columns, where):
    match = _POINT.match(line)
    if not match:
        raise PathError(f"{where}: cannot read the line {line.strip()!r}")
    numbers = {}
    for number in re.finditer(r"-?\d+\.\d+", match[1]):
        column = [name for name, end in columns.items() if abs(end - number.end()) <= 1]
        if len(column) != 1:
            raise PathError(f"{where}: the figure {number[0]} of {line.strip()!r} sits under no column")
        numbers[column[0]] = float(number[0]) * NS
    if "time" not in numbers or "delay" not in numbers:
        raise PathError(f"{where}: the line {line.strip()!r} has no delay and time")
    cap = numbers.get("cap")
    return Point(match[3], "rise" if match[2] == "^" else "fall", numbers["time"], numbers["delay"],
                 numbers.get("slew"), cap / NS * 1e-12 if cap is not None else None)


def read_reports(text):
    """Each marked report_checks block up to its data arrival time, and whether the SDF was read back."""
    reports, lines = [], text.splitlines()
    index = 0
    while index < len(lines):
        mark = _MARK.match(lines[index])
        index += 1
        if not mark:
            continue
        where = f"report of {' '.join(mark.groups())}"
        block = []
        while index < len(lines) and not lines[index].startswith("=="):
            block.append(lines[index])
            index += 1
        if any("No paths found" in line for line in block):
            raise PathError(f"{where}: OpenSTA found no path")
        headers = [number for number, line in enumerate(block) if re.search(r"\bDelay\s+Time\s+Description\b", line)]
        if not headers:
            raise PathError(f"{where}: no path section")
        columns = _columns(block[headers[0]])
        points, arrived = [], False
        for line in block[headers[0] + 1:]:
            if not line.strip() or set(line.strip()) == {"-"}:
                continue
            if re.search(r"\bdata arrival time\s*$", line):
                arrived = True
                break
            if _TEXT.match(line):
                continue
            points.append(_point(line, columns, where))
        if not arrived or not points:
            raise PathError(f"{where}: the path section ends before its data arrival time")
        reports.append(Report(*mark.groups(), points))
    return reports


def sta_arrivals(reports, paths, flop):
    """{(path, edge): {max, min}} arrivals from the launching CLK pin, from OpenSTA's reports."""
    found = {}
    for report in reports:
        launch = report.launch.split("/")[0]
        capture = report.capture.split("/")[0]
        start = report.time(f"{launch}/{flop.clock}")
        found.setdefault((TimedPath(launch, capture, "data"), report.edge), {})[report.delay] = \
            report.time(f"{capture}/{flop.data}") - start
        # A launch flop clocked by another flop's Q: its clock path is in the same report
        for path in paths:
            if path.kind == "clock" and path.capture == launch and report.edge == "rise":
                clock_start = report.time(f"{path.launch}/{flop.clock}")
                found.setdefault((path, "rise"), {})[report.delay] = start - clock_start
    return found


def annotated(output, where):
    """Fails unless report_parasitic_annotation found every driver of the design in the SPEF."""
    for kind in ("unannotated", "partially unannotated"):
        found = re.findall(rf"^Found (\d+) {kind} drivers\.$", output, re.M)
        if len(found) != 1:
            raise PathError(f"{where}: OpenSTA printed no count of {kind} drivers")
        if int(found[0]):
            raise PathError(f"{where}: OpenSTA found {found[0]} {kind} drivers, so the SPEF misses nets")


def run_sta(libraries, netlist_path, top, sdc_path, spef_path, sdf_path, pairs, log):
    environment = dict(os.environ, LIBS=" ".join(str(path) for path in libraries), NETLIST=str(netlist_path),
                       TOP=top, SDC=str(sdc_path), SPEF=str(spef_path), SDF=str(sdf_path),
                       PAIRS=" ".join(" ".join(pair) for pair in pairs))
    output = _tool(["sta", "-no_init", "-exit", str(STA_SCRIPTS / "paths.tcl")], environment, log, "OpenSTA")
    for mark in ("== end of paths", "== sdf read back", "== end of sdf paths"):
        if mark not in output:
            raise PathError(f"OpenSTA stopped before {mark[3:]!r}; see {log}")
    annotated(output, log)
    before, _, after = output.partition("== sdf read back")
    return read_reports(before), read_reports(after)


# Transistor level

@dataclass(frozen=True)
class Event:
    edge_index: int
    flop: str
    edge: str


def simulate_logic(netlist, flop, clock_port, data_port, pattern):
    """Q changes at each clock edge, from the data pattern; a flop whose old or new value is unknown gives none.

    At each edge the flops on the clock port sample first, then the flops clocked by a Q that rose.
    """
    state = {instance.name: None for instance in netlist.instances}
    by_name = {instance.name: instance for instance in netlist.instances}
    events = []
    for edge_index, bit in enumerate(pattern):
        values = {data_port: bit}
        values.update({by_name[name].pins[flop.output]: value for name, value in state.items()})
        rose, doubtful, done = {clock_port}, set(), set()
        while rose or doubtful:
            sampling = [name for name, instance in by_name.items()
                        if instance.pins[flop.clock] in rose | doubtful and name not in done]
            new = {name: values.get(by_name[name].pins[flop.data]) for name in sampling}
            unsure = {name for name in sampling if by_name[name].pins[flop.clock] in doubtful}
            rose, doubtful = set(), set()
            for name, value in new.items():
                done.add(name)
                old = state[name]
                value = None if name in unsure else value
                state[name] = value
                values[by_name[name].pins[flop.output]] = value
                if old is not None and value is not None:
                    if old != value:
                        events.append(Event(edge_index, name, "rise" if value else "fall"))
                        if value:
                            rose.add(by_name[name].pins[flop.output])
                elif old != 0 or value != 0:
                    doubtful.add(by_name[name].pins[flop.output])
    return events


def node(name):
    text = re.sub(r"[^A-Za-z0-9_]", "_", name).lower()
    return text if text[:1].isalpha() else f"n{text}"


def pin_nodes(design_nets):
    """SPICE node of each pin: the driver's hub is the net, every sink its own node."""
    nodes, taken = {}, {}
    for net in design_nets:
        hub = node(net.name)
        nodes[net.driver.name] = hub
        for sink in net.sinks:
            nodes[sink.name] = node(f"{net.name}_{sink.name}")
        for pin, made in ((pin.name, nodes[pin.name]) for pin in net.pins):
            if taken.setdefault(made, pin) != pin:
                raise PathError(f"pins {taken[made]} and {pin} fall on one SPICE node {made}")
    return nodes


def parasitics_lines(design_nets, nodes):
    lines = []
    for number, net in enumerate(design_nets):
        for index, pin in enumerate(net.pins):
            if pin.wire_ff:
                lines.append(f"cw{number}_{index} {nodes[pin.name]} 0 {pin.wire_ff:g}f")
            if pin.res_ohm:
                lines.append(f"rw{number}_{index} {nodes[net.driver.name]} {nodes[pin.name]} {pin.res_ohm:g}")
    return lines


@dataclass
class Waves:
    period: float
    clock_ramp: float
    data_ramp: float
    input_delay: float

    def edge(self, index):
        """The clock port's 50% point of rising edge index."""
        return (index + 0.5) * self.period + self.clock_ramp / 2

    def clock(self, count, vdd):
        pairs = [(0.0, 0.0)]
        for index in range(count):
            rise = (index + 0.5) * self.period
            fall = (index + 1) * self.period
            pairs += [(rise, 0.0), (rise + self.clock_ramp, vdd), (fall, vdd), (fall + self.clock_ramp, 0.0)]
        return pairs

    def data(self, pattern, vdd):
        pairs = [(0.0, pattern[0] * vdd)]
        for index, (old, new) in enumerate(zip(pattern, pattern[1:])):
            if old != new:
                start = self.edge(index) + self.input_delay - self.data_ramp / 2
                pairs += [(start, old * vdd), (start + self.data_ramp, new * vdd)]
        return pairs


def slew_share(text, where="Liberty"):
    """The share of the swing between the Liberty's slew thresholds, which a rail-to-rail ramp of the
    SDC's transition must span; rise and fall must agree."""
    found = set()
    for edge in ("rise", "fall"):
        low = _attribute(text, f"slew_lower_threshold_pct_{edge}")
        high = _attribute(text, f"slew_upper_threshold_pct_{edge}")
        try:
            found.add((float(high) - float(low)) / 100)
        except (TypeError, ValueError):
            raise PathError(f"{where} states no slew thresholds for {edge}") from None
    if len(found) != 1 or not 0 < min(found) <= 1:
        raise PathError(f"{where}: the rise and fall slew thresholds differ or are out of order")
    return found.pop()


def deck_body(case, netlist, flop, design_nets, ports, supplies, vdd, figures, share=0.6):
    """Instance lines, nets, sources and one pair of .meas lines a figure; figures are (name, launch pin, edge,
    capture pin, edge index)."""
    from .decks import points
    from .netlist import instance_line

    nodes = pin_nodes(design_nets)
    waves = Waves(case.period, case.clock_transition / share, case.input_transition / share, case.input_delay)
    lines = []
    for instance in netlist.instances:
        wired = {pin: ("vdd" if net.endswith("1") else "0") if CONSTANT.match(net) else nodes[f"{instance.name}:{pin}"]
                 for pin, net in instance.pins.items()}
        wired.update({pin: ("vdd" if net == "vdd" else "0") for pin, net in supplies.items()})
        unused = [port for port in ports if port not in wired]
        for port in unused:
            wired[port] = node(f"{instance.name}_{port}_open")
        lines.append(instance_line(node(instance.name), flop.cell, ports, wired))
    lines += parasitics_lines(design_nets, nodes)
    lines.append(f"v{node(case.clock_port)} {nodes[case.clock_port]} 0 pwl({points(waves.clock(len(case.pattern), vdd))})")
    lines.append(f"v{node(case.data_port)} {nodes[case.data_port]} 0 pwl({points(waves.data(case.pattern, vdd))})")
    measures = []
    for number, (name, launch_pin, edge, capture_pin, edge_index) in enumerate(figures):
        start = waves.edge(edge_index) - case.period / 4
        measures.append(f".meas tran l{number}x0 when v({nodes[launch_pin]})={vdd / 2:g} rise=1 td={start:.6g}")
        measures.append(f".meas tran c{number}x0 when v({nodes[capture_pin]})={vdd / 2:g} {edge}=1 td={start:.6g}")
    stop = waves.edge(len(case.pattern) - 1) + case.period
    return "\n".join(lines), measures, stop


def figures_of(paths, events, flop):
    """(name, launch pin, edge, capture pin, edge index) for the first event of each path and Q edge after edge 0."""
    found, missing = [], []
    for path in paths:
        for edge in (("rise",) if path.kind == "clock" else ("rise", "fall")):
            first = [event for event in events if event.flop == path.launch and event.edge == edge and event.edge_index]
            if not first:
                missing.append(f"{path.name} {edge}")
                continue
            capture_pin = f"{path.capture}:{flop.clock if path.kind == 'clock' else flop.data}"
            found.append(((path, edge), f"{path.launch}:{flop.clock}", edge, capture_pin, first[0].edge_index))
    if missing:
        raise PathError(f"the data pattern never moves Q for {', '.join(missing)}")
    return found


# Judgement

def paired(sta, sdf, measured):
    """(key, OpenSTA's max and min, the same read back from the SDF, measured) for every (path, edge); a figure on
    one side only fails."""
    unmeasured = sorted(f"{path.name} {edge}" for path, edge in set(sta) | set(sdf) if (path, edge) not in measured)
    if unmeasured:
        raise PathError(f"OpenSTA timed {', '.join(unmeasured)}, which the transient does not measure")
    found = []
    for key in sorted(measured, key=lambda key: (key[0].kind, key[0].launch, key[0].capture, key[1])):
        for name, side in (("OpenSTA", sta), ("OpenSTA after read_sdf", sdf)):
            if set(side.get(key, {})) != {"max", "min"}:
                raise PathError(f"{name} reported no max and min arrival for the measured {key[0].name} {key[1]}")
        found.append((key, sta[key], sdf[key], measured[key]))
    return found


COLUMNS = ["library", "path", "kind", "edge", "edge_index", "sta_max_ps", "sta_min_ps", "sdf_max_ps", "sdf_min_ps",
           "measured_ps", "error_pct", "limit_pct"]


@dataclass
class Outcome:
    name: str
    error_pct: float
    limit_pct: float
    passed: bool
    note: str = ""


def row(library, path, edge, edge_index, sta, sdf, measured, limit_pct):
    error = max(abs(sta["max"] - measured), abs(sta["min"] - measured)) / measured * 100
    return {"library": library, "path": path.name, "kind": path.kind, "edge": edge, "edge_index": edge_index,
            "sta_max_ps": round(sta["max"] / PS, 3), "sta_min_ps": round(sta["min"] / PS, 3),
            "sdf_max_ps": round(sdf["max"] / PS, 3), "sdf_min_ps": round(sdf["min"] / PS, 3),
            "measured_ps": round(measured / PS, 3),
            "error_pct": round(error, 3), "limit_pct": limit_pct}


def judge(rows, expected, limit_pct):
    """Each expected (library, path, edge) against the case's limit, from the rows as written; a row written
    with another limit fails."""
    outcomes, seen = [], set()
    for entry in rows:
        key = (entry.get("library"), entry.get("path"), entry.get("edge"))
        name = " ".join(str(part) for part in key)
        if key not in expected:
            outcomes.append(Outcome(name, math.inf, math.nan, False, "no such path in the design"))
            continue
        if key in seen:
            outcomes.append(Outcome(name, math.inf, math.nan, False, "written twice"))
            continue
        seen.add(key)
        try:
            sta_max, sta_min, sdf_max, sdf_min, measured, limit = (
                float(entry[column]) for column in ("sta_max_ps", "sta_min_ps", "sdf_max_ps", "sdf_min_ps",
                                                    "measured_ps", "limit_pct"))
        except (KeyError, TypeError, ValueError):
            outcomes.append(Outcome(name, math.inf, math.nan, False, "a figure is missing or unreadable"))
            continue
        if not all(math.isfinite(value) for value in (sta_max, sta_min, sdf_max, sdf_min, measured, limit)) or measured <= 0:
            outcomes.append(Outcome(name, math.inf, limit, False, "a figure is missing or not positive"))
            continue
        error = max(abs(sta_max - measured), abs(sta_min - measured)) / measured * 100
        sdf_apart = max(abs(sdf_max - sta_max), abs(sdf_min - sta_min)) * PS
        note = ""
        if limit != limit_pct:
            note = f"written with a limit of {limit:g}%, not the case's {limit_pct:g}%"
        elif sdf_apart > SDF_LIMIT:
            note = f"the SDF read back moves the arrival by {sdf_apart / PS:.3f} ps"
        outcomes.append(Outcome(name, error, limit_pct, error <= limit_pct and not note, note))
    for key in sorted(expected - seen):
        outcomes.append(Outcome(" ".join(key), math.inf, math.nan, False, "no figure written"))
    return outcomes


def worst(outcomes):
    """The outcome furthest past, or nearest to, its limit; a failed one ahead of any passed one."""
    if not outcomes:
        raise PathError("no path was judged")
    return max(outcomes, key=lambda outcome: (not outcome.passed,
                                              outcome.error_pct / outcome.limit_pct
                                              if outcome.limit_pct and math.isfinite(outcome.limit_pct) else math.inf))


def structural(generic, flop):
    """The design as Yosys leaves it before mapping ($_DFF_P_ cells), written with the library's flop and its ties."""
    renamed = {"C": flop.clock, "D": flop.data, "Q": flop.output}
    lines = [f"// Written by blameshift check paths: {generic.module} on {flop.cell}, "
             + (", ".join(f"{pin} tied to {value}" for pin, value in sorted(flop.ties.items())) or "no ties"),
             f"module {generic.module} ({', '.join(generic.inputs)});"]
    lines += [f"  input {port};" for port in generic.inputs]
    wires = sorted({net for instance in generic.instances for net in instance.pins.values()} - set(generic.inputs))
    lines += [f"  wire {net};" for net in wires]
    for instance in generic.instances:
        if instance.cell not in ("$_DFF_P_", "\\$_DFF_P_") or set(instance.pins) != set(renamed):
            raise PathError(f"instance {instance.name} is a {instance.cell}, not a rising-edge D flop")
        pins = [f".{renamed[pin]}({net})" for pin, net in sorted(instance.pins.items())]
        pins += [f".{pin}(1'b{value})" for pin, value in sorted(flop.ties.items())]
        lines.append(f"  {flop.cell} {instance.name} ({', '.join(pins)});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def structural_design(case, liberty, flop, out, log):
    """For a flop that dfflibmap cannot use: the generic mapping rewritten onto it, read by Yosys against its Liberty."""
    generic_path = Path(out).with_name(Path(out).stem + "_generic.v")
    environment = dict(os.environ, DESIGN=str(case.design), TOP=case.top, OUT=str(generic_path), MAP="generic")
    _tool(["yosys", "-c", str(STA_SCRIPTS / "map.tcl")], environment, Path(log).with_suffix(".generic.log"), "Yosys")
    text = structural(read_netlist(generic_path.read_text(), generic_path), flop)
    Path(out).write_text(text)
    environment = dict(os.environ, LIBERTY=str(liberty), NETLIST=str(out), TOP=case.top)
    _tool(["yosys", "-c", str(STA_SCRIPTS / "read_structural.tcl")], environment, log, "Yosys")
    return text


# Command

def command(run, config, lib, design, workers=None, netlists="build/extracted"):
    """Maps, times and simulates the design on every written Liberty; prints each path and returns 1 if any fails."""
    import json

    from .checks import _context
    from .folders import folder_of
    from .pool import Deck, Instance as DeckInstance
    from .run import Stage

    case = load_case(design)
    folder = folder_of(run)
    if not (folder / "manifest.json").is_file():
        raise PathError(f"{folder / 'manifest.json'} is missing; run blameshift characterize first")
    cells = [entry["cell"] for entry in json.loads((folder / "manifest.json").read_text())["cells"]]
    lib = Path(lib)
    libraries = sorted(lib.glob("*.lib")) if lib.is_dir() else [lib]
    if not libraries or not all(path.is_file() for path in libraries):
        raise PathError(f"no written Liberty at {lib}")
    work = folder / "paths"
    work.mkdir(parents=True, exist_ok=True)

    rows, expected, stages, pool = [], set(), [], None
    for liberty in libraries:
        flop = read_flop(liberty.read_text(), liberty)
        if flop.cell not in cells:
            raise PathError(f"{liberty} holds {flop.cell}, which run {run} did not characterise")
        stem = work / flop.cell
        if flop.plain:
            text = map_design(case, liberty, stem.with_suffix(".mapped.v"), stem.with_suffix(".yosys.log"))
        else:
            text = structural_design(case, liberty, flop, stem.with_suffix(".structural.v"), stem.with_suffix(".yosys.log"))
        netlist_path = stem.with_suffix(".mapped.v" if flop.plain else ".structural.v")
        netlist = read_netlist(text, netlist_path)
        counted(netlist, flop, case.flops)
        print(f"paths check: {case.design.name} {'mapped by dfflibmap' if flop.plain else 'read structurally'} onto "
              f"{flop.cell}: {len(netlist.instances)} flops")

        # OpenSTA with our SPEF, then the SDF written and read back
        design_nets = nets(case, netlist, flop)
        paths = timed_paths(netlist, flop)
        stem.with_suffix(".spef").write_text(spef.text(case.top, design_nets, {port: "I" for port in netlist.inputs}))
        stem.with_suffix(".sdc").write_text(sdc_text(case, netlist, flop))
        pairs = [(f"{path.launch}/{flop.clock}", f"{path.launch}/{flop.output}", f"{path.capture}/{flop.data}")
                 for path in paths if path.kind == "data"]
        reports, read_back = run_sta([liberty], netlist_path, case.top, stem.with_suffix(".sdc"),
                                     stem.with_suffix(".spef"), stem.with_suffix(".sdf"), pairs,
                                     stem.with_suffix(".sta.log"))
        sta, sdf = sta_arrivals(reports, paths, flop), sta_arrivals(read_back, paths, flop)

        # One transient of the whole design
        manifest, context = _context(config, folder, flop.cell, workers, netlists)
        pool = context.pool
        figures = figures_of(paths, simulate_logic(netlist, flop, case.clock_port, case.data_port, case.pattern), flop)
        body, measures, stop = deck_body(case, netlist, flop, design_nets, context.ports, context.kit.supplies,
                                         context.vdd, figures, slew_share(liberty.read_text(), liberty))
        names = [name for number in range(len(figures)) for name in (f"l{number}x", f"c{number}x")]
        key = f"{flop.cell}/paths/{case.top}"
        deck = Deck(title=f"{flop.cell} timed paths of {case.top}", head=context.head(), kind="timed paths",
                    step=context.settings["delay"]["max_step_ps"] * PS,
                    instances=[DeckInstance(key=key, body=body, measures=measures, names=names, stop=stop, index=0)])
        with Stage(pool, f"{flop.cell} timed paths", stages):
            outcome = pool.run([deck])[key]
        if outcome.error:
            raise PathError(f"the transient of {case.top} on {flop.cell} failed: {outcome.error}")
        measured = {figure[0]: outcome.values[f"c{number}x"] - outcome.values[f"l{number}x"]
                    for number, figure in enumerate(figures)}
        edge_indices = {figure[0]: figure[4] for figure in figures}
        for (path, edge), sta_pair, sdf_pair, seconds in paired(sta, sdf, measured):
            expected.add((liberty.name, path.name, edge))
            rows.append(row(liberty.name, path, edge, edge_indices[path, edge], sta_pair, sdf_pair, seconds,
                            case.limit_pct))

    write_csv(folder / "paths_check.csv", rows, COLUMNS)
    outcomes = judge(read_csv(folder / "paths_check.csv"), expected, case.limit_pct)
    by_name = {" ".join((entry["library"], entry["path"], entry["edge"])): entry for entry in read_csv(folder / "paths_check.csv")}
    for outcome in outcomes:
        entry = by_name.get(outcome.name, {})
        figures_text = (f"OpenSTA {entry.get('sta_max_ps')} ps (min {entry.get('sta_min_ps')}, SDF {entry.get('sdf_max_ps')}), "
                        f"transient {entry.get('measured_ps')} ps, " if entry else "")
        print(f"paths check: {outcome.name}: {figures_text}error {outcome.error_pct:.2f}% against {outcome.limit_pct:g}%: "
              f"{'passes' if outcome.passed else 'FAILS'}" + (f" ({outcome.note})" if outcome.note else ""))
    failed = [outcome for outcome in outcomes if not outcome.passed]
    top = worst(outcomes)
    print(f"paths check of {run}: {len(outcomes) - len(failed)} of {len(outcomes)} path edges pass; worst {top.name}, "
          f"error {top.error_pct:.2f}% against {top.limit_pct:g}%; "
          f"{sum(stage['transients'] for stage in stages)} transients, "
          f"{sum(stage['cpu_seconds'] for stage in stages):.0f} CPU-s of ngspice")
    (folder / "paths_check.json").write_text(json.dumps({"name": f"{run} paths check", "stages": stages}, indent=1) + "\n")
    return 1 if failed else 0
