"""Setup, hold and pulse width by bracketed search"""

import math
from dataclasses import dataclass, field
from itertools import product

import numpy

from anark.errors import AnarkError
from anark.arcs import ASYNCHRONOUS_ROLES, ArcError
from anark.arcs.checks import capture_edge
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

# figures below this share of their bound are numerical noise
FLOOR = 0.01
SIDE_FLOOR = 0.1
STRADDLE = 0.48 * RESOLUTION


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
    until: float = None


@dataclass
class Outcome:
    works: bool
    arrival: float = None
    reason: str = ""
    figure: float = None


def unsupported(discovery):
    """Why this cell's constraints cannot be measured yet, or None."""
    group = discovery["storage"].get("group")
    if group not in GROUPS:
        return f"constraints of a {group} are not built yet"
    roles = {pin: discovery["pins"][pin]["role"] for pin in discovery["inputs"]}
    known = ("clock",) + CONSTRAINED_ROLES + ASYNCHRONOUS_ROLES
    others = sorted(pin for pin, role in roles.items() if role not in known)
    if others:
        return f"constraints of {', '.join(others)} ({', '.join(roles[pin] for pin in others)}) are not built yet"
    if group != "ff" and any(role in ASYNCHRONOUS_ROLES for role in roles.values()):
        return f"clear and preset of a {group} are not built yet"
    return None


GROUPS = ("ff", "latch", "clock_gate")
CONSTRAINED_ROLES = ("data", "scan_enable", "scan_in", "clock_gate_enable", "clock_gate_test")

# A clock gate's trial holds one clock pulse, high this long beyond its ramp
GATE_HIGH = 200 * PS


