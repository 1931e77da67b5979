"""State graph and storage properties"""

from collections import deque
from dataclasses import dataclass, field
from heapq import heappop, heappush
from itertools import combinations, count, product

import networkx as nx

from anark.discover.ccc import DiscoveryError, loop_nets, natural_key, storage_loops
from anark.discover.switch import STORED, X, Level, evaluate_component

NODE_LIMIT = 20000
STABLE_NETS = 8
STATE = "IQ"


@dataclass
class Node:
    bits: tuple
    levels: dict
    path: tuple
    moves: dict = field(default_factory=dict)


class StateGraph:
    def __init__(self, model, limit=NODE_LIMIT):
        self.model = model
        self.cell = model.graph.graph["cell"]
        self.inputs = list(model.inputs)
        self.outputs = [port for port, way in model.graph.graph["directions"].items() if way == "output"]
        self.nodes = {}
        self.limit = limit

        # Hold each closed loop with one stable state at that state, as a tie cell would
        graph = model.graph
        constant = {}
        for loop in storage_loops(graph):
            if closed(graph, loop):
                states = stable_states(model, loop)
                if len(states) == 1:
                    constant[tuple(loop)] = states[0]
                    model.constants.update(states[0])
        self._explore()

        # Set aside constant loops, and loops that stay unknown and drive no output
        self.loops, self.set_aside = [], []
        for loop in storage_loops(graph):
            nets = loop_nets(graph, loop)
            devices = sorted((device for index in loop for device in model.components[index].device_names),
                             key=natural_key)
            never_set = all(node.levels[net].value == X for node in self.nodes.values() for net in nets)
            if tuple(loop) in constant:
                self.set_aside.append({"nets": nets, "devices": devices, "constant": constant[tuple(loop)]})
            elif never_set and not reaches_output(graph, loop):
                self.set_aside.append({"nets": nets, "devices": devices, "constant": None})
            else:
                self.loops.append(nets)
        self.loop_nets = sorted({net for nets in self.loops for net in nets}, key=natural_key)

    def vector(self, bits):
        return dict(zip(self.inputs, bits))

    def _add(self, levels, bits, path, queue):
        key = (bits, tuple(levels[net].value for net in self.model.nets))
        if key not in self.nodes:
            if len(self.nodes) >= self.limit:
                raise DiscoveryError(f"{self.cell}: state graph passed {self.limit} nodes")
            self.nodes[key] = Node(bits, levels, path)
            queue.append(key)
        return key

    def _explore(self):
        queue = deque()

        # Apply every first vector to the powered-up cell
        start = self.model.power_up()
        for bits in product((0, 1), repeat=len(self.inputs)):
            self._add(self.model.settle(start, self.vector(bits)), bits, (bits,), queue)

        # Toggle one input at a time from every node reached
        while queue:
            node = self.nodes[queue.popleft()]
            for position, pin in enumerate(self.inputs):
                bits = flip(node.bits, position)
                levels = self.model.settle(node.levels, self.vector(bits))
                node.moves[pin] = self._add(levels, bits, node.path + (bits,), queue)

    def loop_state(self, node):
        return tuple(node.levels[net].value for net in self.loop_nets)

    def resolved(self):
        return [node for node in self.nodes.values() if X not in self.loop_state(node)]


def closed(graph, loop):
    """Tell whether every gate of the loop is driven from inside it or by a supply."""
    inside = set(loop)
    supplies = {graph.graph["power"], graph.graph["ground"]}
    inputs = {port for port, way in graph.graph["directions"].items() if way == "input"}
    for index in loop:
        if any(source not in inside for source, _ in graph.in_edges(index)):
            return False
        if inputs & (set(graph.nodes[index]["component"].inputs) - supplies):
            return False
    return True


