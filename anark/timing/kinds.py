"""Constraint tables of every kind, each searched over its grid from its neighbours"""

from dataclasses import dataclass
from itertools import product

from anark.arcs import ArcError, condition
from anark.arcs.checks import checks
from anark.testbench import PS
from anark.timing.delay import group_states
from anark.timing.constraint import (
    FULL_BRACKET, LONG_SEPARATION, LOW_WIDTH, ORIGIN_BRACKET, PULSE_WIDTHS, REFERENCE_SLEW, RESOLUTION, Search,
    SearchError, along, capture_references, loaded, make_trial, predicted, references, run_searches, settle,
)

# Each clear and preset check is searched at both clock levels
CLOCK_LEVELS = (0, 1)


@dataclass
class Kind:
    """One constraint table: its Liberty names, and how to make its trials at each level.

    A point's limit is the largest over levels, such as a hold's two stored values or the clock
    levels of a clear or preset check. make(constrained, related, level) gives the trial maker of
    one point at one level, reference(constrained, related, level) the key of its long-separation
    reference (None for a trial that keeps its output), and width(constrained) the first bracket
    of a settling search above the limit. An adaptive kind searches each point first at the level
    that bound at the point before it, and settles the other level."""
    pin: str
    related_pin: str
    timing_type: str
    table: str
    make: object
    reference: object
    levels: tuple = (None,)
    width: object = None
    adaptive: bool = False
    state: tuple = ()
    joined: bool = False

    @property
    def name(self):
        state = self.state if self.joined else state_key(self.state)
        return (self.pin, self.related_pin, self.timing_type, self.table, state)

    def order(self, first=None):
        """The levels in the order they are tried: the first searched, the others settled."""
        if not self.adaptive or first is None:
            return self.levels
        return (first,) + tuple(level for level in self.levels if level != first)


def state_key(state):
    """A side state as sorted (pin, level) pairs, from pairs or a dictionary."""
    return tuple(sorted(dict(state).items()))


def entry_of(entries, kind):
    """The constraint entry of a kind's Liberty group and side state."""
    entry = entries.setdefault((kind.pin, kind.related_pin, kind.timing_type, state_key(kind.state)), {
        "pin": kind.pin, "related_pin": kind.related_pin, "timing_type": kind.timing_type, "tables": {},
    })
    if kind.state:
        entry["states"] = [dict(kind.state)]
    return entry


def table_of(edge):
    return "rise_constraint" if edge == "rise" else "fall_constraint"


def settling(c):
    return 2 * PS


def setup_hold_kinds(constraints):
    """Setup and hold of every constrained pin in each side state that lets it decide the stored
    value. A flip-flop's hold is searched loading the other value, then settled with the output
    keeping its value; a latch or clock gate stores its data while open, so it has the one trial."""
    prefix = "rising" if constraints.active == "rise" else "falling"
    holds = ("change", "keep") if constraints.group == "ff" else (None,)
    kinds = []
    for pin in constraints.data:
        for side in constraints.side_states(pin):
            for check in ("setup", "hold"):
                for edge in ("rise", "fall"):
                    kinds.append(Kind(
                        pin, constraints.clock, f"{check}_{prefix}", table_of(edge),
                        lambda c, r, level, check=check, pin=pin, edge=edge, side=side: make_trial(
                            constraints, check, pin, edge, c, r, level, side),
                        lambda c, r, level, check=check, pin=pin, edge=edge, side=side:
                            constraints.reference_key(check, pin, edge, c, r, side, level),
                        holds if check == "hold" else (None,), settling, state=side,
                    ))
    return kinds


