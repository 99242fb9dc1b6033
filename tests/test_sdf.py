import dataclasses
import math
import re

import pytest

from keffaudit.arcs import AUDITED_TYPES, delay_arcs
from keffaudit.audit.run import audited_arcs
from keffaudit.driver import net_timing
from keffaudit.liberty.read import read_liberty
from keffaudit.sta.opensta import StaError
from keffaudit.sta.paths import (EDGES, check_annotation, model_timings, readback_sections,
                                 run_readback, sdf_values, transitions_text, write_design)
from keffaudit.sta.sdf import port_spec, write_sdf

from conftest import OUR_LIBERTY, segment_net

FLOP = "sky130_fd_sc_hd__dfxtp_1"
GATE = "sky130_fd_sc_hd__dlclkp_4"
OHMS = 400.0
NEAR_FARADS = 8e-15
FAR_FARADS = 12e-15
# between the grid's 0.282311 and 0.650743
SLEW = 0.3
RELATIVE = 1e-6
ARRIVAL_NS = 1e-6

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TRIPLE = rf"\(({NUMBER}):({NUMBER}):({NUMBER})\)"
IOPATH = re.compile(rf"\(IOPATH (.+?) (\S+) {TRIPLE} {TRIPLE}\)")
INTERCONNECT = re.compile(rf"\(INTERCONNECT (\S+) (\S+) {TRIPLE} {TRIPLE}\)")


@pytest.fixture(scope="module")
def ours(tmp_path_factory):
    return read_liberty(OUR_LIBERTY, [FLOP, GATE], tmp_path_factory.mktemp("liberty"))


def one_segment_net():
    return segment_net("sdf_hand", FLOP, OHMS, NEAR_FARADS, FAR_FARADS)


def flop_design(ours, folder):
    """The flop's design at SLEW and its CLK-to-Q arc with tables."""
    _, cells = ours
    flop = {FLOP: cells[FLOP]}
    (state,) = audited_arcs(flop)
    (arc,) = delay_arcs(cells[FLOP], AUDITED_TYPES)
    return write_design(state, one_segment_net(), [SLEW], flop, folder), arc


# SDF text

def triples(pattern, text):
    """Rise and fall of each line of PATTERN, keyed by its two ports."""
    found = {}
    for match in pattern.finditer(text):
        values = [float(value) for value in match.groups()[2:]]
        rise, fall = values[:3], values[3:]
        assert len(set(rise)) == 1 and len(set(fall)) == 1
        found[(match.group(1), match.group(2))] = {"rise": rise[0], "fall": fall[0]}
    return found


# tests

def test_one_design_sdf_holds_the_driver_model(ours, tmp_path):
    """IOPATH is the model's driver delay, INTERCONNECT its arrival less that delay, the
    assigned slews are its slews, and OpenSTA's read-back arrival is their sum."""
    header, cells = ours
    design, arc = flop_design(ours, tmp_path / "design")
    ((_, position, section, timing),) = run_readback(OUR_LIBERTY, [design], arc, header,
                                                     {FLOP: cells[FLOP]}, tmp_path / "readback")
    sdf = design.sdf_path(position).read_text()
    iopath = triples(IOPATH, sdf)[("(posedge CLK)", "Q")]
    interconnect = triples(INTERCONNECT, sdf)[("u0/Q", "u1/D")]
    slews = design.transitions_path(position).read_text()
    direct = net_timing(arc, one_segment_net(), {FLOP: cells[FLOP]}, header, SLEW)
    for edge in EDGES:
        assert iopath[edge] == pytest.approx(direct[edge].delay, rel=RELATIVE)
        assert iopath[edge] + interconnect[edge] == pytest.approx(direct[edge].arrivals["u1:D"],
                                                                  rel=RELATIVE)
        assert f"-{edge} {timing[edge].slew:.9g} [get_pins u0/Q]" in slews
        found = section.arrivals[("u1/D", edge)]
        assert abs(found.arrival - (iopath[edge] + interconnect[edge])) <= ARRIVAL_NS
        assert found.slew == pytest.approx(direct[edge].load_slews["u1:D"], rel=RELATIVE)