def moves(response):
    return any(value != "still" for value in response.values())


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
        storage = discovery["storage"]
        self.group = storage.get("group")
        if self.group not in GROUPS:
            raise ArcError(f"{discovery['cell']}: constraints are built for flip-flops, latches and clock gates only")

        # the capture edge, the clock level before it, and the clock level that opens a latch
        self.active = capture_edge(storage)
        self.idle = 0 if self.active == "rise" else 1
        self.transparent = None if self.group == "ff" else int(storage["level"] == "high")
        self.outputs = list(discovery["outputs"])

        # constrained pins, the data pin first
        self.data = [pin for pin in discovery["inputs"] if pins[pin]["role"] in CONSTRAINED_ROLES]
        self.data.sort(key=lambda pin: pins[pin]["role"] not in ("data", "clock_gate_enable"))

        # clear and preset pins: the level that asserts each, and the stored value it forces
        self.asserted, self.forced = {}, {}
        for role in ASYNCHRONOUS_ROLES:
            text = storage.get(role)
            if text:
                pin = text.lstrip("!")
                self.asserted[pin] = 0 if text.startswith("!") else 1
                self.forced[pin] = 0 if role == "clear" else 1

    # state and expectations from discovered events

    def _event(self, pin, vector, state):
        for event in self.discovery["events"]:
            if event["pin"] == pin and event["before"] == vector and event["state"]["IQ"] == state:
                return event
        return None

    def reach(self, vector, state):
        for event in self.discovery["events"]:
            if event["before"] == vector and event["state"]["IQ"] == state:
                return [dict(item) for item in event["reach"]]
        raise ArcError(f"{self.discovery['cell']}: no discovered path reaches {vector} with IQ={state}")

    def response(self, pin, vector, state):
        event = self._event(pin, vector, state)
        if event is None:
            raise ArcError(f"{self.discovery['cell']}: no discovered event toggles {pin} from {vector} with IQ={state}")
        return dict(event["outputs"])

    def vector(self, **levels):
        """Input levels: those given, clear and preset released, and every other input low."""
        found = {pin: 0 for pin in self.discovery["inputs"]}
        found.update({pin: 1 - level for pin, level in self.asserted.items()})
        found.update(levels)
        return found

    def stored(self, vector):
        """The one stored value that discovery reaches under a vector with clear or preset asserted."""
        values = {event["state"]["IQ"] for event in self.discovery["events"] if event["before"] == vector}
        if len(values) != 1:
            raise ArcError(f"{self.discovery['cell']}: {vector} holds stored values {sorted(values)}, not one")
        return values.pop()

    def held(self, vector):
        """The value that the capture edge stores from a vector: the only value reached while the
        storage is transparent, or the one that the clock edge leaves the outputs at."""
        values = sorted({event["state"]["IQ"] for event in self.discovery["events"] if event["before"] == vector})
        if len(values) == 1:
            return values[0]
        kept = [state for state in values if not moves(self.response(self.clock, vector, state))]
        if len(kept) != 1:
            raise ArcError(f"{self.discovery['cell']}: the {self.clock} edge from {vector} keeps the outputs"
                           f" with stored values {kept}, not one")
        return kept[0]

    def side_states(self, pin):
        """The levels of the other constrained pins under which pin decides the stored value.

        A pin decides it where the capture edge moves the outputs differently for its two levels,
        or where its own edge moves an output while the storage is transparent."""
        others = [other for other in self.data if other != pin]
        found = []
        for bits in product((0, 1), repeat=len(others)):
            side = tuple(zip(others, bits))
            vectors = [self.vector(**{self.clock: self.idle, pin: level}, **dict(side)) for level in (0, 1)]
            if self.transparent is None:
                captures = [[self._event(self.clock, vector, state) for state in (0, 1)] for vector in vectors]
                differs = any(low and high and low["outputs"] != high["outputs"] for low, high in zip(*captures))
            else:
                differs = len({tuple(sorted(self.response(self.clock, vector, self.held(vector)).items()))
                               for vector in vectors}) > 1
            own = [self._event(pin, vector, level) for level, vector in zip((0, 1), vectors)]
            if differs or self.transparent is not None and any(event and moves(event["outputs"]) for event in own):
                found.append(side)
        if not found:
            raise ArcError(f"{self.discovery['cell']}: {pin} decides the stored value under no levels of {others}")
        return found

    def plan(self, check, pin, edge, side=(), level=None):
        """What a setup or hold trial starts from and must give.

        Gives the vector before the pin's edge, the stored value, the outputs' expected moves, the
        kind of trial (change, keep, or pass for a clock gate's pulse) and whether its arrival is
        measured from the pin's edge. A flip-flop's hold at level change starts storing the other
        value, so the clock edge moves the output and the pin's edge must not move it back."""
        old = 0 if edge == "rise" else 1
        new = 1 - old
        start = self.vector(**{self.clock: self.idle, pin: old}, **dict(side))
        after = dict(start, **{pin: new})
        stored = self.held(start)
        from_pin = False
        if check == "setup" and self.group == "latch":
            expected, from_pin = self.response(pin, start, stored), True
        elif check == "setup":
            expected = self.response(self.clock, after, self.held(after) if self.transparent is not None else stored)
        else:
            if level == "change":
                stored = 1 - stored
            expected = self.response(self.clock, start, stored)
        kind = "change" if moves(expected) else "keep"
        if kind == "change" and self.group == "clock_gate":
            if set(expected.values()) != {"rise"}:
                raise ArcError(f"{self.discovery['cell']}: the gated clock {expected} is not a high pulse")
            expected, kind = {output: "pulse" for output in expected}, "pass"
        if check == "setup" and kind == "keep" and self.group != "clock_gate":
            raise ArcError(f"{self.discovery['cell']}: {pin} {edge} before the {self.clock} edge moves no output")
        return start, stored, expected, kind, from_pin

    def reference_key(self, check, pin, edge, constrained_slew, related_slew, side=(), level=None):
        """The key of a trial's long-separation reference, None for a trial that keeps its output."""
        _, _, _, kind, from_pin = self.plan(check, pin, edge, side, level)
        if kind == "keep":
            return None
        if from_pin:
            return ("call", "setup", (pin, edge, constrained_slew, REFERENCE_SLEW, LONG_SEPARATION, side))
        return ("capture", pin, loaded(check, edge), related_slew, side)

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
        closing = [edge.start for edge in placed if edge.mark == "close"]

        def measures(edges, end):
            return []

        saves = [f"v({node(pin)})" for pin in self.bench.inputs] + [f"v({node(pin)})" for pin in self.outputs]
        deck, _, _ = self.bench.deck(
            title, stimulus, {pin: self.load for pin in self.outputs}, measures, saves,
            placed=placed, stop=stop, vectors=("time",) + tuple(f"v({node(pin)})" for pin in self.outputs),
        )
        return Trial(deck, kind, launch + shift, start, stop, expected, self.outputs, closing[0] if closing else None)

    def _clock_edges(self, related_slew):
        """The capture edge at 0, and for a clock gate the clock's return after its high time."""
        edges = [Placed(self.clock, 1 - self.idle, 0.0, related_slew, "clock")]
        if self.group == "clock_gate":
            edges.append(Placed(self.clock, self.idle, GATE_HIGH + edges[0].ramp, related_slew, "close"))
        return edges

    def _title(self, words, side):
        return " ".join([self.discovery["cell"]] + [f"{pin}={level}" for pin, level in side] + words)

    def setup(self, pin, edge, constrained_slew, related_slew, separation, side=()):
        """Data edge at separation before the capture edge; the output must take the new value.

        A latch's output follows the data while it is open, so its arrival is measured from the
        data edge. A clock gate's output must pass the clock pulse, or block it where the new
        value disables the gate."""
        start, stored, expected, kind, from_pin = self.plan("setup", pin, edge, side)
        reach = self.reach(start, stored)
        new = 1 - start[pin]
        placed = [Placed(pin, new, -separation, constrained_slew, "data")] + self._clock_edges(related_slew)
        title = self._title(["setup", pin, edge, f"{constrained_slew / PS:g}", f"{related_slew / PS:g}",
                             f"at {separation / PS:.4g} ps"], side)
        return self._deck(title, reach, placed, SETTLE, kind, -separation if from_pin else 0.0, expected)

    def hold(self, pin, edge, constrained_slew, related_slew, separation, stored=None, side=(), level=None):
        """Data edge at separation after the capture edge; the output must hold what the clock loaded.

        A flip-flop's hold is also run storing the other value (level change, or stored unequal to
        the data before the edge), where the output takes the loaded data and must arrive in time
        and stay."""
        old = 0 if edge == "rise" else 1
        if level is None and stored is not None:
            level = "keep" if stored == old else "change"
        if self.group != "ff":
            level = None
        start, stored, expected, kind, _ = self.plan("hold", pin, edge, side, level)
        reach = self.reach(start, stored)
        placed = self._clock_edges(related_slew) + [Placed(pin, 1 - old, separation, constrained_slew, "data")]
        title = self._title(["hold", pin, edge, kind, f"{constrained_slew / PS:g}", f"{related_slew / PS:g}",
                             f"at {separation / PS:.4g} ps"], side)
        return self._deck(title, reach, placed, SETTLE, kind, 0.0, expected)

    def pulse(self, level, slew, width, data, new=1, side=()):
        """A clock pulse at level for width, which must store the new data.

        In a flip-flop the active edge within the pulse must load it. A latch or clock gate must
        take it while the pulse holds the storage open, and a clock gate's high pulse must reach
        the gated clock whole."""
        if self.group != "ff":
            return self._open_pulse(level, slew, width, data, new, side)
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

    def pulse_plan(self, level, data, new, side=()):
        """A latch's or clock gate's pulse: the vectors it starts from, its stored value, the outputs'
        expected moves, the trial's kind and whether it launches at the trailing edge; None where
        no output moves."""
        before = 1 - level
        start = self.vector(**{self.clock: before, data: new}, **dict(side))
        if level == self.transparent:
            stored = 1 - new
            loading = dict(start, **{data: stored})
            if moves(self.response(data, loading, stored)):
                raise ArcError(f"{self.discovery['cell']}: {data} moves an output while {self.clock}={before}")
            reach = self.reach(loading, stored) + [start]
            later = new
        else:
            stored = self.held(start)
            reach = self.reach(start, stored)
            later = stored
        leading = self.response(self.clock, start, stored)
        trailing = self.response(self.clock, dict(start, **{self.clock: level}), later)
        if moves(leading) and moves(trailing):
            if set(leading.values()) != {"rise"}:
                raise ArcError(f"{self.discovery['cell']}: the gated clock {leading} is not a high pulse")
            return reach, {output: "pulse" for output in leading}, "pass", False
        if moves(trailing):
            return reach, trailing, "change", True
        if moves(leading):
            return reach, leading, "change", False
        return None

    def pulse_levels(self, level, data, side=()):
        """The new data values whose pulse at level moves an output."""
        if self.group == "ff":
            return (1, 0)
        return tuple(new for new in (1, 0) if self.pulse_plan(level, data, new, side) is not None)

    def pulse_reference(self, level, slew, data, new, side=()):
        if self.group == "ff":
            return ("capture", data, new, slew, side)
        return ("call", "pulse", (level, slew, LONG_SEPARATION, data, new, side))

    def _open_pulse(self, level, slew, width, data, new, side):
        planned = self.pulse_plan(level, data, new, side)
        if planned is None:
            raise ArcError(f"{self.discovery['cell']}: a {'high' if level else 'low'} pulse of {self.clock}"
                           f" with {data}={new} moves no output")
        reach, expected, kind, trailing = planned
        placed = [
            Placed(self.clock, level, 0.0, slew, "lead"),
            Placed(self.clock, 1 - level, width, slew, "trail"),
        ]
        title = self._title([f"pulse {'high' if level else 'low'} {data}={new} {slew / PS:g}",
                             f"at {width / PS:.4g} ps"], side)
        return self._deck(title, reach, placed, SETTLE, kind, width if trailing else 0.0, expected)

    def release(self, pin, check, constrained_slew, related_slew, separation):
        """Recovery or removal: a clear or preset pin released before or after the active clock edge.

        The trial starts with the pin asserted and the data at the value that the clock edge would
        load against it. For recovery the pin is released separation before the edge, and the
        output must take the clocked value; for removal it is released separation after the edge,
        and the output must keep the asserted value."""
        forced = self.forced[pin]
        data = self.data[0]
        asserted = self.vector(**{self.clock: self.idle, pin: self.asserted[pin], data: 1 - forced})
        reach = self.reach(asserted, forced)
        if check == "recovery":
            expected = self.response(self.clock, self.vector(**{self.clock: self.idle, data: 1 - forced}), forced)
            kind, offset = "change", -separation
        else:
            expected = {output: "still" for output in self.outputs}
            kind, offset = "keep", separation
        clock_at = 0.0
        placed = [
            Placed(pin, 1 - self.asserted[pin], clock_at + offset, constrained_slew, "release"),
            Placed(self.clock, 1 - self.idle, clock_at, related_slew, "clock"),
        ]
        title = (f"{self.discovery['cell']} {check} {pin} {constrained_slew / PS:g} {related_slew / PS:g}"
                 f" at {separation / PS:.4g} ps")
        return self._deck(title, reach, placed, SETTLE, kind, clock_at, expected)

    def asynchronous_pulse(self, pin, slew, width, clock_level):
        """A pulse that asserts a clear or preset pin for width; the output must take the forced value.

        The cell starts storing the other value, with the data at that value too, so the pulse
        must move the output, and the output must stay there after the pin is released."""
        forced = self.forced[pin]
        data = self.data[0]
        vector = self.vector(**{self.clock: clock_level, data: 1 - forced})
        reach = self.reach(vector, 1 - forced)
        expected = self.response(pin, vector, 1 - forced)
        if all(value == "still" for value in expected.values()):
            raise ArcError(f"{self.discovery['cell']}: asserting {pin} from {vector} moves no output")
        placed = [
            Placed(pin, self.asserted[pin], 0.0, slew, "lead"),
            Placed(pin, 1 - self.asserted[pin], width, slew, "trail"),
        ]
        title = (f"{self.discovery['cell']} pulse {pin} {self.clock}={clock_level} {slew / PS:g}"
                 f" at {width / PS:.4g} ps")
        return self._deck(title, reach, placed, SETTLE, "change", 0.0, expected)

    def release_order(self, pin, related, check, clock_level):
        """The start of a trial that releases clear and preset together, and what it must give.

        Gives the vector with both asserted, its stored value, the pin released first (pin for a
        setup, related for a hold), the output's expected move and the kind of trial. What the output
        must do is read from discovery: the move, or none, of releasing the first pin alone while the
        other is still asserted."""
        data = self.data[0]
        both = self.vector(**{self.clock: clock_level, data: 0, pin: self.asserted[pin],
                              related: self.asserted[related]})
        state = self.stored(both)
        first, second = (pin, related) if check == "setup" else (related, pin)
        expected = self.response(first, both, state)
        between = dict(both, **{first: 1 - self.asserted[first]})
        if any(value != "still" for value in self.response(second, between, self.stored(between)).values()):
            raise ArcError(f"{self.discovery['cell']}: releasing {second} after {first} moves the output again,"
                           " so no outcome of the order can be judged")
        kind = "keep" if all(value == "still" for value in expected.values()) else "change"
        return both, state, first, expected, kind

    def both_released(self, pin, related, check, constrained_slew, related_slew, separation, clock_level):
        """Clear and preset asserted together, then released: pin before related (setup) or after (hold).

        A move of the output is measured from the first pin's edge."""
        both, state, first, expected, kind = self.release_order(pin, related, check, clock_level)
        reach = self.reach(both, state)
        offset = -separation if check == "setup" else separation
        placed = [
            Placed(related, 1 - self.asserted[related], 0.0, related_slew, "related"),
            Placed(pin, 1 - self.asserted[pin], offset, constrained_slew, "pin"),
        ]
        launch = offset if first == pin else 0.0
        title = (f"{self.discovery['cell']} non_seq_{check} {pin} {related} {self.clock}={clock_level}"
                 f" {constrained_slew / PS:g} {related_slew / PS:g} at {separation / PS:.4g} ps")
        return self._deck(title, reach, placed, SETTLE, kind, launch, expected)

    # judgement

    def traces(self, trial, result):
        time = numpy.asarray(result.vectors["time"])
        return {pin: Trace(time, numpy.asarray(result.vectors[f"v({node(pin)})"])) for pin in trial.outputs}

    def judge(self, trial, result, reference=None):
        """Whether the trial works, with its figure where the output's shape allows one.

        The figure is the pushout over its 10% bound for an output that changes, and the largest
        excursion over its 10% bound for one that keeps its value, so a trial works at a figure
        of 1 or less. A passed clock pulse also counts its droop below 90% of the supply."""
        vdd = self.bench.corner.vdd
        traces = self.traces(trial, result)
        arrivals = []
        figures = []
        failure = None
        for output in trial.outputs:
            trace = traces[output]
            response = trial.expected[output]
            pre = trace.at(trial.start)
            if response == "still":
                rail = vdd if pre > vdd / 2 else 0.0
            else:
                rail = 0.0 if response in ("rise", "pulse") else vdd
            if abs(pre - rail) > GLITCH * vdd:
                raise ArcError(f"{trial.deck.name}: {output} is {pre:.3f} V before the trial, not at its rail")
            if response == "still":
                low, high = trace.span(trial.start, trial.stop)
                excursion = max(abs(low - rail), abs(high - rail))
                figures.append(excursion / (GLITCH * vdd))
                if excursion > GLITCH * vdd and failure is None:
                    failure = f"{output} moved to {low:.3f}..{high:.3f} V"
                continue
            if response == "pulse":
                reason, arrival, droop = self._pulse(output, trace, trial)
                if reason:
                    return Outcome(False, reason=reason)
                if droop is not None:
                    figures.append(droop / (GLITCH * vdd))
                    if droop > GLITCH * vdd + 1e-6 and failure is None:
                        failure = f"{output} fell {droop:.3f} V below the supply before {self.clock} fell"
                arrivals.append(arrival)
                continue
            reason, arrival = self._change(output, trace, trial, response, rail)
            if reason:
                return Outcome(False, reason=reason)
            arrivals.append(arrival)
        arrival = max(arrivals) if arrivals else None
        if arrival is not None:
            if reference is None:
                figures = None
            else:
                figures.append((arrival / reference - 1) / PUSHOUT)
                if arrival > (1 + PUSHOUT) * reference and failure is None:
                    failure = f"arrival {arrival / PS:.2f} ps against {reference / PS:.2f} ps"
        figure = max(figures) if figures else None
        return Outcome(failure is None, arrival, failure or "", figure)

    def _pulse(self, output, trace, trial):
        """Why a clock pulse that must pass did not, or its arrival and its droop below the supply
        from reaching 90% until the clock begins to fall (None for a pulse with no such span)."""
        vdd = self.bench.corner.vdd
        crossed = trace.crossing(self.bench.level(self.bench.thresholds.delay), "rise", trial.start)
        if crossed is None:
            return f"{output} never rose", None, None
        top = trace.crossing((1 - GLITCH) * vdd, "rise", crossed)
        if top is None:
            return f"{output} never reached {1 - GLITCH:.0%} of the supply", None, None
        end = trace.at(trial.stop)
        if end > GLITCH * vdd:
            return f"{output} ended at {end:.3f} V", None, None
        droop = None
        if trial.until is not None:
            if top > trial.until:
                return f"{output} reached {1 - GLITCH:.0%} of the supply only after {self.clock} began to fall", None, None
            low, _ = trace.span(top, trial.until)
            if low < (1 - GLITCH) * vdd - 1e-6:
                return f"{output} fell to {low:.3f} V before {self.clock} began to fall", None, None
            # the droop is counted from the pulse's peak, so that a whole pulse scores well below its bound
            inside = (trace.time >= top) & (trace.time <= trial.until)
            peak = float(trace.time[inside][numpy.argmax(trace.value[inside])]) if inside.any() else top
            droop = vdd - trace.span(peak, trial.until)[0]
        return "", crossed - trial.launch, droop

    def _change(self, output, trace, trial, response, rail):
        """Why an output that must change did not, or its arrival from the launching edge."""
        vdd = self.bench.corner.vdd
        final = vdd - rail
        end = trace.at(trial.stop)
        if abs(end - final) > GLITCH * vdd:
            return f"{output} ended at {end:.3f} V", None
        crossed = trace.crossing(self.bench.level(self.bench.thresholds.delay), response, trial.start)
        if crossed is None:
            return f"{output} never crossed", None
        near_level = final - GLITCH * vdd if response == "rise" else final + GLITCH * vdd
        settled = trace.crossing(near_level, response, crossed)
        if settled is None:
            return f"{output} never settled", None
        # the span starts on the band edge itself, so allow for rounding there
        low, high = trace.span(settled, trial.stop)
        if max(abs(low - final), abs(high - final)) > GLITCH * vdd + 1e-6:
            return f"{output} left its new rail, {low:.3f}..{high:.3f} V", None
        return "", crossed - trial.launch


