import csv
import math

import numpy as np
import pytest
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from keffaudit import spice
from keffaudit.arcs import AUDITED_TYPES, delay_arcs
from keffaudit.audit.decks import place_name
from keffaudit.audit.run import audited_arcs, fixed_slews
from keffaudit.ceff import edge_tables
from keffaudit.driver import (STEPS, DriverError, PiResponse, Shares, Source, Steps, Tree,
                              fit_source, lumped_response, net_timing, ramp_rc_time, shares)
from keffaudit.liberty.read import read_liberty
from keffaudit.liberty.table import Table
from keffaudit.nets.graph import Net, SubcircuitPin
from keffaudit.nets.spef import read_spef_file
from keffaudit.reduce.moments import node_capacitances, pin_capacitances, reduce_net, tree
from keffaudit.reduce.subcircuit import pi_subcircuit, subcircuit_name

from conftest import CASES, OUR_LIBERTY, segment_net

SIX = ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfrtp_4", "sky130_fd_sc_hd__sdfxtp_2",
       "sky130_fd_sc_hd__edfxtp_1", "sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__dlclkp_4"]
FLOP = "sky130_fd_sc_hd__dfxtp_1"
# the fixed list's nets on which OpenSTA's DMP solver fails, with their drivers
FAILING = {"fanout3_s20007": "sky130_fd_sc_hd__dfrtp_4", "fanout3_s20003": "sky130_fd_sc_hd__dlclkp_4"}
LEVELS = Shares(0.5, 0.2, 0.8, 1.0)
# the specification's path bound
PATH_BOUND = 0.10


@pytest.fixture(scope="module")
def ours(tmp_path_factory):
    return read_liberty(OUR_LIBERTY, SIX, tmp_path_factory.mktemp("liberty"))


def arc_of(cells, cell, pin):
    (arc,) = [arc for arc in delay_arcs(cells[cell], AUDITED_TYPES) if arc.pin == pin
              and arc.related_pin in ("CLK", "GATE")]
    return arc


def case_net(name):
    return read_spef_file(CASES / "nets" / f"{name}.spef")[name]


def case_arc(cells, name):
    cell = FAILING[name]
    return arc_of(cells, cell, "GCLK" if cell.endswith("dlclkp_4") else "Q")


@pytest.fixture(scope="module")
def kit_slews(six_cells):
    """The fixed list's input slews of each cell, from the kit's tables."""
    _, cells = six_cells
    return {arc.cell: fixed_slews(arc) for arc in audited_arcs(cells)}


# a ramp through R into C

@pytest.mark.parametrize("duration, tau", [(0.2, 0.05), (0.05, 0.2), (0.0, 0.1), (0.1, 0.0),
                                           (1e-7, 0.1), (0.3, 1e-6)])
def test_ramp_rc_time_lands_on_its_share(duration, tau):
    """The closed-form crossing time, put back in the ramp response, gives the share."""
    def response(time):
        if tau == 0.0:
            return min(time / duration, 1.0)
        if duration == 0.0:
            return -math.expm1(-time / tau)
        ramp = lambda t: 0.0 if t <= 0 else t - tau * -math.expm1(-t / tau)
        return (ramp(time) - ramp(time - duration)) / duration

    for share in (0.01, 0.2, 0.5, 0.8, 0.99):
        assert response(ramp_rc_time(share, duration, tau)) == pytest.approx(share, abs=1e-9)


@pytest.mark.parametrize("share, duration, tau", [(0.0, 0.1, 0.1), (1.0, 0.1, 0.1),
                                                  (0.5, -0.1, 0.1), (0.5, 0.1, -0.1)])
def test_ramp_rc_time_rejects_bad_input(share, duration, tau):
    with pytest.raises(DriverError, match="out of range"):
        ramp_rc_time(share, duration, tau)


def test_shares_of_a_fall_are_mirrored(ours):
    header, _ = ours
    rise, fall = shares(header, "rise"), shares(header, "fall")
    assert (rise.lower, rise.delay, rise.upper) == pytest.approx((0.2, 0.5, 0.8))
    assert (fall.lower, fall.delay, fall.upper) == pytest.approx((0.2, 0.5, 0.8))
    with pytest.raises(DriverError, match="neither rise nor fall"):
        shares(header, "high")


# the source's fit

def table(values, loads=(0.001, 0.1), slews=(0.01, 1.0)):
    """A two-by-two table whose rows are the input slews."""
    return Table(("input_net_transition", "total_output_net_capacitance"), (slews, loads),
                 np.array(values, dtype=float))


