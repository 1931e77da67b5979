"""Setup, hold and pulse width by bisection"""

from dataclasses import dataclass, field

import numpy

from anark.errors import AnarkError
from anark.arcs import ArcError
from anark.testbench import PS, Placed, node

REACH_HOLD = 100 * PS
REACH_SLEW = 10 * PS
LEAD = 20 * PS
SETTLE = 300 * PS
PUSHOUT = 0.10
GLITCH = 0.10
RESOLUTION = 0.2 * PS
STEPS = 12
EXTENSIONS = 3


class SearchError(AnarkError):
    pass


@dataclass
class Trace:
    time: numpy.ndarray
    value: numpy.ndarray

    def at(self, when):
        return float(numpy.interp(when, self.time, self.value))

    def span(self, start, stop):
        inside = (self.time >= start) & (self.time <= stop)
        values = numpy.concatenate([self.value[inside], [self.at(start), self.at(stop)]])
        return float(values.min()), float(values.max())

    def crossing(self, level, direction, after):
        """First crossing of level in the given direction after a time, or None."""
        time, value = self.time, self.value
        above = value >= level
        for index in range(max(int(numpy.searchsorted(time, after)), 1), len(time)):
            if direction == "rise" and above[index] and not above[index - 1]:
                pass
            elif direction == "fall" and not above[index] and above[index - 1]:
                pass
            else:
                continue
            earlier, later = value[index - 1], value[index]
            share = (level - earlier) / (later - earlier)
            return float(time[index - 1] + share * (time[index] - time[index - 1]))
        return None


@dataclass
class Trial:
    """One constraint run: its deck and what judges it."""
    deck: object
    kind: str
    launch: float
    start: float
    stop: float
    expected: dict
    outputs: list


@dataclass
class Outcome:
    works: bool
    arrival: float = None
    reason: str = ""


def unsupported(discovery):
    """Why this cell's constraints cannot be measured yet, or None."""
    group = discovery["storage"].get("group")
    if group != "ff":
        return f"constraints of a {group} are not built yet"
    roles = {pin: discovery["pins"][pin]["role"] for pin in discovery["inputs"]}
    others = sorted(pin for pin, role in roles.items() if role not in ("clock", "data"))
    if others:
        return f"constraints of {', '.join(others)} ({', '.join(roles[pin] for pin in others)}) are not built yet"
    if list(roles.values()).count("data") != 1:
        return "constraints of more than one data pin are not built yet"
    return None


