"""Liberty stage over discovery and measured tables"""

import json

import pytest

from anark.discover import discover
from anark.files import Build
from anark.formats import read_liberty
from anark.kit import kit as open_kit
from anark.liberty.stage import run_liberty, run_merge
from anark.netlist import read_cell, write_simulated
from anark.timing.stage import rounded

FLOP = "DFFHQNx2_ASAP7_75t_R"
LATCH = "DHLx1_ASAP7_75t_R"
SLEWS = [5.0, 40.0, 320.0]
LOADS = [1.0, 4.0, 16.0]


@pytest.fixture(scope="module")
def discoveries(tmp_path_factory):
    folder = tmp_path_factory.mktemp("discoveries")
    kit = open_kit().check()
    found = {}
    for cell in (FLOP, LATCH):
        netlist = write_simulated(kit.netlist, cell, folder / f"{cell}.sp")
        found[cell] = discover(read_cell(netlist, cell))
    return found


def grid(offset, rows=SLEWS, columns=LOADS):
    return [[offset + row / 10 + column for column in columns] for row in rows]


# the timing_type that discovery derives for each related pin of the flip-flop and the latch
TIMING_TYPES = {"CLK": "rising_edge", "D": "combinational"}


def delay_arc(related, pin, slews=SLEWS):
    return {
        "related_pin": related, "pin": pin, "timing_type": TIMING_TYPES[related], "timing_sense": "made up",
        "index_1": list(slews), "index_2": LOADS, "added": [0, 0], "misses": [], "max_capacitance": LOADS[-1],
        "tables": {name: grid(number, slews) for number, name in
                   enumerate(("cell_rise", "cell_fall", "rise_transition", "fall_transition"), 10)},
    }


def check(pin, related, timing_type, slews=SLEWS, names=("rise_constraint", "fall_constraint")):
    tables = {}
    for number, name in enumerate(names):
        if timing_type == "min_pulse_width":
            tables[name] = {"index_1": list(slews), "values": [20.0 + number + slew / 7 for slew in slews]}
        else:
            tables[name] = {"index_1": list(slews), "index_2": list(slews), "values": grid(number, slews, slews)}
    return {"pin": pin, "related_pin": related, "timing_type": timing_type, "tables": tables}


def write_build(root, cell, discovery, arcs, entries, profile="sample"):
    build = Build(root)
    folder = build.cell(cell)
    folder.mkdir(parents=True, exist_ok=True)
    capacitance = {pin: {"capacitance": 0.6, "rise_capacitance": 0.5, "fall_capacitance": 0.6} for pin in discovery["inputs"]}
    files = {
        build.discovery(cell): discovery,
        build.tables(cell): {"cell": cell, "arcs": arcs, "capacitance": capacitance},
        build.constraints(cell, profile): {"cell": cell, "entries": entries},
        build.gate(cell, profile): {"cell": cell, "items": []},
    }
    for path, data in files.items():
        path.write_text(json.dumps(data))
    return build


def flop_checks(slews=SLEWS):
    return [check("D", "CLK", "setup_rising", slews), check("D", "CLK", "hold_rising", slews),
            check("CLK", "CLK", "min_pulse_width", slews)]


def written_cell(build, profile, cell):
    return read_liberty(build.cell_library(profile, cell)).subgroup("cell", cell)


def test_complete_cell_is_written_for_use(tmp_path, discoveries):
    print("liberty stage: a flip-flop with every arc and check measured has no dont_use")
    build = write_build(tmp_path, FLOP, discoveries[FLOP], [delay_arc("CLK", "QN")], flop_checks())
    assert run_liberty(open_kit(), build, FLOP, "sample") == 0
    cell = written_cell(build, "sample", FLOP)
    assert cell.attribute("dont_use", None) is None
    assert cell.comments == []
    timing = cell.subgroup("pin", "QN").subgroup("timing")
    assert timing.attribute("timing_type") == "rising_edge"
    assert timing.attribute("timing_sense") == "non_unate"


def test_missing_check_gives_dont_use_and_names_it(tmp_path, discoveries, capsys):
    print("liberty stage: a discovered check with no table is written as missing, and the stage exits 0")
    entries = [entry for entry in flop_checks() if entry["timing_type"] != "hold_rising"]
    del entries[0]["tables"]["fall_constraint"]
    build = write_build(tmp_path, FLOP, discoveries[FLOP], [delay_arc("CLK", "QN")], entries)
    assert run_liberty(open_kit(), build, FLOP, "sample") == 0
    cell = written_cell(build, "sample", FLOP)
    assert cell.attribute("dont_use") == "true"
    assert cell.comments == [
        "dont_use: not measured yet: setup_rising of D against CLK (fall_constraint)",
        "dont_use: not measured yet: hold_rising of D against CLK (rise_constraint, fall_constraint)",
    ]
    assert "not measured yet: hold_rising of D against CLK" in capsys.readouterr().out


