"""Discovery of storage, functions, stages and events"""

import json
import random
import re
from dataclasses import replace
from itertools import product
from pathlib import Path

import pytest

from anark.discover import DiscoveryError, SettleError, discover
from anark.discover.ccc import ccc_graph, components_of, evaluation_order, port_directions, storage_loops
from anark.discover.explore import (
    STABLE_NETS, StateGraph, Storage, closed, evaluate, find_scan_mux, gate_test_pin, held_code, minimise, name_variable,
    stable_states,
)
from anark.discover.switch import DRIVEN, STORED, SUPPLY, X, Level, SwitchModel, evaluate_component
from anark.kit import kit
from anark.netlist.model import Cell, Device
from anark.netlist.reader import read_cell

CASES = Path(__file__).parent / "cases"
FLOPS = {"rise": ("dff_rise.cdl", "DFFR_CASE"), "fall": ("dff_fall.cdl", "DFFF_CASE")}
KIT_FLOPS = {
    "DFFHQNx2_ASAP7_75t_R": ("rise", ["M11", "M12", "M24", "M25"]),
    "DFFLQNx1_ASAP7_75t_R": ("fall", ["M11", "M23"]),
}
LIBERTY_KEYS = (
    "group", "clocked_on", "next_state", "edge", "enable", "data_in", "level", "clear", "preset",
    "clear_preset_var1", "clear_preset_var2", "clock_gating_integrated_cell", "function",
)
LATCH = {
    "storage": {"group": "latch", "enable": "CLK", "data_in": "D", "level": "high"},
    "roles": {"CLK": "clock", "D": "data", "Q": "output"},
    "functions": {"Q": "IQ"},
}
CLOCK_GATE = {
    "storage": {
        "group": "clock_gate", "enable": "!CLK", "data_in": "ENA|SE", "level": "low",
        "clock_gating_integrated_cell": "latch_posedge_precontrol", "function": "IQ&CLK",
    },
    "roles": {"ENA": "clock_gate_enable", "SE": "clock_gate_test", "CLK": "clock", "GCLK": "clock_gate_out"},
    "functions": {"GCLK": "IQ&CLK"},
}
SCAN = {
    "storage": {"group": "ff", "clocked_on": "CLK", "next_state": "(!SE&D)|(SE&SI)", "edge": "rise"},
    "roles": {"CLK": "clock", "SE": "scan_enable", "D": "data", "SI": "scan_in", "QN": "output"},
    "functions": {"QN": "IQN"},
}
ENABLE = {
    "storage": {"group": "ff", "clocked_on": "CLK", "next_state": "(!E&IQ)|(D&E)", "edge": "rise"},
    "roles": {"CLK": "clock", "D": "data", "E": "data", "QN": "output"},
    "functions": {"QN": "IQN"},
}
CASES_EXPECTED = {
    "DLH_CASE": ("latch_high.cdl", LATCH),
    "DLS_CASE": ("latch_spare_loop.cdl", LATCH),
    "DLSP_CASE": ("latch_spare_pair.cdl", LATCH),
    "DLT_TIE": ("latch_tie.cdl", LATCH),
    "DLP_CASE": ("latch_pass.cdl", LATCH),
    "DFFE_CASE": ("dff_enable.cdl", ENABLE),
    "DFFEP_CASE": ("dff_enable_pass.cdl", ENABLE),
    "DFFE_TGD": ("dff_enable_direct.cdl", {
        "storage": ENABLE["storage"],
        "roles": {"CLK": "clock", "D": "data", "E": "data", "Q": "output"},
        "functions": {"Q": "IQ"},
    }),
    "DFFR_TG": ("dff_sync_reset.cdl", {
        "storage": {"group": "ff", "clocked_on": "CLK", "next_state": "D&!R", "edge": "rise"},
        "roles": {"CLK": "clock", "D": "data", "R": "data", "Q": "output"},
        "functions": {"Q": "IQ"},
    }),
    "ICG_CASE": ("clock_gate.cdl", CLOCK_GATE),
    "SDFF_CASE": ("scan_flop.cdl", SCAN),
    "DFFSR_CASE": ("dff_set_reset.cdl", {
        "storage": {
            "group": "ff", "clocked_on": "CLK", "next_state": "D", "edge": "rise", "clear": "!RESETN",
            "preset": "!SETN", "clear_preset_var1": "L", "clear_preset_var2": "L",
        },
        "roles": {"CLK": "clock", "D": "data", "SETN": "preset", "RESETN": "clear", "Q": "output", "QN": "output"},
        "functions": {"Q": "IQ", "QN": "IQN"},
    }),
}
KIT_EXPECTED = {
    "DHLx1_ASAP7_75t_R": LATCH,
    "ICGx2_ASAP7_75t_R": CLOCK_GATE,
    "ICGx4DC_ASAP7_75t_R": CLOCK_GATE,
    "SDFHx1_ASAP7_75t_R": SCAN,
    "DFFASRHQNx1_ASAP7_75t_R": {
        "storage": {
            "group": "ff", "clocked_on": "CLK", "next_state": "D", "edge": "rise", "clear": "!RESETN",
            "preset": "!SETN", "clear_preset_var1": "H", "clear_preset_var2": "L",
        },
        "roles": {"CLK": "clock", "D": "data", "RESETN": "clear", "SETN": "preset", "QN": "output"},
        "functions": {"QN": "IQN"},
    },
}
FLAGS = {
    "clock": "clock_gate_clock_pin", "clock_gate_enable": "clock_gate_enable_pin",
    "clock_gate_test": "clock_gate_test_pin", "clock_gate_out": "clock_gate_out_pin",
}


