"""Netlist reading and the simulated netlist"""

from .model import Cell, CellNotFound, Device, NetlistError
from .reader import merge_fingers, read_cell, simulated_text, write_simulated

__all__ = [
    "Cell",
    "CellNotFound",
    "Device",
    "NetlistError",
    "merge_fingers",
    "read_cell",
    "simulated_text",
    "write_simulated",
]
