"""Liberty stage"""

from anark.files import load_json
from anark.formats import read_liberty
from anark.liberty.build import cell_record, merge, write_cell
from anark.timing.capacitance import CAP_SLEW
from anark.timing.gate import point_text
from anark.testbench import PS


def admission(tables, gate):
    """Why the cell must stay out of the library: delay tables or constraint gate points that miss."""
    lines = []
    for item in gate["items"]:
        if not item["passes"]:
            lines.append(f"{item['timing_type']} {item['pin']} {item['table']} misses the constraint gate at"
                         f" {point_text(item)} ps by {item['error_ps']:+.2f} ps")
    for arc in tables["arcs"]:
        for miss in arc["misses"]:
            lines.append(f"{arc['related_pin']} to {arc['pin']} {miss['table']} misses at {miss['slew_ps']:g} ps,"
                         f" {miss['load_ff']:g} fF: measured {miss['measured_ps']:.2f} ps,"
                         f" table gives {miss['interpolated_ps']:.2f} ps")
    return lines


def run_liberty(kit, build, cell, profile):
    discovery = load_json(build.discovery(cell), "discover")
    tables = load_json(build.tables(cell), "timing")
    constraints = load_json(build.constraints(cell, profile), "constraints")
    gate = load_json(build.gate(cell, profile), "gate")
    out = build.cell_library(profile, cell)

    # Leave out a cell whose tables miss their bound
    refused = admission(tables, gate)
    if refused:
        out.unlink(missing_ok=True)
        for line in refused:
            print(f"{cell}: {line}")
        print(f"{cell} is left out of the {profile} library")
        gate_missed = any(not item["passes"] for item in gate["items"])
        return 1 if gate_missed else 0

    library = read_liberty(kit.seq_liberty)
    record, missing, unused = cell_record(kit, discovery, tables, constraints["entries"], library, CAP_SLEW / PS)
    for item in unused:
        print(f"{cell}: {item} not written, because discovery derives no such arc or check")
    for item in missing:
        print(f"{cell}: not measured yet: {item}")
    if missing:
        print(f"{cell} is written with dont_use, {len(missing)} arcs and checks not measured yet")
    write_cell(kit, record, out, profile, library)
    print(f"wrote {out}")
    return 0


def run_merge(kit, build, profile, cells):
    out = merge(kit, build.library_folder(profile), profile, cells)
    print(f"wrote {out}")
    return 0
