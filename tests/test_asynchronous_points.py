"""Clear and preset figures against separate decks"""

import numpy

from anark.arcs import derive
from anark.spice import Deck, Pool, options_line
from anark.testbench import FF, PS
from anark.testbench.bench import STEP
from anark.timing.constraint import LONG_SEPARATION, RESOLUTION, Constraints
from anark.timing.delay import arc_deck, read_point
from anark.timing.kinds import CLOCK_LEVELS, all_kinds, direct_searches
from conftest import kit_bench, wave_crossing

CELL = "DFFASRHQNx1_ASAP7_75t_R"
VDD = 0.7
LOAD = 1.44 * FF
EDGE = 1000 * PS
AFTER = 300 * PS
BAND = 0.1 * VDD


def wave(initial, *edges):
    """PWL points of one input from its level at 0 and (50% time, new level, slew) edges."""
    points = [(0.0, initial * VDD)]
    level = initial
    for middle, new, slew in edges:
        ramp = slew / 0.8
        points += [(middle - ramp / 2, level * VDD), (middle + ramp / 2, new * VDD)]
        level = new
    return points


def low_pulse(middle, width, slew):
    """A low pulse from 50% point to 50% point; ramps that overlap meet halfway between them."""
    ramp = slew / 0.8
    if width >= ramp:
        return wave(1, (middle, 0, slew), (middle + width, 1, slew))
    bottom = 0.5 - width / (2 * ramp)
    return [(0.0, VDD), (middle - ramp / 2, VDD), (middle + width / 2, bottom * VDD), (middle + width + ramp / 2, VDD)]


def separate_deck(netlist, name, waves, stop, load=LOAD, measures=()):
    """A deck written out by hand: every input as a PWL list of (time, volts), QN returned as a waveform.

    The time step is the product's own, because at 1 ps the limits of this cell moved by up to
    0.2 ps, which is enough to flip the outcome of a deck 0.2 ps from the limit."""
    pwl = lambda points: " ".join(f"{time:.9g} {volts:g}" for time, volts in points)
    text = f"""* {name} of {CELL}, written by hand
.include {netlist}
{options_line()}
.temp 25
vvdd vdd 0 0.7
vvss vss 0 0
vclk clk 0 PWL({pwl(waves["clk"])})
vd d 0 PWL({pwl(waves["d"])})
vresetn resetn 0 PWL({pwl(waves["resetn"])})
vsetn setn 0 PWL({pwl(waves["setn"])})
xdut vss vdd clk d resetn setn qn {CELL}
cl qn 0 {load:g}
.save v(clk) v(d) v(resetn) v(setn) v(qn)
.tran {STEP:.3g} {stop:.9g}
""" + "".join(line + "\n" for line in measures) + ".end\n"
    return Deck(name=name, text=text, files=(str(netlist),), vectors=("time", "v(qn)"))


def trace(result):
    return numpy.asarray(result.vectors["time"]), numpy.asarray(result.vectors["v(qn)"])


def level_at(result, when):
    time, value = trace(result)
    return float(numpy.interp(when, time, value))


def first_crossing(result, level, direction, after):
    time, value = trace(result)
    return wave_crossing(time, value, level, direction, after)


def arrival(result, direction, launch, after):
    """QN's 50% crossing less the launch time, or None where QN does not reach its new rail's band and stay."""
    crossed = first_crossing(result, VDD / 2, direction, after)
    if crossed is None:
        return None
    band = VDD - BAND if direction == "rise" else BAND
    reached = first_crossing(result, band, direction, crossed)
    if reached is None:
        return None
    time, value = trace(result)
    rail = VDD if direction == "rise" else 0.0
    stays = numpy.abs(value[time > reached] - rail).max(initial=0.0) <= BAND + 1e-6
    return crossed - launch if stays else None


def excursion(result, rail, start):
    time, value = trace(result)
    return float(numpy.abs(value[time >= start] - rail).max())


def opened(tmp_path):
    kit, netlist, discovery, bench = kit_bench(tmp_path, CELL)
    return kit, netlist, discovery, bench, Constraints(bench, discovery, LOAD)


def product_search(pool, constraints, name, constrained, related, guess, width):
    """One point searched and settled by the product, from a bracket of guess plus or minus width."""
    kind = all_kinds(constraints)[name + ((),)]
    item = {"kind": kind, "constrained": constrained, "related": related, "table": guess}
    (search,) = direct_searches(pool, constraints, [item], width)
    return search


