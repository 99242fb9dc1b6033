import pytest

from keffaudit.characterise import constraint, levels
from keffaudit.characterise.constraint import Check, ConstraintError, PointResult, merge_points
from keffaudit.characterise.levels import Found, LevelError, Refinement, judge, margin

NS = 1e-9
GRID = [0.01, 0.5, 1.5]
KNEE = 0.255
WIDTH = 0.0002


def refine(surface, indices, count=levels.LEVELS, width=WIDTH):
    """Refinement run to its end on a made-up surface, every point with the same width, which
    narrower brackets divide by their factor."""
    refinement = Refinement(indices, NS, count)
    while True:
        undecided, factor = refinement.narrowing()
        if undecided:
            refinement.narrow({point: Found(surface(point), width / factor) for point in undecided})
            continue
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
    # within the margin, so no narrower search is needed either
    bumps = {0.255: first * margin(0.1, NS), 1.0: second * margin(0.1, NS)}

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

    judged = judge([[0.01, 0.5]], found, (0.255,), 0, NS)

    assert not judged.missed
    assert judged.undecided == (0.9 * sum(widths) > margin(0.1, NS))


# narrower brackets

BIG = 0.002


def narrowed_run(miss_of_width, narrows=True):
    """One kit interval and one level. The midpoint's bracket is BIG wide, and its written
    value, the pass end, lies MISS_OF_WIDTH(width) above the line through its neighbours.
    Narrower brackets divide the width unless NARROWS is false."""
    refinement = Refinement(((0.01, 0.5),), NS, 1)
    line = {(0.01,): 0.1, (0.5,): 0.1}
    widths = {(0.01,): WIDTH, (0.5,): WIDTH, (0.255,): BIG}
    requests = []

    def value(point, width):
        return line[point] if point in line else 0.1 + miss_of_width(width)

    refinement.add({point: Found(value(point, widths[point]), widths[point])
                    for point in refinement.points()[0]})
    refinement.add({point: Found(value(point, widths[point]), widths[point])
                    for point in refinement.points()[0]})
    while True:
        undecided, factor = refinement.narrowing()
        if not undecided:
            return refinement, requests
        requests.append((undecided, factor))
        refinement.narrow({point: Found(value(point, widths[point] / (factor if narrows else 1)),
                                        widths[point] / (factor if narrows else 1))
                           for point in undecided})


def test_narrower_brackets_keep_a_real_miss():
    # 1.5 margins past the line whatever the bracket
    refinement, requests = narrowed_run(lambda width: 1.5 * margin(0.1, NS))

    assert requests == [([(0.01,), (0.255,), (0.5,)], levels.NARROW_FACTOR)]
    assert refinement.levels[0].narrowed == [3]
    assert refinement.levels[0].missed
    assert not refinement.converged


def test_narrower_brackets_clear_a_miss_of_the_bracket():
    # 0.8 margins past the line, and the pass end a bracket width above that
    refinement, requests = narrowed_run(lambda width: 0.8 * margin(0.1, NS) + width)

    assert [factor for _, factor in requests] == [levels.NARROW_FACTOR]
    assert not refinement.levels[0].missed
    assert refinement.converged
    assert refinement.found[(0.255,)].width == pytest.approx(BIG / levels.NARROW_FACTOR)


def test_a_miss_still_undecided_after_the_last_round_counts():
    # brackets that never narrow keep the miss between the margin and the allowance
    refinement, requests = narrowed_run(lambda width: 1.1 * margin(0.1, NS), narrows=False)

    assert [factor for _, factor in requests] == [levels.NARROW_FACTOR ** (k + 1)
                                                  for k in range(levels.NARROW_ROUNDS)]
    assert all(judged.strict for judged in refinement.levels[0].judged)
    assert refinement.levels[0].missed
    assert not refinement.converged


def test_a_miss_just_inside_the_margin_needs_no_narrowing():
    refinement, requests = narrowed_run(lambda width: 0.99 * margin(0.1, NS))

    assert requests == []
    assert refinement.converged


