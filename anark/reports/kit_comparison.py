"""Kit comparison histograms"""

import bisect
import csv
import json
import math
import statistics
from dataclasses import dataclass
from pathlib import Path

from anark import __version__
from anark.errors import AnarkError
from anark.reports.counts import stamp, write_report

DELAY_CLASSES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
PERCENT_EDGES = (-25, -10, -5, -2, -1, -0.5, 0, 0.5, 1, 2, 5, 10, 25)
PICOSECOND_EDGES = (-50, -20, -10, -5, -2, -1, 0, 1, 2, 5, 10, 20, 50)


class KitComparisonError(AnarkError):
    pass


@dataclass(frozen=True)
class Entry:
    arc_class: str
    name: str
    error: float | None
    reason: str = ""


def unit_of(arc_class):
    return "%" if arc_class in DELAY_CLASSES else "ps"


def class_order(arc_class):
    if arc_class in DELAY_CLASSES:
        return (0, DELAY_CLASSES.index(arc_class), "")
    return (1, 0, arc_class)


def csv_number(text, path, line, column):
    try:
        value = float(text)
    except ValueError:
        raise KitComparisonError(f"{path}: line {line} has {column} {text!r}, which is not a number") from None
    if not math.isfinite(value):
        raise KitComparisonError(f"{path}: line {line} has {column} {text!r}, which is not a finite number")
    return value


def json_number(value, path, name, key):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise KitComparisonError(f"{path}: item {name} has {key} {value!r}, which is not a finite number")
    return float(value)


def percent(value, reference):
    return 100 * (value / reference - 1)


def kit_entries(path):
    if not path.is_file():
        raise KitComparisonError(f"{path} is missing: run signoff with its reference check first")
    try:
        with open(path, newline="") as stream:
            rows = list(csv.reader(stream))
    except (UnicodeDecodeError, csv.Error) as error:
        raise KitComparisonError(f"{path} is not readable CSV ({error})") from None

    # check the header
    header = rows[0] if rows else []
    absent = [column for column in COLUMNS if column not in header]
    if absent:
        raise KitComparisonError(f"{path} has no column {', '.join(absent)}")

    entries = []
    for line, row in enumerate(rows[1:], 2):
        if len(row) != len(header):
            raise KitComparisonError(f"{path}: line {line} has {len(row)} fields and the header {len(header)}")
        field = dict(zip(header, (text.strip() for text in row)))

        # name the arc class
        table = field["table"]
        if table in DELAY_CLASSES:
            arc_class = table
        elif table.endswith("_constraint") and field["timing_type"]:
            arc_class = field["timing_type"]
        else:
            raise KitComparisonError(f"{path}: line {line} has table {table!r} and timing_type"
                                     f" {field['timing_type']!r}, which name no delay, slew or constraint")
        name = f"{field['cell']} {field['arc']} {table} [{field['index']}]"

        # take the error
        blank = [column for column in ("own_ps", "kit_ps") if not field[column]]
        if blank:
            entries.append(Entry(arc_class, name, None, f"{blank[0]} is empty"))
            continue
        own, kit = (csv_number(field[column], path, line, column) for column in ("own_ps", "kit_ps"))
        if arc_class not in DELAY_CLASSES:
            entries.append(Entry(arc_class, name, own - kit))
        elif kit == 0:
            entries.append(Entry(arc_class, name, None, "the kit gives 0 ps, so no percentage exists"))
        else:
            entries.append(Entry(arc_class, name, percent(own, kit)))

    if not entries:
        raise KitComparisonError(f"{path} has no table entry")
    return entries


def load_run(path):
    if not path.is_file():
        raise KitComparisonError(f"{path} is missing: the signoff run did not finish")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise KitComparisonError(f"{path} is not whole JSON ({error})") from None
    try:
        items = data["checks"]["arcs"]["items"]
        facts = {key: data[key] for key in ("version", "name", "verdict")}
    except KeyError as error:
        raise KitComparisonError(f"{path} has no {error} where signoff writes one: was the arcs check run?") from None
    except TypeError:
        raise KitComparisonError(f"{path} is not laid out as a signoff report") from None
    if not isinstance(items, list):
        raise KitComparisonError(f"{path} has arcs items that are not a list")
    return facts, items


def ngspice_entries(path, items, corner):
    entries, spread = [], 0
    for item in items:
        if not isinstance(item, dict) or "name" not in item:
            raise KitComparisonError(f"{path} has an arcs item with no name: {str(item)[:60]}")
        if "table_ps" not in item:
            continue
        name = item["name"]

        # name the arc class
        parts = str(name).split("/")
        if len(parts) < 5 or parts[2] not in ("delay", "slew") or parts[4] not in ("rise", "fall"):
            raise KitComparisonError(f"{path}: item {name} carries table_ps but is no CELL/CORNER/delay|slew/ARC/EDGE name")
        if parts[1] != corner:
            continue
        arc_class = f"cell_{parts[4]}" if parts[2] == "delay" else f"{parts[4]}_transition"

        # compare with the farther ngspice value
        table = json_number(item["table_ps"], path, name, "table_ps")
        measured = item.get("ngspice_ps")
        if not isinstance(measured, list):
            raise KitComparisonError(f"{path}: item {name} has ngspice_ps {measured!r}, which is not a list")
        measured = [json_number(value, path, name, "ngspice_ps") for value in measured]
        if not measured:
            entries.append(Entry(arc_class, name, None, "ngspice_ps is empty, since ngspice measured no edge"))
            continue
        if 0 in measured:
            entries.append(Entry(arc_class, name, None, "ngspice gives 0 ps, so no percentage exists"))
            continue
        spread += min(measured) != max(measured)
        entries.append(Entry(arc_class, name, max((percent(table, value) for value in measured), key=abs)))

    if not entries:
        raise KitComparisonError(f"{path} has no arcs item with table_ps at corner {corner}")
    return entries, spread


