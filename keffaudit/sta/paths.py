"""OpenSTA on the audit's fixed list: path designs, every delay calculator and our SDF read back."""

import csv
import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ..audit.decks import place_name
from ..nets.cases import write_net
from ..driver import TOTAL_FIT_BOUND
from .opensta import SCRIPTS, StaError, edge_failures, run_script, tcl_value
from .sdf import write_sdf

EDGES = ("rise", "fall")
MARKS = {"^": "rise", "v": "fall"}
# Clock period in library time units. A latch's D arrives this far into its open phase, so
# that OpenSTA times the path through D to Q.
PERIOD = 100.0
LATCH_INPUT_DELAY = 1.0
# report_dcalc and report_checks print 8 digits
READ_BACK_TOLERANCE = 1e-7
# OpenSTA keeps times as single-precision floats, so the sum may differ by a few ulps of the
# largest time on the path
SDF_SUM_TOLERANCE = 1e-6
# the unit calculator lands far off, so the plot is cut here
PLOT_LIMIT = 60.0


@dataclass
class Design:
    """A launch cell, one net and its receiving cells, at the fixed list's input slews."""

    arc: object
    net: object
    slews: list
    folder: Path

    @property
    def top(self):
        return self.net.name

    @property
    def instance(self):
        return self.net.driver.instance

    @property
    def launch(self):
        return f"{self.instance}/{self.arc.related_pin}"

    @property
    def driver(self):
        return f"{self.instance}/{self.arc.pin}"

    @property
    def receivers(self):
        return [pin.name.replace(":", "/") for pin in self.net.loads]

    @property
    def through(self):
        """A data arc's path must pass its own input, or OpenSTA reports the clock's."""
        return self.launch if self.arc.timing_type == "combinational" else ""

    def point_name(self, position):
        return f"{self.top}_p{position}"

    def setup_path(self, position):
        return self.folder / f"{self.point_name(position)}.tcl"

    def sdf_path(self, position):
        return self.folder / f"{self.point_name(position)}.sdf"

    def transitions_path(self, position):
        return self.folder / f"{self.point_name(position)}_slews.tcl"


def arc_label(arc):
    short = arc.cell.removeprefix("sky130_fd_sc_hd__")
    return f"{short}_{arc.related_pin}_{arc.pin}"


def arc_key(arc):
    return (arc.cell, arc.related_pin, arc.pin, arc.timing_type)


def port(instance, pin):
    return f"{instance}_{pin}"


def setup_text(arc, instance, slew):
    """Clock, input delay, transitions and side inputs of one path design at one input slew."""
    related = port(instance, arc.related_pin)
    lines = [f"# {arc.name}, input slew {slew:.9g}"]
    if arc.kind in ("clock_to_q", "gate_to_q"):
        lines += [f"create_clock -name clk -period {PERIOD:g} [get_ports {related}]",
                  *(f"set_clock_transition -{edge} {slew:.9g} [get_clocks clk]" for edge in EDGES)]
    elif arc.kind == "data_to_q":
        # the latch's gate is the arc's other driven pin
        if not arc.data_pin:
            raise StaError(f"{arc.name}: a latch data arc without its gate pin")
        lines += [f"create_clock -name clk -period {PERIOD:g} [get_ports {port(instance, arc.data_pin)}]",
                  f"set_input_delay {LATCH_INPUT_DELAY:g} -clock clk [get_ports {related}]",
                  *(f"set_input_transition -{edge} {slew:.9g} [get_ports {related}]" for edge in EDGES)]
    elif arc.kind == "clock_gate":
        # GCLK is timed as data from its clock input, because an ideal clock through the
        # gate would arrive at the loads with no delay at all
        lines += [f"create_clock -name virtual -period {PERIOD:g}",
                  f"set_input_delay 0 -clock virtual [get_ports {related}]",
                  *(f"set_input_transition -{edge} {slew:.9g} [get_ports {related}]" for edge in EDGES)]
    else:
        raise StaError(f"{arc.name}: no path design for arc kind {arc.kind!r}")
    for pin, level in sorted(arc.ties.items()):
        lines.append(f"set_case_analysis {level} [get_ports {port(instance, pin)}]")
    return "\n".join(lines) + "\n"


def write_design(arc, net, slews, cells, folder):
    """Verilog, SPEF and one setup per input slew of ARC driving NET."""
    design = Design(arc, net, list(slews), Path(folder))
    write_net(net, cells, design.folder)
    for position, slew in enumerate(design.slews):
        design.setup_path(position).write_text(setup_text(arc, design.instance, slew))
    return design


def points_text(entries):
    return "set points {}\n" + "".join(f"lappend points {tcl_value(entry)}\n" for entry in entries)


# parsing

@dataclass
class Dcalc:
    input_edge: str
    input_slew: float = None
    tables: bool = False
    values: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)


@dataclass
class Arrival:
    arrival: float
    slew: float
    driver_delay: float
    start: float = 0.0


