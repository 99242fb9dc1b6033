import math

import pytest

from keffaudit.characterise import sweep
from keffaudit.characterise.sweep import (Agreement, Setting, StateSweep, SweepError, compare,
                                          compare_below, extend, flip, judged, latest_flip)
from keffaudit.liberty.read import read_liberty
from keffaudit.pending import check_file

from conftest import OUR_LIBERTY, ROOT

PS = 1e-12
FLOP = "sky130_fd_sc_hd__dfxtp_1"
RESET_FLOP = "sky130_fd_sc_hd__dfrtp_4"
LATCH = "sky130_fd_sc_hd__dlxtp_1"
# the whole committed library holds the other tables of these pins, which the CI sample
# leaves out
WHOLE_LIBERTY = ROOT / "liberty" / "full" / "keffaudit_plain_tt.lib"
POINT = (0.5, 0.5)
# each swept table of the committed sample, and another table of the same pin in the
# whole library where there is one
SWEPT = {
    "dfxtp_1_setup": ((FLOP, "D", "setup_rising", "fall_constraint"),
                      ("setup_rising", "rise_constraint")),
    "dfxtp_1_hold": ((FLOP, "D", "hold_rising", "fall_constraint"),
                     ("hold_rising", "rise_constraint")),
    "dfrtp_4_removal": ((RESET_FLOP, "RESET_B", "removal_rising", "rise_constraint"),
                        ("recovery_rising", "rise_constraint")),
    "dfrtp_4_pulse": ((RESET_FLOP, "RESET_B", "min_pulse_width", "fall_constraint"), None),
    "dlxtp_1_setup": ((LATCH, "D", "setup_falling", "rise_constraint"),
                      ("setup_falling", "fall_constraint")),
    "dlxtp_1_hold": ((LATCH, "D", "hold_falling", "rise_constraint"), None),
}


@pytest.fixture(scope="module")
def header(tmp_path_factory):
    found, _ = read_liberty(OUR_LIBERTY, [], tmp_path_factory.mktemp("header"))
    return found


def setting(kind, stored=0, rising=True, slew=0.5):
    pin = "RESET_B" if kind in ("removal", "clear_pulse") else "D"
    related = {"clear_pulse": "RESET_B", "latch_setup": "GATE", "latch_hold": "GATE"}.get(kind, "CLK")
    return Setting("cell", pin, related, "Q", kind, rising, stored, slew, slew, 0.0005,
                   clock="CLK", data="D")


# the flip of a sweep

def test_flip_is_the_first_pass_after_the_last_fail():
    assert flip([1, 2, 3, 4], [False, False, True, True], "case") == 3


def test_flip_reads_the_offsets_in_order():
    assert flip([4, 2, 3, 1], [True, False, True, False], "case") == 3


def test_a_sweep_that_always_passes_has_its_flip_below():
    assert flip([1, 2, 3], [True, True, True], "case") is None


def test_a_sweep_that_never_passes_is_an_error():
    with pytest.raises(SweepError, match="every step fails"):
        flip([1, 2, 3], [False, False, False], "case")


def test_a_sweep_that_fails_again_is_an_error():
    with pytest.raises(SweepError, match="no single flip"):
        flip([1, 2, 3, 4], [False, True, False, True], "case")


@pytest.mark.parametrize("flips", [{"stored0": 3.0, "stored1": 5.0},
                                   {"stored0": 5.0, "stored1": 3.0}],
                         ids=["later_second", "later_first"])
def test_the_later_flip_of_two_stored_values_is_kept(flips):
    assert latest_flip(flips, "case") == 5.0


def test_a_state_that_passes_the_whole_sweep_flips_below_the_other():
    assert latest_flip({"stored0": None, "stored1": -2.0}, "case") == -2.0


def test_no_flip_in_any_state_is_an_error():
    with pytest.raises(SweepError, match="flip lies below"):
        latest_flip({"stored0": None, "stored1": None}, "case")


# widening the sweep

def state_with(label, outcomes):
    state = StateSweep(None, label)
    state.results = dict(outcomes)
    return state


def test_a_state_that_fails_everywhere_is_widened_above():
    states = [state_with("stored0", {-1: False, 0: False, 1: False}),
              state_with("stored1", {-1: False, 0: True, 1: True})]
    bounds = {"stored0": [-1, 1], "stored1": [-1, 1]}
    extend(states, bounds, 100 * PS, "case")

    assert bounds == {"stored0": [-1, 1 + sweep.BLOCK_STEPS], "stored1": [-1, 1]}