def stable_states(model, loop, limit=STABLE_NETS):
    """Every assignment of a closed loop's nets that its components give back unchanged."""
    nets = loop_nets(model.graph, loop)
    if len(nets) > limit:
        return []
    components = [model.components[index] for index in loop]
    found = []
    for bits in product((0, 1), repeat=len(nets)):
        levels = model.power_up()
        levels.update({net: Level(value, STORED) for net, value in zip(nets, bits)})

        # Evaluate every component from the same assignment, so an oscillation is no fixed point
        given = dict(levels)
        for component in components:
            levels.update(evaluate_component(component, given))
        if all(levels[net].value == value for net, value in zip(nets, bits)):
            found.append(dict(zip(nets, bits)))
    return found


def reaches_output(graph, loop):
    reached = set(loop)
    for index in loop:
        reached |= nx.descendants(graph, index)
    outputs = {port for port, way in graph.graph["directions"].items() if way == "output"}
    return any(outputs & set(graph.nodes[index]["component"].nets) for index in reached)


def flip(bits, position):
    return bits[:position] + (1 - bits[position],) + bits[position + 1:]


# Boolean minimisation

def minimise(names, table, rename=None):
    """Return a minimal sum of products for table (bits -> 0/1, absent bits are free)."""
    width = len(names)
    ones = {index_of(bits) for bits, value in table.items() if value == 1}
    cares = {index_of(bits) for bits in table}
    free = set(range(1 << width)) - cares
    if not ones:
        return "0"
    if len(ones | free) == 1 << width:
        return "1"

    # Merge implicants until only primes remain
    terms = {(minterm, 0) for minterm in ones | free}
    primes = set()
    while terms:
        merged, used = set(), set()
        for first, second in combinations(sorted(terms), 2):
            difference = first[0] ^ second[0]
            if first[1] == second[1] and bin(difference).count("1") == 1:
                merged.add((first[0] & ~difference, first[1] | difference))
                used.update((first, second))
        primes |= terms - used
        terms = merged

    def covers(prime):
        value, mask = prime
        return {minterm for minterm in ones if minterm & ~mask == value}

    def literal_text(prime):
        value, mask = prime
        literals = []
        for position, name in enumerate(names):
            bit = 1 << (width - 1 - position)
            if mask & bit:
                continue
            if value & bit:
                literals.append(name)
            elif rename and name in rename:
                literals.append(rename[name])
            else:
                literals.append("!" + name)
        return literals

    # Pick the cheapest exact cover
    useful = sorted(prime for prime in primes if covers(prime))
    best = None
    for size in range(1, len(useful) + 1):
        for chosen in combinations(useful, size):
            if set().union(*(covers(prime) for prime in chosen)) != ones:
                continue
            texts = [literal_text(prime) for prime in chosen]
            literals = [literal for chosen_literals in texts for literal in chosen_literals]
            cost = (len(literals), sum(literal.startswith("!") for literal in literals))
            expression = join_terms(texts)
            if best is None or (cost, expression) < best[:2]:
                best = (cost, expression)
        if best:
            return best[1]
    raise DiscoveryError("no cover found while minimising")


def evaluate(expression, values):
    if expression in ("0", "1"):
        return int(expression)
    for term in expression.split("|"):
        literals = term.strip("()").split("&")
        if all(
            values[literal[1:]] == 0 if literal.startswith("!") else values[literal] == 1
            for literal in literals
        ):
            return 1
    return 0


def index_of(bits):
    index = 0
    for bit in bits:
        index = index << 1 | bit
    return index


def join_terms(texts):
    terms = sorted("&".join(literals) for literals in texts)
    if len(terms) == 1:
        return terms[0]
    return "|".join(f"({term})" if "&" in term else term for term in terms)


def depends(expression, name, values):
    return any(
        evaluate(expression, {**values, "IQ": first, "IQN": second, name: 0})
        != evaluate(expression, {**values, "IQ": first, "IQN": second, name: 1})
        for first, second in product((0, 1), repeat=2)
    )


