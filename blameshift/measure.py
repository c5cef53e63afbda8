"""Reads the `name = value` lines that ngspice prints for .meas in batch mode."""

import re

from . import BlameshiftError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_VALUE = re.compile(rf"^([a-z_]\w*)\s*=\s*({NUMBER})(?:\s+at=\s*{NUMBER})?(?:\s+from=\s*{NUMBER}\s+to=\s*{NUMBER})?\s*$")
_FAILED = re.compile(r"^\s*\.meas\w*\s+tran\s+(\w+)\s.*failed!\s*$", re.I)
_SOFT = re.compile(r"^Error: measure\s+(\w+)\s", re.I)
_FATAL = re.compile(r"(^\s*(Error|Fatal)\b|simulation\(s\) aborted|Timestep too small|"
                    r"Unable to open|no such command|could not find a valid modelname|"
                    r"^\s*Warning: .*(PWL|pwl).*(time|increasing)|non-increasing|not increasing)", re.I)


class MeasureError(BlameshiftError):
    pass


def parse(text, expected, may_miss=()):
    """{name: float or None} for the expected measurements of one ngspice log.

    Every expected name must print exactly once, except those in may_miss, which may
    instead be reported as failed. Anything else that looks like an error fails.
    """
    expected = [name.lower() for name in expected]
    may_miss = {name.lower() for name in may_miss}
    wanted = set(expected)
    values, failed = {}, set()
    for line in text.splitlines():
        stripped = line.strip()
        failed_match = _FAILED.match(stripped)
        if failed_match:
            failed.add(failed_match[1].lower())
            continue
        # Another instance's failed measurement shares the log of a batch deck, so skip it here
        # and leave it to that instance's own parse.
        soft = _SOFT.match(stripped)
        if soft:
            failed.add(soft[1].lower())
            continue
        if _FATAL.search(stripped):
            raise MeasureError(f"ngspice reported: {stripped[:160]}")
        match = _VALUE.match(stripped.lower())
        if match and match[1] in wanted:
            if match[1] in values:
                raise MeasureError(f"measurement {match[1]} printed twice")
            values[match[1]] = float(match[2])
        elif "=" in stripped and stripped.split("=")[0].strip().lower() in wanted:
            raise MeasureError(f"unparsed measurement line: {stripped[:160]}")
    result = {}
    for name in expected:
        if name in values and name in failed:
            raise MeasureError(f"measurement {name} both printed and failed")
        if name in values:
            result[name] = values[name]
        elif name in failed and name in may_miss:
            result[name] = None
        elif name in failed:
            raise MeasureError(f"measurement {name} failed and is not declared as one that may be missing")
        else:
            raise MeasureError(f"measurement {name} is missing from the ngspice output")
    return result