def shown(values):
    return ", ".join(f"{key} {'none' if value is None else f'{value / PS:.2f} ps'}" for key, value in values.items())


def test_clear_and_preset_delays_against_separate_decks(tmp_path):
    print("delay: DFFASRHQNx1 RESETN fall to QN rise (CLK=1 D=0 SETN=1), SETN fall to QN fall"
          " (CLK=0 D=1 RESETN=1 and CLK=1 D=0 RESETN=0) and SETN rise to QN rise (CLK=0 D=0 RESETN=0),"
          " 40 ps slew, 2.88 fF, product deck against a deck written by hand; signoff simulates none of the"
          " arcs with RESETN low")
    slew, load = 40 * PS, 2.88 * FF
    kit, netlist, discovery, bench, _ = opened(tmp_path)
    arcs = {(arc["related_pin"], arc["timing_type"]): arc for arc in derive(discovery)["arcs"]}

    # pick the side state of each arc
    cases = [
        ("RESETN", "preset", "rise", {"CLK": 1, "D": 0, "RESETN": 1, "SETN": 1}),
        ("SETN", "clear", "fall", {"CLK": 0, "D": 1, "RESETN": 1, "SETN": 1}),
        ("SETN", "clear", "fall", {"CLK": 1, "D": 0, "RESETN": 0, "SETN": 1}),
        ("SETN", "preset", "rise", {"CLK": 0, "D": 0, "RESETN": 0, "SETN": 0}),
    ]
    decks, meta = [], []
    for pin, timing_type, output_edge, before in cases:
        arc = arcs[(pin, timing_type)]
        (event,) = [event for event in arc["side_events"][output_edge] if event["before"] == before]
        deck, edges, marks = arc_deck(bench, arc, slew, load, {output_edge: event})
        decks.append(deck)
        meta.append((edges, marks))

    # reach each state as the product does: with RESETN and SETN released, load it at a CLK rise,
    # and under RESETN held low, assert SETN from the start with CLK at its level throughout
    ramp = slew / 0.8
    short = 10 * PS

    # Space the loading edges as the product's deck does, 150 ps apart and the last 173.04 ps (its
    # settling time at 2.88 fF) before the measured edge starts, because the delay after a clock
    # load still moves by about 0.15 ps between 173 ps and 550 ps later.
    last = EDGE - ramp / 2 - 173.04 * PS + short / 1.6
    spaced = lambda steps_before: last - 150 * PS * steps_before
    measures = lambda pin, word, edge="FALL": [
        f".meas tran delay TRIG v({pin}) VAL=0.35 {edge}=1 TARG v(qn) VAL=0.35 {word}=1 TD={EDGE - ramp:.9g}",
        f".meas tran low WHEN v(qn)=0.07 {word}=1 TD={EDGE - ramp:.9g}",
        f".meas tran high WHEN v(qn)=0.63 {word}=1 TD={EDGE - ramp:.9g}",
        f".meas tran before FIND v(qn) AT={EDGE - ramp:.9g}",
    ]
    decks.append(separate_deck(netlist, "preset_resetn", {
        "clk": wave(0, (spaced(1), 1, short)),
        "d": wave(1, (spaced(0), 0, short)),
        "resetn": wave(1, (EDGE, 0, slew)),
        "setn": wave(1),
    }, EDGE + 600 * PS, load, measures("resetn", "RISE")))
    decks.append(separate_deck(netlist, "clear_setn", {
        "clk": wave(0, (spaced(2), 1, short), (spaced(1), 0, short)),
        "d": wave(0, (spaced(0), 1, short)),
        "resetn": wave(1),
        "setn": wave(1, (EDGE, 0, slew)),
    }, EDGE + 600 * PS, load, measures("setn", "FALL")))
    # with RESETN held low from the start, QN is high until SETN falls, and low until SETN rises
    decks.append(separate_deck(netlist, "clear_setn_under_resetn", {
        "clk": wave(1),
        "d": wave(0),
        "resetn": wave(0),
        "setn": wave(1, (EDGE, 0, slew)),
    }, EDGE + 600 * PS, load, measures("setn", "FALL")))
    decks.append(separate_deck(netlist, "preset_setn_under_resetn", {
        "clk": wave(0),
        "d": wave(0),
        "resetn": wave(0),
        "setn": wave(0, (EDGE, 1, slew)),
    }, EDGE + 600 * PS, load, measures("setn", "RISE", "RISE")))

    with Pool(kit.models, kit.osdi, tmp_path / "run", workers=2) as pool:
        results = pool.run(decks)
        print(f"delay: {pool.stats.decks_run} decks run")

    # compare delay and transition, in ps
    for (pin, _, edge, _), (edges, marks), result, hand in zip(cases, meta, results, results[len(cases):]):
        product = read_point(bench, "QN", edges, marks, result.measures)
        ours = product[f"cell_{edge}"], product[f"{edge}_transition"]
        theirs = hand.measures["delay"] / PS, abs(hand.measures["high"] - hand.measures["low"]) / PS
        print(f"delay: {pin} to QN {edge}, product {ours[0]:.3f} ps and {ours[1]:.3f} ps transition,"
              f" hand {theirs[0]:.3f} ps and {theirs[1]:.3f} ps")
        rail = 0.0 if edge == "rise" else VDD
        assert abs(hand.measures["before"] - rail) <= BAND, "the hand path must leave QN where the edge moves it from"
        assert abs(ours[0] - theirs[0]) <= 0.1
        assert abs(ours[1] - theirs[1]) <= 0.1


