import numpy as np
import pytest

from keffaudit.liberty.table import Table, TableError

SLEW = "input_net_transition"
LOAD = "total_output_net_capacitance"
SLEWS = [0.0, 1.0, 3.0]
LOADS = [0.0, 2.0, 5.0]


def plane(x, y):
    # bilinear but not separable, so every corner of every cell differs
    return 1 + 2 * x + 3 * y + 5 * x * y


def bent(x, y):
    # x² + 10y² bends at every index, so only the edge interval gives the right slope
    return x ** 2 + 10 * y ** 2


def grid(function):
    return [[function(x, y) for y in LOADS] for x in SLEWS]


@pytest.fixture
def table():
    return Table((SLEW, LOAD), (SLEWS, LOADS), grid(plane))


@pytest.mark.parametrize("x, y", [
    (0.5, 1.0),
    (2.0, 1.0),
    (0.5, 4.0),
    (2.0, 4.0),
    (2.9, 4.9),
    (3.0, 3.5),
])
def test_inside_the_grid_is_bilinear(table, x, y):
    found = table.lookup(**{SLEW: x, LOAD: y})

    assert found.value == pytest.approx(plane(x, y))
    assert not found.extrapolated


@pytest.mark.parametrize("x", SLEWS)
@pytest.mark.parametrize("y", LOADS)
def test_on_the_grid_returns_the_entry(table, x, y):
    found = table.lookup(**{SLEW: x, LOAD: y})

    assert found.value == pytest.approx(plane(x, y))
    assert not found.extrapolated


# edge slopes of bent(): x first 1, x last (9 - 1) / 2 = 4, y first 40 / 2 = 20,
# y last (250 - 40) / 3 = 70
@pytest.mark.parametrize("x, y, expected", [
    (-1.0, 2.0, 0 - 1 * 1 + 40),
    (4.0, 2.0, 9 + 1 * 4 + 40),
    (1.0, -1.0, 1 + 0 - 1 * 20),
    (1.0, 6.0, 1 + 250 + 1 * 70),
    (4.0, 3.5, 9 + 1 * 4 + 40 + 1.5 * 70),
    (-1.0, -1.0, 0 - 1 * 1 + 0 - 1 * 20),
])
def test_outside_the_grid_extrapolates_from_the_edge_interval(x, y, expected):
    table = Table((SLEW, LOAD), (SLEWS, LOADS), grid(bent))

    found = table.lookup(**{SLEW: x, LOAD: y})

    assert found.value == pytest.approx(expected)
    assert found.extrapolated


@pytest.mark.parametrize("slew, load", [(0.5, 1.0), (2.0, 4.0), (-1.0, 6.0), (4.0, -1.0)])
def test_swapped_template_order_gives_the_same_lookup(table, slew, load):
    swapped = Table((LOAD, SLEW), (LOADS, SLEWS), np.transpose(grid(plane)))

    expected = table.lookup_slew_load(slew, load)
    found = swapped.lookup_slew_load(slew, load)

    assert found.value == pytest.approx(expected.value)
    assert found.value == pytest.approx(plane(slew, load))
    assert found.extrapolated == expected.extrapolated


@pytest.mark.parametrize("slews", [[0.0, 3.0, 1.0], [0.0, 1.0, 1.0], [3.0, 1.0, 0.0]],
                         ids=["unsorted", "repeated", "decreasing"])
def test_non_increasing_index_is_refused(slews):
    with pytest.raises(TableError, match="not increasing"):
        Table((SLEW, LOAD), (slews, LOADS), grid(plane))


@pytest.mark.parametrize("variables, indices", [
    ((SLEW, LOAD), (SLEWS,)),
    ((SLEW,), (SLEWS, LOADS)),
], ids=["index_missing", "variable_missing"])
def test_variable_and_index_counts_must_match(variables, indices):
    with pytest.raises(TableError):
        Table(variables, indices, grid(plane))
