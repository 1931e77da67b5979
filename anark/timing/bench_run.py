"""Worker speed-up on a fixed set of decks"""

import shutil
import time

from anark.files import load_json
from anark.spice import Cache, Pool
from anark.testbench import FF, PS, open_bench
from anark.timing.delay import arc_deck

SLEWS = (5.0, 40.0, 320.0)
LOADS = (1.44, 11.52, 46.08, 92.16)


def fixed_decks(kit, build, cell):
    discovery = load_json(build.discovery(cell), "discover")
    arcs = load_json(build.arcs(cell), "arcs")
    bench, _ = open_bench(kit, build.netlist(cell), cell, discovery)
    arc = arcs["arcs"][0]
    return [arc_deck(bench, arc, slew * PS, load * FF)[0] for slew in SLEWS for load in LOADS]


def run_once(kit, decks, workers, folder):
    shutil.rmtree(folder, ignore_errors=True)
    cache = Cache(folder / "cache.sqlite", kit.models, kit.osdi)
    with Pool(kit.models, kit.osdi, folder / "run", cache=cache, workers=workers) as pool:
        started = time.perf_counter()
        pool.run(decks)
        wall = time.perf_counter() - started
        core = pool.stats.core_seconds
        pool.run(decks)
        hits = pool.stats.cache_hits
    return {"workers": workers, "wall": wall, "core": core, "hits": hits}


def speedup(kit, build, cell, workers, folder):
    decks = fixed_decks(kit, build, cell)
    runs = [run_once(kit, decks, 1, folder / "w1")]
    if workers > 1:
        runs.append(run_once(kit, decks, workers, folder / f"w{workers}"))
    return {"decks": len(decks), "runs": runs}
