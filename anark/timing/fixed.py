"""Fixed constraint points of cells outside the sample, re-measured in CI from the committed library"""

from anark.errors import AnarkError
from anark.formats import LibertyError, kit_table
from anark.timing.kinds import states_of_when

# One point at least of each kind of check that the cell's committed tables hold, each at a slew
# pair off the full grid (the constraint gate's own pairs). A pulse width has one axis. A check
# written in groups of side states names its group's `when`, and each group and edge has a point.
# DFFASRHQNx1's setup of a falling D also has a point at the grid's last pair, where the way the
# stored 1 was reached moves the limit most.
FIXED_POINTS = {
    "DFFASRHQNx1_ASAP7_75t_R": [
        ("D", "CLK", "setup_rising", "rise_constraint", 60.0, 120.0),
        ("D", "CLK", "setup_rising", "fall_constraint", 320.0, 320.0),
        ("D", "CLK", "hold_rising", "fall_constraint", 140.0, 260.0),
        ("RESETN", "CLK", "recovery_rising", "rise_constraint", 12.0, 30.0),
        ("RESETN", "CLK", "removal_rising", "rise_constraint", 250.0, 250.0),
        ("SETN", "CLK", "recovery_rising", "rise_constraint", 60.0, 120.0),
        ("SETN", "CLK", "removal_rising", "rise_constraint", 140.0, 260.0),
        ("RESETN", "RESETN", "min_pulse_width", "fall_constraint", 60.0, None),
        ("SETN", "SETN", "min_pulse_width", "fall_constraint", 140.0, None),
        ("RESETN", "SETN", "non_seq_setup_rising", "rise_constraint", 12.0, 30.0),
        ("RESETN", "SETN", "non_seq_hold_rising", "rise_constraint", 60.0, 120.0),
        ("SETN", "RESETN", "non_seq_setup_rising", "rise_constraint", 140.0, 260.0),
        ("SETN", "RESETN", "non_seq_hold_rising", "rise_constraint", 250.0, 250.0),
    ],
    "ICGx2_ASAP7_75t_R": [
        ("ENA", "CLK", "setup_rising", "rise_constraint", 12.0, 30.0, "!SE"),
        ("ENA", "CLK", "setup_rising", "fall_constraint", 60.0, 120.0, "!SE"),
        ("ENA", "CLK", "hold_rising", "rise_constraint", 140.0, 260.0, "!SE"),
        ("ENA", "CLK", "hold_rising", "fall_constraint", 250.0, 250.0, "!SE"),
        ("SE", "CLK", "setup_rising", "rise_constraint", 60.0, 120.0, "!ENA"),
        ("SE", "CLK", "setup_rising", "fall_constraint", 140.0, 260.0, "!ENA"),
        ("SE", "CLK", "hold_rising", "rise_constraint", 250.0, 250.0, "!ENA"),
        ("SE", "CLK", "hold_rising", "fall_constraint", 12.0, 30.0, "!ENA"),
    ],
    "SDFHx1_ASAP7_75t_R": [
        ("D", "CLK", "setup_rising", "rise_constraint", 12.0, 30.0, "(!SE * SI)"),
        ("D", "CLK", "setup_rising", "fall_constraint", 60.0, 120.0, "(!SE * SI)"),
        ("D", "CLK", "setup_rising", "rise_constraint", 140.0, 260.0, "(!SE * !SI)"),
        ("D", "CLK", "setup_rising", "fall_constraint", 250.0, 250.0, "(!SE * !SI)"),
        ("D", "CLK", "hold_rising", "rise_constraint", 12.0, 30.0, "!SE"),
        ("D", "CLK", "hold_rising", "fall_constraint", 60.0, 120.0, "!SE"),
        ("SE", "CLK", "setup_rising", "rise_constraint", 140.0, 260.0, "(D * !SI)"),
        ("SE", "CLK", "setup_rising", "fall_constraint", 250.0, 250.0, "(D * !SI)"),
        ("SE", "CLK", "setup_rising", "rise_constraint", 12.0, 30.0, "(!D * SI)"),
        ("SE", "CLK", "setup_rising", "fall_constraint", 60.0, 120.0, "(!D * SI)"),
        ("SE", "CLK", "hold_rising", "rise_constraint", 140.0, 260.0, "(!D * SI)"),
        ("SE", "CLK", "hold_rising", "fall_constraint", 250.0, 250.0, "(!D * SI)"),
        ("SE", "CLK", "hold_rising", "rise_constraint", 12.0, 30.0, "(D * !SI)"),
        ("SE", "CLK", "hold_rising", "fall_constraint", 60.0, 120.0, "(D * !SI)"),
        ("SI", "CLK", "setup_rising", "rise_constraint", 140.0, 260.0, "(D * SE)"),
        ("SI", "CLK", "setup_rising", "fall_constraint", 250.0, 250.0, "(D * SE)"),
        ("SI", "CLK", "setup_rising", "rise_constraint", 12.0, 30.0, "(!D * SE)"),
        ("SI", "CLK", "setup_rising", "fall_constraint", 60.0, 120.0, "(!D * SE)"),
        ("SI", "CLK", "hold_rising", "rise_constraint", 140.0, 260.0, "(!D * SE)"),
        ("SI", "CLK", "hold_rising", "fall_constraint", 250.0, 250.0, "(!D * SE)"),
        ("SI", "CLK", "hold_rising", "rise_constraint", 12.0, 30.0, "(D * SE)"),
        ("SI", "CLK", "hold_rising", "fall_constraint", 60.0, 120.0, "(D * SE)"),
    ],
}


class FixedError(AnarkError):
    pass


def fixed_entries(library, cell, points, constraints):
    """The committed tables that the fixed points need, as constraint entries, and the gate's points.

    Each point is judged on its own table alone, so every point is its own entry. A point may name
    the `when` of its group, whose side states the direct search then covers."""
    found = []
    for point in points:
        pin, related, timing_type, table, constrained, related_ps = point[:6]
        when = point[6] if len(point) > 6 else None
        try:
            values = kit_table(library, cell, pin, related, table, timing_type=timing_type, when=when)
        except LibertyError as error:
            raise FixedError(f"{cell}: the committed library has no {timing_type} {table} of {pin}"
                             f" against {related}{f' when {when}' if when else ''}: {error}") from error
        if values["index_2"]:
            shaped = {"index_1": values["index_1"], "index_2": values["index_2"], "values": values["values"]}
        else:
            shaped = {"index_1": values["index_1"], "values": values["values"][0]}
        entry = {"pin": pin, "related_pin": related, "timing_type": timing_type, "tables": {table: shaped}}
        if pin in constraints.data:
            states = [dict(state) for state in states_of_when(constraints, pin, when)]
            if any(states):
                entry["states"] = states
            if when:
                entry["when"] = when
        elif when:
            raise FixedError(f"{cell}: {pin} is not a constrained pin, so its `when` {when!r} names no side state")
        found.append((entry, ((constrained, related_ps if related_ps is not None else constrained),)))
    return found