@dataclass
class Section:
    """What one calculator (or our SDF) gave on one point."""

    point: str
    calculator: str
    graph_failures: list = field(default_factory=list)
    dcalc: dict = field(default_factory=dict)
    arrivals: dict = field(default_factory=dict)
    missing: list = field(default_factory=list)
    annotated: set = field(default_factory=set)
    unannotated: set = field(default_factory=set)
    annotation_list: set = None

    def failures(self, edge):
        """Solver messages that belong to EDGE, shared out by edge_failures."""
        found = {name: dcalc.failures for name, dcalc in self.dcalc.items()}
        return edge_failures(found, self.graph_failures).get(edge, [])


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MARK = re.compile(r"keffaudit (point|graph|dcalc|arrival|annotation)(?: (.*))?")
FAILURE = re.compile(r"delay_calc: (.+)")
FAILURE_PI = re.compile(rf"c2=({NUMBER}) rpi=({NUMBER}) c1=({NUMBER})")
HEADING = re.compile(r"(\S+) ([\^v]) -> (\S+) ([\^v])")
DCALC_VALUE = re.compile(rf"(Delay|Slew|Driver waveform slew|Annotated value) = ({NUMBER})")
PI = re.compile(rf"Pi model C2=({NUMBER}) Rpi=({NUMBER}) C1=({NUMBER}), Ceff=({NUMBER})")
INPUT = re.compile(rf"-+ input_net_transition = ({NUMBER})")
DCALC_OTHER = [re.compile(pattern) for pattern in (
    r"Library: \S+", r"Cell: \S+", r"Arc sense: \S+", r"Arc type: .+",
    rf"P = {NUMBER} V = {NUMBER} T = {NUMBER}", rf"\|\s+\w+ = {NUMBER}", rf"\|(\s+{NUMBER})+",
    r"v\s+-+", rf"{NUMBER} \|(\s+{NUMBER})+", rf"Table value = {NUMBER}",
    rf"PVT scale factor = {NUMBER}", r"\.+", r"")]
ROW = re.compile(rf"\s*(?:({NUMBER})\s+)?({NUMBER})\s+({NUMBER}) ([\^v]) (\S+) \(([^)]*)\)")
ARRIVAL = re.compile(rf"\s*({NUMBER})\s+data arrival time")
CHECKS_OTHER = [re.compile(pattern) for pattern in (
    r"Startpoint: .+", r"Endpoint: .+", r"Path Group: \S+", r"Path Type: max",
    r"\s*Slew\s+Delay\s+Time\s+Description", r"-+", r"", r"\(Path is unconstrained\)",
    rf"\s*{NUMBER}\s+{NUMBER} [\^v] input external delay",
    rf"\s*{NUMBER}\s+{NUMBER}\s+time given to startpoint")]
ANNOTATED_ROW = re.compile(r"\s*(delay|internal net|primary input net|primary output net)\s+(\S+) -> (\S+)\s*")
ANNOTATION_OTHER = [re.compile(pattern) for pattern in (
    r"\s*Not\s*", r"Delay type\s+Total\s+Annotated\s+Annotated", r"-+",
    rf"[a-z ]+?\s+\d+\s+\d+\s+\d+", rf"\s+\d+\s+\d+\s+\d+", r"")]


def parse_sections(lines, launch_of, driver_of):
    """Sections keyed by (point, calculator). LAUNCH_OF and DRIVER_OF give each point's
    launching and driving pin. Every line must be understood."""
    sections, section, part, edge, target, rows = {}, None, None, None, None, []

    def close_arrival():
        if part == "arrival" and target:
            arrival_from(section, target, rows, launch_of[section.point], driver_of[section.point])

    for number, line in enumerate(lines, 1):
        mark = MARK.fullmatch(line.strip())
        if mark:
            close_arrival()
            kind, rest = mark.group(1), (mark.group(2) or "").split()
            if kind == "point":
                if len(rest) != 2:
                    raise StaError(f"line {number}: garbled point mark {line!r}")
                section = Section(*rest)
                if (section.point, section.calculator) in sections:
                    raise StaError(f"line {number}: point {rest[0]} {rest[1]} twice")
                sections[(section.point, section.calculator)] = section
                part, edge, target, rows = None, None, None, []
            elif section is None:
                raise StaError(f"line {number}: {kind} before any point")
            else:
                part, edge, rows = kind, None, []
                target = tuple(rest) if kind == "arrival" else None
                if kind == "arrival" and (len(rest) != 2 or rest[1] not in EDGES):
                    raise StaError(f"line {number}: garbled arrival mark {line!r}")
            continue
        where = f"line {number} ({section.point} {section.calculator}, {part})" if section else \
            f"line {number}"
        failure = FAILURE.fullmatch(line.strip())
        if part == "graph" and failure:
            section.graph_failures.append(failure.group(1))
        elif part == "dcalc":
            edge = dcalc_line(section, edge, line, where)
        elif part == "arrival":
            rows.append(line)
        elif part == "annotation":
            annotation_line(section, line, where)
        else:
            raise StaError(f"{where}: unparsed OpenSTA line {line!r}")
    close_arrival()
    return sections


