"""Kit comparison by behaviour and arcs"""

import copy
import json
import time
from collections import deque
from itertools import product
from pathlib import Path

import pytest

from anark.arcs.compare import (
    X, CompareError, Expression, KitModel, compare_arcs, compare_behaviour, findings, kit_cell, timing_arcs,
    write_findings,
)
from anark.discover import discover
from anark.kit import kit
from anark.formats.liberty_reader import read_liberty
from anark.netlist import read_cell, write_simulated

CASES = Path(__file__).parent / "cases"
KIT_FLOPS = ("DFFHQNx2_ASAP7_75t_R", "DFFLQNx1_ASAP7_75t_R")


@pytest.fixture(scope="module")
def cases():
    return read_liberty(CASES / "compare_cells.lib")


@pytest.fixture(scope="module")
def kit_library():
    start = time.perf_counter()
    library = read_liberty(kit().check().seq_liberty)
    print(f"compare: read the kit's SEQ Liberty in {time.perf_counter() - start:.2f} s")
    return library


# Discovery records from behaviours written here

def explore(name, inputs, outputs, step, levels, storage, functions):
    """A discovery-shaped record: every event from every set state, each with its shortest reach.

    step(stored, old, new) gives the stored IQ after the inputs move from old to new
    (old is None at power-up, and None means not yet set); levels(stored, vector) gives the outputs.
    """
    paths = {}
    queue = deque()
    for bits in product((0, 1), repeat=len(inputs)):
        vector = dict(zip(inputs, bits))
        key = (step(None, None, vector), bits)
        if key not in paths:
            paths[key] = [vector]
            queue.append(key)
    while queue:
        stored, bits = key = queue.popleft()
        old = dict(zip(inputs, bits))
        for pin in inputs:
            new = {**old, pin: 1 - old[pin]}
            reached = (step(stored, old, new), tuple(new[name] for name in inputs))
            if reached not in paths:
                paths[reached] = paths[key] + [new]
                queue.append(reached)

    events = []
    for (stored, bits), path in paths.items():
        if stored is None:
            continue
        before = dict(zip(inputs, bits))
        for pin in inputs:
            after = {**before, pin: 1 - before[pin]}
            was, now = levels(stored, before), levels(step(stored, before, after), after)
            events.append({
                "pin": pin, "edge": "rise" if before[pin] == 0 else "fall", "before": before,
                "state": {"IQ": stored}, "reach": path,
                "outputs": {output: "still" if was[output] == now[output] else ("rise" if now[output] else "fall")
                            for output in outputs},
            })
    pins = {pin: {"direction": "input", "role": "data"} for pin in inputs}
    pins.update({pin: {"direction": "output", "role": "output"} for pin in outputs})
    return {"cell": name, "inputs": inputs, "outputs": outputs, "pins": pins, "storage": storage,
            "functions": functions, "events": events}


def edge_flop(name, active):
    def step(stored, old, new):
        if old is not None and old["CLK"] != active and new["CLK"] == active:
            return old["D"]
        return stored

    storage = {"group": "ff", "clocked_on": "CLK" if active else "!CLK", "next_state": "D"}
    return explore(name, ["CLK", "D"], ["QN"], step, lambda stored, vector: {"QN": 1 - stored},
                   storage, {"QN": "IQN"})


def asynchronous_flop(name):
    # RN clears IQ, SN presets it, and with both low IQ is 1 while QN is 0
    def step(stored, old, new):
        if new["RN"] == 0:
            return 1 if new["SN"] == 0 else 0
        if new["SN"] == 0:
            return 1
        if old is not None and old["CLK"] == 0 and new["CLK"] == 1:
            return old["D"]
        return stored

    def levels(stored, vector):
        return {"QN": 0 if vector["RN"] == 0 and vector["SN"] == 0 else 1 - stored}

    storage = {"group": "ff", "clocked_on": "CLK", "next_state": "D", "clear": "!RN", "preset": "!SN",
               "clear_preset_var1": "H", "clear_preset_var2": "L"}
    return explore(name, ["CLK", "D", "RN", "SN"], ["QN"], step, levels, storage, {"QN": "IQN"})


def high_latch(name):
    def step(stored, old, new):
        return new["D"] if new["CLK"] == 1 else stored

    storage = {"group": "latch", "enable": "CLK", "data_in": "D"}
    return explore(name, ["CLK", "D"], ["Q"], step, lambda stored, vector: {"Q": stored}, storage, {"Q": "IQ"})


