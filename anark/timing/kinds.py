"""Constraint tables of every kind, each searched over its grid from its neighbours"""

from dataclasses import dataclass

from anark.testbench import PS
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

    @property
    def name(self):
        return (self.pin, self.related_pin, self.timing_type, self.table)

    def order(self, first=None):
        """The levels in the order they are tried: the first searched, the others settled."""
        if not self.adaptive or first is None:
            return self.levels
        return (first,) + tuple(level for level in self.levels if level != first)


def table_of(edge):
    return "rise_constraint" if edge == "rise" else "fall_constraint"


def settling(c):
    return 2 * PS


def setup_hold_kinds(constraints):
    """Setup and hold of every data pin; a hold is searched loading the other value, then settled
    with the output keeping its value."""
    prefix = "rising" if constraints.active == "rise" else "falling"
    kinds = []
    for pin in constraints.data:
        for check in ("setup", "hold"):
            for edge in ("rise", "fall"):
                kinds.append(Kind(
                    pin, constraints.clock, f"{check}_{prefix}", table_of(edge),
                    lambda c, r, level, check=check, pin=pin, edge=edge: make_trial(
                        constraints, check, pin, edge, c, r, keep=level == "keep"),
                    lambda c, r, level, check=check, pin=pin, edge=edge: (
                        None if level == "keep" else ("capture", pin, loaded(check, edge), r)),
                    ("change", "keep") if check == "hold" else (None,), settling,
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
            lambda c, r, level, loads=loads: ("capture", data, loads, r),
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
    """The clock's high and low pulses, each loading either data value (D=1 searched first)."""
    data = constraints.data[0]
    return [Kind(
        constraints.clock, constraints.clock, "min_pulse_width", table,
        lambda c, r, new, level=level: lambda width: constraints.pulse(level, c, width, data, new),
        lambda c, r, new: ("capture", data, new, c),
        (1, 0), lambda c: 2 * PS + 0.1 * c, adaptive=True,
    ) for level, table in ((1, "rise_constraint"), (0, "fall_constraint"))]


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
        entry = entries.setdefault((kind.pin, kind.related_pin, kind.timing_type), {
            "pin": kind.pin, "related_pin": kind.related_pin, "timing_type": kind.timing_type, "tables": {},
        })
        entry["tables"][kind.table] = {"index_1": list(index_1), "index_2": list(index_2), "values": values}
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
            full = (LOW_WIDTH, 2.5 * slew + delay)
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
        entry = entries.setdefault((kind.pin, kind.related_pin, kind.timing_type), {
            "pin": kind.pin, "related_pin": kind.related_pin, "timing_type": kind.timing_type, "tables": {},
        })
        entry["tables"][kind.table] = {"index_1": list(index), "values": [value / PS for value in limits[kind.name]]}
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


# Two independent searches of one trial each resolve its limit to 0.2 ps
TRANSPOSE_PS = 2 * RESOLUTION / PS + 0.1


def consistency_misses(entries):
    """Lines naming the clear and preset tables that contradict each other.

    A non_seq_setup of P against R and a non_seq_hold of R against P judge the same trial (P
    released first) with the axes swapped, so their searched limits agree to the search's
    resolution. Recovery and removal of one pin cannot both work at one release time, so their
    sum is never negative."""
    found = {(entry["pin"], entry["related_pin"], entry["timing_type"]): entry for entry in entries}
    lines = []
    for (pin, related, timing_type), entry in sorted(found.items()):
        if timing_type.startswith("non_seq_setup_"):
            words = timing_type.split("_")
            other = found.get((related, pin, f"non_seq_hold_{words[-1]}"))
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
            other = found.get((pin, related, timing_type.replace("recovery_", "removal_")))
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
