import re
from dataclasses import dataclass, field
from types import SimpleNamespace

import pytest

from keffaudit import spice
from keffaudit.arcs import ArcError, arc_states
from keffaudit.audit.decks import audit_deck, first_bound
from keffaudit.audit.run import audited_arcs, fixed_specs, make_load, run_arc
from keffaudit.characterise import delay, settling, stimulus
from keffaudit.characterise.jobs import Runner
from keffaudit.liberty.read import cell_names_in, read_liberty
from keffaudit.nets.cases import open_generator

from conftest import OUR_LIBERTY

FLOP = "sky130_fd_sc_hd__dfxtp_1"
LATCH = "sky130_fd_sc_hd__dlxtp_1"
TRAN = re.compile(r"^tran (\S+) (\S+) 0 (\S+)$", re.MULTILINE)


@pytest.fixture(scope="module")
def clock_arc(kit_library):
    _, cells = kit_library
    return arc_states(cells[FLOP])[0]


def clock_response():
    return stimulus.Response({"rise": (0.35, 0.06), "fall": (0.33, 0.04)},
                             {"rise": (0.6, 0.1), "fall": (0.6, 0.1)}, 0.1)


def rise_wait(plan):
    return next(settle for settle in plan.settles
                if settle.kind == "measured" and "rise" in settle.edges)


def rise_settling_at(header, wait, done, output_slew=0.06):
    """A measured rise whose output settles at DONE."""
    delay_value = done - stimulus.settled_at(header, wait.start, wait.slew, wait.rising, 0.0,
                                             output_slew)
    return delay_value, output_slew


def library_step(response, header):
    return stimulus.max_step(response, header.time_scale) / header.time_scale


def results(header, rise, fall=(0.33, 0.04), **changes):
    """Seconds of every quantity a point prints, from (delay, slew) in library units."""
    scale = header.time_scale
    found = {"delay_rise": rise[0] * scale, "slew_rise": rise[1] * scale,
             "delay_fall": fall[0] * scale, "slew_fall": fall[1] * scale,
             "state_cross_fall": spice.NOT_CROSSED, "state_first_fall": spice.NOT_CROSSED,
             "state_last_fall": spice.NOT_CROSSED,
             "last_crossing": 40e-9, "end_time": 41e-9}
    found.update(changes)
    return found


@dataclass
class Replies(Runner):
    """Answers the next run with its own quantities, for every name a deck expects."""

    answers: list = field(default_factory=list)
    runs: list = field(default_factory=list)

    def run_all(self, decks, stage=None):
        found = self.answers[len(self.runs)]
        self.runs.append(decks)
        return [{name: found[name.split("_", 2)[2]] for name in deck.expected} for deck in decks]


def one_point(arc, cells, response, load=None):
    load = arc.loads[3] if load is None else load
    return delay.Sweep(arc, cells[arc.cell], [arc.slews[2]], [load], {(0, 0): response})


def tran_line(deck):
    step, stop, max_step = TRAN.search(deck.text).groups()
    return float(step), float(stop), float(max_step)


# settling check

def test_wait_after_the_measured_rise_follows_the_response(kit_library, clock_arc):
    header, _ = kit_library
    response = clock_response()
    wait = rise_wait(stimulus.schedule(clock_arc, header, clock_arc.slews[2], response))
    delay_value, output_slew = response.measured["rise"]
    assert wait.next_start == pytest.approx(stimulus.settled_at(
        header, wait.start, wait.slew, wait.rising, delay_value, output_slew))


def test_output_settling_one_step_after_the_next_edge_is_unsettled(kit_library, clock_arc):
    header, _ = kit_library
    response = clock_response()
    plan = stimulus.schedule(clock_arc, header, clock_arc.slews[2], response)
    wait = rise_wait(plan)
    step = library_step(response, header)
    assert 0 < step < 0.01

    late = {"rise": rise_settling_at(header, wait, wait.next_start + step),
            "fall": response.measured["fall"]}
    found = stimulus.unsettled(header, plan, late, response.fast)
    assert found is not None
    edge, done, start = found
    assert edge == "rise"
    assert done == pytest.approx(wait.next_start + step)
    assert start == wait.next_start

    early = {"rise": rise_settling_at(header, wait, wait.next_start - step),
             "fall": response.measured["fall"]}
    assert stimulus.unsettled(header, plan, early, response.fast) is None


