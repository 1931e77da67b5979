"""Delay and slew of one arc"""

from anark.arcs import ArcError, side_sets, when_of
from anark.testbench import FF, PS, add_event, node
from anark.timing.interp import interpolate
from anark.timing.refine import key, refine, tables_from

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def arc_deck(bench, arc, slew, load, events=None):
    """One deck that drives both output edges of an arc, from one side state each."""
    output = arc["pin"]
    events = events or arc["events"]
    stimulus = bench.stimulus(bench.inputs)
    marks = {}
    for output_edge in output_edges(arc):
        event = events.get(output_edge)
        if event is None:
            raise ArcError(f"{arc['related_pin']} to {output} has no event with {output} {output_edge}")
        mark = f"{node(output)}_{output_edge}"
        add_event(stimulus, event, slew, load, mark)
        marks[mark] = output_edge

    def measures(edges, stop):
        lines = []
        for edge in edges:
            if edge.mark in marks:
                lines += bench.crossing_measures(edge.mark, output, marks[edge.mark], edge.start)
        return lines

    title = f"{bench.cell.name} {arc['related_pin']} to {output} slew {slew / PS:g} ps load {load / FF:g} fF"
    saves = [f"v({node(pin)})" for pin in bench.inputs] + [f"v({node(output)})"]
    deck, edges, _ = bench.deck(title, stimulus, {output: load}, measures, saves)
    return deck, [edge for edge in edges if edge.mark in marks], marks


def output_edges(arc):
    """The output edges that an arc drives: both for a clock or data arc, one for a clear or preset arc."""
    if arc["timing_type"] in ("clear", "preset"):
        return sorted(arc["events"])
    return ("fall", "rise")


def input_crossing(edge, fraction):
    share = fraction if edge.direction == "rise" else 1 - fraction
    return edge.start + edge.ramp * share


def read_point(bench, output, edges, marks, measures):
    """Delay and transition in ps from one deck's measures."""
    vdd = bench.corner.vdd
    found = {}
    for edge in edges:
        output_edge = marks[edge.mark]
        pre = measures[f"{edge.mark}_pre"]
        expected = 0.0 if output_edge == "rise" else vdd
        if abs(pre - expected) > 0.1 * vdd:
            raise ArcError(
                f"{bench.cell.name}: {output} was {pre:.3f} V before the {edge.pin} {edge.direction} edge,"
                f" not at the {'low' if output_edge == 'rise' else 'high'} rail"
            )
        start = input_crossing(edge, bench.thresholds.delay)
        delay = measures[f"{edge.mark}_t50"] - start
        transition = abs(measures[f"{edge.mark}_thi"] - measures[f"{edge.mark}_tlo"])
        found[f"cell_{output_edge}"] = delay / PS
        found[f"{output_edge}_transition"] = transition / PS
    return found


def state_points(pool, bench, arc, points, sets):
    """Delay and slew of each point in each side state: one deck a point and state, all in one run."""
    decks, meta = [], []
    for slew, load in points:
        for events in sets:
            deck, edges, marks = arc_deck(bench, arc, slew * PS, load * FF, events)
            decks.append(deck)
            meta.append((edges, marks))
    results = pool.run(decks)
    found = [read_point(bench, arc["pin"], edges, marks, result.measures) for (edges, marks), result in zip(meta, results)]
    width = len(sets)
    return [found[start:start + width] for start in range(0, len(found), width)]


def measure_arc(pool, bench, arc, index_1, index_2, bound_pct, bound_ps):
    """Delay and slew tables of one arc over the grid, refined, each point the slowest side state."""
    sets = side_sets(arc)
    if len(sets) > 1:
        print(f"  {len(sets)} side states, the slowest kept at each point")

    def measure(points):
        return [{name: max(item[name] for item in found) for name in TABLES}
                for found in state_points(pool, bench, arc, points, sets)]

    refined = refine(measure, index_1, index_2, TABLES, bound_pct, bound_ps)
    print(f"  added {refined.added[0]} slews and {refined.added[1]} loads, {len(refined.misses)} misses left")
    return {
        "related_pin": arc["related_pin"], "pin": arc["pin"],
        "timing_type": arc["timing_type"], "timing_sense": arc["timing_sense"],
        "index_1": refined.index_1, "index_2": refined.index_2, "tables": refined.tables,
        "added": refined.added,
        "misses": [
            {"table": miss.table, "slew_ps": miss.point[0], "load_ff": miss.point[1],
             "measured_ps": miss.measured, "interpolated_ps": miss.interpolated}
            for miss in refined.misses
        ],
        "max_capacitance": max(index_2),
    }


