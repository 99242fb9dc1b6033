import math
from dataclasses import replace

import pytest
from scipy.optimize import brentq

from keffaudit import spice
from keffaudit.arcs import ArcState
from keffaudit.characterise import capacitance, delay
from keffaudit.characterise.jobs import Runner
from keffaudit.characterise.stimulus import full_swing
from keffaudit.liberty.read import Cell, Pin

pytestmark = pytest.mark.ngspice

# test cells with the latch's ports
RC_CELL = """.subckt rc_cell D GATE VGND VNB VPB VPWR Q
r1 D Q {resistance}
.ends
"""
CAP_CELL = """.subckt cap_cell D GATE VGND VNB VPB VPWR Q
c1 D VGND {d_farads}
c2 GATE VPWR {gate_farads}
r1 Q VGND 1k
.ends
"""


def make_cell(kit_library, name):
    header, cells = kit_library
    latch = cells["sky130_fd_sc_hd__dlxtp_1"]
    pins = {"D": Pin("D", "input"), "GATE": Pin("GATE", "input"), "Q": Pin("Q", "output")}
    return Cell(name, 1.0, pins, latch.pg_pins, latch.sequential)


def rc_ramp_response(t, ramp, tau):
    """Unit ramp of duration `ramp` through a first-order RC."""
    if t <= ramp:
        return (t - tau * (1 - math.exp(-t / tau))) / ramp
    return 1 - (tau / ramp) * (math.exp(ramp / tau) - 1) * math.exp(-t / tau)


def crossing(fraction, ramp, tau):
    return brentq(lambda t: rc_ramp_response(t, ramp, tau) - fraction, 0, ramp + 50 * tau)


def test_rc_delay_and_slew_match_the_analytic_ramp_response(kit, kit_library, tmp_path):
    header, _ = kit_library
    resistance = 10e3
    slew, load = 0.2, 0.03
    cell = make_cell(kit_library, "rc_cell")
    arc = ArcState("rc_cell", "Q", "D", "combinational", "positive_unate", None, "data_to_q",
                   "GATE", [0.01, slew], [load])
    netlist = RC_CELL.format(resistance=resistance)
    runner = Runner(tmp_path)
    sweeps = delay.measure([arc], {"rc_cell": cell}, header, kit, runner,
                           grid=lambda arc: ([slew], [load]), netlists={"rc_cell": netlist})
    grids = delay.grids_of(sweeps[0], header)
    assert set(runner.cpu) == {"delay and slew tables, bounds", "delay and slew tables"}
    assert all(seconds > 0 for seconds in runner.cpu.values())

    ramp = full_swing(header, slew) * header.time_scale
    tau = resistance * load * header.capacitance_scale
    half = header.threshold("input", "rise")
    expected_delay = (crossing(header.threshold("output", "rise"), ramp, tau) - half * ramp)
    expected_slew = (crossing(header.threshold("slew_upper", "rise"), ramp, tau)
                     - crossing(header.threshold("slew_lower", "rise"), ramp, tau)) / header.slew_derate
    for table, expected in (("cell_rise", expected_delay), ("cell_fall", expected_delay),
                            ("rise_transition", expected_slew), ("fall_transition", expected_slew)):
        measured = grids[table][0, 0] * header.time_scale
        assert measured == pytest.approx(expected, rel=0.01), table


def test_charge_over_swing_of_plain_capacitors(kit, kit_library, tmp_path):
    header, _ = kit_library
    cell = make_cell(kit_library, "cap_cell")
    d_farads, gate_farads = 2e-15, 3.5e-15
    netlist = CAP_CELL.format(d_farads=d_farads, gate_farads=gate_farads)
    deck, pins, stop = capacitance.capacitance_deck(cell, header, kit, 0.05, netlist=netlist)
    found = capacitance.collect(Runner(tmp_path).run_all([deck])[0], "cap_cell", pins, header, stop)
    scale = header.capacitance_scale
    assert found["D"].rise * scale == pytest.approx(d_farads, rel=0.005)
    assert found["D"].fall * scale == pytest.approx(d_farads, rel=0.005)
    assert found["GATE"].rise * scale == pytest.approx(gate_farads, rel=0.005)
    assert found["GATE"].fall * scale == pytest.approx(gate_farads, rel=0.005)


SMALL_DECK = """* small rc
v1 a 0 pwl(0 0 1n 0 1.1n 1)
r1 a b 1k
c1 b 0 1p
.control
tran 10p 10n
meas tran delay trig v(a) val=0.5 rise=1 targ v(b) val=0.5 rise=1
{extra}
echo "delay = $&delay" > results.txt
{echo}
.endc
.end
"""


def small_deck(extra="", echo="", expected=("delay",)):
    return spice.Deck("small", SMALL_DECK.format(extra=extra, echo=echo), {}, list(expected))


def test_small_deck_runs_and_is_cached(tmp_path, ngspice):
    deck = small_deck()
    results = spice.run(deck, tmp_path / "run", tmp_path / "cache")
    assert results["delay"] == pytest.approx(0.693e-9, rel=0.02)
    assert len(list((tmp_path / "cache").rglob("*.json"))) == 1


@pytest.mark.parametrize("extra, echo, expected", [
    ("meas tran bad trig v(a) val=0.5 rise=3 targ v(b) val=0.5 rise=1", 'echo "bad = $&bad" >> results.txt',
     ("delay", "bad")),
    ("", 'echo "garbled line" >> results.txt', ("delay",)),
    ("", 'echo "other = 1" >> results.txt', ("delay",)),
    ("", "", ("delay", "missing")),
])
def test_failed_measure_or_garbled_line_raises_and_caches_nothing(tmp_path, ngspice, extra, echo,
                                                                   expected):
    with pytest.raises(spice.SpiceError):
        spice.run(small_deck(extra, echo, expected), tmp_path / "run", tmp_path / "cache")
    assert not list((tmp_path / "cache").rglob("*.json"))


def test_failed_run_raises_and_caches_nothing(tmp_path, ngspice):
    broken = replace(small_deck(), text=SMALL_DECK.replace("r1 a b 1k", "r1 a b"))
    with pytest.raises(spice.SpiceError):
        spice.run(broken, tmp_path / "run", tmp_path / "cache")
    assert not list((tmp_path / "cache").rglob("*.json"))


def test_non_zero_exit_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match="exited"):
        spice.run(small_deck(), tmp_path / "run", tmp_path / "cache", executable="false")
    assert not list((tmp_path / "cache").rglob("*.json"))


def test_missing_simulator_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match="not installed"):
        spice.run(small_deck(), tmp_path / "run", tmp_path / "cache", executable="no-such-ngspice")
