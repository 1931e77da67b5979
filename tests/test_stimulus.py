"""Input waveforms"""

import pytest

from anark.testbench import PS, Stimulus


def test_ramps_and_edges():
    print("stimulus: ramp times follow the slew")
    stimulus = Stimulus(["CLK", "D"], 0.7)
    stimulus.add({"CLK": 0, "D": 1}, 100 * PS)
    stimulus.add({"CLK": 1, "D": 1}, 300 * PS, slew=40 * PS, mark="m")
    stimulus.add({"CLK": 0, "D": 0}, 200 * PS)
    points, edges, stop = stimulus.build(start=20 * PS)
    assert points["CLK"][:3] == [(0.0, 0), (20 * PS, 0), (pytest.approx(70 * PS), 1)]
    marked = [edge for edge in edges if edge.mark == "m"]
    assert len(marked) == 1 and marked[0].pin == "CLK" and marked[0].direction == "rise"
    assert marked[0].midpoint == pytest.approx(45 * PS)
    assert stop == pytest.approx(520 * PS)
    for pin, pairs in points.items():
        times = [time for time, _ in pairs]
        assert all(later > earlier for earlier, later in zip(times, times[1:])), pin


def test_first_vector_must_set_every_pin():
    print("stimulus: a first vector without every pin fails")
    stimulus = Stimulus(["CLK", "D"], 0.7)
    stimulus.add({"CLK": 0}, 100 * PS)
    with pytest.raises(ValueError):
        stimulus.build()


def test_sources_text():
    print("stimulus: PWL source lines")
    stimulus = Stimulus(["A"], 0.7)
    stimulus.add({"A": 0}, 100 * PS)
    stimulus.add({"A": 1}, 100 * PS, slew=8 * PS)
    text, edges, stop = stimulus.sources()
    assert text == "VA a 0 PWL(0 0 2e-11 0 3e-11 0.7)"
