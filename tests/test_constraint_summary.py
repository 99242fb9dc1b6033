import itertools

import numpy as np

from keffaudit.characterise import library, levels
from keffaudit.characterise.constraint import Check, CheckResult
from keffaudit.characterise.plot import constraint_figure
from keffaudit.liberty.table import Table

NS = 1e-9
GRID = [0.01, 0.5, 1.5]
VARIABLES = ("related_pin_transition", "constrained_pin_transition")


def knee(point):
    x, y = point
    return 0.1 + 0.4 * max(0.0, x - 0.255) + 0.02 * y


def result(count):
    refinement = levels.Refinement((GRID, GRID), NS, count)
    while True:
        points, _ = refinement.points()
        if not points:
            break
        refinement.add({point: levels.Found(knee(point), 0.0002, "Q0", 5) for point in points})
    check = Check("sky130_fd_sc_hd__dfxtp_1", "D", "CLK", "setup_rising", None, "fall_constraint",
                  "t", VARIABLES, tuple(refinement.grid()), "Q", "flop_data")
    grid = list(itertools.product(*refinement.axes))
    values = np.array([refinement.found[point].value for point in grid]).reshape(
        tuple(len(axis) for axis in refinement.axes))
    return CheckResult(check, Table(VARIABLES, check.indices, values), {"Q0": len(grid)}, 5,
                       refinement, refinement.added((GRID, GRID)))


def test_summary_of_a_converged_table():
    entry = library.check_summary(result(2), NS)

    assert entry["converged"]
    assert entry["table"] == "sky130_fd_sc_hd__dfxtp_1/D/setup_rising/fall_constraint"
    assert entry["added"] == [[0.255], []]
    assert [level["kept"] for level in entry["levels"]] == [[[0.255], []], [[], []]]
    assert entry["levels"][0]["missed"] == 5
    # the worst judgement of the last level on the related axis, and of the first level
    # on the constrained axis, which the second level did not judge
    assert entry["bound_points"][0][0] in (0.1325, 0.3775)
    assert entry["bound_points"][1][1] in (0.255, 1.0)


def test_a_table_one_level_short_is_reported_with_its_error():
    short = result(1)

    entry = library.unconverged(short, NS)

    assert not short.converged
    assert entry["point"][0] == 0.255
    assert entry["error_ps"] > entry["allowed_ps"]
    assert entry["ratio"] > 1


def test_searches_by_level_count_the_kit_grid_and_every_level():
    counts = library.searches_by_level([result(2), result(1)])

    assert counts == {"0": 18, "1": 32, "2": 6}


def test_constraint_figure_is_written(tmp_path):
    summary = {"constraints": {"checks": [library.check_summary(result(2), NS),
                                          library.check_summary(result(1), NS)]}}

    path = constraint_figure(summary, tmp_path / "grids.png")

    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert constraint_figure({"constraints": {"checks": []}}, tmp_path / "none.png") is None
