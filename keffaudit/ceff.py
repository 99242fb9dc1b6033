"""Effective capacitance of a pi load under a saturated ramp, from an arc's NLDM tables."""

import csv
import math
from dataclasses import dataclass, field
from pathlib import Path

from .arcs import AUDITED_TYPES, Arc, delay_arcs
from .liberty.table import LOAD_VARIABLES, SLEW_VARIABLES, TableError
from .reduce.moments import reduce_net

TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}

# the specification's solution: 0.1% within a count of steps
TOLERANCE = 1e-3
STEPS = 40


class CeffError(Exception):
    pass


@dataclass
class Solution:
    ceff: float
    steps: int
    table_slew: float
    extrapolated: bool


def edge_tables(arc, edge):
    """Delay and slew tables of one output edge: cell_rise and rise_transition for a rise."""
    if edge not in TABLES:
        raise CeffError(f"{arc.name}: edge {edge!r} is neither rise nor fall")
    found = []
    for name in TABLES[edge]:
        table = arc.tables.get(name)
        if table is None:
            raise CeffError(f"{arc.name}: table {name} is missing")
        try:
            table.axis(SLEW_VARIABLES)
            table.axis(LOAD_VARIABLES)
        except TableError as error:
            raise CeffError(f"{arc.name}: table {name}: {error}") from None
        found.append(table)
    return tuple(found)


def lookup(table, slew, load):
    """Bilinear lookup by index name, whatever the template's variable order."""
    values = {}
    for variable in table.variables:
        values[variable] = slew if variable in SLEW_VARIABLES else load
    return table.lookup(**values)


def fractions(header, edge):
    """Share of the swing at the output delay threshold and at the last slew threshold."""
    delay = header.threshold("output", edge)
    lower = header.threshold("slew_lower", edge)
    upper = header.threshold("slew_upper", edge)
    if edge == "fall":
        delay, last = 1.0 - delay, 1.0 - lower
    else:
        last = upper
    return delay, last, upper - lower


def full_swing(header, edge, table_slew):
    """Ramp time from 0 to 100% of a table slew, by the header's thresholds and derate."""
    _, _, span = fractions(header, edge)
    if not span > 0:
        raise CeffError(f"slew thresholds of {edge} span {span}, expected above 0")
    return table_slew * header.slew_derate / span


def pi_charge(c2, rpi, c1, slope, time, ramp):
    """Charge the pi draws from a ramp of SLOPE (V per unit time) that saturates at RAMP."""
    if time < 0 or ramp <= 0:
        raise CeffError(f"time {time} and ramp {ramp} must be at least 0 and above 0")
    tau = rpi * c1
    vdd = slope * ramp
    if tau == 0.0:
        return (c1 + c2) * slope * min(time, ramp)
    if time <= ramp:
        far = slope * (time - tau * (1.0 - math.exp(-time / tau)))
        return c2 * slope * time + c1 * far
    at_ramp = slope * (ramp - tau * (1.0 - math.exp(-ramp / tau)))
    far = vdd - (vdd - at_ramp) * math.exp(-(time - ramp) / tau)
    return c2 * vdd + c1 * far


def ramp_ceff(c2, rpi, c1, match_time):
    """Capacitance that draws the pi's charge from an unsaturated ramp up to MATCH_TIME."""
    if match_time <= 0:
        raise CeffError(f"match time {match_time} must be above 0")
    tau = rpi * c1
    if tau == 0.0:
        return c1 + c2
    x = match_time / tau
    # 1 - (1 - e^-x)/x loses every digit for small x, so its series is used there.
    share = x / 2 - x * x / 6 + x ** 3 / 24 if x < 1e-4 else 1.0 - (-math.expm1(-x)) / x
    return c2 + c1 * share