def case(name, cell):
    return read_cell(CASES / name, cell)


@pytest.fixture(scope="module")
def flops():
    return {edge: discover(case(*FLOPS[edge])) for edge in FLOPS}


@pytest.fixture(scope="module")
def kit_flops():
    netlist = kit().netlist
    cells = {name: read_cell(netlist, name) for name in KIT_FLOPS}
    return {name: (cell, discover(cell)) for name, cell in cells.items()}


@pytest.fixture(scope="module")
def kit_cells():
    netlist = kit().netlist
    cells = {name: read_cell(netlist, name) for name in KIT_EXPECTED}
    return {name: (cell, discover(cell)) for name, cell in cells.items()}


@pytest.fixture(scope="module")
def cases():
    cells = {name: case(file, name) for name, (file, _) in CASES_EXPECTED.items()}
    return {name: (cell, discover(cell)) for name, cell in cells.items()}


def check_flop_events(result, edge):
    storage = result["storage"]
    for event in result["events"]:
        moved = event["outputs"]["QN"]
        captures = event["pin"] == "CLK" and event["edge"] == edge
        differs = event["before"]["D"] != event["state"]["IQ"]
        if captures and differs:
            assert moved == ("fall" if event["before"]["D"] else "rise"), event
        else:
            assert moved == "still", event
        if event["pin"] == "D":
            assert moved == "still"
    keys = {(event["state"]["IQ"], tuple(event["before"].values()), event["pin"]) for event in result["events"]}
    assert len(keys) == len(result["events"]) == 16
    assert storage["next_state"] == "D"


def reach(model, vectors):
    levels = model.power_up()
    for vector in vectors:
        levels = model.settle(levels, vector)
    return levels


def replay(cell, result):
    """Drive every event's reach from power-up and return the stored values and responses."""
    model = SwitchModel(ccc_graph(cell))
    net = result["storage"]["state_net"]
    flipped = result["storage"]["state_net_inverted"]
    seen = []
    for event in result["events"]:
        levels = reach(model, event["reach"])
        stored = levels[net].value
        stored = 1 - stored if flipped else stored
        toggled = dict(event["before"], **{event["pin"]: 1 - event["before"][event["pin"]]})
        after = model.settle(levels, toggled)
        responses = {}
        for output in result["outputs"]:
            before_out, after_out = levels[output].value, after[output].value
            responses[output] = "still" if before_out == after_out else ("rise" if after_out == 1 else "fall")
        seen.append((event["reach"][-1] == event["before"], stored == event["state"]["IQ"], responses == event["outputs"]))
    return seen


def check_expected(result, expected):
    storage = result["storage"]
    assert {key: storage.get(key) for key in LIBERTY_KEYS} == {
        key: expected["storage"].get(key) for key in LIBERTY_KEYS
    }
    assert storage["variables"] == ["IQ", "IQN"]
    assert {pin: item["role"] for pin, item in result["pins"].items()} == expected["roles"]
    assert result["functions"] == expected["functions"]
    gate = storage["group"] == "clock_gate"
    for pin, item in result["pins"].items():
        flags = {key for key in item if key.startswith("clock_gate_")}
        assert flags == ({FLAGS[item["role"]]} if gate else set()), (pin, item)
    assert json.loads(json.dumps(result)) == result


def events_of(result, pin, **before):
    return [
        event for event in result["events"]
        if event["pin"] == pin and all(event["before"][name] == value for name, value in before.items())
    ]


# Hand-written flip-flops

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_case_flops(flops, edge):
    print(f"discovery: hand-written {edge}-edge flip-flop")
    result = flops[edge]
    storage = result["storage"]
    assert result["inputs"] == ["CLK", "D"] and result["outputs"] == ["QN"]
    assert result["pins"]["CLK"] == {"direction": "input", "role": "clock"}
    assert result["pins"]["D"]["role"] == "data" and result["pins"]["QN"]["role"] == "output"
    assert storage["group"] == "ff" and storage["variables"] == ["IQ", "IQN"]
    assert storage["edge"] == edge
    assert storage["clocked_on"] == ("CLK" if edge == "rise" else "!CLK")
    assert storage["loops"] == [["m1", "m2", "s1", "s2"]]
    assert result["functions"] == {"QN": "IQN"}
    assert result["stages"]["QN"]["input_net"] == "s2"
    assert result["stages"]["QN"]["devices"] == ["MO0", "MO1", "MO2", "MO3"]
    assert result["stages"]["QN"]["inverting"] is True
    check_flop_events(result, edge)
    assert json.loads(json.dumps(result)) == result


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_reach_sets_state_from_power_up(flops, edge):
    print(f"discovery: replaying every reach of the {edge}-edge case from power-up")
    seen = replay(case(*FLOPS[edge]), flops[edge])
    assert seen and all(all(row) for row in seen)


