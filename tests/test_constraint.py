"""Constraint search and its criteria"""

import math

import numpy
import pytest

from anark.arcs import ArcError
from anark.timing.constraint import (
    INNER_WIDTH, RESOLUTION, STEPS, Constraints, Outcome, Search, SearchError, Trace, Trial, along, predicted, run_searches,
    settle,
)
from anark.testbench.stimulus import PS, Placed, placed_points


# searches against a made-up cell whose limit is known

class FakeTrial:
    def __init__(self, value):
        self.deck = value


class FakePool:
    def __init__(self):
        self.decks = 0

    def run(self, decks):
        self.decks += len(decks)
        return decks


class FakeCell:
    """A cell whose trial works from its limit up, with a pushout figure where shape says so."""

    def __init__(self, limit, shape=None):
        self.limit = limit
        self.shape = shape

    def judge(self, trial, result, reference=None):
        figure = self.shape(result - self.limit) if self.shape else None
        return Outcome(result >= self.limit, figure=figure)


def pushout(offset):
    """A steep pushout near the limit, with no figure 2 ps below it where the output never switches."""
    if offset < -2 * PS:
        return None
    return 1.0 - 0.4 * offset / PS + 0.05 * (offset / PS) ** 2 if offset < 0 else math.exp(-0.35 * offset / PS)


def search(limit, low, high, full=None, shape=None):
    found = Search(("case",), FakeTrial, low, high, full or (low, high))
    run_searches(FakePool(), FakeCell(limit, shape), [found])
    return found


def test_bisection_finds_the_limit():
    print("search: bisection ends within 0.2 ps above the limit")
    found = search(13.37 * PS, -100 * PS, 100 * PS)
    assert found.passing >= 13.37 * PS
    assert found.passing - 13.37 * PS <= 0.2 * PS
    assert found.passing - found.failing <= 0.2 * PS


def test_search_that_cannot_close_fails():
    print("search: a bracket too wide to close to 0.2 ps in 12 steps is an error")
    with pytest.raises(SearchError, match="still wider"):
        search(1.0 * PS, -1e6 * PS, 1e6 * PS)


@pytest.mark.parametrize("limit", [3.37 * PS, -3.37 * PS, 7.9 * PS])
def test_trial_whose_output_never_switches_is_halved(limit):
    print(f"search: no figure on either side, limit {limit / PS:g} ps, found by halving")
    found = search(limit, -8 * PS, 8 * PS)
    assert 0 <= found.passing - limit <= RESOLUTION
    assert found.steps == math.ceil(math.log2(16 / 0.2))


@pytest.mark.parametrize("limit", [3.37 * PS, -3.37 * PS, 0.61 * PS, 1.7 * PS])
def test_figures_close_faster_than_halving(limit):
    print(f"search: a pushout figure steers the steps to the limit at {limit / PS:g} ps")
    found = search(limit, -4 * PS, 6 * PS, shape=pushout)
    halved = search(limit, -4 * PS, 6 * PS)
    print(f"search: {found.trials} trials with figures, {halved.trials} by halving")
    assert 0 <= found.passing - limit <= RESOLUTION
    assert found.passing - found.failing <= RESOLUTION
    assert found.trials < halved.trials


@pytest.mark.parametrize("shape", [
    lambda offset: 0.5 if offset >= 0 else 2.0,
    lambda offset: 0.0 if offset >= 0 else None,
    lambda offset: (0.02 + 1e-4 * offset / PS) if offset >= 0 else None,
    lambda offset: 1.0 + 1e-3 * offset / PS if offset < 0 else 1.0 - 1e-3 * offset / PS,
], ids=["flat both sides", "floored", "wrong slope", "plateau at the bound"])
def test_misleading_figures_still_close(shape):
    print("search: figures that mislead the steps still close within the step count")
    for limit in (2.91 * PS, -6.3 * PS):
        found = search(limit, -8 * PS, 8 * PS, shape=shape)
        assert 0 <= found.passing - limit <= RESOLUTION
        assert found.steps <= STEPS


@pytest.mark.parametrize("limit", [-500 * PS, 500 * PS])
def test_bracket_whose_ends_agree_fails(limit):
    print(f"search: both ends agree with the limit at {limit / PS:g} ps")
    with pytest.raises(SearchError):
        search(limit, -100 * PS, 100 * PS)


