import numpy as np
import pytest

from keffaudit.characterise import constraint
from keffaudit.characterise.constraint import (ConstraintError, Plan, bisect, find_checks,
                                               first_crossing, observe,
                                               passes, plan, point_timing)
from keffaudit.characterise.constraint import probe_commands
from keffaudit.arcs import input_pins
from keffaudit.characterise.jobs import Runner
from keffaudit.characterise.stimulus import Signal, Source, full_swing
from keffaudit.liberty.read import read_liberty

SIX = ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfrtp_4", "sky130_fd_sc_hd__sdfxtp_2",
       "sky130_fd_sc_hd__edfxtp_1", "sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__dlclkp_4"]
NS = 1e-9


@pytest.fixture(scope="module")
def six(kit, tmp_path_factory):
    return read_liberty(kit.liberty, SIX, tmp_path_factory.mktemp("liberty"))


@pytest.fixture(scope="module")
def header(six):
    return six[0]


def step_test(threshold):
    return lambda x: x >= threshold


# bisection

@pytest.mark.parametrize("threshold", [-0.4123, 0.0, 0.0371])
def test_bisection_lands_within_a_picosecond_above_the_threshold(threshold):
    value, steps = bisect(step_test(threshold), (-1.0, 1.0), NS, "case")

    assert threshold <= value <= threshold + max(1e-3, 0.01 * abs(value))
    assert steps <= 14


def test_bisection_stops_at_one_percent_of_a_large_value():
    value, steps = bisect(step_test(0.9), (-1.0, 1.0), NS, "case")

    assert 0.9 <= value <= 0.9 * 1.01
    assert steps < 11


def test_bisection_just_inside_fourteen_steps():
    # 16 ns over 2^14 is 0.98 ps
    value, steps = bisect(step_test(0.0002), (-8.0, 8.0), NS, "case")

    assert steps == 14
    assert 0.0002 <= value <= 0.0012


def test_bisection_just_past_fourteen_steps_names_the_check():
    # 17 ns over 2^14 is 1.04 ps
    with pytest.raises(ConstraintError, match="case: no result within 14 steps"):
        bisect(step_test(0.0002), (-8.5, 8.5), NS, "case")


@pytest.mark.parametrize("threshold, word", [(-2.0, "both pass"), (2.0, "both fail")])
def test_bracket_ends_that_agree_are_an_error(threshold, word):
    with pytest.raises(ConstraintError, match=f"D setup at 0.5: bracket ends agree, {word}"):
        bisect(step_test(threshold), (-1.0, 1.0), NS, "D setup at 0.5")


def test_inverted_bracket_is_an_error():
    with pytest.raises(ConstraintError, match="not below"):
        bisect(step_test(0.0), (1.0, -1.0), NS, "case")


def test_pass_end_runs_first():
    order = []

    def test(x):
        order.append(x)
        return x >= 0.1
    bisect(test, (-1.0, 1.0), NS, "case")

    assert order[:2] == [1.0, -1.0]


# criteria

def switch_plan(after=1):
    return Plan({}, 1 - after, after, window_start=1.0, delay_from=2.0, stop=6.0)


def stay_plan(level):
    return Plan({}, level, level, window_start=1.0, delay_from=2.0, stop=6.0)


def test_stay_low_just_past_the_lower_slew_threshold(header):
    lower = header.threshold("slew_lower", "rise") * header.vdd

    assert passes({"extreme": lower * 0.999}, stay_plan(0), header)
    assert not passes({"extreme": lower * 1.001}, stay_plan(0), header)


def test_stay_high_just_past_the_upper_slew_threshold(header):
    upper = header.threshold("slew_upper", "fall") * header.vdd

    assert passes({"extreme": upper * 1.001}, stay_plan(1), header)
    assert not passes({"extreme": upper * 0.999}, stay_plan(1), header)