class Constraints:
    def __init__(self, bench, discovery, load):
        self.bench = bench
        self.discovery = discovery
        self.load = load
        pins = discovery["pins"]
        clocks = [pin for pin in discovery["inputs"] if pins[pin]["role"] == "clock"]
        if len(clocks) != 1:
            raise ArcError(f"{discovery['cell']}: constraints need one clock, found {clocks}")
        self.clock = clocks[0]
        self.data = [pin for pin in discovery["inputs"] if pins[pin]["role"] == "data"]
        storage = discovery["storage"]
        if storage.get("group") != "ff":
            raise ArcError(f"{discovery['cell']}: constraints are built for flip-flops only")
        self.active = storage["edge"]
        self.idle = 0 if self.active == "rise" else 1
        self.outputs = list(discovery["outputs"])

    # state and expectations from discovered events

    def reach(self, vector, state):
        for event in self.discovery["events"]:
            if event["before"] == vector and event["state"]["IQ"] == state:
                return [dict(item) for item in event["reach"]]
        raise ArcError(f"{self.discovery['cell']}: no discovered path reaches {vector} with IQ={state}")

    def response(self, pin, vector, state):
        for event in self.discovery["events"]:
            if event["pin"] == pin and event["before"] == vector and event["state"]["IQ"] == state:
                return dict(event["outputs"])
        raise ArcError(f"{self.discovery['cell']}: no discovered event toggles {pin} from {vector} with IQ={state}")

    def vector(self, **levels):
        found = {pin: 0 for pin in self.discovery["inputs"]}
        found.update(levels)
        return found

    # decks

    def _deck(self, title, reach, placed, stop_after, kind, launch, expected):
        stimulus = self.bench.stimulus(self.bench.inputs)
        for position, vector in enumerate(reach):
            last = position == len(reach) - 1
            stimulus.add(vector, 2 * REACH_HOLD if last else REACH_HOLD, REACH_SLEW)
        _, _, steps_end = stimulus.build()
        first = min(edge.start for edge in placed)
        shift = steps_end + LEAD - first
        placed = [Placed(edge.pin, edge.level, edge.midpoint + shift, edge.slew, edge.mark) for edge in placed]
        stop = max(edge.start + edge.ramp for edge in placed) + stop_after
        start = steps_end

        def measures(edges, end):
            return []

        saves = [f"v({node(pin)})" for pin in self.bench.inputs] + [f"v({node(pin)})" for pin in self.outputs]
        deck, _, _ = self.bench.deck(
            title, stimulus, {pin: self.load for pin in self.outputs}, measures, saves,
            placed=placed, stop=stop, vectors=("time",) + tuple(f"v({node(pin)})" for pin in self.outputs),
        )
        return Trial(deck, kind, launch + shift, start, stop, expected, self.outputs)

    def setup(self, pin, edge, constrained_slew, related_slew, separation):
        """Data edge at separation before the active clock edge; the output must take the new value."""
        old = 0 if edge == "rise" else 1
        new = 1 - old
        reach = self.reach(self.vector(**{self.clock: self.idle, pin: old}), old)
        expected = self.response(self.clock, self.vector(**{self.clock: self.idle, pin: new}), old)
        clock_at = 0.0
        placed = [
            Placed(pin, new, clock_at - separation, constrained_slew, "data"),
            Placed(self.clock, 1 - self.idle, clock_at, related_slew, "clock"),
        ]
        title = f"{self.discovery['cell']} setup {pin} {edge} {constrained_slew / PS:g} {related_slew / PS:g} at {separation / PS:.4g} ps"
        return self._deck(title, reach, placed, SETTLE, "change", clock_at, expected)

    def hold(self, pin, edge, constrained_slew, related_slew, separation, stored=None):
        """Data edge at separation after the active clock edge; the output must hold what the clock loaded.

        With stored equal to the data before the edge the output keeps its value, and with the
        other value the output takes the loaded data and must arrive in time and stay."""
        old = 0 if edge == "rise" else 1
        new = 1 - old
        stored = old if stored is None else stored
        reach = self.reach(self.vector(**{self.clock: self.idle, pin: old}), stored)
        expected = self.response(self.clock, self.vector(**{self.clock: self.idle, pin: old}), stored)
        kind = "keep" if all(value == "still" for value in expected.values()) else "change"
        clock_at = 0.0
        placed = [
            Placed(self.clock, 1 - self.idle, clock_at, related_slew, "clock"),
            Placed(pin, new, clock_at + separation, constrained_slew, "data"),
        ]
        title = (f"{self.discovery['cell']} hold {pin} {edge} {kind} {constrained_slew / PS:g} {related_slew / PS:g}"
                 f" at {separation / PS:.4g} ps")
        return self._deck(title, reach, placed, SETTLE, kind, clock_at, expected)

    def pulse(self, level, slew, width, data, new=1):
        """A clock pulse at level for width; the active edge within it must load the new data."""
        old = 1 - new
        before = 1 - level
        vector = self.vector(**{self.clock: before, data: new})
        reach = self.reach(self.vector(**{self.clock: before, data: old}), old)
        reach.append(vector)
        if self.response(data, self.vector(**{self.clock: before, data: old}), old) != {output: "still" for output in self.outputs}:
            raise ArcError(f"{self.discovery['cell']}: {data} moves an output while {self.clock}={before}")
        leading = "rise" if level == 1 else "fall"
        placed = [
            Placed(self.clock, level, 0.0, slew, "lead"),
            Placed(self.clock, before, width, slew, "trail"),
        ]
        launch = 0.0 if leading == self.active else width
        expected = self.response(self.clock, self.vector(**{self.clock: self.idle, data: new}), old)
        title = f"{self.discovery['cell']} pulse {'high' if level else 'low'} {data}={new} {slew / PS:g} at {width / PS:.4g} ps"
        return self._deck(title, reach, placed, SETTLE, "change", launch, expected)

    # judgement

    def traces(self, trial, result):
        time = numpy.asarray(result.vectors["time"])
        return {pin: Trace(time, numpy.asarray(result.vectors[f"v({node(pin)})"])) for pin in trial.outputs}

    def judge(self, trial, result, reference=None):
        vdd = self.bench.corner.vdd
        traces = self.traces(trial, result)
        arrivals = []
        for output in trial.outputs:
            trace = traces[output]
            response = trial.expected[output]
            pre = trace.at(trial.start)
            if response == "still":
                rail = vdd if pre > vdd / 2 else 0.0
            else:
                rail = 0.0 if response == "rise" else vdd
            if abs(pre - rail) > GLITCH * vdd:
                raise ArcError(f"{trial.deck.name}: {output} is {pre:.3f} V before the trial, not at its rail")
            end = trace.at(trial.stop)
            if response == "still":
                low, high = trace.span(trial.start, trial.stop)
                if max(abs(low - rail), abs(high - rail)) > GLITCH * vdd:
                    return Outcome(False, reason=f"{output} moved to {low:.3f}..{high:.3f} V")
                continue
            final = vdd - rail
            if abs(end - final) > GLITCH * vdd:
                return Outcome(False, reason=f"{output} ended at {end:.3f} V")
            crossed = trace.crossing(self.bench.level(self.bench.thresholds.delay), response, trial.start)
            if crossed is None:
                return Outcome(False, reason=f"{output} never crossed")
            near_level = final - GLITCH * vdd if response == "rise" else final + GLITCH * vdd
            settled = trace.crossing(near_level, response, crossed)
            if settled is None:
                return Outcome(False, reason=f"{output} never settled")
            # the span starts on the band edge itself, so allow for rounding there
            low, high = trace.span(settled, trial.stop)
            if max(abs(low - final), abs(high - final)) > GLITCH * vdd + 1e-6:
                return Outcome(False, reason=f"{output} left its new rail, {low:.3f}..{high:.3f} V")
            arrivals.append(crossed - trial.launch)
        arrival = max(arrivals) if arrivals else None
        if reference is not None and arrival is not None and arrival > (1 + PUSHOUT) * reference:
            return Outcome(False, arrival, f"arrival {arrival / PS:.2f} ps against {reference / PS:.2f} ps")
        return Outcome(True, arrival)


