"""Anark command line"""

import argparse
import json
import os
import sys
import time
from pathlib import Path

from anark import __version__
from anark.kit import KitError, kit as open_kit

BUILD = Path("build")
BOUND_PCT = 5.0
ASYNCHRONOUS = ("clear", "preset")
BOUND_PS = 2.0


def cell_dir(cell):
    path = BUILD / "cells" / cell
    path.mkdir(parents=True, exist_ok=True)
    return path


def load_json(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: run the stage that writes it first")
    return json.loads(path.read_text())


def save_json(path, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    print(f"wrote {path}")


def simulated_netlist(cell):
    return BUILD / "netlists" / f"{cell}.sp"


def read_simulated(cell):
    from anark.netlist import read_cell

    return read_cell(simulated_netlist(cell), cell)


def make_pool(kit, cell):
    from anark.spice import Cache, Pool

    cache = Cache(BUILD / "cache" / f"{cell}.{kit.corner.name}.sqlite", kit.models, kit.osdi)
    return Pool(kit.models, kit.osdi, BUILD / "run" / cell, cache=cache)


def make_bench(kit, cell, discovery):
    from anark.liberty import header, read_liberty
    from anark.timing.bench import Bench, Thresholds

    library = read_liberty(kit.seq_liberty)
    thresholds = Thresholds.from_header(header(library))
    bench = Bench(read_simulated(cell), simulated_netlist(cell), kit.corner, thresholds, discovery["inputs"])
    return bench, library


class Meter:
    """Decks, cache hits and core-seconds of each table kind."""

    def __init__(self, pool):
        self.pool = pool
        self.kinds = {}
        self._mark()

    def _mark(self):
        self.last = dict(self.pool.stats)
        self.time = time.time()

    def close(self, kind):
        now = dict(self.pool.stats)
        counts = {key: round(now[key] - self.last[key], 2) for key in now}
        counts["wall_seconds"] = round(time.time() - self.time, 1)
        self.kinds[kind] = counts
        self._mark()


# stages

def command_netlist(args, kit):
    from anark.netlist import read_cell, write_simulated

    read_cell(kit.netlist, args.cell)
    write_simulated(kit.netlist, args.cell, simulated_netlist(args.cell))
    print(f"wrote {simulated_netlist(args.cell)}")


def command_discover(args, kit):
    from anark.discover import discover

    found = discover(read_simulated(args.cell))
    save_json(cell_dir(args.cell) / "discovery.json", found)


def command_arcs(args, kit):
    from anark.arcs import derive
    from anark.arcs.confirm import confirm

    discovery = load_json(cell_dir(args.cell) / "discovery.json")
    derived = derive(discovery)
    bench, library = make_bench(kit, args.cell, discovery)
    pool = make_pool(kit, args.cell)
    started = time.time()
    meter = Meter(pool)
    report = confirm(pool, bench, discovery, derived)
    meter.close("confirmation")
    save_json(cell_dir(args.cell) / "arcs.json", {
        "arcs": derived["arcs"], "rejected": derived["rejected"], "confirmation": report,
        "stats": dict(pool.stats), "kinds": meter.kinds, "seconds": round(time.time() - started, 1),
    })
    return 1 if report_fails(report) else 0


def report_fails(report):
    bad = [line for line in report if not line["agrees"]]
    for line in report:
        print(f"{'agrees' if line['agrees'] else 'CONTRADICTED'}: {line['claim']}: {line['seen']}")
    if bad:
        print(f"{len(bad)} of {len(report)} claims contradicted by ngspice")
    return bool(bad)


def command_confirm(args, kit):
    from anark.arcs import derive
    from anark.arcs.confirm import confirm

    discovery = load_json(cell_dir(args.cell) / "discovery.json")
    derived = derive(discovery)
    if args.arc:
        related, _, output = args.arc.partition(":")
        derived["arcs"] = [arc for arc in derived["arcs"] if arc["related_pin"] == related and arc["pin"] == output]
        derived["rejected"] = [pair for pair in derived["rejected"] if pair["related_pin"] == related and pair["pin"] == output]
        if not derived["arcs"] and not derived["rejected"]:
            print(f"no claim about {args.arc} in the discovery of {args.cell}")
            return 1
    bench, _ = make_bench(kit, args.cell, discovery)
    report = confirm(make_pool(kit, args.cell), bench, discovery, derived)
    return 1 if report_fails(report) else 0


def command_timing(args, kit):
    from anark.liberty import kit_index
    from anark.timing.capacitance import capacitance_deck, read_capacitance
    from anark.arcs import side_sets
    from anark.timing.delay import TABLES, arc_deck, read_point
    from anark.timing.refine import refine
    from anark.timing.stimulus import PS
    from anark.timing.bench import FF

    discovery = load_json(cell_dir(args.cell) / "discovery.json")
    arcs = load_json(cell_dir(args.cell) / "arcs.json")
    bench, library = make_bench(kit, args.cell, discovery)
    pool = make_pool(kit, args.cell)
    started = time.time()
    meter = Meter(pool)
    measured = []
    for arc in arcs["arcs"]:
        if discovery["pins"][arc["related_pin"]]["role"] in ASYNCHRONOUS:
            print(f"{args.cell}: {arc['related_pin']} to {arc['pin']} is asynchronous and not measured yet")
            continue
        index_1, index_2 = kit_index(library, args.cell, arc["pin"], arc["related_pin"], "cell_rise")
        print(f"{args.cell}: {arc['related_pin']} to {arc['pin']} on {len(index_1)} by {len(index_2)} points")

        sets = side_sets(arc)
        if len(sets) > 1:
            print(f"  {len(sets)} side states, the slowest kept at each point")

        def measure(points, arc=arc, sets=sets):
            decks, meta = [], []
            for slew, load in points:
                for events in sets:
                    deck, edges, marks = arc_deck(bench, arc, slew * PS, load * FF, events)
                    decks.append(deck)
                    meta.append((edges, marks))
            results = pool.run(decks)
            found = [read_point(bench, arc["pin"], edges, marks, result.measures) for (edges, marks), result in zip(meta, results)]
            width = len(sets)
            return [
                {name: max(item[name] for item in found[start:start + width]) for name in TABLES}
                for start in range(0, len(found), width)
            ]

        refined = refine(measure, index_1, index_2, TABLES, BOUND_PCT, BOUND_PS)
        print(f"  added {refined.added[0]} slews and {refined.added[1]} loads, {len(refined.misses)} misses left")
        measured.append({
            "related_pin": arc["related_pin"], "pin": arc["pin"],
            "timing_type": arc["timing_type"], "timing_sense": arc["timing_sense"],
            "index_1": refined.index_1, "index_2": refined.index_2, "tables": refined.tables,
            "added": refined.added,
            "misses": [
                {"table": miss.table, "slew_ps": miss.point[0], "load_ff": miss.point[1],
                 "measured_ps": miss.measured, "interpolated_ps": miss.interpolated}
                for miss in refined.misses
            ],
            "max_capacitance": max(index_2),
        })

    meter.close("delay")
    capacitance = {}
    jobs = [capacitance_deck(bench, discovery, pin, 1.44 * FF) for pin in discovery["inputs"]]
    results = pool.run([deck for deck, _ in jobs])
    for pin, (_, marks), result in zip(discovery["inputs"], jobs, results):
        capacitance[pin] = read_capacitance(bench, marks, result.measures)
        print(f"{args.cell}: {pin} capacitance {capacitance[pin]['capacitance']:.4f} fF")

    meter.close("capacitance")
    save_json(cell_dir(args.cell) / "tables.json", {
        "cell": args.cell, "arcs": measured, "capacitance": capacitance,
        "stats": dict(pool.stats), "kinds": meter.kinds, "seconds": round(time.time() - started, 1),
    })


# the request's 5, 20, 80 and 320 ps, with the midpoint of the last interval, where hold bends most
SAMPLE_GRID = [5.0, 20.0, 80.0, 200.0, 320.0]


def constraint_setup(kit, args):
    from anark.liberty import kit_index
    from anark.timing.bench import FF
    from anark.timing.constraint import Constraints

    discovery = load_json(cell_dir(args.cell) / "discovery.json")
    bench, library = make_bench(kit, args.cell, discovery)
    output = discovery["outputs"][0]
    clock = next(pin for pin in discovery["inputs"] if discovery["pins"][pin]["role"] == "clock")
    load = kit_index(library, args.cell, output, clock, "cell_rise")[1][0] * FF
    return Constraints(bench, discovery, load), library, make_pool(kit, args.cell)


def command_constraints(args, kit):
    from anark.liberty import kit_index
    from anark.timing.constraint import grid_tables, pulse_tables

    from anark.timing.constraint import unsupported

    reason = unsupported(load_json(cell_dir(args.cell) / "discovery.json"))
    if reason:
        print(f"{args.cell}: no constraint tables, because {reason}")
        save_json(cell_dir(args.cell) / f"constraints.{args.profile}.json", {
            "cell": args.cell, "profile": args.profile, "entries": [], "not_built": reason, "kinds": {},
        })
        return 0
    constraints, library, pool = constraint_setup(kit, args)
    started = time.time()
    meter = Meter(pool)
    if args.profile == "sample":
        index_1 = index_2 = pulse_index = SAMPLE_GRID
    else:
        prefix = "rising" if constraints.active == "rise" else "falling"
        index_1, index_2 = kit_index(library, args.cell, constraints.data[0], constraints.clock,
                                     "rise_constraint", timing_type=f"setup_{prefix}")
        pulse_index, _ = kit_index(library, args.cell, constraints.clock, constraints.clock,
                                   "rise_constraint", timing_type="min_pulse_width")
    print(f"{args.cell}: setup and hold on {len(index_1)} by {len(index_2)} slews, pulse width on {len(pulse_index)}")
    entries, grid_trials = grid_tables(pool, constraints, index_1, index_2)
    meter.close("setup_hold")
    pulse, pulse_trials = pulse_tables(pool, constraints, pulse_index)
    meter.close("min_pulse_width")
    entries.append(pulse)
    for entry in entries:
        for name, table in sorted(entry["tables"].items()):
            rows = table["values"] if "index_2" in table else [table["values"]]
            flat = [value for row in rows for value in row]
            print(f"  {entry['timing_type']} {entry['pin']} {name}: {min(flat):.2f} to {max(flat):.2f} ps")
    save_json(cell_dir(args.cell) / f"constraints.{args.profile}.json", {
        "cell": args.cell, "profile": args.profile, "entries": entries,
        "trials": {"setup_hold": grid_trials, "min_pulse_width": pulse_trials},
        "stats": dict(pool.stats), "kinds": meter.kinds, "seconds": round(time.time() - started, 1),
    })


def command_gate(args, kit):
    from anark.timing.gate import run_gate, worst_by_table

    measured = load_json(cell_dir(args.cell) / f"constraints.{args.profile}.json")
    if "not_built" in measured:
        print(f"{args.cell}: the constraint gate has nothing to judge, because {measured['not_built']}")
        save_json(cell_dir(args.cell) / f"gate.{args.profile}.json", {
            "cell": args.cell, "profile": args.profile, "items": [], "worst": [], "misses": 0,
            "not_built": measured["not_built"], "kinds": {},
        })
        return 0
    constraints, _, pool = constraint_setup(kit, args)
    started = time.time()
    meter = Meter(pool)
    items = run_gate(pool, constraints, measured["entries"])
    meter.close("constraint_gate")
    for item in items:
        print(f"{'pass' if item['passes'] else 'MISS'}: {args.cell} {item['timing_type']} {item['pin']} {item['table']}"
              f" at {item['constrained_ps']:g}/{item['related_ps']:g} ps: table {item['table_ps']:.2f} ps,"
              f" direct {item['direct_ps']:.2f} ps, error {item['error_ps']:+.2f} ps")
    misses = [item for item in items if not item["passes"]]
    save_json(cell_dir(args.cell) / f"gate.{args.profile}.json", {
        "cell": args.cell, "profile": args.profile, "items": items, "worst": worst_by_table(items),
        "misses": len(misses), "stats": dict(pool.stats), "kinds": meter.kinds, "seconds": round(time.time() - started, 1),
    })
    if misses:
        print(f"{args.cell}: {len(misses)} of {len(items)} gate points miss the 3 ps bound")
        return 1
    return 0


def command_liberty(args, kit):
    from anark.liberty.build import cell_record, write_cell

    discovery = load_json(cell_dir(args.cell) / "discovery.json")
    tables = load_json(cell_dir(args.cell) / "tables.json")
    constraints = load_json(cell_dir(args.cell) / f"constraints.{args.profile}.json")
    gate = load_json(cell_dir(args.cell) / f"gate.{args.profile}.json")
    misses = [(arc["related_pin"], arc["pin"], miss) for arc in tables["arcs"] for miss in arc["misses"]]
    gate_misses = [item for item in gate["items"] if not item["passes"]]
    out = BUILD / "lib" / args.profile / "cells" / f"{args.cell}.lib"
    if gate_misses:
        if out.exists():
            out.unlink()
        for item in gate_misses:
            print(f"{args.cell}: {item['timing_type']} {item['pin']} {item['table']} misses the constraint gate at"
                  f" {item['constrained_ps']:g}/{item['related_ps']:g} ps by {item['error_ps']:+.2f} ps")
        print(f"{args.cell} is left out of the {args.profile} library")
        return 1
    if misses:
        if out.exists():
            out.unlink()
        for related, pin, miss in misses:
            print(f"{args.cell}: {related} to {pin} {miss['table']} misses at {miss['slew_ps']:g} ps, {miss['load_ff']:g} fF:"
                  f" measured {miss['measured_ps']:.2f} ps, table gives {miss['interpolated_ps']:.2f} ps")
        print(f"{args.cell} is left out of the {args.profile} library")
        return 0
    from anark.liberty import read_liberty

    library = read_liberty(kit.seq_liberty)
    record = cell_record(kit, discovery, tables, constraints["entries"], library)
    write_cell(kit, record, out, args.profile, library)
    print(f"wrote {out}")


def command_compare(args, kit):
    from anark.arcs.compare import findings, kit_cell, timing_arcs, write_findings
    from anark.liberty import read_liberty

    discovery = load_json(cell_dir(args.cell) / "discovery.json")
    written = BUILD / "lib" / args.profile / "cells" / f"{args.cell}.lib"
    if not written.is_file():
        raise FileNotFoundError(f"{written} is missing: the cell has no written Liberty to compare")
    ours = timing_arcs(kit_cell(read_liberty(written), args.cell))
    lines = findings(args.cell, discovery, read_liberty(kit.seq_liberty), ours)
    out = write_findings(cell_dir(args.cell) / f"findings.{args.profile}.txt", lines)
    for line in lines:
        print(line)
    print(f"{args.cell}: {len(lines)} findings against the kit, in {out}")


def command_findings(args, kit):
    stamp = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
    lines = [
        f"# Differences from the kit's {kit.seq_liberty.name}, one a line, written by anark findings"
        f" (anark {__version__}) on {stamp} from the {args.profile} build. Behaviour is compared by"
        " replaying every discovered event through the kit's Liberty model, and arcs by pin, related pin,"
        " timing type, sense and when.",
    ]
    for cell in args.cells:
        path = cell_dir(cell) / f"findings.{args.profile}.txt"
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing: run anark compare {cell} first")
        found = path.read_text().splitlines()
        lines += found if found else [f"{cell}: no difference"]
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    print(f"wrote {out}, {len(lines) - 1} lines")


def command_merge(args, kit):
    from anark.liberty.build import merge

    out = merge(kit, BUILD / "lib" / args.profile, args.profile, args.cells)
    print(f"wrote {out}")


STAGE_FILES = ("arcs.json", "tables.json", "constraints.{profile}.json", "gate.{profile}.json")


def kind_rows(cells, profile):
    rows = []
    for cell in cells:
        for name in STAGE_FILES:
            data = load_json(BUILD / "cells" / cell / name.format(profile=profile))
            if "kinds" not in data:
                raise KeyError(f"{cell} {name} has no per-kind counts: rebuild it")
            for kind, counts in data["kinds"].items():
                rows.append((cell, kind, counts))
    return rows


def kind_table(rows):
    lines = [
        "| Cell | Table kind | Decks run | Cache hits | Core-seconds | Wall seconds |",
        "| --- | --- | --- | --- | --- | --- |",
    ]
    for cell, kind, counts in rows:
        lines.append(f"| {cell} | {kind} | {counts['decks_run']:.0f} | {counts['cache_hits']:.0f} |"
                     f" {counts['core_seconds']:.0f} | {counts['wall_seconds']:.0f} |")
    totals = {}
    for cell, _, counts in rows:
        total = totals.setdefault(cell, [0, 0.0])
        total[0] += counts["decks_run"]
        total[1] += counts["core_seconds"]
    for cell, (decks, seconds) in totals.items():
        lines.append(f"| {cell} | all | {decks:.0f} | | {seconds:.0f} | |")
    return lines


def command_stats(args, kit):
    print("\n".join(kind_table(kind_rows(args.cells, args.profile))))


def command_gate_report(args, kit):
    stamp = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
    lines = [
        "# Constraint gate",
        "",
        f"Written by `anark gate-report` (anark {__version__}) on {stamp} from the {args.profile} build"
        " in `build/cells/`. Each setup and hold table is interpolated at the fixed off-grid slew pairs"
        " of the gate and compared with a direct bisection by the same criterion. The bound is 3 ps."
        f"{' ' + args.run if args.run else ''}",
        "",
        "| Cell | Check | Table | Worst point (constrained/related ps) | Table (ps) | Direct (ps) | Error (ps) | Verdict |",
        "| --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for cell in args.cells:
        gate = load_json(BUILD / "cells" / cell / f"gate.{args.profile}.json")
        if "not_built" in gate:
            lines.append(f"| {cell} | none | | | | | | nothing to judge: {gate['not_built']} |")
        for item in gate["worst"]:
            lines.append(
                f"| {cell} | {item['timing_type']} {item['pin']} | {item['table']} |"
                f" {item['constrained_ps']:g}/{item['related_ps']:g} | {item['table_ps']:.2f} |"
                f" {item['direct_ps']:.2f} | {item['error_ps']:+.2f} | {'pass' if item['passes'] else 'miss'} |"
            )
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"wrote {out}")


def command_bench(args, kit):
    from anark.timing.bench_run import speedup

    rows = kind_rows(args.cells, args.profile)
    workers = args.workers or len(os.sched_getaffinity(0))
    measured = speedup(kit, args.cells[0], workers, BUILD / "bench")
    stamp = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
    lines = [
        "# Benchmark",
        "",
        f"Written by `anark bench`, the command behind `make bench` (anark {__version__}), on {stamp}, on a machine with"
        f" {len(os.sched_getaffinity(0))} usable cores. The first table is read from the"
        f" {args.profile} build in `build/cells/`, as the stages counted it. The second comes from"
        f" {measured['decks']} decks of {args.cells[0]} run afresh with no cache.{' ' + args.run if args.run else ''}",
        "",
        *kind_table(rows),
        "",
        "| Workers | Decks | Wall seconds | Core-seconds | Speed-up | Cache hits on a second pass |",
        "| --- | --- | --- | --- | --- | --- |",
    ]
    for run in measured["runs"]:
        lines.append(f"| {run['workers']} | {measured['decks']} | {run['wall']:.1f} | {run['core']:.1f} |"
                     f" {measured['runs'][0]['wall'] / run['wall']:.2f} | {run['hits']} of {measured['decks']} |")
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"wrote {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="anark", description="Characterise ASAP7 sequential cells")
    parser.add_argument("--version", action="version", version=__version__)
    parser.add_argument("--kit", default="asap7")
    parser.add_argument("--flavour", default="R")
    parser.add_argument("--corner", default="tt")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("netlist", "discover", "arcs", "timing"):
        commands.add_parser(name).add_argument("cell")
    for name in ("constraints", "gate"):
        command = commands.add_parser(name)
        command.add_argument("cell")
        command.add_argument("--profile", default="sample", choices=("sample", "full"))
    confirm = commands.add_parser("confirm")
    confirm.add_argument("cell")
    confirm.add_argument("--arc", help="RELATED:PIN, for instance CLK:QN")
    liberty = commands.add_parser("liberty")
    liberty.add_argument("cell")
    liberty.add_argument("--profile", default="sample", choices=("sample", "full"))
    merge = commands.add_parser("merge")
    merge.add_argument("--profile", default="sample")
    merge.add_argument("cells", nargs="+")
    stats = commands.add_parser("stats")
    stats.add_argument("cells", nargs="+")
    stats.add_argument("--profile", default="sample", choices=("sample", "full"))
    bench = commands.add_parser("bench")
    bench.add_argument("cells", nargs="+")
    bench.add_argument("--profile", default="sample", choices=("sample", "full"))
    bench.add_argument("--workers", type=int, default=0)
    bench.add_argument("--out", default="reports/bench.md")
    bench.add_argument("--run", default="", help="a sentence naming the build that the counts come from")
    compare = commands.add_parser("compare")
    compare.add_argument("cell")
    compare.add_argument("--profile", default="full", choices=("sample", "full"))
    found = commands.add_parser("findings")
    found.add_argument("cells", nargs="+")
    found.add_argument("--profile", default="full", choices=("sample", "full"))
    found.add_argument("--out", default="reports/findings.txt")
    gate_report = commands.add_parser("gate-report")
    gate_report.add_argument("cells", nargs="+")
    gate_report.add_argument("--profile", default="sample", choices=("sample", "full"))
    gate_report.add_argument("--out", default="reports/constraint-gate.md")
    gate_report.add_argument("--run", default="", help="a sentence naming the build that the gate ran in")
    args = parser.parse_args(argv)

    try:
        kit = open_kit(args.kit, args.flavour, args.corner).check()
    except KitError as error:
        print(f"anark: {error}", file=sys.stderr)
        return 2
    handler = globals()[f"command_{args.command.replace('-', '_')}"]
    try:
        return handler(args, kit) or 0
    except Exception as error:
        from anark.netlist import NetlistError

        from anark.arcs.compare import CompareError

        known = (NetlistError, FileNotFoundError, KitError, CompareError)
        try:
            from anark.discover import DiscoveryError
            from anark.spice import SimulationError
            known += (DiscoveryError, SimulationError)
        except ImportError:
            pass
        if isinstance(error, known):
            print(f"anark {args.command}: {error}", file=sys.stderr)
            return 1
        raise


if __name__ == "__main__":
    sys.exit(main())
