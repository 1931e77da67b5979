"""Discovery survey against the kit's SEQ Liberty"""

import copy

import pytest

from anark.arcs.compare import CompareError
from anark.discover import discover
from anark.formats.liberty_reader import parse_liberty, read_liberty
from anark.kit import kit
from anark.netlist import read_cell
from anark.reports.survey import (
    compare_arcs, compare_cell, kit_asynchronous, missing_events, pending_problems, run_survey,
)

NAMES = ("DFFHQNx1_ASAP7_75t_R", "DHLx1_ASAP7_75t_R", "ICGx4DC_ASAP7_75t_R", "SDFHx1_ASAP7_75t_R",
         "DFFASRHQNx1_ASAP7_75t_R")


@pytest.fixture(scope="module")
def library():
    return read_liberty(kit().check().seq_liberty)


@pytest.fixture(scope="module")
def discovered():
    netlist = kit().netlist
    return {name: discover(read_cell(netlist, name)) for name in NAMES}


def cell_group(library, name):
    return next(cell for cell in library.subgroups("cell") if cell.name == name)


def kinds(misses):
    return sorted({kind for kind, _ in misses})


# Kit cells as they stand

@pytest.mark.parametrize("name", NAMES)
def test_kit_cell_has_no_miss(library, discovered, name):
    findings, built, misses = compare_cell(discovered[name], cell_group(library, name))
    print(f"survey: {name}, {len(findings)} findings, {len(built)} under build rows, misses {misses}")
    assert misses == []
    assert built == []


# Planted discovery differences

def test_swapped_clear_and_preset_miss(library, discovered):
    print("survey: DFFASRHQNx1 with clear and preset swapped in its record")
    record = copy.deepcopy(discovered["DFFASRHQNx1_ASAP7_75t_R"])
    storage = record["storage"]
    storage["clear"], storage["preset"] = storage["preset"], storage["clear"]
    for pin in ("RESETN", "SETN"):
        record["pins"][pin]["role"] = "preset" if record["pins"][pin]["role"] == "clear" else "clear"
    _, _, misses = compare_cell(record, cell_group(library, "DFFASRHQNx1_ASAP7_75t_R"))
    print(f"  {len(misses)} misses, first {misses[:1]}")
    assert "behaviour" in kinds(misses)


@pytest.mark.parametrize("name,pin", [("SDFHx1_ASAP7_75t_R", "SE"), ("DFFHQNx1_ASAP7_75t_R", "D"),
                                      ("DHLx1_ASAP7_75t_R", "CLK")])
