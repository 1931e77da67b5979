"""Delay and slew read from one deck's measures"""

from pathlib import Path

import pytest

from anark.arcs import ArcError, derive
from anark.discover import discover
from anark.kit import kit
from anark.netlist import read_cell
from anark.testbench import FF, PS, Bench, Thresholds
from anark.timing.delay import arc_deck, read_point

CASES = Path(__file__).parent / "cases"
DELAY_PS = {"rise": 31.0, "fall": 27.0}
TRANSITION_PS = {"rise": 18.0, "fall": 14.0}


@pytest.fixture(scope="module")
def flop():
    cell = read_cell(CASES / "dff_rise.cdl", "DFFR_CASE")
    discovery = discover(cell)
    bench = Bench(cell, CASES / "dff_rise.cdl", kit().corner, Thresholds(), discovery["inputs"])
    arc = next(arc for arc in derive(discovery)["arcs"] if arc["related_pin"] == "CLK")
    _, edges, marks = arc_deck(bench, arc, 20 * PS, 1.44 * FF)
    return bench, edges, marks


def measures(bench, edges, marks, pre=None):
    """Measures of a clean output edge after each clock edge, each starting from the given level."""
    vdd = bench.corner.vdd
    found = {}
    for edge in edges:
        output_edge = marks[edge.mark]
        middle = edge.start + edge.ramp / 2 + DELAY_PS[output_edge] * PS
        low, high = middle - TRANSITION_PS[output_edge] * PS / 2, middle + TRANSITION_PS[output_edge] * PS / 2
        rail = 0.0 if output_edge == "rise" else vdd
        found[f"{edge.mark}_pre"] = rail if pre is None else pre[output_edge]
        found[f"{edge.mark}_t50"] = middle
        found[f"{edge.mark}_tlo"] = low if output_edge == "rise" else high
        found[f"{edge.mark}_thi"] = high if output_edge == "rise" else low
    return found


def test_delay_and_transition(flop):
    bench, edges, marks = flop
    print(f"delay: CLK to QN from marks {sorted(marks.values())}")
    assert sorted(marks.values()) == ["fall", "rise"]
    found = read_point(bench, "QN", edges, marks, measures(bench, edges, marks))
    print(f"delay: read {found}")
    assert found == {
        "cell_rise": pytest.approx(31.0), "rise_transition": pytest.approx(18.0),
        "cell_fall": pytest.approx(27.0), "fall_transition": pytest.approx(14.0),
    }


@pytest.mark.parametrize("output_edge,rail", [("rise", "low"), ("fall", "high")])
def test_output_off_its_rail_fails(flop, output_edge, rail):
    bench, edges, marks = flop
    vdd = bench.corner.vdd
    start = {"rise": 0.0, "fall": vdd}

    # Accept a level just inside a tenth of the supply from the rail
    inside = 0.099 * vdd if output_edge == "rise" else 0.901 * vdd
    print(f"delay: QN at {inside:.4f} V before its {output_edge} is still at the {rail} rail")
    read_point(bench, "QN", edges, marks, measures(bench, edges, marks, {**start, output_edge: inside}))

    # Refuse one just outside, and the opposite rail
    outside = 0.101 * vdd if output_edge == "rise" else 0.899 * vdd
    for level in (outside, vdd - start[output_edge]):
        print(f"delay: QN at {level:.4f} V before its {output_edge} fails")
        wrong = measures(bench, edges, marks, {**start, output_edge: level})
        with pytest.raises(ArcError, match=f"DFFR_CASE: QN was {level:.3f} V before the CLK rise edge, "
                                           f"not at the {rail} rail"):
            read_point(bench, "QN", edges, marks, wrong)