@pytest.mark.parametrize("limit,extensions", [(-40 * PS, 2), (40 * PS, 2), (-99 * PS, 3), (99 * PS, 3)])
def test_neighbour_bracket_extends_toward_the_limit(limit, extensions):
    print(f"search: a neighbour's bracket that misses the limit at {limit / PS:g} ps widens toward it")
    found = search(limit, -5 * PS, 5 * PS, full=(-100 * PS, 100 * PS))
    assert found.extensions == extensions
    assert 0 <= found.passing - limit <= 0.2 * PS


@pytest.mark.parametrize("limit", [-150 * PS, 150 * PS])
def test_limit_outside_the_full_bracket_fails_after_extending(limit):
    print(f"search: a limit at {limit / PS:g} ps outside the full bracket fails once the full end agrees")
    with pytest.raises(SearchError):
        search(limit, -5 * PS, 5 * PS, full=(-100 * PS, 100 * PS))


def test_failed_trial_fails_the_search():
    print("search: a trial that cannot be judged stops the search")

    class Broken(FakeCell):
        def judge(self, trial, result, reference=None):
            raise KeyError("v(qn)")

    with pytest.raises(KeyError):
        run_searches(FakePool(), Broken(0), [Search(("case",), FakeTrial, -1 * PS, 1 * PS, (-1 * PS, 1 * PS))])


# criteria on made-up waveforms

class Corner:
    vdd = 0.7


class Thresholds:
    delay = 0.5


class Bench:
    corner = Corner()
    thresholds = Thresholds()

    def level(self, fraction):
        return fraction * self.corner.vdd


class Result:
    def __init__(self, time, value):
        self.vectors = {"time": time, "v(qn)": value}


def judge(time, value, kind, expected, reference=None):
    constraints = Constraints.__new__(Constraints)
    constraints.bench = Bench()
    trial = Trial(deck=type("D", (), {"name": "case"})(), kind=kind, launch=100 * PS,
                  start=50 * PS, stop=600 * PS, expected={"QN": expected}, outputs=["QN"])
    return constraints.judge(trial, Result(numpy.array(time), numpy.array(value)), reference)


def falling(at):
    return [0, 50 * PS, at - 10 * PS, at + 10 * PS, 600 * PS], [0.7, 0.7, 0.7, 0.0, 0.0]


@pytest.mark.parametrize("arrival,works", [(65.9, True), (66.1, False)])
def test_arrival_just_past_ten_percent(arrival, works):
    print(f"criterion: arrival {arrival} ps against a 60 ps reference")
    time, value = falling(100 * PS + arrival * PS)
    outcome = judge(time, value, "change", "fall", reference=60 * PS)
    assert outcome.works is works
    assert outcome.arrival == pytest.approx(arrival * PS, abs=1e-15)


@pytest.mark.parametrize("glitch,works", [(0.069, True), (0.071, False)])
def test_glitch_just_past_ten_percent(glitch, works):
    print(f"criterion: a glitch of {glitch} V on a 0.7 V swing")
    time = [0, 50 * PS, 200 * PS, 210 * PS, 220 * PS, 600 * PS]
    value = [0.7, 0.7, 0.7, 0.7 - glitch, 0.7, 0.7]
    assert judge(time, value, "keep", "still").works is works


def test_output_that_never_arrives_fails():
    print("criterion: an output that stays put does not take the new value")
    time, value = [0, 600 * PS], [0.7, 0.7]
    assert not judge(time, value, "change", "fall", reference=60 * PS).works


def test_unset_state_is_an_error():
    print("criterion: an output away from its rail before the trial is an error, not a fail")
    time, value = [0, 600 * PS], [0.35, 0.35]
    with pytest.raises(ArcError):
        judge(time, value, "keep", "still")


def test_missing_vector_is_an_error():
    print("criterion: a trial without its output waveform is an error")
    constraints = Constraints.__new__(Constraints)
    constraints.bench = Bench()
    trial = Trial(deck=None, kind="keep", launch=0, start=0, stop=1, expected={"QN": "still"}, outputs=["QN"])
    result = type("R", (), {"vectors": {"time": numpy.array([0.0, 1.0])}})()
    with pytest.raises(KeyError):
        constraints.judge(trial, result)


