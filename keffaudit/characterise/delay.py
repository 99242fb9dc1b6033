"""Delay and slew tables of clock-to-Q and latch arcs, with midpoint refinement."""

import math
from dataclasses import dataclass

import numpy as np

from .. import spice
from ..kit import subcircuit_ports
from ..liberty.table import LOAD_VARIABLES, SLEW_VARIABLES, Table
from .stimulus import Source, full_swing

DELAY_TYPES = ("rising_edge", "falling_edge", "combinational")
MEASURES = {"cell_rise": "delay_rise", "cell_fall": "delay_fall",
            "rise_transition": "slew_rise", "fall_transition": "slew_fall"}

# refinement: half the specification's arc bound
REFINE_FRACTION = 0.025
REFINE_FLOOR_S = 1e-12

# schedule: the first edge, settling after an edge, and per farad of load
START_NS = 0.1
MARGIN_NS = 1.0
SETTLE_NS = 1.0
SETTLE_NS_PER_PF = 25.0
# ngspice 45 can end a transient early, without a message, when the maximum step is 1 ps,
# so the floor stays at 2 ps and every point's end time is checked
MAX_STEP_FLOOR_S = 2e-12
MAX_STEP_CEILING_S = 20e-12
MAX_STEP_PER_PF = 60e-12
POINTS_PER_DECK = 60


class ArcError(Exception):
    pass


@dataclass
class Arc:
    cell: str
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str
    when: str
    kind: str
    data_pin: str
    slews: list
    loads: list

    @property
    def name(self):
        return f"{self.cell}/{self.related_pin}_to_{self.pin}"


def strip_bar(name):
    name = (name or "").strip()
    return name[1:] if name.startswith("!") else name


def find_arcs(cell):
    """Delay arcs of a cell from its Liberty groups; grids start as each table's indices."""
    arcs = []
    sequential = cell.sequential
    for timing in cell.timings:
        if timing.timing_type not in DELAY_TYPES or cell.pins[timing.pin].direction != "output":
            continue
        if sequential is None:
            raise ArcError(f"{cell.name}: combinational cells are not built yet")
        attributes = sequential.attributes
        if sequential.kind == "ff" and timing.related_pin == strip_bar(attributes.get("clocked_on")):
            kind, data_pin = "clock_to_q", attributes.get("next_state")
        elif sequential.kind == "latch" and timing.related_pin == strip_bar(attributes.get("enable")):
            kind, data_pin = "gate_to_q", attributes.get("data_in")
        elif (sequential.kind == "latch" and timing.timing_type == "combinational"
              and timing.related_pin == attributes.get("data_in")):
            kind, data_pin = "data_to_q", strip_bar(attributes.get("enable"))
        else:
            raise ArcError(f"{cell.name}: arc {timing.related_pin} to {timing.pin} "
                           f"{timing.timing_type} is not built yet")
        if data_pin not in cell.pins:
            raise ArcError(f"{cell.name}: data pin {data_pin!r} of {kind} is not a pin")
        if timing.when:
            raise ArcError(f"{cell.name}: conditional arc when {timing.when} is not built yet")
        inputs = [p for p, pin in cell.pins.items() if pin.direction == "input"]
        side = sorted(set(inputs) - {timing.related_pin, data_pin})
        if side:
            raise ArcError(f"{cell.name}: side inputs {side} are not built yet")
        table = timing.tables["cell_rise"]
        arcs.append(Arc(cell.name, timing.pin, timing.related_pin, timing.timing_type,
                        timing.timing_sense, timing.when, kind, data_pin,
                        list(table.indices[table.axis(SLEW_VARIABLES)]),
                        list(table.indices[table.axis(LOAD_VARIABLES)])))
    return arcs


def doubled(index):
    index = list(index)
    mids = [(a + b) / 2 for a, b in zip(index, index[1:])]
    return sorted(index + mids)


@dataclass
class Schedule:
    related: Source
    data: Source
    rise_from: float
    fall_from: float
    trigger_edges: tuple
    stop: float
    window: float


def settle(load):
    return SETTLE_NS + SETTLE_NS_PER_PF * load


