"""Grid refinement"""

import math

from anark.timing.refine import refine

NAMES = ("value",)


def counting(function):
    calls = []

    def measure(points):
        calls.extend(points)
        return [{"value": function(x, y)} for x, y in points]

    return measure, calls


def test_plane_needs_no_points():
    print("refine: a bilinear surface adds nothing")
    measure, calls = counting(lambda x, y: 10 + 2 * x + 3 * y + 0.01 * x * y)
    refined = refine(measure, [5, 10, 20, 40], [1, 2, 4], NAMES)
    assert refined.added == [0, 0]
    assert refined.misses == []
    assert len(refined.index_1) == 4 and len(refined.index_2) == 3


def test_bend_adds_a_point_in_its_interval():
    print("refine: a bend in the last slew interval adds its midpoint")
    measure, _ = counting(lambda x, y: 50 + y + (0 if x <= 30 else 4 * (x - 30)))
    refined = refine(measure, [5, 10, 20, 40], [1, 2, 4], NAMES)
    assert 30 in refined.index_1
    assert refined.added[1] == 0
    assert refined.misses == []


def test_refinement_stops_at_its_count():
    print("refine: a curve that always misses stops after three points an axis")
    measure, _ = counting(lambda x, y: 100 * math.sqrt(x) * math.sqrt(y))
    refined = refine(measure, [0.01, 100], [0.01, 100], NAMES, limit=3)
    assert refined.added == [3, 3]
    assert len(refined.index_1) == 5 and len(refined.index_2) == 5
    assert refined.misses, "a table that still misses must report its misses"
    worst = max(refined.misses, key=lambda miss: miss.error)
    assert worst.error > 2.0


def test_limit_just_past_half_bound():
    print("refine: an error just past half the bound adds a point, just under it does not")
    # midpoint error of a parabola x^2 over [0, 2] at y=0 is 1.0; half of a 2 ps bound is 1 ps
    for scale, expected in ((1.02, 1), (0.98, 0)):
        measure, _ = counting(lambda x, y, s=scale: s * x * x + 1000)
        refined = refine(measure, [0, 2], [0, 1], NAMES, bound_pct=0.0001, bound_ps=2.0, limit=1)
        assert refined.added[0] == expected, (scale, refined.added)
