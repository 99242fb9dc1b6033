import itertools
import math
from pathlib import Path

import numpy as np
import pytest

from keffaudit.characterise import library, levels
from keffaudit.characterise.constraint import Check, CheckResult
from keffaudit.characterise.plot import constraint_figure
from keffaudit.cli import main
from keffaudit.liberty.table import Table

NS = 1e-9
GRID = [0.01, 0.5, 1.5]
VARIABLES = ("related_pin_transition", "constrained_pin_transition")


def knee(point):
    x, y = point
    return 0.1 + 0.4 * max(0.0, x - 0.255) + 0.02 * y


def result(count, surface=knee):
    refinement = levels.Refinement((GRID, GRID), NS, count)
    while True:
        undecided, factor = refinement.narrowing()
        if undecided:
            refinement.narrow({point: levels.Found(knee(point), 0.0002 / factor, "Q0", 7)
                               for point in undecided})
            continue
        points, _ = refinement.points()
        if not points:
            break
        refinement.add({point: levels.Found(surface(point), 0.0002, "Q0", 5) for point in points})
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


def late_knee(point):
    # a square root bends at every scale above 0.01 ns, so every level keeps the midpoint
    # of the first interval: it misses by 0.29 * sqrt(h) ns, 26 ps at the sixth level
    x, y = point
    return 0.1 + math.sqrt(x - 0.01) + 0.02 * y


@pytest.mark.parametrize("short_first", [True, False])
def test_a_table_one_level_short_is_left_out_of_the_liberty(short_first):
    converged = result(levels.LEVELS)
    short = result(levels.LEVELS, late_knee)
    assert converged.converged
    assert short.refinement.done and not short.converged
    assert len(short.refinement.levels) == levels.LEVELS
    assert short.refinement.levels[-1].missed

    written = library.written_tables([short, converged] if short_first else [converged, short])

    assert len(written) == 1
    assert written[0] is converged


def test_searches_by_level_count_the_kit_grid_and_every_level():
    counts = library.searches_by_level([result(2), result(1)])

    assert counts == {"0": 18, "1": 32, "2": 6}


def test_narrowed_points_are_counted_per_level():
    one = result(1)
    one.refinement.levels[0].narrowed = [3, 3]
    two = result(2)
    two.refinement.levels[1].narrowed = [4]

    assert library.narrowed_by_level([one, two]) == {"1": 6, "2": 4}
    assert library.check_summary(one, NS)["levels"][0]["narrowed"] == [3, 3]


def test_constraint_figure_is_written(tmp_path):
    summary = {"constraints": {"checks": [library.check_summary(result(2), NS),
                                          library.check_summary(result(1), NS)]}}

    path = constraint_figure(summary, tmp_path / "grids.png")

    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert constraint_figure({"constraints": {"checks": []}}, tmp_path / "none.png") is None


def fake_build(unconverged):
    def build(build_dir, **options):
        return Path(build_dir) / "lib.lib", {
            "stages_s": {"constraints": 1.0}, "stages_ngspice_cpu_s": {"constraints": 2.0},
            "constraints": {"levels": 4, "searches_by_level": {"0": 9, "1": 16},
                            "narrowed_by_level": {"1": 3},
                            "unconverged": unconverged}}
    return build


@pytest.mark.parametrize("unconverged, code", [([], 0), ([{
    "table": "sky130_fd_sc_hd__dfxtp_1/D/setup_rising/fall_constraint", "error_ps": 3.9,
    "allowed_ps": 2.7, "ratio": 1.44, "point": [0.07125, 0.01]}], 1)], ids=["converged", "not"])
def test_characterise_fails_on_a_table_that_still_misses(monkeypatch, tmp_path, capsys,
                                                         unconverged, code):
    monkeypatch.setattr("keffaudit.characterise.library.build", fake_build(unconverged))
    pending = tmp_path / "pending"
    pending.write_text("unbuilt:thing  not built\n")

    assert main(["characterise", "--build", str(tmp_path), "--pending", str(pending)]) == code
    out = capsys.readouterr()
    assert "constraint searches by level: level 0 9, level 1 16" in out.out
    assert "searched again at narrower brackets: level 1 3" in out.out
    if code:
        assert "dfxtp_1/D/setup_rising/fall_constraint still misses at level 4: 3.90 ps" in out.err