def test_trace_crossing_both_directions():
    print("criterion: crossings by linear interpolation")
    trace = Trace(numpy.array([0.0, 1.0, 2.0, 3.0]), numpy.array([0.0, 1.0, 1.0, 0.0]))
    assert trace.crossing(0.5, "rise", 0.0) == pytest.approx(0.5)
    assert trace.crossing(0.5, "fall", 0.0) == pytest.approx(2.5)
    assert trace.crossing(0.5, "rise", 1.5) is None


# pulses

def test_pulse_shorter_than_its_edges_is_a_clipped_triangle():
    print("pulse: 10 ps wide with 25 ps ramps peaks at 70% of the swing")
    edges = [Placed("CLK", 1, 100 * PS, 20 * PS), Placed("CLK", 0, 110 * PS, 20 * PS)]
    points = placed_points(0, edges, 0.7)
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert points[1] == (pytest.approx(87.5 * PS), 0.0)
    assert points[2] == (pytest.approx(105 * PS), pytest.approx(0.49))
    assert points[3] == (pytest.approx(122.5 * PS), 0.0)


def test_pulse_as_wide_as_its_ramp_is_a_trapezoid():
    print("pulse: 25 ps wide with 25 ps ramps reaches the rail")
    edges = [Placed("CLK", 1, 100 * PS, 20 * PS), Placed("CLK", 0, 125 * PS, 20 * PS)]
    points = placed_points(0, edges, 0.7)
    assert max(value for _, value in points) == pytest.approx(0.7)


@pytest.mark.parametrize("edges", [
    [Placed("CLK", 1, 100 * PS, 20 * PS), Placed("CLK", 0, 100 * PS, 20 * PS)],
    [Placed("CLK", 1, 100 * PS, 20 * PS), Placed("CLK", 0, 110 * PS, 40 * PS)],
    [Placed("CLK", 0, 100 * PS, 20 * PS)],
])
def test_impossible_pulses_fail(edges):
    print("pulse: zero width, unequal clipped slews and an edge to the present level fail")
    with pytest.raises(ValueError):
        placed_points(0, edges, 0.7)


def test_output_that_leaves_its_new_rail_fails():
    print("criterion: an output that arrives and is then pulled back past 10% fails")
    time = [0, 50 * PS, 150 * PS, 170 * PS, 300 * PS, 310 * PS, 320 * PS, 600 * PS]
    value = [0.7, 0.7, 0.7, 0.0, 0.0, 0.08, 0.0, 0.0]
    assert not judge(time, value, "change", "fall", reference=60 * PS).works
    value[5] = 0.06
    assert judge(time, value, "change", "fall", reference=60 * PS).works


def roles(group, **pins):
    return {
        "storage": {"group": group},
        "inputs": list(pins),
        "pins": {pin: {"role": role} for pin, role in pins.items()},
    }


def test_constraint_support():
    print("constraints: which cells can be measured yet")
    from anark.timing.constraint import unsupported

    assert unsupported(roles("ff", CLK="clock", D="data")) is None
    assert unsupported(roles("latch", CLK="clock", D="data")) is None
    assert unsupported(roles("clock_gate", CLK="clock", ENA="clock_gate_enable", SE="clock_gate_test")) is None
    assert unsupported(roles("ff", CLK="clock", D="data", SE="scan_enable", SI="scan_in")) is None
    assert unsupported(roles("ff", CLK="clock", D="data", RESETN="clear", SETN="preset")) is None
    assert "nokit_group" in unsupported(roles("nokit_group", CLK="clock", D="data"))
    assert "latch" in unsupported(roles("latch", CLK="clock", D="data", RN="clear"))
    assert "Z" in unsupported(roles("ff", CLK="clock", D="data", Z="bus_hold"))


def test_ends_in_the_wrong_order_fail():
    print("search: a bracket whose low end works and high end fails is refused")

    class Backwards(FakeCell):
        def judge(self, trial, result, reference=None):
            return Outcome(result <= self.limit)

    with pytest.raises(SearchError):
        run_searches(FakePool(), Backwards(0), [Search(("case",), FakeTrial, -5 * PS, 5 * PS, (-100 * PS, 100 * PS))])