def test_every_state_passing_everywhere_is_widened_below():
    states = [state_with("stored0", {-1: True, 0: True, 1: True}),
              state_with("stored1", {-1: True, 0: True, 1: True})]
    bounds = {"stored0": [-1, 1], "stored1": [-1, 1]}
    extend(states, bounds, 100 * PS, "case")

    assert bounds == {label: [-1 - sweep.BLOCK_STEPS, 1] for label in bounds}


def test_one_state_flipping_inside_ends_the_sweep():
    states = [state_with("stored0", {-1: True, 0: True, 1: True}),
              state_with("stored1", {-1: False, 0: True, 1: True})]
    bounds = {"stored0": [-1, 1], "stored1": [-1, 1]}
    extend(states, bounds, 100 * PS, "case")

    assert bounds == {"stored0": [-1, 1], "stored1": [-1, 1]}


@pytest.mark.parametrize("passed, message", [(True, "passes down to 99.00 ps, the table says 100.00"),
                                             (False, "fails up to 101.00 ps, the table says 100.00")],
                         ids=["below", "above"])
def test_a_sweep_past_its_limit_is_an_error(passed, message):
    states = [state_with("stored0", {-1: passed, 0: passed, 1: passed})]
    with pytest.raises(SweepError, match=message):
        extend(states, {"stored0": [-1, 1]}, 100 * PS, "case", max_steps=4)


# the comparison of the dfxtp_1 points, either way

@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("factor, agrees", [(0.99, True), (1.01, False)],
                         ids=["just_inside", "just_past"])
def test_agreement_within_two_picoseconds(sign, factor, agrees):
    found, written = 100 * PS + sign * factor * sweep.AGREE_S, 100 * PS
    if agrees:
        assert compare(found, written, "case") == pytest.approx(sign * factor * sweep.AGREE_S)
    else:
        with pytest.raises(SweepError, match="the sweep flips at"):
            compare(found, written, "case")


@pytest.mark.parametrize("difference_ps", [2.5, -2.5])
def test_two_and_a_half_picoseconds_apart_fail(difference_ps):
    with pytest.raises(SweepError, match=r"flips at .* the table says 100.00 ps"):
        compare((100 + difference_ps) * PS, 100 * PS, "case")


@pytest.mark.parametrize("found, written", [(math.nan, 100 * PS), (100 * PS, None),
                                            ("100e-12", 100 * PS), (100 * PS, math.inf)],
                         ids=["nan_flip", "missing_written", "text_flip", "infinite_written"])
@pytest.mark.parametrize("function", [compare, compare_below], ids=["either_way", "below"])
def test_a_garbled_or_missing_value_fails_the_comparison(function, found, written):
    with pytest.raises(SweepError, match="not a time"):
        function(found, written, "case")


# the comparison of the other points, at or below the written value

# written values where the bisection's stop is 1% of the value and where it is 1 ps
WRITTEN_PS = [421.44, -90.49]


@pytest.mark.parametrize("written_ps", WRITTEN_PS)
@pytest.mark.parametrize("offset_ps, agrees", [(0.0, True), (0.01, False)],
                         ids=["at_the_value", "just_above"])
def test_the_flip_may_not_lie_above_the_written_value(written_ps, offset_ps, agrees):
    found, written = (written_ps + offset_ps) * PS, written_ps * PS
    if agrees:
        assert compare_below(found, written, "case") == pytest.approx(0.0)
    else:
        with pytest.raises(SweepError, match=f"above the table's {written_ps:.2f} ps"):
            compare_below(found, written, "case")


@pytest.mark.parametrize("written_ps", WRITTEN_PS)
@pytest.mark.parametrize("offset_ps, agrees", [(-0.01, True), (0.01, False)],
                         ids=["just_inside", "just_past"])
def test_the_flip_lies_within_the_stop_and_a_step_below(written_ps, offset_ps, agrees):
    limit_ps = max(1.0, 0.01 * abs(written_ps)) + 1.0
    found, written = (written_ps - limit_ps - offset_ps) * PS, written_ps * PS
    if agrees:
        assert compare_below(found, written, "case") < 0
    else:
        with pytest.raises(SweepError, match=f"the table says {written_ps:.2f} ps"):
            compare_below(found, written, "case")


def agreement(rule, flip_ps, written_ps):
    return Agreement("case", 0.5, 0.5, written_ps * 1e-3, flip_ps * 1e-3, {}, 1e-9, rule, 0.0)


def test_each_point_is_judged_by_its_own_rule():
    assert agreement("either way", 101.5, 100.0).judge() == pytest.approx(1.5)
    with pytest.raises(SweepError, match="above the table's"):
        agreement("below", 101.0, 100.0).judge()


def test_a_planted_value_replaces_the_written_one():
    with pytest.raises(SweepError, match="the table says 200.00 ps"):
        agreement("below", 100.0, 100.0).judge(0.2)


# the judgement of one run