def test_unsettled_point_raises_naming_arc_slew_and_load(kit_library, clock_arc, kit, tmp_path):
    header, cells = kit_library
    response = clock_response()
    sweep = one_point(clock_arc, cells, response)
    wait = rise_wait(stimulus.schedule(clock_arc, header, sweep.slews[0], response))
    late = rise_settling_at(header, wait, wait.next_start + library_step(response, header))
    runner = Replies(tmp_path, answers=[results(header, late)])
    with pytest.raises(ArcError) as raised:
        delay.run_sweeps([sweep], header, kit, runner, "settling", max_reruns=0)
    message = str(raised.value)
    assert "the rise edge settles at" in message
    assert clock_arc.name in message
    assert f"slew {sweep.slews[0]:g}" in message
    assert f"load {sweep.loads[0]:g}" in message


def test_settled_point_passes(kit_library, clock_arc, kit, tmp_path):
    header, cells = kit_library
    response = clock_response()
    sweep = one_point(clock_arc, cells, response)
    wait = rise_wait(stimulus.schedule(clock_arc, header, sweep.slews[0], response))
    early = rise_settling_at(header, wait, wait.next_start - library_step(response, header))
    runner = Replies(tmp_path, answers=[results(header, early)])
    delay.run_sweeps([sweep], header, kit, runner, "settling", max_reruns=0)
    assert sweep.measured[0, 0]["rise"] == pytest.approx(early)
    assert len(runner.runs) == 1


@pytest.mark.parametrize("late_runs", [1, 2, 3])
def test_characterisation_reruns_an_unsettled_point_twice_by_default(kit_library, clock_arc, kit,
                                                                     tmp_path, late_runs):
    header, cells = kit_library
    response = clock_response()
    sweep = one_point(clock_arc, cells, response)
    step = library_step(response, header)
    answers = []
    for attempt in range(3):
        # each rerun doubles the waits, so its answer is late against its own schedule
        waits = response.scaled(2.0 ** attempt)
        wait = rise_wait(stimulus.schedule(clock_arc, header, sweep.slews[0], waits))
        settles = wait.next_start + (step if attempt < late_runs else -step)
        answers.append(results(header, rise_settling_at(header, wait, settles)))
    runner = Replies(tmp_path, answers=answers)

    if late_runs > 2:
        with pytest.raises(ArcError, match="after 2 reruns"):
            delay.run_sweeps([sweep], header, kit, runner, "settling")
        assert len(runner.runs) == 3
    else:
        delay.run_sweeps([sweep], header, kit, runner, "settling")
        assert len(runner.runs) == late_runs + 1
        assert sweep.responses[0, 0] == response.scaled(2.0 ** late_runs)


def test_delay_without_a_crossing_raises_without_a_rerun(kit_library, clock_arc, kit, tmp_path):
    header, cells = kit_library
    sweep = one_point(clock_arc, cells, clock_response())
    runner = Replies(tmp_path, answers=[results(header, (0.3, 0.05), delay_rise=spice.NOT_CROSSED)])
    with pytest.raises(ArcError, match="crossed no threshold") as raised:
        delay.run_sweeps([sweep], header, kit, runner, "settling", max_reruns=0)
    assert f"load {sweep.loads[0]:g}" in str(raised.value)
    assert sweep.measured[0, 0] is None


def test_delay_without_a_crossing_reruns_with_twice_the_waits(kit_library, clock_arc, kit, tmp_path):
    header, cells = kit_library
    response = clock_response()
    sweep = one_point(clock_arc, cells, response)
    runner = Replies(tmp_path, answers=[results(header, (0.3, 0.05), delay_rise=spice.NOT_CROSSED),
                                        results(header, (0.3, 0.05))])
    delay.run_sweeps([sweep], header, kit, runner, "settling", max_reruns=1)
    assert sweep.measured[0, 0]["rise"] == pytest.approx((0.3, 0.05))
    assert sweep.responses[0, 0] == response.scaled(2)

    (first,), (rerun,) = runner.runs
    assert rerun.name != first.name
    step, stop, max_step = tran_line(first)
    rerun_step, rerun_stop, rerun_max_step = tran_line(rerun)
    assert rerun_stop > stop
    assert (rerun_step, rerun_max_step) == (step, max_step)
    waits = [rise_wait(stimulus.schedule(clock_arc, header, sweep.slews[0], chosen))
             for chosen in (response, sweep.responses[0, 0])]
    assert waits[1].next_start - waits[1].start > waits[0].next_start - waits[0].start


