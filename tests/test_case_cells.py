"""Hand-written enable flip-flops and pass-gate latches in ngspice"""

from pathlib import Path

import pytest

from anark.arcs import derive
from anark.arcs.confirm import confirm
from anark.discover import discover
from anark.kit import kit as open_kit
from anark.netlist import read_cell, write_simulated
from anark.spice import Pool
from anark.testbench import FF, PS, Bench, Thresholds, node

CASES = Path(__file__).parent / "cases"
HOLD = 300 * PS
LOAD = 1.44 * FF

# Input sequences, each vector held for HOLD; the flip-flops are clocked after D and E settle
FLOP_STEPS = [
    {"CLK": 0, "D": 1, "E": 1}, {"CLK": 1, "D": 1, "E": 1}, {"CLK": 0, "D": 0, "E": 0},
    {"CLK": 1, "D": 0, "E": 0}, {"CLK": 0, "D": 0, "E": 1}, {"CLK": 1, "D": 0, "E": 1},
    {"CLK": 0, "D": 1, "E": 0}, {"CLK": 1, "D": 1, "E": 0}, {"CLK": 0, "D": 1, "E": 1},
    {"CLK": 1, "D": 1, "E": 1}, {"CLK": 1, "D": 0, "E": 1}, {"CLK": 1, "D": 0, "E": 0},
    {"CLK": 0, "D": 0, "E": 0}, {"CLK": 1, "D": 0, "E": 0},
]
LATCH_STEPS = [
    {"CLK": 1, "D": 1}, {"CLK": 0, "D": 1}, {"CLK": 0, "D": 0}, {"CLK": 1, "D": 0}, {"CLK": 1, "D": 1},
    {"CLK": 1, "D": 0}, {"CLK": 0, "D": 0}, {"CLK": 0, "D": 1}, {"CLK": 1, "D": 1},
]
RESET_STEPS = [
    {"CLK": 0, "D": 1, "R": 0}, {"CLK": 1, "D": 1, "R": 0}, {"CLK": 0, "D": 1, "R": 1},
    {"CLK": 1, "D": 1, "R": 1}, {"CLK": 0, "D": 1, "R": 0}, {"CLK": 1, "D": 1, "R": 0},
    {"CLK": 0, "D": 0, "R": 0}, {"CLK": 1, "D": 0, "R": 0}, {"CLK": 1, "D": 1, "R": 0},
]
CELLS = {
    "DFFE_CASE": ("dff_enable.cdl", "QN", FLOP_STEPS),
    "DFFEP_CASE": ("dff_enable_pass.cdl", "QN", FLOP_STEPS),
    "DFFE_TGD": ("dff_enable_direct.cdl", "Q", FLOP_STEPS),
    "DFFR_TG": ("dff_sync_reset.cdl", "Q", RESET_STEPS),
    "DLP_CASE": ("latch_pass.cdl", "Q", LATCH_STEPS),
    "DLS_CASE": ("latch_spare_loop.cdl", "Q", LATCH_STEPS),
    "DLT_TIE": ("latch_tie.cdl", "Q", LATCH_STEPS),
}


def flop(steps, next_state):
    """IQ after each step, taking next_state at each rising CLK."""
    stored, clock, found = None, None, []
    for vector in steps:
        if clock == 0 and vector["CLK"] == 1:
            stored = next_state(vector, stored)
        clock = vector["CLK"]
        found.append(stored)
    return found


def expected(name, steps):
    """Output after each step, from the function the cell is written for."""
    if "E" in steps[0]:
        stored = flop(steps, lambda vector, stored: vector["D"] if vector["E"] else stored)
    elif "R" in steps[0]:
        stored = flop(steps, lambda vector, stored: vector["D"] & (1 - vector["R"]))
    else:
        stored = latch(steps)
    if CELLS[name][1] == "QN":
        return [None if value is None else 1 - value for value in stored]
    return stored


def latch(steps):
    """Q after each step: IQ follows D while CLK is high."""
    stored, found = None, []
    for vector in steps:
        if vector["CLK"] == 1:
            stored = vector["D"]
        found.append(stored)
    return found


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("case_cells")


@pytest.fixture(scope="module")
def pool(folder):
    kit = open_kit().check()
    pool = Pool(kit.models, kit.osdi, folder / "run", workers=2)
    yield pool
    pool.close()


def bench_of(folder, name):
    """Write the case's simulated netlist, as the netlist stage does, and discover the cell from it."""
    file, _, _ = CELLS[name]
    netlist = write_simulated(CASES / file, name, folder / f"{name}.sp")
    cell = read_cell(netlist, name)
    discovery = discover(cell)
    return discovery, Bench(cell, netlist, open_kit().corner, Thresholds(), discovery["inputs"])


@pytest.mark.parametrize("name", sorted(CELLS))
def test_sequence_follows_the_function(pool, folder, name):
    _, output, steps = CELLS[name]
    wanted = expected(name, steps)
    print(f"ngspice: {name} through {len(steps)} vectors against the function it is written for")
    discovery, bench = bench_of(folder, name)
    stimulus = bench.stimulus(bench.inputs)
    for vector in steps:
        stimulus.add(vector, HOLD)

    # Sample the output near the end of each vector
    start = 20 * PS
    samples = {}
    for number in range(1, len(steps)):
        samples[f"s{number}"] = start + number * HOLD - 20 * PS

    def measures(edges, stop):
        return [f".meas tran {mark} FIND v({node(output)}) AT={time:.6g}" for mark, time in samples.items()]

    deck, _, _ = bench.deck(f"{name} sequence", stimulus, {output: LOAD}, measures, [f"v({node(output)})"])
    result = pool.run([deck])[0]
    vdd = bench.corner.vdd
    for number in range(1, len(steps)):
        level = result.measures[f"s{number}"]
        want = wanted[number]
        print(f"  after {steps[number]}: {output} {level:.3f} V, function gives {want}")
        if want is None:
            continue
        assert abs(level - want * vdd) <= 0.1 * vdd, (steps[number], level, want)


@pytest.mark.parametrize("name", sorted(CELLS))
def test_every_claim_agrees(pool, folder, name):
    print(f"ngspice: every arc and rejection that discovery derives for {name}")
    discovery, bench = bench_of(folder, name)
    report = confirm(pool, bench, discovery, derive(discovery))
    for line in report:
        print(f"  {'agrees' if line['agrees'] else 'CONTRADICTED'}: {line['claim']}")
    assert report and all(line["agrees"] for line in report)
