"""Constraint limits against separate decks either side of them"""

import numpy

from anark.spice import Deck, Pool, Session, options_line
from anark.testbench import FF, PS
from anark.timing.constraint import (
    FULL_BRACKET, LONG_SEPARATION, LOW_WIDTH, RESOLUTION, Constraints, Search, references, run_searches, settle,
)
from conftest import kit_bench, wave_crossing

CELL = "DFFHQNx2_ASAP7_75t_R"
SLEW = 20 * PS
RAMP = SLEW / 0.8
CLOCK = 1000 * PS


def ramp(mid):
    return mid - RAMP / 2, mid + RAMP / 2


def separate_deck(netlist, name, clock, data, stop):
    """A deck written out by hand: CLK and D as PWL lists of (time, volts), QN returned as a waveform."""
    pwl = lambda points: " ".join(f"{time:.6g} {volts:g}" for time, volts in points)
    text = f"""* {name} of {CELL}, written by hand
.include {netlist}
{options_line()}
.temp 25
vvdd vdd 0 0.7
vvss vss 0 0
vclk clk 0 PWL({pwl(clock)})
vd d 0 PWL({pwl(data)})
xdut vss vdd clk d qn {CELL}
cl qn 0 1.44f
.save v(clk) v(d) v(qn)
.tran 1p {stop:.6g}
.end
"""
    return Deck(name=name, text=text, files=(str(netlist),), vectors=("time", "v(qn)"))


def first_crossing(result, level, direction, after):
    time = numpy.asarray(result.vectors["time"])
    value = numpy.asarray(result.vectors["v(qn)"])
    return wave_crossing(time, value, level, direction, after)


def low_after(result, after):
    time = numpy.asarray(result.vectors["time"])
    value = numpy.asarray(result.vectors["v(qn)"])
    return float(value[time >= after].min())


# the state before each trial: D low captured at 300 ps, so QN is high, and CLK low from 600 ps
SET_LOW = [(0, 0), (300 * PS, 0), (300 * PS + RAMP, 0.7), (600 * PS, 0.7), (600 * PS + RAMP, 0)]


def searched(tmp_path, make, bracket, reference=None, second=None):
    """The limit of one point by the product's search; second gives the trial that settles it."""
    kit, netlist, discovery, bench = kit_bench(tmp_path, CELL)
    constraints = Constraints(bench, discovery, 1.44 * FF)
    with Pool(kit.models, kit.osdi, tmp_path / "run", workers=2) as pool:
        trial = make(constraints)
        if reference:
            reference = references(pool, constraints, [lambda: trial(reference)])[0]
        search = Search(("point",), trial, *bracket, bracket, reference=reference)
        run_searches(pool, constraints, [search])
        if second:
            second(pool, constraints, search)
    return kit, netlist, search


def test_hold_limit_against_separate_runs(tmp_path):
    print("hold: DFFHQNx2 D rising after CLK, 20 ps slews, searched, then simulated at the limit and 0.2 ps below")
    kit, netlist, search = searched(tmp_path, lambda c: lambda value: c.hold("D", "rise", SLEW, SLEW, value), FULL_BRACKET)
    limit = search.passing
    print(f"hold: limit {limit / PS:.2f} ps after {search.trials} trials")

    session = Session(kit.models, kit.osdi, tmp_path / "separate")
    found = {}
    for shift in (0, -1):
        start, end = ramp(CLOCK + limit + shift * RESOLUTION)
        clock = SET_LOW + [(ramp(CLOCK)[0], 0), (ramp(CLOCK)[1], 0.7)]
        data = [(0, 0), (start, 0), (end, 0.7)]
        result = session.run(separate_deck(netlist, f"hold_{'at' if shift == 0 else 'below'}", clock, data, 1600 * PS))
        found[shift] = low_after(result, 950 * PS)
    print(f"hold: QN low point {found[0]:.3f} V at the limit, {found[-1]:.3f} V 0.2 ps below")
    assert found[0] > 0.63, "at the hold limit QN must stay within 10% of its rail"
    assert found[-1] < 0.63, "0.2 ps below the hold limit QN must be disturbed"