def release_kinds(constraints):
    """Recovery and removal of every clear and preset pin against the active clock edge."""
    prefix = "rising" if constraints.active == "rise" else "falling"
    data = constraints.data[0]
    kinds = []
    for pin, asserted in sorted(constraints.asserted.items()):
        table = table_of("rise" if asserted == 0 else "fall")
        loads = 1 - constraints.forced[pin]
        kinds.append(Kind(
            pin, constraints.clock, f"recovery_{prefix}", table,
            lambda c, r, level, pin=pin: lambda value: constraints.release(pin, "recovery", c, r, value),
            lambda c, r, level, loads=loads: ("capture", data, loads, r, ()),
        ))
        kinds.append(Kind(
            pin, constraints.clock, f"removal_{prefix}", table,
            lambda c, r, level, pin=pin: lambda value: constraints.release(pin, "removal", c, r, value),
            lambda c, r, level: None,
        ))
    return kinds


def non_seq_kinds(constraints):
    """non_seq_setup and non_seq_hold of each clear or preset pin against the other's release,
    at both clock levels."""
    pins = sorted(constraints.asserted)
    kinds = []
    for pin in pins:
        for related in pins:
            if related == pin:
                continue
            release = "rising" if constraints.asserted[related] == 0 else "falling"
            table = table_of("rise" if constraints.asserted[pin] == 0 else "fall")
            for check in ("setup", "hold"):
                first = pin if check == "setup" else related

                def key(c, r, level, pin=pin, related=related, check=check, first=first):
                    if constraints.release_order(pin, related, check, level)[4] == "keep":
                        return None
                    # the other pin's release lies 500 ps away, so only the first pin's slew matters
                    c, r = (c, REFERENCE_SLEW) if first == pin else (REFERENCE_SLEW, r)
                    return ("call", "both_released", (pin, related, check, c, r, LONG_SEPARATION, level))

                kinds.append(Kind(
                    pin, related, f"non_seq_{check}_{release}", table,
                    lambda c, r, level, pin=pin, related=related, check=check: lambda value: constraints.both_released(
                        pin, related, check, c, r, value, level),
                    key, CLOCK_LEVELS, settling, adaptive=True,
                ))
    return kinds


def pulse_kinds(constraints):
    """The clear and preset pulses as kinds of one axis, at both clock levels."""
    kinds = []
    for pin, asserted in sorted(constraints.asserted.items()):
        kinds.append(Kind(
            pin, pin, "min_pulse_width", table_of("fall" if asserted == 0 else "rise"),
            lambda c, r, level, pin=pin: lambda width: constraints.asynchronous_pulse(pin, c, width, level),
            lambda c, r, level, pin=pin: ("call", "asynchronous_pulse", (pin, c, LONG_SEPARATION, level)),
            CLOCK_LEVELS, lambda c: 2 * PS + 0.1 * c, adaptive=True,
        ))
    return kinds


def clock_pulse_kinds(constraints):
    """The clock's pulses that the cell's checks ask for, each loading every data value that moves
    an output (the first searched first)."""
    data = constraints.data[0]
    (check,) = [check for check in checks(constraints.discovery)
                if check["pin"] == constraints.clock and check["timing_type"] == "min_pulse_width"]
    kinds = []
    for level, table in ((1, "rise_constraint"), (0, "fall_constraint")):
        if table not in check["tables"]:
            continue
        levels = constraints.pulse_levels(level, data)
        if not levels:
            raise ArcError(f"{constraints.discovery['cell']}: no {'high' if level else 'low'} pulse of"
                           f" {constraints.clock} moves an output")
        kinds.append(Kind(
            constraints.clock, constraints.clock, "min_pulse_width", table,
            lambda c, r, new, level=level: lambda width: constraints.pulse(level, c, width, data, new),
            lambda c, r, new, level=level: constraints.pulse_reference(level, c, data, new),
            levels, lambda c: 2 * PS + 0.1 * c, adaptive=len(levels) > 1,
        ))
    return kinds


def all_kinds(constraints):
    """Every searched kind of the cell, by Liberty name."""
    kinds = setup_hold_kinds(constraints)
    if constraints.asserted:
        kinds += release_kinds(constraints) + non_seq_kinds(constraints) + pulse_kinds(constraints)
    return {kind.name: kind for kind in kinds}


