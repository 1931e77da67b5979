"""Clear and preset tables: their consistency, gate items, state groups and `when`"""

import copy
from types import SimpleNamespace

import pytest

from anark.arcs import ArcError, when_of
from anark.timing.delay import alike, group_states
from anark.timing.gate import GateError, gate_items, table_value
from anark.timing.kinds import TRANSPOSE_PS, Kind, consistency_misses

SLEWS = [5.0, 40.0, 320.0]


def table(values, index_1=SLEWS, index_2=SLEWS):
    return {"index_1": list(index_1), "index_2": list(index_2), "values": [list(row) for row in values]}


def entry(pin, related, timing_type, values, name="rise_constraint"):
    return {"pin": pin, "related_pin": related, "timing_type": timing_type, "tables": {name: table(values)}}


# tables whose corners all differ, and their transpose
SETUP = [[1.0, 2.0, 4.0], [8.0, 16.0, 32.0], [64.0, 128.0, 256.0]]
TRANSPOSED = [list(row) for row in zip(*SETUP)]


def non_seq(setup=SETUP, hold=TRANSPOSED):
    return [entry("RESETN", "SETN", "non_seq_setup_rising", setup),
            entry("SETN", "RESETN", "non_seq_hold_rising", hold)]


def test_transposed_non_seq_tables_agree():
    print("kinds: non_seq_setup of RESETN and non_seq_hold of SETN are one trial with the axes swapped")
    assert consistency_misses(non_seq()) == []


@pytest.mark.parametrize("shift", [+1, -1])
def test_transpose_just_past_its_bound_fails_either_way(shift):
    print(f"kinds: a transpose {shift * TRANSPOSE_PS:+.2f} ps off passes, one 0.01 ps further fails")
    at_bound = copy.deepcopy(TRANSPOSED)
    at_bound[2][0] += shift * TRANSPOSE_PS
    assert consistency_misses(non_seq(hold=at_bound)) == []
    past = copy.deepcopy(TRANSPOSED)
    past[2][0] += shift * (TRANSPOSE_PS + 0.01)
    lines = consistency_misses(non_seq(hold=past))
    assert len(lines) == 1 and "at 5/320 ps" in lines[0]


def test_untransposed_table_is_named():
    print("kinds: a non_seq_hold written without swapping its axes contradicts the setup")
    lines = consistency_misses(non_seq(hold=SETUP))
    assert len(lines) == 6


def test_missing_mirror_fails():
    print("kinds: a non_seq_setup without its mirrored hold, and a recovery without removal, are named")
    assert consistency_misses(non_seq()[:1]) == [
        "non_seq_setup_rising of RESETN against SETN has no non_seq_hold of SETN against RESETN"]
    lonely = [entry("RESETN", "CLK", "recovery_rising", SETUP)]
    assert consistency_misses(lonely) == ["recovery_rising of RESETN has no removal"]
    other_table = [entry("RESETN", "CLK", "recovery_rising", SETUP),
                   entry("RESETN", "CLK", "removal_rising", SETUP, "fall_constraint")]
    assert consistency_misses(other_table) == ["removal of RESETN has no rise_constraint on the grid of its recovery"]


@pytest.mark.parametrize("which", ["recovery", "removal"])
def test_recovery_and_removal_overlap(which):
    print(f"kinds: recovery plus removal of 0 passes, of -0.01 ps fails, lowering the {which}")
    recovery = [[-10.0, -20.0, -30.0], [-11.0, -21.0, -31.0], [-12.0, -22.0, -32.0]]
    removal = [[-value for value in row] for row in recovery]
    pair = {"recovery": recovery, "removal": removal}
    entries = lambda: [entry("RESETN", "CLK", "recovery_rising", pair["recovery"]),
                       entry("RESETN", "CLK", "removal_rising", pair["removal"])]
    assert consistency_misses(entries()) == []
    pair[which][1][2] -= 0.01
    lines = consistency_misses(entries())
    assert len(lines) == 1 and "at 40/320 ps add to -0.01 ps" in lines[0]


