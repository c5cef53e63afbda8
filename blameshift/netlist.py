"""Reads the extracted cell netlist that `signoff extract` writes."""

import hashlib
import re
from pathlib import Path

from . import BlameshiftError
from .cache import write_atomic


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


def renamed(path, names, root=RENAMED):
    """A copy of the netlist whose device lines call each model in names by its new name, written under its content hash.

    A device line's model is the last word before its first parameter, so net names that
    happen to equal a model name are left alone.
    """
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} is missing")
    lines, changed = [], 0
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if words and words[0][:1].lower() == "x":
            head = [word for word in words if "=" not in word]
            if len(head) >= 3 and head[-1] in names:
                position = len(head) - 1
                words[position] = names[head[-1]]
                line = " ".join(words)
                changed += 1
        lines.append(line)
    if not changed:
        raise NetlistError(f"netlist {path} calls none of {', '.join(sorted(names))}")
    text = "\n".join(lines) + "\n"
    digest = hashlib.sha256(text.encode()).hexdigest()[:16]
    target = (root / digest / path.name).resolve()
    if not target.is_file():
        write_atomic(target, text.encode())
    return target
