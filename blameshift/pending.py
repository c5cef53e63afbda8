"""Reads signoff/pending and fails when a row is malformed or an accuracy gate stands on it."""

import re
import sys
from pathlib import Path

# Accuracy gates are never pending: signoff's delay, slew and kit-median checks, and our own checks
# of the contour and the constraint tables against direct runs, of timed paths against a transient and
# of the energy method against its document.
GATES = re.compile(r"^[^:\s]+:(arcs|reference|check:contour_direct|check:constraint_offgrid|check:timed_paths|"
                   r"check:energy_method)(:|$)")
ROW = re.compile(r"^(\S+)\s+(\S.*)$")


def rows(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"pending list {path} is missing")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = ROW.match(line)
        if not match:
            raise SystemExit(f"{path}:{number}: a row is a key and its reason: {line!r}")
        found.append((number, match[1], match[2]))
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else "signoff/pending"
    found = rows(path)
    gates = [(number, key) for number, key, _ in found if GATES.match(key)]
    for number, key in gates:
        print(f"{path}:{number}: {key} is an accuracy gate, which must never stand on the pending list")
    print(f"{len(found)} pending rows, {len(gates)} accuracy gates among them")
    return 1 if gates else 0


if __name__ == "__main__":
    sys.exit(main())