def test_recovery_against_separate_decks(tmp_path):
    print("recovery: DFFASRHQNx1 RESETN rising before CLK, RESETN 10 ps and CLK 160 ps, searched, then simulated"
          " at the limit and 0.2 ps below")
    constrained, related = 10 * PS, 160 * PS
    kit, netlist, _, _, constraints = opened(tmp_path)
    with Pool(kit.models, kit.osdi, tmp_path / "run", workers=2) as pool:
        search = product_search(pool, constraints, ("RESETN", "CLK", "recovery_rising", "rise_constraint"),
                                constrained, related, 0.0, 30 * PS)
        limit = search.passing
        print(f"recovery: limit {limit / PS:.2f} ps after {search.trials} trials,"
              f" product reference {search.reference / PS:.2f} ps")

        # hold the clear from the start with D=1 and release it before the clock edge
        separations = {"long": LONG_SEPARATION, "at": limit, "below": limit - RESOLUTION}
        stop = EDGE + related / 1.6 + AFTER
        decks = [separate_deck(netlist, f"recovery_{label}", {
            "clk": wave(0, (EDGE, 1, related)),
            "d": wave(1),
            "resetn": wave(0, (EDGE - separation, 1, constrained)),
            "setn": wave(1),
        }, stop) for label, separation in separations.items()]
        results = dict(zip(separations, pool.run(decks)))
        print(f"recovery: {pool.stats.decks_run} decks run")

    found = {label: arrival(result, "fall", EDGE, EDGE - separations[label] - 100 * PS)
             for label, result in results.items()}
    print(f"recovery: arrivals from CLK {shown(found)}")
    assert all(abs(level_at(result, EDGE - separations[label] - 50 * PS) - VDD) <= BAND
               for label, result in results.items()), "the clear must hold QN high before its release"
    assert found["long"] is not None
    assert found["at"] is not None and found["at"] <= 1.1 * found["long"]
    assert found["below"] is None or found["below"] > 1.1 * found["long"]


def test_removal_against_separate_decks(tmp_path):
    print("removal: DFFASRHQNx1 SETN rising after CLK, SETN 160 ps and CLK 10 ps, searched, then simulated"
          " at the limit and 0.2 ps below")
    constrained, related = 160 * PS, 10 * PS
    kit, netlist, _, _, constraints = opened(tmp_path)
    with Pool(kit.models, kit.osdi, tmp_path / "run", workers=2) as pool:
        search = product_search(pool, constraints, ("SETN", "CLK", "removal_rising", "rise_constraint"),
                                constrained, related, 0.0, 30 * PS)
        limit = search.passing
        print(f"removal: limit {limit / PS:.2f} ps after {search.trials} trials")

        # hold the preset from the start with D=0 and release it after the clock edge
        separations = {"at": limit, "below": limit - RESOLUTION}
        decks = [separate_deck(netlist, f"removal_{label}", {
            "clk": wave(0, (EDGE, 1, related)),
            "d": wave(0),
            "resetn": wave(1),
            "setn": wave(0, (EDGE + separation, 1, constrained)),
        }, max(EDGE + related / 1.6, EDGE + separation + constrained / 1.6) + AFTER)
            for label, separation in separations.items()]
        results = dict(zip(separations, pool.run(decks)))
        print(f"removal: {pool.stats.decks_run} decks run")

    start = EDGE - 200 * PS - constrained / 1.6
    found = {label: excursion(result, 0.0, start) for label, result in results.items()}
    print(f"removal: QN excursion {found['at']:.3f} V at the limit, {found['below']:.3f} V 0.2 ps below")
    assert found["at"] <= BAND, "at the removal limit QN must stay within 10% of its rail"
    assert found["below"] > BAND, "0.2 ps below the removal limit QN must move"


