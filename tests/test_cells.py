import numpy as np
import pytest

from keffaudit import spice
from keffaudit.arcs import ArcState, arc_states, flop_states
from keffaudit.characterise import delay
from keffaudit.characterise.delay import slowest_state
from keffaudit.characterise.jobs import Runner
from keffaudit.characterise.stimulus import Source, full_swing, schedule, supplies
from keffaudit.kit import subcircuit_ports
from keffaudit.liberty.function import Function, FunctionError
from keffaudit.liberty.read import read_liberty
from keffaudit.misses import MissError, missed_rows
from keffaudit.pending import check_rows, left_out_cells

from conftest import CASES

SIX = ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfrtp_4", "sky130_fd_sc_hd__sdfxtp_2",
       "sky130_fd_sc_hd__edfxtp_1", "sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__dlclkp_4"]


@pytest.fixture(scope="module")
def six(kit, tmp_path_factory):
    return read_liberty(kit.liberty, SIX, tmp_path_factory.mktemp("liberty"))


# Liberty functions

@pytest.mark.parametrize("text, levels, value", [
    ("(D&!SCE) | (SCD&SCE)", {"D": 1, "SCE": 0, "SCD": 0}, 1),
    ("(D&!SCE) | (SCD&SCE)", {"D": 1, "SCE": 1, "SCD": 0}, 0),
    ("(D&DE) | (IQ&!DE)", {"D": 0, "DE": 0, "IQ": 1}, 1),
    ("!RESET_B", {"RESET_B": 1}, 0),
    ("(CLK*M0)", {"CLK": 1, "M0": 1}, 1),
    ("A B'", {"A": 1, "B": 0}, 1),
    ("A ^ B + 0", {"A": 1, "B": 1}, 0),
])
def test_function_values(text, levels, value):
    assert Function(text)(levels) == value


@pytest.mark.parametrize("text", ["(A & B", "A &", "A # B", ""])
def test_garbled_function_fails(text):
    with pytest.raises(FunctionError):
        Function(text)


def test_function_without_a_level_fails():
    with pytest.raises(FunctionError, match="SCD"):
        Function("D | SCD")({"D": 0})


# side states

def test_side_states_from_next_state(six):
    _, cells = six
    assert flop_states(cells["sky130_fd_sc_hd__dfxtp_1"]) == [("D", {})]
    assert flop_states(cells["sky130_fd_sc_hd__dfrtp_4"]) == [("D", {"RESET_B": 1})]
    assert flop_states(cells["sky130_fd_sc_hd__edfxtp_1"]) == [("D", {"DE": 1})]
    assert flop_states(cells["sky130_fd_sc_hd__sdfxtp_2"]) == [
        ("D", {"SCD": 0, "SCE": 0}), ("SCD", {"D": 0, "SCE": 1}), ("SCE", {"D": 0, "SCD": 1})]


def test_every_arc_of_the_six_cells_is_found(six):
    _, cells = six
    found = {(arc.cell, arc.related_pin, arc.pin, arc.kind, arc.data_pin)
             for name in SIX for arc in arc_states(cells[name])}
    assert ("sky130_fd_sc_hd__dfrtp_4", "RESET_B", "Q", "clear", "D") in found
    assert ("sky130_fd_sc_hd__dlclkp_4", "CLK", "GCLK", "clock_gate", "GATE") in found
    assert len(found) == 10


def two_state_arcs():
    return [ArcState("cell", "Q", "CLK", "rising_edge", "non_unate", "", "clock_to_q", pin,
                     [0.01, 0.1], [0.001, 0.01], state=pin) for pin in ("D", "SCD")]


def grids(delay_rise, delay_fall):
    return {"cell_rise": np.array(delay_rise), "cell_fall": np.array(delay_fall),
            "rise_transition": np.array(delay_rise) / 10, "fall_transition": np.array(delay_fall) / 10}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slower_state_is_written_in_either_order(order):
    arcs = two_state_arcs()
    states = [grids([[0.30, 0.40]], [[0.25, 0.35]]), grids([[0.31, 0.39]], [[0.26, 0.34]])]
    merged, won = slowest_state([arcs[k] for k in order], [states[k] for k in order])
    assert merged["cell_rise"].tolist() == [[0.31, 0.40]]
    assert merged["cell_fall"].tolist() == [[0.26, 0.35]]
    assert merged["rise_transition"][0].tolist() == pytest.approx([0.031, 0.040])
    assert won["rise"] == {"D": 1, "SCD": 1}


# clear arc

def test_clear_stores_a_one_and_measures_the_reset(six):
    header, cells = six
    arc = next(a for a in arc_states(cells["sky130_fd_sc_hd__dfrtp_4"]) if a.kind == "clear")
    assert arc.edges == ("fall",) and arc.clock_pin == "CLK"
    plan = schedule(arc, header, 0.5, delay.first_guess(header, 0.05, 0.551))
    clock = plan.others["CLK"]
    assert plan.related.start_level == 1
    assert [(edge[0], edge[1]) for edge in plan.related.edges] == [(plan.fall_from, False)]
    assert plan.data.edges[0][1] and plan.data.edges[0][0] < clock.edges[0][0]
    assert [edge[1] for edge in clock.edges] == [True, False]
    last_clock = clock.edges[-1][0] + full_swing(header, clock.edges[-1][2])
    assert last_clock < plan.fall_from