def test_missing_interconnect_fails_the_annotation_check(ours, tmp_path):
    """An SDF without its INTERCONNECT line fails check_annotation on the wire."""
    header, cells = ours
    design, arc = flop_design(ours, tmp_path / "design")
    (timing,) = model_timings(design, arc, header, {FLOP: cells[FLOP]})
    iopath, interconnects = sdf_values(design, timing)
    text = write_sdf(design.top, design.instance, arc, iopath, interconnects, header.units["time_unit"])
    edited = "".join(line for line in text.splitlines(keepends=True) if "(INTERCONNECT" not in line)
    assert edited != text
    design.sdf_path(0).write_text(edited)
    design.transitions_path(0).write_text(transitions_text(design, timing))

    sections = readback_sections(OUR_LIBERTY, [(design, 0)], tmp_path / "readback")
    with pytest.raises(StaError, match=re.escape("u0/Q -> u1/D is not annotated")):
        check_annotation(sections[(design.point_name(0), "sdf")], design)


def test_write_sdf_rejects_bad_input(ours):
    """Negative, NaN or missing delays, an inexpressible arc and an odd time unit raise StaError."""
    _, cells = ours
    (arc,) = delay_arcs(cells[FLOP], AUDITED_TYPES)
    iopath = {"rise": 0.3, "fall": 0.25}
    wire = {"u1/D": {"rise": 0.01, "fall": 0.012}}

    assert "(TIMESCALE 1ns)" in write_sdf("top", "u0", arc, iopath, wire, "1ns")
    for bad in (-0.1, math.nan):
        with pytest.raises(StaError, match="not a number at least 0"):
            write_sdf("top", "u0", arc, {**iopath, "rise": bad}, wire, "1ns")
        with pytest.raises(StaError, match="not a number at least 0"):
            write_sdf("top", "u0", arc, iopath, {"u1/D": {"rise": 0.01, "fall": bad}}, "1ns")
    with pytest.raises(StaError, match="no fall delay"):
        write_sdf("top", "u0", arc, {"rise": 0.3}, wire, "1ns")
    with pytest.raises(StaError, match="no fall delay"):
        write_sdf("top", "u0", arc, iopath, {"u1/D": {"rise": 0.01}}, "1ns")
    with pytest.raises(StaError, match="timing_type clear"):
        write_sdf("top", "u0", dataclasses.replace(arc, timing_type="clear"), iopath, wire, "1ns")
    with pytest.raises(StaError, match="not an SDF timescale"):
        write_sdf("top", "u0", arc, iopath, wire, "1.5ns")


def test_port_spec_follows_the_timing_type(ours):
    """The clock gate's combinational arc names a bare CLK and the flop's a rising CLK edge."""
    _, cells = ours
    (gate,) = [arc for arc in delay_arcs(cells[GATE], AUDITED_TYPES) if arc.pin == "GCLK"]
    (flop,) = delay_arcs(cells[FLOP], AUDITED_TYPES)
    assert (gate.related_pin, gate.timing_type) == ("CLK", "combinational")
    assert port_spec(gate) == "CLK"
    assert port_spec(flop) == "(posedge CLK)"


@pytest.mark.parametrize("value, start, agrees", [
    (0.5 + 0.9e-6, 0.0, True), (0.5 + 1.1e-6, 0.0, False), (0.5 - 1.1e-6, 0.0, False),
    (0.5 + 1.4e-6, 1.0, True), (0.5 + 1.6e-6, 1.0, False)])
def test_read_back_sum_limit(value, start, agrees):
    """OpenSTA's arrival must equal the SDF's sum to 1e-6 of the path's time."""
    from keffaudit.sta.paths import sdf_agrees

    assert sdf_agrees(value, 0.5, start) is agrees
