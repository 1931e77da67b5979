"""Constraint search cost, limit moves and the CI projection"""

import re

from anark.errors import AnarkError
from anark.files import load_json
from anark.formats import read_liberty

SEARCH_KINDS = ("setup_hold", "min_pulse_width")
CHECK_TYPES = ("setup_rising", "setup_falling", "hold_rising", "hold_falling", "min_pulse_width")
STEP_LINE = re.compile(r"^== step (\S+) (started|ended) at (\d+)$")

# budgets on two cores, in minutes, of the parts not built yet (Anark architecture, Continuous integration)
PLANNED = {
    "current-source model, playback and Monte Carlo on DFFHQNx2": 9,
    "Yosys mapping, OpenSTA with SDF and SPEF, timed paths": 4,
    "fifth fault, the stage-length patch rebuilding DFFHQNx2's delay tables and model": 2,
}

class SearchReportError(AnarkError):
    pass


def landed_counts(path):
    """Decks of each search kind per cell from a landed bench report's table."""
    counts = {}
    for line in path.read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 6 and cells[1] in SEARCH_KINDS:
            try:
                counts[(cells[0], cells[1])] = {"decks": int(cells[2]), "core": float(cells[4]), "wall": float(cells[5])}
            except ValueError:
                raise SearchReportError(f"{path}: unreadable row {line.strip()!r}") from None
    if not counts:
        raise SearchReportError(f"{path} has no setup_hold or min_pulse_width rows")
    return counts


def constraint_tables(library, cell):
    """Every constraint table of a cell as {(pin, related, timing_type, table): flat values}."""
    found = {}
    group = library.subgroup("cell", cell)
    for pin in group.subgroups("pin"):
        for timing in pin.subgroups("timing"):
            timing_type = str(timing.attribute("timing_type", ""))
            if timing_type not in CHECK_TYPES:
                continue
            for name in ("rise_constraint", "fall_constraint"):
                table = timing.find(name)
                if table is not None:
                    values = [value for row in table.numbers("values") for value in row]
                    found[(pin.name, str(timing.attribute("related_pin")), timing_type, name)] = values
    return found


def largest_moves(built, landed, cells):
    """The largest move of each constraint table between each cell's built library and a landed one, worst first."""
    moves = []
    for cell in cells:
        new, old = constraint_tables(built[cell], cell), constraint_tables(landed, cell)
        if set(new) != set(old):
            raise SearchReportError(f"{cell}: the constraint tables differ, {sorted(set(new) ^ set(old))}")
        for key in sorted(new):
            if len(new[key]) != len(old[key]):
                raise SearchReportError(f"{cell} {key}: {len(new[key])} values against {len(old[key])}")
            shifts = [(abs(a - b), index, a, b) for index, (a, b) in enumerate(zip(new[key], old[key]))]
            move, index, a, b = max(shifts)
            moves.append({"cell": cell, "table": key, "move": move, "index": index, "new": a, "old": b})
    if not moves:
        raise SearchReportError("no constraint table to compare")
    return sorted(moves, key=lambda item: -item["move"])


def points(entries, kind):
    """Constraint points of one search kind in a constraints stage record."""
    count = 0
    for entry in entries:
        is_pulse = entry["timing_type"] == "min_pulse_width"
        if is_pulse != (kind == "min_pulse_width"):
            continue
        for table in entry["tables"].values():
            rows = table["values"]
            count += sum(len(row) for row in rows) if rows and isinstance(rows[0], list) else len(rows)
    return count


def step_seconds(log):
    """Wall seconds of each make check step from its start and end lines."""
    started, seconds = {}, {}
    for line in log.read_text(errors="replace").splitlines():
        found = STEP_LINE.match(line.strip())
        if not found:
            continue
        step, what, stamp = found.group(1), found.group(2), int(found.group(3))
        if what == "started":
            started[step] = stamp
        elif step in started:
            seconds[step] = stamp - started.pop(step)
    if not seconds:
        raise SearchReportError(f"{log} has no step times of make check")
    return seconds