def test_push_out_just_past_ten_percent(header):
    good = {"delay": 110e-12, "settled": header.vdd}
    late = {"delay": 110.2e-12, "settled": header.vdd}

    assert passes(good, switch_plan(), header, reference=100e-12)
    assert not passes(late, switch_plan(), header, reference=100e-12)


def test_switch_without_crossing_or_settling_fails(header):
    assert not passes({"delay": None, "settled": None}, switch_plan(), header, 100e-12)
    assert not passes({"delay": 100e-12, "settled": None}, switch_plan(), header, 100e-12)
    upper = header.threshold("slew_upper", "rise") * header.vdd
    assert not passes({"delay": 100e-12, "settled": upper * 0.99}, switch_plan(), header, 100e-12)


def test_falling_switch_settles_below_the_lower_threshold(header):
    lower = header.threshold("slew_lower", "fall") * header.vdd

    assert passes({"delay": 1e-10, "settled": lower * 0.99}, switch_plan(0), header, 1e-10)
    assert not passes({"delay": 1e-10, "settled": lower * 1.01}, switch_plan(0), header, 1e-10)


def ramp_wave(header, points):
    time = np.array([t for t, _ in points]) * NS
    volts = np.array([v for _, v in points]) * header.vdd
    fine = np.linspace(time[0], time[-1], 6001)
    return fine, np.interp(fine, time, volts)


def test_runt_pulse_on_a_held_output_fails(header):
    # a runt to 25% of the swing never crosses 50%, and still fails the stay criterion
    time, volts = ramp_wave(header, [(0, 0), (3.0, 0), (3.1, 0.25), (3.2, 0), (6.0, 0)])
    observation = observe(time, volts, stay_plan(0), header, NS)

    assert observation["extreme"] == pytest.approx(0.25 * header.vdd, rel=1e-3)
    assert not passes(observation, stay_plan(0), header)


def test_a_dip_before_the_window_is_not_judged(header):
    time, volts = ramp_wave(header, [(0, 0), (0.5, 0.6), (0.9, 0), (6.0, 0)])

    assert passes(observe(time, volts, stay_plan(0), header, NS), stay_plan(0), header)


def test_glitch_back_after_switching_fails(header):
    time, volts = ramp_wave(header, [(0, 0), (2.1, 0), (2.2, 1), (2.5, 1), (2.6, 0.6), (2.7, 1),
                                     (6.0, 1)])
    observation = observe(time, volts, switch_plan(), header, NS)

    assert observation["delay"] == pytest.approx(0.15 * NS, abs=2e-12)
    assert not passes(observation, switch_plan(), header, reference=0.15 * NS)


def test_clean_switch_passes_and_reports_its_delay(header):
    time, volts = ramp_wave(header, [(0, 0), (2.1, 0), (2.2, 1), (6.0, 1)])
    observation = observe(time, volts, switch_plan(), header, NS)

    assert observation["delay"] == pytest.approx(0.15 * NS, abs=2e-12)
    assert passes(observation, switch_plan(), header, reference=0.15 * NS)


def test_transient_that_ended_early_is_an_error(header):
    time, volts = ramp_wave(header, [(0, 0), (5.0, 0)])

    with pytest.raises(ConstraintError, match="transient ended"):
        observe(time, volts, stay_plan(0), header, NS)


def test_first_crossing_interpolates_and_keeps_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    volts = np.array([0.0, 1.0, 0.0, 1.0, 0.0])

    assert first_crossing(time, volts, 0.25, True, 0.0) == pytest.approx(0.25)
    assert first_crossing(time, volts, 0.25, True, 1.0) == pytest.approx(2.25)
    assert first_crossing(time, volts, 0.25, False, 0.0) == pytest.approx(1.75)
    assert first_crossing(time, volts, 2.0, True, 0.0) is None


# side states and tables