def edge_tables(edge):
    return (f"cell_{edge}", f"{edge}_transition")


def alike(first, second, bound_pct, bound_ps):
    """Whether two values differ by no more than the bound, as a share of the larger or in ps."""
    return abs(first - second) <= max(bound_pct / 100 * max(abs(first), abs(second)), bound_ps)


def group_states(values, count, names, bound_pct, bound_ps):
    """Side states in groups whose tables agree within the bound at every measured point.

    States are taken from the slowest (largest mean delay) down, and each joins the first group
    whose every member it agrees with, so the groups do not depend on the order of discovery."""
    def mean(state):
        return sum(point[f"{state}:{names[0]}"] for point in values) / len(values)

    order = sorted(range(count), key=lambda state: (-mean(state), state))
    groups = []
    for state in order:
        for group in groups:
            if all(alike(point[f"{state}:{name}"], point[f"{member}:{name}"], bound_pct, bound_ps)
                   for member in group for point in values for name in names):
                group.append(state)
                break
        else:
            groups.append([state])
    return groups


def table_misses(index_1, index_2, measured_points, tables, names, bound_pct, bound_ps):
    """Check points where a written table's interpolation misses the full bound."""
    misses = []
    grid = {key(x, y) for x in index_1 for y in index_2}
    for point_key, point in measured_points.items():
        if point_key in grid:
            continue
        for name in names:
            measured = point[name]
            guess = interpolate(index_1, index_2, tables[name], *point_key)
            if abs(guess - measured) > max(abs(measured) * bound_pct / 100, bound_ps):
                misses.append({"table": name, "slew_ps": point_key[0], "load_ff": point_key[1],
                               "measured_ps": measured, "interpolated_ps": guess})
    return misses


def measure_asynchronous_arc(pool, bench, discovery, arc, index_1, index_2, bound_pct, bound_ps):
    """Delay and slew of a clear or preset arc in each side state, split by `when` where states differ.

    Refinement runs on every state's own tables. States whose tables agree within half the bound
    at every measured point share one timing group, whose tables hold the slowest member at each
    point. A split arc keeps a group that holds the slowest state of all, under the `when` of all
    its states, which is no `when` only where the arc moves the output from every side vector:
    a group with no `when` beside conditional ones would stand even where the conditions rule the
    arc out (SETN rising moves QN only while RESETN is low)."""
    (edge,) = arc["events"]
    states = arc["side_events"][edge]
    names = edge_tables(edge)
    print(f"  {len(states)} side states, each measured")

    def measure(points):
        return [{f"{state}:{name}": values[name] for state, values in enumerate(found) for name in names}
                for found in state_points(pool, bench, arc, points, [{edge: event} for event in states])]

    state_names = [f"{state}:{name}" for state in range(len(states)) for name in names]
    refined = refine(measure, index_1, index_2, state_names, bound_pct, bound_ps)
    groups = group_states(list(refined.checked.values()), len(states), names, bound_pct / 2, bound_ps / 2)
    print(f"  added {refined.added[0]} slews and {refined.added[1]} loads; {len(groups)} groups by when")

    everything = list(range(len(states)))
    written = []
    for members in ([everything] if len(groups) > 1 else []) + groups:
        # each point's slowest member, on the grid and at the refinement's check points
        slowest = {point_key: {name: max(point[f"{state}:{name}"] for state in members) for name in names}
                   for point_key, point in refined.checked.items()}
        tables = tables_from(slowest, refined.index_1, refined.index_2, names)
        when, sdf = when_of(discovery, arc["related_pin"], [states[state] for state in members])
        misses = table_misses(refined.index_1, refined.index_2, slowest, tables, names, bound_pct, bound_ps)
        written.append({
            "when": when, "sdf_cond": sdf, "tables": tables, "misses": misses,
            "states": [dict(states[state]["before"]) for state in members],
        })
    return {
        "related_pin": arc["related_pin"], "pin": arc["pin"],
        "timing_type": arc["timing_type"], "timing_sense": arc["timing_sense"],
        "index_1": refined.index_1, "index_2": refined.index_2,
        "tables": written[0]["tables"], "groups": written, "added": refined.added,
        "misses": [miss for group in written for miss in group["misses"]],
        "max_capacitance": max(index_2),
    }