def test_missing_delay_edge_and_unasked_table(tmp_path, discoveries, capsys):
    print("liberty stage: tables keyed by pins and output edge; one no arc asks for is not written")
    arc = delay_arc("CLK", "QN")
    del arc["tables"]["cell_fall"]
    stray = delay_arc("D", "QN")
    build = write_build(tmp_path, FLOP, discoveries[FLOP], [arc, stray], flop_checks())
    assert run_liberty(open_kit(), build, FLOP, "sample") == 0
    cell = written_cell(build, "sample", FLOP)
    assert cell.comments == ["dont_use: not measured yet: CLK to QN with QN fall (rising_edge)"]
    timings = cell.subgroup("pin", "QN").subgroups("timing")
    assert [timing.attribute("related_pin") for timing in timings] == ["CLK"]
    assert sorted(group.kind for group in timings[0].groups) == ["cell_rise", "rise_transition"]
    assert "D to QN (combinational) delay tables not written" in capsys.readouterr().out


def test_latch_without_checks_keeps_its_comment_through_merge(tmp_path, discoveries):
    print("liberty stage: the latch's missing checks are named in the merged library too")
    build = write_build(tmp_path, LATCH, discoveries[LATCH], [delay_arc("CLK", "Q"), delay_arc("D", "Q")], [])
    assert run_liberty(open_kit(), build, LATCH, "sample") == 0
    assert run_merge(open_kit(), build, "sample", [LATCH]) == 0
    merged = read_liberty(next(build.library_folder("sample").glob("*.lib")))
    cell = merged.subgroup("cell", LATCH)
    assert cell.attribute("dont_use") == "true"
    assert cell.comments == [
        "dont_use: not measured yet: setup_falling of D against CLK (rise_constraint, fall_constraint)",
        "dont_use: not measured yet: hold_falling of D against CLK (rise_constraint, fall_constraint)",
        "dont_use: not measured yet: min_pulse_width of CLK (rise_constraint)",
    ]


def test_max_transition_from_characterised_slews(tmp_path, discoveries):
    print("liberty stage: max_transition is the largest slew each pin was characterised at")
    arcs = [delay_arc("CLK", "QN", [5.0, 40.0, 150.0])]
    entries = [check("D", "CLK", "setup_rising", [5.0, 200.0]), check("D", "CLK", "hold_rising", [5.0, 180.0]),
               check("CLK", "CLK", "min_pulse_width", [5.0, 120.0])]
    build = write_build(tmp_path, FLOP, discoveries[FLOP], arcs, entries)
    assert run_liberty(open_kit(), build, FLOP, "sample") == 0
    library = read_liberty(build.cell_library("sample", FLOP))
    cell = library.subgroup("cell", FLOP)
    assert cell.subgroup("pin", "D").attribute("max_transition") == 200.0
    assert cell.subgroup("pin", "CLK").attribute("max_transition") == 200.0
    assert library.attribute("default_max_transition") == 200.0


def test_pin_with_no_table_gets_the_capacitance_slew(tmp_path, discoveries):
    print("liberty stage: a pin measured for capacitance alone gets the capacitance ramp as its limit")
    build = write_build(tmp_path, FLOP, discoveries[FLOP], [delay_arc("CLK", "QN")], [])
    assert run_liberty(open_kit(), build, FLOP, "sample") == 0
    cell = written_cell(build, "sample", FLOP)
    assert cell.subgroup("pin", "D").attribute("max_transition") == 40.0
    assert cell.subgroup("pin", "CLK").attribute("max_transition") == 320.0


@pytest.mark.parametrize("order", [(FLOP, LATCH), (LATCH, FLOP)])
def test_merged_default_is_the_least_cell_limit(tmp_path, discoveries, order):
    print(f"liberty stage: the merged default_max_transition is the least of the cells' limits, order {order}")
    write_build(tmp_path, FLOP, discoveries[FLOP], [delay_arc("CLK", "QN", [5.0, 90.0, 250.0])], flop_checks([5.0, 250.0]))
    build = write_build(tmp_path, LATCH, discoveries[LATCH], [delay_arc("CLK", "Q"), delay_arc("D", "Q")], [])
    for cell in order:
        assert run_liberty(open_kit(), build, cell, "sample") == 0
    assert run_merge(open_kit(), build, "sample", list(order)) == 0
    merged = read_liberty(next(build.library_folder("sample").glob("*.lib")))
    assert merged.attribute("default_max_transition") == 250.0
    assert [cell.name for cell in merged.subgroups("cell")] == list(order)


def test_constraints_rounded_to_hundredths():
    print("constraints: values carry two decimals, in tables of one and two axes")
    entries = [
        {"tables": {"rise_constraint": {"index_1": [5.0], "index_2": [5.0], "values": [[12.345678901, -0.004999]]}}},
        {"tables": {"rise_constraint": {"index_1": [5.0, 20.0], "values": [7.126, 7.1249]}}},
    ]
    rounded(entries)
    assert entries[0]["tables"]["rise_constraint"]["values"] == [[12.35, -0.0]]
    assert entries[1]["tables"]["rise_constraint"]["values"] == [7.13, 7.12]