def dcalc_line(section, edge, line, where):
    text = line.strip()
    heading = HEADING.fullmatch(text)
    if heading:
        edge = MARKS[heading.group(4)]
        if edge in section.dcalc:
            raise StaError(f"{where}: report_dcalc printed the {edge} edge twice")
        section.dcalc[edge] = Dcalc(MARKS[heading.group(2)])
        return edge
    if any(pattern.fullmatch(text) for pattern in DCALC_OTHER):
        if text.startswith("Table value") and edge is not None:
            section.dcalc[edge].tables = True
        return edge
    if edge is None:
        raise StaError(f"{where}: unparsed report_dcalc line before any arc: {line!r}")
    found = section.dcalc[edge]
    failure = FAILURE.fullmatch(text)
    pi = PI.fullmatch(text)
    value = DCALC_VALUE.fullmatch(text)
    given = INPUT.fullmatch(text)
    if failure:
        found.failures.append(failure.group(1))
    elif pi:
        found.values.update(zip(("c2", "rpi", "c1", "ceff"), map(float, pi.groups())))
    elif value:
        name = {"Delay": "delay", "Slew": "slew", "Driver waveform slew": "waveform_slew",
                "Annotated value": "annotated"}[value.group(1)]
        found.values[name] = float(value.group(2))
    elif given:
        slew = float(given.group(1))
        if found.input_slew is not None and found.input_slew != slew:
            raise StaError(f"{where}: input_net_transition {slew} after {found.input_slew}")
        found.input_slew = slew
    else:
        raise StaError(f"{where}: unparsed report_dcalc line {line!r}")
    return edge


def arrival_from(section, target, lines, launch, driver):
    """The receiving pin's arrival from the launching pin, and the driver's share of it."""
    receiver, edge = target
    where = f"{section.point} {section.calculator} {receiver} {edge}"
    rows, total = [], None
    for line in lines:
        row = ROW.fullmatch(line)
        arrival = ARRIVAL.fullmatch(line)
        if line.strip() == "No paths found.":
            section.missing.append(target)
            return
        if row:
            slew = float(row.group(1)) if row.group(1) is not None else None
            rows.append((row.group(5), MARKS[row.group(4)], float(row.group(3)), slew))
        elif arrival:
            total = float(arrival.group(1))
        elif not any(pattern.fullmatch(line) for pattern in CHECKS_OTHER):
            raise StaError(f"{where}: unparsed report_checks line {line!r}")
    times = {}
    for pin, pin_edge, time, slew in rows:
        times.setdefault(pin, (pin_edge, time, slew))
    for pin in (launch, driver, receiver):
        if pin not in times:
            raise StaError(f"{where}: the path does not pass {pin}")
    if times[receiver][0] != edge:
        raise StaError(f"{where}: the path reaches {receiver} on a {times[receiver][0]} edge")
    if total is None or abs(total - times[receiver][1]) > READ_BACK_TOLERANCE:
        raise StaError(f"{where}: data arrival time {total} is not the time at {receiver}")
    start = times[launch][1]
    section.arrivals[target] = Arrival(times[receiver][1] - start, times[receiver][2],
                                       times[driver][1] - start, start)


def annotation_line(section, line, where):
    row = ANNOTATED_ROW.fullmatch(line)
    if line.strip() == "Annotated Arcs":
        section.annotation_list = section.annotated
    elif line.strip() == "Unannotated Arcs":
        section.annotation_list = section.unannotated
    elif row and section.annotation_list is not None:
        section.annotation_list.add((row.group(2), row.group(3)))
    elif not any(pattern.fullmatch(line) for pattern in ANNOTATION_OTHER):
        raise StaError(f"{where}: unparsed report_annotated_delay line {line!r}")


# ground truth

class GroundTruth:
    """The audit's ground-truth arrivals, by arc, net, input slew, edge and receiving pin."""

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise StaError(f"ground truth {path} is missing; run python -m keffaudit audit first")
        with path.open(newline="") as handle:
            self.rows = list(csv.DictReader(handle))
        if not self.rows:
            raise StaError(f"ground truth {path} holds no point")
        self.path = path

    def arrival(self, arc, net, slew, edge, receiver):
        column = f"ground_truth_{place_name(receiver)}_delay"
        where = f"{arc} {net} slew {slew:g} {edge} {receiver}"
        for row in self.rows:
            if (row["arc"] == arc and row["net"] == net and row["edge"] == edge
                    and math.isclose(float(row["input_slew"]), slew, rel_tol=1e-9)):
                text = row.get(column, "")
                try:
                    value = float(text)
                except ValueError:
                    raise StaError(f"{self.path}: {where}: ground truth {column} is {text!r}") from None
                if not value > 0:
                    raise StaError(f"{self.path}: {where}: ground truth {column} is {value}")
                return value
        raise StaError(f"{self.path} has no ground-truth point for {where}")


# rows and figures

FIELDS = ["library", "cell", "arc", "net", "input_slew", "edge", "receiver", "calculator", "status",
          "failure", "failure_pi", "input_slew_read", "delay_dcalc", "slew_dcalc",
          "waveform_slew_dcalc", "ceff", "c2", "rpi", "c1", "driver_delay_path", "wire_delay_path",
          "arrival", "arrival_slew", "ground_truth_arrival", "error", "error_ps"]


def path_error(arrival, reference):
    if not reference > 0:
        raise StaError(f"ground-truth arrival {reference} is not above 0")
    return (arrival - reference) / reference


