"""Model subsets: one flat file with the part of a corner's model chain that the netlists reach.

ngspice spends most of a deck's start-up reading the whole kit library, although a flop calls
only a few of its devices. We read the chain as ngspice does, expand every reference where it
stands, and keep every top-level statement but only those .subckt and .model blocks that the
netlists name, directly or through other kept blocks. A candidate's file is read in place of
the kit file it replaces.
"""

import hashlib
import re
from dataclasses import dataclass
from pathlib import Path

from .cache import _reference, write_atomic
from .spicelib import SECTION, ModelSetError, logical, selected, target, top_references

SUBSETS = Path("build/subset")

_WORD = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
_BIN = re.compile(r"\.\d+$")
_CONDITIONS = {".if", ".elseif", ".else", ".endif"}
_COMMENTS = ("*", "$", "#")


class SubsetError(ModelSetError):
    pass


@dataclass(frozen=True)
class SourceFile:
    """One file read on the chain, in one section (None: outside every section)."""
    path: str
    section: str | None
    sha256: str
    used: bool


@dataclass(frozen=True)
class Subset:
    path: Path
    digest: str
    sources: list
    blocks: list

    def line(self):
        return f".include {self.path}"


def _model_name(name):
    return _BIN.sub("", name.lower())


class _Statement:
    __slots__ = ("lines", "source", "where", "block")

    def __init__(self, line, source, where):
        self.lines, self.source, self.where, self.block = [line], source, where, None


class _Chain:
    """The statements of a model chain in reading order, grouped into named blocks."""

    def __init__(self, replaces, sourcepath):
        self.replaces = replaces
        self.sourcepath = tuple(sourcepath)
        self.keys = {}
        self.sources = []
        self.replaced = {}
        self.children = {}
        self.reading = []
        self.statements = []
        self.blocks = []
        self.names = {}
        self.elements = set()
        self.depth = 0
        self.opening = None
        self._texts = {}
        self._selections = {}

    # reading

    def read(self, path, section, where):
        actual = self.replaces.get(path, path)
        key = (actual, section.lower() if section else None)
        if key in self.reading:
            raise SubsetError(f"{where}: {actual} is read again inside itself")
        lines = self._selected(actual, section, where)
        if key not in self.keys:
            self.keys[key] = len(self.sources)
            self.sources.append([actual, section, self._texts[actual][0], False])
        source = self.keys[key]
        if actual != path:
            self.replaced.setdefault(path, set()).add(source)
        if self.reading:
            self.children.setdefault(self.keys[self.reading[-1]], set()).add(source)

        self.reading.append(key)
        pending = None
        for number, line in lines:
            stripped = line.lstrip()
            if not stripped or stripped.startswith(_COMMENTS):
                continue
            if stripped.startswith("+"):
                if pending is None:
                    raise SubsetError(f"{actual}:{number + 1}: continuation line with no statement before it")
                pending.lines.append(line)
                continue
            if pending is not None:
                self.take(pending)
                pending = None

            # ngspice joins continuation lines within each file, so a reference also closes the statement before it.
            match = _reference(line) if stripped[0] == "." else None
            if match:
                included = target(match, path.parent, self.sourcepath, f"{actual}:{number + 1}")
                self.read(*included, f"{actual}:{number + 1}")
            else:
                pending = _Statement(line, source, f"{actual}:{number + 1}")
        if pending is not None:
            self.take(pending)
        self.reading.pop()

    def _selected(self, path, section, where):
        if path not in self._texts:
            try:
                data = path.read_bytes()
            except OSError as error:
                raise SubsetError(f"{where}: {path} can't be read ({error.strerror})") from None
            self._texts[path] = (hashlib.sha256(data).hexdigest(), data.decode(errors="replace"))
        key = (path, section.lower() if section else None)
        if key not in self._selections:
            text = self._texts[path][1]
            if section is None and any(SECTION.match(line) and not _reference(line) for line in text.splitlines()):
                raise SubsetError(f"{where}: {path} has .lib sections but is read whole, which ngspice refuses")
            chosen = selected(text, section)
            if section is not None and not chosen:
                raise SubsetError(f"{where}: {path} has no section {section}")
            self._selections[key] = chosen
        return self._selections[key]

    # blocks

    def take(self, statement):
        words = statement.lines[0].split()
        if len(words) < 2 and len(statement.lines) > 1:
            words = " ".join(line.strip().lstrip("+") for line in statement.lines).split()
        keyword = words[0].lower()

        if self.depth:
            statement.block = len(self.blocks) - 1
            if keyword == ".subckt":
                self.depth += 1
            elif keyword == ".ends":
                self.depth -= 1
        elif keyword in (".subckt", ".model"):
            if len(words) < 2:
                raise SubsetError(f"{statement.where}: {keyword} with no name")
            name = words[1].lower() if keyword == ".subckt" else _model_name(words[1])
            statement.block = len(self.blocks)
            self.blocks.append((name, []))
            self.names.setdefault(name, []).append(statement.block)
            if keyword == ".subckt":
                self.depth, self.opening = 1, statement
        elif keyword in _CONDITIONS:
            raise SubsetError(f"{statement.where}: {keyword} at the top level of the model chain can't be kept, "
                              "because the subset does not evaluate conditions")
        elif keyword == ".end":
            return
        elif not keyword.startswith("."):
            # A top-level element is kept, so the models it calls are needed too.
            self.elements.update(_tokens("\n".join(statement.lines)))

        if statement.block is not None:
            self.blocks[statement.block][1].append(statement)
        self.statements.append(statement)

    def used(self, source, seen=None):
        """True where a source, or a file it reads, gives the subset at least one statement."""
        seen = set() if seen is None else seen
        if source in seen:
            return False
        seen.add(source)
        return self.sources[source][3] or any(self.used(child, seen) for child in self.children.get(source, ()))

    def close(self):
        if self.depth:
            name = self.blocks[self.opening.block][0]
            raise SubsetError(f"{self.opening.where}: .subckt {name} has no .ends")

    def reach(self, seeds):
        """Names of the blocks that the seeds need, following the names used inside kept blocks."""
        # A name that is not one word can't be found by its tokens, so it is kept.
        kept = {name for name in self.names if name in seeds or not _WORD.fullmatch(name)}
        waiting = list(kept)
        while waiting:
            for block in self.names[waiting.pop()]:
                text = "\n".join(line for statement in self.blocks[block][1] for line in statement.lines)
                for token in _tokens(text):
                    if token in self.names and token not in kept:
                        kept.add(token)
                        waiting.append(token)
        return kept


