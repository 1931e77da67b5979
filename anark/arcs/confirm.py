"""Confirmation runs of claimed and rejected arcs"""

from anark.testbench import FF, PS, add_event, node

SLEW = 20 * PS
LOAD = 1.44 * FF


def claim_deck(bench, output, events, title):
    stimulus = bench.stimulus(bench.inputs)
    marks = {}
    for number, event in enumerate(events):
        mark = f"e{number}"
        add_event(stimulus, event, SLEW, LOAD, mark)
        marks[mark] = event

    def measures(edges, stop):
        lines = []
        for edge in edges:
            if edge.mark in marks:
                lines += bench.window_measures(edge.mark, output, edge.start, edge.start + edge.ramp + 400 * PS)
        return lines

    saves = [f"v({node(pin)})" for pin in bench.inputs] + [f"v({node(output)})"]
    deck, _, _ = bench.deck(title, stimulus, {output: LOAD}, measures, saves)
    return deck, marks


def judge_move(vdd, measures, mark, response):
    pre, end = measures[f"{mark}_pre"], measures[f"{mark}_end"]
    low, high = measures[f"{mark}_min"], measures[f"{mark}_max"]
    start, finish = (0.0, vdd) if response == "rise" else (vdd, 0.0)
    crossed = low < vdd / 2 < high
    agrees = abs(pre - start) <= 0.1 * vdd and abs(end - finish) <= 0.1 * vdd and crossed
    return agrees, f"from {pre:.3f} V to {end:.3f} V, range {low:.3f} to {high:.3f} V"


def judge_still(vdd, measures, mark):
    pre = measures[f"{mark}_pre"]
    low, high = measures[f"{mark}_min"], measures[f"{mark}_max"]
    rail = vdd if pre > vdd / 2 else 0.0
    agrees = max(abs(low - rail), abs(high - rail)) <= 0.1 * vdd
    return agrees, f"stayed between {low:.3f} and {high:.3f} V near the {'high' if rail else 'low'} rail"


def describe(event):
    side = " ".join(f"{pin}={value}" for pin, value in sorted(event["before"].items()) if pin != event["pin"])
    state = " ".join(f"{name}={value}" for name, value in sorted(event["state"].items()))
    return f"{event['pin']} {event['edge']} with {side or 'no side input'}, {state or 'no state'}"


def confirm(pool, bench, discovery, derived):
    """Run every claim and rejection once; return one line per claim, never raise on a contradiction."""
    vdd = bench.corner.vdd
    jobs = []
    for arc in derived["arcs"]:
        for response, event in sorted(arc["events"].items()):
            title = f"{bench.cell.name} confirm {arc['related_pin']} to {arc['pin']} {response}"
            deck, marks = claim_deck(bench, arc["pin"], [event], title)
            claim = f"{arc['related_pin']} {event['edge']} moves {arc['pin']} ({response}) [{describe(event)}]"
            jobs.append((deck, marks, "move", arc["pin"], claim, response))
    for pair in derived["rejected"]:
        title = f"{bench.cell.name} reject {pair['related_pin']} {pair['edge']} to {pair['pin']}"
        deck, marks = claim_deck(bench, pair["pin"], pair["events"], title)
        claim = f"{pair['related_pin']} {pair['edge']} never moves {pair['pin']} ({len(pair['events'])} states)"
        jobs.append((deck, marks, "still", pair["pin"], claim, None))

    results = pool.run([job[0] for job in jobs])
    report = []
    for (deck, marks, kind, output, claim, response), result in zip(jobs, results):
        seen = []
        agrees = True
        for mark, event in marks.items():
            if kind == "move":
                ok, text = judge_move(vdd, result.measures, mark, response)
            else:
                ok, text = judge_still(vdd, result.measures, mark)
                text = f"{describe(event)}: {text}"
            agrees = agrees and ok
            if kind == "move" or not ok:
                seen.append(text)
        if kind == "still" and agrees:
            seen.append(f"{output} still in all {len(marks)} toggles")
        report.append({"claim": claim, "agrees": agrees, "seen": "; ".join(seen), "deck": deck.name})
    return report