def settle_levels(pool, constraints, placed, refs):
    """Raise each search's limit over the levels after its first; placed holds (kind, search, order)."""
    for position in range(1, max((len(order) for _, _, order in placed), default=1)):
        pairs = []
        for kind, search, order in placed:
            if position < len(order):
                c, r = search.key[1:3]
                pairs.append((search, kind.make(c, r, order[position]), looked_up(refs, kind.reference(c, r, order[position])),
                              kind.width(c)))
        settle(pool, constraints, pairs)


def looked_up(refs, key):
    """The reference of a key, None for a trial that keeps its output; a key never resolved fails."""
    if key is None:
        return None
    if key not in refs:
        raise SearchError(f"no reference was run for {key}")
    return refs[key]


def reference_keys(kinds, points):
    return [kind.reference(c, r, level) for kind in kinds for c, r in points for level in kind.levels]


def resolve(pool, constraints, keys):
    """The arrival of each reference key: a capture with the data long settled, or a named trial."""
    keys = sorted({key for key in keys if key is not None}, key=repr)
    captures = [key[1:] for key in keys if key[0] == "capture"]
    found = {("capture",) + key: value for key, value in capture_references(pool, constraints, captures).items()}
    calls = [key for key in keys if key[0] == "call"]
    makes = [lambda key=key: getattr(constraints, key[1])(*key[2]) for key in calls]
    found.update(zip(calls, references(pool, constraints, makes)))
    return found


def kind_tables(pool, constraints, kinds, index_1, index_2):
    """Tables of every kind by waves along the anti-diagonals, each point started from a neighbour."""
    slews_1 = [value * PS for value in index_1]
    slews_2 = [value * PS for value in index_2]
    refs = resolve(pool, constraints, reference_keys(kinds, [(c, r) for c in slews_1 for r in slews_2]))
    limits = {}
    bound = {}
    searches = []
    for wave in range(len(slews_1) + len(slews_2) - 1):
        batch = []
        for i, constrained in enumerate(slews_1):
            j = wave - i
            if not 0 <= j < len(slews_2):
                continue
            related = slews_2[j]
            for kind in kinds:
                if i or j:
                    known = {(a, b): limits[(kind.name, slews_1[a], slews_2[b])]
                             for a in range(i + 1) for b in range(j + 1) if (a, b) != (i, j)}
                    bracket = predicted(known, slews_1, slews_2, i, j)
                else:
                    bracket = ORIGIN_BRACKET
                order = kind.order(bound.get(kind.name))
                batch.append((kind, Search(
                    (kind.name, constrained, related), kind.make(constrained, related, order[0]), *bracket,
                    FULL_BRACKET, reference=looked_up(refs, kind.reference(constrained, related, order[0])),
                ), order))
        run_searches(pool, constraints, [search for _, search, _ in batch])
        settle_levels(pool, constraints, batch, refs)
        for kind, search, order in batch:
            limits[search.key] = search.passing
            # the level that bound here is searched first at the next point of this kind
            bound[kind.name] = order[1] if search.second else order[0]
        searches += [search for _, search, _ in batch]

    entries = {}
    for kind in kinds:
        values = [[limits[(kind.name, c, r)] / PS for r in slews_2] for c in slews_1]
        entry_of(entries, kind)["tables"][kind.table] = {
            "index_1": list(index_1), "index_2": list(index_2), "values": values}
    trials = sum(search.trials for search in searches) + len(refs)
    return list(entries.values()), trials