@dataclass
class Search:
    """Bisection for the least passing value of one constraint point.

    make(value) gives one trial or a list of trials, and the value passes when every trial works."""
    key: tuple
    make: object
    low: float
    high: float
    full: tuple
    reference: object = None
    trials: int = 0
    steps: int = 0
    extensions: int = 0
    passing: float = None
    failing: float = None
    state: str = "ends"
    history: list = field(default_factory=list)

    def pending(self):
        if self.state == "ends":
            return [value for value in (self.low, self.high) if value not in dict(self.history)]
        if self.state == "bisect":
            return [(self.failing + self.passing) / 2]
        return []

    def record(self, value, works):
        self.history.append((value, works))
        self.trials += 1

    def advance(self):
        seen = dict(self.history)
        if self.state == "ends":
            low, high = seen[self.low], seen[self.high]
            if low and not high:
                raise SearchError(
                    f"{self.key}: {self.low / PS:.4g} ps works but {self.high / PS:.4g} ps does not,"
                    " so the trial is not monotonic in this bracket"
                )
            if high and not low:
                self.failing, self.passing = self.low, self.high
                self.state = "bisect"
            elif (self.low > self.full[0] if low else self.high < self.full[1]):
                # move past the agreeing end, twice as wide each time and at last to the full bracket
                self.extensions += 1
                width = 2 * (self.high - self.low)
                if low:
                    edge = self.full[0] if self.extensions >= EXTENSIONS else max(self.full[0], self.low - width)
                    self.high, self.low = self.low, edge
                else:
                    edge = self.full[1] if self.extensions >= EXTENSIONS else min(self.full[1], self.high + width)
                    self.low, self.high = self.high, edge
            else:
                verdict = "pass" if high else "fail"
                raise SearchError(f"{self.key}: both ends of [{self.low / PS:.4g}, {self.high / PS:.4g}] ps {verdict}")
        elif self.state == "bisect":
            value, works = self.history[-1]
            self.steps += 1
            if works:
                self.passing = value
            else:
                self.failing = value
        if self.state == "bisect" and (self.passing - self.failing <= RESOLUTION or self.steps >= STEPS):
            self.state = "done"


def listed(item):
    return list(item) if isinstance(item, (list, tuple)) else [item]


