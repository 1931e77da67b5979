"""Discovery stage"""

from anark.discover import discover
from anark.files import save_json
from anark.netlist.stage import read_simulated


def run_discover(kit, build, cell):
    save_json(build.discovery(cell), discover(read_simulated(build, cell)))
    return 0