def pulse_tables(pool, constraints, kinds, index):
    """min_pulse_width tables of one axis over the pin's slew, each point the largest over levels.

    Each point is searched at the level that bound at the slew before (the first level at the
    first slew), and the other level is run at that limit and searched from there only where it
    fails."""
    slews = [value * PS for value in index]
    refs = resolve(pool, constraints, reference_keys(kinds, [(slew, None) for slew in slews]))
    limits = {kind.name: [] for kind in kinds}
    bound = {}
    searches = []
    for position, slew in enumerate(slews):
        placed = []
        for kind in kinds:
            order = kind.order(bound.get(kind.name))
            delay = max(refs[kind.reference(slew, None, level)] for level in kind.levels)
            # the reference pulse works by definition, so the full bracket reaches its width; an open
            # latch must pass its data inward, which can take longer than the delay a pulse launches
            full = (LOW_WIDTH, max(2.5 * slew + delay, LONG_SEPARATION))
            if position:
                bracket = along(limits[kind.name], slews, PULSE_WIDTHS)
                bracket = (max(bracket[0], LOW_WIDTH), max(bracket[1], LOW_WIDTH + RESOLUTION))
            else:
                # start between a quarter of the delay that the pulse launches and all of it
                bracket = (max(delay / 4, LOW_WIDTH), delay)
            placed.append((kind, Search((kind.name, slew, None), kind.make(slew, None, order[0]), *bracket, full,
                                        reference=refs[kind.reference(slew, None, order[0])]), order))
        run_searches(pool, constraints, [search for _, search, _ in placed])
        settle_levels(pool, constraints, placed, refs)
        for kind, search, order in placed:
            limits[kind.name].append(search.passing)
            bound[kind.name] = order[1] if search.second else order[0]
        searches += [search for _, search, _ in placed]
    entries = {}
    for kind in kinds:
        entry_of(entries, kind)["tables"][kind.table] = {
            "index_1": list(index), "values": [value / PS for value in limits[kind.name]]}
    return list(entries.values()), sum(search.trials for search in searches) + len(refs)


def direct_searches(pool, constraints, items, start_width):
    """Each item searched directly by its kind, from a bracket around its table value, then settled
    over the kind's other levels.

    items hold kind (a Kind), constrained and related slews in seconds (related None for a
    pulse) and the table's value in seconds."""
    points = [(item["constrained"], item["related"]) for item in items]
    refs = resolve(pool, constraints, [key for item, point in zip(items, points)
                                       for key in reference_keys([item["kind"]], [point])])
    placed = []
    for item in items:
        kind, c, r = item["kind"], item["constrained"], item["related"]
        full = FULL_BRACKET if kind.timing_type != "min_pulse_width" else (LOW_WIDTH, 2.5 * c + 500 * PS)
        low = item["table"] - start_width
        if kind.timing_type == "min_pulse_width":
            low = max(low, LOW_WIDTH)
        order = kind.order()
        placed.append((kind, Search((kind.name, c, r), kind.make(c, r, order[0]), low, item["table"] + start_width,
                                    full, reference=looked_up(refs, kind.reference(c, r, order[0]))), order))
    run_searches(pool, constraints, [search for _, search, _ in placed])
    settle_levels(pool, constraints, placed, refs)
    return [search for _, search, _ in placed]


# Side states whose limits differ by more than half the gate's bound get a group each
STATE_BOUND_PS = 1.5


def check_condition(constraints, pin, states):
    """`when` and `sdf_cond` over the other constrained pins, in the order of their names, that hold
    in exactly the given states."""
    names = sorted(other for other in constraints.data if other != pin)
    listed = {tuple(dict(state)[name] for name in names) for state in states}
    return condition(names, {bits: int(bits in listed) for bits in product((0, 1), repeat=len(names))})


def states_of_when(constraints, pin, when):
    """The side states of a pin in which a written `when` holds. The `when` is a sum of products
    of the other constrained pins, as Anark writes it; any other text, or a `when` that holds in
    none of the states, fails."""
    if not when:
        return constraints.side_states(pin)
    names = [other for other in constraints.data if other != pin]
    terms = []
    for term in when.split("+"):
        literals = [literal.strip() for literal in term.strip().removeprefix("(").removesuffix(")").split("*")]
        if any(literal.lstrip("!") not in names for literal in literals):
            raise ArcError(f"`when` {when!r} of {pin} is not a condition on {', '.join(names)}")
        terms.append([(literal.lstrip("!"), int(not literal.startswith("!"))) for literal in literals])
    found = [side for side in constraints.side_states(pin)
             if any(all(dict(side)[name] == level for name, level in term) for term in terms)]
    if not found:
        raise ArcError(f"`when` {when!r} of {pin} holds in none of its side states")
    return found