def test_names_do_not_matter(flops):
    print("discovery: renamed nets, renamed supplies and shuffled devices")
    cell = case(*FLOPS["rise"])
    ports = set(cell.signal_ports)
    names = {net: f"w{index}" for index, net in enumerate(sorted(cell.nets)) if net not in ports | {"VDD", "VSS"}}
    names.update({"VDD": "VPWR", "VSS": "VGND"})

    def rename(net):
        return names.get(net, net)

    devices = [
        replace(device, name=f"T{index}", drain=rename(device.drain), gate=rename(device.gate),
                source=rename(device.source), bulk=rename(device.bulk))
        for index, device in enumerate(cell.devices)
    ]
    random.Random(7).shuffle(devices)
    ports = [rename(port) for port in cell.ports]
    renamed = discover(Cell("RENAMED", ports, devices, power="VPWR", ground="VGND"))
    original = flops["rise"]
    for key in ("edge", "clocked_on", "next_state"):
        assert renamed["storage"][key] == original["storage"][key]
    assert renamed["functions"] == original["functions"]
    assert renamed["stages"]["QN"]["input_net"] == names["s2"]
    assert [event["outputs"] for event in renamed["events"]] == [event["outputs"] for event in original["events"]]


def test_clock_settles_before_loops():
    print("discovery: clock inverters come before the storage loop in evaluation order")
    graph = ccc_graph(case(*FLOPS["rise"]))
    components = components_of(graph)
    order = [members for members, _ in evaluation_order(graph)]
    position = {index: step for step, members in enumerate(order) for index in members}

    def step_of(net):
        return position[next(item.index for item in components if net in item.outputs)]

    loop = storage_loops(graph)[0]
    assert step_of("clkn") < step_of("clkp") < position[loop[0]]
    assert len({position[index] for index in loop}) == 1


# Kit flip-flops

@pytest.mark.parametrize("name", sorted(KIT_FLOPS))
def test_kit_flops(kit_flops, name):
    edge, stage_devices = KIT_FLOPS[name]
    print(f"discovery: {name}, expecting the {edge} edge")
    cell, result = kit_flops[name]
    storage = result["storage"]
    assert storage["group"] == "ff" and storage["edge"] == edge
    assert storage["clocked_on"] == ("CLK" if edge == "rise" else "!CLK")
    assert result["pins"]["CLK"]["role"] == "clock" and result["pins"]["D"]["role"] == "data"
    assert result["functions"] == {"QN": "IQN"}
    stage = result["stages"]["QN"]
    assert stage["devices"] == stage_devices and stage["inverting"] is True
    by_name = {device.name: device for device in cell.devices}
    assert {by_name[device].gate for device in stage_devices} == {stage["input_net"]}
    assert stage["input_net"] in storage["loops"][0]
    check_flop_events(result, edge)
    assert all(all(row) for row in replay(cell, result))
    assert json.loads(json.dumps(result)) == result


# Hand-written latch, clock gate, scan and set-reset cells

@pytest.mark.parametrize("name", sorted(CASES_EXPECTED))
def test_case_cells(cases, name):
    print(f"discovery: hand-written {name}, storage, roles and replayed reaches")
    cell, result = cases[name]
    check_expected(result, CASES_EXPECTED[name][1])
    rows = replay(cell, result)
    assert rows and all(all(row) for row in rows)


def test_latch_follows_only_while_open(cases):
    print("discovery: latch follows D while CLK is high and holds it once CLK is low")
    _, result = cases["DLH_CASE"]
    for event in events_of(result, "D"):
        moved = event["outputs"]["Q"]
        if event["before"]["CLK"] == 1:
            assert moved == ("fall" if event["before"]["D"] else "rise"), event
        else:
            assert moved == "still", event
    for event in events_of(result, "CLK", CLK=1):
        assert event["outputs"]["Q"] == "still", event
    for event in events_of(result, "CLK", CLK=0):
        differs = event["before"]["D"] != event["state"]["IQ"]
        assert event["outputs"]["Q"] == (("rise" if event["before"]["D"] else "fall") if differs else "still")


def test_clock_gate_holds_enable_while_clock_high(cases):
    print("discovery: clock gate, ENA and SE changing while CLK is high leave GCLK still")
    cell, result = cases["ICG_CASE"]
    for pin in ("ENA", "SE"):
        for event in events_of(result, pin):
            assert event["outputs"]["GCLK"] == "still", event
    for event in events_of(result, "CLK"):
        opened = event["state"]["IQ"] == 1
        edge = "rise" if event["before"]["CLK"] == 0 else "fall"
        assert event["outputs"]["GCLK"] == (edge if opened else "still"), event

    # Raise ENA after a closed clock's rise, then cycle the clock
    model = SwitchModel(ccc_graph(cell))
    closed = next(event for event in events_of(result, "ENA", CLK=1, ENA=0, SE=0) if event["state"]["IQ"] == 0)
    levels = reach(model, closed["reach"])
    net = result["storage"]["state_net"]
    steps = [({"ENA": 1, "SE": 0, "CLK": 1}, 0, 0), ({"ENA": 1, "SE": 0, "CLK": 0}, 1, 0), ({"ENA": 1, "SE": 0, "CLK": 1}, 1, 1)]
    for vector, stored, gated in steps:
        levels = model.settle(levels, vector)
        assert (levels[net].value, levels["GCLK"].value) == (stored, gated), vector


