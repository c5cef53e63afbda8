"""Reading a SPICE model library as ngspice reads it: .lib sections, logical lines and include targets."""

import re
from pathlib import Path

from . import BlameshiftError
from .cache import _reference, resolve

SECTION = re.compile(r"^\s*\.lib\s+(\S+)\s*$", re.I)
_END_SECTION = re.compile(r"^\s*\.endl\b", re.I)


class ModelSetError(BlameshiftError):
    pass


def selected(text, section):
    """(line number, line) of the lines that ngspice reads for a section, or outside every section."""
    chosen, current = [], None
    for number, line in enumerate(text.splitlines()):
        opening = SECTION.match(line)
        if opening and not _reference(line):
            current = opening[1].lower()
            continue
        if _END_SECTION.match(line):
            current = None
            continue
        if (section is None and current is None) or (section is not None and current == section.lower()):
            chosen.append((number, line))
    return chosen


def target(match, folder, sourcepath, where):
    name = match[4]
    path = resolve(name, folder, sourcepath)
    if path is None:
        raise ModelSetError(f"{where}: {match[2]} names {name}, which is not found from {folder}")
    section = match[5].split()[0] if match[2].lower() == ".lib" and match[5].split() else None
    return path.resolve(), section


def top_references(lines, sourcepath=()):
    """(path, section) of each model line; an absolute name is expected in a model line."""
    found = []
    for line in lines:
        match = _reference(line)
        if not match or match[2].lower() in ("osdi", "pre_osdi"):
            raise ModelSetError(f"model line {line!r} names no library or file")
        found.append(target(match, Path.cwd(), sourcepath, "model lines"))
    return found


def logical(lines):
    """SPICE lines with their + continuations joined, comments dropped: (first line number, text)."""
    joined = []
    for number, line in lines:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:])
        else:
            joined.append((number, stripped))
    return joined
