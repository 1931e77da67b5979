"""Latch, clock gate and scan flip-flop limits against separate decks"""

import numpy

from anark.spice import Deck, Pool, options_line
from anark.testbench import FF, PS
from anark.testbench.bench import STEP
from anark.timing.constraint import (
    FULL_BRACKET, LONG_SEPARATION, LOW_WIDTH, ORIGIN_BRACKET, RESOLUTION, Constraints, Search, run_searches, settle,
)
from anark.timing.kinds import resolve
from conftest import kit_bench, wave_crossing

VDD = 0.7
BAND = 0.1 * VDD
SLEW = 20 * PS
RAMP = SLEW / 0.8
EDGE = 1000 * PS
AFTER = 300 * PS
GATE_HIGH = 200 * PS

LATCH = "DHLx1_ASAP7_75t_R"
GATE = "ICGx2_ASAP7_75t_R"
SCAN = "SDFHx1_ASAP7_75t_R"

# input ports in netlist order, the output, and the first load of the kit's clock-to-output index
CELLS = {
    LATCH: ("clk d", "q", 0.72 * FF),
    GATE: ("ena se clk", "gclk", 1.44 * FF),
    SCAN: ("clk se d si", "qn", 0.72 * FF),
}


def wave(initial, *edges):
    """PWL points of one input from its level at 0 and (50% time, new level) edges at 20 ps slew."""
    points = [(0.0, initial * VDD)]
    level = initial
    for middle, new in edges:
        points += [(middle - RAMP / 2, level * VDD), (middle + RAMP / 2, new * VDD)]
        level = new
    return points


def pulse(initial, middle, width, *before):
    """Edges as in wave, then a pulse between 50% points away from the level they leave; ramps
    that overlap meet halfway between them."""
    points = wave(initial, *before)
    level = before[-1][1] if before else initial
    other = 1 - level
    if width >= RAMP:
        return points + wave(level, (middle, other), (middle + width, level))[1:]
    peak = level + (other - level) * (0.5 + width / (2 * RAMP))
    return points + [(middle - RAMP / 2, level * VDD), (middle + width / 2, peak * VDD),
                     (middle + width + RAMP / 2, level * VDD)]


def separate_deck(netlist, cell, name, waves, stop):
    """A deck written out by hand: every input as a PWL list of (time, volts), the output returned as a waveform.

    The time step is the product's own. At 1 ps the arrivals of these decks near their limits
    moved by 0.03 ps at most."""
    pins, output, load = CELLS[cell]
    pwl = lambda points: " ".join(f"{time:.9g} {volts:g}" for time, volts in points)
    sources = "".join(f"v{pin} {pin} 0 PWL({pwl(waves[pin])})\n" for pin in pins.split())
    saves = " ".join(f"v({pin})" for pin in pins.split() + [output])
    text = f"""* {name} of {cell}, written by hand
.include {netlist}
{options_line()}
.temp 25
vvdd vdd 0 0.7
vvss vss 0 0
{sources}xdut vss vdd {pins} {output} {cell}
cl {output} 0 {load:g}
.save {saves}
.tran {STEP:.3g} {stop:.9g}
.end
"""
    return Deck(name=name, text=text, files=(str(netlist),), vectors=("time", f"v({output})"))