class Side:
    """A side state that passes at and above its threshold, counting its probes."""

    def __init__(self, threshold, bracket=(-1.0, 1.0)):
        self.threshold = threshold
        self.timing = type("Timing", (), {"bracket": bracket})()
        self.reference = 1e-10
        self.probes = []

    def start(self):
        return self(self.timing.bracket[1])

    def __call__(self, x):
        self.probes.append(x)
        return x >= self.threshold


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_of_states_in_both_orders(order):
    thresholds = {"a": 0.1003, "b": 0.2507}
    sides = {label: Side(thresholds[label]) for label in order}

    best = constraint.worst_of_states([(label, sides[label]) for label in order], (-1.0, 1.0),
                                      NS, "case", guess=0.1)

    assert best.state == "b"
    assert 0.2507 <= best.value <= 0.2507 + max(0.001, 0.01 * best.value)
    assert 0 < best.width <= max(0.001, 0.01 * best.value)


def test_a_state_below_the_first_costs_two_probes():
    first, second = Side(0.2507), Side(0.1003)

    best = constraint.worst_of_states([("a", first), ("b", second)], (-1.0, 1.0), NS, "case")

    assert best.state == "a"
    assert second.probes == [1.0, best.value]


def test_a_state_whose_pass_end_fails_is_an_error():
    with pytest.raises(ConstraintError, match=r"case \[b\]: bracket ends agree"):
        constraint.worst_of_states([("a", Side(0.1)), ("b", Side(2.0))], (-1.0, 1.0), NS, "case")


def test_every_constraint_group_of_the_six_cells_has_a_role(six):
    _, cells = six
    checks = [check for name in SIX for check in find_checks(cells[name])]
    roles = {(c.cell.split("__")[1], c.pin, c.timing_type): c.role for c in checks}

    assert len(checks) == 49
    assert roles[("dfrtp_4", "RESET_B", "recovery_rising")] == "flop_async"
    assert roles[("dfrtp_4", "RESET_B", "min_pulse_width")] == "pulse_clear"
    assert roles[("dlxtp_1", "D", "hold_falling")] == "latch_data"
    assert roles[("dlclkp_4", "GATE", "setup_rising")] == "gate_enable"
    assert roles[("dlclkp_4", "CLK", "min_pulse_width")] == "pulse_gate_clock"


def states_of(six, cell, pin, timing_type, table):
    _, cells = six
    return next(c for c in find_checks(cells[cell]) if c.pin == pin and
                c.timing_type == timing_type and c.table == table).states


def test_scan_enable_is_judged_storing_either_level(six):
    states = states_of(six, "sky130_fd_sc_hd__sdfxtp_2", "SCE", "setup_rising", "rise_constraint")

    assert sorted(s.after_pass for s in states) == [0, 0, 1, 1]
    assert sorted(s.before for s in states) == [0, 0, 1, 1]
    assert all(s.levels["SCD"] != s.levels["D"] for s in states)


def test_enable_falling_passes_setup_by_keeping_the_stored_value(six):
    states = states_of(six, "sky130_fd_sc_hd__edfxtp_1", "DE", "setup_rising", "fall_constraint")

    assert states and all(s.before == s.after_pass for s in states)
    assert all(s.prior["DE"] == 1 and s.prior["D"] == s.before for s in states)


def test_removal_passes_by_keeping_the_reset_value(six):
    states = states_of(six, "sky130_fd_sc_hd__dfrtp_4", "RESET_B", "removal_rising",
                       "rise_constraint")

    assert [(s.levels["D"], s.before, s.after_pass) for s in states] == [(1, 0, 0), (1, 0, 0)]
    # either value is stored through D, and the clear is asserted afterwards
    assert [s.prior for s in states] == [{"D": 0, "RESET_B": 1}, {"D": 1, "RESET_B": 1}]


def test_hold_of_a_data_pin_from_either_stored_value(six):
    states = states_of(six, "sky130_fd_sc_hd__dfxtp_1", "D", "hold_rising", "rise_constraint")

    assert sorted((s.before, s.after_pass) for s in states) == [(0, 0), (1, 0)]