def test_clock_gate_variants(cases):
    print("discovery: clock gate without a test pin, with an unnamed test pin, glitching and inverted")
    cell, _ = cases["ICG_CASE"]
    tied = replace(cell, ports=[port for port in cell.ports if port != "SE"],
                   devices=[replace(device, gate="VSS") if device.gate == "SE" else device for device in cell.devices])
    result = discover(tied)
    assert result["storage"]["clock_gating_integrated_cell"] == "latch_posedge"
    assert result["storage"]["data_in"] == "ENA"
    assert {pin: item["role"] for pin, item in result["pins"].items()} == {
        "ENA": "clock_gate_enable", "CLK": "clock", "GCLK": "clock_gate_out",
    }

    renamed = replace(cell, ports=["TE" if port == "SE" else port for port in cell.ports],
                      devices=[replace(device, gate="TE") if device.gate == "SE" else device for device in cell.devices])
    with pytest.raises(DiscoveryError, match="ENA and TE enter the clock gate's latch alike and neither is SE"):
        discover(renamed)

    phases = {"clkn": "clkp", "clkp": "clkn"}
    swapped = replace(cell, devices=[
        replace(device, gate=phases[device.gate]) if device.name in ("MT0", "MT1", "MF0", "MF2") else device
        for device in cell.devices
    ])
    with pytest.raises(DiscoveryError, match="GCLK follows the open latch at CLK=1"):
        discover(swapped)

    unbuffered = replace(cell, devices=[
        replace(device, drain="GCLK" if device.drain == "g" else device.drain)
        for device in cell.devices if device.name not in ("MO0", "MO1")
    ])
    with pytest.raises(DiscoveryError, match=re.escape("GCLK = !CLK|IQN passes CLK in no form of a clock gate")):
        discover(unbuffered)


def test_gate_test_pin_in_both_orders():
    print("logic: clock gate test pin from the latch data, in both pin orders")
    either = {(a, b): a | b for a in (0, 1) for b in (0, 1)}
    assert gate_test_pin("C", ["ENA", "SE"], either) == "SE"
    assert gate_test_pin("C", ["SE", "ENA"], either) == "SE"
    one_sided = {(test, enable): test | (1 - enable) for test in (0, 1) for enable in (0, 1)}
    assert gate_test_pin("C", ["TE", "EN"], one_sided) == "TE"
    assert gate_test_pin("C", ["EN", "TE"], {(b, a): value for (a, b), value in one_sided.items()}) == "TE"
    with pytest.raises(DiscoveryError, match="neither is SE"):
        gate_test_pin("C", ["EN", "TE"], either)
    with pytest.raises(DiscoveryError, match="neither EN nor SE holds"):
        gate_test_pin("C", ["EN", "SE"], {(a, b): a & b for a in (0, 1) for b in (0, 1)})


def test_scan_enable_unknown(cases):
    print("discovery: scan enable at X gives X wherever D and SI differ")
    cell, result = cases["SDFF_CASE"]
    model = SwitchModel(ccc_graph(cell))
    net = result["storage"]["state_net"]
    seen = {}
    for start in (0, 1):
        event = next(event for event in events_of(result, "CLK", CLK=0) if event["state"]["IQ"] == start)
        for d, si in product((0, 1), repeat=2):
            levels = reach(model, event["reach"])
            for clock in (0, 1):
                levels = model.settle(levels, {"CLK": clock, "SE": X, "D": d, "SI": si})
            seen[start, d, si] = levels[net].value
            if d != si:
                assert levels[net].value == X and levels["QN"].value == X
            else:
                assert levels[net].value in (d, X)
    print(f"  stored after the edge by (start, D, SI): {seen}")


def test_scan_mux_in_both_orders():
    print("logic: scan select and scan input from next_state, either select polarity")
    assert find_scan_mux("C", ["SE", "D", "SI"], "(!SE&D)|(SE&SI)") == ("SE", "SI", "D")
    assert find_scan_mux("C", ["SI", "D", "SE"], "(!SE&D)|(SE&SI)") == ("SE", "SI", "D")
    assert find_scan_mux("C", ["SE", "D", "SI"], "(SE&D)|(!SE&SI)") == ("SE", "D", "SI")
    assert find_scan_mux("C", ["A", "B", "C"], "A|(B&C)") is None
    assert find_scan_mux("C", ["D", "E"], "D&E") is None


def test_set_and_reset_both_active(cases):
    print("discovery: SETN and RESETN both low, reached in both orders, drive Q and QN low")
    cell, result = cases["DFFSR_CASE"]
    model = SwitchModel(ccc_graph(cell))
    for first, second in (("SETN", "RESETN"), ("RESETN", "SETN")):
        for clock in (0, 1):
            vector = {"CLK": clock, "D": 0, "SETN": 1, "RESETN": 1}
            vector[first] = 0
            levels = reach(model, [dict(vector, SETN=1, RESETN=1), vector])
            vector[second] = 0
            levels = model.settle(levels, vector)
            assert (levels["Q"].value, levels["QN"].value) == (0, 0), (first, clock)
    storage = result["storage"]
    assert (storage["clear_preset_var1"], storage["clear_preset_var2"]) == ("L", "L")


