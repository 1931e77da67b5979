"""Driving a discovered event"""

from anark.testbench.bench import settle_time
from anark.testbench.stimulus import PS

REACH_HOLD = 150 * PS
REACH_SLEW = 10 * PS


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
