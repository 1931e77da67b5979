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
    report = confirm(pool, bench, discovery, derived)
    save_json(cell_dir(args.cell) / "arcs.json", {
        "arcs": derived["arcs"], "rejected": derived["rejected"], "confirmation": report,
        "stats": dict(pool.stats), "seconds": round(time.time() - started, 1),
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
    from anark.timing.delay import TABLES, arc_deck, read_point
    from anark.timing.refine import refine
    from anark.timing.stimulus import PS
    from anark.timing.bench import FF

    discovery = load_json(cell_dir(args.cell) / "discovery.json")
    arcs = load_json(cell_dir(args.cell) / "arcs.json")
    bench, library = make_bench(kit, args.cell, discovery)
    pool = make_pool(kit, args.cell)
    started = time.time()
    measured = []
    for arc in arcs["arcs"]:
        index_1, index_2 = kit_index(library, args.cell, arc["pin"], arc["related_pin"], "cell_rise")
        print(f"{args.cell}: {arc['related_pin']} to {arc['pin']} on {len(index_1)} by {len(index_2)} points")

        def measure(points, arc=arc):
            decks, meta = [], []
            for slew, load in points:
                deck, edges, marks = arc_deck(bench, arc, slew * PS, load * FF)
                decks.append(deck)
                meta.append((edges, marks))
            results = pool.run(decks)
            return [read_point(bench, arc["pin"], edges, marks, result.measures) for (edges, marks), result in zip(meta, results)]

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

    capacitance = {}
    for pin in discovery["inputs"]:
        deck, marks = capacitance_deck(bench, discovery, pin, 1.44 * FF)
        result = pool.run([deck])[0]
        capacitance[pin] = read_capacitance(bench, marks, result.measures)
        print(f"{args.cell}: {pin} capacitance {capacitance[pin]['capacitance']:.4f} fF")

    stats = dict(pool.stats)
    save_json(cell_dir(args.cell) / "tables.json", {
        "cell": args.cell, "arcs": measured, "capacitance": capacitance,
        "stats": stats, "seconds": round(time.time() - started, 1),
    })


def command_liberty(args, kit):
    from anark.liberty.build import cell_record, write_cell

    discovery = load_json(cell_dir(args.cell) / "discovery.json")
    tables = load_json(cell_dir(args.cell) / "tables.json")
    misses = [(arc["related_pin"], arc["pin"], miss) for arc in tables["arcs"] for miss in arc["misses"]]
    out = BUILD / "lib" / args.profile / "cells" / f"{args.cell}.lib"
    if misses:
        if out.exists():
            out.unlink()
        for related, pin, miss in misses:
            print(f"{args.cell}: {related} to {pin} {miss['table']} misses at {miss['slew_ps']:g} ps, {miss['load_ff']:g} fF:"
                  f" measured {miss['measured_ps']:.2f} ps, table gives {miss['interpolated_ps']:.2f} ps")
        print(f"{args.cell} is left out of the {args.profile} library")
        return 0
    record = cell_record(kit, discovery, tables)
    write_cell(kit, record, out, args.profile)
    print(f"wrote {out}")


def command_merge(args, kit):
    from anark.liberty.build import merge

    out = merge(kit, BUILD / "lib" / args.profile, args.profile, args.cells)
    print(f"wrote {out}")


def command_stats(args, kit):
    print("| Cell | Stage | Decks run | Cache hits | Core-seconds | Wall seconds |")
    print("| --- | --- | --- | --- | --- | --- |")
    for cell in args.cells:
        for stage in ("arcs", "tables"):
            data = load_json(BUILD / "cells" / cell / f"{stage}.json")
            stats = data["stats"]
            print(f"| {cell} | {stage} | {stats['decks_run']} | {stats['cache_hits']} |"
                  f" {stats['core_seconds']:.0f} | {data['seconds']:.0f} |")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="anark", description="Characterise ASAP7 sequential cells")
    parser.add_argument("--version", action="version", version=__version__)
    parser.add_argument("--kit", default="asap7")
    parser.add_argument("--flavour", default="R")
    parser.add_argument("--corner", default="tt")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("netlist", "discover", "arcs", "timing"):
        commands.add_parser(name).add_argument("cell")
    confirm = commands.add_parser("confirm")
    confirm.add_argument("cell")
    confirm.add_argument("--arc", help="RELATED:PIN, for instance CLK:QN")
    liberty = commands.add_parser("liberty")
    liberty.add_argument("cell")
    liberty.add_argument("--profile", default="sample")
    merge = commands.add_parser("merge")
    merge.add_argument("--profile", default="sample")
    merge.add_argument("cells", nargs="+")
    commands.add_parser("stats").add_argument("cells", nargs="+")
    args = parser.parse_args(argv)

    try:
        kit = open_kit(args.kit, args.flavour, args.corner).check()
    except KitError as error:
        print(f"anark: {error}", file=sys.stderr)
        return 2
    handler = globals()[f"command_{args.command}"]
    try:
        return handler(args, kit) or 0
    except Exception as error:
        from anark.netlist import NetlistError

        known = (NetlistError, FileNotFoundError, KitError)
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
