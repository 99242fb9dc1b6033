import numpy as np
import pytest

from keffaudit.characterise.delay import (REFINE_FLOOR_S, REFINE_FRACTION, doubled, misses,
                                          refine, residual)

NS = 1e-9
SLEWS = doubled([0.1, 0.5, 1.5])
LOADS = doubled([0.001, 0.02, 0.1])
EVEN_ROWS = [0, 2, 4]
EVEN_COLUMNS = [0, 2, 4]


def plane(scale=1.0):
    # bilinear, so the midpoints of an untouched grid interpolate exactly
    x, y = np.meshgrid(SLEWS, LOADS, indexing="ij")
    return scale * (0.1 + 0.5 * x + 4 * y + 20 * x * y)


def off_by(interpolated, fraction, above):
    """A simulated value that linear interpolation misses by fraction of itself."""
    return interpolated / (1 - fraction) if above else interpolated / (1 + fraction)


def clean(scale=1.0):
    return {"cell_rise": plane(scale), "rise_transition": 0.5 * plane(scale)}


def test_doubled_adds_every_midpoint():
    assert doubled([0.1, 0.3, 0.9]) == pytest.approx([0.1, 0.2, 0.3, 0.6, 0.9])


@pytest.mark.parametrize("above", [True, False], ids=["above", "below"])
@pytest.mark.parametrize("factor, missed", [(1.01, True), (0.99, False)],
                         ids=["just_over", "just_under"])
def test_misses_at_the_fraction(above, factor, missed):
    simulated = off_by(1.0, factor * REFINE_FRACTION, above)

    assert misses(np.array([simulated]), np.array([1.0]), NS)[0] == missed


@pytest.mark.parametrize("axis, point, index", [("slew", (3, 2), 3), ("load", (4, 1), 1)])
@pytest.mark.parametrize("name", ["cell_rise", "rise_transition"])
@pytest.mark.parametrize("above", [True, False], ids=["above", "below"])
@pytest.mark.parametrize("factor, kept", [(1.01, True), (0.99, False)],
                         ids=["just_over", "just_under"])
def test_midpoint_kept_past_the_fraction(axis, point, index, name, above, factor, kept):
    grids = clean()
    grids[name][point] = off_by(grids[name][point], factor * REFINE_FRACTION, above)

    rows, columns, added_rows, added_columns = refine(grids, SLEWS, LOADS, NS)

    added, untouched = (added_rows, added_columns) if axis == "slew" else (added_columns, added_rows)
    assert added == ([index] if kept else [])
    assert untouched == []
    assert rows == sorted(EVEN_ROWS + added_rows)
    assert columns == sorted(EVEN_COLUMNS + added_columns)


@pytest.mark.parametrize("time_scale", [1e-9, 1e-12], ids=["ns", "ps"])
@pytest.mark.parametrize("above", [True, False], ids=["above", "below"])
@pytest.mark.parametrize("factor, kept", [(1.01, True), (0.99, False)],
                         ids=["just_past", "just_inside"])
def test_floor_on_small_values(time_scale, above, factor, kept):
    # values of a few ps, where 2.5% is well under the floor
    scale = 0.005 * NS / time_scale
    floor = REFINE_FLOOR_S / time_scale
    assert REFINE_FRACTION * plane(scale).max() < floor

    point = (1, 0)
    grids = clean(scale)
    grids["cell_rise"][point] += factor * floor if above else -factor * floor

    _, _, added_rows, added_columns = refine(grids, SLEWS, LOADS, time_scale)

    assert added_rows == ([1] if kept else [])
    assert added_columns == []


@pytest.mark.parametrize("first, second", [(0.03, 0.05), (0.05, 0.03)])
def test_residual_names_the_worst_miss(first, second):
    grids = clean()
    grids["cell_rise"][1, 2] *= 1 + first
    grids["rise_transition"][2, 3] *= 1 + second
    worst_name = "cell_rise" if first > second else "rise_transition"
    worst = max(first, second)

    relative, (name, slew, load, _, _) = residual(grids, SLEWS, LOADS, EVEN_ROWS,
                                                  EVEN_COLUMNS, NS)

    assert relative == pytest.approx(worst / (1 + worst))
    assert name == worst_name
    assert (slew, load) == ((SLEWS[1], LOADS[2]) if first > second else (SLEWS[2], LOADS[3]))