def solve(pi, table, header, edge, slew, share, steps=STEPS, tolerance=TOLERANCE, where=""):
    """Ceff in [C2, C1 + C2] (library capacitance unit) matched at SHARE of the swing."""
    c2, rpi, c1 = pi
    low, high = c2, c1 + c2
    if not (c2 >= 0 and c1 >= 0 and rpi >= 0 and high > 0):
        raise CeffError(f"{where}: pi model {pi} is not physical")
    def residual(capacitance):
        found = lookup(table, slew, capacitance)
        if not found.value > 0:
            raise CeffError(f"{where}: table slew {found.value} at {capacitance} is not above 0")
        time = share * full_swing(header, edge, found.value)
        return ramp_ceff(c2, rpi, c1, time) - capacitance

    def solution(capacitance, step):
        # probes of the bracket may leave the table; only the answer's own lookup is flagged
        found = lookup(table, slew, capacitance)
        return Solution(capacitance, step, found.value, found.extrapolated)

    if rpi == 0.0 or c1 == 0.0:
        return solution(high, 0)

    # bisection: the residual is above 0 at C2 and below 0 at C1 + C2
    for step in range(1, steps + 1):
        middle = (low + high) / 2
        if residual(middle) > 0:
            low = middle
        else:
            high = middle
        if high - low <= tolerance * (low + high) / 2:
            return solution((low + high) / 2, step)
    raise CeffError(f"{where}: Ceff did not converge to {tolerance:.1%} in {steps} steps "
                    f"(bracket {low:.6g} to {high:.6g})")


@dataclass
class Row:
    library: str
    arc: Arc
    edge: str
    net: str
    slew: float
    c2: float
    rpi: float
    c1: float
    delay: Solution
    slew_solution: Solution
    total_delay: object
    total_slew: object
    ceff_delay_lookup: object
    ceff_slew_lookup: object
    receiver_capacitance: str = field(default="own")

    def record(self):
        return {
            "library": self.library, "cell": self.arc.cell, "related_pin": self.arc.related_pin,
            "pin": self.arc.pin, "timing_type": self.arc.timing_type,
            "timing_sense": self.arc.timing_sense, "when": self.arc.when, "edge": self.edge,
            "net": self.net, "input_slew": self.slew, "c_total": self.c1 + self.c2,
            "c2": self.c2, "rpi": self.rpi, "c1": self.c1,
            "ceff_delay": self.delay.ceff, "ceff_slew": self.slew_solution.ceff,
            "steps_delay": self.delay.steps, "steps_slew": self.slew_solution.steps,
            "delay_total_c": self.total_delay.value, "slew_total_c": self.total_slew.value,
            "delay_ceff": self.ceff_delay_lookup.value, "slew_ceff": self.ceff_slew_lookup.value,
            "extrapolated_total_c": self.total_delay.extrapolated or self.total_slew.extrapolated,
            "extrapolated_ceff": (self.ceff_delay_lookup.extrapolated or self.ceff_slew_lookup.extrapolated
                                  or self.delay.extrapolated or self.slew_solution.extrapolated),
            "receiver_capacitance": self.receiver_capacitance,
        }


def arc_row(library, arc, edge, net, pi, slew, header):
    """Total-C and Ceff lookups of one arc, edge, net and input slew; PI in library units."""
    delay_table, slew_table = edge_tables(arc, edge)
    delay_share, slew_share, _ = fractions(header, edge)
    where = f"{library} {arc.name} net {net} {edge} input slew {slew:g}"
    delay = solve(pi, slew_table, header, edge, slew, delay_share, where=where + " (delay)")
    slew_solution = solve(pi, slew_table, header, edge, slew, slew_share, where=where + " (slew)")
    total = pi[0] + pi[2]
    return Row(library, arc, edge, net, slew, pi[0], pi[1], pi[2], delay, slew_solution,
               lookup(delay_table, slew, total), lookup(slew_table, slew, total),
               lookup(delay_table, slew, delay.ceff), lookup(slew_table, slew, slew_solution.ceff))


def scale_pi(pi, header):
    """C2, Rpi and C1 from farads and ohms to the library's units."""
    capacitance = header.capacitance_scale
    return (pi.c2 / capacitance, pi.rpi * capacitance / header.time_scale, pi.c1 / capacitance)