# gate items of two axes and of one

def kind(pin, related, timing_type, name):
    return Kind(pin, related, timing_type, name, None, None)


def test_pulse_table_is_read_off_its_grid_in_the_last_interval():
    print("kinds: a one-axis pulse table interpolated at 250 ps, inside its last interval")
    pulse = {"pin": "RESETN", "related_pin": "RESETN", "timing_type": "min_pulse_width",
             "tables": {"fall_constraint": {"index_1": [5.0, 80.0, 320.0], "values": [20.0, 30.0, 90.0]}}}
    kinds = {("RESETN", "RESETN", "min_pulse_width", "fall_constraint", ()):
             kind("RESETN", "RESETN", "min_pulse_width", "fall_constraint")}
    items = gate_items([pulse], kinds, ((250.0, 250.0),))
    assert len(items) == 1 and items[0]["related_ps"] is None
    assert items[0]["table_ps"] == pytest.approx(30.0 + 60.0 * 170.0 / 240.0)


def test_two_axis_table_is_read_off_its_grid_in_both_axes():
    print("kinds: a recovery table interpolated between grid points of both axes")
    values = table_value(table(SETUP), 22.5, 180.0, "recovery")
    # halfway along each axis of the cell between 5/40 and 40/320 ps
    low = 2.0 + (4.0 - 2.0) * (180.0 - 40.0) / 280.0
    high = 16.0 + (32.0 - 16.0) * (180.0 - 40.0) / 280.0
    assert values == pytest.approx((low + high) / 2)
    with pytest.raises(GateError, match="lies on the grid"):
        table_value(table(SETUP), 40.0, 100.0, "recovery")


def test_fixed_point_reads_a_grid_entry():
    print("kinds: a fixed point on the grid reads its entry, which the gate refuses")
    assert table_value(table(SETUP), 40.0, 320.0, "recovery", grid=True) == SETUP[1][2]
    assert table_value(table(SETUP), 40.0, 180.0, "recovery", grid=True) == pytest.approx(
        (SETUP[1][1] + SETUP[1][2]) / 2)
    with pytest.raises(GateError, match="lies on the grid"):
        table_value(table(SETUP), 40.0, 320.0, "recovery")


def test_table_without_a_kind_is_not_gated():
    print("kinds: the clock's pulse width has no kind and is left out of the gate")
    clock = {"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width",
             "tables": {"rise_constraint": {"index_1": [5.0, 320.0], "values": [20.0, 90.0]}}}
    with pytest.raises(GateError, match="no constraint table"):
        gate_items([clock], {})


# side states grouped by how far their tables lie apart

def points(*states):
    """Measured points of states given as lists of (delay, slew) pairs, one a point."""
    found = []
    for number in range(len(states[0])):
        point = {}
        for state, values in enumerate(states):
            point[f"{state}:cell_rise"], point[f"{state}:rise_transition"] = values[number]
        found.append(point)
    return found


NAMES = ("cell_rise", "rise_transition")


def test_states_within_half_the_bound_share_a_group():
    print("kinds: states 1 ps apart share a group; 1.01 ps apart they split, in either order")
    near = points([(40.0, 20.0), (80.0, 30.0)], [(39.0, 20.0), (80.0, 30.0)])
    assert group_states(near, 2, NAMES, 2.5, 1.0) == [[0, 1]]
    apart = points([(40.0, 20.0), (80.0, 30.0)], [(38.99, 20.0), (80.0, 30.0)])
    assert group_states(apart, 2, NAMES, 2.5, 1.0) == [[0], [1]]
    swapped = points([(38.99, 20.0), (80.0, 30.0)], [(40.0, 20.0), (80.0, 30.0)])
    assert group_states(swapped, 2, NAMES, 2.5, 1.0) == [[1], [0]]