def state_groups(constraints, entries, bound_ps=STATE_BOUND_PS):
    """Entries of one pin and check merged over side states whose tables agree within the bound.

    Each group's tables hold its largest member at every grid point, under the `when` of its
    states. Unlike a split delay arc, a split check keeps no group of all its states: STA applies
    every conditional check that a case analysis does not rule out, so the split groups already
    bind, and a group of all states would claim the slowest state's limit in the faster ones."""
    keyed = {}
    for entry in entries:
        keyed.setdefault((entry["pin"], entry["related_pin"], entry["timing_type"]), []).append(entry)
    found = []
    for (pin, related, timing_type), members in keyed.items():
        if not any("states" in member for member in members):
            found += members
            continue
        names = sorted(members[0]["tables"])
        for member in members:
            if sorted(member["tables"]) != names or any(
                    {k: v for k, v in member["tables"][name].items() if k != "values"}
                    != {k: v for k, v in members[0]["tables"][name].items() if k != "values"} for name in names):
                raise ArcError(f"{timing_type} of {pin}: side states were searched on different tables")
        shape = members[0]["tables"][names[0]]
        cells = [(i, j) for i in range(len(shape["index_1"])) for j in range(len(shape.get("index_2") or [None]))]

        def value(member, name, cell):
            rows = member["tables"][name]["values"]
            return rows[cell[0]][cell[1]] if "index_2" in shape else rows[cell[0]]

        points = [{f"{index}:{name}": value(member, name, cell)
                   for index, member in enumerate(members) for name in names} for cell in cells]
        for group in group_states(points, len(members), names, 0.0, bound_ps):
            tables = {}
            for name in names:
                largest = {cell: max(value(members[index], name, cell) for index in group) for cell in cells}
                table = {k: v for k, v in shape.items() if k != "values"}
                if "index_2" in shape:
                    table["values"] = [[largest[(i, j)] for j in range(len(shape["index_2"]))]
                                       for i in range(len(shape["index_1"]))]
                else:
                    table["values"] = [largest[(i, 0)] for i in range(len(shape["index_1"]))]
                tables[name] = table
            states = [state for index in group for state in members[index]["states"]]
            when, sdf = check_condition(constraints, pin, [tuple(state.items()) for state in states])
            grouped = {"pin": pin, "related_pin": related, "timing_type": timing_type, "tables": tables,
                       "states": states}
            if when:
                grouped.update(when=when, sdf_cond=sdf)
            found.append(grouped)
    return found


def joined(members):
    """One kind over the side states of several, whose limit is the largest over all of them."""
    if len(members) == 1:
        return members[0]
    first = members[0]
    levels = tuple((index, level) for index, kind in enumerate(members) for level in kind.levels)
    return Kind(
        first.pin, first.related_pin, first.timing_type, first.table,
        lambda c, r, level: members[level[0]].make(c, r, level[1]),
        lambda c, r, level: members[level[0]].reference(c, r, level[1]),
        levels, first.width, state=tuple(state_key(kind.state) for kind in members), joined=True,
    )


def entry_kind(kinds, entry, table):
    """The kind that judges one written table: its own, or the join over the group's side states;
    None for a table that no searched kind gives."""
    states = entry.get("states") or [()]
    members = [kinds.get((entry["pin"], entry["related_pin"], entry["timing_type"], table, state_key(state)))
               for state in states]
    if all(member is None for member in members):
        return None
    if any(member is None for member in members):
        raise ArcError(f"{entry['timing_type']} {table} of {entry['pin']}: no searched kind for some of its"
                       f" side states {states}")
    return joined(members)


# Two independent searches of one trial each resolve its limit to 0.2 ps
TRANSPOSE_PS = 2 * RESOLUTION / PS + 0.1
WINDOW_PS = 2 * RESOLUTION / PS