class Wave:
    def __init__(self, result, cell):
        output = CELLS[cell][1]
        self.time = numpy.asarray(result.vectors["time"])
        self.value = numpy.asarray(result.vectors[f"v({output})"])

    def at(self, when):
        return float(numpy.interp(when, self.time, self.value))

    def crossing(self, level, direction, after):
        return wave_crossing(self.time, self.value, level, direction, after)

    def within(self, start, stop=None):
        """Lowest and highest values from start to stop, the ends interpolated."""
        stop = self.time[-1] if stop is None else stop
        inside = (self.time >= start) & (self.time <= stop)
        values = numpy.concatenate([self.value[inside], [self.at(start), self.at(stop)]])
        return float(values.min()), float(values.max())

    def excursion(self, rail, start=0.0):
        low, high = self.within(start)
        return max(abs(low - rail), abs(high - rail))

    def arrival(self, direction, launch, after):
        """The 50% crossing less the launch time, or None where the output does not reach its new
        rail's band and stay there."""
        crossed = self.crossing(VDD / 2, direction, after)
        if crossed is None:
            return None
        reached = self.crossing(VDD - BAND if direction == "rise" else BAND, direction, crossed)
        if reached is None:
            return None
        rail = VDD if direction == "rise" else 0.0
        return crossed - launch if self.excursion(rail, reached) <= BAND + 1e-6 else None

    def passed(self, launch, until):
        """A gated clock pulse: its arrival from launch and None, or None and what is wrong with its shape.

        The pulse must cross 50%, reach 90% before until, stay at 90% or above until then, and
        end low."""
        crossed = self.crossing(VDD / 2, "rise", launch - RAMP)
        if crossed is None:
            return None, "never rose"
        top = self.crossing(VDD - BAND, "rise", crossed)
        if top is None:
            return None, "never reached 90%"
        if top > until:
            return None, "reached 90% only after the clock began to fall"
        low, _ = self.within(top, until)
        if low < VDD - BAND - 1e-6:
            return None, f"drooped to {low:.3f} V before the clock fell"
        if self.value[-1] > BAND:
            return None, f"ended at {self.value[-1]:.3f} V"
        return crossed - launch, None


def shown(values):
    return ", ".join(f"{key} {'none' if value is None else f'{value / PS:.2f} ps'}" for key, value in values.items())


def opened(tmp_path, cell):
    kit, netlist, discovery, bench = kit_bench(tmp_path, cell)
    return kit, netlist, Constraints(bench, discovery, CELLS[cell][2])


def product_limits(pool, constraints, points):
    """Points searched together by the product; each holds a trial maker and its reference key
    (None for a trial that keeps its output).

    Edges start from the product's bracket at the origin of a grid. A pulse (a key of the pulse
    call) starts, as the product's first slew does, between a quarter of the delay that it
    launches and all of it."""
    references = resolve(pool, constraints, [key for _, key in points])
    searches = []
    for index, (make, key) in enumerate(points):
        reference = references[key] if key else None
        if key and key[:2] == ("call", "pulse"):
            bracket, full = (max(reference / 4, LOW_WIDTH), reference), (LOW_WIDTH, 2.5 * SLEW + reference)
        else:
            bracket, full = ORIGIN_BRACKET, FULL_BRACKET
        searches.append(Search((index,), make, *bracket, full, reference=reference))
    run_searches(pool, constraints, searches)
    return searches


def stop_after(*middles):
    return max(middles) + RAMP / 2 + AFTER


# latch