def schedule(arc, header, slew, load):
    """Related and data sources (ns); only the two measured edges have the table's slew."""
    measured = full_swing(header, slew)
    fast_slew = arc.slews[0]
    fast = full_swing(header, fast_slew)
    window = measured + settle(load)
    a = START_NS
    if arc.kind in ("clock_to_q", "gate_to_q"):
        if arc.timing_type != "rising_edge":
            raise ArcError(f"{arc.name}: {arc.timing_type} is not built yet")
        related = Source(0).add(a, True, fast_slew)
        fall_1 = a + fast + settle(load)
        data_rise = fall_1 + fast + MARGIN_NS
        rise_from = data_rise + fast + MARGIN_NS
        fall_2 = rise_from + window
        data_fall = fall_2 + fast + MARGIN_NS
        fall_from = data_fall + fast + MARGIN_NS
        related.add(fall_1, False, fast_slew).add(rise_from, True, slew)
        related.add(fall_2, False, fast_slew).add(fall_from, True, slew)
        data = Source(0).add(data_rise, True, fast_slew).add(data_fall, False, fast_slew)
        return Schedule(related, data, rise_from, fall_from, ("rise", "rise"),
                        fall_from + window, window)
    if arc.kind == "data_to_q":
        if arc.timing_sense != "positive_unate":
            raise ArcError(f"{arc.name}: {arc.timing_sense} is not built yet")
        rise_from = a + fast + settle(load)
        fall_from = rise_from + window
        related = Source(0).add(rise_from, True, slew).add(fall_from, False, slew)
        data = Source(0).add(a, True, fast_slew)
        return Schedule(related, data, rise_from, fall_from, ("rise", "fall"),
                        fall_from + window, window)
    raise ArcError(f"{arc.name}: kind {arc.kind} has no schedule")


def supplies(cell, header):
    lines = []
    for name, pg in sorted(cell.pg_pins.items()):
        volts = header.voltage_map.get(pg["voltage_name"])
        if volts is None:
            raise ArcError(f"{cell.name}: pg_pin {name} voltage {pg['voltage_name']} not in voltage_map")
        lines.append(f"v{name.lower()} {name} 0 {volts:g}")
    return "\n".join(lines)


def max_step(load):
    return min(MAX_STEP_CEILING_S, max(MAX_STEP_FLOOR_S, MAX_STEP_PER_PF * load))


def point_values(arc, header, slew, load, tag):
    vdd = header.vdd
    plan = schedule(arc, header, slew, load)
    edges = plan.trigger_edges
    scale = header.time_scale

    def volts(kind, direction):
        return f"{header.threshold(kind, direction) * vdd:.6g}"

    return {
        "tag": tag,
        "related_pwl": plan.related.pwl(header, vdd),
        "data_pwl": plan.data.pwl(header, vdd),
        "load": f"{load * header.capacitance_scale:.6e}",
        "step": f"{max_step(load):.3e}",
        "max_step": f"{max_step(load):.3e}",
        "stop": f"{plan.stop * scale:.6e}",
        "rise_from": f"{plan.rise_from * scale:.6e}",
        "fall_from": f"{plan.fall_from * scale:.6e}",
        "trig_rise_edge": edges[0],
        "trig_fall_edge": edges[1],
        "trig_rise_v": volts("input", edges[0]),
        "trig_fall_v": volts("input", edges[1]),
        "out_rise_v": volts("output", "rise"),
        "out_fall_v": volts("output", "fall"),
        "lower_rise_v": volts("slew_lower", "rise"),
        "upper_rise_v": volts("slew_upper", "rise"),
        "lower_fall_v": volts("slew_lower", "fall"),
        "upper_fall_v": volts("slew_upper", "fall"),
    }


def arc_decks(arc, cell, header, kit, slews, loads, seed=1, netlist=None):
    """Decks for every (slew, load) point, at most POINTS_PER_DECK each."""
    netlist = netlist or kit.cell_netlist(cell.name)
    ports = subcircuit_ports(netlist)
    points = [(i, j) for i in range(len(slews)) for j in range(len(loads))]
    chunks = math.ceil(len(points) / POINTS_PER_DECK)
    decks = []
    for chunk in range(chunks):
        mine = points[chunk::chunks]
        values = {
            "cell": cell.name, "arc": f"{arc.related_pin} to {arc.pin} {arc.timing_type}",
            "models": str(kit.models), "section": kit.model_section,
            "temperature": f"{header.temperature:g}", "seed": seed,
            "supplies": supplies(cell, header),
            "related_pin": arc.related_pin, "data_pin": arc.data_pin,
            "output_pin": arc.pin, "ports": " ".join(ports),
        }
        rendered = spice.render(
            spice.template("sequential_arc.sp"), values,
            [point_values(arc, header, slews[i], loads[j], f"p{i}_{j}") for i, j in mine])
        expected = [f"p{i}_{j}_{m}" for i, j in mine for m in (*MEASURES.values(), "end_time")]
        name = f"{cell.name}.{arc.related_pin}_{arc.pin}.{len(slews)}x{len(loads)}.{chunk}"
        decks.append(spice.Deck(name, rendered, {"cell.sp": netlist}, expected,
                                str(kit.models), kit.model_section))
    return decks


