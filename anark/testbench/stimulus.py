"""Input waveforms and measure lines"""

from dataclasses import dataclass, field

PS = 1e-12


@dataclass
class Step:
    vector: dict
    hold: float
    slew: float = 10 * PS
    mark: str = ""


@dataclass
class Edge:
    mark: str
    pin: str
    direction: str
    start: float
    ramp: float
    slew: float

    @property
    def midpoint(self):
        return self.start + self.ramp / 2


@dataclass
class Stimulus:
    pins: list
    vdd: float
    steps: list = field(default_factory=list)

    def add(self, vector, hold, slew=10 * PS, mark=""):
        self.steps.append(Step(dict(vector), hold, slew, mark))

    def build(self, start=20 * PS):
        first = self.steps[0].vector
        missing = [pin for pin in self.pins if pin not in first]
        if missing:
            raise ValueError(f"first vector leaves {missing} unset")
        points = {pin: [(0.0, first[pin])] for pin in self.pins}
        level = dict(first)
        edges = []
        time = start
        for step in self.steps[1:]:
            changed = [pin for pin in self.pins if pin in step.vector and step.vector[pin] != level[pin]]
            ramp = step.slew / 0.8
            for pin in changed:
                points[pin].append((time, level[pin]))
                points[pin].append((time + ramp, step.vector[pin]))
                level[pin] = step.vector[pin]
                direction = "rise" if step.vector[pin] else "fall"
                edges.append(Edge(step.mark, pin, direction, time, ramp, step.slew))
            time += step.hold
        return points, edges, time

    def sources(self, start=20 * PS, placed=()):
        points, edges, stop = self.build(start)
        level = {pin: pairs[-1][1] for pin, pairs in points.items()}
        for pin in self.pins:
            mine = [edge for edge in placed if edge.pin == pin]
            if mine:
                tail = placed_points(level[pin], mine, 1)[1:]
                if tail[0][0] <= points[pin][-1][0]:
                    raise ValueError(f"{pin}: a placed edge starts before the steps end")
                points[pin] += tail
        lines = []
        for pin in self.pins:
            values = " ".join(f"{t:.6g} {v * self.vdd:.6g}" for t, v in points[pin])
            lines.append(f"V{pin} {node(pin)} 0 PWL({values})")
        return "\n".join(lines), edges, stop


def node(pin):
    return pin.lower()


def ramp_waveform(slew):
    return slew / 0.8


@dataclass
class Placed:
    """An input edge at a fixed time, given by its 50% point."""
    pin: str
    level: int
    midpoint: float
    slew: float
    mark: str = ""

    @property
    def ramp(self):
        return self.slew / 0.8

    @property
    def start(self):
        return self.midpoint - self.ramp / 2


def placed_points(initial, edges, vdd):
    """PWL points of one pin; a pulse shorter than its ramps becomes a clipped triangle."""
    points = [(0.0, initial * vdd)]
    level = initial
    pending = sorted(edges, key=lambda edge: edge.midpoint)
    index = 0
    while index < len(pending):
        edge = pending[index]
        if edge.level == level:
            raise ValueError(f"{edge.pin} is already at {level} before its edge at {edge.midpoint:.4g} s")
        following = pending[index + 1] if index + 1 < len(pending) else None
        end = edge.start + edge.ramp
        if following is not None and following.start < end:
            if abs(following.slew - edge.slew) > 1e-18:
                raise ValueError(f"{edge.pin}: a clipped pulse needs equal slews on both edges")
            width = following.midpoint - edge.midpoint
            if width <= 0:
                raise ValueError(f"{edge.pin}: pulse width {width:.4g} s is not positive")
            share = 0.5 + width / (2 * edge.ramp)
            peak = share if edge.level == 1 else 1 - share
            points.append((edge.start, level * vdd))
            points.append((edge.midpoint + width / 2, peak * vdd))
            points.append((following.start + following.ramp, level * vdd))
            index += 2
            continue
        points.append((edge.start, level * vdd))
        points.append((end, edge.level * vdd))
        level = edge.level
        index += 1
    times = [time for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError(f"edges of one pin overlap: {points}")
    return points