def test_latch_setup_against_separate_decks(tmp_path):
    print("latch setup: DHLx1 D rising before CLK falls, 20 ps slews, 0.72 fF, searched, then simulated"
          " 0.5 ps above, at, 0.2 ps below and 1.5 ps below the limit, Q measured from D and from CLK")
    kit, netlist, constraints = opened(tmp_path, LATCH)
    with Pool(kit.models, kit.osdi, tmp_path / "run", workers=2) as pool:
        (search,) = product_limits(pool, constraints, [(
            lambda value: constraints.setup("D", "rise", SLEW, SLEW, value),
            constraints.reference_key("setup", "D", "rise", SLEW, SLEW))])
        limit = search.passing
        print(f"latch setup: limit {limit / PS:.3f} ps after {search.trials} trials,"
              f" product reference {search.reference / PS:.2f} ps from D")

        # hold CLK high from the start so the latch follows D, then close it
        separations = {"long": LONG_SEPARATION, "above": limit + 0.5 * PS, "at": limit,
                       "below": limit - RESOLUTION, "under": limit - 1.5 * PS}
        decks = [separate_deck(netlist, LATCH, f"latch_setup_{label}", {
            "clk": wave(1, (EDGE, 0)),
            "d": wave(0, (EDGE - separation, 1)),
        }, stop_after(EDGE, EDGE - separation)) for label, separation in separations.items()]
        results = dict(zip(separations, pool.run(decks)))
        print(f"latch setup: {pool.stats.decks_run} decks run")

    waves = {label: Wave(result, LATCH) for label, result in results.items()}
    from_data = {label: waves[label].arrival("rise", EDGE - separation, EDGE - separation - RAMP)
                 for label, separation in separations.items()}
    from_clock = {label: None if arrival is None else arrival - separations[label]
                  for label, arrival in from_data.items()}
    bound = (1 + 0.1) * from_data["long"]
    print(f"latch setup: Q from D {shown(from_data)}; bound {bound / PS:.2f} ps")
    print(f"latch setup: Q from CLK {shown(from_clock)}")
    assert all(wave.at(EDGE - separations[label] - RAMP) <= BAND for label, wave in waves.items()), \
        "Q must be low before D rises"
    works = {label: arrival is not None and arrival <= bound for label, arrival in from_data.items()}
    assert works["above"] and works["at"], "the limit must work, measured from D"
    assert not works["below"] and not works["under"], "below the limit Q must arrive late or not at all"

    # Close to the limit D and CLK switch within a picosecond of each other, so the check that
    # tells them apart is the verdict at the limit itself.
    assert from_clock["at"] > bound, "measured from CLK the limit would not work, so the launch edge matters here"


def test_latch_hold_against_separate_decks(tmp_path):
    print("latch hold: DHLx1 D falling after CLK falls, Q high, 20 ps slews, 0.72 fF, searched, then"
          " simulated at the limit and 0.2 ps below")
    kit, netlist, constraints = opened(tmp_path, LATCH)
    with Pool(kit.models, kit.osdi, tmp_path / "run", workers=2) as pool:
        (search,) = product_limits(pool, constraints, [(
            lambda value: constraints.hold("D", "fall", SLEW, SLEW, value),
            constraints.reference_key("hold", "D", "fall", SLEW, SLEW))])
        limit = search.passing
        print(f"latch hold: limit {limit / PS:.3f} ps after {search.trials} trials")

        # start with D and CLK high, so Q is high
        separations = {"at": limit, "below": limit - RESOLUTION}
        decks = [separate_deck(netlist, LATCH, f"latch_hold_{label}", {
            "clk": wave(1, (EDGE, 0)),
            "d": wave(1, (EDGE + separation, 0)),
        }, stop_after(EDGE, EDGE + separation)) for label, separation in separations.items()]
        results = dict(zip(separations, pool.run(decks)))
        print(f"latch hold: {pool.stats.decks_run} decks run")

    found = {label: Wave(result, LATCH).excursion(VDD) for label, result in results.items()}
    print(f"latch hold: Q excursion {found['at']:.4f} V at the limit, {found['below']:.4f} V 0.2 ps below")
    assert found["at"] <= BAND, "at the hold limit Q must stay within 10% of the supply"
    assert found["below"] > BAND, "0.2 ps below the hold limit Q must move"