@pytest.mark.parametrize("kind, stored, values, passes", [
    ("removal", 0, {"q_max": 0.359, "q_min": 0.0}, True),
    ("removal", 0, {"q_max": 0.361, "q_min": 0.0}, False),
    ("flop_setup", 1, {"q_max": 1.8, "q_min": 1.441}, True),
    ("flop_setup", 1, {"q_max": 1.8, "q_min": 1.439}, False),
], ids=["low_inside", "low_past", "high_inside", "high_past"])
def test_a_stored_value_holds_beyond_the_slew_threshold(header, kind, stored, values, passes):
    assert judged(dict(values, q_end=values["q_min"]), setting(kind, stored), header) is passes


SWITCHED_LOW = {"q_push": 0.899, "q_after_max": 0.899, "q_end": 0.359}
SWITCHED_HIGH = {"q_push": 0.901, "q_after_min": 0.901, "q_end": 1.441}


@pytest.mark.parametrize("name, value", [(None, None), ("q_push", 0.901),
                                         ("q_after_max", 0.901), ("q_end", 0.361)],
                         ids=["inside", "push_past", "after_past", "end_past"])
def test_a_low_pulse_switches_in_time_and_stays(header, name, value):
    values = dict(SWITCHED_LOW, q_after_min=0.0)
    if name:
        values[name] = value

    assert judged(values, setting("clear_pulse", 1, rising=False), header) is (name is None)


@pytest.mark.parametrize("name, value", [(None, None), ("q_push", 0.899),
                                         ("q_after_min", 0.899), ("q_end", 1.439)],
                         ids=["inside", "push_past", "after_past", "end_past"])
def test_a_latch_captures_in_time_and_holds(header, name, value):
    values = dict(SWITCHED_HIGH, q_after_max=1.8)
    if name:
        values[name] = value

    assert judged(values, setting("latch_setup"), header) is (name is None)


# the stimulus of one run

def crossings(points, level=0.5):
    """Times (ns) and directions of every crossing of LEVEL by a PWL of fractions."""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if min(v0, v1) < level <= max(v0, v1) and v0 != v1:
            found.append((t0 + (level - v0) / (v1 - v0) * (t1 - t0), v1 > v0))
    return found


@pytest.mark.parametrize("kind, rising, sign", [
    ("flop_setup", False, -1), ("flop_hold", False, 1), ("removal", True, 1),
    ("latch_setup", True, -1), ("latch_hold", True, 1)])
@pytest.mark.parametrize("value", [0.4, -0.1])
def test_the_constrained_edge_lies_the_value_from_the_related_one(header, kind, rising, sign,
                                                                  value):
    case = setting(kind, rising=rising)
    driven = sweep.stimulus(header, case, value)
    related_at, _ = crossings(driven.sources[case.related])[-1]
    constrained_at, direction = crossings(driven.sources[case.pin])[-1]

    assert direction is rising
    assert constrained_at - related_at == pytest.approx(sign * value)
    assert driven.window <= min(related_at, constrained_at) - 0.5 / 0.6 / 2


@pytest.mark.parametrize("width, lowest", [(1.5, 0.0), (0.677, 0.0938), (0.0, 0.5)],
                         ids=["wide", "runt", "touching"])
def test_a_clear_pulse_is_the_width_between_its_crossings(header, width, lowest):
    driven = sweep.stimulus(header, setting("clear_pulse", 1, rising=False), width)
    points = driven.sources["RESET_B"]

    assert min(level for _, level in points) == pytest.approx(lowest, abs=1e-3)
    if width > 0:
        (falls, down), (rises, up) = crossings(points)
        assert (down, up) == (False, True)
        assert rises - falls == pytest.approx(width)
        assert driven.trigger == pytest.approx(falls)


@pytest.mark.parametrize("factor", [1, 2])
def test_the_reset_is_asserted_long_before_the_clock(header, factor):
    waits = sweep.WAITS.scaled(factor)
    driven = sweep.stimulus(header, setting("removal", 0), 0.42, waits)
    asserted, _ = crossings(driven.sources["RESET_B"])[0]
    data, rising = crossings(driven.sources["D"])[0]
    clock_ramp = [time for time, _ in driven.sources["CLK"]][-3]

    assert (data, rising) == (pytest.approx(asserted), True)
    assert clock_ramp - asserted >= 2.0 * factor
    assert driven.stop - clock_ramp >= waits.tail


def test_an_input_without_a_source_is_an_error(header, kit):
    netlist = kit.cell_netlist(RESET_FLOP)
    case = Setting(RESET_FLOP, "D", "CLK", "Q", "flop_setup", True, 0, 0.5, 0.5, 0.0005)
    with pytest.raises(SweepError, match=r"inputs \['RESET_B'\] have no source"):
        sweep.deck_text(header, case, 0.2, kit, netlist, [])


