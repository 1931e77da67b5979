"""Discovery survey of the kit's sequential cells"""

import re
import time
from itertools import product

from anark.arcs import derive
from anark.arcs.checks import checks
from anark.arcs.compare import (
    CompareError, Expression, arc_table, compare_behaviour, format_vector, kit_cell, text_of, timing_arcs,
)
from anark.discover import discover
from anark.errors import AnarkError
from anark.files import Build, save_json, write_text
from anark.formats import read_liberty
from anark.kit import FLAVOURS, flavour_of, kit as open_kit
from anark.netlist.stage import read_simulated, write_netlist
from anark.pending import read_rows

ASYNCHRONOUS = ("clear", "preset")
GATE_FLAGS = ("clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_test_pin", "clock_gate_out_pin")
EDGE_TYPES = ("combinational_rise", "combinational_fall")
CHECK_TYPES = ("setup_", "hold_", "recovery_", "removal_", "non_seq_", "skew_", "min_pulse_width")

SUFFIX = re.compile(r"_ASAP7_75t_(R|L|SL)$")

MISS_KINDS = ("refused", "events", "behaviour", "storage", "pins", "arcs")


class SurveyError(AnarkError):
    pass


# Kit side

def single_literal(text, where):
    """Pin name and polarity of an expression that is one pin or its complement, else None."""
    tree = Expression(text, where).tree
    if tree[0] == "name":
        return tree[1], 1
    if tree[0] == "not" and tree[1][0] == "name":
        return tree[1][1], 0
    return None


def kit_storage(group):
    """Storage group and clocking of a kit cell, in the words discovery uses."""
    name = group.name
    gating = group.attribute("clock_gating_integrated_cell", None)
    if gating is not None:
        return {"group": "clock_gate", "kind": text_of(gating)}
    flops, latches = group.subgroups("ff"), group.subgroups("latch")
    if len(flops) + len(latches) != 1:
        return {"group": f"{len(flops)} ff and {len(latches)} latch groups"}
    if flops:
        literal = single_literal(flops[0].attribute("clocked_on", ""), f"{name} clocked_on")
        if literal is None:
            return {"group": "ff", "clock": None}
        return {"group": "ff", "clock": literal[0], "edge": "rise" if literal[1] else "fall"}
    literal = single_literal(latches[0].attribute("enable", ""), f"{name} enable")
    if literal is None:
        return {"group": "latch", "clock": None}
    return {"group": "latch", "clock": literal[0], "level": "high" if literal[1] else "low"}


def kit_asynchronous(group):
    """Pins that the kit's clear and preset name, with their active levels."""
    found = set()
    for element in group.subgroups("ff") + group.subgroups("latch"):
        for name in ASYNCHRONOUS:
            text = element.attribute(name, None)
            if text is None:
                continue
            literal = single_literal(text, f"{group.name} {name}")
            if literal is None:
                raise CompareError(f"{group.name}: {name} {text_of(text)!r} is not one pin or its complement")
            found.add(literal)
    return found


# Anark side

def our_storage(discovery):
    storage = discovery["storage"]
    clock = next(pin for pin, record in discovery["pins"].items() if record["role"] in ("clock",)
                 or record.get("clock_gate_clock_pin"))
    if storage["group"] == "clock_gate":
        return {"group": "clock_gate", "kind": storage["clock_gating_integrated_cell"]}
    if storage["group"] == "ff":
        return {"group": "ff", "clock": clock, "edge": storage["edge"]}
    return {"group": "latch", "clock": clock, "level": storage["level"]}


def our_asynchronous(discovery):
    found = set()
    for name in ASYNCHRONOUS:
        text = discovery["storage"].get(name)
        if text:
            found.add((text.lstrip("!"), 0 if text.startswith("!") else 1))
    return found


def our_arcs(discovery):
    arcs = [{"pin": arc["pin"], "related_pin": arc["related_pin"], "timing_type": arc["timing_type"],
             "timing_sense": arc["timing_sense"]} for arc in derive(discovery)["arcs"]]
    arcs += [{"pin": check["pin"], "related_pin": check["related_pin"], "timing_type": check["timing_type"],
              "timing_sense": ""} for check in checks(discovery)]
    return arcs


# Comparison

def describe_arc(key):
    pin, related, timing_type, sense = key
    if pin == related:
        return f"{timing_type} of {pin}"
    if timing_type.startswith(CHECK_TYPES):
        return f"{timing_type} of {pin} against {related}"
    sense = f", {sense}" if sense else ""
    return f"{related} to {pin} ({timing_type}{sense})"


def whens(conditions):
    return "; ".join(sorted(when or "no when" for when in conditions))