def test_set_and_reset_fight():
    print("discovery: set and reset fighting on a slave net give clear_preset_var1 X")
    cell = case("dff_set_reset.cdl", "DFFSR_CASE")
    fight = replace(cell, devices=cell.devices + [
        nmos("MA0", "setp", "SETN", "VSS"), pmos("MA1", "setp", "SETN", "VDD"),
        pmos("MA2", "s1", "RESETN", "VDD"), nmos("MA3", "s1", "setp", "VSS"),
    ])
    result = discover(fight)
    storage = result["storage"]
    assert (storage["clear_preset_var1"], storage["clear_preset_var2"]) == ("X", "L")
    assert all(event["before"]["SETN"] or event["before"]["RESETN"] for event in result["events"])
    assert all(all(row) for row in replay(fight, result))


def asserting(vector, storage):
    """The clear and preset pins that a vector asserts."""
    return [text.lstrip("!") for text in (storage.get("clear"), storage.get("preset"))
            if text and vector[text.lstrip("!")] == (0 if text.startswith("!") else 1)]


def test_stored_value_loaded_by_the_clock(cases, kit_cells):
    print("discovery: with clear and preset released, every reach loads the stored value by a CLK edge")
    for name, (cell, result) in [("DFFSR_CASE", cases["DFFSR_CASE"]),
                                 ("DFFASRHQNx1_ASAP7_75t_R", kit_cells["DFFASRHQNx1_ASAP7_75t_R"])]:
        storage = result["storage"]
        released = [event for event in result["events"] if not asserting(event["before"], storage)]
        assert len(released) == 32, name
        for event in released:
            assert not any(asserting(vector, storage) for vector in event["reach"]), (name, event)
            assert any(earlier["CLK"] == 0 and later["CLK"] == 1
                       for earlier, later in zip(event["reach"], event["reach"][1:])), (name, event)
        assert all(all(row) for row in replay(cell, result)), name

        # a vector that asserts a pin is reached by asserting it in that vector alone
        for event in result["events"]:
            if asserting(event["before"], storage):
                assert not any(asserting(vector, storage) for vector in event["reach"][:-1]), (name, event)

    # the state of the setup of a falling D, with the 1 loaded at the clock's rise
    _, result = kit_cells["DFFASRHQNx1_ASAP7_75t_R"]
    (event,) = [event for event in events_of(result, "D", CLK=0, D=1, RESETN=1, SETN=1) if event["state"]["IQ"] == 1]
    assert [tuple(vector.values()) for vector in event["reach"]] == [(0, 1, 1, 1), (1, 1, 1, 1), (0, 1, 1, 1)]


def test_paths_without_clear_or_preset_are_breadth_first(flops):
    print("discovery: with no clear or preset pin, each reach is the breadth-first path")
    for edge in FLOPS:
        cell = case(*FLOPS[edge])
        states = StateGraph(SwitchModel(ccc_graph(cell)))
        storage = Storage(states)
        chosen = storage._paths()
        assert len(chosen) == len(states.nodes)
        for node in states.nodes.values():
            assert chosen[id(node)] == ((0, len(node.path)), node.path)
        assert storage.events() == flops[edge]["events"]


def test_active_level_from_evaluation(cases):
    print("discovery: set and reset pins swapped by name keep their roles by behaviour")
    cell, _ = cases["DFFSR_CASE"]
    names = {"SETN": "RESETN", "RESETN": "SETN"}
    swapped = replace(
        cell, ports=[names.get(port, port) for port in cell.ports],
        devices=[replace(device, gate=names.get(device.gate, device.gate)) for device in cell.devices],
    )
    result = discover(swapped)
    assert result["pins"]["SETN"]["role"] == "clear" and result["pins"]["RESETN"]["role"] == "preset"
    assert (result["storage"]["clear"], result["storage"]["preset"]) == ("!SETN", "!RESETN")


def test_held_code():
    print("logic: clear_preset_var codes, constant, kept, toggled and unknown")
    assert held_code({0}, []) == "L"
    assert held_code({1}, [(0, 1, True)]) == "H"
    assert held_code({0, X}, []) == "X"
    assert held_code({0, 1}, [(0, 0, True), (1, 1, True), (1, 1, False)]) == "N"
    assert held_code({0, 1}, [(0, 1, True), (1, 0, True), (1, 1, False)]) == "T"
    assert held_code({0, 1}, [(0, 1, True), (1, 1, True)]) == "X"
    assert held_code({0, 1}, [(0, X, True)]) == "X"


# Kit latch, clock gate, scan and set-reset flip-flops

@pytest.mark.parametrize("name", sorted(KIT_EXPECTED))
def test_kit_cells(kit_cells, name):
    print(f"discovery: {name}, storage, roles and replayed reaches")
    cell, result = kit_cells[name]
    check_expected(result, KIT_EXPECTED[name])
    rows = replay(cell, result)
    assert rows and all(all(row) for row in rows)


# Cells that must be refused

# Loops that hold no state

