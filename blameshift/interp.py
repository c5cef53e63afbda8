"""Bilinear interpolation in a two-axis table, as static timing reads Liberty."""

import bisect

from . import BlameshiftError


class InterpolationError(BlameshiftError):
    pass


def _interval(axis, value):
    if len(axis) < 2:
        raise InterpolationError("an axis needs at least two index points")
    if any(later <= earlier for earlier, later in zip(axis, axis[1:])):
        raise InterpolationError(f"index points must rise: {axis}")
    position = bisect.bisect_right(axis, value) - 1
    return min(max(position, 0), len(axis) - 2)


def bilinear(index_1, index_2, values, x, y):
    """values[i][j] at (index_1[i], index_2[j]); extrapolates linearly beyond the ends."""
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise InterpolationError("table shape does not match its index points")
    i, j = _interval(index_1, x), _interval(index_2, y)
    x0, x1, y0, y1 = index_1[i], index_1[i + 1], index_2[j], index_2[j + 1]
    u, v = (x - x0) / (x1 - x0), (y - y0) / (y1 - y0)
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def linear(index_1, values, x):
    if len(values) != len(index_1):
        raise InterpolationError("table shape does not match its index points")
    i = _interval(index_1, x)
    x0, x1 = index_1[i], index_1[i + 1]
    u = (x - x0) / (x1 - x0)
    return (1 - u) * values[i] + u * values[i + 1]
