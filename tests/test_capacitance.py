"""Pin capacitance against a hand calculation"""

import pytest

from anark.arcs import ArcError
from anark.kit import kit as open_kit
from anark.netlist import Cell
from anark.spice import Pool
from anark.testbench import FF, Bench, Thresholds
from anark.timing.capacitance import capacitance_deck, read_capacitance

from pathlib import Path

CASES = Path(__file__).parent / "cases"


def discovery():
    events = [
        {"pin": "A", "edge": "rise", "before": {"A": 0}, "state": {}, "reach": [{"A": 0}], "outputs": {"Y": "still"}},
        {"pin": "A", "edge": "fall", "before": {"A": 1}, "state": {}, "reach": [{"A": 1}], "outputs": {"Y": "still"}},
    ]
    return {"cell": "CAPACITOR_CASE", "inputs": ["A"], "outputs": ["Y"], "events": events}


def test_capacitor_against_hand_calculation(tmp_path):
    print("capacitance: a 1 fF capacitor measured by charge over swing")
    kit = open_kit().check()
    cell = Cell("CAPACITOR_CASE", ["VSS", "VDD", "A", "Y"])
    bench = Bench(cell, CASES / "capacitor_cell.sp", kit.corner, Thresholds(), ["A"])
    deck, marks = capacitance_deck(bench, discovery(), "A", 1.44 * FF)
    pool = Pool(kit.models, kit.osdi, tmp_path / "run", workers=1)
    try:
        result = pool.run([deck])[0]
    finally:
        pool.close()
    found = read_capacitance(bench, marks, result.measures)
    print(f"capacitance: measured {found}")

    # hand calculation: C = Q / V = (1 fF * 0.7 V) / 0.7 V
    for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
        assert found[name] == pytest.approx(1.0, rel=0.02), name


@pytest.mark.parametrize("marks,measured", [
    ({"q0": "rise"}, r"\['rise'\]"),
    ({"q0": "fall", "q1": "fall"}, r"\['fall', 'fall'\]"),
    ({}, r"\[\]"),
])
def test_capacitance_needs_both_edges(marks, measured):
    print(f"capacitance: edges {sorted(marks.values())} alone are refused")
    bench = Bench(Cell("X", ["VSS", "VDD", "A"]), "none.sp", open_kit().corner, Thresholds())
    charges = dict.fromkeys(marks, -0.7e-15)
    with pytest.raises(ArcError, match=f"^X: capacitance needs both edges, measured {measured}$"):
        read_capacitance(bench, marks, charges)


def test_larger_state_is_kept_in_both_orders():
    print("capacitance: the largest state is kept whatever the order")
    bench = Bench(Cell("X", ["VSS", "VDD", "A"]), "none.sp", open_kit().corner, Thresholds())
    marks = {"q0": "rise", "q1": "rise", "q2": "fall"}
    first = read_capacitance(bench, marks, {"q0": -0.7e-15, "q1": -1.4e-15, "q2": 0.35e-15})
    second = read_capacitance(bench, marks, {"q0": -1.4e-15, "q1": -0.7e-15, "q2": 0.35e-15})
    for found in (first, second):
        assert found["rise_capacitance"] == pytest.approx(2.0)
        assert found["fall_capacitance"] == pytest.approx(0.5)
        assert found["capacitance"] == pytest.approx(2.0)
