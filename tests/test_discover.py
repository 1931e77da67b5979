"""Discovery of storage, functions, stages and events"""

import json
import random
from dataclasses import replace
from pathlib import Path

import pytest

from anark.discover import DiscoveryError, SettleError, discover
from anark.discover.ccc import ccc_graph, components_of, evaluation_order, storage_loops
from anark.discover.explore import StateGraph, evaluate, minimise, name_variable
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


def replay(cell, result):
    """Drive every event's reach from power-up and return the stored values and responses."""
    model = SwitchModel(ccc_graph(cell))
    net = result["storage"]["state_net"]
    flipped = result["storage"]["state_net_inverted"]
    seen = []
    for event in result["events"]:
        levels = model.power_up()
        for vector in event["reach"]:
            levels = model.settle(levels, vector)
        stored = levels[net].value
        stored = 1 - stored if flipped else stored
        toggled = dict(event["before"], **{event["pin"]: 1 - event["before"][event["pin"]]})
        after = model.settle(levels, toggled)
        before_out, after_out = levels["QN"].value, after["QN"].value
        response = "still" if before_out == after_out else ("rise" if after_out == 1 else "fall")
        seen.append((event["reach"][-1] == event["before"], stored == event["state"]["IQ"], response == event["outputs"]["QN"]))
    return seen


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


# Cells that must be refused

def test_broken_loop_refused():
    print("discovery: cross-coupled pair that no input can set")
    with pytest.raises(DiscoveryError, match="l1, l2 stay X"):
        discover(case("broken_loop.cdl", "BROKEN_LOOP"))


def test_no_storage_refused():
    print("discovery: plain inverter")
    with pytest.raises(DiscoveryError, match="has no storage"):
        discover(case("inverter.cdl", "INV_CASE"))


def test_storage_without_clock_refused():
    print("discovery: set-reset latch without a clock")
    with pytest.raises(DiscoveryError, match="no input opens or closes"):
        discover(case("sr_latch.cdl", "SR_CASE"))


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
    with pytest.raises(DiscoveryError, match="expected 0 or 1"):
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
