"""Timing arcs from discovered events"""

from collections import defaultdict

from anark.errors import AnarkError


class ArcError(AnarkError):
    pass


def group_events(discovery):
    groups = defaultdict(list)
    for event in discovery["events"]:
        for output, response in event["outputs"].items():
            groups[(event["pin"], event["edge"], output)].append((event, response))
    return groups


def timing_type(discovery, pin, edges):
    storage = discovery.get("storage", {})
    if discovery["pins"][pin]["role"] == "clock" and storage.get("group") in ("ff", "latch"):
        if len(edges) != 1:
            raise ArcError(f"clock {pin} moves an output on both edges")
        return "rising_edge" if edges[0] == "rise" else "falling_edge"
    return "combinational"


def timing_sense(pairs):
    senses = set()
    for edge, response in pairs:
        senses.add("positive_unate" if edge == response else "negative_unate")
    if len(senses) == 1:
        return senses.pop()
    return "non_unate"


def side_key(event):
    side = tuple(sorted((pin, value) for pin, value in event["before"].items() if pin != event["pin"]))
    return side, tuple(sorted(event["state"].items()))


def side_sets(arc):
    """Pairs of events, one for each output edge, that together cover every side state."""
    lists = arc.get("side_events") or {edge: [event] for edge, event in arc["events"].items()}
    count = max(len(events) for events in lists.values())
    return [
        {edge: events[min(number, len(events) - 1)] for edge, events in lists.items()}
        for number in range(count)
    ]


def derive(discovery):
    groups = group_events(discovery)
    arcs, rejected = [], []
    pairs = sorted({(pin, output) for pin, _, output in groups})
    for pin, output in pairs:
        moving = {}
        for edge in ("rise", "fall"):
            for event, response in groups.get((pin, edge, output), []):
                if response != "still":
                    moving.setdefault(edge, []).append(event)
        for edge in ("rise", "fall"):
            if (pin, edge, output) in groups and edge not in moving:
                still = [event for event, _ in groups[(pin, edge, output)]]
                rejected.append({"related_pin": pin, "edge": edge, "pin": output, "events": still})
        if not moving:
            continue
        responses = {
            (edge, event["outputs"][output]) for edge, events in moving.items() for event in events
        }
        by_output_edge = {}
        side_events = {}
        for edge, events in moving.items():
            for event in events:
                response = event["outputs"][output]
                by_output_edge.setdefault(response, event)
                side = side_key(event)
                listed = side_events.setdefault(response, [])
                if side not in [side_key(other) for other in listed]:
                    listed.append(event)
        arcs.append({
            "related_pin": pin,
            "pin": output,
            "edges": sorted(moving),
            "timing_type": timing_type(discovery, pin, sorted(moving)),
            "timing_sense": timing_sense(responses),
            "events": by_output_edge,
            "side_events": side_events,
        })
    return {"arcs": arcs, "rejected": rejected}


def arc_differences(derived, recorded):
    """Lines naming each arc whose record differs from what discovery derives, events and side states too."""
    ours = {(arc["related_pin"], arc["pin"]): arc for arc in derived}
    theirs = {}
    for arc in recorded:
        if not isinstance(arc, dict) or "related_pin" not in arc or "pin" not in arc:
            return [f"an arc record is not whole: {str(arc)[:80]}"]
        theirs[(arc["related_pin"], arc["pin"])] = arc
    lines = []
    for key in sorted(set(ours) | set(theirs)):
        name = f"{key[0]} to {key[1]}"
        if key not in theirs:
            lines.append(f"discovery derives {name}, which the record lacks")
        elif key not in ours:
            lines.append(f"the record holds {name}, which discovery does not derive")
        else:
            fields = sorted(field for field in set(ours[key]) | set(theirs[key])
                            if ours[key].get(field) != theirs[key].get(field))
            if fields:
                lines.append(f"the record of {name} differs from discovery in {', '.join(fields)}")
    return lines
