"""Reads a candidate: a TOML file that changes the kit's model set in one or more ways."""

import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import BlameshiftError
from . import kits
from .modelset import geometry

# Largest size a knob may take; a larger one is a unit slip (mV written as V, % as a fraction).
KNOB_LIMITS = {"gate_shift": 0.2, "drive_scale": 0.5, "coupling": 0.2}
TOP_KEYS = {"kit", "description", "options", "library", "replace", "knob"}
KNOB_KEYS = {"kind", "models", "size"}
GEOMETRY_KEYS = {"w_um", "l_um"}

# Simulator options of ngspice 45 that can change a result. ngspice takes any other name
# without a word, so a misspelt option would pass as "nothing moved".
OPTIONS = {"abstol", "bypass", "chgtol", "gmin", "gminsteps", "gshunt", "itl1", "itl2", "itl4", "klu", "maxord",
           "method", "noopiter", "pivrel", "pivtol", "reltol", "rshunt", "sparse", "srcsteps", "trtol", "vntol", "xmu"}
METHODS = {"trap", "trapezoidal", "gear"}


class CandidateError(BlameshiftError):
    pass


@dataclass(frozen=True)
class Knob:
    """A knob on every device of the listed models, or only on those drawn at w_um by l_um."""
    kind: str
    models: tuple
    size: float
    w_um: float = None
    l_um: float = None

    @property
    def geometry(self):
        return None if self.w_um is None else (self.w_um, self.l_um)


@dataclass(frozen=True)
class Candidate:
    name: str
    path: Path
    kit: str
    description: str
    options: str = ""
    library: tuple = None
    replaces: dict = None
    knobs: tuple = ()


def _line(text, key, table=None, index=0):
    """Line number of key, inside the index-th [table] or [[table]] when table is given."""
    lines = text.splitlines()
    start, seen = 0, -1
    if table is not None:
        for number, line in enumerate(lines):
            if re.match(rf"^\s*\[\[?\s*{re.escape(table)}\s*\]\]?\s*(#.*)?$", line):
                seen += 1
                if seen == index:
                    start = number + 1
                    break
        else:
            return None
    for number in range(start, len(lines)):
        if table is not None and number > start and re.match(r"^\s*\[", lines[number]):
            break
        if re.match(rf"^\s*({re.escape(key)}\s*=|\[\[?\s*{re.escape(key)}\s*\]\]?)", lines[number]):
            return number + 1
    return start if table is not None else None


