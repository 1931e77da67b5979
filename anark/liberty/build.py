"""Liberty records from discovery and measured tables"""

import datetime
import os

from anark.arcs import arc_key, derive
from anark.arcs.checks import checks, describe_check
from anark.formats import LibertyError, cell_pg_pins, header, merge_libraries, read_liberty, write_cell_library
from anark.formats.lef import cell_area

DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
FF_KEYS = ("variables", "clocked_on", "next_state", "clear", "preset", "clear_preset_var1", "clear_preset_var2")
LATCH_KEYS = ("variables", "enable", "data_in", "clear", "preset", "clear_preset_var1", "clear_preset_var2")
GATE_FLAGS = ("clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_test_pin", "clock_gate_out_pin")


def library_name(kit):
    return f"asap7sc7p5t_anark_SEQ_{kit.threshold}_{kit.corner.liberty_tag}"


def run_comment(profile):
    stamp = os.environ.get("ANARK_RUN") or datetime.date.today().isoformat()
    return f"make {'sample' if profile == 'sample' else 'lib'}, run {stamp}, every table from ngspice runs on the kit's netlist"


def conditioned(timing, group):
    """A timing group with the `when` and `sdf_cond` of a measured group, where it has them."""
    if group.get("when"):
        timing.update(when=group["when"], sdf_cond=group["sdf_cond"])
    return timing


def delay_timings(discovery, tables, missing, unused):
    """Timing groups of every discovered arc, each output edge's tables looked up by pins and edge.

    A clear or preset arc split by `when` gives one group a state set, after the group of all its
    states, which holds the slowest state of all under the `when` of every state."""
    measured = {arc_key(arc): arc for arc in tables["arcs"]}
    asked = set()
    timings = {}
    for arc in derive(discovery)["arcs"]:
        key = arc_key(arc)
        asked.add(key)
        source = measured.get(key)
        groups = source.get("groups") if source else None
        groups = groups or [{"tables": source["tables"] if source else {}}]
        for group in groups:
            found = {}
            for edge in sorted(arc["events"]):
                delay, transition = f"cell_{edge}", f"{edge}_transition"
                if delay not in group["tables"] or transition not in group["tables"]:
                    missing.append(f"{arc['related_pin']} to {arc['pin']} with {arc['pin']} {edge} ({arc['timing_type']})")
                    continue
                for name in (delay, transition):
                    found[name] = {"index_1": source["index_1"], "index_2": source["index_2"],
                                   "values": group["tables"][name]}
            if found:
                timing = {"related_pin": arc["related_pin"], "timing_type": arc["timing_type"],
                          "timing_sense": arc["timing_sense"], "tables": found,
                          "max_capacitance": source["max_capacitance"]}
                timings.setdefault(arc["pin"], []).append(conditioned(timing, group))
    unused += [f"{related} to {pin} ({timing_type}) delay tables" for related, pin, timing_type in measured
               if (related, pin, timing_type) not in asked]
    return timings


def check_timings(discovery, entries, missing, unused):
    """Timing groups of every discovered check, each table looked up by pins, timing_type and edge.

    A check measured in several side states gives one group for each set of states that agree,
    each under its own `when`."""
    measured = {}
    for entry in entries:
        measured.setdefault((entry["pin"], entry["related_pin"], entry["timing_type"]), []).append(entry)
    asked = set()
    timings = {}
    for check in checks(discovery):
        key = (check["pin"], check["related_pin"], check["timing_type"])
        asked.add(key)
        for source in measured.get(key, [{"tables": {}}]):
            found = {name: source["tables"][name] for name in check["tables"] if name in source["tables"]}
            absent = [name for name in check["tables"] if name not in found]
            if absent:
                missing.append(describe_check(check, absent))
            if found:
                timing = {"related_pin": check["related_pin"], "timing_type": check["timing_type"], "tables": found}
                timings.setdefault(check["pin"], []).append(conditioned(timing, source))
    unused += [f"{timing_type} of {pin} against {related}" for pin, related, timing_type in measured
               if (pin, related, timing_type) not in asked]
    return timings