def test_fit_reproduces_both_slews_and_the_delay_at_ceff():
    delay = table([[0.10, 0.30], [0.20, 0.40]])
    slew = table([[0.02, 0.30], [0.10, 0.40]])
    ceff, total = 0.02, 0.06
    found = fit_source(delay, slew, 0.01, ceff, total, LEVELS, "fit", Steps())
    assert not found.flagged and found.loads == (ceff, total)
    at_ceff = lumped_response(found.duration, found.resistance * ceff, LEVELS)
    at_total = lumped_response(found.duration, found.resistance * total, LEVELS)
    assert found.start + at_ceff[0] == pytest.approx(delay.lookup_slew_load(0.01, ceff).value, rel=1e-9)
    assert at_ceff[1] == pytest.approx(slew.lookup_slew_load(0.01, ceff).value, rel=1e-9)
    assert at_total[1] == pytest.approx(slew.lookup_slew_load(0.01, total).value, rel=1e-7)


def test_table_slew_below_the_step_slew_lowers_r_and_flags():
    """W2: the slews ask for a resistance whose step slew into Ceff exceeds the table's, so
    no ramp fits; R is lowered to the bound, the ramp is a step and the point is flagged."""
    delay = table([[0.10, 0.30], [0.20, 0.40]])
    # slew over load grows with load, so the second slew needs more R than the first allows
    slew = table([[0.001, 0.2], [0.10, 0.40]])
    ceff, total = 0.01, 0.05
    first = slew.lookup_slew_load(0.01, ceff).value
    second = slew.lookup_slew_load(0.01, total).value
    assert second / total > first / ceff
    found = fit_source(delay, slew, 0.01, ceff, total, LEVELS, "fit", Steps())
    assert found.flagged
    assert found.duration == 0.0
    assert found.resistance == pytest.approx(first / (math.log(4) * ceff), rel=1e-12)
    assert lumped_response(0.0, found.resistance * ceff, LEVELS)[1] == pytest.approx(first, rel=1e-12)


def test_slew_that_does_not_grow_raises_naming_the_point():
    delay = table([[0.10, 0.30], [0.20, 0.40]])
    slew = table([[0.20, 0.20], [0.30, 0.30]])
    with pytest.raises(DriverError, match="dfxtp_1 net n1 .*does not grow"):
        fit_source(delay, slew, 0.01, 0.02, 0.06, LEVELS, "dfxtp_1 net n1", Steps())


# the closed form against integration and a second simulation

def integrated_crossings(source, pi, levels):
    """Crossing times of the driver pin from a numerical integration of the same circuit."""
    c2, rpi, c1 = pi
    r = source.resistance

    def drive(time):
        if source.duration == 0.0:
            return 1.0 if time >= source.start else 0.0
        return min(max((time - source.start) / source.duration, 0.0), 1.0)

    def slope(time, state):
        near, far = state
        through = (near - far) / rpi
        return [((drive(time) - near) / r - through) / c2, through / c1]

    end = source.start + source.duration + 30 * (r + rpi) * (c1 + c2)
    solved = solve_ivp(slope, (source.start, end), [0.0, 0.0], method="Radau", rtol=1e-10,
                       atol=1e-13, dense_output=True, max_step=source.duration / 50 or np.inf)
    times = np.linspace(source.start, end, 20001)
    near = solved.sol(times)[0]

    def crossing(level):
        after = int(np.argmax(near >= level))
        return brentq(lambda t: solved.sol(t)[0] - level, times[after - 1], times[after], xtol=1e-15)

    return [crossing(level) for level in (levels.lower, levels.delay, levels.upper)]


@pytest.mark.parametrize("source, pi", [
    (Source(0.05, 0.12, 0.8, False, (0, 0)), (0.001, 1.6, 0.12)),
    (Source(0.02, 0.0, 2.0, True, (0, 0)), (0.004, 0.5, 0.03)),
    (Source(0.10, 0.30, 0.3, False, (0, 0)), (0.020, 0.1, 0.01))])
def test_closed_form_against_integration(source, pi):
    response = PiResponse(source, *pi)
    integrated = integrated_crossings(source, pi, LEVELS)
    closed = [response.crossing(level, "driver", "test", Steps())
              for level in (LEVELS.lower, LEVELS.delay, LEVELS.upper)]
    assert closed == pytest.approx(integrated, rel=1e-5, abs=1e-7)