def find_scan_mux(cell, names, next_state):
    """Return the input that selects between two others in next_state, with its picks at 1 and 0."""
    if len(names) < 3:
        return None

    # Read IQ as one more column, so a mux that feeds back the stored value is no pick
    columns = names + [STATE]
    rows = {
        bits: evaluate(next_state, dict(zip(columns, bits)))
        for bits in product((0, 1), repeat=len(columns))
    }
    found = []
    for select in names:
        picked = []
        for level in (0, 1):
            picked.append([
                pin for pin in names if pin != select and all(
                    value == bits[names.index(pin)]
                    for bits, value in rows.items() if bits[names.index(select)] == level
                )
            ])
        if len(picked[0]) == len(picked[1]) == 1 and picked[0] != picked[1]:
            found.append((select, picked[1][0], picked[0][0]))
    if len(found) > 1:
        named = ", ".join(select for select, _, _ in found)
        raise DiscoveryError(f"{cell}: several inputs select the next state: {named}")
    return found[0] if found else None


def support(expression, names):
    """Return the names that expression depends on."""
    found = []
    for position, name in enumerate(names):
        for bits in product((0, 1), repeat=len(names)):
            values = dict(zip(names, bits))
            if evaluate(expression, values) != evaluate(expression, {**values, name: 1 - bits[position]}):
                found.append(name)
                break
    return found


def gate_test_pin(cell, pins, table):
    """Return which of two latch inputs is the clock gate's test pin.

    table maps the two pins' bits to the latch data. The test pin alone holds
    the clock open, whatever the other pin does.
    """
    forcing = [
        pin for position, pin in enumerate(pins)
        if all(value == 1 for bits, value in table.items() if bits[position] == 1)
    ]
    if len(forcing) == 1:
        return forcing[0]
    if len(forcing) == 2:
        # Both pins open the clock alike, so only the name tells them apart: the
        # library's scan-enable pin SE is the test pin, and without it we refuse.
        if "SE" in pins:
            return "SE"
        raise DiscoveryError(
            f"{cell}: {' and '.join(pins)} enter the clock gate's latch alike and neither is SE, "
            "so the test pin is unknown"
        )
    raise DiscoveryError(f"{cell}: neither {' nor '.join(pins)} holds the gated clock open alone")


def held_code(values, transitions):
    """Return Liberty's code for a variable while clear and preset are both active.

    values are the variable's values in those states, and transitions hold
    (before, after, entering) for every move into or among them.
    """
    if X in values:
        return "X"
    if len(values) == 1:
        return "LH"[next(iter(values))]
    if any(X in (before, after) for before, after, _ in transitions):
        return "X"
    if all(after == before for before, after, _ in transitions):
        return "N"
    if all((after != before) == entering for before, after, entering in transitions):
        return "T"
    return "X"


def name_variable(names, table):
    """Return next_state and whether IQ is the complement of the tabulated net.

    The polarity with fewer negated literals names IQ, so a net that captures !D
    is stored as IQN and next_state reads D. Where the last name is IQ, the table's
    last column holds the net before the edge, and it is complemented with the net.
    """
    direct = minimise(names, table)
    flipped = {bits: 1 - value for bits, value in table.items()}
    if names[-1:] == [STATE]:
        flipped = {bits[:-1] + (1 - bits[-1],): value for bits, value in flipped.items()}
    inverse = minimise(names, flipped)
    if inverse.count("!") < direct.count("!"):
        return inverse, True
    return direct, False


# Storage properties

