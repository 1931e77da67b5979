"""Grid refinement at interval midpoints"""

from dataclasses import dataclass, field

from anark.timing.interp import interpolate


@dataclass
class Miss:
    axis: int
    interval: tuple
    point: tuple
    table: str
    measured: float
    interpolated: float

    @property
    def error(self):
        return abs(self.interpolated - self.measured)

    def ratio(self, pct, ps):
        return self.error / max(abs(self.measured) * pct / 100, ps)


@dataclass
class Refined:
    index_1: list
    index_2: list
    tables: dict
    added: list
    misses: list = field(default_factory=list)
    checked: dict = field(default_factory=dict)


def key(x, y):
    return (round(x, 9), round(y, 9))


def midpoints(index):
    return [((index[i] + index[i + 1]) / 2, i) for i in range(len(index) - 1)]


def lines(index):
    return sorted({index[0], index[len(index) // 2], index[-1]})


def check_points(index_1, index_2):
    points = []
    for mid, i in midpoints(index_1):
        for y in lines(index_2):
            points.append((0, (index_1[i], index_1[i + 1]), (mid, y)))
    for mid, j in midpoints(index_2):
        for x in lines(index_1):
            points.append((1, (index_2[j], index_2[j + 1]), (x, mid)))
    for mid_x, i in midpoints(index_1):
        for mid_y, j in midpoints(index_2):
            points.append((None, ((index_1[i], index_1[i + 1]), (index_2[j], index_2[j + 1])), (mid_x, mid_y)))
    return points


def tables_from(values, index_1, index_2, names):
    return {
        name: [[values[key(x, y)][name] for y in index_2] for x in index_1]
        for name in names
    }


def refine(measure, index_1, index_2, names, bound_pct=5.0, bound_ps=2.0, limit=3):
    """Measure a grid and add midpoints where interpolation misses half the bound."""
    index_1, index_2 = sorted(index_1), sorted(index_2)
    half_pct, half_ps = bound_pct / 2, bound_ps / 2
    values = {}

    def need(points):
        missing = [p for p in points if key(*p) not in values]
        if missing:
            for point, result in zip(missing, measure(missing)):
                values[key(*point)] = result

    need([(x, y) for x in index_1 for y in index_2])
    added = [0, 0]
    while True:
        checks = check_points(index_1, index_2)
        need([point for _, _, point in checks])
        tables = tables_from(values, index_1, index_2, names)
        misses = []
        for axis, interval, point in checks:
            for name in names:
                measured = values[key(*point)][name]
                guess = interpolate(index_1, index_2, tables[name], *point)
                miss = Miss(axis, interval, point, name, measured, guess)
                if miss.ratio(half_pct, half_ps) > 1:
                    misses.append(miss)
        if not misses:
            break

        # attribute centre misses to the axis whose edge midpoints miss more
        edge_worst = {}
        for miss in misses:
            if miss.axis is not None:
                slot = (miss.axis, miss.interval)
                edge_worst[slot] = max(edge_worst.get(slot, 0), miss.ratio(half_pct, half_ps))
        for miss in misses:
            if miss.axis is None:
                along_1 = edge_worst.get((0, miss.interval[0]), 0)
                along_2 = edge_worst.get((1, miss.interval[1]), 0)
                miss.axis = 0 if along_1 >= along_2 else 1
                miss.interval = miss.interval[miss.axis]

        progress = False
        for axis, index in ((0, index_1), (1, index_2)):
            candidates = [miss for miss in misses if miss.axis == axis]
            if not candidates or added[axis] >= limit:
                continue
            worst = max(candidates, key=lambda miss: miss.ratio(half_pct, half_ps))
            index.append(sum(worst.interval) / 2)
            index.sort()
            added[axis] += 1
            progress = True
        if not progress:
            break
        need([(x, y) for x in index_1 for y in index_2])

    tables = tables_from(values, index_1, index_2, names)
    final = [miss for miss in misses if miss.ratio(bound_pct, bound_ps) > 1]
    return Refined(index_1, index_2, tables, added, final, values)
