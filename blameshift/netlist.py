"""Reads the extracted cell netlist that `signoff extract` writes."""

import re
from pathlib import Path

from . import BlameshiftError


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