def test_clock_gate_disable_must_keep_the_gated_clock_low(six):
    states = states_of(six, "sky130_fd_sc_hd__dlclkp_4", "GATE", "setup_rising",
                       "fall_constraint")

    assert [(s.before, s.after_pass) for s in states] == [(0, 0)]


# stimulus

def crossing(points, level, rising):
    time = np.array([t for t, _ in points])
    volts = np.array([v for _, v in points])
    return first_crossing(time, volts, level, rising, 0.0)


@pytest.mark.parametrize("kind, sign", [("setup", -1), ("hold", 1)])
def test_constrained_edge_sits_at_the_searched_value(six, kind, sign):
    header, cells = six
    cell = cells["sky130_fd_sc_hd__dfxtp_1"]
    check = next(c for c in find_checks(cell, ["D"])
                 if c.kind == kind and c.table == "rise_constraint")
    timing = point_timing(check, (1, 2), header, 0.01)
    probe = plan(check, check.states[0], timing, 0.123, header, cell.sequential)
    vdd = header.vdd
    half = header.threshold("input", "rise") * vdd

    data = crossing(probe.signals["D"].points(header, vdd), half, True)
    clock_edges = probe.signals["CLK"].points(header, vdd)
    clock = crossing([p for p in clock_edges if p[0] > 1e-9], half, True)

    assert timing.related_slew == 0.5 and timing.constrained_slew == 1.5
    assert (data - clock) / NS == pytest.approx(sign * 0.123, abs=1e-6)


def test_transient_runs_a_few_steps_past_the_window(six):
    header, cells = six
    cell = cells["sky130_fd_sc_hd__dfrtp_4"]
    check = next(c for c in find_checks(cell, ["RESET_B"]) if c.timing_type == "removal_rising")
    timing = point_timing(check, (2, 2), header, 0.01)
    probe = plan(check, check.states[0], timing, -0.3125, header, cell.sequential)
    last = max(s.points(header, header.vdd)[-1][0] for s in probe.signals.values()) / NS
    step = constraint.MAX_STEP_S / NS

    assert probe.needed == pytest.approx(last + constraint.WINDOW_NS)
    assert probe.stop == pytest.approx(probe.needed + constraint.STOP_PAD_STEPS * step)

    # no early stop: the probe judges its whole window
    commands = probe_commands(probe, header, input_pins(cell), check.output)
    assert not any(line.startswith("stop ") for line in commands.splitlines())
    assert f"{probe.stop * header.time_scale:.6e}" in commands


@pytest.mark.parametrize("high", [True, False])
def test_pulse_of_zero_width_only_touches_the_threshold(six, high):
    header, cells = six
    role = "CLK" if high else "RESET_B"
    cell = cells["sky130_fd_sc_hd__dfxtp_1" if high else "sky130_fd_sc_hd__dfrtp_4"]
    check = next(c for c in find_checks(cell, [role]) if c.kind == "pulse" and c.rising == high)
    timing = point_timing(check, (1,), header, 0.01)
    probe = plan(check, check.states[0], timing, 0.0, header, cell.sequential)
    volts = np.array([v for t, v in probe.signals[role].points(header, header.vdd) if t > 1e-9])
    half = header.threshold("input", "rise") * header.vdd

    extreme = volts.max() if high else volts.min()
    assert extreme == pytest.approx(half, abs=1e-6)


def test_signal_without_overlap_equals_source(six):
    header, _ = six
    vdd = header.vdd
    source = Source(0).add(1.0, True, 0.5).add(4.0, False, 1.5).points(header, vdd)
    signal = Signal(0).add(1.0, True, 0.5).add(4.0, False, 1.5).points(header, vdd)

    assert np.allclose(np.array(source), np.array(signal))


def test_pulse_width_bracket_is_a_touching_pulse_and_a_full_one(six):
    header, cells = six
    check = next(c for c in find_checks(cells["sky130_fd_sc_hd__dfxtp_1"], ["CLK"])
                 if c.table == "rise_constraint")

    low, high = constraint.bracket(check, 1.5, 1.5, header)

    assert low == 0.0
    assert high == pytest.approx(full_swing(header, 1.5) + constraint.MARGIN_NS)