def test_latch_pulse_against_separate_decks(tmp_path):
    print("latch pulse: DHLx1 high CLK pulse at 20 ps slew, 0.72 fF, Q low and D high, searched, then"
          " simulated at the limit and 0.2 ps below")
    kit, netlist, constraints = opened(tmp_path, LATCH)
    with Pool(kit.models, kit.osdi, tmp_path / "run", workers=2) as pool:
        (search,) = product_limits(pool, constraints, [(
            lambda width: constraints.pulse(1, SLEW, width, "D", 1), constraints.pulse_reference(1, SLEW, "D", 1))])
        limit = search.passing
        print(f"latch pulse: limit {limit / PS:.3f} ps after {search.trials} trials,"
              f" product reference {search.reference / PS:.2f} ps")

        # store 0 with CLK high and D low, close the latch, then raise D
        widths = {"long": LONG_SEPARATION, "at": limit, "below": limit - RESOLUTION}
        decks = [separate_deck(netlist, LATCH, f"latch_pulse_{label}", {
            "clk": pulse(1, EDGE, width, (200 * PS, 0)),
            "d": wave(0, (400 * PS, 1)),
        }, stop_after(EDGE + width)) for label, width in widths.items()]
        results = dict(zip(widths, pool.run(decks)))
        print(f"latch pulse: {pool.stats.decks_run} decks run")

    waves = {label: Wave(result, LATCH) for label, result in results.items()}
    found = {label: wave.arrival("rise", EDGE, EDGE - RAMP) for label, wave in waves.items()}
    print(f"latch pulse: Q from the CLK rise {shown(found)}")
    assert all(wave.within(0.0, EDGE - RAMP)[1] <= BAND for wave in waves.values()), "Q must be low before the pulse"
    assert found["long"] is not None
    assert found["at"] is not None and found["at"] <= 1.1 * found["long"]
    assert found["below"] is None or found["below"] > 1.1 * found["long"]


# clock gate

CLOSE = EDGE + GATE_HIGH + RAMP
UNTIL = CLOSE - RAMP / 2


def gate_deck(netlist, name, enable):
    """One CLK pulse at EDGE with SE low; enable holds the level of ENA at 0, then its edges."""
    return separate_deck(netlist, GATE, name, {
        "ena": wave(*enable),
        "se": wave(0),
        "clk": wave(0, (EDGE, 1), (CLOSE, 0)),
    }, stop_after(CLOSE, *(middle for middle, _ in enable[1:])))


def test_gate_passing_setup_and_hold_against_separate_decks(tmp_path):
    print("gate pass: ICGx2 SE=0, ENA rising before CLK rises and ENA falling after, 20 ps slews, 1.44 fF,"
          " searched, then simulated at the limits and 0.2 ps below")
    kit, netlist, constraints = opened(tmp_path, GATE)
    side = (("SE", 0),)
    with Pool(kit.models, kit.osdi, tmp_path / "run", workers=2) as pool:
        setup, hold = product_limits(pool, constraints, [
            (lambda value: constraints.setup("ENA", "rise", SLEW, SLEW, value, side),
             constraints.reference_key("setup", "ENA", "rise", SLEW, SLEW, side)),
            (lambda value: constraints.hold("ENA", "fall", SLEW, SLEW, value, side=side),
             constraints.reference_key("hold", "ENA", "fall", SLEW, SLEW, side)),
        ])
        print(f"gate pass: setup limit {setup.passing / PS:.3f} ps after {setup.trials} trials, hold limit"
              f" {hold.passing / PS:.3f} ps after {hold.trials} trials,"
              f" product reference {setup.reference / PS:.2f} ps")

        # judge both checks against ENA rising 500 ps before CLK
        cases = {
            "long": (0, (EDGE - LONG_SEPARATION, 1)),
            "setup_at": (0, (EDGE - setup.passing, 1)),
            "setup_below": (0, (EDGE - setup.passing + RESOLUTION, 1)),
            "hold_at": (1, (EDGE + hold.passing, 0)),
            "hold_below": (1, (EDGE + hold.passing - RESOLUTION, 0)),
        }
        decks = [gate_deck(netlist, f"gate_{label}", enable) for label, enable in cases.items()]
        results = dict(zip(cases, pool.run(decks)))
        print(f"gate pass: {pool.stats.decks_run} decks run")

    found = {label: Wave(result, GATE).passed(EDGE, UNTIL) for label, result in results.items()}
    reference = found["long"][0]
    assert reference is not None, f"the long pulse must pass whole, but it {found['long'][1]}"
    works = {label: arrival is not None and arrival <= 1.1 * reference for label, (arrival, _) in found.items()}
    for label, (arrival, problem) in found.items():
        verdict = problem or f"{'works' if works[label] else 'late'}, {arrival / PS:.2f} ps from CLK"
        print(f"gate pass: {label}: {verdict} against a {1.1 * reference / PS:.2f} ps bound")
    assert works["setup_at"] and works["hold_at"], "both limits must pass the whole pulse in time"
    assert not works["setup_below"], "0.2 ps below the setup limit the pulse must be late or cut"
    assert not works["hold_below"], "0.2 ps below the hold limit the pulse must be late or cut"


