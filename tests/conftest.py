"""Shared test set-up"""

from anark.discover import discover
from anark.kit import kit as open_kit
from anark.netlist import read_cell, write_simulated
from anark.testbench import Bench, Thresholds


def kit_bench(folder, name):
    """Write a kit cell's simulated netlist into folder and give its kit, discovery and bench."""
    kit = open_kit().check()
    netlist = folder / f"{name}.sp"
    write_simulated(kit.netlist, name, netlist)
    cell = read_cell(netlist, name)
    discovery = discover(cell)
    return kit, netlist, discovery, Bench(cell, netlist, kit.corner, Thresholds(), discovery["inputs"])


def wave_crossing(time, value, level, direction, after):
    """First crossing of level in a direction after a time, interpolated, or None; the hand-written
    decks' own measure, apart from the product's."""
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        before, now = value[index - 1], value[index]
        if (direction == "fall" and before >= level > now) or (direction == "rise" and before <= level < now):
            return time[index - 1] + (level - before) / (now - before) * (time[index] - time[index - 1])
    return None