def collect(results, arc, header, slews, loads):
    """Tables in library units from the parsed results."""
    merged = {}
    for result in results:
        merged.update(result)
    grids = {}
    scale = header.time_scale
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            stop = schedule(arc, header, slew, load).stop * scale
            if merged[f"p{i}_{j}_end_time"] < stop * (1 - 1e-4):
                raise ArcError(f"{arc.name}: transient at slew {slew}, load {load} ended at "
                               f"{merged[f'p{i}_{j}_end_time']:.4e} s, before {stop:.4e} s")
    for table, measure in MEASURES.items():
        grid = np.empty((len(slews), len(loads)))
        for i in range(len(slews)):
            for j in range(len(loads)):
                value = merged[f"p{i}_{j}_{measure}"] / scale
                if "transition" in table:
                    value /= header.slew_derate
                if not value > 0:
                    raise ArcError(f"{arc.name} {table} at slew {slews[i]}, load {loads[j]}: "
                                   f"{value} is not positive")
                grid[i, j] = value
        grids[table] = grid
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            window = schedule(arc, header, slew, load).window
            slowest = max(grids["cell_rise"][i, j] + 2 * grids["rise_transition"][i, j],
                          grids["cell_fall"][i, j] + 2 * grids["fall_transition"][i, j])
            if slowest > window:
                raise ArcError(f"{arc.name}: output still moving {window} ns after the edge "
                               f"at slew {slew}, load {load}")
    return grids


def misses(simulated, interpolated, time_scale):
    floor = REFINE_FLOOR_S / time_scale
    return np.abs(interpolated - simulated) > np.maximum(REFINE_FRACTION * np.abs(simulated), floor)


def refine(grids, fine_slews, fine_loads, time_scale):
    """Keep each midpoint of the doubled grid where linear interpolation misses it."""
    keep_rows = list(range(0, len(fine_slews), 2))
    keep_columns = list(range(0, len(fine_loads), 2))
    added_rows, added_columns = [], []
    for row in range(1, len(fine_slews), 2):
        a, b = fine_slews[row - 1], fine_slews[row + 1]
        weight = (fine_slews[row] - a) / (b - a)
        for grid in grids.values():
            interpolated = (1 - weight) * grid[row - 1] + weight * grid[row + 1]
            if misses(grid[row], interpolated, time_scale).any():
                added_rows.append(row)
                break
    for column in range(1, len(fine_loads), 2):
        a, b = fine_loads[column - 1], fine_loads[column + 1]
        weight = (fine_loads[column] - a) / (b - a)
        for grid in grids.values():
            interpolated = (1 - weight) * grid[:, column - 1] + weight * grid[:, column + 1]
            if misses(grid[:, column], interpolated, time_scale).any():
                added_columns.append(column)
                break
    rows = sorted(keep_rows + added_rows)
    columns = sorted(keep_columns + added_columns)
    return rows, columns, added_rows, added_columns


def residual(grids, fine_slews, fine_loads, rows, columns, time_scale):
    """Worst miss of the kept tables at the simulated points left out of them, relative to
    the value or 40 ps, whichever is larger, so that 5% stands for the arc bound."""
    worst = (0.0, None)
    for name, grid in grids.items():
        table = Table(("input_net_transition", "total_output_net_capacitance"),
                      ([fine_slews[r] for r in rows], [fine_loads[c] for c in columns]),
                      grid[np.ix_(rows, columns)])
        for i, slew in enumerate(fine_slews):
            for j, load in enumerate(fine_loads):
                if i in rows and j in columns:
                    continue
                value = table.lookup_slew_load(slew, load).value
                error = abs(value - grid[i, j])
                relative = error / max(abs(grid[i, j]), REFINE_FLOOR_S / time_scale / REFINE_FRACTION)
                if relative > worst[0]:
                    worst = (relative, (name, slew, load, grid[i, j], value))
    return worst


@dataclass
class ArcResult:
    arc: Arc
    tables: dict
    slews: list
    loads: list
    added_slews: list
    added_loads: list
    residual: tuple


def characterise_arcs(arcs, cells, header, kit, runner):
    """Run every arc on its doubled grid in one batch, then refine each."""
    plans = []
    decks = []
    for arc in arcs:
        fine_slews, fine_loads = doubled(arc.slews), doubled(arc.loads)
        mine = arc_decks(arc, cells[arc.cell], header, kit, fine_slews, fine_loads)
        plans.append((arc, fine_slews, fine_loads, len(decks), len(decks) + len(mine)))
        decks.extend(mine)
    results = runner.run_all(decks)
    done = []
    for arc, fine_slews, fine_loads, first, last in plans:
        grids = collect(results[first:last], arc, header, fine_slews, fine_loads)
        rows, columns, added_rows, added_columns = refine(grids, fine_slews, fine_loads,
                                                          header.time_scale)
        slews = [fine_slews[r] for r in rows]
        loads = [fine_loads[c] for c in columns]
        tables = {name: Table(("input_net_transition", "total_output_net_capacitance"),
                              (slews, loads), grid[np.ix_(rows, columns)], "delay_template")
                  for name, grid in grids.items()}
        done.append(ArcResult(arc, tables, slews, loads,
                              [fine_slews[r] for r in added_rows],
                              [fine_loads[c] for c in added_columns],
                              residual(grids, fine_slews, fine_loads, rows, columns,
                                       header.time_scale)))
    return done
