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
    supplies = {cell.power, cell.ground}
    on_gate = {device.gate for device in cell.devices}
    on_channel = set()
    tied_to_supply = set()
    for device in cell.devices:
        on_channel.update((device.drain, device.source))
        if device.source in supplies:
            tied_to_supply.add(device.drain)
        if device.drain in supplies:
            tied_to_supply.add(device.source)

    directions = {}
    for port in cell.signal_ports:
        if port not in on_gate and port not in on_channel:
            raise DiscoveryError(f"{cell.name}: port {port} meets no transistor")
        if port not in on_channel:
            directions[port] = "input"
        elif port not in on_gate:
            directions[port] = "output"
        else:
            # A port on both a gate and a channel is an output only when a device
            # pulls it straight to a supply, as a fed-back output stage does.
            directions[port] = "output" if port in tied_to_supply else "input"
    return directions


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