def deck_crossings(reduction, source, header, tmp_path, offset=1e-9):
    """Driver-pin delay and slew from ngspice: the same ramp and resistance into the pi."""
    scale = header.time_scale
    levels = shares(header, "rise")
    resistance = source.resistance * scale / header.capacitance_scale
    begin = offset + source.start * scale
    end = begin + max(source.duration * scale, 1e-15)
    stop = end + 20 * (resistance + reduction.pi.rpi) * (reduction.pi.c1 + reduction.pi.c2)
    vdd = header.vdd
    text = spice.render((CASES / "decks" / "thevenin_pi.sp").read_text(), {
        "begin": f"{begin:.9e}", "end": f"{end:.9e}", "vdd": vdd, "resistance": f"{resistance:.9e}",
        "subcircuit": subcircuit_name(reduction.net, "rise"), "step": "0.1p", "stop": f"{stop:.6e}",
        "delay_level": levels.delay * vdd, "lower_level": levels.lower * vdd,
        "upper_level": levels.upper * vdd})
    deck = spice.Deck("thevenin_pi", text, {"pi.sp": pi_subcircuit(reduction)}, ["delay", "lower", "upper"])
    found = spice.run(deck, tmp_path)
    return ((found["delay"] - offset) / scale,
            (found["upper"] - found["lower"]) / scale / levels.derate)


@pytest.mark.ngspice
def test_second_simulation_gives_the_closed_form_driver_delay_and_slew(ours, kit_slews, ngspice,
                                                                      tmp_path):
    """The fitted source into the pi of dfrtp_4's fanout3_s20007, simulated in its own deck."""
    header, cells = ours
    net = case_net("fanout3_s20007")
    arc = case_arc(cells, "fanout3_s20007")
    slew = kit_slews[arc.cell][0]
    timing = net_timing(arc, net, cells, header, slew, edges=("rise",))["rise"]
    (reduction,) = reduce_net(net, cells, header.capacitance_scale, ("rise",))
    delay, driver_slew = deck_crossings(reduction, timing.source, header, tmp_path / "right")
    assert timing.delay == pytest.approx(delay, rel=0.005)
    assert timing.slew == pytest.approx(driver_slew, rel=0.005)

    # C1 and C2 swapped in the deck lands far away
    from keffaudit.reduce.moments import Pi

    swapped = reduce_net(net, cells, header.capacitance_scale, ("rise",))[0]
    swapped.pi = Pi(reduction.pi.c1, reduction.pi.rpi, reduction.pi.c2)
    delay_swapped, _ = deck_crossings(swapped, timing.source, header, tmp_path / "swapped")
    assert abs(delay_swapped / timing.delay - 1) > 0.05


# the tree

def test_one_segment_arrival_is_the_far_node_of_the_pi(ours):
    """On one resistor the pi is exact, so the tree's arrival and slew at the load are the
    closed-form far node of the same source."""
    header, cells = ours
    net = segment_net("one_segment", FLOP, 1500.0, 2e-15, 40e-15)
    arc = arc_of(cells, FLOP, "Q")
    levels = shares(header, "fall")
    timing = net_timing(arc, net, cells, header, 0.1, edges=("fall",))["fall"]
    response = PiResponse(timing.source, *timing.pi)
    steps = Steps()
    far = {level: response.crossing(level, "far", "test", steps)
           for level in (levels.lower, levels.delay, levels.upper)}
    assert timing.arrivals["u1:D"] == pytest.approx(far[levels.delay], rel=1e-8)
    assert timing.load_slews["u1:D"] == pytest.approx(
        (far[levels.upper] - far[levels.lower]) / levels.derate, rel=1e-7)
    assert timing.arrivals["u1:D"] > timing.delay


def branch_net():
    """Driver, a trunk to a node without capacitance, and two branches to two loads."""
    net = Net("branch_test")
    for name in ("1", "2", "3", "4"):
        net.add_node(name)
    net.add_subcircuit_pin("1", SubcircuitPin("u0", "Q", FLOP, "output"))
    net.add_subcircuit_pin("3", SubcircuitPin("u1", "D", FLOP, "input"))
    net.add_subcircuit_pin("4", SubcircuitPin("u2", "D", FLOP, "input"))
    net.add_resistor("R1", "1", "2", 800.0)
    net.add_resistor("R2", "2", "3", 300.0)
    net.add_resistor("R3", "2", "4", 1200.0)
    net.add_capacitor("C1", "1", 3e-15)
    net.add_capacitor("C3", "3", 25e-15)
    net.add_capacitor("C4", "4", 9e-15)
    return net.check()