def point_rows(library, design, position, section, truth, time_scale):
    """One row per output edge and receiving pin of one calculator on one point."""
    slew = design.slews[position]
    where = f"{library} {design.arc.name} {design.top} slew {slew:g} {section.calculator}"
    if section.missing:
        missing = ", ".join(" ".join(target) for target in section.missing)
        raise StaError(f"{where}: OpenSTA found no path to {missing}")
    rows = []
    for edge in EDGES:
        if edge not in section.dcalc:
            raise StaError(f"{where}: report_dcalc printed no {edge} edge")
        dcalc = section.dcalc[edge]
        # the unit calculator prints no table and so no input slew
        if dcalc.input_slew is None and not dcalc.tables:
            pass
        elif dcalc.input_slew is None or abs(dcalc.input_slew - slew) > READ_BACK_TOLERANCE:
            raise StaError(f"{where} {edge}: input_net_transition {dcalc.input_slew} is not the "
                           f"ngspice input slew {slew:.9g}")
        for name in ("delay", "slew"):
            if name not in dcalc.values:
                raise StaError(f"{where} {edge}: report_dcalc printed no {name}")
        failures = section.failures(edge)
        pi = FAILURE_PI.search(failures[0]) if failures else None
        for receiver in design.receivers:
            if (receiver, edge) not in section.arrivals:
                raise StaError(f"{where}: no arrival at {receiver} {edge}")
            found = section.arrivals[(receiver, edge)]
            reference = truth.arrival(design.arc.name, design.top, slew, edge, receiver.replace("/", ":"))
            error = path_error(found.arrival, reference)
            rows.append({
                "library": library, "cell": design.arc.cell, "arc": design.arc.name,
                "net": design.top, "input_slew": slew, "edge": edge, "receiver": receiver,
                "calculator": section.calculator, "status": "failed" if failures else "converged",
                "failure": "; ".join(sorted(set(failures))),
                "failure_pi": " ".join(pi.group(0).split()) if pi else "",
                "input_slew_read": "" if dcalc.input_slew is None else dcalc.input_slew,
                "delay_dcalc": dcalc.values["delay"], "slew_dcalc": dcalc.values["slew"],
                "waveform_slew_dcalc": dcalc.values.get("waveform_slew", ""),
                "ceff": dcalc.values.get("ceff", ""), "c2": dcalc.values.get("c2", ""),
                "rpi": dcalc.values.get("rpi", ""), "c1": dcalc.values.get("c1", ""),
                "driver_delay_path": found.driver_delay,
                "wire_delay_path": found.arrival - found.driver_delay,
                "arrival": found.arrival, "arrival_slew": found.slew,
                "ground_truth_arrival": reference, "error": error,
                "error_ps": (found.arrival - reference) * time_scale * 1e12})
    return rows


def worst(rows):
    """The row of largest absolute path error; the first of equals."""
    chosen = None
    for row in rows:
        error = row["error"]
        if not isinstance(error, float) or error != error:
            raise StaError(f"{row.get('arc')} {row.get('net')} {row.get('receiver')}: "
                           f"path error {error!r} is not a number")
        if chosen is None or abs(error) > abs(chosen["error"]):
            chosen = row
    return chosen


@dataclass
class Figure:
    rows: int
    failed_points: int
    failed_rows: int
    worst: dict
    worst_converged: dict


def figures(rows):
    """Per (library, calculator) and per (library, arc, calculator): worst path errors and
    calculator failures."""
    groups = {}
    for row in rows:
        groups.setdefault((row["library"], "", row["calculator"]), []).append(row)
        groups.setdefault((row["library"], row["arc"], row["calculator"]), []).append(row)
    result = {}
    for key, chosen in groups.items():
        failed = [row for row in chosen if row["status"] == "failed"]
        converged = [row for row in chosen if row["status"] != "failed"]
        points = {(row["arc"], row["net"], row["input_slew"], row["edge"]) for row in failed}
        result[key] = Figure(len(chosen), len(points), len(failed), worst(chosen),
                             worst(converged) if converged else None)
    return result


def write_rows(rows, path, fields=FIELDS):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    if not rows:
        raise StaError(f"no path rows to write to {path}")
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)
    return path


# runs

def calculators(work_dir):
    """The delay calculators that the installed OpenSTA offers."""
    lines = run_script(SCRIPTS / "calculators.tcl", {}, work_dir)
    found = [line.split()[1:] for line in lines if line.startswith("calculators ")]
    if len(found) != 1 or not found[0]:
        raise StaError(f"OpenSTA listed no delay calculator: {lines!r}")
    return found[0]


def run_points(script, liberty, points, parasitics, work_dir, variables=None, extra=None):
    """One sta process running SCRIPT over POINTS, (design, position) pairs, each with the
    file that PARASITICS names for it (its SPEF or SDF) and the Tcl that EXTRA names, sourced
    after it. Sections keyed by (point, calculator)."""
    entries, launch_of, driver_of = [], {}, {}
    for design, position in points:
        name = design.point_name(position)
        entries.append([name, design.folder / f"{design.top}.v", design.top,
                        parasitics(design, position), design.setup_path(position), design.launch,
                        design.driver, design.receivers, design.through,
                        extra(design, position) if extra else ""])
        launch_of[name], driver_of[name] = design.launch, design.driver
    work_dir = Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    points_file = work_dir / "points.tcl"
    points_file.write_text(points_text(entries))
    lines = run_script(SCRIPTS / script, {"liberty_files": [Path(liberty)], "points_file": points_file,
                                          **(variables or {})}, work_dir)
    return parse_sections(lines, launch_of, driver_of)


