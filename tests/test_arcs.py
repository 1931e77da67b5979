"""Arcs from events, and the judgement of confirmation runs"""

import copy

import pytest

from anark.arcs import ArcError, derive
from anark.arcs.confirm import judge_move, judge_still


def event(pin, edge, before, state, response):
    return {"pin": pin, "edge": edge, "before": before, "state": {"IQ": state}, "reach": [before], "outputs": {"QN": response}}


def flop_discovery(active="rise"):
    other = "fall" if active == "rise" else "rise"
    events = []
    for state in (0, 1):
        for d in (0, 1):
            clock_before = 0 if active == "rise" else 1
            response = "still" if d == state else ("fall" if d else "rise")
            events.append(event("CLK", active, {"CLK": clock_before, "D": d}, state, response))
            events.append(event("CLK", other, {"CLK": 1 - clock_before, "D": d}, state, "still"))
            for clock in (0, 1):
                events.append(event("D", "rise" if d == 0 else "fall", {"CLK": clock, "D": d}, state, "still"))
    return {
        "cell": "CASE", "inputs": ["CLK", "D"], "outputs": ["QN"],
        "pins": {"CLK": {"direction": "input", "role": "clock"}, "D": {"direction": "input", "role": "data"},
                 "QN": {"direction": "output", "role": "output"}},
        "storage": {"group": "ff"},
        "events": events,
    }


@pytest.mark.parametrize("active,kind", [("rise", "rising_edge"), ("fall", "falling_edge")])
def test_flop_arcs(active, kind):
    print(f"arcs: flip-flop clocked on the {active}")
    derived = derive(flop_discovery(active))
    assert [(arc["related_pin"], arc["pin"]) for arc in derived["arcs"]] == [("CLK", "QN")]
    arc = derived["arcs"][0]
    assert arc["timing_type"] == kind and arc["timing_sense"] == "non_unate"
    assert sorted(arc["events"]) == ["fall", "rise"]
    rejected = sorted((pair["related_pin"], pair["edge"]) for pair in derived["rejected"])
    assert rejected == sorted([("CLK", "fall" if active == "rise" else "rise"), ("D", "fall"), ("D", "rise")])
    for pair in derived["rejected"]:
        if pair["related_pin"] == "D":
            assert len(pair["events"]) == 4, "every state and clock level must be tried"


def test_clock_moving_on_both_edges_fails():
    print("arcs: a flip-flop clock that moves the output on both edges fails")
    discovery = flop_discovery("rise")
    for item in discovery["events"]:
        if item["pin"] == "CLK" and item["edge"] == "fall" and item["before"]["D"] != item["state"]["IQ"]:
            item["outputs"]["QN"] = "rise" if item["state"]["IQ"] else "fall"
    with pytest.raises(ArcError):
        derive(discovery)


def measures(pre, low, high, end):
    return {"m_pre": pre, "m_min": low, "m_max": high, "m_end": end}


def test_judge_move_limits():
    print("arcs: a move must start and end within 10% of its rails and cross 50%")
    vdd = 0.7
    assert judge_move(vdd, measures(0.069, 0.0, 0.7, 0.631), "m", "rise")[0]
    assert not judge_move(vdd, measures(0.071, 0.0, 0.7, 0.7), "m", "rise")[0]
    assert not judge_move(vdd, measures(0.0, 0.0, 0.7, 0.629), "m", "rise")[0]
    assert judge_move(vdd, measures(0.7, 0.0, 0.7, 0.0), "m", "fall")[0]
    assert not judge_move(vdd, measures(0.7, 0.36, 0.7, 0.36), "m", "fall")[0]


def test_judge_still_limits():
    print("arcs: a still output stays within 10% of its rail")
    vdd = 0.7
    assert judge_still(vdd, measures(0.7, 0.631, 0.7, 0.7), "m")[0]
    assert not judge_still(vdd, measures(0.7, 0.629, 0.7, 0.7), "m")[0]
    assert judge_still(vdd, measures(0.0, 0.0, 0.069, 0.0), "m")[0]
    assert not judge_still(vdd, measures(0.0, 0.0, 0.071, 0.0), "m")[0]
    assert not judge_still(vdd, measures(0.35, 0.3, 0.4, 0.35), "m")[0]


def test_missing_measure_fails():
    print("arcs: a missing measure is an error, never a pass")
    with pytest.raises(KeyError):
        judge_still(0.7, {"m_pre": 0.7}, "m")


def test_contradiction_is_reported_not_raised(capsys):
    print("arcs: a contradicted claim is printed and fails the command")
    from anark.arcs.stage import report_fails

    report = [
        {"claim": "CLK rise moves QN (fall)", "agrees": True, "seen": "from 0.7 V to 0 V"},
        {"claim": "D rise never moves QN (4 states)", "agrees": False, "seen": "D rise with CLK=1: moved"},
    ]
    assert report_fails(report)
    printed = capsys.readouterr().out
    assert "CONTRADICTED: D rise never moves QN" in printed and "1 of 2 claims" in printed
    assert not report_fails(report[:1])