def test_a_level_waiting_for_narrower_brackets_takes_no_new_level():
    refinement = Refinement(((0.01, 0.5),), NS, 2)
    refinement.add({point: Found(0.1, WIDTH) for point in refinement.points()[0]})
    refinement.add({(0.255,): Found(0.1 + 1.2 * margin(0.1, NS), BIG)})

    assert refinement.points() == ([], {})
    with pytest.raises(LevelError, match="waits for narrower brackets"):
        refinement.add({(0.255,): Found(0.1, WIDTH)})
    with pytest.raises(LevelError, match=r"no narrower search result at \(0.5,\)"):
        refinement.narrow({(0.01,): Found(0.1, WIDTH), (0.255,): Found(0.1, WIDTH)})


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


# searches split into jobs

def test_points_are_split_into_jobs_in_order():
    points = [(k,) for k in range(9)]

    parts = constraint.point_jobs(points, 4)

    assert parts == [points[0:4], points[4:8], points[8:9]]
    assert constraint.point_jobs([], 4) == []


@pytest.mark.parametrize("total, workers, size", [
    (48, 2, 8), (32, 2, 8), (31, 2, 8), (28, 8, 2), (16, 8, 1), (17, 8, 2), (0, 8, 1),
    (375, 8, 8)])
def test_two_jobs_per_worker_of_at_most_eight_points(total, workers, size):
    assert constraint.job_size(total, workers) == size


def surface_search(surface, calls):
    """A stand-in for search_check: the surface's value at each point with a bracket that
    narrower searches divide, and a record of every job."""
    def search(check, cell, header, kit, load, runner, points, fast, guesses=None,
               leaders=None, extra=0.0, part="", narrow=None, factor=1):
        calls.append((check.pin, tuple(points), part, factor))
        return {point: PointResult(surface(point), 9, 1e-10, BIG / factor, "Q0")
                for point in points}
    return search


def run_checks(monkeypatch, size, surface):
    from types import SimpleNamespace

    calls = []
    monkeypatch.setattr(constraint, "search_check", surface_search(surface, calls))
    monkeypatch.setattr(constraint, "MAX_POINTS_PER_JOB", size)
    checks = [Check("cell", pin, "CLK", "setup_rising", None, "fall_constraint", "t",
                    ("related_pin_transition", "constrained_pin_transition"),
                    (GRID, GRID), "Q", "flop_data", [None]) for pin in ("D", "E")]
    header = SimpleNamespace(time_scale=NS)
    runner = SimpleNamespace(workers=2)
    done = constraint.characterise_checks(checks, {"cell": None}, header, None, runner,
                                          {"cell": 0.0005}, {"cell": 0.01})
    return done, calls


def bumped(point):
    # a miss between the margin and the bracket widths at the first slew midpoint
    return 0.1 + (1.8 * margin(0.1, NS) if point == (0.255, 0.01) else 0.0)


def test_the_split_into_jobs_changes_no_value(monkeypatch):
    whole, whole_calls = run_checks(monkeypatch, 1000, bumped)
    split, split_calls = run_checks(monkeypatch, 2, bumped)

    for one, other in zip(whole, split):
        assert one.table.values.tolist() == other.table.values.tolist()
        assert one.check.indices == other.check.indices
    assert len(split_calls) > len(whole_calls)
    assert max(len(points) for _, points, _, _ in split_calls) == 2
    assert len({part for _, _, part, _ in split_calls}) == len(split_calls) / 2


def test_an_undecided_miss_is_searched_again_at_narrower_brackets(monkeypatch):
    done, calls = run_checks(monkeypatch, 4, bumped)

    for pin in ("D", "E"):
        first = [(points, factor) for name, points, part, factor in calls
                 if name == pin and factor > 1 and part.startswith("round2.")]
        assert {factor for _, factor in first} == {levels.NARROW_FACTOR}
        assert {(0.01, 0.01), (0.255, 0.01), (0.5, 0.01)} <= {point for points, _ in first
                                                              for point in points}
    # the miss stays past the margin, so the midpoint is kept in both tables
    assert all(0.255 in result.check.indices[0] for result in done)
    # one round decides it, because the miss is 1.8 margins
    assert all(len(result.refinement.levels[0].narrowed) == 1 for result in done)