def test_resetn_pulse_width_against_separate_decks(tmp_path):
    print("pulse: DFFASRHQNx1 RESETN low pulse at 40 ps slew, searched at CLK=0 and settled at CLK=1,"
          " then simulated at the limit and 0.2 ps below at both CLK levels")
    slew = 40 * PS
    kit, netlist, _, _, constraints = opened(tmp_path)
    with Pool(kit.models, kit.osdi, tmp_path / "run", workers=2) as pool:
        search = product_search(pool, constraints, ("RESETN", "RESETN", "min_pulse_width", "fall_constraint"),
                                slew, None, 40 * PS, 30 * PS)
        limit = search.passing
        binding = CLOCK_LEVELS[1] if search.second else CLOCK_LEVELS[0]
        print(f"pulse: limit {limit / PS:.2f} ps after {search.trials} trials, CLK={binding} binds,"
              f" product reference at CLK=0 {search.reference / PS:.2f} ps")

        # load the 1 with D=1 at a CLK rise, and bring CLK back low for the pulse at CLK=0
        # Space the clock edges as the product's trial does, 100 ps apart and the last 220 ps
        # before the pulse's ramp starts, because the time since the load moves the limit too.
        widths = {"long": LONG_SEPARATION, "at": limit, "below": limit - RESOLUTION}
        cases = [(level, label) for level in CLOCK_LEVELS for label in widths]
        last = EDGE - slew / 1.6 - 220 * PS + 10 * PS / 1.6
        clock = {1: wave(0, (last, 1, 10 * PS)), 0: wave(0, (last - 100 * PS, 1, 10 * PS), (last, 0, 10 * PS))}
        decks = [separate_deck(netlist, f"pulse_clk{level}_{label}", {
            "clk": clock[level],
            "d": wave(1),
            "resetn": low_pulse(EDGE, widths[label], slew),
            "setn": wave(1),
        }, EDGE + widths[label] + slew / 1.6 + AFTER) for level, label in cases]
        results = dict(zip(cases, pool.run(decks)))
        print(f"pulse: {pool.stats.decks_run} decks run")

    found = {case: arrival(result, "rise", EDGE, EDGE - slew) for case, result in results.items()}
    works = {case: found[case] is not None and found[case] <= 1.1 * found[(case[0], "long")] for case in cases}
    for level in CLOCK_LEVELS:
        print(f"pulse: CLK={level} arrivals {shown({label: found[(level, label)] for label in widths})}")
    assert all(abs(level_at(result, EDGE - slew)) <= BAND for result in results.values())
    assert all(found[(level, "long")] is not None for level in CLOCK_LEVELS)
    assert all(works[(level, "at")] for level in CLOCK_LEVELS), "the written width must work at both CLK levels"
    assert not works[(binding, "below")], f"0.2 ps below the limit the pulse must fail at CLK={binding}"


def both_low(level, resetn, setn):
    """Inputs with clear and preset asserted from the start, D low and CLK at level."""
    return {"clk": wave(level), "d": wave(0), "resetn": wave(0, resetn), "setn": wave(0, setn)}


