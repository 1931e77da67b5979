"""Netlist stage"""

from anark.netlist.model import NetlistError
from anark.netlist.reader import read_cell, write_simulated


def write_netlist(kit, build, cell):
    found = read_cell(kit.netlist, cell)

    # Refuse another spelling, because every later stage and make target keys on the name
    if found.name != cell:
        raise NetlistError(f"the kit spells {cell} as {found.name}: give the cell name as {found.name}")
    return write_simulated(kit.netlist, cell, build.netlist(cell))


def run_netlist(kit, build, cell):
    print(f"wrote {write_netlist(kit, build, cell)}")
    return 0


def read_simulated(build, cell):
    return read_cell(build.netlist(cell), cell)
