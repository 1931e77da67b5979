"""Liberty records from measured tables"""

import datetime
import os
from pathlib import Path

from anark import __version__

DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
FF_KEYS = ("variables", "clocked_on", "next_state", "clear", "preset", "clear_preset_var1", "clear_preset_var2")
LATCH_KEYS = ("variables", "enable", "data_in", "clear", "preset", "clear_preset_var1", "clear_preset_var2")
GATE_FLAGS = ("clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_test_pin", "clock_gate_out_pin")


def library_name(kit):
    return f"asap7sc7p5t_anark_SEQ_{kit.flavour}VT_{kit.corner.liberty_tag}"


def run_comment(profile):
    stamp = os.environ.get("ANARK_RUN") or datetime.date.today().isoformat()
    return f"make {'sample' if profile == 'sample' else 'lib'}, run {stamp}, every table from ngspice runs on the kit's netlist"


def cell_record(kit, discovery, tables, constraints=(), library=None):
    from anark.liberty import cell_pg_pins, read_liberty
    from anark.liberty.lef import cell_area

    name = discovery["cell"]
    library = library or read_liberty(kit.seq_liberty)
    pins = []
    for pin in discovery["inputs"]:
        capacitance = tables["capacitance"][pin]
        checks = [
            {"related_pin": entry["related_pin"], "timing_type": entry["timing_type"], "tables": entry["tables"]}
            for entry in constraints if entry["pin"] == pin
        ]
        pins.append({
            "name": pin,
            "direction": "input",
            "clock": discovery["pins"][pin]["role"] == "clock",
            "capacitance": capacitance["capacitance"],
            "rise_capacitance": capacitance["rise_capacitance"],
            "fall_capacitance": capacitance["fall_capacitance"],
            "related_power_pin": "VDD",
            "related_ground_pin": "VSS",
            "timing": checks,
        })
    for output in discovery["outputs"]:
        timings = []
        loads = []
        for arc in tables["arcs"]:
            if arc["pin"] != output:
                continue
            loads.append(arc["max_capacitance"])
            timings.append({
                "related_pin": arc["related_pin"],
                "timing_type": arc["timing_type"],
                "timing_sense": arc["timing_sense"],
                "tables": {
                    table: {"index_1": arc["index_1"], "index_2": arc["index_2"], "values": arc["tables"][table]}
                    for table in DELAY_TABLES
                },
            })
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
    storage = discovery["storage"]
    group = storage["group"]
    if group == "ff":
        record["ff"] = {key: storage[key] for key in FF_KEYS if storage.get(key)}
    elif group in ("latch", "clock_gate"):
        record["latch"] = {key: storage[key] for key in LATCH_KEYS if storage.get(key)}
    else:
        raise ValueError(f"{name}: no Liberty group for storage {group!r}")
    if group == "clock_gate":
        record["clock_gating_integrated_cell"] = storage["clock_gating_integrated_cell"]
    for pin in pins:
        for flag in GATE_FLAGS:
            if discovery["pins"][pin["name"]].get(flag):
                pin[flag] = True
    return record


def write_cell(kit, record, out, profile, library=None):
    from anark.liberty import header, read_liberty, write_cell_library

    Path(out).parent.mkdir(parents=True, exist_ok=True)
    head = header(library or read_liberty(kit.seq_liberty))
    write_cell_library(out, head, record, library_name(kit), run_comment(profile))


def merge(kit, folder, profile, cells):
    from anark.liberty import merge_libraries

    folder = Path(folder)
    paths = [folder / "cells" / f"{cell}.lib" for cell in cells]
    present = [path for path in paths if path.is_file()]
    for path in paths:
        if not path.is_file():
            print(f"left out: {path.stem} has no Liberty in {folder / 'cells'}")
    if not present:
        raise FileNotFoundError(f"no cell Liberty under {folder / 'cells'}")
    out = folder / f"{library_name(kit)}.lib"
    merge_libraries(present, out, library_name(kit), run_comment(profile))
    return out