# limit of the settling study and the convergence run

@pytest.mark.parametrize("before_ps, move_ps, reported", [
    (50.0, 0.101, True), (50.0, -0.101, True), (50.0, 0.099, False),
    (1000.0, 1.01, True), (1000.0, -1.01, True), (1000.0, 0.99, False),
    (1000.0, 0.101, False)])
def test_move_past_a_tenth_of_a_ps_or_a_tenth_of_a_percent(kit_library, before_ps, move_ps, reported):
    header, _ = kit_library
    picoseconds = 1e-12 / header.time_scale
    reference = {"value": before_ps * picoseconds}
    values = {"value": (before_ps + move_ps) * picoseconds}
    found = settling.moves(reference, values, header.time_scale)
    assert [entry[0] for entry in found] == (["value"] if reported else [])
    ratio, where = settling.worst_ratio(reference, values, header.time_scale)
    assert (ratio > 1) == reported
    assert where == "value"


@pytest.mark.parametrize("names", [("small", "large"), ("large", "small")])
def test_moves_come_largest_first_in_either_order(kit_library, names):
    header, _ = kit_library
    picoseconds = 1e-12 / header.time_scale
    moved = {"small": 0.2, "large": 0.5}
    reference = {name: 50.0 * picoseconds for name in names}
    values = {name: (50.0 + moved[name]) * picoseconds for name in names}
    found = settling.moves(reference, values, header.time_scale)
    assert [entry[0] for entry in found] == ["large", "small"]
    assert found[0][3] == pytest.approx(5.0)
    assert settling.worst_ratio(reference, values, header.time_scale) == (pytest.approx(5.0), "large")


@pytest.mark.parametrize("values", [{"a": 0.05}, {"a": 0.05, "b": 0.05, "c": 0.05}],
                         ids=["missing", "extra"])
def test_moves_of_runs_with_different_names_raise(kit_library, values):
    header, _ = kit_library
    with pytest.raises(ValueError, match="different values"):
        settling.moves({"a": 0.05, "b": 0.05}, values, header.time_scale)


@pytest.mark.parametrize("values", [{"a": 0.05}, {"a": 0.05, "b": 0.05, "c": 0.05}],
                         ids=["missing", "extra"])
def test_worst_ratio_of_runs_with_different_names_raises(kit_library, values):
    header, _ = kit_library
    with pytest.raises((ValueError, KeyError)):
        settling.worst_ratio({"a": 0.05, "b": 0.05}, values, header.time_scale)


# failed measurements in the log

FAILED_MEASURE = ("Error: measure  delay_rise  trig(TARG) : out of interval\n"
                  " meas tran delay_rise trig v(CLK) val=0.9 td=1e-9 rise=1 targ v(Q) val=0.9 "
                  "td=1e-9 rise=1 failed!\n")


def test_failed_measure_of_an_unmeasured_name_passes():
    spice.check_log("Circuit: dfxtp\n" + FAILED_MEASURE, ("delay_rise", "slew_rise"))


@pytest.mark.parametrize("unmeasured", [(), ("delay_fall",), ("delay_ris",)])
def test_failed_measure_of_another_name_raises(unmeasured):
    with pytest.raises(spice.SpiceError, match="line 1: Error: measure  delay_rise"):
        spice.check_log(FAILED_MEASURE, unmeasured)


@pytest.mark.parametrize("line", [
    "Error: measure  delay_fall  trig(TARG) : out of interval",
    "meas tran slew_fall trig v(Q) val=1.44 td=1e-9 fall=1 targ v(Q) val=0.36 td=1e-9 fall=1 failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-08, timestep = 1.25e-22: trouble with node q",
    "Error: no such vector delay_rise",
    "delay_rise: singular matrix",
    "run simulation(s) aborted"])
def test_other_error_lines_raise_with_unmeasured_names(line):
    with pytest.raises(spice.SpiceError, match="line 3"):
        spice.check_log(FAILED_MEASURE + line + "\n", ("delay_rise",))


# ngspice

def table_response(arc, cell, header, slew, load):
    """The bounded response of a load from our committed tables."""
    timing = cell.timing(arc.pin, arc.related_pin, arc.timing_type)

    def values(at_slew):
        return {edge: (timing.tables[f"cell_{edge}"].lookup_slew_load(at_slew, load).value,
                       timing.tables[f"{edge}_transition"].lookup_slew_load(at_slew, load).value
                       * header.slew_derate)
                for edge in arc.edges}

    margin = delay.BOUND_MARGIN
    fastest = values(arc.slews[0])
    return stimulus.Response({edge: (margin * delay_value, margin * slew)
                              for edge, (delay_value, slew) in values(slew).items()},
                             stimulus.either_edge(fastest, margin),
                             min(slew for _, slew in fastest.values()))


