"""Input pin capacitance by charge over swing"""

from anark.arcs import ArcError
from anark.testbench import FF, PS, add_event, node

CAP_SLEW = 40 * PS
CAP_WINDOW = 150 * PS


def pin_events(discovery, pin):
    """Every discovered toggle of the pin, with outputs still or moving, since both load its driver."""
    return [event for event in discovery["events"] if event["pin"] == pin]


def capacitance_deck(bench, discovery, pin, load):
    events = pin_events(discovery, pin)
    if not events:
        raise ArcError(f"{bench.cell.name}: no discovered event toggles {pin}")
    stimulus = bench.stimulus(bench.inputs)
    marks = {}
    for number, event in enumerate(events):
        mark = f"q{number}"
        add_event(stimulus, event, CAP_SLEW, load, mark)
        marks[mark] = event["edge"]

    def measures(edges, stop):
        lines = []
        for edge in edges:
            if edge.mark in marks:
                lines.append(
                    f".meas tran {edge.mark} INTEG i(v{pin}) FROM={edge.start:.6g} TO={edge.start + edge.ramp + CAP_WINDOW:.6g}"
                )
        return lines

    outputs = {output: load for output in discovery["outputs"]}
    saves = [f"v({node(name)})" for name in bench.inputs] + [f"i(v{pin})"]
    title = f"{bench.cell.name} {pin} capacitance"
    deck, edges, _ = bench.deck(title, stimulus, outputs, measures, saves)
    return deck, marks


def read_capacitance(bench, marks, measures):
    """Rise and fall capacitance in fF, each the largest over the side states."""
    found = {"rise": [], "fall": []}
    for mark, edge in marks.items():
        found[edge].append(abs(measures[mark]) / bench.corner.vdd / FF)
    if not found["rise"] or not found["fall"]:
        raise ArcError(f"{bench.cell.name}: capacitance needs both edges, measured {sorted(marks.values())}")
    rise, fall = max(found["rise"]), max(found["fall"])
    return {"rise_capacitance": rise, "fall_capacitance": fall, "capacitance": max(rise, fall)}


def measure_capacitance(pool, bench, discovery, load):
    """Capacitance of every input pin, all pins' decks in one pool call."""
    jobs = [capacitance_deck(bench, discovery, pin, load) for pin in discovery["inputs"]]
    results = pool.run([deck for deck, _ in jobs])
    found = {}
    for pin, (_, marks), result in zip(discovery["inputs"], jobs, results):
        found[pin] = read_capacitance(bench, marks, result.measures)
        print(f"{bench.cell.name}: {pin} capacitance {found[pin]['capacitance']:.4f} fF")
    return found