def level(figure):
    """Logarithm of a figure, floored at the pushout's numerical noise; the limit is at 0."""
    return math.log(max(figure, FLOOR))


def halvings(width):
    return max(0, math.ceil(math.log2(width / RESOLUTION)))


@dataclass
class Search:
    """Bracketed search for the least passing value of one constraint point.

    make(value) gives one trial or a list of trials, and the value passes when every trial works.
    Each step places its trial where the figures of the bracket's ends say the limit lies, and
    halves where they cannot say or where halving is needed to close within the step count."""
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
    figures: dict = field(default_factory=dict)
    kept: list = field(default_factory=list)
    last: int = 0
    modelled: bool = False
    slow: int = 0
    second: bool = False

    def pending(self):
        if self.state == "ends":
            return [value for value in (self.low, self.high) if value not in dict(self.history)]
        if self.state == "step":
            values = self.place()
            self.last = len(values)
            return values
        return []

    def record(self, value, works, figure=None):
        self.history.append((value, works))
        self.figures[value] = figure
        self.trials += 1

    # placement

    def estimate(self):
        """Where the figure reaches its bound, and what the estimate rests on: curved, secant, side or None."""
        failing, passing = self.figures.get(self.failing), self.figures.get(self.passing)
        if failing is not None and passing is not None and failing > 1 >= passing:
            # the Illinois rule: an end kept again and again counts half as much each time
            high, low = level(failing), level(passing)
            run = 0
            for end in reversed(self.kept):
                if end != self.kept[-1]:
                    break
                run += 1
            if run >= 2:
                if self.kept[-1] == "failing":
                    high /= 2 ** (run - 1)
                else:
                    low /= 2 ** (run - 1)
            if high > low:
                secant = self.failing + (self.passing - self.failing) * high / (high - low)
                curved = self.curved()
                if curved is not None and self.failing < curved < self.passing:
                    return curved, "curved"
                return secant, "secant"
        for side in ("passing", "failing"):
            near = self.passing if side == "passing" else self.failing
            known = sorted(
                ((value, figure) for value, figure in self.figures.items()
                 if figure is not None and (value >= self.passing if side == "passing" else value <= self.failing)),
                key=lambda item: abs(item[0] - near),
            )
            if len(known) < 2:
                continue
            (first, first_figure), (second, second_figure) = known[:2]
            if min(first_figure, second_figure) <= SIDE_FLOOR:
                continue
            rise = level(first_figure) - level(second_figure)
            if (second - first) * rise > 0:
                return first - level(first_figure) * (second - first) / (level(second_figure) - level(first_figure)), "side"
        return None, None

    def curved(self):
        """Inverse quadratic interpolation through both ends and the nearest third figure, or None."""
        others = [(abs(value - (self.failing + self.passing) / 2), value) for value, figure in self.figures.items()
                  if figure is not None and figure > FLOOR and value not in (self.failing, self.passing)]
        if not others or self.figures[self.passing] <= FLOOR:
            return None
        third = min(others)[1]
        points = [(value, level(self.figures[value])) for value in (self.failing, self.passing, third)]
        levels = [y for _, y in points]
        if len(set(levels)) < 3:
            return None
        found = 0.0
        for i, (x, y) in enumerate(points):
            term = x
            for j, (_, other) in enumerate(points):
                if j != i:
                    term *= -other / (y - other)
            found += term
        return found

    def place(self):
        width = self.passing - self.failing
        middle = (self.failing + self.passing) / 2
        self.modelled = False
        if width <= 2 * RESOLUTION or halvings(width) >= STEPS - self.steps or self.slow >= 2:
            return [middle]
        guess, source = self.estimate()
        inside = RESOLUTION / 4
        if guess is None or source == "side" and not self.failing + inside <= guess <= self.passing - inside:
            return [middle]
        self.modelled = True
        if source == "side":
            return [guess]
        guess = min(max(guess, self.failing + inside), self.passing - inside)

        # close on an end that lies within reach of the estimate
        reach = 0.95 * RESOLUTION
        if self.passing - guess <= reach:
            return [max(self.passing - reach, guess - STRADDLE)]
        if guess - self.failing <= reach:
            return [min(self.failing + reach, guess + STRADDLE)]

        # straddle an estimate that three figures agree on
        if source == "curved" and halvings(width) + 1 < STEPS - self.steps:
            return [guess - STRADDLE, guess + STRADDLE]
        return [guess]

    # progress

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
                self.state = "step"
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
        elif self.state == "step":
            placed = self.history[-self.last:]
            before = self.passing - self.failing
            self.steps += len(placed)
            passing = [value for value, works in placed if works]
            failing = [value for value, works in placed if not works]
            if passing and failing and min(passing) < max(failing):
                raise SearchError(f"{self.key}: {min(passing) / PS:.4g} ps works but {max(failing) / PS:.4g} ps does not,"
                                  " so the trial is not monotonic in this bracket")
            if passing:
                self.passing = min(passing)
            if failing:
                self.failing = max(failing)
            self.kept.append("failing" if passing and not failing else "passing" if failing and not passing else "")
            # halve next where two placed steps in a row did not halve the bracket
            if not self.modelled:
                self.slow = 0
            elif self.passing - self.failing > before / 2:
                self.slow += 1
        if self.state == "step" and self.passing - self.failing <= RESOLUTION:
            self.state = "done"
        elif self.state == "step" and self.steps >= STEPS:
            raise SearchError(f"{self.key}: [{self.failing / PS:.4g}, {self.passing / PS:.4g}] ps is still wider than"
                              f" {RESOLUTION / PS:g} ps after {STEPS} steps")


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
            outcomes = [constraints.judge(trial, next(results), reference) for trial, reference in zip(trials, references)]
            figures = [outcome.figure for outcome in outcomes]
            figure = None if None in figures else max(figures)
            search.record(value, all(outcome.works for outcome in outcomes), figure)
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
            if trial.kind != "keep" and outcome.arrival is None:
                raise SearchError(f"{trial.deck.name}: the long-separation reference has no arrival")
            arrivals.append(outcome.arrival if trial.kind != "keep" else None)
        found.append(arrivals if len(arrivals) > 1 else arrivals[0])
    return found