class Scenario:
    def __init__(self, kind, value):
        self.kind = kind
        self.deck = (kind, value)


class TwoLimits:
    def __init__(self, change, keep):
        self.limits = {"change": change, "keep": keep}
        self.runs = []

    def judge(self, trial, result, reference=None):
        kind, value = result
        self.runs.append((kind, value))
        return Outcome(value >= self.limits[kind])


@pytest.mark.parametrize("change,keep", [(10 * PS, 5 * PS), (5 * PS, 10 * PS)])
def test_second_trial_keeps_the_larger_limit_in_both_orders(change, keep):
    print(f"settle: the first trial needs {change / PS:g} ps, the second {keep / PS:g} ps")
    cell = TwoLimits(change, keep)
    search = Search(("hold",), lambda value: Scenario("change", value), -100 * PS, 100 * PS, (-100 * PS, 100 * PS))
    run_searches(FakePool(), cell, [search])
    settle(FakePool(), cell, [(search, lambda value: Scenario("keep", value), None, 2 * PS)])
    assert max(change, keep) <= search.passing <= max(change, keep) + RESOLUTION
    seconds = [value for kind, value in cell.runs if kind == "keep"]
    firsts = [value for kind, value in cell.runs if kind == "change"]
    print(f"settle: {len(firsts)} first trials, {len(seconds)} second trials")
    assert min(seconds) >= change, "the second trial runs only where the first works"
    if keep <= change:
        assert len(seconds) == 1, "a second trial that works at the first limit is run once"


def test_straddle_that_is_not_monotonic_fails():
    print("search: a straddled pair whose lower value works and upper fails is refused")
    found = Search(("case",), FakeTrial, -1 * PS, 1 * PS, (-1 * PS, 1 * PS))
    found.state, found.failing, found.passing, found.last = "step", -1 * PS, 1 * PS, 2
    found.record(-0.1 * PS, True, 0.9)
    found.record(0.1 * PS, False, 1.1)
    with pytest.raises(SearchError, match="not monotonic"):
        found.advance()


# predicted brackets

SLEWS = [5 * PS, 20 * PS, 80 * PS, 200 * PS]


@pytest.mark.parametrize("left,below", [(10 * PS, 4 * PS), (4 * PS, 10 * PS)])
def test_inner_bracket_in_both_orders_of_unequal_neighbours(left, below):
    print(f"predict: neighbours {left / PS:g} and {below / PS:g} ps around a corner of 1 ps")
    limits = {(0, 0): 1 * PS, (1, 0): left, (0, 1): below}
    low, high = predicted(limits, SLEWS, SLEWS, 1, 1)
    centre = left + below - 1 * PS
    assert (low + high) / 2 == pytest.approx(centre)
    assert high - low == pytest.approx(2 * (INNER_WIDTH[0] * PS + INNER_WIDTH[1] * 15 * PS))


def test_inner_bracket_follows_the_twist_of_its_neighbours():
    print("predict: a twist in the cell before carries over, scaled to the slew step")
    limits = {(a, b): (a + b) * PS for a in range(3) for b in range(2)}
    limits[(1, 1)] += 1 * PS
    low, high = predicted(limits, SLEWS, SLEWS, 2, 1)
    root = [math.sqrt(slew) for slew in SLEWS]
    twist = 1 * PS * (root[2] - root[1]) / (root[1] - root[0])
    plain = limits[(1, 1)] + limits[(2, 0)] - limits[(1, 0)]
    assert (low + high) / 2 == pytest.approx(plain + twist)


@pytest.mark.parametrize("values", [[10 * PS, 6 * PS], [6 * PS, 10 * PS]])
def test_edge_bracket_extends_in_root_slew(values):
    print(f"predict: an edge line {[round(value / PS) for value in values]} ps extended to 80 ps")
    low, high = along(values, SLEWS)
    root = [math.sqrt(slew) for slew in SLEWS]
    expected = values[1] + (values[1] - values[0]) * (root[2] - root[1]) / (root[1] - root[0])
    assert (low + high) / 2 == pytest.approx(expected)
    low, high = along(values[:1], SLEWS)
    assert (low + high) / 2 == pytest.approx(values[0])
