import re

import pytest

from keffaudit import spice
from keffaudit.arcs import arc_states
from keffaudit.audit.decks import (AuditError, Copy, Load, audit_deck, capture_schedule, first_bound,
                                   held_lines, receiver_setup, stop_times, tree_lines)
from keffaudit.audit.run import (Point, audited_arcs, collect, ended_at, held, judge, make_load,
                                 run_arc)
from keffaudit.characterise.jobs import Runner
from keffaudit.cli import main
from keffaudit.liberty.read import read_liberty
from keffaudit.nets.generate import CELLS
from keffaudit.nets.graph import Net, SubcircuitPin
from keffaudit.nets.spef import SpefError, read_spef_file
from keffaudit.reduce.moments import Pi, Reduction, ReductionError
from keffaudit.reduce.subcircuit import pi_subcircuit

from conftest import CASES
from test_measure import crossing

FLOP = "sky130_fd_sc_hd__dfxtp_1"
LATCH = "sky130_fd_sc_hd__dlxtp_1"
ENABLE_FLOP = "sky130_fd_sc_hd__edfxtp_1"
CLOCK_GATE = "sky130_fd_sc_hd__dlclkp_4"

# the latch's ports, with Q copying D through an ideal amplifier
IDEAL_LATCH = f""".subckt {LATCH} D GATE VGND VNB VPB VPWR Q
eq Q 0 D 0 1
.ends {LATCH}
"""


@pytest.fixture(scope="module")
def library(kit, tmp_path_factory):
    return read_liberty(kit.liberty, list(CELLS), tmp_path_factory.mktemp("liberty"))


def one_segment(ohms, farads, driver=LATCH, receiver=FLOP, pin="D"):
    net = Net("segment")
    net.add_node("1")
    net.add_node("2")
    net.add_subcircuit_pin("1", SubcircuitPin("u0", "Q", driver, "output"))
    net.add_subcircuit_pin("2", SubcircuitPin("u1", pin, receiver, "input"))
    net.add_resistor("R1", "1", "2", ohms)
    net.add_capacitor("C1", "2", farads)
    return net


# hand calculations in ngspice

def test_linear_tree_matches_the_analytic_rc_ramp_response(library, kit, ngspice, tmp_path):
    header, cells = library
    ohms, farads, pin_farads = 2000.0, 30e-15, 2e-15
    net = one_segment(ohms, farads)
    pins = {"rise": {"u1:D": pin_farads}, "fall": {"u1:D": pin_farads}}
    load = Load(net, pins, {})
    arc = next(a for a in arc_states(cells[LATCH]) if a.kind == "data_to_q")
    slew = arc.slews[3]
    points = run_arc(arc, [load], [slew], header, kit, cells, Runner(tmp_path), ("linear",),
                     netlists={LATCH: IDEAL_LATCH})
    ramp = slew * header.slew_derate / (header.threshold("slew_upper", "rise")
                                         - header.threshold("slew_lower", "rise")) * header.time_scale
    tau = ohms * (farads + pin_farads)
    delay = crossing(0.5, ramp, tau) - 0.5 * ramp
    slew_at_load = (crossing(0.8, ramp, tau) - crossing(0.2, ramp, tau)) / header.slew_derate
    for point in points:
        assert point.value("linear_u1d_delay") * header.time_scale == pytest.approx(delay, rel=0.01)
        assert point.value("linear_u1d_slew") * header.time_scale == pytest.approx(slew_at_load, rel=0.01)
        assert point.value("linear_drv_delay") * header.time_scale == pytest.approx(0.0, abs=0.01 * delay)