def window_misses(setup, hold):
    """Grid points where the setup and hold of one edge, in one set of side states, add to less than
    nothing: the same data edge would then be both captured and kept out."""
    if hold is None:
        return [f"{setup['timing_type']} of {setup['pin']} has no hold"]
    lines = []
    for name, table in sorted(setup["tables"].items()):
        other = hold["tables"].get(name)
        if other is None or other["index_1"] != table["index_1"] or other.get("index_2") != table.get("index_2"):
            lines.append(f"hold of {setup['pin']} has no {name} on the grid of its setup")
            continue
        for i, x in enumerate(table["index_1"]):
            for j, y in enumerate(table["index_2"]):
                total = table["values"][i][j] + other["values"][i][j]
                if total < -WINDOW_PS - 1e-9:
                    lines.append(f"setup and hold of {setup['pin']} {name} at {x:g}/{y:g} ps add to {total:.2f} ps,"
                                 " so one data edge would be both captured and kept out")
    return lines


def consistency_misses(entries):
    """Lines naming the clear and preset tables that contradict each other.

    A non_seq_setup of P against R and a non_seq_hold of R against P judge the same trial (P
    released first) with the axes swapped, so their searched limits agree to the search's
    resolution. Recovery and removal of one pin cannot both work at one release time, so their
    sum is never negative, and neither is that of the setup and hold of one edge in one side state.
    Entries are taken before side states are grouped."""
    found = {}
    for entry in entries:
        state = state_key(entry["states"][0]) if entry.get("states") else ()
        if len(entry.get("states") or ()) > 1:
            raise ArcError(f"{entry['timing_type']} of {entry['pin']}: consistency is checked before side states"
                           " are grouped")
        found[(entry["pin"], entry["related_pin"], entry["timing_type"], state)] = entry
    lines = []
    for (pin, related, timing_type, state), entry in sorted(found.items()):
        if timing_type.startswith("setup_"):
            lines += window_misses(entry, found.get((pin, related, timing_type.replace("setup_", "hold_"), state)))
        if timing_type.startswith("non_seq_setup_"):
            words = timing_type.split("_")
            other = found.get((related, pin, f"non_seq_hold_{words[-1]}", state))
            if other is None:
                lines.append(f"{timing_type} of {pin} against {related} has no non_seq_hold of {related} against {pin}")
                continue
            for name, table in sorted(entry["tables"].items()):
                mirror = other["tables"].get(name)
                if mirror is None:
                    lines.append(f"non_seq_hold of {related} against {pin} has no {name}")
                    continue
                for i, x in enumerate(table["index_1"]):
                    for j, y in enumerate(table["index_2"]):
                        if x in mirror["index_2"] and y in mirror["index_1"]:
                            mine = table["values"][i][j]
                            theirs = mirror["values"][mirror["index_1"].index(y)][mirror["index_2"].index(x)]
                            if abs(mine - theirs) > TRANSPOSE_PS:
                                lines.append(f"{timing_type} of {pin} against {related} at {x:g}/{y:g} ps is"
                                             f" {mine:.2f} ps, but the same trial as non_seq_hold of {related}"
                                             f" against {pin} gives {theirs:.2f} ps")
        if timing_type.startswith("recovery_"):
            other = found.get((pin, related, timing_type.replace("recovery_", "removal_"), state))
            if other is None:
                lines.append(f"{timing_type} of {pin} has no removal")
                continue
            for name, table in sorted(entry["tables"].items()):
                mirror = other["tables"].get(name)
                if mirror is None or mirror["index_1"] != table["index_1"] or mirror["index_2"] != table["index_2"]:
                    lines.append(f"removal of {pin} has no {name} on the grid of its recovery")
                    continue
                for i, x in enumerate(table["index_1"]):
                    for j, y in enumerate(table["index_2"]):
                        total = table["values"][i][j] + mirror["values"][i][j]
                        if total < 0:
                            lines.append(f"recovery and removal of {pin} at {x:g}/{y:g} ps add to {total:.2f} ps,"
                                         " so one release time would both take the clocked value and keep the"
                                         " asserted one")
    return lines
