"""Testbenches for one cell"""

from anark.testbench.bench import FF, Bench, Thresholds, settle_time
from anark.testbench.events import add_event, toggled
from anark.testbench.stimulus import PS, Placed, Stimulus, node


def open_bench(kit, netlist, cell, discovery):
    """The cell's bench from its simulated netlist and the kit's thresholds, with the kit's SEQ Liberty."""
    from anark.formats import header, read_liberty
    from anark.netlist import read_cell

    library = read_liberty(kit.seq_liberty)
    thresholds = Thresholds.from_header(header(library))
    bench = Bench(read_cell(netlist, cell), netlist, kit.corner, thresholds, discovery["inputs"])
    return bench, library