@pytest.mark.ngspice
@pytest.mark.slow
def test_point_that_never_settles_raises_after_its_reruns(kit, kit_library, clock_arc, ngspice,
                                                          tmp_path):
    header, cells = kit_library
    _, ours = read_liberty(OUR_LIBERTY, [FLOP], tmp_path / "liberty")
    cell = ours[clock_arc.cell]
    load = 2.0
    assert load > cell.pins[clock_arc.pin].max_capacitance
    response = table_response(clock_arc, cell, header, clock_arc.slews[2], clock_arc.loads[-1])
    assert response.measured["rise"][0] == pytest.approx(1.46, abs=0.1)
    sweep = one_point(clock_arc, cells, response, load)
    runner = Runner(tmp_path, workers=2)
    with pytest.raises(ArcError) as raised:
        delay.run_sweeps([sweep], header, kit, runner, "unsettled")
    message = str(raised.value)
    assert "after 2 reruns" in message
    assert f"slew {clock_arc.slews[2]:g}" in message
    assert f"load {load:g}" in message
    assert set(runner.cpu) == {"unsettled", "unsettled, rerun 1", "unsettled, rerun 2"}

    # only unsettled values left
    measured = sweep.measured[0, 0]
    if measured is not None:
        assert (0, 0) in delay.settle_failures(sweep, header)
        assert all(value > 0 for pair in measured.values() for value in pair)


@pytest.fixture(scope="module")
def audit_case(kit, six_cells, tmp_path_factory):
    header, cells = six_cells
    build = tmp_path_factory.mktemp("audit_build")
    generator, _ = open_generator(build)
    spec = next(spec for spec in fixed_specs(LATCH) if spec.seed == 20007)
    net = generator.generate(spec)
    assert net.name == "fanout3_s20007"
    present = [name for name in cells if name in cell_names_in(OUR_LIBERTY)]
    _, ours = read_liberty(OUR_LIBERTY, present, build / "cache" / "liberty")
    load = make_load(net, ours, header.capacitance_scale)
    arc = next(arc for arc in audited_arcs({LATCH: cells[LATCH]}) if arc.kind == "data_to_q")
    assert arc.slews[2] == pytest.approx(0.0531329)
    # one build for both cases, so the deck at the default rule runs once
    return SimpleNamespace(arc=arc, load=load, slew=arc.slews[2], ours=ours, build=build)


@pytest.mark.ngspice
@pytest.mark.slow
def test_old_settling_of_fanout3_s20007_fails_the_check(kit, six_cells, audit_case, ngspice):
    header, cells = six_cells
    arc, load, slew = audit_case.arc, audit_case.load, audit_case.slew
    points = run_arc(arc, [load], [slew], header, kit, cells, Runner(audit_case.build, workers=2),
                     variants=("ground_truth",), tables=audit_case.ours)
    measured = {point.edge: (point.value("ground_truth_drv_delay"),
                             point.value("ground_truth_drv_slew")) for point in points}

    # old wait: ramp, 1 ns and 25 ns/pF of the heavier edge's total capacitance
    heavier = max(load.total(edge) for edge in ("rise", "fall")) / header.capacitance_scale
    settle_ns = 1.0 + 25.0 * heavier
    rise_from = stimulus.START_NS + stimulus.full_swing(header, arc.slews[0]) + settle_ns
    fall_from = rise_from + stimulus.full_swing(header, slew) + settle_ns
    stop = fall_from + stimulus.full_swing(header, slew) + settle_ns
    plan = SimpleNamespace(settles=[stimulus.Settle(rise_from, slew, True, ("rise",), "measured", fall_from),
                                    stimulus.Settle(fall_from, slew, False, ("fall",), "measured", stop)])
    found = stimulus.unsettled(header, plan, measured, stimulus.either_edge(measured))
    assert found is not None
    edge, done, start = found
    assert edge == "rise"
    assert start == fall_from < done