def run_calculators(library, liberty, designs, names, work_dir):
    """One sta process for one arc and library over its designs: every calculator."""
    owners = {design.point_name(position): (design, position)
              for design in designs for position in range(len(design.slews))}
    sections = run_points("paths.tcl", liberty, owners.values(),
                          lambda design, _: design.folder / f"{design.top}.spef", work_dir,
                          {"calculators": names})
    expected = {(name, calculator) for name in owners for calculator in names}
    if set(sections) != expected:
        missing = sorted(expected - set(sections))
        raise StaError(f"{library} {work_dir}: OpenSTA printed no section for {missing[:3]}")
    for name in owners:
        if not any(sections[(name, calculator)].dcalc.get(edge, Dcalc("")).input_slew is not None
                   for calculator in names for edge in EDGES):
            raise StaError(f"{library} {name}: no calculator printed the input slew")
    return [(owners[name], sections[(name, calculator)]) for name, calculator in sorted(sections)]


def read_back_net(design):
    """The design's net as our reader reads the SPEF that write_net wrote."""
    from ..nets.spef import read_spef_file

    nets = read_spef_file(design.folder / f"{design.top}.spef")
    if design.top not in nets:
        raise StaError(f"{design.folder / design.top}.spef holds no net {design.top}")
    return nets[design.top]


def model_timings(design, our_arc, header, cells):
    """Our driver model per input slew and edge on the net read back from the SPEF."""
    from ..driver import DriverError, net_timing

    net = read_back_net(design)
    timings = []
    for slew in design.slews:
        try:
            timings.append(net_timing(our_arc, net, cells, header, slew))
        except DriverError as error:
            raise StaError(f"{design.top}: {error}") from None
    return timings


def sdf_values(design, timing):
    """IOPATH as the model's driver delay and INTERCONNECT as its arrival at each load less
    that delay, per edge (library time unit), from TIMING, the model's timing per edge."""
    iopath, interconnects = {}, {}
    for edge in EDGES:
        found = timing[edge]
        iopath[edge] = found.delay
        for pin in design.net.loads:
            if pin.name not in found.arrivals:
                raise StaError(f"{design.top} {edge}: our model gives no arrival at {pin.name}")
            interconnects.setdefault(pin.name.replace(":", "/"), {})[edge] = \
                found.arrivals[pin.name] - found.delay
    return iopath, interconnects


def transitions_text(design, timing):
    """set_assigned_transition of the model's slews at the driver pin and every load pin."""
    lines = [f"# our driver model's slews, {design.arc.name}"]
    for edge in EDGES:
        found = timing[edge]
        lines.append(f"set_assigned_transition -{edge} {found.slew:.9g} [get_pins {design.driver}]")
        for pin in design.net.loads:
            lines.append(f"set_assigned_transition -{edge} {found.load_slews[pin.name]:.9g} "
                         f"[get_pins {pin.name.replace(':', '/')}]")
    return "\n".join(lines) + "\n"


def run_readback(liberty, designs, our_arc, header, cells, work_dir):
    """Write each point's SDF and slews from our driver model on the SPEF as written, read
    them back with lumped_cap and no SPEF, and check that OpenSTA annotated every arc of the
    path and timed it as the SDF's sum. Returns (design, position, section, timing) per point."""
    owners, values = {}, {}
    for design in designs:
        for position, timing in enumerate(model_timings(design, our_arc, header, cells)):
            name = design.point_name(position)
            iopath, interconnects = sdf_values(design, timing)
            design.sdf_path(position).write_text(write_sdf(
                design.top, design.instance, our_arc, iopath, interconnects, header.units["time_unit"]))
            design.transitions_path(position).write_text(transitions_text(design, timing))
            owners[name] = (design, position)
            values[name] = (iopath, interconnects, timing)
    sections = readback_sections(liberty, list(owners.values()), work_dir)
    results = []
    for name, (design, position) in sorted(owners.items()):
        section = sections[(name, "sdf")]
        check_annotation(section, design)
        iopath, interconnects, timing = values[name]
        for edge in EDGES:
            found = timing[edge]
            # the input slew stays as report_dcalc read it back; the delays are the SDF's
            if edge not in section.dcalc:
                raise StaError(f"{name}: report_dcalc printed no {edge} edge")
            annotated = section.dcalc[edge].values.get("annotated")
            if annotated is None or not sdf_agrees(annotated, iopath[edge]):
                raise StaError(f"{name} {edge}: report_dcalc shows {annotated} annotated, "
                               f"the SDF's IOPATH is {iopath[edge]:.9g}")
            section.dcalc[edge].values = {
                "delay": iopath[edge], "slew": found.slew, "ceff": found.ceff,
                "c2": found.pi[0], "rpi": found.pi[1], "c1": found.pi[2]}
            for receiver in design.receivers:
                arrival = section.arrivals.get((receiver, edge))
                expected = iopath[edge] + interconnects[receiver][edge]
                if arrival is None:
                    continue
                if not sdf_agrees(arrival.arrival, expected, arrival.start):
                    raise StaError(f"{name} {receiver} {edge}: OpenSTA timed {arrival.arrival:.9g} "
                                   f"with our SDF, which gives {expected:.9g}")
                slew = found.load_slews[receiver.replace("/", ":")]
                if arrival.slew is None or not sdf_agrees(arrival.slew, slew):
                    raise StaError(f"{name} {receiver} {edge}: OpenSTA's slew {arrival.slew} is not "
                                   f"our assigned {slew:.9g}")
        results.append((design, position, section, timing))
    return results