def _tokens(text):
    return {word.lower() for word in _WORD.findall(text)}


# devices called by the netlists

def _called(words):
    """The subcircuit an X line calls: the last word before its parameters."""
    end = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if end < len(words) and words[end].startswith("="):
        end -= 1
    names = [word for word in words[1:end] if word.lower() != "params:"]
    return names[-1] if names else None


def _calls(text):
    """(line number, device, name called) of each X, M and D line."""
    for number, statement in logical(enumerate(text.splitlines())):
        words = statement.split()
        kind = words[0][:1].lower()
        if kind == "x":
            name = _called(words)
            if name:
                yield number + 1, words[0], name.lower()
        elif kind == "m" and len(words) > 5:
            yield number + 1, words[0], _model_name(words[5])
        elif kind == "d" and len(words) > 3:
            yield number + 1, words[0], _model_name(words[3])


def _defined(text):
    names = set()
    for _, statement in logical(enumerate(text.splitlines())):
        words = statement.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            names.add(words[1].lower())
        elif len(words) > 1 and words[0].lower() == ".model":
            names.add(_model_name(words[1]))
    return names


def _check_calls(netlists, chain):
    defined = set(chain.names)
    for _, text in netlists:
        defined |= _defined(text)
    for label, text in netlists:
        for number, device, name in _calls(text):
            if name not in defined:
                raise SubsetError(f"netlist {label}:{number}: {device} calls {name}, "
                                  "which the model chain does not define")


# generation

def generate(lines, netlists, replaces=None, sourcepath=(), root=SUBSETS):
    """Write the subset of the model lines that the netlists ((label, text) pairs) need."""
    replaces = dict(replaces or {})
    for new in replaces.values():
        if not Path(new).is_file():
            raise SubsetError(f"the candidate file {new} is missing")
    given = {Path(kit).resolve(): kit for kit in replaces}
    chain = _Chain({Path(kit).resolve(): Path(new).resolve() for kit, new in replaces.items()}, sourcepath)

    for path, section in top_references(lines, sourcepath):
        chain.read(path, section, "model lines")
    chain.close()
    _check_calls(netlists, chain)

    seeds = set(chain.elements)
    for _, text in netlists:
        seeds |= _tokens(text)
    kept = chain.reach(seeds)

    body = []
    for statement in chain.statements:
        if statement.block is None or chain.blocks[statement.block][0] in kept:
            body += statement.lines
            chain.sources[statement.source][3] = True

    # A patch that never reaches the simulator would pass as "nothing moved".
    for kit, sources in sorted(chain.replaced.items()):
        if not any(chain.used(source) for source in sources):
            raise SubsetError(f"the candidate replaces {given[kit]}, but nothing it reads reaches the subset")
    unread = sorted(set(given) - set(chain.replaced))
    if unread:
        raise SubsetError(f"the candidate replaces {given[unread[0]]}, which the model chain never reads")

    sources = [SourceFile(str(path), section, digest, used) for path, section, digest, used in chain.sources]
    kit_files = {source: kit for kit, numbers in chain.replaced.items() for source in numbers}
    header = [f"* Generated by blameshift.subset (do not edit) from the model lines: {' | '.join(lines)}"]
    for number, source in enumerate(sources):
        line = f"* sha256 {source.sha256} {source.path}"
        if source.section:
            line += f" section {source.section}"
        if number in kit_files:
            line += f" in place of {kit_files[number]}"
        header.append(line)
    text = "\n".join(header + body) + "\n"
    digest = hashlib.sha256(text.encode()).hexdigest()
    path = Path(root) / f"{digest[:16]}.spice"
    _write(path, text.encode())
    return Subset(path.resolve(), digest, sources, sorted(kept))


def _write(path, data):
    if path.is_file() and path.read_bytes() == data:
        return
    write_atomic(path, data)
