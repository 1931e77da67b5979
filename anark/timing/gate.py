"""Constraint gate against direct bisection"""

from anark.errors import AnarkError
from anark.timing.interp import interpolate, interpolate1
from anark.timing.kinds import all_kinds, direct_searches, entry_kind
from anark.testbench import PS

# inside an interval of both axes, and in the last interval, of the sample and the full grids;
# a pulse width table of one axis is judged at the first slew of each pair
GATE_POINTS = ((12.0, 30.0), (60.0, 120.0), (140.0, 260.0), (250.0, 250.0))
BOUND_PS = 3.0
START_WIDTH = 5 * PS


class GateError(AnarkError):
    pass


def table_value(table, constrained, related, where, grid=False):
    """A table read at a point, refused on its grid unless grid allows it."""
    if "index_2" in table:
        if not grid and (constrained in table["index_1"] or related in table["index_2"]):
            raise GateError(f"gate point ({constrained:g}, {related:g}) ps lies on the grid of {where}")
        return interpolate(table["index_1"], table["index_2"], table["values"], constrained, related)
    if not grid and constrained in table["index_1"]:
        raise GateError(f"gate point {constrained:g} ps lies on the grid of {where}")
    return interpolate1(table["index_1"], table["values"], constrained)


def gate_items(entries, kinds, points=GATE_POINTS, grid=False):
    """Every table that a searched kind gives, at each gate point; the clock's pulse width is not gated."""
    items = []
    for entry in entries:
        for name, table in sorted(entry["tables"].items()):
            if entry_kind(kinds, entry, name) is None:
                continue
            one_axis = "index_2" not in table
            for constrained, related in points:
                where = f"{entry['timing_type']} of {entry['pin']}"
                item = {
                    "pin": entry["pin"], "related_pin": entry["related_pin"], "timing_type": entry["timing_type"],
                    "table": name, "constrained_ps": constrained, "related_ps": None if one_axis else related,
                    "table_ps": table_value(table, constrained, related, where, grid),
                }
                if entry.get("states"):
                    item.update(states=entry["states"], when=entry.get("when"))
                items.append(item)
    if not items:
        raise GateError("no constraint table to judge")
    return items


def judge(items, bound=BOUND_PS):
    for item in items:
        item["error_ps"] = item["table_ps"] - item["direct_ps"]
        item["passes"] = abs(item["error_ps"]) <= bound
    return items


def run_gate(pool, constraints, entries, points=GATE_POINTS):
    kinds = all_kinds(constraints)
    return measure_items(pool, constraints, kinds, gate_items(entries, kinds, points))


def measure_items(pool, constraints, kinds, items):
    """Each gate item searched directly by its kind, and judged against the 3 ps bound."""
    searched = direct_searches(pool, constraints, [{
        "kind": entry_kind(kinds, item, item["table"]),
        "constrained": item["constrained_ps"] * PS,
        "related": None if item["related_ps"] is None else item["related_ps"] * PS,
        "table": item["table_ps"] * PS,
    } for item in items], START_WIDTH)
    for item, search in zip(items, searched):
        item["direct_ps"] = search.passing / PS
        item["trials"] = search.trials
    return judge(items)


def point_text(item):
    """A gate point in ps: both slews, or the one slew of a pulse width."""
    if item["related_ps"] is None:
        return f"{item['constrained_ps']:g}"
    return f"{item['constrained_ps']:g}/{item['related_ps']:g}"


def group_text(item):
    """A table's group: its `when`, or the side states it covers where it has no `when`."""
    if item.get("when"):
        return f" when {item['when']}"
    if item.get("states"):
        return " in " + " or ".join(",".join(f"{pin}={level}" for pin, level in state.items()) or "every state"
                                    for state in item["states"])
    return ""


def worst_by_table(items):
    worst = {}
    for item in items:
        key = (item["pin"], item["related_pin"], item["timing_type"], item["table"], item.get("when") or "")
        if key not in worst or abs(item["error_ps"]) > abs(worst[key]["error_ps"]):
            worst[key] = item
    return [worst[key] for key in sorted(worst)]