# ngspice

@pytest.mark.ngspice
@pytest.mark.slow
def test_setup_search_at_one_point_and_its_cache(six, kit, ngspice, tmp_path):
    header, cells = six
    cell = cells["sky130_fd_sc_hd__dfxtp_1"]
    check = next(c for c in find_checks(cell, ["D"])
                 if c.kind == "setup" and c.table == "rise_constraint")
    runner = Runner(tmp_path, 1)
    load = 0.0005

    first = constraint.search_check(check, cell, header, kit, load, runner, [(0, 0)], 0.01)
    again = constraint.search_check(check, cell, header, kit, load, runner, [(0, 0)], 0.01)

    value = first[(0, 0)].value
    assert 0.0 < value < 0.5
    assert first[(0, 0)].reference_s > 0
    assert again[(0, 0)].value == value
    assert not (tmp_path / "runs" / "second").exists()


# refinement

def test_guess_splits_first_then_halves():
    order = []

    def test(x):
        order.append(round(x, 6))
        return x >= 0.1004
    value, steps = bisect(test, (-1.0, 1.0), NS, "case", guess=0.1, margin=0.0025)

    # the fail end is not needed once the lower split fails
    assert order[:3] == [1.0, 0.1025, 0.0975]
    assert -1.0 not in order
    assert 0.1004 <= value <= 0.1004 + 0.001
    assert steps <= 3


@pytest.mark.parametrize("threshold, fail_end_runs", [(0.05, 0), (-0.9, 1)])
def test_a_missed_guess_steps_away_and_needs_the_fail_end_only_past_it(threshold, fail_end_runs):
    order = []

    def test(x):
        order.append(round(x, 6))
        return x >= threshold
    low, high, _ = constraint.bracket_search(test, (-1.0, 1.0), NS, "case", guess=0.1,
                                             margin=0.0025)

    assert order[:5] == [1.0, 0.1025, 0.0975, 0.095, 0.09]
    assert order.count(-1.0) == fail_end_runs
    assert low < threshold <= high <= threshold + max(0.001, 0.01 * abs(high)) + 1e-12


def test_a_guess_that_misses_costs_fewer_probes_than_the_whole_bracket():
    probes = {}
    for guess in (None, 0.1):
        order = []

        def test(x):
            order.append(x)
            return x >= 0.1093
        constraint.bracket_search(test, (-1.0, 1.0), NS, "case", guess=guess, margin=0.0025)
        probes[guess] = len(order)

    assert probes[0.1] <= probes[None] - 4


def test_fail_end_that_passes_is_an_error_after_a_wrong_guess():
    with pytest.raises(ConstraintError, match="both pass"):
        constraint.bracket_search(step_test(-2.0), (-1.0, 1.0), NS, "case", guess=0.1,
                                  margin=0.0025)


def test_bracket_width_is_within_the_resolution():
    low, high, _ = constraint.bracket_search(step_test(0.2003), (-1.0, 1.0), NS, "case")

    assert 0 < high - low <= 0.01 * high


def test_a_wrong_guess_still_finds_the_threshold():
    value, steps = bisect(step_test(-0.3), (-1.0, 1.0), NS, "case", guess=0.2, margin=0.005)

    assert -0.3 <= value <= -0.3 + max(0.001, 0.01 * abs(value))


# ngspice's stop-time failure

def test_timestep_failure_is_let_through_only_past_the_window():
    line = ('doAnalyses: TRAN:  Timestep too small; time = 3.31642e-09, timestep = 1.25e-23: '
            'trouble with node "vsrc_d#branch"')

    assert constraint.tolerated(line, 3.3164e-9)
    assert not constraint.tolerated(line, 3.3165e-9)
    assert not constraint.tolerated("Error: measure failed", 0.0)
