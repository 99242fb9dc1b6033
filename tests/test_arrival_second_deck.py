import math
import os
import re
import subprocess

import pytest

from keffaudit.audit.run import audited_arcs, make_load, run_arc
from keffaudit.characterise.jobs import Runner
from keffaudit.kit import subcircuit_ports

from conftest import segment_net

FLOP = "sky130_fd_sc_hd__dfxtp_1"
OHMS = 600.0
NEAR_FARADS = 10e-15
FAR_FARADS = 20e-15
SLEW_POSITION = 3
TOLERANCE = 0.01

# driver clock and data edges (s): the first rising clock edge stores a 0, the second moves
# Q up and the third moves it down, each 1.5 ns after D moved
CLOCK_EDGES = ((0.5e-9, True), (2.0e-9, False), (4.0e-9, True), (6.0e-9, False), (8.0e-9, True))
DATA_EDGES = ((2.5e-9, True), (6.5e-9, False))
MEASURED = {"rise": 4.0e-9, "fall": 8.0e-9}
STOP_S = 11e-9
MAX_STEP_S = 1e-12

MEASURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")


class Disagreement(Exception):
    pass


def one_segment_net():
    return segment_net("second_deck", FLOP, OHMS, NEAR_FARADS, FAR_FARADS)


def ramp_seconds(header, slew):
    """Full swing of an input edge whose slew, read between the slew thresholds and
    derated, is SLEW."""
    lower = header.threshold("slew_lower", "rise")
    upper = header.threshold("slew_upper", "rise")
    return slew * header.slew_derate / (upper - lower) * header.time_scale


def pwl(edges, ramp, vdd):
    points = ["0 0"]
    for start, rising in edges:
        before, after = (0.0, vdd) if rising else (vdd, 0.0)
        points += [f"{start:.6e} {before:g}", f"{start + ramp:.6e} {after:g}"]
    return " ".join(points)


def instance(name, ports, nodes):
    return f"x{name} {' '.join(nodes[port] for port in ports)} {FLOP}"


def second_deck(header, kit, slew):
    netlist = kit.cell_netlist(FLOP)
    ports = subcircuit_ports(netlist)
    vdd = header.vdd
    ramp = ramp_seconds(header, slew)
    supplies = {"VPWR": vdd, "VPB": vdd, "VGND": 0.0, "VNB": 0.0}
    driver = {**{name: name.lower() for name in supplies}, "CLK": "clock", "D": "data", "Q": "near"}
    # the receiver's clock stays low from time zero, so it never captures and D only loads the net
    receiver = {**{name: name.lower() for name in supplies}, "CLK": "held", "D": "far", "Q": "stored"}
    trigger = header.threshold("input", "rise") * vdd

    lines = [f"* second deck: {FLOP} Q through one RC segment into a held {FLOP} D",
             f'.lib "{kit.models}" {kit.model_section}',
             netlist.rstrip(),
             f".temp {header.temperature:g}",
             *(f"v{name.lower()} {name.lower()} 0 {volts:g}" for name, volts in supplies.items()),
             f"vclock clock 0 pwl({pwl(CLOCK_EDGES, ramp, vdd)})",
             f"vdata data 0 pwl({pwl(DATA_EDGES, ramp, vdd)})",
             "vheld held 0 0",
             instance("driver", ports, driver),
             f"rwire near far {OHMS:g}",
             f"cnear near 0 {NEAR_FARADS:g}",
             f"cfar far 0 {FAR_FARADS:g}",
             instance("receiver", ports, receiver),
             f".tran {MAX_STEP_S:g} {STOP_S:g} 0 {MAX_STEP_S:g}"]
    for edge, start in MEASURED.items():
        target = header.threshold("output", edge) * vdd
        lines.append(f".measure tran arrival_{edge} trig v(clock) val={trigger:g} td={start:.6e} rise=1 "
                     f"targ v(far) val={target:g} td={start:.6e} {edge}=1")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def measured(log, names):
    """The value of each name that .measure printed, exactly once and as a number."""
    found = {}
    for line in log.splitlines():
        match = MEASURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        if name in found:
            raise ValueError(f"{name} printed twice")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ValueError(f"{name} has no number: {line.strip()!r}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"no value of {missing}")
    return found


def agree(edge, second, truth):
    """Relative difference of the second deck from the ground truth, within TOLERANCE."""
    difference = second / truth - 1.0
    if abs(difference) > TOLERANCE:
        raise Disagreement(f"{edge}: second deck {second:.6g}, ground truth {truth:.6g}, "
                           f"{100 * difference:+.2f}%")
    return difference


def run_second(deck, directory, executable="ngspice"):
    directory.mkdir()
    (directory / "second.sp").write_text(deck)
    done = subprocess.run([executable, "-b", "second.sp"], cwd=directory, capture_output=True,
                          text=True, timeout=600, env=dict(os.environ, OMP_NUM_THREADS="1"))
    (directory / "second.log").write_text(done.stdout + done.stderr)
    assert done.returncode == 0, f"ngspice exited {done.returncode}, see {directory / 'second.log'}"
    return measured(done.stdout, [f"arrival_{edge}" for edge in MEASURED])


@pytest.mark.ngspice
@pytest.mark.slow
def test_ground_truth_arrival_agrees_with_a_second_deck(kit, kit_library, ngspice, tmp_path):
    """The audit's arrival at the receiver matches a separately written ngspice deck."""
    header, cells = kit_library
    net = one_segment_net()
    arc = audited_arcs({FLOP: cells[FLOP]})[0]
    slew = arc.slews[SLEW_POSITION]

    # the audit's ground truth
    load = make_load(net, cells, header.capacitance_scale)
    points = run_arc(arc, [load], [slew], header, kit, cells, Runner(tmp_path / "audit", workers=1),
                     ("ground_truth",))
    truth = {point.edge: point.value("ground_truth_u1d_delay") for point in points}

    # the second deck
    found = run_second(second_deck(header, kit, slew), tmp_path / "second", ngspice)
    second = {edge: found[f"arrival_{edge}"] / header.time_scale for edge in MEASURED}

    assert set(truth) == set(MEASURED)
    for edge in MEASURED:
        agree(edge, second[edge], truth[edge])


def test_garbled_measure_or_a_one_percent_miss_fails():
    """The parser refuses a missing or garbled value, and the comparison a miss past 1%."""
    log = "arrival_rise        =  4.395630e-10 targ=  4.78e-09 trig=  4.34e-09\n"
    assert measured(log, ["arrival_rise"]) == {"arrival_rise": pytest.approx(4.39563e-10)}
    with pytest.raises(ValueError, match="no value"):
        measured(log, ["arrival_rise", "arrival_fall"])
    for garbled in ("failed", "nan"):
        with pytest.raises(ValueError, match="no number"):
            measured(log.replace("4.395630e-10", garbled), ["arrival_rise"])
    with pytest.raises(ValueError, match="twice"):
        measured(log + log, ["arrival_rise"])

    assert agree("rise", 1.009, 1.0) == pytest.approx(0.009)
    assert agree("fall", 0.991, 1.0) == pytest.approx(-0.009)
    with pytest.raises(Disagreement, match="rise"):
        agree("rise", 1.011, 1.0)
    with pytest.raises(Disagreement, match="fall"):
        agree("fall", 0.989, 1.0)