def test_zero_resistance_playback_equals_lumped(library, kit, ngspice, tmp_path):
    header, cells = library
    net = Net("lumped")
    net.add_node("1")
    net.add_subcircuit_pin("1", SubcircuitPin("u0", "Q", FLOP, "output"))
    net.add_subcircuit_pin("1", SubcircuitPin("u1", "D", FLOP, "input"))
    net.add_capacitor("C1", "1", 20e-15)
    load = make_load(net, cells, header.capacitance_scale)
    arc = audited_arcs({FLOP: cells[FLOP]})[0]
    points = run_arc(arc, [load], [arc.slews[2]], header, kit, cells, Runner(tmp_path),
                     ("ground_truth", "playback"))
    for point in points:
        for quantity in ("delay", "slew"):
            assert point.value(f"playback_drv_{quantity}") == pytest.approx(
                point.value(f"lumped_drv_{quantity}"), rel=1e-3)


# held receivers

@pytest.mark.parametrize("start, high, low, ok", [
    (0.0, 0.05, 0.0, True), (1.8, 1.8, 1.75, True),
    (0.0, 0.37, 0.0, False), (1.8, 1.8, 1.43, False), (0.0, 0.35, 0.0, True), (1.8, 1.8, 1.45, True),
    (0.0, 1.8, 0.0, False), (1.137, 1.8, 1.128, False),
    # ends between the slew thresholds
    (0.0, 0.9, 0.0, False), (1.8, 1.8, 0.9, False)])
def test_held_output_stays_beyond_the_threshold_of_its_starting_rail(library, start, high, low, ok):
    header, _ = library
    found = {"x_start_held": start, "x_max_held": high, "x_min_held": low}
    if ok:
        held(found, "x", header, "case")
    else:
        with pytest.raises(AuditError, match="held receiver output x"):
            held(found, "x", header, "case")


def test_held_output_with_a_missing_extreme_fails(library):
    header, _ = library
    with pytest.raises(KeyError):
        held({"x_start_held": 0.0, "x_max_held": 0.0}, "x", header, "case")


HELD_DECK = """* held window
vout out 0 pwl({wave})
.control
echo "" > results.txt
tran 10p 10n
{lines}
.endc
.end
"""


@pytest.mark.parametrize("wave, hold_from, ok", [
    # the seed-47005 receiver: 1.137 V from the operating point, settled high by 1.2 ns
    ("0 1.137 0.49n 1.128 0.69n 1.44 1.2n 1.7999 10n 1.8", 5.8e-9, True),
    ("0 1.137 0.49n 1.128 0.69n 1.44 1.2n 1.7999 10n 1.8", 0.0, False),
    ("0 0 6n 0 7n 0.9 10n 0.9", 5.8e-9, False),
    ("0 1.8 6n 1.8 6.2n 0 6.4n 1.8 10n 1.8", 5.8e-9, False)])
def test_held_window_starts_where_the_driver_moves(library, ngspice, tmp_path, wave, hold_from, ok):
    header, _ = library
    lines, names = held_lines("x", "out", hold_from, 10e-9, 1.0)
    deck = spice.Deck("held", HELD_DECK.format(wave=wave, lines="\n".join(lines)), {}, names)
    found = spice.run(deck, tmp_path / "held")
    if ok:
        held(found, "x", header, "case")
    else:
        with pytest.raises(AuditError, match="held receiver"):
            held(found, "x", header, "case")


@pytest.mark.parametrize("cell, clock, active, levels", [
    (FLOP, "CLK", 1, {}),
    ("sky130_fd_sc_hd__dfrtp_4", "CLK", 1, {"RESET_B": 1}),
    ("sky130_fd_sc_hd__sdfxtp_2", "CLK", 1, {"SCD": 0, "SCE": 0}),
    (ENABLE_FLOP, "CLK", 1, {"DE": 1}),
    (LATCH, "GATE", 1, {}),
    (CLOCK_GATE, "CLK", 0, {})])
def test_receiver_captures_its_data_pin(library, cell, clock, active, levels):
    _, cells = library
    pin = "GATE" if cell == CLOCK_GATE else "D"
    assert receiver_setup(cells[cell], pin) == (clock, active, levels)