def readback_sections(liberty, points, work_dir):
    """OpenSTA's read-back of the SDF already written for each (design, position) of POINTS,
    keyed by (point, "sdf")."""
    sections = run_points("readback.tcl", liberty, points,
                          lambda design, position: design.sdf_path(position), work_dir,
                          extra=lambda design, position: design.transitions_path(position))
    if set(sections) != {(design.point_name(position), "sdf") for design, position in points}:
        raise StaError(f"{work_dir}: OpenSTA printed no read-back of some points")
    return sections


def sdf_agrees(value, expected, start=0.0):
    """OpenSTA's time equals the SDF's to 1e-6 of the path's time, at least 1e-6."""
    return abs(value - expected) <= SDF_SUM_TOLERANCE * max(1.0, abs(start) + abs(expected))


def check_annotation(section, design):
    """The driving arc and every wire of the path come from the SDF."""
    arcs = [(design.launch, design.driver)] + [(design.driver, receiver) for receiver in design.receivers]
    for arc in arcs:
        if arc not in section.annotated or arc in section.unannotated:
            raise StaError(f"{section.point}: {arc[0]} -> {arc[1]} is not annotated from the SDF")


@dataclass
class Libraries:
    """The kit's Liberty and ours, with our delay arcs by arc_key."""

    kit: object
    kit_header: object
    kit_cells: dict
    header: object
    ours: dict
    arcs: dict


def read_libraries(build, our_liberty):
    from ..arcs import AUDITED_TYPES, delay_arcs
    from ..kit import open_kit
    from ..liberty.read import cell_names_in, read_liberty
    from ..nets.generate import CELLS

    cache = Path(build) / "cache" / "liberty"
    kit = open_kit()
    kit_header, kit_cells = read_liberty(kit.liberty, list(CELLS), cache)
    if not Path(our_liberty).is_file():
        raise StaError(f"our Liberty {our_liberty} is missing; run python -m keffaudit characterise first")
    present = [cell for cell in CELLS if cell in cell_names_in(our_liberty)]
    header, ours = read_liberty(our_liberty, present, cache)
    arcs = {arc_key(arc): arc for cell in ours.values() for arc in delay_arcs(cell, AUDITED_TYPES)}
    return Libraries(kit, kit_header, kit_cells, header, ours, arcs)


def run_paths(build, our_liberty, audit_csv, workers=1, output=None):
    """Every calculator on the fixed list with the kit's Liberty and ours, and our SDF read
    back. Returns the rows, written to OUTPUT."""
    from ..audit.run import audited_arcs, fixed_slews, fixed_specs
    from ..nets.cases import open_generator

    build = Path(build)
    root = build / "paths"
    libraries = read_libraries(build, our_liberty)
    kit, kit_header, kit_cells = libraries.kit, libraries.kit_header, libraries.kit_cells
    our_header, ours, our_arcs = libraries.header, libraries.ours, libraries.arcs
    truth = GroundTruth(audit_csv)
    generator, _ = open_generator(build)
    names = calculators(root / "calculators")

    # designs: every audited arc of the kit's six cells, whatever our library holds
    jobs = []
    for arc in audited_arcs(kit_cells):
        folder = root / arc_label(arc)
        nets = [generator.generate(spec) for spec in fixed_specs(arc.cell)]
        designs = [write_design(arc, net, fixed_slews(arc), kit_cells, folder) for net in nets]
        jobs.append(("kit", arc, designs))
        absent = sorted({pin.cell for net in nets for pin in net.subcircuit_pins()} - set(ours))
        if absent:
            raise StaError(f"{arc.name}: cells {absent} of its path designs are not in our Liberty")
        if arc_key(arc) not in our_arcs:
            raise StaError(f"{arc.name} is not an arc of our Liberty")
        jobs.append(("ours", arc, designs))
        jobs.append(("sdf", arc, designs))

    def run(job):
        library, arc, designs = job
        work_dir = root / arc_label(arc) / library
        if library == "sdf":
            return library, run_readback(our_liberty, designs, our_arcs[arc_key(arc)], our_header,
                                         ours, work_dir)
        liberty = kit.liberty if library == "kit" else our_liberty
        return library, run_calculators(library, liberty, designs, names, work_dir)

    rows, done = [], 0
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        for library, found in pool.map(run, jobs):
            if library == "sdf":
                for design, position, section, timing in found:
                    rows += gate_rows(design, position, section, timing, truth, kit_header.time_scale)
            else:
                for (design, position), section in found:
                    rows += point_rows(library, design, position, section, truth, kit_header.time_scale)
            done += 1
            print(f"paths: {done} of {len(jobs)} OpenSTA runs done", flush=True)
    if output:
        write_rows(rows, output, FIELDS + GATE_FIELDS)
    return rows, names


# the timed-path gate

# the specification's path bound: 10% of the ngspice arrival at each receiving pin
PATH_BOUND = 0.10
GATE_FIELDS = ["flagged", "steps", "source_start", "source_duration", "source_resistance",
               "total_fit_delay", "total_fit_slew", "load_slew", "shielding_share"]


def gate_rows(design, position, section, timing, truth, time_scale):
    """The path rows of our SDF on one point, with the driver model's own figures."""
    rows = point_rows("ours", design, position, section, truth, time_scale)
    for row in rows:
        found = timing[row["edge"]]
        pin = row["receiver"].replace("/", ":")
        row.update({
            "flagged": found.source.flagged, "steps": found.steps,
            "source_start": found.source.start, "source_duration": found.source.duration,
            "source_resistance": found.source.resistance, "total_fit_delay": found.total_fit[0],
            "total_fit_slew": found.total_fit[1], "load_slew": found.load_slews[pin],
            "shielding_share": found.pi[1] * found.pi[2] / row["ground_truth_arrival"]})
    return rows