def test_share_of_the_larger_value_and_slew_count():
    print("kinds: 2.5% of 100 ps joins, just past it splits; a slew apart splits too")
    assert alike(100.0, 97.5, 2.5, 1.0) and not alike(100.0, 97.4, 2.5, 1.0)
    assert not alike(97.4, 100.0, 2.5, 1.0)
    slews = points([(40.0, 20.0)], [(40.0, 21.5)])
    assert group_states(slews, 2, NAMES, 2.5, 1.0) == [[0], [1]]


def test_state_joins_only_a_group_it_agrees_with_throughout():
    print("kinds: a middle state close to two others that differ from each other goes with the slowest")
    chain = points([(40.0, 20.0)], [(39.2, 20.0)], [(38.4, 20.0)])
    assert group_states(chain, 3, NAMES, 2.5, 1.0) == [[0, 1], [2]]


# the `when` of a group of side states

def discovery(events):
    return {"cell": "X", "inputs": ["CLK", "D", "RESETN", "SETN"], "events": events}


def fall(clk, d, setn, stored=1):
    return {"pin": "RESETN", "edge": "fall", "before": {"CLK": clk, "D": d, "RESETN": 1, "SETN": setn},
            "state": {"IQ": stored}, "outputs": {"QN": "rise"}}


def test_when_names_the_levels_the_arc_needs():
    print("kinds: a when over the other inputs, true on the group's vectors alone")
    events = [fall(1, 0, 1), fall(1, 1, 1), fall(0, 1, 1), fall(0, 0, 1)]
    assert when_of(discovery(events), "RESETN", events) == ("SETN", "SETN")
    assert when_of(discovery(events), "RESETN", events[:2]) == ("(CLK * SETN)", "CLK & SETN")
    assert when_of(discovery(events), "RESETN", events[2:3]) == ("(!CLK * D * SETN)", "~CLK & D & SETN")


def test_when_of_every_vector_is_none_and_two_states_fail():
    print("kinds: an arc from every side vector has no when; one vector under two stored values fails")
    events = [fall(clk, d, setn) for clk in (0, 1) for d in (0, 1) for setn in (0, 1)]
    assert when_of(discovery(events), "RESETN", events) == (None, None)
    with pytest.raises(ArcError, match="two stored states"):
        when_of(discovery(events), "RESETN", [fall(1, 0, 1, 0), fall(1, 0, 1, 1)])
    with pytest.raises(ArcError, match="no side vector"):
        when_of(discovery(events), "RESETN", [])


# the edges that the clear and preset checks are written on

def test_asynchronous_checks_take_their_edges(tmp_path):
    print("kinds: DFFASRHQNx1's checks of RESETN and SETN on their release edge, pulses on their low pulse")
    from anark.arcs.checks import checks
    from anark.testbench import FF
    from anark.timing.constraint import Constraints
    from anark.timing.kinds import all_kinds
    from conftest import kit_bench

    _, _, discovery, bench = kit_bench(tmp_path, "DFFASRHQNx1_ASAP7_75t_R")
    written = {(check["pin"], check["related_pin"], check["timing_type"]): check["tables"] for check in checks(discovery)}
    for pin in ("RESETN", "SETN"):
        other = "SETN" if pin == "RESETN" else "RESETN"
        for timing_type in ("recovery_rising", "removal_rising"):
            assert written[(pin, "CLK", timing_type)] == ("rise_constraint",)
        for timing_type in ("non_seq_setup_rising", "non_seq_hold_rising"):
            assert written[(pin, other, timing_type)] == ("rise_constraint",)
        assert written[(pin, pin, "min_pulse_width")] == ("fall_constraint",)

    # every searched kind is a table that the Liberty writer asks for, and every check but the
    # clock's pulse width is searched by a kind
    kinds = {name[:4] for name in all_kinds(Constraints(bench, discovery, 0.72 * FF))}
    asked = {(pin, related, timing_type, table) for (pin, related, timing_type), tables in written.items()
             for table in tables}
    assert kinds <= asked
    assert asked - kinds == {("CLK", "CLK", "min_pulse_width", "rise_constraint"),
                                  ("CLK", "CLK", "min_pulse_width", "fall_constraint")}


# the gate's verdict and the fixed points of the committed library

