"""Search for the pass-fail boundary along a ray, one probe a round.

A ray runs from a passing point toward a failing one, in distance u from the passing end.
Each probe gives a verdict and an excess (how late Q settled against its deadline), and the
zero of the excess through the switching probes nearest the boundary is the ray's point.
"""

import math
from dataclasses import dataclass

from . import BlameshiftError

PS = 1e-12
FLOOR = 0.05 * PS


class RayError(BlameshiftError):
    pass


@dataclass
class Probe:
    u: float
    passed: bool
    excess: float = None
    glitch: bool = False
    interpolated: bool = False


def inverse_interpolate(samples):
    """u at excess 0 through (u, excess) samples, by Lagrange interpolation in the excess."""
    total = 0.0
    for i, (u_i, e_i) in enumerate(samples):
        weight = 1.0
        for j, (_, e_j) in enumerate(samples):
            if i != j:
                if e_i == e_j:
                    raise RayError("two probes have the same excess, so the zero can't be interpolated")
                weight *= (0.0 - e_j) / (e_i - e_j)
        total += weight * u_i
    return total


class Ray:
    """Search for the pass-fail boundary along a ray, in distance u from the passing end.

    Without a bracket the search halves the unknown stretch, or walks out from a guess of
    the zero in steps that double. Once both ends are known, a probe goes where the excess
    of the switching probes puts the zero (inverse interpolation, kept inside the bracket),
    or to the midpoint where the fail end never switched.

    An excess that is flat over most of the bracket and steep near one end puts every
    interpolated zero next to the flat end, so each probe takes only a slice off the bracket
    and the steep end is never moved. Once two interpolated probes in a row have kept the
    same end, the next one aims at the straight-line zero of the two ends with the kept
    end's excess halved for each of them after the first (the Illinois rule).
    """

    def __init__(self, kind, length, fail_known=True, guess=None, step=40 * PS, per_round=1, bracket=1 * PS,
                 max_rounds=24, term=0.25 * PS):
        if per_round < 1:
            raise RayError(f"a ray needs at least one probe a round, not {per_round}")
        self.kind = kind
        self.length = length
        self.fail_known = fail_known
        self.guess = guess
        self.step = step
        self.per_round = per_round
        self.target = bracket
        self.term = term
        self.max_rounds = max_rounds
        self.probes = []
        self.rounds = 0
        self.failed = None

    def add(self, u, verdict):
        low, high = self.bracket
        interpolated = low is not None and high is not None and not self.abrupt
        self.probes.append(Probe(u, verdict.passed, verdict.excess, verdict.glitch, interpolated))

    def first_fail(self):
        fails = [probe.u for probe in self.probes if not probe.passed]
        if fails:
            return min(fails)
        return self.length if self.fail_known else None

    def last_pass(self):
        limit = self.first_fail()
        passes = [probe.u for probe in self.probes if probe.passed and (limit is None or probe.u < limit)]
        return max(passes) if passes else None

    @property
    def nonmonotone(self):
        limit = self.first_fail()
        return limit is not None and any(probe.passed and probe.u > limit for probe in self.probes)

    @property
    def bracket(self):
        return self.last_pass(), self.first_fail()

    @property
    def done(self):
        low, high = self.bracket
        if self.rounds >= self.max_rounds:
            return True
        return (low is not None and high is not None and high - low <= self.target
                and self.zero()[1] <= self.term)

    def next_probes(self):
        known = {round(probe.u, 16) for probe in self.probes}
        wanted = []
        for u in self._wanted():
            u = min(max(u, 0.0), self.length)
            if round(u, 16) not in known and u not in wanted:
                wanted.append(u)
        return wanted

    def _wanted(self):
        count = self.per_round
        passes = [probe.u for probe in self.probes if probe.passed]
        fails = [probe.u for probe in self.probes if not probe.passed]

        # first round
        if not self.probes:
            if self.guess is not None:
                offsets = [0.0] + [sign * self.step * 2 ** k for k in range(count) for sign in (-1, +1)]
                return [self.guess + offset for offset in offsets[:count]]
            return self._split(0.0, self.length, count)

        # only fails: walk or halve toward the passing end, which is probed itself once it is near
        if not passes:
            nearest = min(fails)
            if self.guess is not None:
                steps = sum(1 for u in fails if u <= self.guess + self.step)
                wanted = self._walk(nearest, max(steps - 1, 0), -1, count)
            else:
                wanted = self._split(0.0, nearest, count)
            return [0.0 if u <= max(self.target, nearest / 16) else u for u in wanted]

        # only passes: walk or halve toward the failing end
        low, high = self.bracket
        if not fails:
            farthest = max(passes)
            top = self.length
            if self.guess is not None:
                steps = sum(1 for u in passes if u >= self.guess - self.step)
                wanted = [min(u, (farthest + top) / 2) if self.fail_known else u
                          for u in self._walk(farthest, max(steps - 1, 0), +1, count)]
            else:
                wanted = self._split(farthest, top, count)
            if not self.fail_known:
                wanted = [top if u >= top - max(self.target, (top - farthest) / 16) else u for u in wanted]
            return wanted

        # bracketed
        estimate = self._estimate()
        if estimate is None:
            return self._split(low, high, count)
        zero, spread = estimate
        width = high - low
        kept = self._kept()
        if count == 1 and kept >= 2 and not self.abrupt:
            zero = self._illinois(kept)
        if count == 1:
            margin = width / 16 if spread > 2 * PS and width > 4 * PS else min(self.target / 8, width / 4)
            return [min(max(zero, low + margin), high - margin)]
        spacing = min(max(spread, self.target / 4), width / (count + 1))
        picks = [zero + (k - (count - 1) / 2) * spacing for k in range(count)]
        margin = min(spacing / 2, width / (2 * count + 2))
        return [min(max(u, low + margin), high - margin) for u in picks]

    def _walk(self, start, steps, sign, count):
        """count probes from start, each step twice the one before."""
        found, u = [], start
        for k in range(count):
            u += sign * self.step * 2 ** (steps + k)
            found.append(u)
        return found

    def _kept(self):
        """How many of the last probes, each placed by interpolation, fell on the same side in a row."""
        kept = 0
        for probe in reversed(self.probes):
            if not probe.interpolated or probe.passed != self.probes[-1].passed:
                break
            kept += 1
        return kept

    def _illinois(self, kept):
        """The straight-line zero of the bracket ends, the kept end's excess halved kept - 1 times."""
        low, high = self.bracket
        by_u = {probe.u: probe for probe in self.probes}
        below, above = by_u[low].excess, by_u[high].excess
        if self.probes[-1].passed:
            above *= 0.5 ** (kept - 1)
        else:
            below *= 0.5 ** (kept - 1)
        return low - below * (high - low) / (above - below)

    @staticmethod
    def _split(low, high, count):
        return [low + (high - low) * (k + 1) / (count + 1) for k in range(count)]

    def _estimate(self):
        """(u, spread) of the zero that the next probes aim at, or None where only halving is left."""
        low, high = self.bracket
        if not self.abrupt:
            return self.zero()

        # A fail end that never switched leaves the passes' rising excess, extrapolated to zero.
        passes = sorted((probe for probe in self.probes if probe.passed and probe.excess is not None and probe.u <= low),
                        key=lambda probe: probe.u)
        if len(passes) < 2:
            return None
        before, last = passes[-2], passes[-1]
        floor = min(probe.excess for probe in passes)
        if not (last.excess > before.excess and last.excess > floor / 2):
            return None
        zero = last.u - (last.u - before.u) * last.excess / (last.excess - before.excess)
        return (zero, zero - low) if low < zero < high else None

    @property
    def abrupt(self):
        """True where the bracket ends give no excess that agrees with their verdicts, so no zero can be interpolated."""
        low, high = self.bracket
        by_u = {probe.u: probe for probe in self.probes}
        below, above = by_u.get(low), by_u.get(high)
        return not (below is not None and above is not None and below.excess is not None and above.excess is not None
                    and below.excess <= 0 < above.excess and not above.glitch)

    def zero(self):
        """(u of the zero, bisection term). The term is inf where no zero can be given.

        The zero lies inside the bracket, so the term is never more than the distance from the
        point given to the far end of the bracket, even where the excess steps across zero.
        """
        low, high = self.bracket
        if low is None or high is None:
            return None, math.inf

        def within(zero, term):
            return zero, max(min(term, max(zero - low, high - zero)), FLOOR)

        if self.abrupt:
            return within((low + high) / 2, (high - low) / 2)
        by_u = {probe.u: probe for probe in self.probes}
        below, above = by_u[low], by_u[high]
        linear = inverse_interpolate([(low, below.excess), (high, above.excess)])
        others = [probe for probe in self.probes if probe.excess is not None and probe.u not in (low, high)
                  and not probe.glitch and (probe.passed == (probe.excess <= 0))]
        if not others:
            return within(linear, (high - low) / 2)
        third = min(others, key=lambda probe: min(abs(probe.u - low), abs(probe.u - high)))
        try:
            quadratic = inverse_interpolate([(low, below.excess), (high, above.excess), (third.u, third.excess)])
        except RayError:
            return within(linear, (high - low) / 2)
        if not low <= quadratic <= high:
            return within(linear, max(abs(quadratic - linear), (high - low) / 2))
        return within(quadratic, abs(quadratic - linear))

    def slope(self):
        """d(excess)/du at the zero, from the bracket ends, or None where the ray has no zero to interpolate."""
        low, high = self.bracket
        if low is None or high is None or self.abrupt:
            return None
        by_u = {probe.u: probe for probe in self.probes}
        return (by_u[high].excess - by_u[low].excess) / (high - low)

    def finish(self, notes):
        """The zero and bisection term, with a note in notes for each reason the ray is in doubt."""
        zero, term = self.zero()
        if self.failed:
            notes.append(f"{self.kind} ray: {self.failed}")
        if self.nonmonotone:
            notes.append(f"{self.kind} ray is non-monotone")
        if zero is None:
            notes.append(f"{self.kind} ray found no pass-fail bracket")
        return zero, term

    def nearest(self, count=2):
        """The probes that the time-step rerun repeats: the bracket ends of an abrupt ray, else the two
        switching probes nearest the zero."""
        zero, _ = self.zero()
        if zero is not None and self.abrupt:
            low, high = self.bracket
            return [probe for probe in self.probes if probe.u in (low, high)][:2]
        switching = [probe for probe in self.probes if probe.excess is not None]
        return sorted(switching, key=lambda probe: abs(probe.u - zero))[:count] if zero is not None else []