def test_receiver_on_a_pin_that_is_not_its_data_fails(library):
    _, cells = library
    with pytest.raises(AuditError, match="data_in"):
        receiver_setup(cells[LATCH], "GATE")
    with pytest.raises(AuditError, match="RESET_B"):
        receiver_setup(cells["sky130_fd_sc_hd__dfrtp_4"], "RESET_B")


def test_capture_sits_after_the_driver_settles_and_before_it_moves(library):
    header, cells = library
    for arc in audited_arcs(cells):
        slew = arc.slews[2]
        load = make_load(one_segment(500.0, 10e-15, driver=arc.cell), cells, header.capacitance_scale)
        capture = capture_schedule(arc, header, slew, first_bound(arc, cells, header, slew, load))
        plan = capture.plan
        pulse = capture.pulse[1].edges
        moving = [start for source in (plan.related, plan.data, *plan.others.values())
                  for start, _, _ in source.edges if start >= pulse[0][0]]
        assert min(moving) == pytest.approx(capture.hold_from), arc.name
        assert pulse[1][0] < capture.hold_from, arc.name
        first = [start for rising, edges in ((0, plan.related.edges), (0, plan.data.edges))
                 for start, _, _ in edges if start < pulse[0][0]]
        assert max(first) < pulse[0][0], arc.name
        assert (plan.rise_from or plan.fall_from) >= capture.hold_from, arc.name


def held_case(cells, header, receiver, pin):
    net = one_segment(500.0, 10e-15, driver=FLOP, receiver=receiver, pin=pin)
    net.add_capacitor("C0", "1", 2e-15)
    load = make_load(net, cells, header.capacitance_scale)
    arc = audited_arcs({FLOP: cells[FLOP]})[0]
    return arc, load


def run_held(arc, load, slews, header, kit, cells, directory, edit=None):
    deck, copies = audit_deck("ground_truth", arc, [load], slews, header, kit, cells)
    if edit:
        deck.text = edit(deck.text)
    found = spice.run(deck, directory)
    stops = stop_times(arc, header, slews, [first_bound(arc, cells, header, slew, load)
                                            for slew in slews])
    return found, lambda: collect(arc, slews, {"ground_truth": copies}, {"ground_truth": found},
                                  header, stops)


def pulse_in_window(text, node, header, capture, level):
    """Adds a second capture pulse while the net is high after the measured rise."""
    wait = next(settle for settle in capture.plan.settles if settle.edges == ("rise",))
    length = wait.next_start - wait.start
    middle = wait.start + 0.6 * length
    source = capture.pulse[level]
    source.add(middle, bool(level), 0.01).add(middle + 0.3 * length, not level, 0.01)
    return re.sub(rf"alter @v{node}\[pwl\] = \[ [^]]* \]",
                  f"alter @v{node}[pwl] = [ {source.pwl(header, header.vdd)} ]", text)


def test_seed_47005_receiver_holds_after_its_capture(library, kit, ngspice, tmp_path):
    header, cells = library
    net = read_spef_file(CASES / "nets" / "line1_s47005.spef")["line1_s47005"]
    load = make_load(net, cells, header.capacitance_scale)
    arc = audited_arcs({FLOP: cells[FLOP]})[0]
    points = run_arc(arc, [load], [arc.slews[2]], header, kit, cells, Runner(tmp_path),
                     ("ground_truth",))
    assert {point.edge for point in points} == {"rise", "fall"}


def test_receiver_clocked_during_the_measured_edges_fails(library, kit, ngspice, tmp_path):
    header, cells = library
    arc, load = held_case(cells, header, FLOP, "D")
    slew = arc.slews[2]
    capture = capture_schedule(arc, header, slew, first_bound(arc, cells, header, slew, load))
    _, judged = run_held(arc, load, [slew], header, kit, cells, tmp_path / "pulsed",
                         lambda text: pulse_in_window(text, "capture_high", header, capture, 1))
    with pytest.raises(AuditError, match="held receiver output p0_gt_segment_u1q"):
        judged()


