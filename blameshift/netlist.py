"""Reads the extracted cell netlist that `signoff extract` writes."""

import hashlib
import re
from pathlib import Path

from . import BlameshiftError
from .cache import write_atomic
from .modelset import KNOB_PARAMETERS, geometry, spice_number
from .spicelib import ModelSetError


class NetlistError(BlameshiftError):
    pass


def ports(path, cell):
    """The port names of the cell's .subckt line, in order."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} is missing; run `signoff extract signoff/sky130hd.toml {cell}`")
    text = path.read_text(errors="replace")
    lines = re.sub(r"\n\+", " ", text).splitlines()
    starts = [number for number, line in enumerate(lines)
              if line.lower().startswith(".subckt ") and line.split()[1:2] == [cell]]
    if not starts:
        raise NetlistError(f"netlist {path} has no .subckt {cell}")

    # The cell's own body must close, because another cell's .ends says nothing about a cut.
    body = []
    for line in lines[starts[0] + 1:]:
        if line.lower().startswith(".ends"):
            break
        body.append(line)
    else:
        raise NetlistError(f"netlist {path} has no .ends for {cell}, so it is cut short or garbled")
    devices = [line for line in body if line[:1].lower() in "xm" and len(line.split()) >= 6]
    if not devices:
        raise NetlistError(f"netlist {path} has no transistors in {cell}")
    return lines[starts[0]].split()[2:]


def instance_line(name, cell, port_names, nets):
    """An X line connecting each port to the net that nets gives it."""
    missing = [port for port in port_names if port not in nets]
    if missing:
        raise NetlistError(f"no net for port(s) {', '.join(missing)} of {cell}")
    return f"x{name} " + " ".join(nets[port] for port in port_names) + f" {cell}"


RENAMED = Path("build/netlists")


def _model(words):
    """The model an X line calls: the last word before its first parameter, so a net named like a model is no match."""
    if not words or words[0][:1].lower() != "x":
        return None
    head = [word for word in words if "=" not in word]
    return head[-1] if len(head) >= 3 else None


def _statement(lines, index):
    """The index of the last line of the statement that starts at lines[index], and the words of all its lines."""
    end = index
    while end + 1 < len(lines) and lines[end + 1].startswith("+"):
        end += 1
    return end, lines[index].split() + [word for line in lines[index + 1:end + 1] for word in line[1:].split()]


def _geometry(path, number, words):
    """(W, L) in µm of a device line.

    A bare number is taken as µm, because the sky130 kit runs with scale 1e-6. A number with a
    scale suffix (sg13g2's w=0.42u) is in metres.
    """
    values = {}
    for word in words:
        key, equals, value = word.partition("=")
        if equals:
            values[key.lower()] = value
    sizes = []
    for key in ("w", "l"):
        if not values.get(key):
            raise NetlistError(f"{path}:{number}: the device line gives no {key}=")
        text = values[key]
        try:
            value = spice_number(text)
        except ModelSetError:
            raise NetlistError(f"{path}:{number}: {key}={text} is not a number") from None
        sizes.append(value * 1e6 if text[-1:].isalpha() else value)
    shape = geometry(*sizes)
    if min(shape) <= 0:
        raise NetlistError(f"{path}:{number}: w={values['w']} l={values['l']} is not a positive size in µm")
    return shape


def _where(model, shape):
    return f"{model} at W={shape[0]:g} µm L={shape[1]:g} µm"


def geometries(path, models):
    """{model: sorted list of (w_um, l_um)} that the netlist's device lines draw, for each of the given models."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    found = {model: set() for model in models}
    for index, line in enumerate(lines):
        model = _model(line.split())
        if model in found:
            _, words = _statement(lines, index)
            found[model].add(_geometry(path, index + 1, words))
    return {model: sorted(shapes) for model, shapes in found.items()}


def renamed(path, names, root=RENAMED, sizes=None):
    """A copy of the netlist whose device lines call each model in names by its new name, written under its content hash.

    sizes gives {model: {(w_um, l_um): {knob kind: size}}}. Each device line of such a model
    at one of those geometries also sets the wrapper's knob parameters, and the other lines
    of the model leave them at the wrapper's defaults.
    """
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} is missing")
    sizes = sizes or {}
    unnamed = set(sizes) - set(names)
    if unnamed:
        raise NetlistError(f"sizes are given for {', '.join(sorted(unnamed))}, which no wrapper renames")
    unknown = {kind for shapes in sizes.values() for kinds in shapes.values() for kind in kinds} - set(KNOB_PARAMETERS)
    if unknown:
        raise NetlistError(f"unknown knob {', '.join(sorted(unknown))}")
    wanted = {model: {geometry(*shape): kinds for shape, kinds in shapes.items()} for model, shapes in sizes.items()}

    source = path.read_text(errors="replace").splitlines()
    lines, changed, drawn, extra = [], 0, set(), {}
    for index, line in enumerate(source):
        words = line.split()
        model = _model(words)
        if model in names:
            position = len([word for word in words if "=" not in word]) - 1
            words[position] = names[model]
            line = " ".join(words)
            changed += 1
        if model in wanted:
            end, statement = _statement(source, index)
            shape = _geometry(path, index + 1, statement)
            drawn.add((model, shape))
            kinds = wanted[model].get(shape)
            if kinds:
                extra[end] = " ".join(f"{KNOB_PARAMETERS[kind]}={size:.9g}" for kind, size in sorted(kinds.items()))
        lines.append(line)
    if not changed:
        raise NetlistError(f"netlist {path} calls none of {', '.join(sorted(names))}")
    missing = [_where(model, shape) for model, shapes in sorted(wanted.items()) for shape in sorted(shapes)
               if (model, shape) not in drawn]
    if missing:
        raise NetlistError(f"knob sizes are given for {', '.join(missing)}, which netlist {path} never draws")

    # Sizes go on the last physical line of each device, after any continuation lines.
    for end, text in extra.items():
        lines[end] += " " + text
    text = "\n".join(lines) + "\n"
    digest = hashlib.sha256(text.encode()).hexdigest()[:16]
    target = (root / digest / path.name).resolve()
    if not target.is_file():
        write_atomic(target, text.encode())
    return target