def load(path):
    path = Path(path)
    if not path.is_file():
        raise CandidateError(f"candidate {path} is missing")
    try:
        text = path.read_text()
        data = tomllib.loads(text)
    except UnicodeDecodeError as error:
        raise CandidateError(f"candidate {path} is not UTF-8 text: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise CandidateError(f"candidate {path} can't be read: {error}") from None

    def fail(message, key, table=None, index=0):
        number = _line(text, key, table, index)
        where = f"{path}:{number}" if number else str(path)
        raise CandidateError(f"{where}: {message}")

    for key in data:
        if key not in TOP_KEYS:
            fail(f"unknown key {key!r}; a candidate has {', '.join(sorted(TOP_KEYS))}", key)
    if not isinstance(data.get("kit"), str):
        fail("a candidate names its kit as kit = \"NAME\"", "kit")
    try:
        kit = kits.kit(data["kit"])
    except kits.KitError as error:
        fail(str(error), "kit")

    description = data.get("description", "")
    if not isinstance(description, str):
        fail("description must be text", "description")
    options = data.get("options", "")
    if not isinstance(options, str) or "\n" in options or options.lstrip().startswith("."):
        fail("options is one line of ngspice option text, such as \"method=gear\"", "options")
    for word in re.sub(r"\s*=\s*", "=", options).split():
        name, _, value = word.partition("=")
        if name.lower() not in OPTIONS:
            fail(f"option {name!r} is not one that a candidate may set; they are {', '.join(sorted(OPTIONS))}", "options")
        if name.lower() == "method" and value.lower() not in METHODS:
            fail(f"method must be one of {', '.join(sorted(METHODS))}, not {value!r}", "options")

    library = None
    if "library" in data:
        table = data["library"]
        if not isinstance(table, dict) or set(table) != {"path", "section"} or not all(isinstance(value, str) for value in table.values()):
            fail("[library] needs exactly path and section, both text", "path", "library")
        library_path = Path(_expand(table["path"], path.parent))
        if not library_path.is_file():
            fail(f"library {library_path} is missing", "path", "library")
        library = (str(library_path), table["section"])

    replaces = {}
    for index, entry in enumerate(data.get("replace", [])):
        if not isinstance(entry, dict) or set(entry) != {"kit_file", "file"} or not all(isinstance(value, str) for value in entry.values()):
            fail("each [[replace]] needs exactly kit_file and file, both text", "kit_file", "replace", index)
        kit_file = Path(_expand(entry["kit_file"], path.parent))
        new_file = Path(_expand(entry["file"], path.parent))
        if not kit_file.is_file():
            fail(f"kit file {kit_file} is missing", "kit_file", "replace", index)
        if not new_file.is_file():
            fail(f"candidate file {new_file} is missing", "file", "replace", index)
        if kit_file.resolve() in replaces:
            fail(f"kit file {kit_file} is replaced twice", "kit_file", "replace", index)
        replaces[kit_file.resolve()] = new_file.resolve()

    knobs, taken = [], set()
    for index, entry in enumerate(data.get("knob", [])):
        if not isinstance(entry, dict) or not KNOB_KEYS <= set(entry) <= KNOB_KEYS | GEOMETRY_KEYS:
            fail("each [[knob]] needs exactly kind, models and size, and may add w_um and l_um", "kind", "knob", index)
        kind, models, size = entry["kind"], entry["models"], entry["size"]
        if kind not in KNOB_LIMITS:
            fail(f"unknown knob kind {kind!r}; the kinds are {', '.join(sorted(KNOB_LIMITS))}", "kind", "knob", index)

        # Geometry of a knob that applies to one W/L only
        shape = None
        given = GEOMETRY_KEYS & set(entry)
        if len(given) == 1:
            fail("a [[knob]] gives both w_um and l_um or neither", given.pop(), "knob", index)
        if given:
            for key in ("w_um", "l_um"):
                value = entry[key]
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                        or round(value, 6) <= 0:
                    fail(f"{key} must be a positive number of µm, not {value!r}", key, "knob", index)
            shape = geometry(entry["w_um"], entry["l_um"])
        where = f" at W={shape[0]:g} µm L={shape[1]:g} µm" if shape else ""

        if not isinstance(models, list) or not models or not all(isinstance(model, str) for model in models):
            fail("models must be a list of the kit's device names", "models", "knob", index)
        for model in models:
            try:
                kit.monitor(model)
            except kits.KitError as error:
                fail(str(error), "models", "knob", index)
            if (kind, model, shape) in taken:
                fail(f"{kind} is put on {model}{where} twice", "models", "knob", index)
            taken.add((kind, model, shape))
        if isinstance(size, bool) or not isinstance(size, (int, float)) or not math.isfinite(size):
            fail(f"size must be a number, not {size!r}", "size", "knob", index)
        if abs(size) > KNOB_LIMITS[kind]:
            fail(f"a {kind} of {size:g} is past the {KNOB_LIMITS[kind]:g} that a knob may take", "size", "knob", index)
        knobs.append(Knob(kind, tuple(models), float(size), *(shape or ())))

    if not (options or library or replaces or knobs):
        raise CandidateError(f"candidate {path} changes nothing")
    return Candidate(name=path.stem, path=path.resolve(), kit=kit.name, description=description, options=options,
                     library=library, replaces=replaces, knobs=tuple(knobs))


def _expand(name, folder):
    """$PDK_ROOT and other variables expanded; a relative name is taken from the candidate's folder."""
    if "$PDK_ROOT" in name and not os.environ.get("PDK_ROOT"):
        raise CandidateError("PDK_ROOT is not set, so the candidate's kit files can't be found")
    expanded = os.path.expandvars(name)
    return expanded if Path(expanded).is_absolute() else str(folder / expanded)