def test_enable_flop_receiver_stores_the_captured_level(library, kit, ngspice, tmp_path):
    header, cells = library
    arc, load = held_case(cells, header, ENABLE_FLOP, "D")
    slew = arc.slews[2]
    # the opposite stored value: the slave node low, so Q starts high
    nodeset = ".nodeset v(xgt_segment_u1.a_1591_413#)=0\n.control"

    def opposite(text):
        return text.replace(".control", nodeset, 1)

    def no_pulse(text):
        return re.sub(r"alter @vcapture_high\[pwl\] = \[ [^]]* \]",
                      "alter @vcapture_high[pwl] = [ 0 0 1e-9 0 ]", opposite(text))

    found, _ = run_held(arc, load, [slew], header, kit, cells, tmp_path / "unpulsed", no_pulse)
    assert found["p0_gt_segment_u1q_start_held"] > 0.8 * header.vdd
    found, judged = run_held(arc, load, [slew], header, kit, cells, tmp_path / "pulsed", opposite)
    assert found["p0_gt_segment_u1q_start_held"] < 0.2 * header.vdd
    judged()


def test_clock_gate_receiver_whose_latch_flips_in_the_window_fails(library, kit, ngspice, tmp_path):
    header, cells = library
    arc, load = held_case(cells, header, CLOCK_GATE, "GATE")
    slew = arc.slews[2]
    found, judged = run_held(arc, load, [slew], header, kit, cells, tmp_path / "held")
    judged()
    capture = capture_schedule(arc, header, slew, first_bound(arc, cells, header, slew, load))
    _, judged = run_held(arc, load, [slew], header, kit, cells, tmp_path / "flipped",
                         lambda text: pulse_in_window(text, "capture_low", header, capture, 0))
    with pytest.raises(AuditError, match="held receiver output p0_gt_segment_u1gclk"):
        judged()


# transient ends

def test_held_deck_must_run_to_the_end_of_its_window():
    found = {"p0_last_crossing": 5e-9, "p0_end_time": 9.99e-9}
    with pytest.raises(AuditError, match="held window"):
        ended_at(found, "p0", "case", stop=10e-9)
    found["p0_end_time"] = 10e-9
    ended_at(found, "p0", "case", stop=10e-9)


def test_deck_without_held_receivers_stops_past_its_last_crossing():
    ended_at({"p0_last_crossing": 5e-9, "p0_end_time": 5.001e-9}, "p0", "case")
    with pytest.raises(AuditError, match="last crossing"):
        ended_at({"p0_last_crossing": 5e-9, "p0_end_time": 4.999e-9}, "p0", "case")


def test_only_decks_without_held_receivers_stop_early(library, kit):
    header, cells = library
    arc, load = held_case(cells, header, FLOP, "D")
    slews = [arc.slews[2]]
    for variant in ("ground_truth", "linear", "playback"):
        deck, _ = audit_deck(variant, arc, [load], slews, header, kit, cells)
        stops = [line for line in deck.text.splitlines() if line.startswith("stop when")]
        assert bool(stops) == (variant != "ground_truth"), variant


# one net per deck

def test_net_alone_equals_its_value_in_a_batched_deck(library, kit, ngspice, tmp_path):
    header, cells = library
    nets = [read_spef_file(CASES / "nets" / f"{name}.spef")[name] for name in ("line1_s1", "tap2_s4")]
    loads = [make_load(net, cells, header.capacitance_scale) for net in nets]
    arc = audited_arcs({FLOP: cells[FLOP]})[0]
    slews = [arc.slews[2]]
    heavier = max(loads, key=lambda load: load.total("rise"))
    responses = [first_bound(arc, cells, header, slew, heavier) for slew in slews]
    batched, _ = audit_deck("ground_truth", arc, loads, slews, header, kit, cells, responses=responses)
    alone, _ = audit_deck("ground_truth", arc, loads[:1], slews, header, kit, cells,
                          responses=responses)
    both = Runner(tmp_path).run_all([batched, alone])
    compared = 0
    for name, value in both[1].items():
        if "_delay_" in name or "_slew_" in name:
            assert value == pytest.approx(both[0][name], abs=0.01e-12), name
            compared += 1
    assert compared >= 8