def library_rows(label, header, cells, kit_header, kit_cells, nets):
    """Rows of every delay arc of CELLS over NETS. A receiving pin takes this library's
    capacitance where the library holds its cell and the kit's where it does not."""
    if header.units["capacitive_load_unit"] != kit_header.units["capacitive_load_unit"]:
        raise CeffError(f"{label}: capacitance unit differs from the kit's")
    pin_cells = {**kit_cells, **cells}
    arcs = [arc for cell in cells.values() for arc in delay_arcs(cell, AUDITED_TYPES)]
    rows = []
    for net in nets:
        receivers = {pin.cell for pin in net.loads}
        source = ("own" if receivers <= set(cells) else "kit" if not receivers & set(cells)
                  else "own and kit")
        reductions = {r.edge: r for r in reduce_net(net, pin_cells, header.capacitance_scale)}
        for arc in arcs:
            for edge in TABLES:
                pi = scale_pi(reductions[edge].pi, header)
                delay_table, _ = edge_tables(arc, edge)
                for slew in delay_table.indices[delay_table.axis(SLEW_VARIABLES)]:
                    row = arc_row(label, arc, edge, net.name, pi, float(slew), header)
                    row.receiver_capacitance = source
                    rows.append(row)
    return rows


def opensta_rows(label, liberty, cells, net, case_dir, rows, work_dir, calculator="dmp_ceff_elmore"):
    """OpenSTA's Ceff of the net's own driving arcs beside ours, a finding and no gate."""
    from .sta.opensta import SCRIPTS, parse_dcalc, run_script

    driver = net.driver
    ours = {(row.arc.name, row.edge, row.slew): row for row in rows
            if row.library == label and row.net == net.name}
    found = []
    for arc in delay_arcs(cells[driver.cell], AUDITED_TYPES):
        delay_table, _ = edge_tables(arc, "rise")
        slews = [float(slew) for slew in delay_table.indices[delay_table.axis(SLEW_VARIABLES)]]
        clocked = arc.timing_type in ("rising_edge", "falling_edge")
        lines = run_script(SCRIPTS / "dcalc.tcl", {
            "liberty_files": [Path(liberty)], "verilog": Path(case_dir) / f"{net.name}.v",
            "top": net.name, "spef": Path(case_dir) / f"{net.name}.spef", "calculator": calculator,
            "clock_port": f"{driver.instance}_{arc.related_pin}" if clocked else "",
            "slews": slews, "from_pin": f"{driver.instance}/{arc.related_pin}",
            "to_pin": f"{driver.instance}/{arc.pin}"},
            Path(work_dir) / label / net.name / f"{arc.related_pin}_{arc.pin}")
        for (slew, edge), values in sorted(parse_dcalc(lines).items()):
            row = ours.get((arc.name, edge, slew))
            if row is None:
                raise CeffError(f"{label} {arc.name} {net.name} {edge} slew {slew}: no row of ours")
            found.append({"library": label, "cell": arc.cell, "related_pin": arc.related_pin,
                          "pin": arc.pin, "edge": edge, "net": net.name, "input_slew": slew,
                          "calculator": calculator, "opensta_ceff": values["ceff"],
                          "ceff_delay": row.delay.ceff, "ceff_slew": row.slew_solution.ceff,
                          "opensta_delay": values["delay"], "delay_ceff": row.ceff_delay_lookup.value,
                          "opensta_slew": values["slew"], "slew_ceff": row.ceff_slew_lookup.value,
                          "opensta_failure": "; ".join(sorted(set(values["failures"])))})
    return found


def write_records(records, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    if not records:
        raise CeffError(f"no records to write to {path}")
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(records[0]))
        writer.writeheader()
        writer.writerows(records)
    return path


def write_csv(rows, path):
    return write_records([row.record() for row in rows], path)


def ratio_range(records, numerator, denominator):
    """Least and most of numerator over denominator across records, with the records."""
    if not records:
        raise CeffError("no records to take a ratio of")
    ratios = [(record[numerator] / record[denominator], record) for record in records]
    return min(ratios, key=lambda item: item[0]), max(ratios, key=lambda item: item[0])