def test_branch_tree_against_integration(ours):
    """Modes of a tree with a node without capacitance, against integrating the same tree
    from the same driver-pin waveform."""
    header, cells = ours
    net = branch_net()
    arc = arc_of(cells, FLOP, "Q")
    timing = net_timing(arc, net, cells, header, 0.1, edges=("rise",))["rise"]
    response = PiResponse(timing.source, *timing.pi)
    pins = pin_capacitances(net, cells, header.capacitance_scale, "rise")
    merged, _, order, parents = tree(net)
    held = node_capacitances(merged, pins)
    ohms = header.capacitance_scale / header.time_scale
    g1, g2, g3 = (1 / (ohms * value) for value in (800.0, 300.0, 1200.0))
    c3, c4 = (held[name] / header.capacitance_scale for name in ("3", "4"))
    load_of = {merged.pin_node(name): name for name in ("u1:D", "u2:D")}

    def slope(time, state):
        v3, v4 = state
        v2 = (g1 * response.share(time) + g2 * v3 + g3 * v4) / (g1 + g2 + g3)
        return [g2 * (v2 - v3) / c3, g3 * (v2 - v4) / c4]

    end = timing.source.start + timing.source.duration + 3.0
    solved = solve_ivp(slope, (timing.source.start, end), [0.0, 0.0], method="Radau", rtol=1e-10,
                       atol=1e-13, dense_output=True, max_step=0.005)
    level = shares(header, "rise").delay
    for index, node in enumerate(("3", "4")):
        pin = load_of[node]
        crossing = brentq(lambda t: solved.sol(t)[index] - level, timing.source.start, end, xtol=1e-13)
        assert timing.arrivals[pin] == pytest.approx(crossing, rel=1e-6)


# the committed nets on which OpenSTA's solver fails

@pytest.fixture(scope="module")
def failing_timings(ours, kit_slews):
    header, cells = ours
    found = {}
    for name in FAILING:
        net, arc = case_net(name), case_arc(cells, name)
        for slew in kit_slews[arc.cell]:
            found[(name, slew)] = net_timing(arc, net, cells, header, slew)
    return found


def test_failing_nets_solve_within_the_count(failing_timings):
    for timings in failing_timings.values():
        for timing in timings.values():
            assert 0 < timing.steps <= STEPS
            assert timing.source.loads[1] == pytest.approx(timing.pi[0] + timing.pi[2])


def test_one_step_short_of_the_need_raises_naming_the_point(ours, failing_timings):
    header, cells = ours
    (name, slew), timings = max(failing_timings.items(),
                                key=lambda item: max(t.steps for t in item[1].values()))
    need = max(timing.steps for timing in timings.values())
    net, arc = case_net(name), case_arc(cells, name)
    assert net_timing(arc, net, cells, header, slew, count=need)
    with pytest.raises(DriverError, match=rf"{arc.cell}.* net {name} (rise|fall) input slew "
                                          rf".* pi C2=.* Rpi=.* C1=.*not solved .* in {need - 1} steps"):
        net_timing(arc, net, cells, header, slew, count=need - 1)


def ground_truth_rows():
    """The audit's ngspice rows of dfrtp_4 on fanout3_s20007, committed with their command."""
    path = CASES / "paths" / "dfrtp_4_fanout3_s20007_truth.csv"
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    return list(csv.DictReader(lines))


def test_dfrtp_4_on_its_failing_net_against_ngspice(ours, failing_timings):
    """The source fitted at Ceff and C1 + C2 times every load of the shielded net within the
    path bound, both edges and both fixed slews."""
    rows = ground_truth_rows()
    assert len(rows) == 4
    for row in rows:
        timing = failing_timings[("fanout3_s20007", float(row["input_slew"]))][row["edge"]]
        assert timing.source.loads == (timing.ceff, pytest.approx(timing.pi[0] + timing.pi[2]))
        for pin, arrival in timing.arrivals.items():
            truth = float(row[f"ground_truth_{place_name(pin)}_delay"])
            assert abs(arrival / truth - 1) <= PATH_BOUND, (row["edge"], row["input_slew"], pin)
        truth = float(row["ground_truth_drv_delay"])
        assert abs(timing.delay / truth - 1) <= PATH_BOUND


def test_garbled_tree_raises():
    """A tree whose loads all sit behind a node without capacitance and no other capacitance."""
    net = Net("bare")
    for name in ("1", "2"):
        net.add_node(name)
    net.add_subcircuit_pin("1", SubcircuitPin("u0", "Q", FLOP, "output"))
    net.add_subcircuit_pin("2", SubcircuitPin("u1", "D", FLOP, "input"))
    net.add_resistor("R1", "1", "2", 100.0)
    merged, _, order, parents = tree(net.check())
    with pytest.raises(DriverError, match="no capacitance past the driver"):
        Tree(merged, order, parents, {"1": 0.0, "2": 0.0}, {"u1:D": "2"}, 1.0, 1.0)
