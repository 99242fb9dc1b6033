import csv
import math
from types import SimpleNamespace

import pytest

from keffaudit.audit.run import audited_arcs, fixed_slews
from keffaudit.nets.cases import open_generator
from keffaudit.nets.generate import Spec
from keffaudit.nets.spef import read_spef_file
from keffaudit.sta.opensta import StaError
from keffaudit.sta.paths import (Arrival, Dcalc, GroundTruth, Section, figures, parse_sections,
                                 point_rows, run_calculators, setup_text, worst, write_design)

from conftest import CASES, OUR_LIBERTY

PATHS = CASES / "paths"
FAILING = "fanout3_s20007"
LAUNCH = {"fanout3_s20007_p0": "u0/CLK"}
DRIVER = {"fanout3_s20007_p0": "u0/Q"}


def recorded_lines():
    """The committed sta output of one point, its comment line dropped."""
    return [line for line in (PATHS / f"{FAILING}_dmp.out").read_text().splitlines()
            if not line.startswith("# ")]


@pytest.fixture(scope="module")
def arcs(six_cells):
    _, cells = six_cells
    return {arc.cell.removeprefix("sky130_fd_sc_hd__") + "/" + arc.related_pin: arc
            for arc in audited_arcs(cells)}


@pytest.fixture(scope="module")
def generator(tmp_path_factory):
    return open_generator(tmp_path_factory.mktemp("generator"))


# parsing

def test_recorded_point_parses_with_a_failure_on_the_fall_edge_only():
    """The committed dfrtp_4 point records report_dcalc's failure on its fall edge alone."""
    sections = parse_sections(recorded_lines(), LAUNCH, DRIVER)
    section = sections[("fanout3_s20007_p0", "dmp_ceff_elmore")]

    assert section.failures("fall") and "DMP failed" in section.failures("fall")[0]
    assert section.failures("rise") == []
    assert section.dcalc["fall"].values["ceff"] == pytest.approx(0.11968424)
    assert section.dcalc["rise"].input_slew == pytest.approx(0.0531329)
    found = section.arrivals[("u1/D", "rise")]
    assert found.arrival == pytest.approx(0.52465063)
    assert found.driver_delay == pytest.approx(0.34003043)


def test_graph_failure_that_report_dcalc_does_not_repeat_counts_on_both_edges():
    """A solver message seen only in the graph's calculation belongs to both edges."""
    section = Section("p", "ccs_ceff", graph_failures=["DMP failed - x c2=1 rpi=2 c1=3 rd=4"],
                      dcalc={"rise": Dcalc("rise"), "fall": Dcalc("rise")})
    assert section.failures("rise") == section.failures("fall") == section.graph_failures

    section.dcalc["fall"].failures.append("DMP failed - y")
    assert section.failures("rise") == []
    assert section.failures("fall") == ["DMP failed - y"]


@pytest.mark.parametrize("where, line", [
    ("keffaudit dcalc", "Cell loads: 3"),
    ("keffaudit graph", "delay_calc failed quietly"),
    ("keffaudit arrival u1/D rise", "   0.1 u1/D arrives early"),
])
def test_unparsed_line_fails(where, line):
    """A line that the parser does not know fails, wherever it sits."""
    lines = recorded_lines()
    lines.insert(lines.index(where) + 2, line)
    with pytest.raises(StaError, match="unparsed"):
        parse_sections(lines, LAUNCH, DRIVER)


def test_garbled_marks_fail():
    """A point mark without its calculator, or an arrival without its edge, fails."""
    lines = recorded_lines()
    with pytest.raises(StaError, match="garbled point"):
        parse_sections(["keffaudit point fanout3_s20007_p0"] + lines[1:], LAUNCH, DRIVER)
    with pytest.raises(StaError, match="garbled arrival"):
        parse_sections([line.replace("u1/D rise", "u1/D") for line in lines], LAUNCH, DRIVER)


def test_path_that_misses_the_driver_pin_fails():
    """An arrival whose path does not pass the driving pin fails."""
    with pytest.raises(StaError, match="does not pass u9/Q"):
        parse_sections(recorded_lines(), LAUNCH, {"fanout3_s20007_p0": "u9/Q"})


# rows against the ground truth

def design_stub(receivers=("u1/D",), slews=(0.0531329,)):
    arc = SimpleNamespace(name="cell/CLK_to_Q", cell="cell")
    return SimpleNamespace(arc=arc, top="net", slews=list(slews), receivers=list(receivers))


def truth_file(tmp_path, values):
    path = tmp_path / "audit.csv"
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["arc", "net", "input_slew", "edge", *values])
        writer.writerow(["cell/CLK_to_Q", "net", "0.0531329", "rise", *values.values()])
        writer.writerow(["cell/CLK_to_Q", "net", "0.0531329", "fall", *values.values()])
    return GroundTruth(path)