# the gate

def point(net, linear_delay, playback_delay, linear_slew=100.0, playback_slew=100.0):
    found = Point("arc", net, 0.05, "rise")
    found.values = {"linear_drv_delay": linear_delay * 1e-3, "playback_drv_delay": playback_delay * 1e-3,
                    "linear_drv_slew": linear_slew * 1e-3, "playback_drv_slew": playback_slew * 1e-3}
    return found


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_playback_error_in_either_order(order):
    points = [point("small", 100.0, 101.0), point("large", 100.0, 104.0)]
    gate = judge([points[k] for k in order], 1e-9)
    assert gate.ratio == pytest.approx(0.8)
    assert "large" in gate.where


@pytest.mark.parametrize("linear, playback, passes", [
    (100.0, 104.99, True), (100.0, 105.01, False),
    (20.0, 21.99, True), (20.0, 22.01, False),
])
def test_gate_bound_is_five_percent_or_two_ps(linear, playback, passes):
    gate = judge([point("n", linear, playback)], 1e-9)
    assert (gate.ratio <= 1.0) == passes


def test_gate_on_nothing_fails():
    with pytest.raises(AuditError):
        judge([], 1e-9)


def test_missing_value_names_the_point():
    found = Point("arc", "n", 0.05, "fall")
    with pytest.raises(AuditError, match="linear_drv_delay"):
        judge([found], 1e-9)


# bad inputs

def test_missing_net_case_fails(tmp_path):
    with pytest.raises(SpefError, match="no_such_net"):
        main(["audit", "--case", "no_such_net", "--build", str(tmp_path), "--our-liberty",
              "liberty/keffaudit_plain_tt.lib", "--output", str(tmp_path / "audit.csv")])


@pytest.mark.parametrize("pi", [Pi(float("nan"), 100.0, 1e-14), Pi(1e-15, -5.0, 1e-14), Pi(0.0, 0.0, 0.0)])
def test_garbled_pi_subcircuit_fails(pi):
    with pytest.raises(ReductionError, match="not physical"):
        pi_subcircuit(Reduction("n", "rise", (0.0, 0.0, 0.0), pi, {}, {}, []))


def test_pin_capacitance_for_a_pin_not_on_the_net_fails():
    net = one_segment(100.0, 1e-14)
    with pytest.raises(AuditError, match="u7:D"):
        tree_lines(Copy("linear", "segment", ("rise",), "", {}), net, {"u1:D": 1e-15, "u7:D": 1e-15})
    with pytest.raises(AuditError, match="u1:D"):
        tree_lines(Copy("linear", "segment", ("rise",), "", {}), net, {})


# settling of the driver and its loads

def settle_case(cells, header, kit):
    arc, load = held_case(cells, header, FLOP, "D")
    slews = [arc.slews[2]]
    responses = [first_bound(arc, cells, header, slews[0], load)]
    deck, copies = audit_deck("linear", arc, [load], slews, header, kit, cells, responses=responses)
    wait = next(settle for settle in capture_schedule(arc, header, slews[0], responses[0]).plan.settles
                if settle.edges == ("rise",))
    return arc, load, slews, responses, deck, copies, wait


def linear_results(deck, header, wait, late_by, node="drv"):
    """Every value the deck prints; the rise at NODE settles LATE_BY (library unit) after the
    next edge starts."""
    from keffaudit.characterise.stimulus import settled_at

    scale = header.time_scale
    slew = 0.05
    rise_delay = wait.next_start + late_by - settled_at(header, wait.start, wait.slew, wait.rising,
                                                        0.0, slew)
    found = {}
    for name in deck.expected:
        if name.endswith("_delay_rise"):
            found[name] = (rise_delay if f"_{node}_" in name else 0.3) * scale
        elif "_slew_" in name:
            found[name] = slew * scale
        elif "_delay_" in name:
            found[name] = 0.3 * scale
        else:
            found[name] = 40e-9
    return found


