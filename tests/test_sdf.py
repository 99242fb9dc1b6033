import dataclasses
import math
import re

import pytest

from keffaudit.arcs import AUDITED_TYPES, delay_arcs
from keffaudit.audit.run import audited_arcs
from keffaudit.liberty.read import read_liberty
from keffaudit.reduce.moments import reduce_net
from keffaudit.sta.opensta import StaError
from keffaudit.sta.paths import (EDGES, check_annotation, readback_sections, run_readback, sdf_values,
                                 write_design)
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
SECONDS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
FARADS = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}


@pytest.fixture(scope="module")
def ours(tmp_path_factory):
    return read_liberty(OUR_LIBERTY, [FLOP, GATE], tmp_path_factory.mktemp("liberty"))


def one_segment_net():
    return segment_net("sdf_hand", FLOP, OHMS, NEAR_FARADS, FAR_FARADS)


def flop_design(ours, folder):
    """The flop's design at SLEW, its CLK-to-Q arc with tables and the net's reductions."""
    header, cells = ours
    flop = {FLOP: cells[FLOP]}
    (state,) = audited_arcs(flop)
    (arc,) = delay_arcs(cells[FLOP], AUDITED_TYPES)
    design = write_design(state, one_segment_net(), [SLEW], flop, folder)
    reductions = {r.edge: r for r in reduce_net(design.net, flop, header.capacitance_scale)}
    return design, arc, reductions


# Liberty text, read with our own patterns

def group(text, head):
    """The body of the first group that starts with HEAD, braces matched."""
    start = text.index(head)
    opening = text.index("{", start)
    depth = 0
    for position in range(opening, len(text)):
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if depth == 0:
            return text[opening + 1:position]
    raise ValueError(f"group {head!r} is not closed")


def numbers(text):
    return [float(value) for value in re.findall(NUMBER, text)]


def attribute(text, name):
    return re.search(rf"\b{name}\s*:\s*\"?([^;\"]+)\"?\s*;", text).group(1).strip()


def hand_table(text, cell, pin, related, name):
    """Variables, indices and rows of one table of the pin's timing group from RELATED."""
    body = group(group(text, f'cell ("{cell}")'), f'pin ("{pin}")')
    timings = re.split(r"\btiming\s*\(\s*\)", body)[1:]
    (timing,) = [part for part in timings if attribute(part, "related_pin") == related]
    table = re.search(rf"\b{name}\s*\(\"(\w+)\"\)\s*\{{(.*?)\}}", timing, re.S)
    template = group(text, f'lu_table_template ("{table.group(1)}")')
    variables = [attribute(template, "variable_1"), attribute(template, "variable_2")]
    first = numbers(re.search(r"index_1\s*\(\"([^\"]*)\"\)", table.group(2)).group(1))
    second = numbers(re.search(r"index_2\s*\(\"([^\"]*)\"\)", table.group(2)).group(1))
    rows = [numbers(row) for row in re.findall(r"\"([^\"]*)\"", table.group(2).split("values", 1)[1])]
    assert len(rows) == len(first) and all(len(row) == len(second) for row in rows)
    return variables, first, second, rows


def interval(index, x):
    for lower in range(len(index) - 1):
        if index[lower] <= x <= index[lower + 1]:
            return lower, (x - index[lower]) / (index[lower + 1] - index[lower])
    raise AssertionError(f"{x} lies outside {index}")


def hand_lookup(table, slew, load):
    variables, first, second, rows = table
    point = {"input_net_transition": slew, "total_output_net_capacitance": load}
    i, u = interval(first, point[variables[0]])
    j, v = interval(second, point[variables[1]])
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


def unit(text, name, scales):
    if name == "time_unit":
        found = re.search(r"time_unit\s*:\s*\"(\d+(?:\.\d+)?)(\w+)\"", text)
    else:
        found = re.search(r"capacitive_load_unit\s*\(\s*(\d+(?:\.\d+)?)\s*,\s*\"?(\w+)\"?\s*\)", text)
    return float(found.group(1)) * scales[found.group(2).lower()]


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

def test_one_design_sdf_matches_a_hand_lookup_and_elmore(ours, tmp_path):
    """IOPATH, INTERCONNECT and OpenSTA's read-back arrival of one design agree with hand values."""
    header, cells = ours
    design, arc, reductions = flop_design(ours, tmp_path / "design")
    ((_, position, section),) = run_readback(OUR_LIBERTY, [design], arc, header, {FLOP: cells[FLOP]},
                                             tmp_path / "readback")
    _, _, rows = sdf_values(design, position, arc, reductions, header)
    sdf = design.sdf_path(position).read_text()
    iopath = triples(IOPATH, sdf)[("(posedge CLK)", "Q")]
    interconnect = triples(INTERCONNECT, sdf)[("u0/Q", "u1/D")]

    # hand values from the Liberty text
    text = OUR_LIBERTY.read_text()
    seconds = unit(text, "time_unit", SECONDS)
    farads = unit(text, "capacitive_load_unit", FARADS)
    receiver = group(group(text, f'cell ("{FLOP}")'), 'pin ("D")')
    for edge in EDGES:
        table = hand_table(text, FLOP, "Q", "CLK", f"cell_{edge}")
        variables, first, second, _ = table
        assert SLEW not in (first if variables[0] == "input_net_transition" else second)
        ceff = rows[edge].delay.ceff
        assert hand_lookup(table, SLEW, ceff) == pytest.approx(iopath[edge], rel=RELATIVE)

        pin_farads = float(attribute(receiver, f"{edge}_capacitance")) * farads
        elmore = OHMS * (FAR_FARADS + pin_farads) / seconds
        assert elmore == pytest.approx(interconnect[edge], rel=RELATIVE)

        arrival = section.arrivals[("u1/D", edge)].arrival
        assert abs(arrival - (iopath[edge] + interconnect[edge])) <= ARRIVAL_NS


def test_missing_interconnect_fails_the_annotation_check(ours, tmp_path):
    """An SDF without its INTERCONNECT line fails check_annotation on the wire."""
    header, _ = ours
    design, arc, reductions = flop_design(ours, tmp_path / "design")
    iopath, interconnects, _ = sdf_values(design, 0, arc, reductions, header)
    text = write_sdf(design.top, design.instance, arc, iopath, interconnects, header.units["time_unit"])
    edited = "".join(line for line in text.splitlines(keepends=True) if "(INTERCONNECT" not in line)
    assert edited != text
    design.sdf_path(0).write_text(edited)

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
