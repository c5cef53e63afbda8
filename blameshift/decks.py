"""Fills the SPICE templates in decks/ and packs instances into decks."""

import string
from pathlib import Path

from . import BlameshiftError
from .pool import Deck, Instance

TEMPLATES = Path(__file__).resolve().parent.parent / "decks"


class DeckError(BlameshiftError):
    pass


def template(name):
    path = TEMPLATES / f"{name}.sp"
    if not path.is_file():
        raise DeckError(f"deck template {path} is missing")
    return string.Template(path.read_text())


def fill(name, **fields):
    try:
        return template(name).substitute({key: _text(value) for key, value in fields.items()})
    except KeyError as error:
        raise DeckError(f"deck template {name} needs the field {error.args[0]}") from None


def _text(value):
    if isinstance(value, float):
        return f"{value:.6g}" if abs(value) >= 1e-3 or value == 0 else f"{value:.9g}"
    return str(value)


def points(pairs):
    """PWL text from (time, volts) pairs; times must rise strictly."""
    times = [time for time, _ in pairs]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise DeckError(f"PWL time points do not rise: {times}")
    return " ".join(f"{time:.6g} {volts:.6g}" for time, volts in pairs)


def instance(template_name, key, index, names, may_miss, stop, **fields):
    text = fill(template_name, key=key, i=index, **fields)
    body, measures = [], []
    for line in text.splitlines():
        (measures if line.lower().startswith(".meas") else body).append(line)
    return Instance(key=key, body="\n".join(body), measures=measures, names=list(names),
                    may_miss=frozenset(may_miss), stop=stop, index=index)


def pack(title, head, specs, size, step, build, kind=""):
    """Decks of at most size instances, in the order given; build(spec, index) makes each instance."""
    decks = []
    for number, start in enumerate(range(0, len(specs), size)):
        chunk = specs[start:start + size]
        decks.append(Deck(title=f"{title} part {number + 1}", head=head, step=step, kind=kind,
                          instances=[build(spec, index) for index, spec in enumerate(chunk)]))
    return decks
