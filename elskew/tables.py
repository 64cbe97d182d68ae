# Table lookup and grid refinement

import bisect

from . import ElskewError


def key(slew: float, load: float) -> tuple[float, float]:
    """Point key in ns and pF, rounded so that sums of grid values meet again."""
    return (float(f"{slew:.6e}"), float(f"{load:.6e}"))


def midpoints(index: list[float]) -> list[float]:
    return [float(f"{0.5 * (low + high):.6e}") for low, high in zip(index, index[1:])]


def grid_points(index_1: list[float], index_2: list[float]) -> list[tuple[float, float]]:
    """Every grid point, every midpoint of a grid line and every cell centre."""
    slews, loads = index_1 + midpoints(index_1), index_2 + midpoints(index_2)
    return [key(s, c) for s in slews for c in loads]


def bound(value: float, pct: float, ps: float) -> float:
    """The arc bound in ns: pct percent of the value, or ps picoseconds where that is more."""
    return max(abs(value) * pct / 100.0, ps * 1e-3)


def _interval(index: list[float], x: float) -> int:
    if len(index) < 2:
        raise ElskewError("a table index needs two values at least")
    if any(b <= a for a, b in zip(index, index[1:])):
        raise ElskewError(f"table index is not increasing: {index}")
    position = bisect.bisect_right(index, x) - 1
    return min(max(position, 0), len(index) - 2)


def bilinear(index_1: list[float], index_2: list[float], values: list[list[float]], x: float, y: float) -> float:
    """Liberty table lookup: linear in each axis, extrapolated from the end intervals."""
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise ElskewError("table values do not match their index")
    i = _interval(index_1, x)
    j = _interval(index_2, y)
    x0, x1 = index_1[i], index_1[i + 1]
    y0, y1 = index_2[j], index_2[j + 1]
    u = (x - x0) / (x1 - x0)
    v = (y - y0) / (y1 - y0)
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def misses(index_1, index_2, surface: dict, pct: float, ps: float, share: float):
    """Midpoints where the bilinear value misses the simulated one by more than share of the bound.

    surface maps a point key to a value; returns (slew, load, error as a fraction of the bound) for
    every midpoint of a grid line and every cell centre that misses.
    """
    values = [[surface[key(s, c)] for c in index_2] for s in index_1]
    slews, loads = index_1 + midpoints(index_1), index_2 + midpoints(index_2)
    grid = {key(s, c) for s in index_1 for c in index_2}
    out = []
    for s in slews:
        for c in loads:
            if key(s, c) in grid:
                continue
            simulated = surface[key(s, c)]
            error = abs(bilinear(index_1, index_2, values, s, c) - simulated) / bound(simulated, pct, ps)
            if error > share:
                out.append((s, c, error))
    return out


def splits(index_1, index_2, missed) -> tuple[set[float], set[float]]:
    """Midpoints to add to each index: an axis is split where its own midpoint misses.

    A centre that misses while both of its edge midpoints meet the bound splits both axes.
    """
    on_1, on_2 = set(index_1), set(index_2)
    add_1, add_2 = set(), set()
    for s, c, _ in missed:
        if s not in on_1 and c in on_2:
            add_1.add(s)
        elif c not in on_2 and s in on_1:
            add_2.add(c)
    for s, c, _ in missed:
        if s not in on_1 and c not in on_2 and s not in add_1 and c not in add_2:
            add_1.add(s)
            add_2.add(c)
    return add_1, add_2


def strongest(values: set[float], missed, axis: int, room: int) -> set[float]:
    """The values, at most room of them, whose worst miss is largest; ties go to the smaller value."""
    if room <= 0:
        return set()
    score = {value: max(item[2] for item in missed if item[axis] == value) for value in values}
    return set(sorted(values, key=lambda value: (-score[value], value))[:room])