def clock_gate(name):
    def step(stored, old, new):
        return new["ENA"] | new["SE"] if new["CLK"] == 0 else stored

    storage = {"group": "latch", "enable": "!CLK", "data_in": "ENA|SE"}
    return explore(name, ["ENA", "SE", "CLK"], ["GCLK"], step,
                   lambda stored, vector: {"GCLK": stored & vector["CLK"]}, storage, {"GCLK": "IQ&CLK"})


# Expressions

@pytest.mark.parametrize("text,values,expected", [
    ("!A + B * C", {"A": 1, "B": 1, "C": 0}, 0),
    ("A | B & C", {"A": 1, "B": 0, "C": 0}, 1),
    ("A ^ B * C", {"A": 1, "B": 0, "C": 0}, 0),
    ("A ^ B * C", {"A": 0, "B": 1, "C": 1}, 1),
    ("A' & (B | 0)", {"A": 0, "B": 1}, 1),
    ("(A + B)'", {"A": 0, "B": 0}, 1),
    ("!(A * 1) + 0", {"A": 1}, 0),
    ("A * B", {"A": X, "B": 0}, 0),
    ("A * B", {"A": X, "B": 1}, X),
    ("A + B", {"A": X, "B": 1}, 1),
    ("A + B", {"A": X, "B": 0}, X),
    ("A ^ B", {"A": X, "B": 0}, X),
    ("!A", {"A": X}, X),
])
def test_expression_values(text, values, expected):
    print(f"compare: {text} with {values} gives {expected}")
    assert Expression(text).value(values) == expected


@pytest.mark.parametrize("text", ["", "   ", "(D * ", "D +", "!D CLK", "D (E)", "D $ E", "D)", "* D", "!"])
def test_garbled_expression_fails(text):
    print(f"compare: {text!r} must not be read")
    with pytest.raises(CompareError, match="cannot read"):
        Expression(text, "case")


def test_expression_name_unknown_fails():
    print("compare: an expression naming no pin fails")
    with pytest.raises(CompareError, match="names IQX"):
        Expression("IQX * D", "case").check_names({"D", "IQ"})


# Behaviour

@pytest.mark.parametrize("kit_name", ["FLOP_IQN", "FLOP_QUOTE"])
def test_iqn_kit_matches_iq_discovery(cases, kit_name):
    discovery = edge_flop(kit_name, 1)
    print(f"compare: {kit_name} against an IQ discovery with next_state D, {len(discovery['events'])} events")
    assert compare_behaviour(discovery, cases) == []


def test_kit_model_steps(cases):
    print("compare: the IQN kit flip-flop from power-up")
    model = KitModel(kit_cell(cases, "FLOP_IQN"))
    inputs, state = model.power_up()
    assert model.output_values(inputs, state) == {"QN": X}
    inputs, state = model.apply(inputs, state, {"CLK": 1, "D": 1})
    assert state == {"IQN": X, "IQNN": X}, "a clock rising from X must not load a known value"
    inputs, state = model.apply(inputs, state, {"CLK": 0, "D": 1})
    inputs, state = model.apply(inputs, state, {"CLK": 1, "D": 1})
    assert state == {"IQN": 0, "IQNN": 1} and model.output_values(inputs, state) == {"QN": 0}
    inputs, state = model.apply(inputs, state, {"CLK": 1, "D": 0})
    assert model.output_values(inputs, state) == {"QN": 0}
    with pytest.raises(CompareError, match="does not set exactly"):
        model.apply(inputs, state, {"CLK": 1})


def test_possible_clock_edge_merges_held_and_captured(cases):
    print("compare: a clock moving from 0 to X may load, so held and captured values merge")
    model = KitModel(kit_cell(cases, "FLOP_QUOTE"))
    inputs, state = model.power_up()
    for vector in ({"CLK": 0, "D": 1}, {"CLK": 1, "D": 1}, {"CLK": 0, "D": 1}):
        inputs, state = model.apply(inputs, state, vector)
    assert state == {"IQ": 1, "IQN": 0}

    # Capture the value that D had before the clock moved
    _, agreed = model.apply(inputs, state, {"CLK": X, "D": 1})
    assert agreed == {"IQ": 1, "IQN": 0}
    inputs, state = model.apply(inputs, state, {"CLK": 0, "D": 0})
    assert state == {"IQ": 1, "IQN": 0}
    _, unsure = model.apply(inputs, state, {"CLK": X, "D": 0})
    assert unsure == {"IQ": X, "IQN": X}