def compare_arcs(kit_arcs, ours, roles, cell="the cell"):
    """Findings, differences counted under a build row, and misses between two arc sets."""
    kit = {key: set(found) for key, found in arc_table(cell, kit_arcs, "kit").items()}
    mine = {key: set(found) for key, found in arc_table(cell, ours, "Anark's").items()}
    findings, built, misses = [], [], []
    for key in sorted(set(kit) | set(mine)):
        pin, related, timing_type, sense = key
        text = describe_arc(key)

        # Same arc, split by when in the kit
        if key in kit and key in mine:
            if kit[key] != mine[key]:
                findings.append(f"{text} is split by when in the kit ({whens(kit[key])}), one group in Anark")
            continue

        # One edge of a combinational arc, split by when in the kit
        if key in kit and timing_type in EDGE_TYPES and (pin, related, "combinational", sense) in mine:
            findings.append(f"{text} is split by when in the kit ({whens(kit[key])}), the same edge of "
                            "Anark's combinational arc")
            continue

        side = "in the kit and not derived by Anark" if key in kit else "derived by Anark and not in the kit"
        misses.append(("arcs", f"{text} is {side}"))
    return findings, built, misses


def missing_events(discovery):
    """Moves that the discovery record lacks: every vector, each stored value it allows, every pin.

    A vector with no asynchronous pin active holds both stored values, except where it opens a
    latch, which then holds data_in alone. Only a move into a state where clear and preset are
    both active may be left out, as discovery does for a fight.
    """
    inputs = discovery["inputs"]
    storage = discovery["storage"]
    active = dict(our_asynchronous(discovery))
    have = {(tuple(event["before"][pin] for pin in inputs), event["state"]["IQ"], event["pin"])
            for event in discovery["events"]}
    states = {(bits, stored) for bits, stored, _ in have}

    def active_count(bits):
        return sum(bits[inputs.index(pin)] == level for pin, level in active.items())

    # Read a latch's opening level and its data
    opening = data_in = None
    if storage["group"] in ("latch", "clock_gate"):
        opening = Expression(storage["enable"], f"{discovery['cell']} enable")
        data_in = Expression(storage["data_in"], f"{discovery['cell']} data_in")

    lines = []
    for bits in product((0, 1), repeat=len(inputs)):
        held = sorted(stored for vector, stored in states if vector == bits)
        values = dict(zip(inputs, bits))
        if active_count(bits):
            wanted = held or ["any"]
        elif opening is not None and opening.value(values) == 1:
            wanted = [data_in.value(values)]
        else:
            wanted = [0, 1]
        for stored in wanted:
            if stored not in held:
                lines.append(f"no event starts from {vector_text(inputs, bits)} with IQ={stored}")
                continue
            for position, pin in enumerate(inputs):
                after = bits[:position] + (1 - bits[position],) + bits[position + 1:]
                if (bits, stored, pin) not in have and active_count(after) < 2:
                    lines.append(f"no event toggles {pin} from {vector_text(inputs, bits)} with IQ={stored}")
    return lines


def vector_text(inputs, bits):
    return format_vector(dict(zip(inputs, bits)), inputs)


def compare_cell(discovery, group):
    """Findings, build-row differences and misses of one discovered cell against its kit cell."""
    findings, built, misses = [], [], []
    misses += [("events", line) for line in missing_events(discovery)]
    try:
        misses += [("behaviour", line.split(": ", 1)[1]) for line in compare_behaviour(discovery, group)]
    except CompareError as error:
        misses.append(("behaviour", " ".join(str(error).split())))

    # Storage group and clocking
    kit, mine = kit_storage(group), our_storage(discovery)
    if kit != mine:
        misses.append(("storage", f"storage is {describe_storage(kit)} in the kit and "
                                  f"{describe_storage(mine)} in Anark"))

    # Pin roles
    pins = {pin.name: pin for pin in group.subgroups("pin")}
    kit_clocks = sorted(name for name, pin in pins.items() if text_of(pin.attribute("clock", "false")) == "true")
    our_clocks = sorted(pin for pin, record in discovery["pins"].items()
                        if record["role"] == "clock" or record.get("clock_gate_clock_pin"))
    if kit_clocks != our_clocks:
        misses.append(("pins", f"clock pins are {', '.join(kit_clocks) or 'none'} in the kit and "
                               f"{', '.join(our_clocks) or 'none'} in Anark"))
    for flag in GATE_FLAGS:
        kit_pins = sorted(name for name, pin in pins.items() if text_of(pin.attribute(flag, "false")) == "true")
        our_pins = sorted(pin for pin, record in discovery["pins"].items() if record.get(flag))
        if kit_pins != our_pins:
            misses.append(("pins", f"{flag} is on {', '.join(kit_pins) or 'no pin'} in the kit and "
                                   f"{', '.join(our_pins) or 'no pin'} in Anark"))
    kit_async, our_async = kit_asynchronous(group), our_asynchronous(discovery)
    if kit_async != our_async:
        misses.append(("pins", f"asynchronous pins are {describe_levels(kit_async)} in the kit and "
                               f"{describe_levels(our_async)} in Anark"))

    # Arc set
    roles = {pin: record["role"] for pin, record in discovery["pins"].items()}
    more = compare_arcs(timing_arcs(group), our_arcs(discovery), roles, group.name)
    for into, found in zip((findings, built, misses), more):
        into += found
    return findings, built, misses