def test_non_seq_setup_against_separate_decks(tmp_path):
    print("non_seq_setup: DFFASRHQNx1 RESETN released before SETN, RESETN 10 ps and SETN 160 ps, searched,"
          " then simulated at the limit and 0.2 ps below at both CLK levels")
    constrained, related = 10 * PS, 160 * PS
    kit, netlist, _, _, constraints = opened(tmp_path)
    with Pool(kit.models, kit.osdi, tmp_path / "run", workers=2) as pool:
        search = product_search(pool, constraints, ("RESETN", "SETN", "non_seq_setup_rising", "rise_constraint"),
                                constrained, related, 0.0, 30 * PS)
        limit = search.passing
        binding = CLOCK_LEVELS[1] if search.second else CLOCK_LEVELS[0]
        print(f"non_seq_setup: limit {limit / PS:.2f} ps after {search.trials} trials, CLK={binding} binds")

        # release RESETN first, which must leave QN low because SETN dominates while both are low
        separations = {"at": limit, "below": limit - RESOLUTION}
        cases = [(level, label) for level in CLOCK_LEVELS for label in separations]
        decks = [separate_deck(
            netlist, f"non_seq_setup_clk{level}_{label}",
            both_low(level, (EDGE - separations[label], 1, constrained), (EDGE, 1, related)),
            max(EDGE + related / 1.6, EDGE - separations[label] + constrained / 1.6) + AFTER,
        ) for level, label in cases]
        results = dict(zip(cases, pool.run(decks)))
        print(f"non_seq_setup: {pool.stats.decks_run} decks run")

    start = min(EDGE - related / 1.6, EDGE - limit - constrained / 1.6) - 100 * PS
    found = {case: excursion(result, 0.0, start) for case, result in results.items()}
    for level in CLOCK_LEVELS:
        print(f"non_seq_setup: CLK={level} QN excursion {found[(level, 'at')]:.3f} V at the limit,"
              f" {found[(level, 'below')]:.3f} V 0.2 ps below")
    assert all(found[(level, "at")] <= BAND for level in CLOCK_LEVELS), "at the limit QN must hold at both CLK levels"
    assert found[(binding, "below")] > BAND, f"0.2 ps below the limit QN must move at CLK={binding}"


def test_non_seq_hold_against_separate_decks(tmp_path):
    print("non_seq_hold: DFFASRHQNx1 RESETN released after SETN, RESETN 160 ps and SETN 10 ps, searched,"
          " then simulated at the limit and 0.2 ps below at both CLK levels")
    constrained, related = 160 * PS, 10 * PS
    kit, netlist, _, _, constraints = opened(tmp_path)
    with Pool(kit.models, kit.osdi, tmp_path / "run", workers=2) as pool:
        search = product_search(pool, constraints, ("RESETN", "SETN", "non_seq_hold_rising", "rise_constraint"),
                                constrained, related, 0.0, 30 * PS)
        limit = search.passing
        binding = CLOCK_LEVELS[1] if search.second else CLOCK_LEVELS[0]
        print(f"non_seq_hold: limit {limit / PS:.2f} ps after {search.trials} trials, CLK={binding} binds,"
              f" product reference at CLK=0 {search.reference / PS:.2f} ps")

        # release SETN first, so the clear still asserted takes QN high
        separations = {"long": LONG_SEPARATION, "at": limit, "below": limit - RESOLUTION}
        cases = [(level, label) for level in CLOCK_LEVELS for label in separations]
        decks = [separate_deck(
            netlist, f"non_seq_hold_clk{level}_{label}",
            both_low(level, (EDGE + separations[label], 1, constrained), (EDGE, 1, related)),
            max(EDGE + related / 1.6, EDGE + separations[label] + constrained / 1.6) + AFTER,
        ) for level, label in cases]
        results = dict(zip(cases, pool.run(decks)))
        print(f"non_seq_hold: {pool.stats.decks_run} decks run")

    found = {case: arrival(result, "rise", EDGE, EDGE - related) for case, result in results.items()}
    works = {case: found[case] is not None and found[case] <= 1.1 * found[(case[0], "long")] for case in cases}
    for level in CLOCK_LEVELS:
        arrivals = shown({label: found[(level, label)] for label in separations})
        print(f"non_seq_hold: CLK={level} arrivals from SETN {arrivals}")
    assert all(abs(level_at(result, EDGE - related)) <= BAND for result in results.values())
    assert all(found[(level, "long")] is not None for level in CLOCK_LEVELS)
    assert all(works[(level, "at")] for level in CLOCK_LEVELS), "the limit must work at both CLK levels"
    assert not works[(binding, "below")], f"0.2 ps below the limit the release must fail at CLK={binding}"
