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

    def sources(self, start=20 * PS):
        points, edges, stop = self.build(start)
        lines = []
        for pin in self.pins:
            values = " ".join(f"{t:.6g} {v * self.vdd:.6g}" for t, v in points[pin])
            lines.append(f"V{pin} {node(pin)} 0 PWL({values})")
        return "\n".join(lines), edges, stop


def node(pin):
    return pin.lower()


def ramp_waveform(slew):
    return slew / 0.8
