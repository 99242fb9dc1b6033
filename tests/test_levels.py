import pytest

from keffaudit.characterise import levels
from keffaudit.characterise.constraint import ConstraintError, PointResult, merge_points
from keffaudit.characterise.levels import Found, LevelError, Refinement, judge, margin

NS = 1e-9
GRID = [0.01, 0.5, 1.5]
KNEE = 0.255
WIDTH = 0.0002


def refine(surface, indices, count=levels.LEVELS, width=WIDTH):
    """Refinement run to its end on a made-up surface, every point with the same width."""
    refinement = Refinement(indices, NS, count)
    while True:
        points, guesses = refinement.points()
        if not points:
            return refinement
        refinement.add({point: Found(surface(point), width) for point in points})


def knee(axis, slope=0.4):
    """Flat up to the knee on AXIS, then rising; linear on the other axis."""
    def surface(point):
        x, y = point
        bent = point[axis]
        other = y if axis == 0 else x
        return 0.1 + slope * max(0.0, bent - KNEE) + 0.02 * other
    return surface


def kept(level, axis):
    return sorted({judged.point[axis] for judged in level.missed if judged.axis == axis})


# levels

@pytest.mark.parametrize("axis", [0, 1])
def test_knee_in_the_first_interval_needs_two_levels(axis):
    refinement = refine(knee(axis), (GRID, GRID), count=2)

    assert refinement.converged
    assert [kept(level, axis) for level in refinement.levels] == [[KNEE], []]
    assert [kept(level, 1 - axis) for level in refinement.levels] == [[], []]
    assert refinement.axes[axis] == [0.01, KNEE, 0.5, 1.5]
    assert refinement.axes[1 - axis] == GRID


@pytest.mark.parametrize("axis", [0, 1])
def test_one_level_short_is_reported_with_its_error(axis):
    refinement = refine(knee(axis), (GRID, GRID), count=1)

    assert not refinement.converged
    worst = refinement.last_worst()
    # interpolation from 0.01 to 0.5 misses the flat value at the knee
    assert worst.point[axis] == KNEE
    assert worst.error == pytest.approx(0.4 * (0.5 - KNEE) / 2)
    assert worst.ratio > 1


def test_a_second_level_runs_only_beside_the_kept_midpoint():
    refinement = refine(knee(0), (GRID, GRID), count=3)

    first, second = refinement.levels
    # the full doubled grid less the kit's points, then the two halves of 0.01 to 0.5 at the
    # three kept positions of the other axis
    assert first.searched == 25 - 9
    assert second.searched == 2 * 3
    assert sorted({judged.point[0] for judged in second.judged}) == [0.1325, 0.3775]


def test_a_knee_that_needs_a_third_level():
    # bent at 0.1325, so the first level keeps 0.255 and the second keeps 0.1325
    def surface(point):
        return 0.1 + 0.4 * max(0.0, point[0] - 0.1325)

    refinement = refine(surface, (GRID,), count=3)

    assert [kept(level, 0) for level in refinement.levels] == [[0.255], [0.1325], []]
    assert refinement.axes[0] == [0.01, 0.1325, 0.255, 0.5, 1.5]
    assert refinement.converged


@pytest.mark.parametrize("first, second", [(3.0, 0.5), (0.5, 3.0)])
def test_the_larger_miss_is_the_one_refined(first, second):
    # bumps at the midpoints of the two kit intervals, in units of the allowance
    allowance = margin(0.1, NS) + 4 * WIDTH
    bumps = {0.255: first * allowance, 1.0: second * allowance}

    def surface(point):
        return 0.1 + bumps.get(point[0], 0.0)

    refinement = refine(surface, (GRID,), count=1)

    larger = 0.255 if first > second else 1.0
    assert kept(refinement.levels[0], 0) == [larger]
    assert refinement.axes[0] == sorted(GRID + [larger])


@pytest.mark.parametrize("first, second", [(0.8, 0.4), (0.4, 0.8)])
def test_the_bound_takes_the_worst_interval_of_the_last_level(first, second):
    allowance = margin(0.1, NS) + 4 * WIDTH
    bumps = {0.255: first * allowance, 1.0: second * allowance}

    def surface(point):
        return 0.1 + 0.01 * point[1] + (bumps.get(point[0], 0.0) if point[1] == 0.01 else 0.0)

    refinement = refine(surface, (GRID, GRID), count=3)

    assert refinement.converged
    worst = refinement.last_worst(0)
    smaller = next(judged for judged in refinement.levels[-1].judged
                   if judged.axis == 0 and judged.point != worst.point and judged.point[1] == 0.01)
    assert worst.point == ((0.255 if first > second else 1.0), 0.01)
    assert smaller.ratio < worst.ratio < 1