def test_gate_blocking_setup_and_hold_against_separate_decks(tmp_path):
    print("gate block: ICGx2 SE=0, ENA falling before CLK rises and ENA rising after, 20 ps slews, 1.44 fF,"
          " searched, then simulated at the limits and 0.2 ps below")
    kit, netlist, constraints = opened(tmp_path, GATE)
    side = (("SE", 0),)
    with Pool(kit.models, kit.osdi, tmp_path / "run", workers=2) as pool:
        setup, hold = product_limits(pool, constraints, [
            (lambda value: constraints.setup("ENA", "fall", SLEW, SLEW, value, side),
             constraints.reference_key("setup", "ENA", "fall", SLEW, SLEW, side)),
            (lambda value: constraints.hold("ENA", "rise", SLEW, SLEW, value, side=side),
             constraints.reference_key("hold", "ENA", "rise", SLEW, SLEW, side)),
        ])
        print(f"gate block: setup limit {setup.passing / PS:.3f} ps after {setup.trials} trials, hold limit"
              f" {hold.passing / PS:.3f} ps after {hold.trials} trials")

        cases = {
            "setup_at": (1, (EDGE - setup.passing, 0)),
            "setup_below": (1, (EDGE - setup.passing + RESOLUTION, 0)),
            "hold_at": (0, (EDGE + hold.passing, 1)),
            "hold_below": (0, (EDGE + hold.passing - RESOLUTION, 1)),
        }
        decks = [gate_deck(netlist, f"gate_{label}", enable) for label, enable in cases.items()]
        results = dict(zip(cases, pool.run(decks)))
        print(f"gate block: {pool.stats.decks_run} decks run")

    found = {label: Wave(result, GATE).excursion(0.0) for label, result in results.items()}
    print("gate block: GCLK excursion " + ", ".join(f"{label} {value:.4f} V" for label, value in found.items()))
    assert found["setup_at"] <= BAND and found["hold_at"] <= BAND, "at both limits GCLK must stay low"
    assert found["setup_below"] > BAND and found["hold_below"] > BAND, "0.2 ps below either limit GCLK must move"


def gate_pulse_arrivals(tmp_path, level, clock):
    """ICGx2's CLK pulse at level with ENA high, searched by the product, then simulated in
    hand-written decks at a 500 ps width, at the limit and 0.2 ps below; clock(width) gives CLK's
    wave. Gives the product's limit, GCLK's waves and the widths by label."""
    kit, netlist, constraints = opened(tmp_path, GATE)
    with Pool(kit.models, kit.osdi, tmp_path / "run", workers=2) as pool:
        (search,) = product_limits(pool, constraints, [(
            lambda width: constraints.pulse(level, SLEW, width, "ENA", 1),
            constraints.pulse_reference(level, SLEW, "ENA", 1))])
        limit = search.passing
        print(f"gate pulse: limit {limit / PS:.3f} ps after {search.trials} trials,"
              f" product reference {search.reference / PS:.2f} ps")
        widths = {"long": LONG_SEPARATION, "at": limit, "below": limit - RESOLUTION}
        decks = [separate_deck(netlist, GATE, f"gate_pulse_{level}_{label}", {
            "ena": wave(0, (400 * PS, 1)),
            "se": wave(0),
            "clk": clock(width),
        }, stop_after(EDGE + width)) for label, width in widths.items()]
        results = dict(zip(widths, pool.run(decks)))
        print(f"gate pulse: {pool.stats.decks_run} decks run")
    return limit, {label: Wave(result, GATE) for label, result in results.items()}, widths


def assert_within_ten_percent(found):
    assert found["long"] is not None
    assert found["at"] is not None and found["at"] <= 1.1 * found["long"]
    assert found["below"] is None or found["below"] > 1.1 * found["long"]