def input_slews(pin, tables, entries):
    """Input slews in ps at which a pin was characterised, over every measured table, written or not."""
    slews = []
    for arc in tables["arcs"]:
        if arc["related_pin"] == pin:
            slews += arc["index_1"]
    for entry in entries:
        for table in entry["tables"].values():
            if entry["pin"] == pin:
                slews += table["index_1"]
            elif entry["related_pin"] == pin:
                slews += table.get("index_2", [])
    return slews


def cell_record(kit, discovery, tables, constraints=(), library=None, capacitance_slew=None):
    """The cell's Liberty record, its missing arcs and checks, and the tables that no arc asked for."""
    name = discovery["cell"]
    library = library or read_liberty(kit.seq_liberty)
    missing, unused = [], []
    delays = delay_timings(discovery, tables, missing, unused)
    constraint_timings = check_timings(discovery, constraints, missing, unused)

    pins = []
    for pin in discovery["inputs"]:
        capacitance = tables["capacitance"][pin]
        slews = input_slews(pin, tables, constraints) or ([capacitance_slew] if capacitance_slew else [])
        pins.append({
            "name": pin,
            "direction": "input",
            "clock": discovery["pins"][pin]["role"] == "clock",
            "capacitance": capacitance["capacitance"],
            "rise_capacitance": capacitance["rise_capacitance"],
            "fall_capacitance": capacitance["fall_capacitance"],
            "max_transition": max(slews) if slews else None,
            "related_power_pin": "VDD",
            "related_ground_pin": "VSS",
            "timing": constraint_timings.get(pin, []),
        })
    for output in discovery["outputs"]:
        timings = delays.get(output, [])
        loads = [timing.pop("max_capacitance") for timing in timings]
        pins.append({
            "name": output,
            "direction": "output",
            "function": discovery["functions"][output],
            "max_capacitance": min(loads) if loads else None,
            "related_power_pin": "VDD",
            "related_ground_pin": "VSS",
            "timing": timings,
        })
    record = {
        "name": name,
        "area": cell_area(name),
        "pg_pins": cell_pg_pins(library, name),
        "pins": pins,
    }

    # Keep a cell with any unmeasured arc or check away from synthesis, and say why
    if missing:
        record["dont_use"] = True
        record["comments"] = [f"dont_use: not measured yet: {item}" for item in missing]

    storage = discovery["storage"]
    group = storage["group"]
    if group == "ff":
        record["ff"] = {key: storage[key] for key in FF_KEYS if storage.get(key)}
    elif group in ("latch", "clock_gate"):
        record["latch"] = {key: storage[key] for key in LATCH_KEYS if storage.get(key)}
    else:
        raise LibertyError(f"{name}: no Liberty group for storage {group!r}")
    if group == "clock_gate":
        record["clock_gating_integrated_cell"] = storage["clock_gating_integrated_cell"]
    for pin in pins:
        for flag in GATE_FLAGS:
            if discovery["pins"][pin["name"]].get(flag):
                pin[flag] = True
    return record, missing, unused


def largest_slew(record):
    slews = [pin["max_transition"] for pin in record["pins"] if pin.get("max_transition")]
    return max(slews) if slews else None


def write_cell(kit, record, out, profile, library=None):
    head = header(library or read_liberty(kit.seq_liberty))
    write_cell_library(out, head, record, library_name(kit), run_comment(profile), max_transition=largest_slew(record))


def merge(kit, folder, profile, cells):
    paths = [folder / "cells" / f"{cell}.lib" for cell in cells]
    present = [path for path in paths if path.is_file()]
    for path in paths:
        if not path.is_file():
            print(f"left out: {path.stem} has no Liberty in {folder / 'cells'}")
    if not present:
        raise LibertyError(f"no cell Liberty under {folder / 'cells'}: run anark liberty for the cells first")
    out = folder / f"{library_name(kit)}.lib"
    merge_libraries(present, out, library_name(kit), run_comment(profile))
    return out