@dataclass
class Gate:
    pins: int
    points: int
    worst: dict
    flagged_points: int
    most_steps: int
    least_shielding: dict
    worst_total_fit: float
    total_fit_misses: int


def gate_figures(rows):
    """Worst path error over the bound, with counts; no row is an error."""
    if not rows:
        raise StaError("no path rows to judge")
    points = {(row["arc"], row["net"], row["input_slew"], row["edge"]): row for row in rows}
    fits = [max(abs(row["total_fit_delay"]), abs(row["total_fit_slew"])) for row in points.values()]
    least = None
    for row in rows:
        if least is None or row["shielding_share"] < least["shielding_share"]:
            least = row
    return Gate(len(rows), len(points), worst(rows),
                sum(bool(row["flagged"]) for row in points.values()),
                max(row["steps"] for row in points.values()), least, max(fits),
                sum(fit > TOTAL_FIT_BOUND for fit in fits))


def print_gate(gate, spef_error=None):
    row = gate.worst
    print(f"pins = {gate.pins}")
    print(f"points = {gate.points}")
    print(f"worst_ratio = {abs(row['error']) / PATH_BOUND:.4f}")
    print(f"worst_error_pct = {100 * row['error']:+.3f}")
    print(f"flagged_points = {gate.flagged_points}")
    print(f"most_steps = {gate.most_steps}")
    print(f"least_shielding_share = {gate.least_shielding['shielding_share']:.4f}")
    print(f"worst_total_fit_pct = {100 * gate.worst_total_fit:.3f}")
    print(f"total_fit_misses = {gate.total_fit_misses}")
    if spef_error is not None:
        print(f"spef_pi_worst_relative_error = {spef_error[0]:.3e}")
    print(f"# worst at {row['arc']} {row['net']} {row['receiver']} {row['edge']} input slew "
          f"{row['input_slew']:g}: OpenSTA {row['arrival']:.6g} against ngspice "
          f"{row['ground_truth_arrival']:.6g} ({100 * row['error']:+.2f}%)")
    if spef_error is not None:
        print(f"# SPEF pi worst at {spef_error[1]}")


def spef_pi_error(liberty, designs, cells, header, work_dir):
    """OpenSTA's pi and Elmore delays of every written SPEF against the generator graph's own,
    per edge: the worst relative error and where."""
    from ..reduce.bench import Worst, parse_opensta
    from ..reduce.moments import reduce_net

    work_dir = Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    entries, owners = [], {}
    for design in designs:
        name = f"{arc_label(design.arc)}_{design.top}"
        owners[name] = design
        entries.append([name, design.folder / f"{design.top}.v", design.top,
                        design.folder / f"{design.top}.spef", design.driver, design.receivers])
    points_file = work_dir / "points.tcl"
    points_file.write_text(points_text(entries))
    lines = run_script(SCRIPTS / "spef_pi.tcl", {"liberty_files": [Path(liberty)],
                                                 "points_file": points_file}, work_dir)
    found, name = {}, None
    for line in lines:
        if line.startswith("keffaudit net "):
            name = line.split()[2]
            found[name] = []
        elif name is None:
            raise StaError(f"{work_dir}: OpenSTA line {line!r} before any net")
        else:
            found[name].append(line)
    if set(found) != set(owners):
        raise StaError(f"{work_dir}: OpenSTA printed no pi for {sorted(set(owners) - set(found))[:3]}")
    result = Worst()
    for name, design in owners.items():
        pi, elmore = parse_opensta(found[name])
        for reduction in reduce_net(design.net, cells, header.capacitance_scale):
            where = f"{name} {reduction.edge}"
            for label, ours, value in zip(("c2", "rpi", "c1"), (reduction.pi.c2, reduction.pi.rpi,
                                                                reduction.pi.c1), pi[reduction.edge]):
                result.add(ours, value, f"{where} {label}")
            for pin, value in reduction.elmore.items():
                if pin not in elmore[reduction.edge]:
                    raise StaError(f"{where}: OpenSTA gave no Elmore delay at {pin}")
                result.add(value, elmore[reduction.edge][pin], f"{where} elmore {pin}")
    if not result.count:
        raise StaError(f"{work_dir}: no pi compared")
    return result.value, result.where


