"""Switch-level evaluation"""

from collections import deque
from typing import NamedTuple

from anark.discover.ccc import DiscoveryError, components_of, evaluation_order, natural_key

X = "X"
SUPPLY = "supply"
DRIVEN = "driven"
STORED = "stored"

ON = "on"
OFF = "off"
UNKNOWN = "unknown"

SETTLE_LIMIT = 64


class SettleError(DiscoveryError):
    pass


class Level(NamedTuple):
    value: object
    strength: str


def conduction(device, gate_value):
    if gate_value == X:
        return UNKNOWN
    opens_at = 1 if device.kind == "nmos" else 0
    return ON if gate_value == opens_at else OFF


def _spread(starts, edges, passing, stops):
    reached = set(starts)
    queue = deque(starts)
    while queue:
        net = queue.popleft()
        if net in stops and net not in starts:
            continue
        for neighbour, state in edges.get(net, ()):
            if state in passing and neighbour not in reached:
                reached.add(neighbour)
                queue.append(neighbour)
    return reached


def evaluate_component(component, levels):
    own = set(component.nets)
    edges = {}
    sources = {1: set(), 0: set(), X: set()}
    for device in component.devices:
        state = conduction(device, levels[device.gate].value)
        if state == OFF:
            continue
        for one, other in ((device.drain, device.source), (device.source, device.drain)):
            edges.setdefault(one, []).append((other, state))
            if one not in own:
                sources[levels[one].value].add(one)

    # Find what each net can reach through on and possibly-on devices
    stops = sources[1] | sources[0] | sources[X]
    surely = {value: _spread(sources[value], edges, {ON}, stops) for value in (1, 0, X)}
    maybe = {
        value: _spread(sources[value] | sources[X], edges, {ON, UNKNOWN}, stops)
        for value in (1, 0)
    }

    result = {}
    floating = set()
    for net in component.nets:
        high, low, unknown = net in surely[1], net in surely[0], net in surely[X]
        if high and not (net in maybe[0] or unknown):
            result[net] = Level(1, DRIVEN)
        elif low and not (net in maybe[1] or unknown):
            result[net] = Level(0, DRIVEN)
        elif high or low or unknown:
            result[net] = Level(X, DRIVEN)
        else:
            floating.add(net)

    # Share charge among floating nets joined by on devices
    floating_edges = {
        net: [(other, state) for other, state in edges.get(net, ()) if other in floating]
        for net in floating
    }
    for net in sorted(floating):
        if net in result:
            continue
        group = _spread({net}, floating_edges, {ON}, set())
        stored = {levels[member].value for member in group}
        value = stored.pop() if len(stored) == 1 else X
        possible = {value}
        for member in group:
            possible |= {drive for drive in (1, 0) if member in maybe[drive]}
        if len(possible) > 1:
            value = X
        for member in group:
            result[member] = Level(value, STORED)
    return result


class SwitchModel:
    def __init__(self, graph, limit=SETTLE_LIMIT):
        self.graph = graph
        self.limit = limit
        self.components = components_of(graph)
        self.order = evaluation_order(graph)
        self.power = graph.graph["power"]
        self.ground = graph.graph["ground"]
        self.inputs = [port for port, way in graph.graph["directions"].items() if way == "input"]

        touched = set()
        for component in self.components:
            for device in component.devices:
                touched.update((device.drain, device.gate, device.source))
        touched -= {self.power, self.ground, *self.inputs}
        self.nets = sorted(touched, key=natural_key)
        self.constants = {}

    def power_up(self):
        levels = {net: Level(X, STORED) for net in self.nets}
        levels.update({net: Level(value, STORED) for net, value in self.constants.items()})
        levels[self.power] = Level(1, SUPPLY)
        levels[self.ground] = Level(0, SUPPLY)
        return levels

    def settle(self, levels, vector):
        levels = dict(levels)
        for pin in self.inputs:
            if pin not in vector:
                raise DiscoveryError(f"input vector lacks {pin}")
            value = vector[pin]
            if value not in (0, 1, X):
                raise DiscoveryError(f"input {pin} given {value!r}, expected 0, 1 or X")
            levels[pin] = Level(value, DRIVEN)

        # Settle each strongly connected group before the groups it drives
        for members, cyclic in self.order:
            if not cyclic:
                levels.update(evaluate_component(self.components[members[0]], levels))
                continue
            for _ in range(self.limit):
                changed = set()
                for index in members:
                    update = evaluate_component(self.components[index], levels)
                    changed |= {net for net, level in update.items() if levels[net] != level}
                    levels.update(update)
                if not changed:
                    break
            else:
                nets = ", ".join(sorted(changed, key=natural_key))
                raise SettleError(
                    f"{self.graph.graph['cell']}: no fixed point after {self.limit} passes, "
                    f"still changing: {nets}"
                )
        return levels
