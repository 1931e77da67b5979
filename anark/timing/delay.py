"""Delay and slew of one arc"""

from anark.arcs import ArcError
from anark.timing.bench import FF, settle_time
from anark.timing.stimulus import PS, node

REACH_HOLD = 150 * PS
REACH_SLEW = 10 * PS
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def toggled(event):
    vector = dict(event["before"])
    vector[event["pin"]] = 1 if event["edge"] == "rise" else 0
    return vector


def add_event(stimulus, event, slew, load, mark):
    reach = [dict(vector) for vector in event["reach"]]

    # drive the claimed edge from its own start level, whatever the path left behind
    start = 0 if event["edge"] == "rise" else 1
    if reach[-1][event["pin"]] != start:
        reach.append({**reach[-1], event["pin"]: start})

    for position, vector in enumerate(reach):
        last = position == len(reach) - 1
        stimulus.add(vector, settle_time(load) if last else REACH_HOLD, REACH_SLEW)
    hold = slew / 0.8 + 2 * settle_time(load) + 100 * PS
    stimulus.add(toggled(event), hold, slew, mark)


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