@pytest.mark.parametrize("late_by, settled", [(0.002, False), (-0.002, True)])
def test_driver_settling_just_after_the_next_edge_is_named(library, kit, late_by, settled):
    from keffaudit.audit.run import NetRun, unsettled_node

    header, cells = library
    arc, load, slews, responses, deck, copies, wait = settle_case(cells, header, kit)
    net = NetRun(arc, load, slews, responses, {"linear": copies},
                 {"linear": linear_results(deck, header, wait, late_by)})
    problem = unsettled_node(net, header)
    if settled:
        assert problem is None
    else:
        assert "lin_segment_drv" in problem and "rise edge" in problem


@pytest.mark.parametrize("late_by, settled", [(0.002, False), (-0.002, True)])
def test_load_settling_just_after_the_next_edge_is_named(library, kit, late_by, settled):
    from keffaudit.audit.run import NetRun, unsettled_node

    header, cells = library
    arc, load, slews, responses, deck, copies, wait = settle_case(cells, header, kit)
    net = NetRun(arc, load, slews, responses, {"linear": copies},
                 {"linear": linear_results(deck, header, wait, late_by, node="u1d")})
    problem = unsettled_node(net, header)
    if settled:
        assert problem is None
    else:
        assert problem is not None
        assert "lin_segment_u1d" in problem and "rise edge" in problem
        assert "lin_segment_drv" not in problem


@pytest.mark.parametrize("late_runs", [1, 2, 3])
def test_audit_reruns_an_unsettled_net_twice_by_default(library, kit, tmp_path, late_runs):
    from keffaudit.audit.run import NetRun, run_nets

    header, cells = library
    arc, load, slews, responses, deck, copies, wait = settle_case(cells, header, kit)
    net = NetRun(arc, load, slews, list(responses))

    class LateThenSettled(Runner):
        decks = []

        def run_all(self, decks, stage=None):
            late_by = 0.002 if len(self.decks) < late_runs else -0.002
            self.decks.append(decks)
            plan = capture_schedule(arc, header, slews[0], net.responses[0]).plan
            now = next(settle for settle in plan.settles if settle.edges == ("rise",))
            return [linear_results(deck, header, now, late_by) for deck in decks]

    runner = LateThenSettled(tmp_path)
    if late_runs > 2:
        with pytest.raises(AuditError, match="not settled after 2 reruns"):
            run_nets([net], header, kit, cells, runner, ("linear",))
        assert len(runner.decks) == 3
    else:
        points = run_nets([net], header, kit, cells, runner, ("linear",))
        assert len(runner.decks) == late_runs + 1
        assert net.responses[0] == responses[0].scaled(2.0 ** late_runs)
        assert {point.edge for point in points} == {"rise", "fall"}


def test_unsettled_net_runs_again_with_twice_its_waits_then_fails(library, kit, tmp_path):
    from keffaudit.audit.run import NetRun, run_nets

    header, cells = library
    arc, load, slews, responses, deck, copies, wait = settle_case(cells, header, kit)

    net = NetRun(arc, load, slews, list(responses))

    class Late(Runner):
        decks = []

        def run_all(self, decks, stage=None):
            self.decks.append(decks)
            plan = capture_schedule(arc, header, slews[0], net.responses[0]).plan
            now = next(settle for settle in plan.settles if settle.edges == ("rise",))
            return [linear_results(deck, header, now, 0.002) for deck in decks]

    runner = Late(tmp_path)
    with pytest.raises(AuditError, match="not settled after 1 reruns"):
        run_nets([net], header, kit, cells, runner, ("linear",), max_reruns=1)
    assert len(runner.decks) == 2
    assert net.responses[0] == responses[0].scaled(2.0)
    assert "rerun1." in runner.decks[1][0].name
