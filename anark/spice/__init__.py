"""Simulation through libngspice"""

from anark.spice.cache import Cache, CacheError
from anark.spice.deck import Deck, options_line, render
from anark.spice.ngspice import LibraryError, Result, Session, SimulationError
from anark.spice.pool import Pool, PoolError

__all__ = [
    "Session", "SimulationError", "LibraryError", "Result", "Deck", "render", "options_line",
    "Cache", "CacheError", "Pool", "PoolError",
]