def test_the_deck_carries_the_solver(header, kit):
    netlist = kit.cell_netlist(FLOP)
    case = Setting(FLOP, "D", "CLK", "Q", "flop_setup", False, 1, 0.5, 0.5, 0.0005)
    text, driven = sweep.deck_text(header, case, 0.2, kit, netlist, [],
                                   solver=sweep.Solver(5e-12, "trap"))

    assert "method=trap" in text
    assert f".tran 5.000e-12 {driven.stop * 1e-9 + 5 * 5e-12:.9e} 0 5.000e-12" in text


# the check of a table

def test_a_check_the_sweep_does_not_cover_is_an_error(tmp_path):
    with pytest.raises(SweepError, match="the sweep covers"):
        sweep.run_point(WHOLE_LIBERTY, RESET_FLOP, "RESET_B", "recovery_rising", "rise_constraint",
                        *POINT, tmp_path)


def test_a_table_not_in_the_library_is_an_error(tmp_path):
    with pytest.raises(SweepError, match="no sky130_fd_sc_hd__dfxtp_1/CLK"):
        sweep.run_point(OUR_LIBERTY, FLOP, "CLK", "setup_rising", "rise_constraint", *POINT,
                        tmp_path)


@pytest.mark.parametrize("name", list(SWEPT))
def test_each_point_reads_its_kind_from_the_library(name, tmp_path):
    (cell_name, pin, timing_type, table), _ = SWEPT[name]
    _, cell, timing, value = sweep.table_value(OUR_LIBERTY, cell_name, pin, timing_type, table,
                                               *POINT, tmp_path)
    kind, _, _ = sweep.check_kind(cell, pin, timing, table)

    assert kind.split("_")[-1] in name
    assert math.isfinite(value)


# the second simulation at one point of each table

@pytest.fixture(scope="module")
def swept(tmp_path_factory, ngspice):
    build = tmp_path_factory.mktemp("sweep")
    return {name: sweep.run_point(OUR_LIBERTY, *point, *POINT, build)
            for name, (point, _) in SWEPT.items()}


def listed_misses():
    """Swept points that signoff/pending lists as misses, by the item of their row."""
    return {key.split(":", 2)[2] for key, _ in check_file(ROOT / "signoff" / "pending")
            if key.startswith("unbuilt:sweep:")}


@pytest.mark.ngspice
@pytest.mark.slow
@pytest.mark.parametrize("name", list(SWEPT))
def test_the_sweep_agrees_with_the_written_value(swept, name):
    agreement = swept[name]

    assert any(value is not None for value in agreement.flips.values())
    # a listed miss must still miss, so its row comes off the list once it passes
    if name in listed_misses():
        with pytest.raises(SweepError, match="the sweep flips at"):
            agreement.judge()
    else:
        agreement.judge()


@pytest.mark.ngspice
@pytest.mark.slow
@pytest.mark.parametrize("name", list(SWEPT))
def test_a_doubled_value_in_the_comparison_fails(swept, name):
    agreement = swept[name]

    with pytest.raises(SweepError, match="the sweep flips at"):
        agreement.judge(2 * agreement.written)


@pytest.mark.ngspice
@pytest.mark.slow
@pytest.mark.parametrize("name", [name for name, (_, other) in SWEPT.items() if other])
def test_another_table_of_the_pin_in_the_comparison_fails(swept, name, tmp_path):
    (cell_name, pin, _, _), (timing_type, table) = SWEPT[name]
    _, _, _, other = sweep.table_value(WHOLE_LIBERTY, cell_name, pin, timing_type, table, *POINT,
                                       tmp_path)

    with pytest.raises(SweepError, match="the sweep flips at"):
        swept[name].judge(other)


# the .measure lines of one run

LOG = """q_min               =  -1.334286e-04 at=  4.790833e-09
q_end               =  1.799912e+00
Total analysis time (seconds) = 0.29
"""


def test_measured_values_are_read_from_the_log():
    assert sweep.measured(LOG, ["q_min", "q_end"], "run") == {"q_min": -1.334286e-04,
                                                              "q_end": 1.799912}


@pytest.mark.parametrize("log, message", [
    (LOG.replace("q_end", "q_other"), "no value of"),
    (LOG + "q_end = 1.8\n", "printed twice"),
    (LOG.replace("1.799912e+00", "nan?"), "has no number"),
    (LOG.replace("1.799912e+00", "nan"), "has no number")],
    ids=["missing", "twice", "garbled", "not_finite"])
def test_a_missing_or_garbled_measure_fails(log, message):
    with pytest.raises(SweepError, match=message):
        sweep.measured(log, ["q_min", "q_end"], "run")