def test_asynchronous_flop_named_as_in_kit_matches(cases):
    discovery = asynchronous_flop("ASR_KIT")
    print(f"compare: kit naming of clear and preset on IQN, {len(discovery['events'])} events")
    assert compare_behaviour(discovery, cases) == []


def test_unknown_clear_preset_letters_leave_levels_to_events(cases):
    print("compare: clear_preset_var X on both variables leaves the levels with RN and SN low to the events")
    discovery = asynchronous_flop("ASR_KIT")
    unknown = {**discovery["storage"], "clear_preset_var1": "X", "clear_preset_var2": "X"}
    assert compare_behaviour({**discovery, "storage": unknown}, cases) == []


def test_clear_preset_letters_against_events_fail(cases):
    print("compare: clear_preset_var letters that contradict the recorded events fail")
    discovery = asynchronous_flop("ASR_KIT")
    flipped = {**discovery["storage"], "clear_preset_var1": "L", "clear_preset_var2": "H"}
    with pytest.raises(CompareError, match="SN rise from CLK=0 D=0 RN=0 SN=0 records QN rise, "
                                           "but the discovered function gives 1 before it"):
        compare_behaviour({**discovery, "storage": flipped}, cases)


def test_swapped_clear_and_preset_give_findings(cases):
    discovery = asynchronous_flop("ASR_SWAPPED")
    lines = compare_behaviour(discovery, cases)
    print(f"compare: swapped clear and preset give {len(lines)} findings, first {lines[:1]}")
    assert "ASR_SWAPPED: QN after RN fall from CLK=0 D=0 RN=1 SN=1 with IQ=1: kit 0, discovered 1" in lines
    assert "ASR_SWAPPED: QN after SN fall from CLK=0 D=0 RN=1 SN=1 with IQ=0: kit 1, discovered 0" in lines
    # A state with one asynchronous pin active is judged by that pin's role alone
    assert ("ASR_SWAPPED: QN at CLK=0 D=0 RN=1 SN=0 with IQ=1 (reached by CLK=0 D=0 RN=1 SN=0): kit 1, discovered 0"
            in lines)
    assert len(lines) == len(set(lines))


def test_falling_discovery_against_rising_kit_gives_findings(cases):
    discovery = edge_flop("FLOP_IQN", 0)
    lines = compare_behaviour(discovery, cases)
    print(f"compare: falling-edge discovery against a rising-edge kit cell, {len(lines)} findings")
    assert "FLOP_IQN: QN after CLK rise from CLK=0 D=0 with IQ=1: kit 1, discovered 0" in lines
    assert any(line.startswith("FLOP_IQN: kit state IQN and IQNN are X at CLK=0") for line in lines)
    assert any(line.startswith("FLOP_IQN: QN after CLK fall from") for line in lines)


def test_latch(cases):
    discovery = high_latch("LATCH_HIGH")
    print(f"compare: latch open while CLK is high, {len(discovery['events'])} events")
    assert compare_behaviour(discovery, cases) == []
    lines = compare_behaviour({**discovery, "cell": "LATCH_LOW"}, cases)
    print(f"compare: the same discovery against a latch open while CLK is low, {len(lines)} findings")
    assert "LATCH_LOW: Q after D rise from CLK=0 D=0 with IQ=0: kit 1, discovered 0" in lines
    assert "LATCH_LOW: Q at CLK=1 D=0 with IQ=0 (reached by CLK=1 D=0): kit X, discovered 0" in lines


def test_statetable_clock_gate(cases):
    discovery = clock_gate("GATE")
    print(f"compare: statetable clock gate, {len(discovery['events'])} events")
    assert compare_behaviour(discovery, cases) == []
    lines = compare_behaviour({**discovery, "cell": "GATE_HIGH"}, cases)
    print(f"compare: the same discovery against a gate open while CLK is high, {len(lines)} findings")
    assert "GATE_HIGH: GCLK after ENA rise from ENA=0 SE=0 CLK=1 with IQ=0: kit 1, discovered 0" in lines

    # A gate loading on the rising edge moves GCLK as the latch does, and differs only in when IQ is set
    lines = compare_behaviour({**discovery, "cell": "GATE_EDGE"}, cases)
    print(f"compare: the same discovery against a gate loading on the clock edge, {len(lines)} findings")
    assert lines and all(line.startswith("GATE_EDGE: kit state IQ is X at ") for line in lines)
    model = KitModel(kit_cell(cases, "GATE_EDGE"))
    inputs, state = model.power_up()
    for vector in ({"CLK": 0, "ENA": 1, "SE": 0}, {"CLK": 1, "ENA": 1, "SE": 0}, {"CLK": 1, "ENA": 0, "SE": 0}):
        inputs, state = model.apply(inputs, state, vector)
    assert state == {"IQ": 1} and model.output_values(inputs, state) == {"GCLK": 1}


