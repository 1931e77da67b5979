"""Arc and confirmation stages"""

from anark.arcs import derive
from anark.arcs.compare import CompareError, findings, kit_cell, timing_arcs, write_findings
from anark.arcs.confirm import confirm
from anark.files import load_json, save_json
from anark.formats import read_liberty
from anark.spice.meter import Meter, cell_pool
from anark.testbench import open_bench


def report_fails(report):
    """Print every claim's verdict and tell whether any was contradicted."""
    bad = [line for line in report if not line["agrees"]]
    for line in report:
        print(f"{'agrees' if line['agrees'] else 'CONTRADICTED'}: {line['claim']}: {line['seen']}")
    if bad:
        print(f"{len(bad)} of {len(report)} claims contradicted by ngspice")
    return bool(bad)


def run_arcs(kit, build, cell):
    discovery = load_json(build.discovery(cell), "discover")
    derived = derive(discovery)
    bench, _ = open_bench(kit, build.netlist(cell), cell, discovery)
    with cell_pool(kit, build, cell) as pool:
        meter = Meter(pool)
        report = confirm(pool, bench, discovery, derived)
        meter.close("confirmation")
    save_json(build.arcs(cell), {
        "arcs": derived["arcs"], "rejected": derived["rejected"], "confirmation": report, **meter.record(),
    })
    return 1 if report_fails(report) else 0


def run_confirm(kit, build, cell, arc=None):
    discovery = load_json(build.discovery(cell), "discover")
    derived = derive(discovery)
    if arc:
        related, _, output = arc.partition(":")
        derived["arcs"] = [item for item in derived["arcs"] if item["related_pin"] == related and item["pin"] == output]
        derived["rejected"] = [pair for pair in derived["rejected"] if pair["related_pin"] == related and pair["pin"] == output]
        if not derived["arcs"] and not derived["rejected"]:
            print(f"no claim about {arc} in the discovery of {cell}")
            return 1
    bench, _ = open_bench(kit, build.netlist(cell), cell, discovery)
    with cell_pool(kit, build, cell) as pool:
        report = confirm(pool, bench, discovery, derived)
    return 1 if report_fails(report) else 0


def run_compare(kit, build, cell, profile):
    discovery = load_json(build.discovery(cell), "discover")
    written = build.cell_library(profile, cell)
    if not written.is_file():
        raise CompareError(f"{written} is missing: the cell has no written Liberty to compare")
    ours = timing_arcs(kit_cell(read_liberty(written), cell))
    lines = findings(cell, discovery, read_liberty(kit.seq_liberty), ours)
    out = write_findings(build.findings(cell, profile), lines)
    for line in lines:
        print(line)
    print(f"{cell}: {len(lines)} findings against the kit, in {out}")
    return 0