# tables

FULL_BRACKET = (-250 * PS, 450 * PS)
ORIGIN_BRACKET = (-30 * PS, 50 * PS)
LONG_SEPARATION = 500 * PS
LOW_WIDTH = 1 * PS
REFERENCE_SLEW = REACH_SLEW


# half-widths of predicted brackets, in ps and in shares of the slew step, by the points behind
EDGE_WIDTHS = {1: (2.0, 0.10), 2: (2.0, 0.03), 3: (1.0, 0.01)}
PULSE_WIDTHS = {1: (3.0, 0.10), 2: (0.0, 0.15), 3: (1.0, 0.02)}
INNER_WIDTH = (0.5, 0.004)


def along(values, slews, widths=EDGE_WIDTHS):
    """A bracket for the next limit of a line of limits, from the ones before it.

    Limits along an edge of the grid run close to straight in the square root of the slew, so
    from the second point on the line is extended in that measure."""
    k = len(values)
    moved = slews[k] - slews[k - 1]
    fixed, share = widths[min(k, 3)]
    width = fixed * PS + share * moved
    if k == 1:
        value = values[0]
    else:
        root = [math.sqrt(slew) for slew in slews[:k + 1]]
        value = values[-1] + (values[-1] - values[-2]) * (root[k] - root[k - 1]) / (root[k - 1] - root[k - 2])
    return (value - width, value + width)


