"""Deck counts of each table kind"""

import time


def cell_pool(kit, build, cell):
    """The worker pool of one cell, with its cache file for the kit's corner."""
    from anark.spice import Cache, Pool

    cache = Cache(build.cache(cell, kit.corner.name), kit.models, kit.osdi)
    return Pool(kit.models, kit.osdi, build.run(cell), cache=cache)


class Meter:
    """Decks, cache hits and core-seconds of each table kind."""

    def __init__(self, pool):
        self.pool = pool
        self.kinds = {}
        self.started = time.time()
        self._mark()

    def _mark(self):
        self.last = dict(self.pool.stats)
        self.time = time.time()

    def close(self, kind):
        now = dict(self.pool.stats)
        counts = {key: round(now[key] - self.last[key], 2) for key in now}
        counts["wall_seconds"] = round(time.time() - self.time, 1)
        self.kinds[kind] = counts
        self._mark()

    def record(self):
        """Counts for a stage's JSON: the pool's totals, each kind's share and the wall time."""
        return {"stats": dict(self.pool.stats), "kinds": self.kinds, "seconds": round(time.time() - self.started, 1)}
