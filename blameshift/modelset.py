"""The model set of a run: the kit corner's model lines, or a candidate's change of them.

We walk the include chain of the corner as ngspice reads it (sections of a .lib file,
references from the including file's folder, then sourcepath) to find each device's
subcircuit, its bins and its parameter list. A corner-file candidate gets an overlay tree
in build/: every file on the chain above a replaced file is rewritten with absolute
references, so the replacement is read however deep it stands. Knob candidates wrap
each listed device in a subcircuit generated from the kit's own parameter list. The knob
sizes are parameters of that subcircuit, so a knob given at one W/L is set on the device
lines of that geometry alone (blameshift.netlist.renamed).
"""

import hashlib
import re
from dataclasses import dataclass, field
from functools import cached_property
from pathlib import Path

from . import subset
from .cache import _reference, hash_file
from .spicelib import ModelSetError, logical, selected, target, top_references

OVERLAYS = Path("build/overlay")

_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_PARAMETER = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\{[^{}]*\}|'[^']*'|\"[^\"]*\"|[^\s=]+)")


def spice_number(text):
    """A SPICE number with its scale suffix (4.2e-7, 0.35u, 3meg)."""
    match = _NUMBER.match(text.strip())
    if not match:
        raise ModelSetError(f"{text!r} is not a number")
    suffix = match[2].lower()
    scale = next((factor for name, factor in sorted(_SCALE.items(), key=lambda item: -len(item[0]))
                  if suffix.startswith(name)), 1.0)
    return float(match[1]) * scale


@dataclass
class Source:
    """One file read on the chain, in one section (None: the whole file outside sections)."""
    path: Path
    section: str
    lines: list
    # (line number in the file, reference match, target path, target section)
    references: list = field(default_factory=list)

    @cached_property
    def logical(self):
        return logical(self.lines)


def walk(lines, sourcepath=()):
    """{(path, section): Source} of every file the model lines read, in reading order."""
    sources = {}

    def visit(path, section):
        if (path, section) in sources:
            return
        if not path.is_file():
            raise ModelSetError(f"{path} is missing")
        chosen = selected(path.read_text(errors="replace"), section)
        if section is not None and not chosen:
            raise ModelSetError(f"{path} has no section {section}")
        source = sources[path, section] = Source(path, section, chosen)
        for number, line in chosen:
            match = _reference(line)
            if match and match[2].lower() not in ("osdi", "pre_osdi"):
                included = target(match, path.parent, sourcepath, f"{path}:{number + 1}")
                source.references.append((number, match, *included))
                visit(*included)

    for included in top_references(lines, sourcepath):
        visit(*included)
    return sources


@dataclass
class Subcircuit:
    name: str
    path: Path
    nodes: list
    header: str
    parameters: dict
    local: list
    devices: list


def subcircuit(sources, name):
    """The kit's .subckt NAME on the chain, with its parameters as ngspice takes them."""
    for source in sources.values():
        lines = source.logical
        for start, (number, text) in enumerate(lines):
            words = text.split()
            if len(words) < 2 or words[0].lower() != ".subckt" or words[1] != name:
                continue
            body, depth, local = [], 0, []
            for _, line in lines[start + 1:]:
                lowered = line.lower()
                if lowered.startswith(".ends"):
                    break
                if lowered.startswith(".if"):
                    depth += 1
                elif lowered.startswith(".endif"):
                    depth -= 1
                elif lowered.startswith(".param") and depth == 0:
                    local.append(line[len(".param"):].strip())
                body.append(line)
            else:
                raise ModelSetError(f"{source.path}: .subckt {name} has no .ends")
            header_words = text.split(None, 2)
            rest = header_words[2] if len(header_words) > 2 else ""
            head_parameters = _parameters(rest)
            first = _PARAMETER.search(rest)
            nodes = (rest[:first.start()] if first else rest).split()
            parameters = dict(head_parameters)
            for statement in local:
                parameters.update(_parameters(statement))
            devices = [line.split()[5] for line in body
                       if line[:1].lower() in "mn" and len(line.split()) > 5]
            return Subcircuit(name, source.path, nodes, rest, parameters, local, devices)
    raise ModelSetError(f".subckt {name} is not defined on the model chain")


def _parameters(text):
    return {match[1]: match[2] for match in _PARAMETER.finditer(text)}


@dataclass(frozen=True)
class Bin:
    card: str
    lmin: float
    lmax: float
    wmin: float
    wmax: float

    # ngspice takes lmin <= L < lmax and the same for W; the slack only absorbs rounding.
    def admits_length(self, length):
        return self.lmin * (1 - 1e-9) <= length < self.lmax * (1 - 1e-9)

    def admits(self, length, width):
        return self.admits_length(length) and self.wmin * (1 - 1e-9) <= width < self.wmax * (1 - 1e-9)