# the allowance

def found_line(miss, widths, value=0.1):
    """A midpoint MISS above the straight line through its two neighbours."""
    return {(0.01,): Found(value, widths[0]), (0.5,): Found(value, widths[2]),
            (0.255,): Found(value + miss, widths[1])}


@pytest.mark.parametrize("value", [0.1, 0.02], ids=["fraction", "floor"])
@pytest.mark.parametrize("factor, missed", [(1.01, True), (0.99, False)],
                         ids=["just_past", "just_inside"])
def test_miss_against_margin_plus_three_widths(value, factor, missed):
    widths = (0.0001, 0.0003, 0.0002)
    # the margin grows with the missed value itself
    miss = 0.0
    for _ in range(50):
        miss = factor * (margin(value + miss, NS) + sum(widths))
    found = found_line(miss, widths, value)

    judged = judge([[0.01, 0.5]], found, (0.255,), 0, NS)

    assert judged.missed == missed
    assert judged.allowed == pytest.approx(margin(found[(0.255,)].value, NS) + sum(widths))


def test_floor_and_fraction_of_the_margin():
    assert margin(0.039, NS) == pytest.approx(0.001)
    assert margin(-0.041, NS) == pytest.approx(0.001025)


def test_a_miss_within_the_widths_alone_is_not_refined():
    widths = (0.0004, 0.0006, 0.0005)
    found = found_line(0.9 * sum(widths), widths)

    assert not judge([[0.01, 0.5]], found, (0.255,), 0, NS).missed


# interpolation and bookkeeping

def test_guess_is_bilinear_off_the_grid_in_the_last_interval():
    axes = [[0.01, 0.5, 1.5], [0.001, 0.02, 0.1]]
    corners = {(0.5, 0.02): 1.0, (1.5, 0.02): 2.0, (0.5, 0.1): 3.5, (1.5, 0.1): 7.0}
    found = {(x, y): Found(corners.get((x, y), 0.0), 0.0) for x in axes[0] for y in axes[1]}
    x, y = 1.25, 0.08
    a, b = (x - 0.5) / 1.0, (y - 0.02) / 0.08
    hand = (1 - a) * (1 - b) * 1.0 + a * (1 - b) * 2.0 + (1 - a) * b * 3.5 + a * b * 7.0

    assert levels.interpolate(axes, found, (x, y)) == pytest.approx(hand)


def test_a_missing_search_result_names_the_point():
    refinement = Refinement((GRID,), NS)
    points, _ = refinement.points()

    with pytest.raises(LevelError, match=r"no search result at \(0.5,\)"):
        refinement.add({point: Found(0.1, WIDTH) for point in points if point != (0.5,)})


def test_a_point_outside_the_grid_is_an_error():
    with pytest.raises(LevelError, match="lies outside"):
        levels.interpolate([[0.01, 0.5]], {}, (0.7,))


class Named:
    name = "sky130_fd_sc_hd__dfxtp_1/D setup_rising rise_constraint to CLK"


def test_a_point_without_a_result_names_check_and_point():
    found = {(0.01,): PointResult(0.1, 3, None, WIDTH, "Q0")}

    with pytest.raises(ConstraintError, match=r"dfxtp_1/D setup_rising.*\(0.255,\)"):
        merge_points(Named(), found, [(0.01,), (0.255,)])


@pytest.mark.parametrize("value, width", [(float("nan"), WIDTH), (0.1, -WIDTH),
                                          (0.1, float("inf"))])
def test_a_garbled_result_names_check_and_point(value, width):
    found = {(0.255,): PointResult(value, 3, None, width, "Q0")}

    with pytest.raises(ConstraintError, match=r"dfxtp_1/D setup_rising.*\(0.255,\)"):
        merge_points(Named(), found, [(0.255,)])


def test_merge_keeps_state_width_and_halvings():
    found = {(0.255,): PointResult(0.12, 7, None, 0.0004, "Q1")}

    merged = merge_points(Named(), found, [(0.255,)])[(0.255,)]

    assert (merged.value, merged.width, merged.state, merged.steps) == (0.12, 0.0004, "Q1", 7)