def predicted(limits, slews_1, slews_2, i, j):
    """A bracket around the limit that the measured neighbours predict.

    Inside the grid the three neighbours give a parallelogram, corrected by the twist of the
    neighbouring cells scaled to this cell's slew step in the square root of the slew."""
    if i > 0 and j > 0:
        value = limits[(i - 1, j)] + limits[(i, j - 1)] - limits[(i - 1, j - 1)]
        twists = []
        for (a, b), slews, k in (((i - 1, j), slews_1, i), ((i, j - 1), slews_2, j)):
            corners = [(a, b), (a - 1, b), (a, b - 1), (a - 1, b - 1)]
            if k >= 2 and all(corner in limits for corner in corners):
                root = [math.sqrt(slew) for slew in slews]
                twist = limits[(a, b)] - limits[(a - 1, b)] - limits[(a, b - 1)] + limits[(a - 1, b - 1)]
                twists.append(twist * (root[k] - root[k - 1]) / (root[k - 1] - root[k - 2]))
        if twists:
            value += sum(twists) / len(twists)
        fixed, share = INNER_WIDTH
        width = fixed * PS + share * max(slews_1[i] - slews_1[i - 1], slews_2[j] - slews_2[j - 1])
        return (value - width, value + width)
    if i > 0:
        return along([limits[(a, 0)] for a in range(i)], slews_1)
    return along([limits[(0, b)] for b in range(j)], slews_2)