def test_dropped_events_miss(library, discovered, name, pin):
    print(f"survey: {name} with every {pin} event dropped, then with one event dropped")
    record = copy.deepcopy(discovered[name])
    record["events"] = [event for event in record["events"] if event["pin"] != pin]
    assert missing_events(record)
    _, _, misses = compare_cell(record, cell_group(library, name))
    assert "events" in kinds(misses)

    one = copy.deepcopy(discovered[name])
    dropped = one["events"].pop(len(one["events"]) // 2)
    lines = missing_events(one)
    print(f"  dropped {dropped['pin']} from {dropped['before']}: {lines}")
    assert len(lines) == 1 and dropped["pin"] in lines[0]


def test_events_of_kit_cells_are_whole(discovered):
    print("survey: every kit cell here has an event for each state it allows and each pin")
    for name, record in discovered.items():
        assert missing_events(record) == [], name


@pytest.mark.parametrize("field,value,kind", [
    ("edge", "fall", "storage"),
    ("clock_gating_integrated_cell", "latch_negedge_precontrol", "storage"),
])
def test_changed_storage_misses(library, discovered, field, value, kind):
    name = "DFFHQNx1_ASAP7_75t_R" if field == "edge" else "ICGx4DC_ASAP7_75t_R"
    print(f"survey: {name} with {field} set to {value}")
    record = copy.deepcopy(discovered[name])
    record["storage"][field] = value
    _, _, misses = compare_cell(record, cell_group(library, name))
    assert kind in kinds(misses)


def test_lost_gate_flag_misses(library, discovered):
    print("survey: ICGx4DC with the clock_gate_test_pin flag lost")
    record = copy.deepcopy(discovered["ICGx4DC_ASAP7_75t_R"])
    del record["pins"]["SE"]["clock_gate_test_pin"]
    _, _, misses = compare_cell(record, cell_group(library, "ICGx4DC_ASAP7_75t_R"))
    assert ("pins", "clock_gate_test_pin is on SE in the kit and no pin in Anark") in misses


# Arc sets

def arc(pin, related, timing_type, sense="", when=""):
    return {"pin": pin, "related_pin": related, "timing_type": timing_type, "timing_sense": sense, "when": when}


def test_when_split_is_a_finding():
    print("survey: arcs that differ in when alone, and an edge split of a combinational arc")
    kit_arcs = [arc("QN", "CLK", "min_pulse_width", when="D"), arc("QN", "CLK", "min_pulse_width", when="!D"),
                arc("GCLK", "CLK", "combinational", "positive_unate"),
                arc("GCLK", "CLK", "combinational_fall", "positive_unate", "ENA")]
    ours = [arc("QN", "CLK", "min_pulse_width"), arc("GCLK", "CLK", "combinational", "positive_unate")]
    findings, built, misses = compare_arcs(kit_arcs, ours, {})
    print(f"  findings {findings}")
    assert len(findings) == 2 and built == [] and misses == []


def test_edge_split_without_its_arc_misses():
    print("survey: a combinational_fall group with no combinational arc of Anark's")
    kit_arcs = [arc("GCLK", "CLK", "combinational_fall", "positive_unate", "ENA")]
    _, _, misses = compare_arcs(kit_arcs, [], {})
    assert misses == [("arcs", "CLK to GCLK (combinational_fall, positive_unate) is in the kit and not derived by Anark")]


def test_preset_and_clear_match_by_timing_type():
    print("survey: preset and clear arcs of an asynchronous pin match the kit's by timing_type alone")
    roles = {"RESETN": "clear", "SETN": "preset"}
    kit_arcs = [arc("QN", "RESETN", "preset", "negative_unate"), arc("QN", "SETN", "clear", "positive_unate")]
    ours = [arc("QN", "RESETN", "preset", "negative_unate"), arc("QN", "SETN", "combinational", "positive_unate")]
    _, built, misses = compare_arcs(kit_arcs, ours, roles)
    print(f"  built {built}, misses {misses}")
    assert built == []
    assert misses == [("arcs", "SETN to QN (clear, positive_unate) is in the kit and not derived by Anark"),
                      ("arcs", "SETN to QN (combinational, positive_unate) is derived by Anark and not in the kit")]


def test_arc_on_one_side_misses_in_both_orders():
    print("survey: an arc only in the kit, then only in Anark")
    one = [arc("Q", "D", "combinational", "positive_unate")]
    assert compare_arcs(one, [], {})[2] == [("arcs", "D to Q (combinational, positive_unate) is in the kit and not derived by Anark")]
    assert compare_arcs([], one, {})[2] == [("arcs", "D to Q (combinational, positive_unate) is derived by Anark and not in the kit")]


def test_unreadable_kit_clear_fails():
    print("survey: a kit clear that is no single pin")
    text = 'library (x) { cell (C) { ff (IQ, IQN) { clocked_on : "CLK"; next_state : "D"; clear : "A&B"; } } }'
    group = parse_liberty(text).subgroups("cell")[0]
    with pytest.raises(CompareError, match="not one pin or its complement"):
        kit_asynchronous(group)


# Pending list

def record(cell, misses=(), built=()):
    return {"cell": cell, "misses": list(misses), "built": list(built)}


def test_pending_rows_by_kind():
    print("survey: discovery rows keyed by cell and kind of miss")
    rows = [("discovery:A_ASAP7_75t_R:refused", "refused"), ("build:preset-clear-arcs", "not built")]
    assert pending_problems([record("A_ASAP7_75t_R", [("refused", "x")])], rows) == []

    # A miss of another kind is not covered by the cell's row
    problems = pending_problems([record("A_ASAP7_75t_R", [("refused", "x"), ("storage", "y")])], rows)
    assert problems == ["A_ASAP7_75t_R has storage misses and no discovery:A_ASAP7_75t_R:storage row on the pending list"]

    # A row whose miss is gone is stale
    problems = pending_problems([record("A_ASAP7_75t_R")], rows)
    assert problems == ["discovery:A_ASAP7_75t_R:refused stands on the pending list, but the survey finds no refused miss"]

    # A row of a cell outside the survey is left alone, a row with no kind fails
    assert pending_problems([record("B_ASAP7_75t_R")], rows) == []
    problems = pending_problems([record("B_ASAP7_75t_R")], [("discovery:B_ASAP7_75t_R", "old form")])
    assert len(problems) == 1 and "is not discovery:CELL:KIND" in problems[0]

    # A build row that the survey counts under must stand
    problems = pending_problems([record("A_ASAP7_75t_R", built=[("build:a-kind", "arc")])], [])
    assert problems == ["A_ASAP7_75t_R has arcs counted under build:a-kind, which is not on the pending list"]


def test_survey_needs_no_build_row(tmp_path, capsys):
    print("survey: the R survey against a pending list with no build row, now that preset and clear arcs are derived")
    pending = tmp_path / "pending"
    pending.write_text("build:csm  not built\n")
    out = tmp_path / "survey.md"
    assert run_survey(tmp_path / "build", ["R"], out, "a test run", pending) == 0
    text = out.read_text()
    assert "| R | asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib | 33 | 33 | 0 | 0 |" in text
    assert "survey R: 33 of 33 cells discovered" in capsys.readouterr().out


def test_survey_refuses_unknown_flavour(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("build:csm  not built\n")
    with pytest.raises(Exception, match="flavours must be among R, L, SL"):
        run_survey(tmp_path / "build", ["nokit"], tmp_path / "survey.md", "", pending)
