import pytest

from blameshift.interp import InterpolationError, bilinear, linear

# Every corner differs and the surface is not a plane, so a swapped axis or weight shows.
SLEWS = [1.0, 2.0, 4.0]
LOADS = [10.0, 20.0, 40.0]
TABLE = [[1.0, 2.0, 5.0],
         [3.0, 7.0, 11.0],
         [13.0, 17.0, 23.0]]


@pytest.mark.parametrize("x, y, expected", [
    (1.25, 17.5, 2.8125),
    (1.5, 15.0, 3.25),
    (3.5, 25.0, 15.875),
    (3.0, 30.0, 14.5),
])
def test_between_points(x, y, expected):
    assert bilinear(SLEWS, LOADS, TABLE, x, y) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("x, y, expected", [
    (2.0, 40.0, 11.0),
    (4.0, 20.0, 17.0),
    (4.0, 40.0, 23.0),
    (1.0, 10.0, 1.0),
])
def test_on_points(x, y, expected):
    assert bilinear(SLEWS, LOADS, TABLE, x, y) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("x, y, expected", [
    (5.0, 50.0, 32.5),
    (0.5, 5.0, 0.25),
])
def test_beyond_ends(x, y, expected):
    assert bilinear(SLEWS, LOADS, TABLE, x, y) == pytest.approx(expected, rel=1e-12)


def test_linear_last_interval():
    assert linear(SLEWS, [1.0, 3.0, 13.0], 3.5) == pytest.approx(10.5, rel=1e-12)


# bad tables

def test_short_row_fails():
    with pytest.raises(InterpolationError, match="shape"):
        bilinear(SLEWS, LOADS, [[1.0, 2.0, 5.0], [3.0, 7.0], [13.0, 17.0, 23.0]], 1.5, 15.0)


def test_missing_row_fails():
    with pytest.raises(InterpolationError, match="shape"):
        bilinear(SLEWS, LOADS, TABLE[:2], 1.5, 15.0)


@pytest.mark.parametrize("slews, loads", [
    ([1.0, 2.0, 2.0], LOADS),
    (SLEWS, [10.0, 40.0, 20.0]),
])
def test_index_that_does_not_rise_fails(slews, loads):
    with pytest.raises(InterpolationError, match="must rise"):
        bilinear(slews, loads, TABLE, 1.5, 15.0)


def test_single_point_axis_fails():
    with pytest.raises(InterpolationError, match="two index points"):
        linear([1.0], [1.0], 1.0)