def test_pin_difference_is_a_finding(cases):
    print("compare: a discovered pin the kit cell lacks")
    discovery = edge_flop("FLOP_IQN", 1)
    discovery = {**discovery, "inputs": ["CLK", "D", "SE"]}
    lines = compare_behaviour(discovery, cases)
    assert lines == [
        "FLOP_IQN: input SE was discovered but the kit cell has no such input",
        "FLOP_IQN: behaviour not replayed because the input pins differ",
    ]


@pytest.mark.parametrize("kit_name,message", [
    ("GARBLED", "cannot read '\\(!D \\* '"),
    ("SIDE_BY_SIDE", "follows an operand with no operator"),
    ("UNKNOWN_NAME", "names IQX"),
    ("MASTER_SLAVE", "does not handle clocked_on_also"),
])
def test_unreadable_kit_cell_fails(cases, kit_name, message):
    print(f"compare: {kit_name} fails")
    with pytest.raises(CompareError, match=message):
        compare_behaviour(edge_flop(kit_name, 1), cases)


def test_missing_cell_fails(cases):
    print("compare: a cell the library lacks fails")
    with pytest.raises(CompareError, match="has no cell NOCELL"):
        compare_behaviour(edge_flop("NOCELL", 1), cases)
    with pytest.raises(CompareError, match="has no cell NOCELL"):
        compare_arcs("NOCELL", cases, [])
    with pytest.raises(CompareError, match="not NOCELL"):
        compare_behaviour(edge_flop("NOCELL", 1), kit_cell(cases, "FLOP_IQN"))


def broken(change):
    discovery = copy.deepcopy(edge_flop("FLOP_IQN", 1))
    change(discovery)
    return discovery


def two_at_once(event):
    event["reach"] = [{name: 1 - value for name, value in event["before"].items()}, event["before"]]


@pytest.mark.parametrize("label,change,message", [
    ("no events", lambda record: record.update(events=[]), "no events"),
    ("no functions", lambda record: record.pop("functions"), "has no functions"),
    ("two inputs at once", lambda record: two_at_once(record["events"][-1]), "at once"),
    ("reach ends elsewhere", lambda record: record["events"][0]["reach"].append(
        {**record["events"][0]["before"], "D": 1 - record["events"][0]["before"]["D"]}), "does not end"),
    ("edge against vector", lambda record: record["events"][0].update(
        edge="fall" if record["events"][0]["edge"] == "rise" else "rise"), "against its vector"),
    ("response against function", lambda record: record["events"][0]["outputs"].update(
        QN="rise" if record["events"][0]["state"]["IQ"] == 0 else "fall"), "gives"),
    ("unknown response", lambda record: record["events"][0]["outputs"].update(QN="up"), "records 'up'"),
    ("unset state", lambda record: record["events"][0].update(state={"IQ": X}), "no stored IQ"),
    ("garbled function", lambda record: record.update(functions={"QN": "IQN &"}), "cannot read"),
])
def test_broken_discovery_fails(cases, label, change, message):
    print(f"compare: discovery with {label} fails")
    with pytest.raises(CompareError, match=message):
        compare_behaviour(broken(change), cases)


# Arcs

def kit_arcs(cases):
    return timing_arcs(kit_cell(cases, "FLOP_IQN"))


def test_arcs_agree_with_conditions_written_differently(cases):
    written = kit_arcs(cases)
    for arc in written:
        arc["when"] = {"D": "(D)", "!D": "D'"}.get(arc["when"], arc["when"])
    print(f"compare: {len(written)} arcs with whens written differently")
    assert compare_arcs("FLOP_IQN", cases, written) == []