def run_searches(pool, constraints, searches):
    """Step every search together, one round of trials per pool call."""
    active = list(searches)
    while active:
        jobs = []
        for search in active:
            for value in search.pending():
                trials = listed(search.make(value))
                references = listed(search.reference) if search.reference is not None else [None] * len(trials)
                if len(references) != len(trials):
                    raise SearchError(f"{search.key}: {len(trials)} trials but {len(references)} references")
                jobs.append((search, value, trials, references))
        results = iter(pool.run([trial.deck for _, _, trials, _ in jobs for trial in trials]))
        for search, value, trials, references in jobs:
            works = True
            for trial, reference in zip(trials, references):
                outcome = constraints.judge(trial, next(results), reference)
                works = works and outcome.works
            search.record(value, works)
        for search in active:
            search.advance()
        active = [search for search in active if search.state != "done"]
    return searches


def references(pool, constraints, makes):
    """Arrival at a long separation for each trial that changes the output, None for one that keeps it."""
    groups = [listed(make()) for make in makes]
    results = iter(pool.run([trial.deck for trials in groups for trial in trials]))
    found = []
    for trials in groups:
        arrivals = []
        for trial in trials:
            outcome = constraints.judge(trial, next(results))
            if not outcome.works:
                raise SearchError(f"{trial.deck.name}: the long-separation reference does not work ({outcome.reason})")
            if trial.kind == "change" and outcome.arrival is None:
                raise SearchError(f"{trial.deck.name}: the long-separation reference has no arrival")
            arrivals.append(outcome.arrival if trial.kind == "change" else None)
        found.append(arrivals if len(arrivals) > 1 else arrivals[0])
    return found


# tables

FULL_BRACKET = (-250 * PS, 450 * PS)
LONG_SEPARATION = 500 * PS
LOW_WIDTH = 1 * PS


def near(value, moved):
    width = 3 * PS + 0.12 * moved
    return (value - width, value + width)


def predicted(limits, slews_1, slews_2, i, j):
    """A bracket around the limit that the measured neighbours predict."""
    if i > 0 and j > 0:
        value = limits[(i - 1, j)] + limits[(i, j - 1)] - limits[(i - 1, j - 1)]
        width = 1.5 * PS + 0.035 * max(slews_1[i] - slews_1[i - 1], slews_2[j] - slews_2[j - 1])
        return (value - width, value + width)
    if i > 0:
        return near(limits[(i - 1, j)], slews_1[i] - slews_1[i - 1])
    return near(limits[(i, j - 1)], slews_2[j] - slews_2[j - 1])


def constraint_kinds(constraints):
    prefix = "rising" if constraints.active == "rise" else "falling"
    kinds = []
    for pin in constraints.data:
        for check in ("setup", "hold"):
            for edge in ("rise", "fall"):
                kinds.append((pin, f"{check}_{prefix}", check, edge))
    return kinds


def make_trial(constraints, check, pin, edge, constrained, related, keep=False):
    """Trials of one point; a hold is searched with the clock loading the other value."""
    if check == "hold":
        old = 0 if edge == "rise" else 1
        stored = old if keep else 1 - old
        return lambda value: constraints.hold(pin, edge, constrained, related, value, stored)
    return lambda value: constraints.setup(pin, edge, constrained, related, value)


def settle_holds(pool, constraints, pairs):
    """Raise each hold limit to where the output that keeps its value also holds.

    pairs holds (search, keep) with keep(value) the trial in which the output keeps its value. The
    search has found the limit where the clock loads the other value, and one more deck at that
    limit tells whether the keeping trial binds; only then is it searched, from that limit up."""
    if not pairs:
        return
    trials = [keep(search.passing) for search, keep in pairs]
    results = pool.run([trial.deck for trial in trials])
    binding = []
    for (search, keep), trial, result in zip(pairs, trials, results):
        search.trials += 1
        if not constraints.judge(trial, result).works:
            binding.append((search, Search(search.key, keep, search.passing, search.full[1], search.full)))
    run_searches(pool, constraints, [extra for _, extra in binding])
    for search, extra in binding:
        search.passing = extra.passing
        search.trials += extra.trials


def point_references(pool, constraints, points):
    """Long-separation arrivals for every point, keyed like the points."""
    keys = list(points)
    makes = []
    for pin, check, edge, constrained, related in keys:
        make = make_trial(constraints, check, pin, edge, constrained, related)
        makes.append(lambda make=make: make(LONG_SEPARATION))
    return dict(zip(keys, references(pool, constraints, makes)))