def test_gate_bound_in_both_directions():
    print("kinds: a gate point 3 ps off passes, 3.01 ps off either way misses")
    from anark.timing.gate import judge

    items = [{"table_ps": 10.0, "direct_ps": direct} for direct in (7.0, 13.0, 6.99, 13.01)]
    assert [item["passes"] for item in judge(items)] == [True, True, False, False]


def test_worst_point_of_a_table_in_either_order():
    print("kinds: the worst gate point of a table is the larger error, whichever comes first")
    from anark.timing.gate import worst_by_table

    base = {"pin": "RESETN", "related_pin": "CLK", "timing_type": "recovery_rising", "table": "rise_constraint"}
    small, large = dict(base, error_ps=0.5), dict(base, error_ps=-1.5)
    assert worst_by_table([small, large]) == [large]
    assert worst_by_table([large, small]) == [large]


LIBRARY = """library (x) {
  cell (DFFASRHQNx1_ASAP7_75t_R) {
    pin (RESETN) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (t) { index_1 ("5, 80"); index_2 ("5, 320"); values ("1, 2", "3, 4"); }
      }
      timing () {
        related_pin : "RESETN";
        timing_type : min_pulse_width;
        fall_constraint (p) { index_1 ("5, 80, 320"); values ("20, 30, 90"); }
      }
    }
  }
}
"""


def test_fixed_points_read_their_tables_and_fail_on_a_missing_one():
    print("kinds: fixed points read the committed tables, a pulse width as one axis; a missing table fails")
    from anark.formats import parse_liberty
    from anark.timing.fixed import FixedError, fixed_entries

    library = parse_liberty(LIBRARY)
    cell = "DFFASRHQNx1_ASAP7_75t_R"
    constraints = SimpleNamespace(data=["D"], side_states=lambda pin: [()])
    found = fixed_entries(library, cell, [
        ("RESETN", "CLK", "recovery_rising", "rise_constraint", 12.0, 30.0),
        ("RESETN", "RESETN", "min_pulse_width", "fall_constraint", 60.0, None),
    ], constraints)
    (recovery, recovery_point), (pulse, pulse_point) = found
    assert recovery["tables"]["rise_constraint"]["values"] == [[1.0, 2.0], [3.0, 4.0]]
    assert recovery_point == ((12.0, 30.0),)
    assert pulse["tables"]["fall_constraint"] == {"index_1": [5.0, 80.0, 320.0], "values": [20.0, 30.0, 90.0]}
    with pytest.raises(FixedError, match="no removal_rising rise_constraint of RESETN"):
        fixed_entries(library, cell, [("RESETN", "CLK", "removal_rising", "rise_constraint", 12.0, 30.0)], constraints)
    with pytest.raises(FixedError):
        fixed_entries(library, "nokit_cell", [("RESETN", "CLK", "recovery_rising", "rise_constraint", 12.0, 30.0)],
                      constraints)


def test_fixed_points_name_their_cell():
    print("kinds: a cell with no fixed points is refused before any run")
    from anark.files import Build
    from anark.kit import kit as open_kit
    from anark.timing.fixed import FixedError
    from anark.timing.stage import run_fixed

    with pytest.raises(FixedError, match="has no fixed constraint points"):
        run_fixed(open_kit(), Build("build"), "DFFHQNx2_ASAP7_75t_R", COMMITTED_LIBRARY)


COMMITTED_LIBRARY = "lib/asap7sc7p5t_anark_SEQ_RVT_TT.lib"


def test_a_reference_never_run_fails():
    print("kinds: a trial that keeps its output has no reference; a key that was never run fails the search")
    from anark.timing.constraint import SearchError
    from anark.timing.kinds import looked_up

    refs = {("capture", "D", 1, 5e-12): 6e-11}
    assert looked_up(refs, None) is None
    assert looked_up(refs, ("capture", "D", 1, 5e-12)) == 6e-11
    with pytest.raises(SearchError, match="no reference was run"):
        looked_up(refs, ("capture", "D", 0, 5e-12))
