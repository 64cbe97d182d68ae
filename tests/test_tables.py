# Table lookup and refinement tests

import pytest

from elskew import ElskewError, tables

# a 3 x 4 table whose steps differ in every cell, so that no plane or single bilinear form fits it
SLEWS = [1.0, 2.0, 4.0]
LOADS = [10.0, 20.0, 40.0, 80.0]
VALUES = [
    [1.0, 2.0, 4.0, 7.0],
    [3.0, 5.0, 8.0, 13.0],
    [6.0, 9.0, 15.0, 24.0],
]

# refinement grid in ns and pF
INDEX_1 = [0.01, 0.05, 0.2]
INDEX_2 = [0.001, 0.01, 0.05]
PCT, PS, SHARE = 5.0, 2.0, 0.5


def _surface(function) -> dict:
    return {point: function(*point) for point in tables.grid_points(INDEX_1, INDEX_2)}


@pytest.mark.parametrize("x, y, expected", [
    # first cell, u = 0.25, v = 0.5: 0.375 * 1 + 0.125 * 3 + 0.375 * 2 + 0.125 * 5
    (1.25, 15.0, 2.125),
    # last cell of both axes, u = 0.75, v = 0.25: 0.1875 * 8 + 0.5625 * 15 + 0.0625 * 13 + 0.1875 * 24
    (3.5, 50.0, 15.25),
    # grid points
    (2.0, 40.0, 8.0),
    (4.0, 80.0, 24.0),
    # past both ends from the last cell, u = v = 1.5: 0.25 * 8 - 0.75 * 15 - 0.75 * 13 + 2.25 * 24
    (5.0, 100.0, 35.0),
    # before both starts from the first cell, u = v = -0.5: 2.25 * 1 - 0.75 * 3 - 0.75 * 2 + 0.25 * 5
    (0.5, 5.0, -0.25),
], ids=["inside", "last interval", "grid point", "last corner", "past the end", "before the start"])
def test_bilinear(x, y, expected):
    value = tables.bilinear(SLEWS, LOADS, VALUES, x, y)
    print(f"bilinear at ({x}, {y}) = {value}, expected {expected}")
    assert value == pytest.approx(expected, abs=1e-12)


def test_bilinear_bad_tables():
    print("look up with a non-increasing index")
    with pytest.raises(ElskewError, match="not increasing"):
        tables.bilinear([1.0, 2.0, 2.0], LOADS, VALUES, 1.5, 15.0)
    with pytest.raises(ElskewError, match="not increasing"):
        tables.bilinear(SLEWS, [10.0, 40.0, 20.0, 80.0], VALUES, 1.5, 15.0)

    print("look up in tables of the wrong shape")
    with pytest.raises(ElskewError, match="do not match"):
        tables.bilinear(SLEWS, LOADS, VALUES[:2], 1.5, 15.0)
    with pytest.raises(ElskewError, match="do not match"):
        tables.bilinear(SLEWS, LOADS, [row[:3] for row in VALUES], 1.5, 15.0)


def test_bilinear_surface_meets():
    print("refine an exactly bilinear surface with a cross term")
    surface = _surface(lambda s, c: 0.02 + 0.5 * s + 3.0 * c + 40.0 * s * c)
    assert tables.misses(INDEX_1, INDEX_2, surface, PCT, PS, SHARE) == []


def test_curve_along_slew():
    print("refine a surface that curves along slew only")
    surface = _surface(lambda s, c: 0.1 + 20.0 * s * s + 2.0 * c)
    missed = tables.misses(INDEX_1, INDEX_2, surface, PCT, PS, SHARE)
    add_1, add_2 = tables.splits(INDEX_1, INDEX_2, missed)
    print(f"{len(missed)} misses, add slews {sorted(add_1)}, loads {sorted(add_2)}")
    assert add_1 == set(tables.midpoints(INDEX_1))
    assert add_2 == set()


def test_curve_along_load():
    print("refine a surface that curves along load only")
    surface = _surface(lambda s, c: 0.1 + 0.5 * s + 400.0 * c * c)
    missed = tables.misses(INDEX_1, INDEX_2, surface, PCT, PS, SHARE)
    add_1, add_2 = tables.splits(INDEX_1, INDEX_2, missed)
    print(f"{len(missed)} misses, add slews {sorted(add_1)}, loads {sorted(add_2)}")
    assert add_1 == set()
    assert add_2 == set(tables.midpoints(INDEX_2))


@pytest.mark.parametrize("share, missed", [(0.51, True), (0.49, False)])
def test_share_limit(share, missed):
    # a flat 10 ps surface has the 2 ps floor as its bound
    print(f"raise one slew midpoint by {share} of the bound")
    surface = _surface(lambda s, c: 0.01)
    point = tables.key(tables.midpoints(INDEX_1)[0], INDEX_2[1])
    surface[point] += share * PS * 1e-3
    found = tables.misses(INDEX_1, INDEX_2, surface, PCT, PS, SHARE)
    print(f"misses {found}")
    if missed:
        assert [(s, c) for s, c, _ in found] == [point]
        assert found[0][2] == pytest.approx(share)
        assert tables.splits(INDEX_1, INDEX_2, found) == ({point[0]}, set())
    else:
        assert found == []


def test_centre_miss_splits_both():
    print("raise one cell centre only")
    surface = _surface(lambda s, c: 0.01)
    centre = tables.key(tables.midpoints(INDEX_1)[1], tables.midpoints(INDEX_2)[0])
    surface[centre] += 0.01
    found = tables.misses(INDEX_1, INDEX_2, surface, PCT, PS, SHARE)
    assert tables.splits(INDEX_1, INDEX_2, found) == ({centre[0]}, {centre[1]})


@pytest.mark.parametrize("value, expected", [
    (0.039, 0.002),
    (0.040, 0.002),
    (0.041, 0.00205),
    (-0.060, 0.003),
    (1.0, 0.05),
], ids=["below 40 ps", "at 40 ps", "above 40 ps", "negative", "1 ns"])
def test_bound(value, expected):
    result = tables.bound(value, PCT, PS)
    print(f"bound of {value} ns is {result} ns")
    assert result == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_strongest_takes_the_worst_misses(order):
    # slew 0.2 misses most through a centre, slew 0.6 through its own edge midpoint
    missed = [(0.2, 0.005, 3.0), (0.6, 0.002, 1.5), (0.9, 0.002, 0.7), (0.6, 0.005, 0.9)][::order]
    values = {0.2, 0.6, 0.9}
    print(f"order {order}")
    assert tables.strongest(values, missed, 0, 1) == {0.2}
    assert tables.strongest(values, missed, 0, 2) == {0.2, 0.6}
    assert tables.strongest(values, missed, 0, 5) == values
    assert tables.strongest(values, missed, 0, 0) == set()
    assert tables.strongest({0.002, 0.005}, missed, 1, 1) == {0.005}


def test_strongest_breaks_ties_by_value():
    missed = [(0.6, 0.002, 1.0), (0.2, 0.002, 1.0)]
    print("equal misses: the smaller slew first")
    assert tables.strongest({0.2, 0.6}, missed, 0, 1) == {0.2}
