"""Timing checks that a cell's storage asks for"""

from anark.arcs import ASYNCHRONOUS_ROLES, ArcError
BOTH = ("rise_constraint", "fall_constraint")


def edge_word(edge):
    return "rising" if edge == "rise" else "falling"


def capture_edge(storage):
    """The clock edge at which the stored value is taken: the active edge, or a latch's closing edge."""
    if storage["group"] == "ff":
        return storage["edge"]
    if storage["group"] in ("latch", "clock_gate"):
        return "fall" if storage["level"] == "high" else "rise"
    raise ArcError(f"no capture edge for storage {storage['group']!r}")


def release_edge(storage, pin):
    """The edge that releases an asynchronous pin: rising for a pin active low."""
    for role in ASYNCHRONOUS_ROLES:
        if storage.get(role) == "!" + pin:
            return "rise"
        if storage.get(role) == pin:
            return "fall"
    raise ArcError(f"{pin} is neither the clear nor the preset of the storage")


def constraint_table(edge):
    return "rise_constraint" if edge == "rise" else "fall_constraint"


def checks(discovery):
    """Every check of the cell: pin, related pin, timing_type and the constraint tables it holds."""
    storage = discovery["storage"]
    roles = {pin: discovery["pins"][pin]["role"] for pin in discovery["inputs"]}
    clocks = [pin for pin, role in roles.items() if role == "clock"]
    if len(clocks) != 1:
        raise ArcError(f"{discovery['cell']}: checks need one clock, found {clocks}")
    clock = clocks[0]
    capture = edge_word(capture_edge(storage))
    found = []

    # setup and hold of every input but the clock and the asynchronous pins
    for pin in discovery["inputs"]:
        if roles[pin] not in ("clock",) + ASYNCHRONOUS_ROLES:
            for check in ("setup", "hold"):
                found.append({"pin": pin, "related_pin": clock, "timing_type": f"{check}_{capture}", "tables": BOTH})

    # recovery, removal and pulse width of every asynchronous input
    asynchronous = [pin for pin in discovery["inputs"] if roles[pin] in ASYNCHRONOUS_ROLES]
    for pin in asynchronous:
        release = (constraint_table(release_edge(storage, pin)),)
        for check in ("recovery", "removal"):
            found.append({"pin": pin, "related_pin": clock, "timing_type": f"{check}_{capture}", "tables": release})
        active = "fall_constraint" if release == ("rise_constraint",) else "rise_constraint"
        found.append({"pin": pin, "related_pin": pin, "timing_type": "min_pulse_width", "tables": (active,)})

    # checks between clear and preset released together
    for pin in asynchronous:
        for other in asynchronous:
            if other != pin:
                release = release_edge(storage, other)
                for check in ("non_seq_setup", "non_seq_hold"):
                    found.append({
                        "pin": pin, "related_pin": other, "timing_type": f"{check}_{edge_word(release)}",
                        "tables": (constraint_table(release_edge(storage, pin)),),
                    })

    # pulse width of the clock: a latch's transparent pulse alone
    if storage["group"] == "latch":
        pulses = ("rise_constraint",) if storage["level"] == "high" else ("fall_constraint",)
    else:
        pulses = BOTH
    found.append({"pin": clock, "related_pin": clock, "timing_type": "min_pulse_width", "tables": pulses})
    return found


def describe_check(check, tables=()):
    text = f"{check['timing_type']} of {check['pin']}"
    if check["related_pin"] != check["pin"]:
        text += f" against {check['related_pin']}"
    return f"{text} ({', '.join(tables)})" if tables else text