def test_side_sets_cover_every_side_state():
    print("arcs: each deck pairs one event of each output edge until every side state is covered")
    from anark.arcs import side_sets

    arc = {"events": {"fall": "f0", "rise": "r0"}, "side_events": {"fall": ["f0", "f1", "f2"], "rise": ["r0"]}}
    assert side_sets(arc) == [{"fall": "f0", "rise": "r0"}, {"fall": "f1", "rise": "r0"}, {"fall": "f2", "rise": "r0"}]
    assert side_sets({"events": {"fall": "f0", "rise": "r0"}}) == [{"fall": "f0", "rise": "r0"}]


def test_scan_flop_clock_arc_lists_each_side_state_once():
    print("arcs: a clock arc that responds with the select at either level keeps each side state once")
    events = []
    for select in (0, 1):
        for stored, data in ((0, 1), (1, 0)):
            before = {"CLK": 0, "D": data, "SE": select, "SI": data}
            for copy in range(2):
                events.append(event("CLK", "rise", before, stored, "fall" if data else "rise"))
    discovery = flop_discovery("rise")
    discovery["events"] = events
    arc = derive(discovery)["arcs"][0]
    assert len(arc["side_events"]["fall"]) == 2 and len(arc["side_events"]["rise"]) == 2


def test_record_that_differs_in_its_events_is_named():
    print("arcs: an arcs.json record that differs from discovery in its path or side state is named")
    from anark.arcs import arc_differences

    derived = derive(flop_discovery())["arcs"]
    edited = copy.deepcopy(derived)
    edited[0]["events"]["rise"]["reach"].append({"CLK": 1, "D": 1})
    assert arc_differences(derived, edited) == ["the record of CLK to QN (rising_edge) differs from discovery in events, side_events"]
    assert arc_differences(derived, []) == ["discovery derives CLK to QN (rising_edge), which the record lacks"]
    stray = dict(derived[0], related_pin="D")
    assert arc_differences(derived, derived + [stray]) == ["the record holds D to QN (rising_edge), which discovery does not derive"]
    assert arc_differences(derived, ["garbled"])[0].startswith("an arc record is not whole")
    assert arc_differences(derived, copy.deepcopy(derived)) == []


@pytest.mark.parametrize("agrees,fails", [(True, False), (False, True), (None, True)])
def test_timing_refuses_contradicted_claims(agrees, fails):
    print(f"arcs: the timing stage {'refuses' if fails else 'takes'} arcs whose claim agrees={agrees}")
    from anark.timing.stage import checked_arcs

    discovery = flop_discovery()
    recorded = {"arcs": derive(discovery)["arcs"], "confirmation": [{"claim": "CLK rise moves QN", "agrees": agrees}]}
    if fails:
        with pytest.raises(ArcError, match="contradicted 1 claims of arcs.json"):
            checked_arcs(discovery, recorded)
    else:
        assert checked_arcs(discovery, recorded) == recorded["arcs"]
    with pytest.raises(ArcError, match="no confirmation runs"):
        checked_arcs(discovery, {"arcs": recorded["arcs"]})


WORKING_SET = ["DFFHQNx2_ASAP7_75t_R", "DFFLQNx1_ASAP7_75t_R", "DHLx1_ASAP7_75t_R", "ICGx2_ASAP7_75t_R",
               "SDFHx1_ASAP7_75t_R", "DFFASRHQNx1_ASAP7_75t_R"]


@pytest.fixture(scope="module")
def kit_library():
    from anark.formats import read_liberty
    from anark.kit import kit

    return read_liberty(kit().check().seq_liberty)


def kit_checks(library, cell):
    found = set()
    for pin in library.subgroup("cell", cell).subgroups("pin"):
        for timing in pin.subgroups("timing"):
            kind = timing.attribute("timing_type", "combinational")
            tables = tuple(sorted(group.kind for group in timing.groups if group.kind.endswith("_constraint")))
            if tables:
                found.add((pin.name, str(timing.attribute("related_pin")), kind, tables))
    merged = {}
    for pin, related, kind, tables in found:
        merged.setdefault((pin, related, kind), set()).update(tables)
    return {key + (tuple(sorted(tables)),) for key, tables in merged.items()}


@pytest.mark.parametrize("cell", WORKING_SET)
def test_checks_match_the_kits_kinds(tmp_path, kit_library, cell):
    print(f"arcs: the checks derived for {cell} are the kit's, by pin, related pin, type and tables")
    from anark.arcs.checks import checks
    from anark.discover import discover
    from anark.kit import kit
    from anark.netlist import read_cell, write_simulated

    netlist = write_simulated(kit().netlist, cell, tmp_path / f"{cell}.sp")
    derived = {(item["pin"], item["related_pin"], item["timing_type"], tuple(sorted(item["tables"])))
               for item in checks(discover(read_cell(netlist, cell)))}
    assert derived == kit_checks(kit_library, cell)