def bins(sources, device):
    """The bins of a subcircuit's inner model, or None when its card is not binned."""
    cards = {}
    for source in sources.values():
        for _, text in source.logical:
            words = text.split()
            if len(words) >= 3 and words[0].lower() == ".model":
                cards[words[1].lower()] = " ".join(words[2:])
    found, unbinned = [], False
    for inner in device.devices:
        inner = inner.lower()
        if inner in cards:
            unbinned = True
        for card, text in cards.items():
            if card.startswith(inner + ".") and card[len(inner) + 1:].isdigit():
                values = {key.lower(): value for key, value in _parameters(text).items()}
                try:
                    found.append(Bin(card, *(spice_number(values[key]) for key in ("lmin", "lmax", "wmin", "wmax"))))
                except KeyError as error:
                    raise ModelSetError(f"model card {card} of {device.name} has no {error.args[0]}") from None
    if not found and not unbinned:
        raise ModelSetError(f"no model card of {device.name} ({', '.join(device.devices)}) is on the model chain")
    return None if unbinned and not found else found


def overlay(lines, replaces, sourcepath=(), root=OVERLAYS):
    """Model lines that read each replaced kit file from its candidate file, however deep it stands.

    Each file on the chain above a replacement is rewritten into root with every reference
    absolute, and the replacement itself is rewritten the same way from its kit file's folder.
    """
    sources = walk(lines, sourcepath)
    on_chain = {source.path for source in sources.values()}
    for kit_file in replaces:
        if Path(kit_file).resolve() not in on_chain:
            raise ModelSetError(f"the candidate replaces {kit_file}, which the model chain never reads")
    replaced = {Path(kit).resolve(): Path(new).resolve() for kit, new in replaces.items()}

    # A file is rewritten when a replaced file lies below it on the chain.
    above = {}

    def reaches(path):
        if path in above:
            return above[path]
        above[path] = path in replaced
        for source in sources.values():
            if source.path == path:
                for _, _, included, _ in source.references:
                    if reaches(included):
                        above[path] = True
        return above[path]

    digest = hashlib.sha256("\n".join(lines + [f"{kit}={hashlib.sha256(new.read_bytes()).hexdigest()}" for kit, new in sorted(replaced.items())])
                            .encode()).hexdigest()[:16]
    folder = root / digest
    written = {}

    def rewritten(path):
        if not reaches(path):
            return path
        if path in written:
            return written[path]
        destination = (folder / f"{len(written):03d}_{path.name}").resolve()
        written[path] = destination
        text = (replaced.get(path) or path).read_text(errors="replace")
        out = []
        for number, line in enumerate(text.splitlines()):
            match = _reference(line)
            if match and match[2].lower() not in ("osdi", "pre_osdi"):
                named, _ = target(match, path.parent, sourcepath, f"{path}:{number + 1}")
                line = f"{match[1]}{match[2]}{match[3]}{rewritten(named.resolve())}{match[5]}"
            out.append(line)
        destination.parent.mkdir(parents=True, exist_ok=True)
        body = "\n".join(out) + "\n"
        if not destination.is_file() or destination.read_text() != body:
            destination.write_text(body)
        return destination

    result = []
    for line in lines:
        match = _reference(line)
        if match and match[2].lower() not in ("osdi", "pre_osdi"):
            named, _ = target(match, Path.cwd(), sourcepath, "model lines")
            line = f"{match[1]}{match[2]}{match[3]}{rewritten(named)}{match[5]}"
        result.append(line)
    return result


KNOB_PARAMETERS = {"gate_shift": "shift", "drive_scale": "scale", "coupling": "couple"}


def wrapper(device, polarity, knobs):
    """A subcircuit around the kit's device with the given {knob kind: size}.

    Every parameter of the kit's device is declared with the kit's default and passed on,
    so a knob of size zero leaves the device exactly as the kit has it. Sizes are threshold
    magnitudes: for a PMOS the gate shift and the coupling take the other sign.
    """
    if len(device.nodes) != 4:
        raise ModelSetError(f".subckt {device.name} has nodes {device.nodes}; a MOS wrapper needs d g s b")
    unknown = set(knobs) - set(KNOB_PARAMETERS)
    if unknown:
        raise ModelSetError(f"unknown knob {', '.join(sorted(unknown))}")
    clash = set(KNOB_PARAMETERS.values()) & set(device.parameters)
    if clash:
        raise ModelSetError(f".subckt {device.name} already has parameter(s) {', '.join(sorted(clash))}")
    sign = 1 if polarity == "n" else -1
    d, g, s, b = device.nodes
    name = wrapper_name(device.name)
    sizes = " ".join(f"{KNOB_PARAMETERS[kind]}={size:.9g}" for kind, size in sorted(knobs.items()))
    lines = [f"* {device.name} with {', '.join(sorted(knobs))}, generated from its parameter list in {device.path.name}",
             f".subckt {name} {device.header} {sizes}"]
    lines += [f".param {statement}" for statement in device.local]
    gate, drain = g, d
    if "gate_shift" in knobs:
        lines.append(f"vshift gshift {gate} {{{-sign}*shift}}")
        gate = "gshift"
    if "coupling" in knobs:
        lines.append(f"bcouple gcouple {gate} v={{{sign}*couple}}*abs(v({d})-v({s}))")
        gate = "gcouple"
    if "drive_scale" in knobs:
        lines.append(f"vsense {d} dsense 0")
        lines.append(f"fscale {d} {s} vsense {{scale}}")
        drain = "dsense"
    forwarded = " ".join(f"{key}={{{key}}}" for key in device.parameters)
    lines.append(f"xinner {drain} {gate} {s} {b} {device.name} {forwarded}")
    lines.append(".ends")
    return "\n".join(lines)