def cell_rows(cell, record, counts, landed, landed_bench, totals):
    """Rows of decks a point of one cell against the landed build, added to totals by kind.

    A cell whose constraints the landed build did not measure is listed with nothing to compare,
    and one that it measured must have its rows in the landed report."""
    if "not_built" in record:
        return [f"| {cell} | none | | | | | {record['not_built']} |"]
    lines = []
    for kind in SEARCH_KINDS:
        count = points(record["entries"], kind)
        decks = record["kinds"][kind]["decks_run"]
        before = counts.get((cell, kind))
        if before is None and constraint_tables(landed, cell):
            raise SearchReportError(f"{landed_bench} has no {kind} row for {cell}")
        if before is None:
            lines.append(f"| {cell} | {kind} | {count} | {decks:.0f} | {decks / count:.2f} |"
                         " none | not measured in the landed build |")
            continue
        lines.append(f"| {cell} | {kind} | {count} | {decks:.0f} | {decks / count:.2f} |"
                     f" {before['decks']} | {before['decks'] / count:.2f} |")
        totals[kind][0] += count
        totals[kind][1] += decks
        totals[kind][2] += before["decks"]
    return lines


def search_sections(build, cells, profile, landed_bench, landed_lib, log, cores):
    counts = landed_counts(landed_bench)
    landed = read_liberty(landed_lib)
    built = {cell: read_liberty(build.cell_library(profile, cell)) for cell in cells}
    lines = [
        "## Constraint search",
        "",
        "Decks run for each kind of constraint table, per point, in this build and in the landed build"
        f" (`{landed_bench}` and `{landed_lib}`, taken from git at the landed commit that their folder names).",
        "",
        "| Cell | Table kind | Points | Decks | Decks a point | Landed decks | Landed decks a point |",
        "| --- | --- | --- | --- | --- | --- | --- |",
    ]
    totals = {kind: [0, 0, 0] for kind in SEARCH_KINDS}
    for cell in cells:
        record = load_json(build.constraints(cell, profile), "constraints")
        lines += cell_rows(cell, record, counts, landed, landed_bench, totals)
    for kind, (count, decks, before) in totals.items():
        if count:
            lines.append(f"| all cells of both builds | {kind} | {count} | {decks:.0f} | {decks / count:.2f} |"
                         f" {before} | {before / count:.2f} |")

    moves = largest_moves(built, landed, [cell for cell in cells
                                          if constraint_tables(built[cell], cell) and constraint_tables(landed, cell)])
    worst = moves[0]
    lines += [
        "",
        f"The largest move of any constraint limit against the landed sample is {worst['move']:.3f} ps"
        f" ({worst['cell']} {worst['table'][2]} {worst['table'][0]} {worst['table'][3]}, value {worst['index']}:"
        f" {worst['new']:.2f} ps against {worst['old']:.2f} ps). Each table's largest move:",
        "",
        "| Cell | Check | Pin | Table | Largest move (ps) |",
        "| --- | --- | --- | --- | --- |",
    ]
    for move in moves:
        lines.append(f"| {move['cell']} | {move['table'][2]} | {move['table'][0]} | {move['table'][3]} | {move['move']:.3f} |")

    lines += projection(step_seconds(log), cores)
    return lines


def projection(steps, cores):
    """The CI table of the architecture from this run's step times, in minutes."""
    rows = []
    measured = {
        "venv, install and pytest": ("test",),
        "survey of the kit's R cells": ("survey-r",),
        "characterise the sample afresh": ("sample",),
        "signoff run with its faults, and the kit comparison": ("signoff",),
        "fixed constraint points of DFFASRHQNx1, ICGx2 and SDFHx1 from the committed library": ("fixed",),
        "stats and the pending list": ("stats", "pending"),
    }
    for name, names in measured.items():
        missing = [step for step in names if step not in steps]
        if missing:
            raise SearchReportError(f"the log has no time for step {', '.join(missing)} of '{name}'")
        rows.append((name, sum(steps[step] for step in names) / 60, "measured in this run"))
    for name, minutes in PLANNED.items():
        rows.append((name, minutes, "the architecture's budget, not built yet"))
    total = sum(minutes for _, minutes, _ in rows)
    lines = [
        "",
        "## Projected CI time",
        "",
        f"The CI table of the Anark architecture (section Continuous integration), filled from this run on {cores} cores"
        " where a step is built, and at the budget where a part is not built yet.",
        "",
        "| Step | Minutes | Source |",
        "| --- | --- | --- |",
    ]
    lines += [f"| {name} | {minutes:.1f} | {source} |" for name, minutes, source in rows]
    lines += [f"| total | {total:.1f} | against 60 minutes |"]
    return lines