def histogram(errors, edges):
    counts = [0] * (len(edges) + 1)
    for error in errors:
        counts[bisect.bisect_right(edges, error)] += 1
    return counts


def bin_names(edges):
    names = [f"below {edges[0]:g}"]
    names += [f"{low:g} to {high:g}" for low, high in zip(edges, edges[1:])]
    return names + [f"{edges[-1]:g} or more"]


def cell_text(text):
    return text.replace("|", "\\|")


def worst(entries):
    """The valued entry of largest magnitude, the first of equals."""
    return max((entry for entry in entries if entry.error is not None), key=lambda entry: abs(entry.error), default=None)


def by_class(entries):
    grouped = {}
    for entry in entries:
        grouped.setdefault(entry.arc_class, []).append(entry)
    return dict(sorted(grouped.items(), key=lambda pair: class_order(pair[0])))


def summary_table(grouped):
    lines = [
        "| Arc class | Entries | Without a value | Median error | Median magnitude | Worst error | Worst entry |",
        "| --- | --- | --- | --- | --- | --- | --- |",
    ]
    for arc_class, entries in grouped.items():
        unit = "%" if unit_of(arc_class) == "%" else " ps"
        errors = [entry.error for entry in entries if entry.error is not None]
        blank = len(entries) - len(errors)
        if not errors:
            lines.append(f"| {arc_class} | {len(entries)} | {blank} | none | none | none | |")
            continue
        furthest = worst(entries)
        lines.append(f"| {arc_class} | {len(entries)} | {blank} | {statistics.median(errors):+.2f}{unit} |"
                     f" {statistics.median(abs(error) for error in errors):.2f}{unit} |"
                     f" {furthest.error:+.2f}{unit} | {cell_text(furthest.name)} |")
    return lines


def histogram_table(grouped, unit, edges):
    classes = [arc_class for arc_class in grouped if unit_of(arc_class) == unit]
    if not classes:
        return []
    counts = {arc_class: histogram([entry.error for entry in grouped[arc_class] if entry.error is not None], edges)
              for arc_class in classes}
    title = "delay and slew error (%)" if unit == "%" else "constraint error (ps)"
    lines = [
        f"### Histogram of {title}",
        "",
        f"| Error ({unit}) | " + " | ".join(classes) + " |",
        "| --- |" + " --- |" * len(classes),
    ]
    for at, name in enumerate(bin_names(edges)):
        lines.append(f"| {name} | " + " | ".join(str(counts[arc_class][at]) for arc_class in classes) + " |")
    return lines + [""]


def section(title, text, entries):
    grouped = by_class(entries)
    if worst(entries) is None:
        return None
    lines = [f"## {title}", "", text, "", *summary_table(grouped), ""]
    lines += histogram_table(grouped, "%", PERCENT_EDGES)
    lines += histogram_table(grouped, "ps", PICOSECOND_EDGES)
    blank = [entry for entry in entries if entry.error is None]
    if blank:
        lines += ["### Entries without a value", ""]
        lines += [f"- {entry.arc_class} {entry.name}: {entry.reason}" for entry in blank]
        lines.append("")
    return lines


def kit_comparison_report(folder, out, run="", corner="tt"):
    folder = Path(folder)
    table_path = folder / "models" / f"reference.{corner}.csv"
    run_path = folder / "report.json"

    # read both files before writing
    kit = kit_entries(table_path)
    facts, items = load_run(run_path)
    simulated, spread = ngspice_entries(run_path, items, corner)

    against_kit = section(
        "Against the kit's tables",
        "Each entry of Anark's tables (own_ps) is compared with the kit's table at the same point (kit_ps),"
        " as signoff's reference check pairs them. A positive error means that Anark's value is the larger.",
        kit,
    )
    if against_kit is None:
        raise KitComparisonError(f"{table_path} has no entry that carries a value")
    against_ngspice = section(
        "Against signoff's simulation",
        f"Each delay and slew that signoff simulated again at corner {corner} is compared as table_ps against"
        " ngspice_ps. Where ngspice gives two different values (from several side states or crossings), the"
        f" error is taken against the value farther from the table. This happened for {spread} of"
        f" {len(simulated)} entries. A positive error means that the table is the larger.",
        simulated,
    )
    if against_ngspice is None:
        raise KitComparisonError(f"{run_path} has no arcs item at corner {corner} that carries a value")

    lines = [
        "# Kit comparison",
        "",
        f"Written by anark {__version__} on {stamp()} from the output of signoff {facts['version']} for the run"
        f" {facts['name']} (verdict {facts['verdict']}) in `{folder}`. It reads `models/reference.{corner}.csv`"
        f" and the arcs items of `report.json`, and nothing else.{' ' + run if run else ''}",
        "",
        "Delays and slews are given in percent of the reference value. Constraints are given in ps, because a kit"
        " constraint can be exactly 0. The worst error is the one of largest magnitude, shown with its sign."
        " Each histogram bin holds the errors from its lower edge up to, but not including, its upper edge.",
        "",
        *against_kit,
        *against_ngspice,
    ]
    while lines[-1] == "":
        lines.pop()
    write_report(out, lines)
    return 0