@pytest.mark.ngspice
@pytest.mark.slow
def test_fall_delay_of_fanout3_s20007_holds_with_12_ns_more_settling(kit, six_cells, audit_case,
                                                                     ngspice):
    header, cells = six_cells
    arc, load, slew = audit_case.arc, audit_case.load, audit_case.slew
    responses = [first_bound(arc, audit_case.ours, header, slew, load)]
    default, _ = audit_deck("ground_truth", arc, [load], [slew], header, kit, cells,
                            responses=responses)
    longer, _ = audit_deck("ground_truth", arc, [load], [slew], header, kit, cells,
                           responses=responses, label="longer.", rule=stimulus.Rule(extra=12.0))
    assert tran_line(longer)[1] > tran_line(default)[1]
    found = Runner(audit_case.build, workers=2).run_all([default, longer])
    name = next(name for name in found[0]
                if name.startswith("p0_gt_") and name.endswith("_drv_delay_fall"))
    value, reference = found[0][name], found[1][name]
    allowed = max(settling.LIMIT_S, settling.LIMIT_FRACTION * abs(reference))
    assert abs(value - reference) <= allowed, (name, value, reference)


# the constraint schedule's study

PULSE = "sky130_fd_sc_hd__dfrtp_4"


@pytest.fixture(scope="module")
def pulse_check(six_cells):
    from keffaudit.characterise.constraint import find_checks

    _, cells = six_cells
    return next(check for check in find_checks(cells[PULSE], ["RESET_B"])
                if check.timing_type == "min_pulse_width")


def study(monkeypatch, six_cells, check, longer_values, missing=False):
    """The study with a stand-in search: the rule's runs find 0.5 ns at every point, the
    longer runs LONGER_VALUES (ns) in the order of the kit's points."""
    from keffaudit.characterise import constraint
    from keffaudit.characterise.constraint import PointResult

    header, cells = six_cells
    points = settling.kit_points(check)
    longer = dict(zip(points, longer_values))

    def search(check, cell, header, kit, load, runner, part, fast, guesses, leaders, extra,
               label, narrow, factor):
        assert factor == settling.FINER
        values = {point: (longer[point] if extra else 0.5) for point in part}
        if missing and extra:
            values.pop(part[0])
        return {point: PointResult(value, 20, 1e-10, 1e-5, "Q=1")
                for point, value in values.items()}

    monkeypatch.setattr(constraint, "search_check", search)
    return settling.constraint_settling({PULSE: cells[PULSE]}, header, None, Runner("build", 1),
                                        checks=[check])


@pytest.mark.parametrize("factor, past", [(1.01, True), (0.99, False)],
                         ids=["just_past", "just_inside"])
def test_a_constraint_move_past_the_stop_is_listed(monkeypatch, six_cells, pulse_check, factor,
                                                   past):
    # 1% of the longer value is the stop, because it is above 1 ps: 0.5 ns moves by
    # FACTOR stops when the longer run finds 0.5 / (1 - 0.01 FACTOR) ns
    longer = 0.5 / (1 - 0.01 * factor)
    rows = study(monkeypatch, six_cells, pulse_check, [0.5, longer, 0.5])

    assert rows[0].point == settling.kit_points(pulse_check)[1]
    assert rows[0].ratio == pytest.approx(factor)
    assert (rows[0].ratio > 1) == past
    assert rows[0].stop == pytest.approx(0.01 * longer)


@pytest.mark.parametrize("order", [(0.501, 0.503), (0.503, 0.501)], ids=["rising", "falling"])
def test_constraint_moves_come_largest_first_in_either_order(monkeypatch, six_cells, pulse_check,
                                                             order):
    rows = study(monkeypatch, six_cells, pulse_check, [order[0], 0.5, order[1]])

    points = settling.kit_points(pulse_check)
    assert rows[0].point == (points[0] if order[0] > order[1] else points[2])
    assert [row.ratio for row in rows] == sorted((row.ratio for row in rows), reverse=True)


def test_a_missing_constraint_result_fails(monkeypatch, six_cells, pulse_check):
    with pytest.raises(ValueError, match="no search result at"):
        study(monkeypatch, six_cells, pulse_check, [0.5, 0.5, 0.5], missing=True)


def test_a_study_without_tables_or_points_fails(six_cells):
    header, cells = six_cells

    with pytest.raises(ValueError, match="no constraint table"):
        settling.constraint_settling({PULSE: cells[PULSE]}, header, None, Runner("build", 1),
                                     checks=[])
    with pytest.raises(ValueError, match="no point to print"):
        settling.print_moved([], header.time_scale)