def test_loops_set_aside(cases, kit_cells):
    print("discovery: a diode-clamped pair held as a tie, and a pair that nothing sets or reads")
    _, spare = cases["DLS_CASE"]
    assert spare["set_aside"] == [{"nets": ["c1", "c2"], "devices": ["MS0", "MS1", "MS2", "MS3"],
                                   "constant": {"c1": 0, "c2": 1}}]
    _, pair = cases["DLSP_CASE"]
    assert pair["set_aside"] == [{"nets": ["x1", "x2"], "devices": ["MX0", "MX1", "MX2", "MX3"], "constant": None}]
    _, tie = cases["DLT_TIE"]
    assert tie["set_aside"][0]["constant"] == {"t": 1, "tl": 0}
    for _, result in (cases["DLS_CASE"], cases["DLSP_CASE"], cases["DLT_TIE"]):
        assert result["storage"]["loops"] == [["l1", "l2"]]

    _, gate = kit_cells["ICGx4DC_ASAP7_75t_R"]
    print(f"  ICGx4DC set aside {[loop['nets'] for loop in gate['set_aside']]}, stage {gate['stages']['GCLK']}")
    assert [loop["constant"] for loop in gate["set_aside"]] == [{"n6": 0, "n7": 1}, {"n15": 1, "n16": 0}]
    assert gate["stages"]["GCLK"]["input_net"] == "n3"
    assert gate["stages"]["GCLK"]["parallel_nets"] == ["n8", "n14", "n17"]


def test_loose_loop_on_the_output_refused():
    print("discovery: a latch whose output reads a pair that no input can write")
    with pytest.raises(DiscoveryError, match="loop nets x1, x2 stay X under every input sequence"):
        discover(case("latch_loose_loop.cdl", "DLL_LOOSE_CASE"))


def test_only_spare_loops_refused():
    print("discovery: an inverter beside a pair that nothing sets or reads")
    cell = case("inverter.cdl", "INV_CASE")
    pair = [nmos("MX0", "x2", "x1", "VSS"), pmos("MX1", "x2", "x1", "VDD"),
            nmos("MX2", "x1", "x2", "VSS"), pmos("MX3", "x1", "x2", "VDD")]
    with pytest.raises(DiscoveryError, match=r"has no storage: its only loops \(x1, x2\) are set aside"):
        discover(replace(cell, devices=cell.devices + pair))


def ring(count):
    names = [f"r{index}" for index in range(count)]
    devices = []
    for index, net in enumerate(names):
        after = names[(index + 1) % count]
        devices += [nmos(f"N{index}", after, net, "VSS"), pmos(f"P{index}", after, net, "VDD")]
    return Cell("RING", ["VDD", "VSS"], devices)


@pytest.mark.parametrize("count,states", [(2, 2), (3, 0), (STABLE_NETS, 2), (STABLE_NETS + 2, 0)])
def test_stable_states_of_a_closed_ring(count, states):
    print(f"discovery: stable states of a closed ring of {count} inverters (limit {STABLE_NETS} nets)")
    graph = ccc_graph(ring(count))
    loop = storage_loops(graph)[0]
    assert closed(graph, loop)
    found = stable_states(SwitchModel(graph), loop)
    print(f"  {found}")
    assert len(found) == states


def test_loop_gated_from_outside_is_not_closed(cases):
    cell, _ = cases["DLH_CASE"]
    graph = ccc_graph(cell)
    assert not closed(graph, storage_loops(graph)[0])


# Enable muxes and pass-gate inputs

@pytest.mark.parametrize("order", [["CLK", "D", "E"], ["E", "D", "CLK"], ["D", "E", "CLK"]])
def test_enable_is_data_in_every_pin_order(order):
    print(f"discovery: enable flip-flop with its pins in the order {order}")
    cell = case("dff_enable.cdl", "DFFE_CASE")
    result = discover(replace(cell, ports=order + ["QN", "VDD", "VSS"]))
    assert result["inputs"] == order
    assert result["pins"]["CLK"]["role"] == "clock" and result["pins"]["E"]["role"] == "data"
    for d, e, stored in product((0, 1), repeat=3):
        values = {"D": d, "E": e, "IQ": stored}
        assert evaluate(result["storage"]["next_state"], values) == (d if e else stored), values


def test_second_clock_refused(cases):
    print("discovery: a latch opened by CLK and E together, so E changes the stored value too")
    cell, _ = cases["DLH_CASE"]
    devices = [device for device in cell.devices if device.name != "MC0"]
    devices += [nmos("MC0", "clkn", "CLK", "n1"), nmos("MC4", "n1", "E", "VSS"), pmos("MC5", "clkn", "E", "VDD")]
    gated = replace(cell, ports=cell.ports + ["E"], devices=devices)
    with pytest.raises(DiscoveryError, match="several inputs open a storage loop: CLK, E"):
        discover(gated)


@pytest.mark.xfail(strict=True, raises=DiscoveryError,
                   reason="listed miss: a latch behind an enable mux needs enable CLK&E, and discovery takes one clock")
def test_latch_with_enable():
    print("discovery: latch behind an enable mux, written as enable CLK&E")
    result = discover(case("latch_enable.cdl", "DLE_MUX"))
    assert result["storage"]["enable"] == "CLK&E"


@pytest.mark.parametrize("name,file,inputs,outputs", [
    ("DLP_CASE", "latch_pass.cdl", ["CLK", "D"], ["Q"]),
    ("DFFEP_CASE", "dff_enable_pass.cdl", ["CLK", "D", "E"], ["QN"]),
    ("DFFE_TGD", "dff_enable_direct.cdl", ["CLK", "D", "E"], ["Q"]),
    ("DFFR_TG", "dff_sync_reset.cdl", ["CLK", "D", "R"], ["Q"]),
])
def test_pass_gate_inputs(name, file, inputs, outputs):
    print(f"discovery: {name}, whose D reaches only pass-gate channels")
    directions = port_directions(case(file, name))
    assert [port for port, way in directions.items() if way == "input"] == inputs
    assert [port for port, way in directions.items() if way == "output"] == outputs