def test_setup_limit_against_separate_runs(tmp_path):
    print("setup: DFFHQNx2 D rising before CLK, 20 ps slews, searched, then simulated at the limit and 0.2 ps below")
    kit, netlist, search = searched(
        tmp_path, lambda c: lambda value: c.setup("D", "rise", SLEW, SLEW, value), FULL_BRACKET, LONG_SEPARATION)
    limit = search.passing
    print(f"setup: limit {limit / PS:.2f} ps after {search.trials} trials")

    session = Session(kit.models, kit.osdi, tmp_path / "separate")
    arrival = {}
    for label, separation in (("long", LONG_SEPARATION), ("at", limit), ("below", limit - RESOLUTION)):
        start, end = ramp(CLOCK - separation)
        clock = SET_LOW + [(ramp(CLOCK)[0], 0), (ramp(CLOCK)[1], 0.7)]
        data = [(0, 0), (start, 0), (end, 0.7)]
        result = session.run(separate_deck(netlist, f"setup_{label}", clock, data, 1600 * PS))
        crossed = first_crossing(result, 0.35, "fall", CLOCK - RAMP)
        arrival[label] = None if crossed is None else crossed - CLOCK
    print(f"setup: arrivals {[(key, None if value is None else round(value / PS, 2)) for key, value in arrival.items()]}")
    assert arrival["at"] is not None and arrival["at"] <= 1.1 * arrival["long"]
    assert arrival["below"] is None or arrival["below"] > 1.1 * arrival["long"]


def test_pulse_limit_against_separate_runs(tmp_path):
    print("pulse: DFFHQNx2 high CLK pulse at 20 ps slew, searched on D=1 and settled on D=0, then simulated 1 ps either side")
    wide = RAMP + LONG_SEPARATION

    def second(pool, constraints, search):
        make = lambda width: constraints.pulse(1, SLEW, width, "D", 0)
        reference = references(pool, constraints, [lambda: make(wide)])[0]
        settle(pool, constraints, [(search, make, reference, 2 * PS)])

    kit, netlist, search = searched(
        tmp_path, lambda c: lambda width: c.pulse(1, SLEW, width, "D", 1),
        (LOW_WIDTH, 2.5 * SLEW + 200 * PS), wide, second=second)
    limit = search.passing
    print(f"pulse: limit {limit / PS:.2f} ps after {search.trials} trials")

    session = Session(kit.models, kit.osdi, tmp_path / "separate")

    def run(width, new, label):
        # QN starts at the other value: the stored value is the complement of the new data
        stored = 1 - new
        capture = [(0, 0), (300 * PS, 0), (300 * PS + RAMP, 0.7), (600 * PS, 0.7), (600 * PS + RAMP, 0)]
        data = [(0, stored * 0.7), (700 * PS, stored * 0.7), (700 * PS + RAMP, new * 0.7)]
        rise, _ = ramp(CLOCK)
        clock = capture + [(rise, 0), (rise + RAMP, 0.7), (rise + width, 0.7), (rise + width + RAMP, 0)]
        result = session.run(separate_deck(netlist, label, clock, data, 1800 * PS))
        direction = "fall" if new else "rise"
        crossed = first_crossing(result, 0.35, direction, CLOCK - RAMP)
        time = numpy.asarray(result.vectors["time"])
        final = float(numpy.asarray(result.vectors["v(qn)"])[-1])
        settled = abs(final - (0.0 if new else 0.7)) <= 0.07
        return (crossed - CLOCK) if crossed is not None and settled else None

    reference = {new: run(wide, new, f"pulse_wide_{new}") for new in (1, 0)}
    works = lambda width, label: all(
        (arrival := run(width, new, f"pulse_{label}_{new}")) is not None and arrival <= 1.1 * reference[new]
        for new in (1, 0)
    )
    above, below = works(limit + 1 * PS, "above"), works(limit - 1 * PS, "below")
    print(f"pulse: references {[round(value / PS, 2) for value in reference.values()]} ps, works above {above}, below {below}")
    assert above and not below


def test_shared_reference_against_its_own_decks(tmp_path):
    print("reference: DFFHQNx2 loading D=1 at 20 ps clock slew, against 320 ps data slew and wide pulses of both levels")
    from anark.timing.constraint import REFERENCE_SLEW, capture_references

    kit, netlist, discovery, bench = kit_bench(tmp_path, CELL)
    constraints = Constraints(bench, discovery, 1.44 * FF)
    with Pool(kit.models, kit.osdi, tmp_path / "run", workers=2) as pool:
        shared = capture_references(pool, constraints, [("D", 1, SLEW, ())])[("D", 1, SLEW, ())]
        own = references(pool, constraints, [
            lambda: constraints.setup("D", "rise", 320 * PS, SLEW, LONG_SEPARATION),
            lambda: constraints.pulse(1, SLEW, RAMP + LONG_SEPARATION, "D", 1),
            lambda: constraints.pulse(0, SLEW, RAMP + LONG_SEPARATION, "D", 1),
        ])
    print(f"reference: shared {shared / PS:.3f} ps at {REFERENCE_SLEW / PS:g} ps data slew;"
          f" own decks {[round(value / PS, 3) for value in own]} ps")
    for value in own:
        assert abs(value - shared) <= 0.1 * PS
