import math

import pytest

from blameshift.contour import PS, ContourError, Segment, refine

SHARE, FLOOR = 0.025, 1 * PS
H_TOP, SPAN = 40 * PS, 40 * PS


def picoseconds(value):
    return pytest.approx(value * PS, rel=1e-9, abs=1e-9 * PS)


class Parabolas:
    """A convex contour of two parabolas, each meeting its asymptote at its end point. On the setup side
    s rises by setup_rise over the 40 ps from h = 40 ps down to the knee at h = 0, and on the hold side h
    falls by hold_fall over the 40 ps of s after the knee. A chord misses its midpoint by a quarter of the
    segment's rise or fall, so every halving cuts the miss to a quarter. With s_inf at 10 ps the values stay
    under 40 ps, where the 1 ps floor is the limit."""

    def __init__(self, setup_rise, hold_fall, missing=(), s_inf=10.0):
        self.setup_rise, self.hold_fall, self.missing = setup_rise * PS, hold_fall * PS, missing
        self.s_inf = s_inf * PS
        self.knee = (self.s_inf + self.setup_rise, 0.0)
        self.calls = []

    def points(self):
        s_knee, h_knee = self.knee
        return [("setup", self.s_inf, H_TOP), ("knee", s_knee, h_knee), ("hold", s_knee + SPAN, -self.hold_fall)]

    def s(self, h):
        return self.s_inf + self.setup_rise * ((H_TOP - h) / SPAN) ** 2

    def h(self, s):
        return -self.hold_fall + self.hold_fall * ((self.knee[0] + SPAN - s) / SPAN) ** 2

    def trace(self, wanted):
        self.calls.append(wanted)
        return [None if side in self.missing else (self.s(line) if side == "setup" else self.h(line))
                for side, line, _, _ in wanted]


@pytest.mark.parametrize("side, rise, joined", [("setup", 4.4, True), ("setup", 3.6, False), ("hold", 4.4, True),
                                                ("hold", 3.6, False)])
def test_midpoint_joins_past_1ps(side, rise, joined):
    contour = Parabolas(rise if side == "setup" else 0.0, rise if side == "hold" else 0.0)

    points, record, _ = refine(contour.points(), contour.trace, 1, SHARE, FLOOR)

    entry = record[f"{side}_{'branch' if joined else 'midpoint'}_1"]
    assert entry["miss"] == picoseconds(rise / 4)
    assert entry["joined"] is joined
    assert len(points) == (4 if joined else 3)
    if joined and side == "setup":
        assert points[1] == ("setup_branch_1", picoseconds(10 + 1.1), picoseconds(20))
    if joined and side == "hold":
        assert points[2] == ("hold_branch_1", picoseconds(30), picoseconds(-4.4 + 1.1))


@pytest.mark.parametrize("rise, joined", [(9.6, False), (10.8, True)])
def test_midpoint_joins_past_a_fortieth_of_its_value(rise, joined):
    # At s near 102 ps the limit is 2.56 ps for a 2.4 ps miss and 2.57 ps for a 2.7 ps miss.
    contour = Parabolas(rise, 0.0, s_inf=100.0)

    _, record, _ = refine(contour.points(), contour.trace, 1, SHARE, FLOOR)

    entry = record[f"setup_{'branch' if joined else 'midpoint'}_1"]
    assert entry["miss"] == picoseconds(rise / 4)
    assert entry["limit"] == picoseconds(0.025 * (100 + rise / 4))


# A 17.6 ps rise misses by 4.4 ps, its halves by 1.1 ps and its quarters by 0.275 ps.
@pytest.mark.parametrize("passes, unmet, added, traced", [
    (1, [("setup..knee", 4.4)], 1, 1),
    (2, [("setup..setup_branch_1", 1.1), ("setup_branch_1..knee", 1.1)], 3, 2),
    (3, [], 3, 3),
    (5, [], 3, 3)])
def test_passes_limit_the_refinement(passes, unmet, added, traced):
    contour = Parabolas(17.6, 0.0)

    points, _, missed = refine(contour.points(), contour.trace, passes, SHARE, FLOOR)

    assert [(name, miss) for name, miss, _ in missed] == [(name, picoseconds(miss)) for name, miss in unmet]
    assert [limit for _, _, limit in missed] == [picoseconds(1.0)] * len(unmet)
    assert len(points) == 3 + added
    assert len(contour.calls) == traced


def test_ray_without_a_zero_leaves_its_segment_unmet():
    contour = Parabolas(4.4, 4.4, missing=("setup",))

    points, record, unmet = refine(contour.points(), contour.trace, 3, SHARE, FLOOR)

    assert [point[0] for point in points] == ["setup", "knee", "hold_branch_1", "hold"]
    assert record["setup_midpoint_1"]["value"] is None
    assert [(name, miss) for name, miss, _ in unmet] == [("setup..knee", math.inf)]
    assert math.isnan(unmet[0][2])


def test_record_names_joined_rays_branches_and_held_ones_midpoints():
    contour = Parabolas(4.4, 3.6)

    points, record, _ = refine(contour.points(), contour.trace, 1, SHARE, FLOOR, {"setup": 3, "hold": 5})

    assert contour.calls == [[("setup", picoseconds(20), picoseconds(12.2), 4),
                              ("hold", picoseconds(34.4), picoseconds(-1.8), 6)]]
    assert set(record) == {"setup_branch_4", "hold_midpoint_6"}
    assert record["setup_branch_4"]["joined"] and not record["hold_midpoint_6"]["joined"]
    assert [point[0] for point in points] == ["setup", "setup_branch_4", "knee", "hold"]


def test_segment_without_extent_has_no_chord():
    segment = Segment(("setup_branch_1", 12 * PS, 20 * PS), ("setup_branch_2", 14 * PS, 20 * PS), "setup")

    with pytest.raises(ContourError, match="setup_branch_1..setup_branch_2 has no extent"):
        segment.chord(20 * PS)