def test_stacked_output_is_an_output():
    print("discovery: an and-or-invert output, pulled down through stack nets, and its inputs")
    devices = [nmos("N0", "Y", "A", "a1"), nmos("N1", "a1", "B", "VSS"), nmos("N2", "Y", "C", "a2"),
               nmos("N3", "a2", "D", "VSS"), pmos("P0", "b1", "A", "VDD"), pmos("P1", "b1", "B", "VDD"),
               pmos("P2", "Y", "C", "b1"), pmos("P3", "Y", "D", "b1")]
    directions = port_directions(Cell("AOI22", ["A", "B", "C", "D", "Y", "VDD", "VSS"], devices))
    assert directions == {"A": "input", "B": "input", "C": "input", "D": "input", "Y": "output"}

    # A pass gate whose gates ask for one net at both levels never reaches the supply
    devices = [nmos("NI", "en", "E", "VSS"), pmos("PI", "en", "E", "VDD"),
               nmos("N0", "D", "E", "mx"), nmos("N1", "mx", "en", "VSS")]
    assert port_directions(Cell("NEVER", ["D", "E", "VDD", "VSS"], devices))["D"] == "input"
    devices[3] = nmos("N1", "mx", "E", "VSS")
    assert port_directions(Cell("PULLED", ["D", "E", "VDD", "VSS"], devices))["D"] == "output"


def test_name_variable_with_the_stored_value():
    print("logic: next_state with IQ, from the net and from its complement")
    names = ["D", "E", "IQ"]
    direct = {(d, e, q): (d if e else q) for d in (0, 1) for e in (0, 1) for q in (0, 1)}
    assert name_variable(names, direct) == ("(!E&IQ)|(D&E)", False)
    complement = {(d, e, 1 - q): 1 - (d if e else q) for d in (0, 1) for e in (0, 1) for q in (0, 1)}
    assert name_variable(names, complement) == ("(!E&IQ)|(D&E)", True)


def test_scan_mux_with_the_stored_value():
    print("logic: a scan select in front of an enable mux names no scan pins")
    assert find_scan_mux("C", ["D", "E", "SE", "SI"], "(SE&SI)|(!SE&E&D)|(!SE&!E&IQ)") is None
    assert find_scan_mux("C", ["D", "E", "X"], "(!E&IQ)|(D&E)") is None


def test_broken_loop_refused():
    print("discovery: cross-coupled pair that no input can set")
    with pytest.raises(DiscoveryError, match="l1, l2 stay X"):
        discover(case("broken_loop.cdl", "BROKEN_LOOP"))


def test_garbled_loop_refused(cases):
    print("discovery: latch whose feedback drives while its pass gate is open")
    cell, _ = cases["DLH_CASE"]
    phases = {"clkn": "clkp", "clkp": "clkn"}
    garbled = replace(cell, devices=[
        replace(device, gate=phases[device.gate]) if device.name in ("MF0", "MF2") else device
        for device in cell.devices
    ])
    with pytest.raises(DiscoveryError, match="loop nets l1, l2 stay X"):
        discover(garbled)


def test_no_storage_refused():
    print("discovery: plain inverter")
    with pytest.raises(DiscoveryError, match="has no storage"):
        discover(case("inverter.cdl", "INV_CASE"))


def test_storage_without_clock_refused():
    print("discovery: set-reset latch without a clock")
    with pytest.raises(DiscoveryError, match="no input opens or closes"):
        discover(case("sr_latch.cdl", "SR_CASE"))


@pytest.mark.parametrize("label,stage,named", [
    ("a NAND of both loops", [("n", "MO0", "QN", "s2", "on"), ("n", "MO1", "on", "m2", "VSS"),
                              ("p", "MO2", "QN", "s2", "VDD"), ("p", "MO3", "QN", "m2", "VDD")], "m2, s2"),
    ("an inverter tied to VSS", [("n", "MO0", "QN", "VSS", "VSS"), ("p", "MO2", "QN", "VSS", "VDD")],
     "its gates"),
])
def test_output_without_single_driving_net_refused(label, stage, named):
    print(f"discovery: output QN driven by {label}")
    cell = case(*FLOPS["rise"])
    makers = {"n": nmos, "p": pmos}
    devices = [device for device in cell.devices if not device.name.startswith("MO")]
    devices += [makers[kind](*terminals) for kind, *terminals in stage]
    with pytest.raises(DiscoveryError, match=f"output QN has no single driving net among {named}$"):
        discover(replace(cell, devices=devices))


def test_ring_hits_settle_limit():
    print("discovery: ring that never settles")
    with pytest.raises(SettleError, match="still changing: a, a1, b, c"):
        discover(case("ring.cdl", "RING_CASE"))


def test_garbled_inputs_refused():
    print("discovery: empty cell, loose port and bad vectors")
    with pytest.raises(DiscoveryError, match="no transistors"):
        discover(Cell("EMPTY", ["A", "VDD", "VSS"]))
    cell = case(*FLOPS["rise"])
    with pytest.raises(DiscoveryError, match="port EXTRA meets no transistor"):
        discover(replace(cell, ports=cell.ports + ["EXTRA"]))
    model = SwitchModel(ccc_graph(cell))
    with pytest.raises(DiscoveryError, match="lacks D"):
        model.settle(model.power_up(), {"CLK": 0})
    with pytest.raises(DiscoveryError, match="expected 0, 1 or X"):
        model.settle(model.power_up(), {"CLK": 0, "D": 2})


