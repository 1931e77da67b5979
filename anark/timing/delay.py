"""Delay and slew of one arc"""

from anark.arcs import ArcError, side_sets
from anark.testbench import FF, PS, add_event, node
from anark.timing.refine import refine

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def arc_deck(bench, arc, slew, load, events=None):
    """One deck that drives both output edges of an arc, from one side state each."""
    output = arc["pin"]
    events = events or arc["events"]
    stimulus = bench.stimulus(bench.inputs)
    marks = {}
    for output_edge in ("fall", "rise"):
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


def measure_arc(pool, bench, arc, index_1, index_2, bound_pct, bound_ps):
    """Delay and slew tables of one arc over the grid, refined, each point the slowest side state."""
    sets = side_sets(arc)
    if len(sets) > 1:
        print(f"  {len(sets)} side states, the slowest kept at each point")

    def measure(points):
        decks, meta = [], []
        for slew, load in points:
            for events in sets:
                deck, edges, marks = arc_deck(bench, arc, slew * PS, load * FF, events)
                decks.append(deck)
                meta.append((edges, marks))
        results = pool.run(decks)
        found = [read_point(bench, arc["pin"], edges, marks, result.measures) for (edges, marks), result in zip(meta, results)]
        width = len(sets)
        return [
            {name: max(item[name] for item in found[start:start + width]) for name in TABLES}
            for start in range(0, len(found), width)
        ]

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