def test_clear_arc_simulates_one_point(six, kit, ngspice, tmp_path):
    header, cells = six
    arc = next(a for a in arc_states(cells["sky130_fd_sc_hd__dfrtp_4"]) if a.kind == "clear")
    sweeps = delay.measure([arc], cells, header, kit, Runner(tmp_path),
                           grid=lambda arc: ([0.05], [0.02]))
    grids = delay.grids_of(sweeps[0], header)
    assert set(grids) == {"cell_fall", "fall_transition"}
    # the cycle that stores the 1 is measured too, so its wait is judged
    assert set(sweeps[0].measured[0, 0]) == {"fall", "state_rise"}
    assert 0.05 < grids["cell_fall"][0, 0] < 2.0


@pytest.mark.ngspice
@pytest.mark.slow
def test_device_models_give_the_delay_of_the_whole_section(six, kit, ngspice, tmp_path):
    from keffaudit.kit import device_models

    header, cells = six
    arc = next(a for a in arc_states(cells["sky130_fd_sc_hd__dfrtp_4"]) if a.kind == "clear")
    deck = delay.arc_decks(arc, cells[arc.cell], header, kit, [0.05], [0.02])[0]
    block = device_models(kit.models, kit.model_section, [kit.cell_netlist(arc.cell)])
    assert block in deck.text
    whole = spice.Deck("whole_section", deck.text.replace(block, f'.lib "{kit.models}" tt'),
                       deck.includes, deck.expected, deck.models, deck.section)

    assert spice.run(deck, tmp_path / "subset") == spice.run(whole, tmp_path / "whole")


# clock gate

def clock_gate_extremes(header, kit, cells, gate_high, tmp_path):
    cell = cells["sky130_fd_sc_hd__dlclkp_4"]
    netlist = kit.cell_netlist(cell.name)
    slew = 0.05
    fast = full_swing(header, slew)
    gate = Source(0).add(0.2, True, slew) if gate_high else Source(0)
    clock_rise = 0.2 + fast + 1.0
    clock_fall = clock_rise + fast + 2.0
    clock = Source(0).add(clock_rise, True, slew).add(clock_fall, False, slew)
    scale = header.time_scale
    text = spice.render((CASES / "decks" / "clock_gate.sp").read_text(), {
        "models": str(kit.models), "section": kit.model_section,
        "temperature": f"{header.temperature:g}", "supplies": supplies(cell, header),
        "clock_pwl": clock.pwl(header, header.vdd), "gate_pwl": gate.pwl(header, header.vdd),
        "ports": " ".join(subcircuit_ports(netlist)),
        "phase_from": f"{clock_rise * scale:.4e}", "phase_to": f"{(clock_fall + fast) * scale:.4e}",
        "settled_from": f"{(clock_rise + fast + 1.0) * scale:.4e}", "settled_to": f"{clock_fall * scale:.4e}",
        "stop": f"{(clock_fall + fast + 1.0) * scale:.4e}"})
    deck = spice.Deck("clock_gate", text, {"cell.sp": netlist}, ["gclk_max", "gclk_min"],
                      str(kit.models), kit.model_section)
    return spice.run(deck, tmp_path)


@pytest.mark.parametrize("gate_high", [True, False])
def test_clock_gate_over_the_whole_clock_high_phase(six, kit, ngspice, tmp_path, gate_high):
    header, cells = six
    found = clock_gate_extremes(header, kit, cells, gate_high, tmp_path)
    upper = header.threshold("slew_upper", "rise") * header.vdd
    lower = header.threshold("slew_lower", "rise") * header.vdd
    if gate_high:
        assert found["gclk_max"] > upper and found["gclk_min"] > upper
    else:
        assert found["gclk_max"] < lower


# made-up miss

def report(*items):
    return {"checks": {"arcs": {"items": list(items)}, "liberty": {"items": []}}}


def item(name, status, table, ngspice):
    return {"name": name, "status": status, "table_ps": table, "ngspice_ps": [ngspice], "text": "t"}


def test_missed_cell_gets_a_present_row_and_is_left_out():
    rows = missed_rows(report(
        item("sky130_fd_sc_hd__dfrtp_4/tt/delay/CLK-Q/rise", "fail", 330.0, 300.0),
        item("sky130_fd_sc_hd__dfrtp_4/tt/delay/CLK-Q/fall", "fail", 290.0, 300.0),
        item("sky130_fd_sc_hd__dfxtp_1/tt/delay/CLK-Q/rise", "pass", 300.0, 300.0)))
    assert [key for key, _ in rows] == ["keffaudit:liberty:sky130_fd_sc_hd__dfrtp_4/tt/present"]
    assert "+10.00%" in rows[0][1]
    text = "".join(f"{key}  {reason}\n" for key, reason in rows)
    assert left_out_cells(check_rows(text)) == ["sky130_fd_sc_hd__dfrtp_4"]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_miss_in_either_order(order):
    items = [item("sky130_fd_sc_hd__edfxtp_1/tt/slew/CLK-Q/rise", "fail", 106.0, 100.0),
             item("sky130_fd_sc_hd__edfxtp_1/tt/slew/CLK-Q/fall", "fail", 88.0, 100.0)]
    rows = missed_rows(report(*[items[k] for k in order]))
    assert "-12.00%" in rows[0][1]


def test_no_miss_no_row():
    assert missed_rows(report(item("sky130_fd_sc_hd__dfxtp_1/tt/delay/CLK-Q/rise", "pass", 1.0, 1.0))) == []


@pytest.mark.parametrize("bad", [{}, {"checks": {"arcs": {"items": []}}},
                                 report({"name": "garbled", "status": "fail"})])
def test_garbled_report_fails(bad):
    with pytest.raises(MissError):
        missed_rows(bad)