class Storage:
    def __init__(self, states):
        self.states = states
        self.cell = states.cell
        self.inputs = states.inputs
        self.position = {pin: index for index, pin in enumerate(self.inputs)}
        self.all_resolved = self._find_resolved()
        self.asynchronous = self._find_asynchronous()
        self._check_moves()
        self.resolved = [node for node in self.all_resolved if not self._async_active(node.bits)]
        self.values = self._values_by_vector(self.resolved)
        self.clock = self._find_clock()
        self.data = [pin for pin in self.inputs if pin != self.clock and pin not in self.asynchronous]
        self.candidates = self._state_nets()
        self.state_net = self.candidates[0]
        self._classify()

    def node(self, key):
        return self.states.nodes[key]

    def _find_resolved(self):
        states = self.states
        resolved = states.resolved()
        if not resolved:
            stuck = [
                net for net in states.loop_nets
                if all(node.levels[net].value == X for node in states.nodes.values())
            ]
            named = ", ".join(stuck or states.loop_nets)
            raise DiscoveryError(
                f"{self.cell}: loop nets {named} stay X under every input sequence from power-up, "
                "so no input can set the loop"
            )
        return resolved

    def _check_moves(self):
        states = self.states
        for node in self.all_resolved:
            for pin, key in node.moves.items():
                after = self.node(key)
                unknown = [net for net in states.loop_nets if after.levels[net].value == X]
                if not unknown:
                    continue

                # Allow a fight while asynchronous pins oppose, which clear_preset_var reports as X
                if self._active_count(after.bits) > 1:
                    continue
                raise DiscoveryError(
                    f"{self.cell}: toggling {pin} from {states.vector(node.bits)} leaves loop nets "
                    f"{', '.join(unknown)} at X"
                )

    def _values_by_vector(self, nodes):
        values = {}
        for node in nodes:
            for net in self.states.loop_nets:
                values.setdefault((node.bits, net), set()).add(node.levels[net].value)
        return values

    def _async_active(self, bits):
        return self._active_count(bits) > 0

    def _active_count(self, bits):
        return sum(bits[self.position[pin]] == level for pin, level in self.asynchronous.items())

    def _find_asynchronous(self):
        found = {}
        for pin, level in product(self.inputs, (0, 1)):
            held = [node for node in self.all_resolved if node.bits[self.position[pin]] == level]
            if not held:
                continue
            for net in self.states.loop_nets:
                forced = {node.levels[net].value for node in held}
                overall = {node.levels[net].value for node in self.all_resolved}
                if len(forced) == 1 and len(overall) == 2:
                    if pin in found:
                        raise DiscoveryError(f"{self.cell}: {pin} forces the loop at both levels")
                    found[pin] = level
                    break
        return found

    def _set_value(self, bits, net):
        values = self.values.get((bits, net), set())
        return next(iter(values)) if len(values) == 1 else None

    def _find_clock(self):
        clocks = []
        for clock in self.inputs:
            if clock in self.asynchronous:
                continue
            others = [pin for pin in self.inputs if pin != clock and pin not in self.asynchronous]
            if self._opens_loop(clock, others):
                clocks.append(clock)
        if not clocks:
            forcing = ", ".join(self.asynchronous) or "none"
            raise DiscoveryError(
                f"{self.cell}: no input opens or closes a storage loop by its level "
                f"(inputs that force the loop: {forcing})"
            )
        # Keep inputs that change the stored net, because a mux select only picks new data or the stored value
        if len(clocks) > 1:
            stored = self._state_nets()
            changing = [pin for pin in clocks if self._changes_stored(pin, stored)]
            if len(changing) != 1:
                raise DiscoveryError(f"{self.cell}: several inputs open a storage loop: {', '.join(clocks)}")
            clocks = changing
        return clocks[0]

    def _changes_stored(self, pin, nets):
        for node in self.resolved:
            after = self.node(node.moves[pin])
            if self._async_active(after.bits):
                continue
            if any(after.levels[net].value != node.levels[net].value for net in nets):
                return True
        return False

    def _opens_loop(self, clock, others):
        for (bits, net), values in self.values.items():
            if len(values) != 2:
                continue
            opened = flip(bits, self.position[clock])
            value = self._set_value(opened, net)
            if value is None:
                continue
            for pin in others:
                moved = self._set_value(flip(opened, self.position[pin]), net)
                if moved is not None and moved != value:
                    return True
        return False

    def _state_nets(self):
        states = self.states
        found = []
        for net in states.loop_nets:
            seen = {}
            for node in self.resolved:
                outputs = tuple(node.levels[output].value for output in states.outputs)
                if seen.setdefault((node.bits, node.levels[net].value), outputs) != outputs:
                    break
            else:
                found.append(net)
        if not found:
            raise DiscoveryError(
                f"{self.cell}: the outputs follow no single loop net, "
                "so the cell holds more than one stored variable"
            )
        return found

    def _data_table(self, rows):
        table = {}
        for bits, value in rows:
            key = tuple(bits[self.position[pin]] for pin in self.data)
            if table.setdefault(key, value) != value:
                return None
        return table

    def _capture_table(self, net, level):
        """Captured value by data pins, or by data pins and the value before the edge; None if neither fits."""
        nodes = [node for node in self.resolved if node.bits[self.position[self.clock]] == level]
        captured = [self.node(node.moves[self.clock]).levels[net].value for node in nodes]
        table = self._data_table([(node.bits, value) for node, value in zip(nodes, captured)])
        if table:
            return (self.data, table) if len(set(table.values())) == 2 else None

        # Add the stored value, for a mux in front of the storage that feeds it back
        table = {}
        for node, value in zip(nodes, captured):
            key = tuple(node.bits[self.position[pin]] for pin in self.data) + (node.levels[net].value,)
            if table.setdefault(key, value) != value:
                return None
        names = self.data + [STATE]
        follows = any(
            table.get(key) is not None and table.get(key) != table.get(flip(key, position))
            for key in table for position in range(len(self.data))
        )
        return (names, table) if follows else None

    def _classify(self):
        net = self.state_net
        clock = self.position[self.clock]

        # Look for a level at which the stored net follows the data
        transparent = []
        for level in (0, 1):
            rows = [
                (node.bits, node.levels[net].value)
                for node in self.resolved if node.bits[clock] == level
            ]
            table = self._data_table(rows)
            if table and len(set(table.values())) == 2:
                transparent.append((level, table))
        if len(transparent) == 2:
            raise DiscoveryError(f"{self.cell}: {net} follows the data at both clock levels")

        # Look for the clock change after which the stored net holds the earlier data
        captures = []
        for edge, level in (("rise", 0), ("fall", 1)):
            found = self._capture_table(net, level)
            if found:
                captures.append((edge, found))

        if transparent:
            level, table = transparent[0]
            table = (self.data, table)
            self.group = "latch"
            self.level = "high" if level == 1 else "low"
            self.edge = None
        elif len(captures) == 1:
            self.group = "ff"
            self.edge, table = captures[0]
            self.level = None
        else:
            edges = " and ".join(edge for edge, _ in captures) or "no"
            raise DiscoveryError(f"{self.cell}: {net} captures the data on {edges} clock edge")

        self._check_holds()
        self._name_variable(table)

    def _check_holds(self):
        net = self.state_net
        clock = self.position[self.clock]
        open_level = 1 if self.level == "high" else 0
        for node in self.resolved:
            for pin in self.data + [self.clock]:
                after = self.node(node.moves[pin])
                if after.levels[net].value == node.levels[net].value:
                    continue
                if self.group == "latch" and after.bits[clock] == open_level:
                    continue
                if self.group == "ff" and pin == self.clock and self._edge_of(node, pin) == self.edge:
                    continue
                raise DiscoveryError(
                    f"{self.cell}: stored net {net} changes when {pin} toggles from "
                    f"{self.states.vector(node.bits)} outside the clock's capture"
                )

    def _edge_of(self, node, pin):
        return "rise" if node.bits[self.position[pin]] == 0 else "fall"

    def _name_variable(self, table):
        self.next_state, self.inverted = name_variable(*table)

        # Prefer a loop net that carries IQ itself over its complement
        if self.inverted:
            current = self.state_net
            for net in self.candidates:
                if all(node.levels[net].value != node.levels[current].value for node in self.all_resolved):
                    self.state_net, self.inverted = net, False
                    break

    def stored(self, node):
        value = node.levels[self.state_net].value
        return 1 - value if self.inverted else value

    def functions(self):
        names = ["IQ"] + [pin for pin in self.inputs if pin not in self.asynchronous]
        found = {}
        for output in self.states.outputs:
            table = {}
            for node in self.resolved:
                value = node.levels[output].value
                if value == X:
                    raise DiscoveryError(f"{self.cell}: output {output} is X in a set state")
                bits = (self.stored(node),) + tuple(
                    node.bits[self.position[pin]] for pin in names[1:]
                )
                if table.setdefault(bits, value) != value:
                    raise DiscoveryError(
                        f"{self.cell}: output {output} is no function of IQ and the inputs"
                    )
            found[output] = minimise(names, table, rename={"IQ": "IQN"})
        return found

    def clear_preset(self, functions, roles):
        """Return clear_preset_var1 and var2 while every asynchronous pin is active."""
        kinds = {role for role, _ in roles.values()}
        if kinds != {"clear", "preset"}:
            return None
        states = self.states
        count = len(self.asynchronous)
        held = [node for node in states.nodes.values() if self._active_count(node.bits) == count]
        if not held:
            raise DiscoveryError(f"{self.cell}: no state has every asynchronous pin active")

        partner = self._partner_net()
        cache = {}

        def variables(node):
            if id(node) not in cache:
                cache[id(node)] = self._variables(node, functions, partner)
            return cache[id(node)]

        # Name each variable by what it does while both are active
        inside = {id(node) for node in held}
        moves = [
            (node, self.node(key)) for node in self.all_resolved for key in node.moves.values()
            if id(self.node(key)) in inside
        ]
        found = []
        for index in (0, 1):
            values = {variables(node)[index] for node in held}
            transitions = [
                (variables(before)[index], variables(after)[index], id(before) not in inside)
                for before, after in moves
            ]
            found.append(held_code(values, transitions))
        return tuple(found)

    def _partner_net(self):
        for net in self.states.loop_nets:
            if all(node.levels[net].value == 1 - self.stored(node) for node in self.resolved):
                return net
        return None

    def _variables(self, node, functions, partner):
        """Return IQ and IQN as node's outputs show them, or as its loop nets hold them."""
        vector = self.states.vector(node.bits)
        known = {output: node.levels[output].value for output in functions}
        fits = [
            pair for pair in product((0, 1), repeat=2)
            if all(
                evaluate(expression, {**vector, "IQ": pair[0], "IQN": pair[1]}) == known[output]
                for output, expression in functions.items() if known[output] != X
            )
        ]
        if not fits:
            raise DiscoveryError(
                f"{self.cell}: the outputs fit no values of IQ and IQN at {vector}"
            )

        # Take a variable unseen at the outputs from its loop net
        value = node.levels[self.state_net].value
        stored = X if value == X else (1 - value if self.inverted else value)
        nets = (stored, X if partner is None else node.levels[partner].value)
        found = []
        for index, name in enumerate(("IQ", "IQN")):
            hidden = any(
                known[output] == X and depends(expression, name, vector)
                for output, expression in functions.items()
            )
            seen = {pair[index] for pair in fits}
            if hidden:
                found.append(X)
            elif len(seen) == 1:
                found.append(seen.pop())
            else:
                found.append(nets[index])
        return tuple(found)

    def scan_mux(self):
        """Return the select, the input it picks at 1 and the input it picks at 0, or None."""
        return find_scan_mux(self.cell, self.data, self.next_state)

    def clock_gate(self, functions):
        """Return the clock gate that a latch forms with an output, or None."""
        if self.group != "latch":
            return None
        clock = self.clock
        others = [pin for pin in self.inputs if pin != clock and pin not in self.asynchronous]
        gates = {}
        for output, expression in functions.items():
            rows = {}
            for stored, level, bits in product((0, 1), (0, 1), product((0, 1), repeat=len(others))):
                values = {**dict(zip(others, bits)), clock: level, "IQ": stored, "IQN": 1 - stored}
                rows[stored, level, bits] = evaluate(expression, values)
            if all(rows[stored, 0, bits] == rows[stored, 1, bits] for stored, _, bits in rows):
                continue
            gates[output] = rows
        if not gates:
            return None
        if len(gates) > 1:
            raise DiscoveryError(f"{self.cell}: several outputs gate {clock}: {', '.join(gates)}")
        output, rows = gates.popitem()

        # Name the gate from the stored value that passes the clock
        table = {}
        for (stored, level, _), value in rows.items():
            table.setdefault((stored, level), set()).add(value)
        passes = table[1, 0] == {0} and table[1, 1] == {1}
        if not passes or len(table[0, 0]) > 1 or table[0, 0] != table[0, 1]:
            raise DiscoveryError(
                f"{self.cell}: {output} = {functions[output]} passes {clock} in no form of a clock gate"
            )
        blocked = next(iter(table[0, 0]))
        open_level = 1 if self.level == "high" else 0

        # Check that the output ignores the latch while it is open
        if blocked != open_level:
            raise DiscoveryError(
                f"{self.cell}: {output} follows the open latch at {clock}={open_level}, "
                "so the gated clock can glitch"
            )
        kind = "latch_posedge" if blocked == 0 else "latch_negedge"

        # Split the latch data into enable and test
        names = self.data
        entering = support(self.next_state, names)
        if len(entering) == 1:
            return {"out": output, "function": functions[output], "kind": kind,
                    "enable": entering[0], "test": None}
        if len(entering) != 2:
            raise DiscoveryError(
                f"{self.cell}: {len(entering)} inputs enter the clock gate's latch, expected 1 or 2"
            )
        rows = {bits: evaluate(self.next_state, dict(zip(names, bits)))
                for bits in product((0, 1), repeat=len(names))}
        data_in = {
            tuple(bits[names.index(pin)] for pin in entering): value for bits, value in rows.items()
        }
        test = gate_test_pin(self.cell, entering, data_in)
        enable = next(pin for pin in entering if pin != test)
        return {"out": output, "function": functions[output], "kind": kind + "_precontrol",
                "enable": enable, "test": test}

    def asynchronous_roles(self):
        roles = {}
        for pin, level in self.asynchronous.items():
            held = [
                node for node in self.all_resolved
                if node.bits[self.position[pin]] == level
                and not any(
                    node.bits[self.position[other]] == active
                    for other, active in self.asynchronous.items() if other != pin
                )
            ]
            values = {self.stored(node) for node in held}
            if len(values) != 1:
                raise DiscoveryError(f"{self.cell}: {pin} forces a loop net but not the stored value")
            roles[pin] = ("clear" if values.pop() == 0 else "preset", level)
        return roles

    def stages(self):
        states = self.states
        graph = states.model.graph
        components = states.model.components
        found = {}
        for output in states.outputs:
            component = next(item for item in components if output in item.nets)
            sensitive = {}
            for gate in component.inputs:
                if gate in (graph.graph["power"], graph.graph["ground"]):
                    continue
                for node in self.all_resolved:
                    levels = dict(node.levels)
                    value = levels[gate].value
                    if value == X:
                        continue
                    levels[gate] = levels[gate]._replace(value=1 - value)
                    if evaluate_component(component, levels)[output].value != node.levels[output].value:
                        sensitive.setdefault(gate, []).append(node)
            candidates = sorted(sensitive, key=natural_key)
            if len(candidates) > 1:
                candidates = [gate for gate in candidates if self._carries_state(gate)]

            # Take gate nets that are equal in every state as one driver split into parallel sections
            parallel = []
            if len(candidates) > 1 and self._always_equal(candidates):
                candidates, parallel = candidates[:1], candidates[1:]
            if len(candidates) != 1:
                named = ", ".join(sorted(sensitive, key=natural_key)) or "its gates"
                raise DiscoveryError(f"{self.cell}: output {output} has no single driving net among {named}")
            input_net = candidates[0]
            senses = {
                node.levels[output].value == node.levels[input_net].value
                for node in sensitive[input_net]
            }
            if len(senses) != 1:
                raise DiscoveryError(f"{self.cell}: stage of {output} both follows and inverts {input_net}")
            found[output] = {
                "net": output,
                "input_net": input_net,
                "parallel_nets": parallel,
                "side_nets": [gate for gate in sorted(component.inputs, key=natural_key)
                              if gate != input_net and gate not in parallel],
                "devices": component.device_names,
                "inverting": not senses.pop(),
            }
        return found

    def _always_equal(self, nets):
        return all(len({node.levels[net].value for net in nets}) == 1 for node in self.states.nodes.values())

    def _carries_state(self, net):
        seen = {}
        for node in self.all_resolved:
            value = node.levels[net].value
            if seen.setdefault(node.bits, value) != value:
                return True
        return False

    def events(self):
        states = self.states
        paths = self._paths()
        found, costs = {}, {}
        for node in self.all_resolved:
            cost, path = paths[id(node)]
            for pin in self.inputs:
                after = self.node(node.moves[pin])
                key = (self.stored(node), node.bits, pin)

                # Skip a move into a fight between asynchronous pins, which no arc can time
                if self._active_count(after.bits) > 1 and any(
                    after.levels[output].value == X for output in states.outputs
                ):
                    continue
                outputs = {}
                for output in states.outputs:
                    before, now = node.levels[output].value, after.levels[output].value
                    if X in (before, now):
                        raise DiscoveryError(
                            f"{self.cell}: output {output} is X around toggling {pin} "
                            f"from {states.vector(node.bits)}"
                        )
                    outputs[output] = "still" if before == now else ("rise" if now == 1 else "fall")
                event = {
                    "pin": pin,
                    "edge": self._edge_of(node, pin),
                    "before": states.vector(node.bits),
                    "state": {"IQ": self.stored(node)},
                    "reach": [states.vector(bits) for bits in path],
                    "outputs": outputs,
                }
                if key in found:
                    if found[key]["outputs"] != outputs:
                        raise DiscoveryError(
                            f"{self.cell}: toggling {pin} from {states.vector(node.bits)} with IQ={key[0]} "
                            "moves the outputs differently from different loop states"
                        )
                    if cost >= costs[key]:
                        continue
                found[key], costs[key] = event, cost
        return [found[key] for key in sorted(found)]

    def _paths(self):
        """Each node's path from power-up that asserts a clear or preset pin in the fewest vectors,
        and the shortest of those, with its cost, by node identity.

        A stored value is then loaded by the clock wherever the clock can load it, as in use,
        because a clear or preset pulse leaves the cell's inner nodes elsewhere and moves its
        constraints. With no such pin this is the breadth-first path."""
        nodes = self.states.nodes
        weight = lambda bits: int(self._async_active(bits))
        found, queue, order = {}, [], count()
        for key, node in nodes.items():
            if len(node.path) == 1:
                found[key] = ((weight(node.bits), 1), node.path)
                heappush(queue, (found[key][0], next(order), key))

        # Dijkstra over the moves, with ties kept in the order of discovery
        settled = set()
        while queue:
            cost, _, key = heappop(queue)
            if key in settled:
                continue
            settled.add(key)
            path = found[key][1]
            for pin in self.inputs:
                after = nodes[key].moves[pin]
                bits = nodes[after].bits
                total = (cost[0] + weight(bits), cost[1] + 1)
                if after not in found or total < found[after][0]:
                    found[after] = (total, path + (bits,))
                    heappush(queue, (total, next(order), after))
        return {id(nodes[key]): value for key, value in found.items()}
