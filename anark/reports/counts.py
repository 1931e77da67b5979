"""Deck counts, benchmark, constraint gate and findings reports"""

import os
import time

from anark import __version__
from anark.files import StageFileError, load_json, write_text
from anark.reports.search import search_sections
from anark.timing.bench_run import speedup
from anark.timing.gate import group_text, point_text

STAGE_FILES = ("arcs", "tables", "constraints", "gate")


def stamp():
    return time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())


def stage_file(build, cell, name, profile):
    if name == "arcs":
        return build.arcs(cell)
    if name == "tables":
        return build.tables(cell)
    if name == "constraints":
        return build.constraints(cell, profile)
    return build.gate(cell, profile)


def kind_rows(build, cells, profile):
    rows = []
    for cell in cells:
        for name in STAGE_FILES:
            path = stage_file(build, cell, name, profile)
            data = load_json(path)
            if "kinds" not in data:
                raise StageFileError(f"{path} has no per-kind counts: rebuild it")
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


def write_report(out, lines):
    path = write_text(out, "\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"wrote {path}")
    return path


def stats_report(build, cells, profile):
    print("\n".join(kind_table(kind_rows(build, cells, profile))))
    return 0


def against(item):
    related = item.get("related_pin")
    return f" against {related}" if related and related != item["pin"] else ""


def gate_report(build, cells, profile, out, run=""):
    lines = [
        "# Constraint gate",
        "",
        f"Written by `anark gate-report` (anark {__version__}) on {stamp()} from the {profile} build"
        " in `build/cells/`. Each setup, hold, recovery, removal and non-sequential table, and each"
        " pulse width table of a clear or preset pin, is interpolated at the fixed off-grid slews of the"
        " gate and compared with a direct search by the same criterion, a table written for a group of side"
        " states (its `when`) in every state of the group. The bound is 3 ps."
        f"{' ' + run if run else ''}",
        "",
        "| Cell | Check | Table | Worst point (constrained/related ps) | Table (ps) | Direct (ps) | Error (ps) | Verdict |",
        "| --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for cell in cells:
        gate = load_json(build.gate(cell, profile), "gate")
        if "not_built" in gate:
            lines.append(f"| {cell} | none | | | | | | nothing to judge: {gate['not_built']} |")
        for item in gate["worst"]:
            lines.append(
                f"| {cell} | {item['timing_type']} {item['pin']}{against(item)}{group_text(item)} | {item['table']} |"
                f" {point_text(item)} | {item['table_ps']:.2f} |"
                f" {item['direct_ps']:.2f} | {item['error_ps']:+.2f} | {'pass' if item['passes'] else 'miss'} |"
            )
    write_report(out, lines)
    return 0


def bench_report(kit, build, cells, profile, out, workers=0, run="", landed=None, log=None):
    """landed is (bench report, Liberty) of the build that the constraint search is compared with."""
    rows = kind_rows(build, cells, profile)
    cores = len(os.sched_getaffinity(0))
    search = search_sections(build, cells, profile, *landed, log, cores) if landed else []
    measured = speedup(kit, build, cells[0], workers or cores, build.root / "bench")
    lines = [
        "# Benchmark",
        "",
        f"Written by `anark bench`, the command behind `make bench` (anark {__version__}), on {stamp()}, on a machine with"
        f" {cores} usable cores. The first table is read from the"
        f" {profile} build in `build/cells/`, as the stages counted it. The second comes from"
        f" {measured['decks']} decks of {cells[0]} run afresh with no cache.{' ' + run if run else ''}",
        "",
        *kind_table(rows),
        "",
        "| Workers | Decks | Wall seconds | Core-seconds | Speed-up | Cache hits on a second pass |",
        "| --- | --- | --- | --- | --- | --- |",
    ]
    for result in measured["runs"]:
        lines.append(f"| {result['workers']} | {measured['decks']} | {result['wall']:.1f} | {result['core']:.1f} |"
                     f" {measured['runs'][0]['wall'] / result['wall']:.2f} | {result['hits']} of {measured['decks']} |")
    if search:
        lines += [""] + search
    write_report(out, lines)
    return 0


def findings_report(kit, build, cells, profile, out):
    lines = [
        f"# Differences from the kit's {kit.seq_liberty.name}, one a line, written by anark findings"
        f" (anark {__version__}) on {stamp()} from the {profile} build. Behaviour is compared by"
        " replaying every discovered event through the kit's Liberty model, and arcs by pin, related pin,"
        " timing type, sense and when.",
    ]
    for cell in cells:
        path = build.findings(cell, profile)
        if not path.is_file():
            raise StageFileError(f"{path} is missing: run anark compare {cell} first")
        found = path.read_text().splitlines()
        lines += found if found else [f"{cell}: no difference"]
    path = write_text(out, "\n".join(lines) + "\n")
    print(f"wrote {path}, {len(lines) - 1} lines")
    return 0
