"""Function and storage discovery"""

from anark.discover.ccc import DiscoveryError, ccc_graph, storage_loops
from anark.discover.explore import StateGraph, Storage
from anark.discover.switch import SettleError, SwitchModel

__all__ = ["DiscoveryError", "SettleError", "discover"]


def discover(cell):
    graph = ccc_graph(cell)
    if not storage_loops(graph):
        raise DiscoveryError(
            f"{cell.name} has no storage: its channel-connected components form no loop"
        )
    states = StateGraph(SwitchModel(graph))
    if not states.loops:
        named = "; ".join(", ".join(loop["nets"]) for loop in states.set_aside)
        raise DiscoveryError(f"{cell.name} has no storage: its only loops ({named}) are set aside")
    storage = Storage(states)
    functions = storage.functions()

    # Name pins by role
    roles = {pin: "data" for pin in storage.data}
    roles[storage.clock] = "clock"
    asynchronous = storage.asynchronous_roles()
    for pin, (role, _) in asynchronous.items():
        roles[pin] = role
    scan = storage.scan_mux()
    if scan:
        select, scan_in, _ = scan
        roles[select] = "scan_enable"
        roles[scan_in] = "scan_in"
    pins = {pin: {"direction": "input", "role": roles[pin]} for pin in states.inputs}
    pins.update({pin: {"direction": "output", "role": "output"} for pin in states.outputs})

    # Mark the clock gate's pins with their Liberty flags
    gate = storage.clock_gate(functions)
    if gate:
        flags = [(storage.clock, "clock", "clock_gate_clock_pin"),
                 (gate["enable"], "clock_gate_enable", "clock_gate_enable_pin"),
                 (gate["test"], "clock_gate_test", "clock_gate_test_pin"),
                 (gate["out"], "clock_gate_out", "clock_gate_out_pin")]
        for pin, role, flag in flags:
            if pin is not None:
                pins[pin]["role"] = role
                pins[pin][flag] = True

    # Describe the storage group in Liberty terms
    clock = storage.clock
    record = {"group": "clock_gate" if gate else storage.group, "variables": ["IQ", "IQN"]}
    if storage.group == "ff":
        record["clocked_on"] = clock if storage.edge == "rise" else "!" + clock
        record["next_state"] = storage.next_state
        record["edge"] = storage.edge
    else:
        record["enable"] = clock if storage.level == "high" else "!" + clock
        record["data_in"] = storage.next_state
        record["level"] = storage.level
    if gate:
        record["clock_gating_integrated_cell"] = gate["kind"]
        record["function"] = gate["function"]
    for pin, (role, level) in asynchronous.items():
        record[role] = pin if level == 1 else "!" + pin
    both = storage.clear_preset(functions, asynchronous)
    if both:
        record["clear_preset_var1"], record["clear_preset_var2"] = both
    record["loops"] = states.loops
    record["state_net"] = storage.state_net
    record["state_net_inverted"] = storage.inverted

    return {
        "cell": cell.name,
        "inputs": list(states.inputs),
        "outputs": list(states.outputs),
        "pins": pins,
        "storage": record,
        "functions": functions,
        "stages": storage.stages(),
        "events": storage.events(),
        "set_aside": states.set_aside,
    }
