"""Timing, constraint and gate stages"""

from anark.arcs import ArcError, arc_differences, asynchronous, derive
from anark.files import load_json, save_json
from anark.formats import kit_index
from anark.spice.meter import Meter, cell_pool
from anark.testbench import FF, open_bench
from anark.timing.capacitance import measure_capacitance
from anark.timing.constraint import Constraints, unsupported
from anark.timing.delay import measure_arc, measure_asynchronous_arc
from anark.timing.fixed import FIXED_POINTS, FixedError, fixed_entries
from anark.timing.gate import gate_items, group_text, measure_items, point_text, run_gate as gate_points, worst_by_table
from anark.timing.kinds import (
    all_kinds, clock_pulse_kinds, consistency_misses, kind_tables, non_seq_kinds, pulse_kinds, pulse_tables,
    release_kinds, setup_hold_kinds, state_groups,
)

BOUND_PCT = 5.0
BOUND_PS = 2.0
CAPACITANCE_LOAD = 1.44 * FF

# Constraint slews of the sample profile in ps. The midpoint 200 ps of the last interval is
# there because hold bends most in that interval.
SAMPLE_GRID = [5.0, 20.0, 80.0, 200.0, 320.0]

# Constraint limits are found to 0.2 ps, so two decimals carry all they know
CONSTRAINT_DIGITS = 2


def checked_arcs(discovery, recorded):
    """The arcs of arcs.json, once they agree with what discovery derives."""
    if not isinstance(recorded, dict) or not isinstance(recorded.get("arcs"), list):
        raise ArcError("arcs.json holds no list of arcs: rerun anark arcs")
    differences = arc_differences(derive(discovery)["arcs"], recorded["arcs"])
    if differences:
        raise ArcError(f"arcs.json does not match discovery.json: {'; '.join(differences)}. Rerun anark arcs")
    if not isinstance(recorded.get("confirmation"), list):
        raise ArcError("arcs.json holds no confirmation runs: rerun anark arcs")
    contradicted = [line.get("claim") for line in recorded["confirmation"] if line.get("agrees") is not True]
    if contradicted:
        raise ArcError(f"ngspice contradicted {len(contradicted)} claims of arcs.json ({'; '.join(contradicted)}):"
                       " mend discovery and rerun anark arcs")
    return recorded["arcs"]


def run_timing(kit, build, cell):
    discovery = load_json(build.discovery(cell), "discover")
    arcs = checked_arcs(discovery, load_json(build.arcs(cell), "arcs"))
    bench, library = open_bench(kit, build.netlist(cell), cell, discovery)
    with cell_pool(kit, build, cell) as pool:
        meter = Meter(pool)
        measured = []
        for arc in arcs:
            if asynchronous(discovery, arc["related_pin"]):
                (edge,) = arc["events"]
                index_1, index_2 = kit_index(library, cell, arc["pin"], arc["related_pin"], f"cell_{edge}")
                print(f"{cell}: {arc['related_pin']} to {arc['pin']} ({arc['timing_type']}) on"
                      f" {len(index_1)} by {len(index_2)} points")
                measured.append(measure_asynchronous_arc(
                    pool, bench, discovery, arc, index_1, index_2, BOUND_PCT, BOUND_PS))
                continue
            index_1, index_2 = kit_index(library, cell, arc["pin"], arc["related_pin"], "cell_rise")
            print(f"{cell}: {arc['related_pin']} to {arc['pin']} on {len(index_1)} by {len(index_2)} points")
            measured.append(measure_arc(pool, bench, arc, index_1, index_2, BOUND_PCT, BOUND_PS))
        meter.close("delay")
        capacitance = measure_capacitance(pool, bench, discovery, CAPACITANCE_LOAD)
        meter.close("capacitance")
    save_json(build.tables(cell), {"cell": cell, "arcs": measured, "capacitance": capacitance, **meter.record()})
    return 0


def constraint_setup(kit, build, cell):
    """The constraint bench: every output loaded with the first load of the kit's clock-to-output index."""
    discovery = load_json(build.discovery(cell), "discover")
    bench, library = open_bench(kit, build.netlist(cell), cell, discovery)
    output = discovery["outputs"][0]
    clock = next(pin for pin in discovery["inputs"] if discovery["pins"][pin]["role"] == "clock")
    load = kit_index(library, cell, output, clock, "cell_rise")[1][0] * FF
    return Constraints(bench, discovery, load), library


def kind_index(profile, library, cell, kind):
    """The slews of one kind's table in ps: the sample grid, or the kit's index of the same group."""
    if profile == "sample":
        return SAMPLE_GRID, SAMPLE_GRID
    return kit_index(library, cell, kind.pin, kind.related_pin, kind.table, timing_type=kind.timing_type)


def grid_tables(pool, profile, constraints, library, cell, kinds, name):
    """Tables of two axes of several kinds, searched together on each grid that the kit gives them."""
    groups = {}
    for kind in kinds:
        index = kind_index(profile, library, cell, kind)
        groups.setdefault((tuple(index[0]), tuple(index[1])), []).append(kind)
    entries, count = [], 0
    for (index_1, index_2), members in sorted(groups.items()):
        print(f"{cell}: {name.replace('_', ' ')} of {len(members)} tables on {len(index_1)} by {len(index_2)} slews")
        found, used = kind_tables(pool, constraints, members, list(index_1), list(index_2))
        entries += found
        count += used
    return entries, count


def one_axis_tables(pool, profile, constraints, library, cell, kinds):
    """Pulse width tables of several kinds, which must share one index."""
    found = {tuple(kind_index(profile, library, cell, kind)[0]) for kind in kinds}
    if len(found) != 1:
        raise ArcError(f"{cell}: the pulse widths of {', '.join(kind.pin for kind in kinds)} have different indices")
    index = list(found.pop())
    print(f"{cell}: pulse width of {len(kinds)} tables on {len(index)} slews")
    return pulse_tables(pool, constraints, kinds, index)