def test_arcs_on_one_side_only(cases):
    written = [arc for arc in kit_arcs(cases) if arc["timing_type"] != "setup_rising"]
    written.append({"pin": "QN", "related_pin": "D", "timing_type": "combinational", "timing_sense": "negative_unate"})
    lines = compare_arcs("FLOP_IQN", cases, written)
    print(f"compare: one arc missing and one added give {lines}")
    assert lines == [
        "FLOP_IQN: arc CLK to D (setup_rising, no timing_sense), no when, is in the kit "
        "and missing from Anark's Liberty",
        "FLOP_IQN: arc D to QN (combinational, negative_unate), no when, is in Anark's Liberty and not in the kit",
    ]


def test_arc_sense_and_when_differences(cases):
    written = []
    for arc in kit_arcs(cases):
        if arc["timing_type"] == "rising_edge":
            arc = {**arc, "timing_sense": "positive_unate"}
        if arc["timing_type"] == "min_pulse_width":
            arc = {**arc, "when": ""}
        written.append(arc)
    lines = compare_arcs("FLOP_IQN", cases, written)
    print(f"compare: a changed sense and a dropped when give {len(lines)} findings")
    assert lines == [
        "FLOP_IQN: arc CLK to CLK (min_pulse_width, no timing_sense) has when \"!D\", \"D\" in the kit "
        "but no when in Anark's Liberty",
        "FLOP_IQN: arc CLK to QN (rising_edge, non_unate), no when, is in the kit and missing from Anark's Liberty",
        "FLOP_IQN: arc CLK to QN (rising_edge, positive_unate), no when, is in Anark's Liberty and not in the kit",
    ]


def test_when_that_differs_in_function(cases):
    written = kit_arcs(cases)
    for arc in written:
        if arc["when"] == "!D":
            arc["when"] = "!D * CLK"
    lines = compare_arcs("FLOP_IQN", cases, written)
    print(f"compare: a when with another function gives {lines}")
    assert lines == ["FLOP_IQN: arc CLK to CLK (min_pulse_width, no timing_sense) has when \"!D\", \"D\" in the kit "
                     "but when \"!D * CLK\", \"D\" in Anark's Liberty"]


@pytest.mark.parametrize("label,written,message", [
    ("not a list", {"pin": "QN"}, "must be a list"),
    ("no pin", [{"related_pin": "CLK", "timing_type": "rising_edge"}], "no usable pin"),
    ("blank timing_type", [{"pin": "QN", "related_pin": "CLK", "timing_type": " "}], "no usable timing_type"),
    ("numeric when", [{"pin": "QN", "related_pin": "CLK", "timing_type": "min_pulse_width", "when": 1}],
     "no usable when"),
    ("garbled when", [{"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width", "when": "D +"}],
     "cannot read"),
    ("when naming no pin", [{"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width", "when": "SE"}],
     "names SE"),
])
def test_garbled_written_arcs_fail(cases, label, written, message):
    print(f"compare: written arcs with {label} fail")
    with pytest.raises(CompareError, match=message):
        compare_arcs("FLOP_IQN", cases, written)


# Findings

def test_findings_file(cases, tmp_path):
    discovery = edge_flop("FLOP_IQN", 0)
    written = [arc for arc in kit_arcs(cases) if arc["timing_type"] != "hold_rising"]
    lines = findings("FLOP_IQN", discovery, cases, written)
    print(f"compare: {len(lines)} findings written to a file")
    assert lines[-1].startswith("FLOP_IQN: arc CLK to D (hold_rising")
    assert len(lines) > 1
    path = write_findings(tmp_path / "reports" / "findings.txt", lines)
    assert path.read_text().splitlines() == lines
    with pytest.raises(CompareError, match="not FLOP_IQN"):
        findings("FLOP_IQN", {**discovery, "cell": "LATCH_HIGH"}, cases, written)
    with pytest.raises(CompareError, match="one line"):
        write_findings(tmp_path / "bad.txt", ["first\nsecond"])


# Kit cells

@pytest.mark.parametrize("name", KIT_FLOPS)
def test_kit_flop_behaviour_matches(kit_library, tmp_path, name):
    start = time.perf_counter()
    netlist = tmp_path / f"{name}.sp"
    write_simulated(kit().netlist, name, netlist)
    path = tmp_path / "discovery.json"
    path.write_text(json.dumps(discover(read_cell(netlist, name))))
    discovery = json.loads(path.read_text())
    lines = compare_behaviour(discovery, kit_library)
    print(f"compare: {name} discovered in {time.perf_counter() - start:.2f} s, "
          f"{len(discovery['events'])} events replayed, {len(lines)} findings")
    for line in lines:
        print(f"  {line}")
    assert lines == []