def describe_storage(storage):
    if storage["group"] == "clock_gate":
        return f"a clock gate ({storage['kind']})"
    if storage.get("clock") is None:
        return storage["group"] if storage["group"] not in ("ff", "latch") else f"{storage['group']} with no single clock pin"
    if storage["group"] == "ff":
        return f"ff on the {storage['edge']} edge of {storage['clock']}"
    return f"latch open while {storage['clock']} is {storage['level']}"


def describe_levels(pins):
    return ", ".join(f"{pin} active {'high' if level else 'low'}" for pin, level in sorted(pins)) or "none"


# One cell

def survey_cell(kit, build, name, library):
    record = {"cell": name, "flavour": kit.flavour, "findings": [], "built": [], "misses": []}
    try:
        # Run the netlist stage and discovery, as the stages do
        write_netlist(kit, build, name)
        discovery = discover(read_simulated(build, name))
        save_json(build.discovery(name), discovery, announce=False)

        findings, built, misses = compare_cell(discovery, kit_cell(library, name))
    except AnarkError as error:
        record.update(status="refused", misses=[("refused", " ".join(str(error).split()))])
        return record
    roles = {}
    for pin, item in discovery["pins"].items():
        roles.setdefault(item["role"], []).append(pin)
    record.update(
        status="discovered", storage=describe_storage(our_storage(discovery)),
        set_aside=[loop["nets"] for loop in discovery["set_aside"]],
        functions=discovery["functions"], roles=roles,
        arcs=len(derive(discovery)["arcs"]), checks=len(checks(discovery)),
        findings=findings, built=built, misses=misses,
    )
    return record


# Pending list

def pending_problems(records, rows):
    """Misses whose kind has no discovery row, absent build rows, and discovery rows with no miss left.

    A discovery row is keyed discovery:CELL:KIND, so a cell listed for one kind of miss
    still fails on a miss of another kind.
    """
    keys = {key for key, _ in rows}
    listed = set()
    problems = []
    for key in sorted(keys):
        if key.startswith("discovery:"):
            parts = key.split(":")
            if len(parts) != 3 or parts[2] not in MISS_KINDS:
                problems.append(f"pending row {key} is not discovery:CELL:KIND with KIND one of {', '.join(MISS_KINDS)}")
                continue
            listed.add((parts[1], parts[2]))
    surveyed = {record["cell"] for record in records}
    found = set()
    for record in records:
        cell = record["cell"]
        for kind in sorted({kind for kind, _ in record["misses"]}):
            found.add((cell, kind))
            if (cell, kind) not in listed:
                problems.append(f"{cell} has {kind} misses and no discovery:{cell}:{kind} row on the pending list")
        for row in sorted({row for row, _ in record["built"]}):
            if row not in keys:
                problems.append(f"{cell} has arcs counted under {row}, which is not on the pending list")
    for cell, kind in sorted(listed - found):
        if cell in surveyed:
            problems.append(f"discovery:{cell}:{kind} stands on the pending list, but the survey finds no {kind} miss")
    return problems


# Report

def cell_row(record):
    base = record["cell"]
    if record["status"] == "refused":
        return f"| {base} | refused | | | | | MISS (refused) {record['misses'][0][1]} |"
    storage = record["storage"]
    if record["set_aside"]:
        storage += "; set aside: " + "; ".join(" ".join(nets) for nets in record["set_aside"])
    functions = ", ".join(f"{pin} = {text}" for pin, text in record["functions"].items())
    roles = "; ".join(f"{role}: {' '.join(pins)}" for role, pins in sorted(record["roles"].items()))
    notes = []
    if record["findings"]:
        count = len(record["findings"])
        notes.append(f"{count} when split{'s' if count > 1 else ''}")
    for row in sorted({row for row, _ in record["built"]}):
        count = sum(1 for found, _ in record["built"] if found == row)
        notes.append(f"{count} under {row}")
    notes += [f"MISS ({kind}) {text}" for kind, text in record["misses"]]
    arcs = f"{record['arcs']} delay, {record['checks']} checks"
    return f"| {base} | {storage} | {functions} | {roles} | {arcs} | {'; '.join(notes) or 'none'} |"


def base_name(cell):
    return SUFFIX.sub("", cell)


