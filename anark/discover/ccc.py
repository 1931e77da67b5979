"""Channel-connected components"""

import re
from dataclasses import dataclass, field

import networkx as nx

from anark.errors import AnarkError


class DiscoveryError(AnarkError):
    pass


@dataclass
class Component:
    index: int
    devices: list
    nets: list
    inputs: list = field(default_factory=list)
    outputs: list = field(default_factory=list)

    @property
    def device_names(self):
        return sorted((device.name for device in self.devices), key=natural_key)


def natural_key(text):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", text)]


def port_directions(cell):
    on_gate = {device.gate for device in cell.devices}
    on_channel = set()
    for device in cell.devices:
        on_channel.update((device.drain, device.source))

    inverters = inverter_inputs(cell)
    directions = {}
    for port in cell.signal_ports:
        if port not in on_gate and port not in on_channel:
            raise DiscoveryError(f"{cell.name}: port {port} meets no transistor")
        driven = port in on_channel and pulled_to_supply(cell, port, on_gate, inverters)
        directions[port] = "output" if driven else "input"
    return directions


def inverter_inputs(cell):
    """Map each net that a plain inverter drives to that inverter's input."""
    supplies = {cell.power, cell.ground}
    tied = {}
    for device in cell.devices:
        if {device.drain, device.source} & supplies:
            for net in {device.drain, device.source} - supplies:
                tied.setdefault(net, []).append(device)
    found = {}
    for net, devices in tied.items():
        gates = {device.gate for device in devices}
        if len(gates) == 1 and {device.kind for device in devices} == {"nmos", "pmos"}:
            found[net] = gates.pop()
    return found


def literal(net, level, inverters):
    """The net and level at the head of a chain of inverters that gives net at level."""
    seen = set()
    while net in inverters and net not in seen:
        seen.add(net)
        net, level = inverters[net], 1 - level
    return net, level


def pulled_to_supply(cell, port, on_gate, inverters):
    """Tell whether a pull-down or pull-up path can join the port to its supply.

    The path holds devices of one type and passes only through stack nets, which sit on no
    gate and no port. A path whose gates need one net at both levels never conducts, so a
    transmission-gate mux input whose other leg leads to a supply stays an input.
    """
    ports = set(cell.signal_ports)
    supplies = {cell.power, cell.ground}
    for kind, supply in (("nmos", cell.ground), ("pmos", cell.power)):
        opens = 1 if kind == "nmos" else 0
        paths = [(port, frozenset(), frozenset({port}))]
        while paths:
            net, needs, visited = paths.pop()
            for device in cell.devices:
                if device.kind != kind or net not in (device.drain, device.source):
                    continue
                other = device.source if device.drain == net else device.drain
                head, level = literal(device.gate, opens, inverters)
                if (head, 1 - level) in needs:
                    continue
                if other == supply:
                    return True
                if other in visited or other in supplies or other in ports or other in on_gate:
                    continue
                paths.append((other, needs | {(head, level)}, visited | {other}))
    return False


def channel_components(cell, directions=None):
    directions = directions or port_directions(cell)
    sources = {cell.power, cell.ground}
    sources.update(port for port, way in directions.items() if way == "input")

    # Join devices through their non-source channel nets
    joined = nx.Graph()
    for position, device in enumerate(cell.devices):
        joined.add_node(("device", position))
        for net in (device.drain, device.source):
            if net not in sources:
                joined.add_edge(("device", position), ("net", net))

    gate_nets = {device.gate for device in cell.devices}
    ports = set(cell.signal_ports)
    groups = []
    for members in nx.connected_components(joined):
        positions = sorted(position for kind, position in members if kind == "device")
        if positions:
            groups.append(positions)
    groups.sort()

    components = []
    for index, positions in enumerate(groups):
        devices = [cell.devices[position] for position in positions]
        nets = sorted({net for device in devices for net in (device.drain, device.source)} - sources)
        inputs = sorted({device.gate for device in devices})
        outputs = [net for net in nets if net in gate_nets or net in ports]
        components.append(Component(index, devices, nets, inputs, outputs))
    return components


def ccc_graph(cell):
    if not cell.devices:
        raise DiscoveryError(f"{cell.name} has no transistors")
    directions = port_directions(cell)
    components = channel_components(cell, directions)

    graph = nx.DiGraph(cell=cell.name, directions=directions, power=cell.power, ground=cell.ground)
    driver = {}
    for component in components:
        graph.add_node(component.index, component=component)
        for net in component.outputs:
            driver[net] = component.index

    # Link each driving component to the components its outputs reach
    for component in components:
        for net in component.inputs:
            if net not in driver:
                continue
            source = driver[net]
            if not graph.has_edge(source, component.index):
                graph.add_edge(source, component.index, nets=set())
            graph.edges[source, component.index]["nets"].add(net)
    return graph


def components_of(graph):
    return [graph.nodes[index]["component"] for index in sorted(graph.nodes)]


def storage_loops(graph):
    loops = []
    for members in nx.strongly_connected_components(graph):
        members = sorted(members)
        if len(members) > 1 or graph.has_edge(members[0], members[0]):
            loops.append(members)
    loops.sort()
    return loops


def loop_nets(graph, loop):
    inside = set(loop)
    nets = set()
    for index in loop:
        for _, target, data in graph.out_edges(index, data=True):
            if target in inside:
                nets.update(data["nets"])
    return sorted(nets, key=natural_key)


def evaluation_order(graph):
    condensed = nx.condensation(graph)
    order = []
    first = {node: min(data["members"]) for node, data in condensed.nodes(data=True)}
    for group in nx.lexicographical_topological_sort(condensed, key=first.get):
        members = sorted(condensed.nodes[group]["members"])
        cyclic = len(members) > 1 or graph.has_edge(members[0], members[0])
        order.append((members, cyclic))
    return order
