"""Table interpolation"""

import math
from bisect import bisect_right
from numbers import Real


class InterpolationError(ValueError):
    pass


def _check_axis(index, what):
    if not index:
        raise InterpolationError(f"{what} is empty")
    if any(not math.isfinite(value) for value in index):
        raise InterpolationError(f"{what} holds a non-finite value: {list(index)}")
    if any(later <= earlier for earlier, later in zip(index, index[1:])):
        raise InterpolationError(f"{what} is not strictly increasing: {list(index)}")


def _check_point(value, what):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise InterpolationError(f"{what} {value!r} is not a finite number")


def axis_interval(index, value):
    """Lower point of the interval used for value, clamped to the end intervals."""
    if len(index) == 1 or value <= index[0]:
        return 0
    if value >= index[-1]:
        return len(index) - 2
    return bisect_right(index, value) - 1


def _fraction(index, value):
    # Points past either end reuse the end interval, so the table is extrapolated
    # along its last slope as OpenSTA does, never clamped.
    if len(index) == 1:
        return 0, 0.0
    lower = axis_interval(index, value)
    return lower, (value - index[lower]) / (index[lower + 1] - index[lower])


def interpolate1(index, values, x):
    index = list(index)
    values = list(values)
    _check_axis(index, "index")
    if len(values) != len(index):
        raise InterpolationError(f"{len(values)} values for an index of {len(index)}")
    _check_point(x, "x")
    if any(not math.isfinite(value) for value in values):
        raise InterpolationError("table holds a non-finite value")
    if len(index) == 1:
        return float(values[0])
    lower, fraction = _fraction(index, x)
    return (1 - fraction) * values[lower] + fraction * values[lower + 1]


def interpolate(index_1, index_2, values, x, y):
    """Bilinear value at x on index_1 (rows) and y on index_2 (columns)."""
    index_1 = list(index_1)
    index_2 = list(index_2)
    _check_axis(index_1, "index_1")
    _check_axis(index_2, "index_2")
    rows = [list(row) for row in values]
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise InterpolationError(f"values are not {len(index_1)} by {len(index_2)}")
    if any(not math.isfinite(value) for row in rows for value in row):
        raise InterpolationError("table holds a non-finite value")
    _check_point(x, "x")
    _check_point(y, "y")

    # Reduce a single-point axis to one dimension
    if len(index_1) == 1:
        return interpolate1(index_2, rows[0], y)
    if len(index_2) == 1:
        return interpolate1(index_1, [row[0] for row in rows], x)

    i, dx = _fraction(index_1, x)
    j, dy = _fraction(index_2, y)
    return ((1 - dx) * (1 - dy) * rows[i][j]
            + dx * (1 - dy) * rows[i + 1][j]
            + dx * dy * rows[i + 1][j + 1]
            + (1 - dx) * dy * rows[i][j + 1])
