import json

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


# worst points of the characterisation's last level

def test_bench_points_add_the_worst_points_of_the_last_level():
    grid = check(([0.01, 0.255, 0.5, 1.5], [0.01, 0.5, 1.5]))

    points = bench_points(grid, [[0.1325, 0.01], [0.255, 1.0]])

    assert points[-2:] == [((0.1325, 0.01), False), ((0.255, 1.0), False)]


def test_a_worst_point_outside_the_grid_is_an_error():
    with pytest.raises(ConstraintError, match="outside the grid"):
        bench_points(check(([0.01, 0.5, 1.5], [0.01, 0.5, 1.5])), [[1.7, 0.01]])


def write_report(path, entries):
    path.write_text(json.dumps({"constraints": {"checks": entries}}))
    return path


def test_worst_points_come_from_the_report(tmp_path):
    grid = check(([0.01, 0.5, 1.5], [0.01, 0.5, 1.5]))
    report = write_report(tmp_path / "characterise.json", [
        {"check": grid.name, "indices": [[0.01, 0.5, 1.5], [0.01, 0.5, 1.5]],
         "bound_points": [[0.255, 0.01]]}])

    assert bound.matching_worst(grid, bound.worst_points(report)) == [[0.255, 0.01]]


@pytest.mark.parametrize("text", [None, "{not json", '{"constraints": {}}',
                                  '{"constraints": {"checks": [{"check": "c"}]}}'],
                         ids=["missing", "garbled", "no_checks", "no_points"])
def test_a_missing_or_garbled_report_is_an_error(tmp_path, text):
    path = tmp_path / "characterise.json"
    if text is not None:
        path.write_text(text)

    with pytest.raises(ConstraintError, match="no worst points"):
        bound.worst_points(path)


def test_a_table_missing_from_the_report_is_an_error(tmp_path):
    report = write_report(tmp_path / "characterise.json", [])

    with pytest.raises(ConstraintError, match="not in the characterisation report"):
        bound.matching_worst(check(([0.01, 0.5],)), bound.worst_points(report))


def test_a_report_of_another_grid_is_an_error(tmp_path):
    grid = check(([0.01, 0.5, 1.5], [0.01, 0.5, 1.5]))
    report = write_report(tmp_path / "characterise.json", [
        {"check": grid.name, "indices": [[0.01, 0.255, 0.5, 1.5], [0.01, 0.5, 1.5]],
         "bound_points": []}])

    with pytest.raises(ConstraintError, match="is not the written"):
        bound.matching_worst(grid, bound.worst_points(report))


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_boundary_in_both_orders(order):
    thresholds = {"a": 0.1003, "b": 0.1017}
    probers = [(label, Threshold(thresholds[label])) for label in order]

    state, found = bound.worst_boundary(probers, 0.1000, allowed(0.1, NS), NS, "case")

    assert state == "b"
    assert found == pytest.approx(0.1017, abs=1e-4)


def test_a_later_state_far_above_is_searched_over_its_bracket():
    probers = [("a", Threshold(0.1003)), ("b", Threshold(0.4))]

    state, found = bound.worst_boundary(probers, 0.1000, allowed(0.1, NS), NS, "case")

    assert (state, found) == ("b", pytest.approx(0.4, abs=1e-3))
