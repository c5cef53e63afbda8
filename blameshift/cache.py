"""Content-addressed store of ngspice measurement output.

The key of a deck is the SHA-256 of its text after every .include, .lib and osdi
reference has been replaced by the content hash of the file it names, resolved as
ngspice resolves it, together with the ngspice version line and the .spiceinit in
effect. Only successful runs are stored, under a temporary name that is then renamed.
"""

import hashlib
import os
import re
import shlex
import subprocess
import threading
from functools import lru_cache
from pathlib import Path

from . import BlameshiftError

_REFERENCE = re.compile(r"^(\s*)(\.include|\.incl|\.inc|\.lib|osdi|pre_osdi)(\s+)(\S+)(.*)$", re.I)


class CacheError(BlameshiftError):
    pass


def _unquote(word):
    return word.strip("\"'")


def resolve(name, folder, sourcepath=()):
    """The file that ngspice reads for a reference: the including file's folder, then sourcepath."""
    name = os.path.expandvars(_unquote(name))
    path = Path(name)
    if path.is_absolute():
        return path if path.is_file() else None
    for base in (Path(folder), *map(Path, sourcepath)):
        if (base / path).is_file():
            return base / path
    return None


def _reference(line):
    """The match of a line that names a file. A .lib section header names none."""
    match = _REFERENCE.match(line)
    if match and not (match[2].lower() == ".lib" and not match[5].strip()):
        return match
    return None


def _references(text):
    return [(match[2], match[4]) for match in map(_reference, text.splitlines()) if match]


def _reference_hash(keyword, name, folder, sourcepath, seen):
    target = resolve(name, folder, sourcepath)
    if target is None:
        raise CacheError(f"{keyword} names {name}, which is not found from {folder}")
    return hash_file(target, sourcepath, seen)


def hash_text(text, folder, sourcepath=(), seen=None):
    """SHA-256 of text with every reference replaced by the hash of the file it names."""
    seen = set() if seen is None else seen
    lines = []
    for line in text.splitlines():
        match = _reference(line)
        if match:
            digest = _reference_hash(match[2], match[4], folder, sourcepath, seen)
            line = f"{match[1]}{match[2]}{match[3]}sha256:{digest}{match[5]}"
        lines.append(line)
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()


_WALK = threading.local()


def hash_file(path, sourcepath=(), seen=None):
    path = Path(path).resolve()
    seen = set() if seen is None else seen
    if path in seen:
        _WALK.cycles = getattr(_WALK, "cycles", 0) + 1
        return "cycle:" + str(path)

    # Within one walk a file named from several places is hashed once. A hash that met a
    # cycle depends on the route taken to it, so it is not kept.
    done = getattr(_WALK, "done", None)
    outer = done is None
    if outer:
        done = _WALK.done = {}
        _WALK.cycles = 0
    try:
        key = (path, tuple(sourcepath))
        if key in done:
            return done[key]
        cycles = _WALK.cycles
        digest = _hash_path(path, sourcepath, seen | {path})
        if _WALK.cycles == cycles:
            done[key] = digest
        return digest
    finally:
        if outer:
            _WALK.done = None


def _hash_path(path, sourcepath, seen):
    data = path.read_bytes()
    if path.suffix in (".osdi", ".so"):
        return hashlib.sha256(data).hexdigest()
    return _hash_file_text(path, data, tuple(sourcepath), frozenset(seen))


_KNOWN = {}
_KNOWN_LIMIT = 4096
_KNOWN_LOCK = threading.Lock()


def _hash_file_text(path, data, sourcepath, seen):
    # A remembered hash is reused only while every file it names still hashes the same,
    # because a nested file can change under a parent whose own bytes did not.
    key = (path, data, sourcepath, seen)
    with _KNOWN_LOCK:
        known = _KNOWN.get(key)
    if known is not None:
        named, digest = known
        try:
            now = [_reference_hash(*reference, path.parent, sourcepath, set(seen)) for reference, _ in named]
        except CacheError:
            now = None
        if now == [hashed for _, hashed in named]:
            return digest

    text = data.decode(errors="replace")
    digest = hash_text(text, path.parent, sourcepath, set(seen))
    named = [(reference, _reference_hash(*reference, path.parent, sourcepath, set(seen)))
             for reference in _references(text)]
    with _KNOWN_LOCK:
        if len(_KNOWN) >= _KNOWN_LIMIT:
            _KNOWN.clear()
        _KNOWN[key] = (named, digest)
    return digest


@lru_cache(maxsize=1)
def ngspice_version():
    done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    lines = [line.strip("* ").strip() for line in done.stdout.splitlines() if "ngspice-" in line]
    if not lines:
        raise CacheError("ngspice -v printed no version line")
    return lines[0]


def sourcepath_of(spiceinit):
    found = []
    for line in spiceinit.splitlines():
        match = re.match(r"\s*setcs\s+sourcepath\s*=\s*\((.*)\)", line)
        if match:
            found += [word for word in shlex.split(match[1]) if not word.startswith("$")]
    return found


def deck_key(text, spiceinit, folder=".", environment=None):
    """The cache key of a deck run in folder with the given .spiceinit text and environment settings."""
    sourcepath = sourcepath_of(spiceinit)
    body = hash_text(text, folder, sourcepath)
    init = hash_text(spiceinit, folder, sourcepath)
    settings = " ".join(f"{name}={value}" for name, value in sorted((environment or {}).items()))
    return hashlib.sha256(f"{body}\n{init}\n{ngspice_version()}\n{settings}".encode()).hexdigest()


class Cache:
    def __init__(self, folder=None):
        self.folder = Path(folder or os.environ.get("BLAMESHIFT_CACHE") or "build/cache")
        self.hits = 0
        self.misses = 0

    def path(self, key):
        return self.folder / key[:2] / f"{key}.out"

    def get(self, key):
        path = self.path(key)
        if path.is_file():
            self.hits += 1
            return path.read_text()
        self.misses += 1
        return None

    def put(self, key, text):
        write_atomic(self.path(key), text.encode())


def write_atomic(path, data):
    """Writes bytes under a temporary name in the same folder, then renames it into place."""
    path.parent.mkdir(parents=True, exist_ok=True)
    # The pool's threads share one process id, so the thread goes into the temporary name too.
    temporary = path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}.tmp")
    try:
        temporary.write_bytes(data)
        os.replace(temporary, path)
    except BaseException:
        temporary.unlink(missing_ok=True)
        raise