def test_gate_low_pulse_against_separate_decks(tmp_path):
    print("gate pulse: ICGx2 low CLK pulse at 20 ps slew, 1.44 fF, ENA high and 0 stored, searched, then"
          " simulated at the limit and 0.2 ps below")

    # store 0 while CLK is low, raise CLK, then ENA
    _, waves, widths = gate_pulse_arrivals(tmp_path, 0, lambda width: pulse(0, EDGE, width, (200 * PS, 1)))
    found = {label: waves[label].arrival("rise", EDGE + width, EDGE - RAMP) for label, width in widths.items()}
    print(f"gate pulse: GCLK from the trailing CLK rise {shown(found)}")
    assert all(trace.within(0.0, EDGE)[1] <= BAND for trace in waves.values()), "GCLK must stay low before the pulse"
    assert_within_ten_percent(found)


def test_gate_high_pulse_against_separate_decks(tmp_path):
    print("gate pulse: ICGx2 high CLK pulse at 20 ps slew, 1.44 fF, ENA high, searched, then simulated at the"
          " limit and 0.2 ps below; signoff runs no such pulse, so this deck is its only second simulation")

    # enable the gate while CLK is low, then pulse CLK high
    _, waves, _ = gate_pulse_arrivals(tmp_path, 1, lambda width: pulse(0, EDGE, width))
    found = {}
    for label, trace in waves.items():
        crossed = trace.crossing(VDD / 2, "rise", EDGE - RAMP)
        top = None if crossed is None else trace.crossing(VDD - BAND, "rise", crossed)
        found[label] = None if top is None or trace.value[-1] > BAND else crossed - EDGE
    print(f"gate pulse: GCLK from the leading CLK rise, where it reaches 90% and returns low, {shown(found)}")
    assert all(trace.within(0.0, EDGE - RAMP)[1] <= BAND for trace in waves.values()), "GCLK must be low before"
    assert_within_ten_percent(found)


# scan flip-flop

# Load the stored value by a CLK pulse 100 ps high, as short as the product's own. A node of this
# cell keeps drifting while CLK is high, and a 300 ps pulse moved the arrival near the setup limit
# by 0.23 ps, more than the search resolves.
LOADING = 200 * PS
LOADING_WIDTH = 100 * PS


def scan_deck(netlist, name, levels, edges, stop):
    """CLK loads the stored value at LOADING and rises again at EDGE; levels give each other
    input at 0, and edges its later (50% time, level) edges."""
    waves = {"clk": pulse(0, LOADING, LOADING_WIDTH) + wave(0, (EDGE, 1))[1:]}
    waves.update({pin: wave(level, *edges.get(pin, ())) for pin, level in levels.items()})
    return separate_deck(netlist, SCAN, name, waves, stop)


def test_scan_enable_setup_against_separate_decks(tmp_path):
    print("scan setup: SDFHx1 SE rising before CLK with D=1 and SI=0, QN low, 20 ps slews, 0.72 fF, searched,"
          " then simulated at the limit and 0.2 ps below")
    kit, netlist, constraints = opened(tmp_path, SCAN)
    side = (("D", 1), ("SI", 0))
    with Pool(kit.models, kit.osdi, tmp_path / "run", workers=2) as pool:
        (search,) = product_limits(pool, constraints, [(
            lambda value: constraints.setup("SE", "rise", SLEW, SLEW, value, side),
            constraints.reference_key("setup", "SE", "rise", SLEW, SLEW, side))])
        limit = search.passing
        print(f"scan setup: limit {limit / PS:.3f} ps after {search.trials} trials,"
              f" product reference {search.reference / PS:.2f} ps")

        separations = {"long": LONG_SEPARATION, "at": limit, "below": limit - RESOLUTION}
        decks = [scan_deck(netlist, f"scan_setup_{label}", {"se": 0, "d": 1, "si": 0},
                           {"se": [(EDGE - separation, 1)]}, stop_after(EDGE))
                 for label, separation in separations.items()]
        results = dict(zip(separations, pool.run(decks)))
        print(f"scan setup: {pool.stats.decks_run} decks run")

    waves = {label: Wave(result, SCAN) for label, result in results.items()}
    found = {label: wave.arrival("rise", EDGE, EDGE - 200 * PS) for label, wave in waves.items()}
    print(f"scan setup: QN from CLK {shown(found)}")
    assert all(wave.at(EDGE - LONG_SEPARATION - RAMP) <= BAND for wave in waves.values()), \
        "QN must be low before SE rises"
    assert found["long"] is not None
    assert found["at"] is not None and found["at"] <= 1.1 * found["long"]
    assert found["below"] is None or found["below"] > 1.1 * found["long"]