def grouped_findings(records):
    """Each finding text once, with the cells and flavours it holds for."""
    groups = {}
    for record in records:
        for text in record["findings"] + [f"{row}: {text}" for row, text in record["built"]]:
            entry = groups.setdefault(text, {})
            entry.setdefault(base_name(record["cell"]), set()).add(record["flavour"])
    lines = []
    for text, cells in sorted(groups.items(), key=lambda item: (sorted(item[1]), item[0])):
        flavours = sorted({flavour for found in cells.values() for flavour in found}, key=list(FLAVOURS).index)
        lines.append(f"- {', '.join(sorted(cells))} ({' '.join(flavours)}): {text}")
    return lines


def report(results, run, pending_lines):
    lines = [
        "# Discovery survey",
        "",
        "Each cell of a flavour's kit SEQ Liberty was taken through the netlist stage, discovery and arc",
        "derivation (no ngspice) and compared with that Liberty: the discovered events for completeness, behaviour",
        "by replaying every event through the kit's ff, latch or statetable model, storage group and clocking, pin",
        "roles, and the arc set by pin, related pin, timing_type and timing_sense. A difference in `when` alone is a",
        "finding, and a difference whose kind is not built yet is counted under its pending row. Every other",
        "difference is a miss, and each miss must stand on the pending list as `discovery:CELL:KIND`.",
        "",
        f"Run: {run or 'not named'}.",
        "",
        "| Flavour | Kit Liberty | Cells | Discovered | Refused | Cells with misses | Seconds |",
        "| --- | --- | --- | --- | --- | --- | --- |",
    ]
    for flavour, (kit, records, seconds) in results.items():
        refused = sum(record["status"] == "refused" for record in records)
        missing = sum(bool(record["misses"]) for record in records)
        lines.append(f"| {flavour} | {kit.seq_liberty.name} | {len(records)} | {len(records) - refused} | {refused} "
                     f"| {missing} | {seconds:.1f} |")
    for flavour, (_, records, _) in results.items():
        lines += [
            "",
            f"## {FLAVOURS[flavour]} cells",
            "",
            "| Cell | Storage | Functions | Pins by role | Arcs found | Findings |",
            "| --- | --- | --- | --- | --- | --- |",
        ]
        lines += [cell_row(record) for record in records]
    everything = [record for _, records, _ in results.values() for record in records]
    found = grouped_findings(everything)
    lines += ["", "## Findings", ""]
    lines += found or ["None."]
    lines += ["", "## Pending list", ""]
    lines += [f"- {line}" for line in pending_lines] or ["Every miss has its row, and every discovery row of a surveyed cell has its miss."]
    return "\n".join(lines) + "\n"


# Command

def run_survey(build_root, flavours, out, run="", pending="signoff/pending", corner="tt"):
    unknown = [flavour for flavour in flavours if flavour not in FLAVOURS]
    if unknown or not flavours:
        raise SurveyError(f"flavours must be among {', '.join(FLAVOURS)}, got {', '.join(flavours) or 'none'}")
    with open(pending) as stream:
        rows = read_rows(stream.read())
    build = Build(build_root)
    results = {}
    for flavour in flavours:
        started = time.monotonic()
        kit = open_kit("asap7", flavour, corner).check()
        library = read_liberty(kit.seq_liberty)
        names = [cell.name for cell in library.subgroups("cell")]
        if not names:
            raise SurveyError(f"{kit.seq_liberty} holds no cells")
        records = []
        for name in names:
            if flavour_of(name) != flavour:
                raise SurveyError(f"{kit.seq_liberty} holds {name}, which is not of flavour {flavour}")
            record = survey_cell(kit, build, name, library)
            records.append(record)
            state = record["storage"] if record["status"] == "discovered" else "refused"
            print(f"survey {flavour} {name}: {state}, {len(record['findings'])} findings, "
                  f"{len(record['built'])} under build rows, {len(record['misses'])} misses")
            for line in record["findings"] + [f"{row}: {text}" for row, text in record["built"]]:
                print(f"  finding: {line}")
            for kind, line in record["misses"]:
                print(f"  MISS ({kind}): {line}")
        results[flavour] = (kit, records, time.monotonic() - started)

    problems = pending_problems([record for _, records, _ in results.values() for record in records], rows)
    path = write_text(out, report(results, run, problems))
    for flavour, (_, records, seconds) in results.items():
        refused = sum(record["status"] == "refused" for record in records)
        print(f"survey {flavour}: {len(records) - refused} of {len(records)} cells discovered, "
              f"{sum(bool(record['misses']) for record in records)} with misses, in {seconds:.1f} s")
    for line in problems:
        print(f"survey: {line}")
    print(f"wrote {path}")
    return 1 if problems else 0