def wrapper_name(model):
    return f"{model}__knobs"


def geometry(w_um, l_um):
    """A device's (W, L) in µm, rounded to 1e-6 µm so that a candidate's and a netlist's compare equal."""
    return round(float(w_um), 6), round(float(l_um), 6)


class ModelSet:
    """Everything that decides device behaviour in a deck: model lines, options and wrappers.

    Given the netlists a deck will call, a kit that loads slowly reads a model subset
    written for them instead of its whole corner section (blameshift.subset).
    """

    def __init__(self, kit, corner, candidate=None, overlays=OVERLAYS, netlists=None, subsets=None):
        self.kit, self.corner, self.candidate = kit, kit.corner(corner), candidate
        if candidate is not None and candidate.kit != kit.name:
            raise ModelSetError(f"candidate {candidate.name} is for kit {candidate.kit}, not {kit.name}")
        lines = kit.model_lines(corner)
        if candidate is not None and candidate.library is not None:
            path, section = candidate.library
            lines = [f".lib {path} {section}"]
        replaces = candidate.replaces if candidate is not None else {}
        self.subset = None
        if kit.subset and netlists is not None:
            self.subset = subset.generate(lines, netlists, replaces, root=subsets or subset.SUBSETS)
        if replaces:
            lines = overlay(lines, replaces, root=overlays)
        self.chain = lines
        self.lines = [self.subset.line()] if self.subset is not None else lines
        self._bins = {}

    @cached_property
    def sources(self):
        return walk(self.chain)

    def subcircuit(self, model):
        return subcircuit(self.sources, model)

    def bins(self, model):
        # The bins are asked for several times a model, and each search reads every card.
        if model not in self._bins:
            self._bins[model] = bins(self.sources, self.subcircuit(model))
        return self._bins[model]

    def _knobs(self, model):
        return [knob for knob in (self.candidate.knobs if self.candidate else ()) if model in knob.models]

    def knobs(self, model):
        """{knob kind: size} that the candidate puts on every device of a model."""
        return {knob.kind: knob.size for knob in self._knobs(model) if knob.geometry is None}

    def geometry_sizes(self, model):
        """{(w_um, l_um): {knob kind: size}} of the candidate's knobs on one geometry of a model."""
        found = {}
        for knob in self._knobs(model):
            if knob.geometry is not None:
                found.setdefault(knob.geometry, {})[knob.kind] = knob.size
        return found

    def defaults(self, model):
        """{knob kind: size} that the model's wrapper declares: the model-wide size, or 0 for a kind given only at a geometry."""
        return {**{knob.kind: 0.0 for knob in self._knobs(model)}, **self.knobs(model)}

    def instance_sizes(self, model, w_um, l_um):
        """{knob kind: size} of one device at W by L, or {} when the model's knobs are all model-wide."""
        shapes = self.geometry_sizes(model)
        if not shapes:
            return {}
        return {**self.defaults(model), **shapes.get(geometry(w_um, l_um), {})}

    def device(self, model):
        """The subcircuit name a deck instantiates for a kit model."""
        return wrapper_name(model) if self._knobs(model) else model

    def options(self):
        return self.candidate.options if self.candidate is not None else ""

    def knobbed(self):
        """The kit models that the candidate's knobs wrap."""
        return sorted({model for knob in (self.candidate.knobs if self.candidate else ()) for model in knob.models})

    def wrappers(self):
        return [wrapper(self.subcircuit(model), self.kit.monitor(model).polarity, self.defaults(model))
                for model in self.knobbed()]

    def files(self):
        """Each model file and candidate file with its content hash (references followed)."""
        found = {str(path): hash_file(path) for path, _ in top_references(self.chain)}
        if self.candidate is not None:
            found[str(self.candidate.path)] = hash_file(self.candidate.path)
            for new in self.candidate.replaces.values():
                found[str(new)] = hash_file(new)
        return found

    def record(self):
        """The manifest's entry for the subset: its file, hash and the files it came from."""
        if self.subset is None:
            return None
        return {"path": str(self.subset.path), "sha256": self.subset.digest, "blocks": list(self.subset.blocks),
                "sources": [{"path": source.path, "section": source.section, "sha256": source.sha256, "used": source.used}
                            for source in self.subset.sources]}

    def text(self, full=False):
        """The lines every deck of this model set starts with; full reads the whole corner section."""
        lines = list(self.chain if full else self.lines)
        if self.options():
            lines.append(f".options {self.options()}")
        lines += self.wrappers()
        return "\n".join(lines)
