"""Constraint gate against direct bisection"""

from anark.errors import AnarkError
from anark.timing.constraint import (
    FULL_BRACKET, Search, capture_references, loaded, make_trial, run_searches, settle_holds,
)
from anark.timing.interp import interpolate
from anark.testbench import PS

# inside an interval of both axes, and in the last interval, of the sample and the full grids
GATE_POINTS = ((12.0, 30.0), (60.0, 120.0), (140.0, 260.0), (250.0, 250.0))
BOUND_PS = 3.0
START_WIDTH = 5 * PS

CHECKS = {"setup_rising": "setup", "setup_falling": "setup", "hold_rising": "hold", "hold_falling": "hold"}


class GateError(AnarkError):
    pass


def gate_items(entries, points=GATE_POINTS):
    items = []
    for entry in entries:
        check = CHECKS.get(entry["timing_type"])
        if check is None:
            continue
        for name, table in sorted(entry["tables"].items()):
            edge = "rise" if name == "rise_constraint" else "fall"
            for constrained, related in points:
                if constrained in table["index_1"] or related in table["index_2"]:
                    raise GateError(f"gate point ({constrained:g}, {related:g}) ps lies on the grid of {entry['timing_type']}")
                value = interpolate(table["index_1"], table["index_2"], table["values"], constrained, related)
                items.append({
                    "pin": entry["pin"], "timing_type": entry["timing_type"], "table": name,
                    "check": check, "edge": edge, "constrained_ps": constrained, "related_ps": related,
                    "table_ps": value,
                })
    if not items:
        raise GateError("no setup or hold table to judge")
    return items


def judge(items, bound=BOUND_PS):
    for item in items:
        item["error_ps"] = item["table_ps"] - item["direct_ps"]
        item["passes"] = abs(item["error_ps"]) <= bound
    return items


def run_gate(pool, constraints, entries):
    items = gate_items(entries)
    refs = capture_references(pool, constraints, [
        (item["pin"], loaded(item["check"], item["edge"]), item["related_ps"] * PS) for item in items
    ])
    searches = []
    for item in items:
        key = (item["pin"], item["check"], item["edge"], item["constrained_ps"] * PS, item["related_ps"] * PS)
        make = make_trial(constraints, item["check"], item["pin"], item["edge"], *key[3:])
        # start around the table's value, since both ends are simulated and the bracket widens when they agree
        guess = item["table_ps"] * PS
        bracket = (guess - START_WIDTH, guess + START_WIDTH)
        reference = refs[(item["pin"], loaded(item["check"], item["edge"]), key[4])]
        searches.append(Search(key, make, *bracket, FULL_BRACKET, reference=reference))
    run_searches(pool, constraints, searches)
    settle_holds(pool, constraints, [search for search in searches if search.key[1] == "hold"])
    for item, search in zip(items, searches):
        item["direct_ps"] = search.passing / PS
        item["trials"] = search.trials
    return judge(items)


def worst_by_table(items):
    worst = {}
    for item in items:
        key = (item["pin"], item["timing_type"], item["table"])
        if key not in worst or abs(item["error_ps"]) > abs(worst[key]["error_ps"]):
            worst[key] = item
    return [worst[key] for key in sorted(worst)]