def asynchronous_tables(pool, meter, profile, constraints, library, cell):
    """Recovery, removal, the checks between clear and preset, and their pulse widths."""
    entries, trials = [], {}
    for name, family in (("recovery_removal", release_kinds), ("non_seq", non_seq_kinds)):
        found, trials[name] = grid_tables(pool, profile, constraints, library, cell, family(constraints), name)
        entries += found
        meter.close(name)
    found, trials["asynchronous_pulse"] = one_axis_tables(pool, profile, constraints, library, cell,
                                                          pulse_kinds(constraints))
    meter.close("asynchronous_pulse")
    return entries + found, trials


def rounded(entries):
    for entry in entries:
        for table in entry["tables"].values():
            rows = table["values"]
            if rows and isinstance(rows[0], list):
                table["values"] = [[round(value, CONSTRAINT_DIGITS) for value in row] for row in rows]
            else:
                table["values"] = [round(value, CONSTRAINT_DIGITS) for value in rows]
    return entries


def run_constraints(kit, build, cell, profile):
    out = build.constraints(cell, profile)
    reason = unsupported(load_json(build.discovery(cell), "discover"))
    if reason:
        print(f"{cell}: no constraint tables, because {reason}")
        save_json(out, {"cell": cell, "profile": profile, "entries": [], "not_built": reason, "kinds": {}})
        return 0
    constraints, library = constraint_setup(kit, build, cell)
    with cell_pool(kit, build, cell) as pool:
        meter = Meter(pool)
        entries, grid_trials = grid_tables(pool, profile, constraints, library, cell,
                                           setup_hold_kinds(constraints), "setup_and_hold")
        meter.close("setup_hold")
        pulses, pulse_trials = one_axis_tables(pool, profile, constraints, library, cell,
                                               clock_pulse_kinds(constraints))
        meter.close("min_pulse_width")
        trials = {"setup_hold": grid_trials, "min_pulse_width": pulse_trials}
        if constraints.asserted:
            more, counts = asynchronous_tables(pool, meter, profile, constraints, library, cell)
            entries += more
            trials.update(counts)
    entries = rounded(entries + pulses)
    contradictions = consistency_misses(entries)
    entries = state_groups(constraints, entries)
    for entry in entries:
        for name, table in sorted(entry["tables"].items()):
            rows = table["values"] if "index_2" in table else [table["values"]]
            flat = [value for row in rows for value in row]
            where = f" when {entry['when']}" if entry.get("when") else ""
            print(f"  {entry['timing_type']} {entry['pin']} {name}{where}: {min(flat):.2f} to {max(flat):.2f} ps")
    save_json(out, {
        "cell": cell, "profile": profile, "entries": entries,
        "trials": trials, "contradictions": contradictions, **meter.record(),
    })
    for line in contradictions:
        print(f"{cell}: {line}")
    return 1 if contradictions else 0


def run_gate(kit, build, cell, profile):
    out = build.gate(cell, profile)
    measured = load_json(build.constraints(cell, profile), "constraints")
    if "not_built" in measured:
        print(f"{cell}: the constraint gate has nothing to judge, because {measured['not_built']}")
        save_json(out, {
            "cell": cell, "profile": profile, "items": [], "worst": [], "misses": 0,
            "not_built": measured["not_built"], "kinds": {},
        })
        return 0
    constraints, _ = constraint_setup(kit, build, cell)
    with cell_pool(kit, build, cell) as pool:
        meter = Meter(pool)
        items = gate_points(pool, constraints, measured["entries"])
        meter.close("constraint_gate")
    print_items(cell, items)
    misses = [item for item in items if not item["passes"]]
    save_json(out, {
        "cell": cell, "profile": profile, "items": items, "worst": worst_by_table(items),
        "misses": len(misses), **meter.record(),
    })
    if misses:
        print(f"{cell}: {len(misses)} of {len(items)} gate points miss the 3 ps bound")
        return 1
    return 0


def print_items(cell, items):
    for item in items:
        print(f"{'pass' if item['passes'] else 'MISS'}: {cell} {item['timing_type']} {item['pin']} {item['table']}{group_text(item)}"
              f" at {point_text(item)} ps: table {item['table_ps']:.2f} ps,"
              f" direct {item['direct_ps']:.2f} ps, error {item['error_ps']:+.2f} ps")


def run_fixed(kit, build, cell, library_path):
    """The fixed points of a cell outside the sample, from the committed library, searched directly."""
    from anark.formats import read_liberty

    points = FIXED_POINTS.get(cell)
    if not points:
        raise FixedError(f"{cell} has no fixed constraint points")
    library = read_liberty(library_path)
    constraints, _ = constraint_setup(kit, build, cell)
    kinds = all_kinds(constraints)
    items = []
    for entry, point in fixed_entries(library, cell, points, constraints):
        items += gate_items([entry], kinds, point, grid=True)
    with cell_pool(kit, build, cell) as pool:
        meter = Meter(pool)
        items = measure_items(pool, constraints, kinds, items)
        meter.close("fixed_points")
    print_items(cell, items)
    misses = [item for item in items if not item["passes"]]
    save_json(build.cell(cell) / "fixed.json", {
        "cell": cell, "library": str(library_path), "items": items, "misses": len(misses), **meter.record(),
    })
    if misses:
        print(f"{cell}: {len(misses)} of {len(items)} fixed points miss the 3 ps bound")
        return 1
    print(f"{cell}: {len(items)} fixed points within the 3 ps bound of the committed library")
    return 0
