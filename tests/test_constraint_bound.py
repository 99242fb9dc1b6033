import pytest

from keffaudit.characterise import bound
from keffaudit.characterise.bound import BoundPoint, allowed, bench_points, state_boundary, worst
from keffaudit.characterise.constraint import Check, ConstraintError

NS = 1e-9


def check(indices, variables=("related_pin_transition", "constrained_pin_transition")):
    return Check("c", "D", "CLK", "setup_rising", None, "rise_constraint", "t", variables,
                 indices, "Q", "flop_data")


def test_allowed_error_is_five_percent_or_two_picoseconds():
    assert allowed(0.0399, NS) == pytest.approx(0.002)
    assert allowed(0.0401, NS) == pytest.approx(0.002005)
    assert allowed(-0.1, NS) == pytest.approx(0.005)


def test_bench_points_hold_grid_corners_and_both_end_intervals():
    points = bench_points(check(([0.01, 0.5, 1.5], [0.01, 0.5, 1.5])))

    assert points == [((0, 0), True), ((2, 2), True), ((0.255, 0.255), False), ((1.0, 1.0), False)]


def test_bench_points_of_a_pulse_width_table():
    points = bench_points(check(([0.01, 0.5, 1.5],), ("related_pin_transition",)))

    assert points == [((0,), True), ((2,), True), ((0.255,), False), ((1.0,), False)]


def row(ratio, name):
    return BoundPoint(name, 0.01, 0.01, True, 0.1, 0.1, "", 0.0, 2.0, ratio)


def test_worst_row_in_both_orders():
    first, second = row(0.2, "a"), row(0.7, "b")

    assert worst([first, second]) is second
    assert worst([second, first]) is second


def test_no_rows_is_an_error():
    with pytest.raises(ConstraintError, match="no bench points"):
        worst([])


def test_missing_library_is_an_error(tmp_path):
    with pytest.raises(ConstraintError, match="is missing"):
        bound.run_bound(tmp_path / "none.lib", tmp_path)


class Threshold:
    """A prober whose cell passes at and above a threshold, counting probes."""

    class Timing:
        bracket = (-1.0, 1.0)

    def __init__(self, threshold):
        self.threshold = threshold
        self.timing = self.Timing()
        self.probes = []

    def start(self):
        return True

    def __call__(self, x):
        self.probes.append(x)
        return x >= self.threshold


def test_boundary_inside_the_band_is_found_finely():
    prober = Threshold(0.1003)

    found = state_boundary(prober, 0.1000, allowed(0.1, NS), NS, "case")

    assert found == pytest.approx(0.1003, abs=1e-4)
    assert min(abs(x) for x in prober.probes) >= 0.095


@pytest.mark.parametrize("threshold", [0.120, 0.080])
def test_boundary_outside_the_band_comes_from_the_whole_bracket(threshold):
    prober = Threshold(threshold)

    found = state_boundary(prober, 0.1000, allowed(0.1, NS), NS, "case")

    assert found == pytest.approx(threshold, abs=2e-4)
    assert -1.0 in prober.probes