# Limits

def test_node_limit_edge():
    print("discovery: state graph node limit, at and just below the count")
    model = SwitchModel(ccc_graph(case(*FLOPS["rise"])))
    count = len(StateGraph(model).nodes)
    assert len(StateGraph(model, limit=count).nodes) == count
    with pytest.raises(DiscoveryError, match=f"passed {count - 1} nodes"):
        StateGraph(model, limit=count - 1)


def test_settle_limit_edge():
    print("discovery: settle pass limit, at and just below the needed count")
    graph = ccc_graph(case(*FLOPS["rise"]))
    needed = next(limit for limit in range(1, 10) if settles(graph, limit))
    assert needed > 1
    with pytest.raises(SettleError, match="no fixed point after"):
        StateGraph(SwitchModel(graph, limit=needed - 1))


def settles(graph, limit):
    try:
        StateGraph(SwitchModel(graph, limit=limit))
    except SettleError:
        return False
    return True


# Switch-level rules

def nmos(name, drain, gate, source):
    return Device(name, "nmos", "nmos_rvt", drain, gate, source, "VSS")


def pmos(name, drain, gate, source):
    return Device(name, "pmos", "pmos_rvt", drain, gate, source, "VDD")


def single_component(devices, ports):
    cell = Cell("RULES", ports + ["VDD", "VSS"], devices)
    graph = ccc_graph(cell)
    return next(item for item in components_of(graph) if "Y" in item.nets)


def levels_for(**values):
    levels = {"VDD": Level(1, SUPPLY), "VSS": Level(0, SUPPLY)}
    for net, value in values.items():
        levels[net] = Level(value, DRIVEN if net.isupper() else STORED)
    return levels


def test_fight_gives_x():
    print("switch: inverter fighting a pull-down")
    component = single_component(
        [pmos("P", "Y", "A", "VDD"), nmos("N", "Y", "A", "VSS"), nmos("F", "Y", "B", "VSS")], ["A", "B", "Y"]
    )
    assert evaluate_component(component, levels_for(A=0, B=1, Y=1))["Y"] == Level(X, DRIVEN)
    assert evaluate_component(component, levels_for(A=0, B=0, Y=0))["Y"] == Level(1, DRIVEN)
    assert evaluate_component(component, levels_for(A=1, B=1, Y=1))["Y"] == Level(0, DRIVEN)


def test_unknown_gate_and_floating_nets():
    print("switch: X-gated paths and stored values")
    component = single_component([nmos("N", "Y", "G", "VSS"), pmos("P", "Y", "H", "VDD")], ["G", "H", "Y"])
    assert evaluate_component(component, levels_for(G=0, H=1, Y=1))["Y"] == Level(1, STORED)
    assert evaluate_component(component, levels_for(G=X, H=1, Y=0))["Y"] == Level(0, STORED)
    assert evaluate_component(component, levels_for(G=X, H=1, Y=1))["Y"] == Level(X, STORED)
    assert evaluate_component(component, levels_for(G=1, H=X, Y=0))["Y"] == Level(X, DRIVEN)
    assert evaluate_component(component, levels_for(G=X, H=X, Y=1))["Y"] == Level(X, STORED)


def test_charge_sharing():
    print("switch: floating nets joined by an on device")
    component = single_component(
        [nmos("S", "Y", "E", "m"), nmos("N", "m", "G", "VSS")], ["E", "G", "Y"]
    )
    agree = levels_for(E=1, G=0, Y=1, m=1)
    assert evaluate_component(component, agree)["Y"] == Level(1, STORED)
    differ = levels_for(E=1, G=0, Y=1, m=0)
    assert evaluate_component(component, differ) == {"Y": Level(X, STORED), "m": Level(X, STORED)}
    apart = levels_for(E=0, G=0, Y=1, m=0)
    assert evaluate_component(component, apart) == {"Y": Level(1, STORED), "m": Level(0, STORED)}


# Minimisation

def test_minimise():
    print("logic: minimised Liberty expressions")
    mux = {(se, d, si): (si if se else d) for se in (0, 1) for d in (0, 1) for si in (0, 1)}
    assert minimise(["SE", "D", "SI"], mux) == "(!SE&D)|(SE&SI)"
    assert minimise(["IQ", "CLK"], {(0, 0): 1, (0, 1): 1, (1, 0): 0, (1, 1): 0}, rename={"IQ": "IQN"}) == "IQN"
    assert minimise(["A", "B"], {(0, 0): 0, (1, 1): 1}) in ("A", "B")
    assert minimise(["A"], {(0,): 0, (1,): 0}) == "0"
    assert minimise(["A"], {(0,): 1}) == "1"
    assert evaluate("(!SE&D)|(SE&SI)", {"SE": 1, "D": 0, "SI": 1}) == 1
    assert evaluate("IQN", {"IQN": 0}) == 0


def test_polarity_in_both_orders():
    print("logic: stored polarity chosen from D and from !D")
    assert name_variable(["D"], {(0,): 0, (1,): 1}) == ("D", False)
    assert name_variable(["D"], {(0,): 1, (1,): 0}) == ("D", True)
