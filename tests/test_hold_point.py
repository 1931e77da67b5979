"""A hold limit against a separate simulation either side of it"""

from anark.spice import Deck, Pool, Session, options_line
from anark.timing.bench import FF
from anark.timing.constraint import FULL_BRACKET, Constraints, Search, run_searches
from anark.timing.stimulus import PS
from conftest import kit_bench

CELL = "DFFHQNx2_ASAP7_75t_R"
SLEW = 20 * PS


def separate_deck(netlist, hold):
    """CLK rises at 1 ns with D low, D rises hold later: QN must stay high."""
    ramp = SLEW / 0.8
    clock = 1000 * PS
    data = clock + hold
    times = lambda mid: (mid - ramp / 2, mid + ramp / 2)
    c0, c1 = times(clock)
    d0, d1 = times(data)
    text = f"""* hold of {CELL} at {hold / PS:.3f} ps, written by hand
.include {netlist}
{options_line()}
.temp 25
vvdd vdd 0 0.7
vvss vss 0 0
* CLK: capture D=0 at 300 ps, fall at 600 ps, measured rise at 1 ns
vclk clk 0 PWL(0 0 300p 0 312.5p 0.7 600p 0.7 612.5p 0 {c0:.6g} 0 {c1:.6g} 0.7)
vd d 0 PWL(0 0 {d0:.6g} 0 {d1:.6g} 0.7)
xdut vss vdd clk d qn {CELL}
cl qn 0 1.44f
.save v(clk) v(d) v(qn)
.tran 2p 1600p
.meas tran qn_before FIND v(qn) AT=950p
.meas tran qn_low MIN v(qn) FROM=950p TO=1600p
.end
"""
    return Deck(name=f"hold_separate_{hold / PS:.3f}".replace(".", "p").replace("-", "m"), text=text, files=(str(netlist),))


def test_hold_limit_against_separate_runs(tmp_path):
    print("hold: DFFHQNx2 D rising, 20 ps slews, searched and then simulated 1 ps either side")
    kit, netlist, discovery, bench = kit_bench(tmp_path, CELL)
    constraints = Constraints(bench, discovery, 1.44 * FF)
    with Pool(kit.models, kit.osdi, tmp_path / "run", workers=2) as pool:
        search = Search(("hold",), lambda value: constraints.hold("D", "rise", SLEW, SLEW, value),
                        *FULL_BRACKET, FULL_BRACKET)
        run_searches(pool, constraints, [search])
    limit = search.passing
    print(f"hold: limit {limit / PS:.2f} ps after {search.trials} trials")

    session = Session(kit.models, kit.osdi, tmp_path / "separate")
    kept = session.run(separate_deck(netlist, limit + 1 * PS)).measures
    lost = session.run(separate_deck(netlist, limit - 1 * PS)).measures
    print(f"hold: QN low point {kept['qn_low']:.3f} V at +1 ps, {lost['qn_low']:.3f} V at -1 ps")
    assert kept["qn_before"] > 0.63 and lost["qn_before"] > 0.63
    assert kept["qn_low"] > 0.63, "1 ps above the hold limit QN must stay within 10% of its rail"
    assert lost["qn_low"] < 0.63, "1 ps below the hold limit QN must be disturbed"