def section_stub(input_slew=0.0531329, arrivals=None):
    section = Section("net_p0", "lumped_cap")
    for edge in ("rise", "fall"):
        section.dcalc[edge] = Dcalc("rise", input_slew, True, {"delay": 0.3, "slew": 0.1})
    for target, value in (arrivals or {("u1/D", "rise"): 0.55, ("u1/D", "fall"): 0.45}).items():
        section.arrivals[target] = Arrival(value, 0.1, 0.3)
    return section


def test_path_error_is_signed_against_the_ground_truth(tmp_path):
    """The error is (OpenSTA - ngspice) / ngspice, and in ps."""
    truth = truth_file(tmp_path, {"ground_truth_u1d_delay": "0.5"})
    rows = point_rows("ours", design_stub(), 0, section_stub(), truth, 1e-9)

    by_edge = {row["edge"]: row for row in rows}
    assert by_edge["rise"]["error"] == pytest.approx(0.1)
    assert by_edge["fall"]["error"] == pytest.approx(-0.1)
    assert by_edge["rise"]["error_ps"] == pytest.approx(50.0)
    assert by_edge["rise"]["status"] == "converged"


def test_missing_receiver_arrival_fails(tmp_path):
    """A receiving pin without an OpenSTA arrival, or without a ground truth, fails."""
    truth = truth_file(tmp_path, {"ground_truth_u1d_delay": "0.5"})
    with pytest.raises(StaError, match="no arrival at u1/D fall"):
        point_rows("ours", design_stub(), 0, section_stub(arrivals={("u1/D", "rise"): 0.5}), truth, 1e-9)

    section = section_stub()
    section.missing.append(("u1/D", "fall"))
    with pytest.raises(StaError, match="found no path"):
        point_rows("ours", design_stub(), 0, section, truth, 1e-9)

    truth = truth_file(tmp_path, {"ground_truth_u2d_delay": "0.5"})
    with pytest.raises(StaError, match="ground_truth_u1d_delay"):
        point_rows("ours", design_stub(), 0, section_stub(), truth, 1e-9)


def test_garbled_ground_truth_fails(tmp_path):
    """A ground truth that is empty, not a number or not above 0 fails."""
    for text in ("", "abc", "-0.5"):
        truth = truth_file(tmp_path, {"ground_truth_u1d_delay": text})
        with pytest.raises(StaError):
            point_rows("ours", design_stub(), 0, section_stub(), truth, 1e-9)
    with pytest.raises(StaError, match="missing"):
        GroundTruth(tmp_path / "none.csv")


@pytest.mark.parametrize("offset, fails", [(0.5e-7, False), (2e-7, True)])
def test_input_slew_read_back_limit(tmp_path, offset, fails):
    """An input_net_transition more than 1e-7 from the ngspice slew fails."""
    truth = truth_file(tmp_path, {"ground_truth_u1d_delay": "0.5"})
    section = section_stub(input_slew=0.0531329 + offset)
    if fails:
        with pytest.raises(StaError, match="input_net_transition"):
            point_rows("ours", design_stub(), 0, section, truth, 1e-9)
    else:
        point_rows("ours", design_stub(), 0, section, truth, 1e-9)


def test_worst_picks_the_largest_magnitude_in_either_order():
    """The worst row is the largest absolute error, whichever comes first."""
    small, large = {"error": 0.05}, {"error": -0.12}
    assert worst([small, large]) is large
    assert worst([large, small]) is large
    with pytest.raises(StaError, match="not a number"):
        worst([small, {"error": math.nan}])


def test_figures_count_failed_points_and_keep_the_converged_worst_apart():
    """A failed point counts once per edge, and the converged worst ignores it."""
    base = {"library": "ours", "arc": "a", "net": "n", "input_slew": 0.1, "calculator": "dmp"}
    rows = [dict(base, edge="fall", receiver="u1/D", status="failed", error=0.25),
            dict(base, edge="fall", receiver="u2/D", status="failed", error=0.24),
            dict(base, edge="rise", receiver="u1/D", status="converged", error=-0.03)]
    found = figures(rows)[("ours", "", "dmp")]
    assert (found.failed_points, found.failed_rows) == (1, 2)
    assert found.worst["error"] == 0.25
    assert found.worst_converged["error"] == -0.03


# path designs

def test_setup_of_each_arc_kind(arcs):
    """Each arc kind gets its clock, input delay, transitions and side inputs."""
    flop = setup_text(arcs["dfrtp_4/CLK"], "u0", 0.25)
    assert "create_clock -name clk -period 100 [get_ports u0_CLK]" in flop
    assert "set_clock_transition -rise 0.25" in flop and "set_clock_transition -fall 0.25" in flop
    assert "set_case_analysis 1 [get_ports u0_RESET_B]" in flop

    latch = setup_text(arcs["dlxtp_1/D"], "u0", 0.25)
    assert "[get_ports u0_GATE]" in latch and "set_input_delay 1 -clock clk [get_ports u0_D]" in latch
    gate = setup_text(arcs["dlclkp_4/CLK"], "u0", 0.25)
    assert "-name virtual" in gate and "set_input_transition -fall 0.25 [get_ports u0_CLK]" in gate

    with pytest.raises(StaError, match="no path design"):
        setup_text(SimpleNamespace(kind="clear", name="x", ties={}, related_pin="CLK"), "u0", 0.25)