def loaded(check, edge):
    """The value that the clock edge loads in a setup or hold trial that changes the output."""
    return int(edge == "rise") if check == "setup" else int(edge == "fall")


def make_trial(constraints, check, pin, edge, constrained, related, level=None, side=()):
    """Trials of one point; a flip-flop's hold is searched with the clock loading the other value
    (level change), then settled keeping its value (level keep)."""
    if check == "hold":
        return lambda value: constraints.hold(pin, edge, constrained, related, value, side=side, level=level)
    return lambda value: constraints.setup(pin, edge, constrained, related, value, side)


def settle(pool, constraints, pairs):
    """Raise each limit to where a second trial also works.

    pairs holds (search, make, reference, width). The second trial runs once at the search's limit,
    and only where it fails there is it searched, from that limit up, since the first trial works
    everywhere above its own limit."""
    if not pairs:
        return
    trials = [make(search.passing) for search, make, _, _ in pairs]
    results = pool.run([trial.deck for trial in trials])
    extras = []
    for (search, make, reference, width), trial, result in zip(pairs, trials, results):
        outcome = constraints.judge(trial, result, reference)
        if outcome.works:
            search.trials += 1
            continue
        extra = Search(search.key + ("second",), make, search.passing, search.passing + width,
                       (search.passing, search.full[1]), reference=reference)
        extra.record(search.passing, False, outcome.figure)
        extras.append((search, extra))
    run_searches(pool, constraints, [extra for _, extra in extras])
    for search, extra in extras:
        search.passing = extra.passing
        search.trials += extra.trials
        search.second = True


def capture_references(pool, constraints, keys):
    """The clock-to-output arrival of each capture with the data long settled, keyed by
    (pin, value, slew, side state).

    A data edge 500 ps away from the clock edge does not reach the output, so one reference serves
    every data slew, and setup, hold and pulse width trials that load the same value."""
    keys = sorted(set(keys))
    makes = [lambda pin=pin, value=value, slew=slew, side=side: constraints.setup(
        pin, "rise" if value else "fall", REFERENCE_SLEW, slew, LONG_SEPARATION, side)
        for pin, value, slew, side in keys]
    return dict(zip(keys, references(pool, constraints, makes)))
