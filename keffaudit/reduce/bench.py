"""Reduction bench: our pi and Elmore values against sympy and OpenSTA on the committed nets."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..liberty.read import cell_names_in, read_liberty
from ..nets.generate import CELLS
from ..nets.spef import read_spef_file
from ..sta.opensta import SCRIPTS, StaError, run_script
from .exact import exact_reference
from .moments import EDGES, ReductionError, reduce_net
from .subcircuit import write_subcircuits

# OpenSTA keeps C2, Rpi, C1 and Elmore delays as single-precision floats (epsilon 6e-8).
OPENSTA_TOLERANCE = 1e-6
SYMPY_TOLERANCE = 1e-6


@dataclass
class Worst:
    value: float = 0.0
    where: str = ""
    count: int = 0

    def add(self, ours, reference, where):
        error = relative_error(ours, reference)
        self.count += 1
        if error > self.value or self.count == 1:
            self.value, self.where = error, where


@dataclass
class BenchResult:
    nets: int = 0
    sympy: Worst = field(default_factory=Worst)
    opensta: Worst = field(default_factory=Worst)
    missing: list = field(default_factory=list)
    order_margin: float = float("inf")
    order_margin_net: str = ""


def relative_error(ours, reference):
    ours, reference = float(ours), float(reference)
    if ours != ours or reference != reference:
        raise ReductionError(f"not a number: {ours!r} against {reference!r}")
    if ours == reference:
        return 0.0
    return abs(ours - reference) / max(abs(ours), abs(reference))


def parse_opensta(lines, edges=EDGES):
    """pi (c2, rpi, c1) and Elmore delay per load, for each edge, from reduction.tcl's lines."""
    pi, elmore = {}, {edge: {} for edge in edges}
    for line in lines:
        words = line.split()
        # a failed DMP solve changes delays, not the pi model or Elmore delays read here
        if line.startswith("delay_calc: "):
            continue
        if words[:1] == ["pi"] and len(words) == 5 and words[1] in edges:
            pi[words[1]] = tuple(_float(word, line) for word in words[2:])
        elif words[:1] == ["elmore"] and len(words) == 4 and words[1] in edges:
            elmore[words[1]][words[2].replace("/", ":")] = _float(words[3], line)
        else:
            raise StaError(f"unparsed OpenSTA line {line!r}")
    for edge in edges:
        if edge not in pi:
            raise StaError(f"OpenSTA printed no pi model for {edge}; was there a delay calculation?")
    return pi, elmore


def _float(text, line):
    if not re.fullmatch(r"[-+]?[0-9.]+([eE][-+]?[0-9]+)?", text):
        raise StaError(f"{text!r} in OpenSTA line {line!r} is not a number")
    return float(text)


def compare(result, reductions, exact, opensta, library):
    """Fold one net and library into the worst errors."""
    for reduction in reductions:
        where = f"{reduction.net} {reduction.edge} {library}"
        result.missing += [f"{where} {pin}" for pin in reduction.missing]
        reference = exact[reduction.edge]
        for name, ours, value in zip(("y1", "y2", "y3"), reduction.moments, reference.moments):
            result.sympy.add(ours, value, f"{where} {name}")
        for pin, value in reference.elmore.items():
            if pin in reduction.elmore:
                result.sympy.add(reduction.elmore[pin], value, f"{where} elmore {pin}")

        pi, elmore = opensta
        for name, ours, value in zip(("c2", "rpi", "c1"),
                                     (reduction.pi.c2, reduction.pi.rpi, reduction.pi.c1), pi[reduction.edge]):
            result.opensta.add(ours, value, f"{where} {name}")
        for pin, value in elmore[reduction.edge].items():
            if pin in reduction.elmore:
                result.opensta.add(reduction.elmore[pin], value, f"{where} elmore {pin}")
            elif pin not in reference.elmore:
                raise ReductionError(f"{where}: OpenSTA gave an Elmore delay at unknown pin {pin}")

        # A swapped C1 and C2 must land far outside the tolerance.
        c1, c2 = reduction.pi.c1, reduction.pi.c2
        margin = relative_error(c1, c2) / OPENSTA_TOLERANCE
        if margin < result.order_margin:
            result.order_margin, result.order_margin_net = margin, where


def run_bench(cases_dir, libraries, work_dir, cache_dir):
    """Every committed net with a Verilog netlist, against each Liberty that holds all its cells.
    The pi subcircuits go to WORK_DIR/LIBRARY/pi_NET.sp."""
    cases = sorted(Path(cases_dir).glob("*.v"))
    if not cases:
        raise ReductionError(f"no net cases in {cases_dir}")
    result = BenchResult()
    for label, path in libraries.items():
        present = cell_names_in(path)
        cells_wanted = [cell for cell in CELLS if cell in present]
        header, cells = read_liberty(path, cells_wanted, cache_dir)
        for verilog in cases:
            name = verilog.stem
            net = read_spef_file(verilog.with_suffix(".spef"))[name]
            if not {pin.cell for pin in net.subcircuit_pins()} <= set(cells):
                continue
            reductions = reduce_net(net, cells, header.capacitance_scale, allow_missing=True)
            exact = {r.edge: exact_reference(net, r.pin_capacitance) for r in reductions}
            lines = run_script(SCRIPTS / "reduction.tcl", {
                "liberty_files": [Path(path)], "verilog": verilog, "top": name,
                "spef": verilog.with_suffix(".spef"), "driver": net.driver.name.replace(":", "/"),
                "loads": [pin.name.replace(":", "/") for pin in net.loads]},
                Path(work_dir) / label / name)
            compare(result, reductions, exact, parse_opensta(lines), label)
            write_subcircuits(reductions, Path(work_dir) / label)
            result.nets += 1
    return result


def print_figures(result):
    print(f"nets = {result.nets}")
    print(f"sympy_worst_relative_error = {result.sympy.value:.3e}")
    print(f"opensta_worst_relative_error = {result.opensta.value:.3e}")
    print(f"missing_elmore_pins = {len(result.missing)}")
    print(f"pi_order_margin = {result.order_margin:.3e}")
    print(f"# sympy worst at {result.sympy.where}")
    print(f"# OpenSTA worst at {result.opensta.where}")
    print(f"# pi order margin least at {result.order_margin_net}")
    for pin in result.missing:
        print(f"# no Elmore delay at {pin}")