def run_gate(build, our_liberty, audit_csv, workers=1, output=None, cell=None, net=None, spef=True):
    """Our SDF from the driver model on the fixed list (or on one arc's CELL and NET), read
    back into OpenSTA and compared with the audit's ngspice arrivals. Returns the rows, the
    gate and the SPEF figure."""
    from ..audit.run import audited_arcs, fixed_slews, fixed_specs
    from ..nets.cases import open_generator

    build = Path(build)
    root = build / ("paths" if net is None else "paths_one")
    libraries = read_libraries(build, our_liberty)
    kit_cells, header, ours, our_arcs = (libraries.kit_cells, libraries.header, libraries.ours,
                                         libraries.arcs)
    truth = GroundTruth(audit_csv)
    generator, _ = open_generator(build)
    jobs = []
    for arc in audited_arcs(kit_cells):
        if cell is not None and arc.cell != cell:
            continue
        if arc_key(arc) not in our_arcs:
            raise StaError(f"{arc.name} is not an arc of our Liberty")
        nets = [generator.generate(spec) for spec in fixed_specs(arc.cell)]
        if net is not None:
            nets = [found for found in nets if found.name == net]
        designs = [write_design(arc, found, fixed_slews(arc), ours, root / arc_label(arc))
                   for found in nets]
        if designs:
            jobs.append((arc, designs))
    if not jobs:
        raise StaError(f"no path design on the fixed list for cell {cell} and net {net}")

    def run(job):
        arc, designs = job
        return run_readback(our_liberty, designs, our_arcs[arc_key(arc)], header, ours,
                            root / arc_label(arc) / "sdf")

    rows, done = [], 0
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        for found in pool.map(run, jobs):
            for design, position, section, timing in found:
                rows += gate_rows(design, position, section, timing, truth, header.time_scale)
            done += 1
            print(f"gate: {done} of {len(jobs)} arcs timed", flush=True)
    if output:
        write_rows(rows, output, FIELDS + GATE_FIELDS)
    spef_error = None
    if spef:
        spef_error = spef_pi_error(our_liberty, [design for _, designs in jobs for design in designs],
                                   ours, header, root / "spef_pi")
    return rows, gate_figures(rows), spef_error


def percent(row):
    return f"{100 * row['error']:+.2f}" if row else "none"


def print_figures(rows, names):
    found = figures(rows)
    print(f"path_rows = {len(rows)}")
    print(f"calculators = {len(names)}")
    for (library, arc, calculator), figure in sorted(found.items()):
        if arc:
            continue
        base = f"{library}_{calculator}"
        print(f"{base}_worst_path_error_pct = {100 * abs(figure.worst['error']):.3f}")
        if figure.worst_converged:
            print(f"{base}_worst_converged_path_error_pct = "
                  f"{100 * abs(figure.worst_converged['error']):.3f}")
        print(f"{base}_failed_points = {figure.failed_points}")
    for (library, arc, calculator), figure in sorted(found.items()):
        if not arc and figure.worst:
            row = figure.worst
            print(f"# {library} {calculator} worst at {row['arc']} {row['net']} {row['receiver']} "
                  f"{row['edge']} slew {row['input_slew']:g}: {percent(row)}% ({row['status']})")


def write_summary(rows, names, path, command):
    """Per library, arc and calculator: worst path error and failed points."""
    found = figures(rows)
    columns = list(names) + ["sdf"]
    lines = ["# OpenSTA path errors against the ngspice ground truth", "",
             f"Written by `{command}`. Each cell gives the worst signed path error in percent over "
             "the receiving pins, edges, nets and input slews of the fixed list, with the number "
             "of points whose calculator failed in parentheses. sdf is OpenSTA timing our SDF "
             "(IOPATH and INTERCONNECT from our driver model) with our Liberty.", ""]
    for library in ("kit", "ours"):
        shown = [name for name in columns if (library, "", name) in found]
        lines += [f"## {library} Liberty", "", "| arc | " + " | ".join(shown) + " |",
                  "|---|" + "---|" * len(shown)]
        arcs = sorted({arc for (lib, arc, _) in found if lib == library and arc})
        for arc in arcs + [""]:
            cells = []
            for name in shown:
                figure = found.get((library, arc, name))
                cells.append(f"{percent(figure.worst)} ({figure.failed_points})" if figure else "")
            lines.append(f"| {arc or 'all arcs'} | " + " | ".join(cells) + " |")
        lines.append("")
    path = Path(path)
    path.write_text("\n".join(lines))
    return path


def plot_errors(rows, path):
    """Path error per calculator for each library, failed points marked."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    libraries = [library for library in ("kit", "ours") if any(row["library"] == library for row in rows)]
    figure, axes = plt.subplots(1, len(libraries), figsize=(7 * len(libraries), 4.5), squeeze=False)
    for axis, library in zip(axes[0], libraries):
        chosen = [row for row in rows if row["library"] == library]
        names = sorted({row["calculator"] for row in chosen})
        for index, name in enumerate(names):
            for status, marker, colour in (("converged", "o", "tab:blue"), ("failed", "x", "tab:red")):
                errors = [100 * row["error"] for row in chosen
                          if row["calculator"] == name and row["status"] == status]
                offsets = [index + 0.3 * ((k * 0.618) % 1 - 0.5) for k in range(len(errors))]
                axis.scatter(offsets, errors, s=10, marker=marker, color=colour,
                             label=status if index == 0 else None)
        for bound in (-10, 10):
            axis.axhline(bound, color="grey", linestyle="--", linewidth=0.8)
        beyond = sum(abs(row["error"]) > PLOT_LIMIT / 100 for row in chosen)
        axis.set_ylim(-PLOT_LIMIT, PLOT_LIMIT)
        if beyond:
            axis.text(0.01, 0.01, f"{beyond} points beyond +-{PLOT_LIMIT:g}% not shown",
                      transform=axis.transAxes, fontsize=8)
        axis.set_xticks(range(len(names)), names, rotation=30, ha="right")
        axis.set_ylabel("path error against ngspice (%)")
        axis.set_title(f"{library} Liberty, fixed list")
        axis.legend(loc="best", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)
    return path