def test_scan_in_hold_against_separate_decks(tmp_path):
    print("scan hold: SDFHx1 SI rising after CLK with D=0 and SE=1, 20 ps slews, 0.72 fF, searched loading 0"
          " over a stored 1 and settled keeping 0, then simulated at the limit and 0.2 ps below")
    kit, netlist, constraints = opened(tmp_path, SCAN)
    side = (("D", 0), ("SE", 1))
    make = lambda level: lambda value: constraints.hold("SI", "rise", SLEW, SLEW, value, side=side, level=level)
    with Pool(kit.models, kit.osdi, tmp_path / "run", workers=2) as pool:
        (search,) = product_limits(pool, constraints, [(
            make("change"), constraints.reference_key("hold", "SI", "rise", SLEW, SLEW, side, "change"))])
        searched = search.passing
        settle(pool, constraints, [(search, make("keep"), None, 2 * PS)])
        limit = search.passing
        binding = "keep" if search.second else "change"
        print(f"scan hold: change limit {searched / PS:.3f} ps, limit {limit / PS:.3f} ps after {search.trials}"
              f" trials, {binding} binds, product reference {search.reference / PS:.2f} ps")

        # load 1 with SI high for the change trials, 0 for the keep trials
        stored = {"change": 1, "keep": 0}
        cases = {"long": ("change", None), "change_at": ("change", limit), "keep_at": ("keep", limit),
                 "below": (binding, limit - RESOLUTION)}
        decks = []
        for label, (level, separation) in cases.items():
            edges = [(EDGE - 500 * PS, 0)] if stored[level] else []
            if separation is not None:
                edges.append((EDGE + separation, 1))
            decks.append(scan_deck(netlist, f"scan_hold_{label}", {"se": 1, "d": 0, "si": stored[level]},
                                   {"si": edges}, stop_after(EDGE, *(middle for middle, _ in edges))))
        results = dict(zip(cases, pool.run(decks)))
        print(f"scan hold: {pool.stats.decks_run} decks run")

    waves = {label: Wave(result, SCAN) for label, result in results.items()}
    rails = {label: VDD * (1 - stored[level]) for label, (level, _) in cases.items()}
    assert all(abs(waves[label].at(EDGE - RAMP) - rails[label]) <= BAND for label in cases), \
        "QN must hold the loaded value before CLK rises"
    arrivals = {label: waves[label].arrival("rise", EDGE, EDGE - RAMP)
                for label, (level, _) in cases.items() if level == "change"}
    excursions = {label: waves[label].excursion(VDD, EDGE - RAMP)
                  for label, (level, _) in cases.items() if level == "keep"}
    print(f"scan hold: QN from CLK {shown(arrivals)}")
    print("scan hold: QN excursion " + ", ".join(f"{label} {value:.4f} V" for label, value in excursions.items()))
    works = {label: arrival is not None and arrival <= 1.1 * arrivals["long"] for label, arrival in arrivals.items()}
    works.update({label: excursion <= BAND for label, excursion in excursions.items()})
    assert arrivals["long"] is not None
    assert works["change_at"] and works["keep_at"], "the limit must work storing either value"
    assert not works["below"], f"0.2 ps below the limit the {binding} trial must fail"