def grid_tables(pool, constraints, index_1, index_2):
    """Setup and hold tables by waves along the anti-diagonals, each point started from a neighbour."""
    slews_1 = [value * PS for value in index_1]
    slews_2 = [value * PS for value in index_2]
    kinds = constraint_kinds(constraints)
    points = {
        (pin, check, edge, constrained, related): None
        for pin, _, check, edge in kinds for constrained in slews_1 for related in slews_2
    }
    refs = point_references(pool, constraints, points)
    limits = {}
    searches = []
    for wave in range(len(slews_1) + len(slews_2) - 1):
        batch = []
        for i, constrained in enumerate(slews_1):
            j = wave - i
            if not 0 <= j < len(slews_2):
                continue
            related = slews_2[j]
            for pin, _, check, edge in kinds:
                key = (pin, check, edge, constrained, related)
                if i or j:
                    known = {
                        (a, b): limits[(pin, check, edge, slews_1[a], slews_2[b])]
                        for a in range(i + 1) for b in range(j + 1) if (a, b) != (i, j) and (a + b) >= i + j - 2
                    }
                    bracket = predicted(known, slews_1, slews_2, i, j)
                else:
                    bracket = FULL_BRACKET
                make = make_trial(constraints, check, pin, edge, constrained, related)
                batch.append(Search(key, make, *bracket, FULL_BRACKET, reference=refs.get(key)))
        run_searches(pool, constraints, batch)
        settle_holds(pool, constraints, [
            (search, make_trial(constraints, "hold", search.key[0], search.key[2], *search.key[3:], keep=True))
            for search in batch if search.key[1] == "hold"
        ])
        for search in batch:
            limits[search.key] = search.passing
        searches += batch

    tables = []
    for pin, timing_type, check, edge in kinds:
        values = [[limits[(pin, check, edge, c, r)] / PS for r in slews_2] for c in slews_1]
        tables.append({"pin": pin, "timing_type": timing_type, "edge": edge, "values": values})
    trials = sum(search.trials for search in searches) + len(refs)
    return merge_edges(tables, index_1, index_2, constraints.clock), trials


def merge_edges(tables, index_1, index_2, clock):
    merged = {}
    for table in tables:
        entry = merged.setdefault((table["pin"], table["timing_type"]), {
            "pin": table["pin"], "related_pin": clock, "timing_type": table["timing_type"], "tables": {},
        })
        name = "rise_constraint" if table["edge"] == "rise" else "fall_constraint"
        entry["tables"][name] = {"index_1": list(index_1), "index_2": list(index_2), "values": table["values"]}
    return list(merged.values())


def pulse_tables(pool, constraints, index):
    """min_pulse_width of the clock, high and low, over its slew, loading either data value."""
    data = constraints.data[0]
    slews = [value * PS for value in index]
    keys = [(level, slew) for level in (1, 0) for slew in slews]

    def maker(level, slew):
        return lambda width: [constraints.pulse(level, slew, width, data, new) for new in (1, 0)]

    makes = [
        (lambda make=maker(level, slew), slew=slew: make(slew / 0.8 + LONG_SEPARATION))
        for level, slew in keys
    ]
    refs = dict(zip(keys, references(pool, constraints, makes)))
    limits = {}
    searches = []
    for position, slew in enumerate(slews):
        batch = []
        for level in (1, 0):
            full = (LOW_WIDTH, 2.5 * slew + max(refs[(level, slew)]))
            if position:
                previous = limits[(level, slews[position - 1])]
                bracket = near(previous, slew - slews[position - 1])
                bracket = (max(bracket[0], LOW_WIDTH), bracket[1])
            else:
                bracket = full
            batch.append(Search((level, slew), maker(level, slew), *bracket, full, reference=refs[(level, slew)]))
        run_searches(pool, constraints, batch)
        for search in batch:
            limits[search.key] = search.passing
        searches += batch
    tables = {
        "rise_constraint": {"index_1": list(index), "values": [limits[(1, slew)] / PS for slew in slews]},
        "fall_constraint": {"index_1": list(index), "values": [limits[(0, slew)] / PS for slew in slews]},
    }
    trials = sum(search.trials for search in searches) + len(refs)
    return {"pin": constraints.clock, "related_pin": constraints.clock, "timing_type": "min_pulse_width", "tables": tables}, trials
