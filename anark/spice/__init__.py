"""Simulation through libngspice"""

from anark.spice.cache import Cache
from anark.spice.deck import Deck, options_line, render
from anark.spice.ngspice import Result, Session, SimulationError
from anark.spice.pool import Pool

__all__ = ["Session", "SimulationError", "Result", "Deck", "render", "options_line", "Cache", "Pool"]
