"""Table interpolation"""

import math

import pytest

from anark.timing.interp import InterpolationError, axis_interval, interpolate, interpolate1

# Every cell of this table has four different corners
INDEX_1 = [10.0, 20.0, 40.0]
INDEX_2 = [1.0, 2.0, 4.0]
VALUES = [
    [1.0, 2.0, 4.0],
    [3.0, 7.0, 8.0],
    [6.0, 5.0, 13.0],
]


def value(x, y):
    return interpolate(INDEX_1, INDEX_2, VALUES, x, y)


def test_grid_points():
    print("interp: grid points return the table")
    for i, x in enumerate(INDEX_1):
        for j, y in enumerate(INDEX_2):
            assert value(x, y) == VALUES[i][j]


def test_first_interval_both_axes():
    print("interp: off the grid in the first interval of both axes")
    # dx = 0.25, dy = 0.5 on corners 1, 3, 7, 2
    # 0.75*0.5*1 + 0.25*0.5*3 + 0.25*0.5*7 + 0.75*0.5*2 = 2.375
    assert value(12.5, 1.5) == pytest.approx(2.375, abs=1e-12)


def test_last_interval_both_axes():
    print("interp: off the grid in the last interval of both axes")
    # dx = 0.25, dy = 0.75 on corners 7, 5, 13, 8
    # 0.75*0.25*7 + 0.25*0.25*5 + 0.25*0.75*13 + 0.75*0.75*8 = 8.5625
    assert value(25.0, 3.5) == pytest.approx(8.5625, abs=1e-12)

    # dx = 0.75, dy = 0.75 on the same corners
    # 0.0625*7 + 0.1875*5 + 0.5625*13 + 0.1875*8 = 10.1875
    assert value(35.0, 3.5) == pytest.approx(10.1875, abs=1e-12)


def test_axes_are_not_swapped():
    print("interp: index_1 runs down the rows and index_2 along them")
    transposed = [list(column) for column in zip(*VALUES)]
    swapped = interpolate(INDEX_1, INDEX_2, transposed, 25.0, 3.5)
    # Corners 7, 8, 13, 5 in the swapped table give 7.0625, not 8.5625
    assert swapped == pytest.approx(7.0625, abs=1e-12)
    assert value(25.0, 3.5) != pytest.approx(swapped)


def test_mixed_intervals():
    print("interp: first interval on index_1, last on index_2")
    # dx = 0.5, dy = 0.5 on corners 2, 7, 8, 4, so the mean 5.25
    assert value(15.0, 3.0) == pytest.approx(5.25, abs=1e-12)


def test_extrapolation_above_both_axes():
    print("interp: above the grid the last intervals extend linearly")
    # dx = (50-20)/20 = 1.5, dy = (5-2)/2 = 1.5 on corners 7, 5, 13, 8
    # 0.25*7 - 0.75*5 + 2.25*13 - 0.75*8 = 21.25
    assert value(50.0, 5.0) == pytest.approx(21.25, abs=1e-12)
    assert value(50.0, 5.0) != value(40.0, 4.0)


def test_extrapolation_below_both_axes():
    print("interp: below the grid the first intervals extend linearly")
    # dx = -0.5, dy = -0.5 on corners 1, 3, 7, 2
    # 2.25*1 - 0.75*3 + 0.25*7 - 0.75*2 = 0.25
    assert value(5.0, 0.5) == pytest.approx(0.25, abs=1e-12)


def test_extrapolation_on_one_axis():
    print("interp: inside on index_1, below on index_2")
    # dx = 0.5, dy = -0.5 on corners 3, 6, 5, 7
    # 0.75*3 + 0.75*6 - 0.25*5 - 0.25*7 = 3.75
    assert value(30.0, 0.5) == pytest.approx(3.75, abs=1e-12)


def test_one_dimension():
    print("interp1: inside, in the last interval and outside")
    index = [10.0, 20.0, 40.0]
    values = [3.0, 7.0, 5.0]
    assert interpolate1(index, values, 20.0) == 7.0
    assert interpolate1(index, values, 15.0) == pytest.approx(5.0)
    assert interpolate1(index, values, 35.0) == pytest.approx(5.5)
    assert interpolate1(index, values, 50.0) == pytest.approx(4.0)
    assert interpolate1(index, values, 0.0) == pytest.approx(-1.0)


def test_single_point_axis():
    print("interp: a one-point axis reduces to one dimension")
    assert interpolate([10.0], [1.0, 2.0], [[3.0, 5.0]], 99.0, 1.5) == pytest.approx(4.0)
    assert interpolate([10.0, 20.0], [1.0], [[3.0], [5.0]], 25.0, 7.0) == pytest.approx(6.0)
    assert interpolate1([10.0], [3.0], -4.0) == 3.0


def test_axis_interval_clamps_to_end_intervals():
    print("interp: interval search")
    assert axis_interval(INDEX_1, 5.0) == 0
    assert axis_interval(INDEX_1, 10.0) == 0
    assert axis_interval(INDEX_1, 20.0) == 1
    assert axis_interval(INDEX_1, 39.9) == 1
    assert axis_interval(INDEX_1, 40.0) == 1
    assert axis_interval(INDEX_1, 400.0) == 1


def test_bad_tables_fail():
    print("interp: bad tables and points raise")
    with pytest.raises(InterpolationError):
        interpolate(INDEX_1, INDEX_2, VALUES[:2], 15.0, 1.5)
    with pytest.raises(InterpolationError):
        interpolate(INDEX_1, INDEX_2, [row[:2] for row in VALUES], 15.0, 1.5)
    with pytest.raises(InterpolationError):
        interpolate([10.0, 10.0, 40.0], INDEX_2, VALUES, 15.0, 1.5)
    with pytest.raises(InterpolationError):
        interpolate(INDEX_1, [4.0, 2.0, 1.0], VALUES, 15.0, 1.5)
    with pytest.raises(InterpolationError):
        interpolate(INDEX_1, INDEX_2, [[1.0, 2.0, math.nan]] + VALUES[1:], 15.0, 1.5)
    with pytest.raises(InterpolationError):
        interpolate(INDEX_1, INDEX_2, VALUES, math.nan, 1.5)
    with pytest.raises(InterpolationError):
        interpolate(INDEX_1, INDEX_2, VALUES, 15.0, math.inf)
    with pytest.raises(InterpolationError):
        interpolate1([10.0, 20.0], [1.0], 15.0)
    with pytest.raises(InterpolationError):
        interpolate1([], [], 15.0)