def run_one(arc, net, tmp_path, names, slews=None):
    design = write_design(arc, net, slews or fixed_slews(arc), _kit_cells(), tmp_path / "design")
    return design, run_calculators("ours", OUR_LIBERTY, [design], names, tmp_path / "run")


def _kit_cells():
    from keffaudit.kit import CELLS, open_kit
    from keffaudit.liberty.read import read_liberty

    return read_liberty(open_kit().liberty, list(CELLS))[1]


@pytest.mark.parametrize("key, kind, seed", [("dfrtp_4/CLK", "line", 20001),
                                             ("dlxtp_1/D", "branch", 20002),
                                             ("dlclkp_4/CLK", "tap", 20004)])
def test_input_transition_read_back_equals_the_ngspice_slew(arcs, generator, tmp_path, key, kind, seed):
    """report_dcalc reads back the audit's input slew on both output edges."""
    arc = arcs[key]
    spec = Spec(kind, 2 if kind != "line" else 1, seed, driver=arc.cell)
    _, found = run_one(arc, generator[0].generate(spec), tmp_path, ["lumped_cap"])

    slews = fixed_slews(arc)
    assert len(found) == len(slews)
    for (design, position), section in found:
        for edge in ("rise", "fall"):
            assert section.dcalc[edge].input_slew == pytest.approx(slews[position], abs=1e-7)
            expected = "rise" if arc.timing_type == "rising_edge" else edge
            assert section.dcalc[edge].input_edge == expected


def test_committed_dfrtp_4_net_records_a_failure_and_a_converged_net_none(arcs, tmp_path):
    """OpenSTA's DMP fails on the fall edge of fanout3_s20007 with our Liberty, and not on line1_s1."""
    net = read_spef_file(CASES / "nets" / f"{FAILING}.spef")[FAILING]
    _, found = run_one(arcs["dfrtp_4/CLK"], net, tmp_path, ["dmp_ceff_elmore"])
    for _, section in found:
        assert section.failures("fall"), f"{section.point}: no failure recorded"
        assert "c2=0.001 rpi=1.624" in section.failures("fall")[0]

    converged = read_spef_file(CASES / "nets" / "line1_s1.spef")["line1_s1"]
    _, found = run_one(arcs["dfxtp_1/CLK"], converged, tmp_path / "converged", ["dmp_ceff_elmore"])
    for _, section in found:
        assert not section.graph_failures
        assert section.failures("rise") == section.failures("fall") == []


def test_calculator_results_do_not_depend_on_their_order(arcs, tmp_path):
    """Each calculator gives the same arrivals whichever ran before it."""
    net = read_spef_file(CASES / "nets" / f"{FAILING}.spef")[FAILING]
    names = ["dmp_ceff_elmore", "lumped_cap", "arnoldi"]
    _, forward = run_one(arcs["dfrtp_4/CLK"], net, tmp_path / "forward", names)
    _, backward = run_one(arcs["dfrtp_4/CLK"], net, tmp_path / "backward", names[::-1])

    def arrivals(found):
        return {(section.point, section.calculator, target): value.arrival
                for _, section in found for target, value in section.arrivals.items()}

    assert arrivals(forward) == arrivals(backward)


def dcalc_lines(graph=(), rise=(), fall=()):
    lines = ["slew 0.05", *(f"delay_calc: {message}" for message in graph), "dcalc"]
    for mark, messages in (("^", rise), ("v", fall)):
        lines += [f"CLK ^ -> Q {mark}", *(f"delay_calc: {message}" for message in messages),
                  "Pi model C2=0.001 Rpi=1.6 C1=0.1, Ceff=0.05", "Delay = 0.3", "Slew = 0.1"]
    return lines


def test_ceff_side_table_records_the_solver_failure_on_its_edge():
    """The Ceff side table's report_dcalc reading keeps each failure on its edge."""
    from keffaudit.sta.opensta import parse_dcalc

    found = parse_dcalc(dcalc_lines(graph=["DMP failed - a"], fall=["DMP failed - a"]))
    assert found[(0.05, "rise")]["failures"] == []
    assert found[(0.05, "fall")]["failures"] == ["DMP failed - a"]

    found = parse_dcalc(dcalc_lines(graph=["DMP failed - b"]))
    assert found[(0.05, "rise")]["failures"] == found[(0.05, "fall")]["failures"] == ["DMP failed - b"]
    assert parse_dcalc(dcalc_lines())[(0.05, "rise")]["failures"] == []
