"""Delay and slew tables of clock-to-Q and latch arcs, with midpoint refinement."""

from dataclasses import dataclass, field

import numpy as np

from .. import spice
from ..arcs import EDGE_TABLES, ArcError, ArcState
from ..kit import device_models, subcircuit_ports
from ..liberty.table import Table
from .stimulus import driven_pins, last_crossing_line, max_step, schedule, stop_line, supplies

MEASURES = {"cell_rise": "delay_rise", "cell_fall": "delay_fall",
            "rise_transition": "slew_rise", "fall_transition": "slew_fall"}

# refinement: half the specification's arc bound
REFINE_FRACTION = 0.025
REFINE_FLOOR_S = 1e-12


def doubled(index):
    index = list(index)
    mids = [(a + b) / 2 for a, b in zip(index, index[1:])]
    return sorted(index + mids)


def measure_lines(arc, header, plan, tag):
    """.meas and echo lines of each measured output edge."""
    vdd = header.vdd
    scale = header.time_scale

    def volts(kind, direction):
        return f"{header.threshold(kind, direction) * vdd:.6g}"

    lines = []
    for edge in arc.edges:
        start = plan.rise_from if edge == "rise" else plan.fall_from
        trigger = plan.trigger_edges[0 if edge == "rise" else 1]
        td = f"td={start * scale:.6e}"
        first, last = ("lower", "upper") if edge == "rise" else ("upper", "lower")
        lines += [
            f"meas tran delay_{edge} trig v({arc.related_pin}) val={volts('input', trigger)} {td} "
            f"{trigger}=1 targ v({arc.pin}) val={volts('output', edge)} {td} {edge}=1",
            f"meas tran slew_{edge} trig v({arc.pin}) val={volts(f'slew_{first}', edge)} {td} {edge}=1 "
            f"targ v({arc.pin}) val={volts(f'slew_{last}', edge)} {td} {edge}=1",
            f'echo "{tag}_delay_{edge} = $&delay_{edge}" >> results.txt',
            f'echo "{tag}_slew_{edge} = $&slew_{edge}" >> results.txt',
        ]
    lines += [last_crossing_line(header, plan, arc.edges, arc.pin, "last_crossing"),
              f'echo "{tag}_last_crossing = $&last_crossing" >> results.txt']
    return "\n".join(lines)


def point_values(arc, header, slew, load, tag):
    plan = schedule(arc, header, slew, load)
    scale = header.time_scale
    sources = {arc.related_pin: plan.related, arc.data_pin: plan.data, **plan.others}
    return {
        "tag": tag,
        "alters": "\n".join(f"alter @vsrc_{pin.lower()}[pwl] = [ {sources[pin].pwl(header, header.vdd)} ]"
                            for pin in driven_pins(arc)),
        "load": f"{load * header.capacitance_scale:.6e}",
        "saves": f"save v({arc.related_pin}) v({arc.pin})",
        "stop_when": stop_line(header, plan, arc.edges, [arc.pin]),
        "step": f"{max_step(load):.3e}",
        "max_step": f"{max_step(load):.3e}",
        "stop": f"{plan.stop * scale:.6e}",
        "measures": measure_lines(arc, header, plan, tag),
    }


def expected_names(arc, tag):
    return ([f"{tag}_{MEASURES[name]}" for name in arc.table_names]
            + [f"{tag}_last_crossing", f"{tag}_end_time"])


def split_points(slews, loads):
    """One deck per load index, so the split never depends on the worker count."""
    return [[(i, j) for i in range(len(slews))] for j in range(len(loads))]


def arc_decks(arc, cell, header, kit, slews, loads, seed=1, netlist=None):
    """Decks for every (slew, load) point, one load index each."""
    netlist = netlist or kit.cell_netlist(cell.name)
    ports = subcircuit_ports(netlist)
    values = {
        "cell": cell.name, "arc": f"{arc.related_pin} to {arc.pin} {arc.timing_type}"
                                  + (f", {arc.state}" if arc.state else ""),
        "models": device_models(kit.models, kit.model_section, [netlist]),
        "temperature": f"{header.temperature:g}", "seed": seed,
        "supplies": supplies(cell, header),
        "sources": "\n".join(f"vsrc_{pin.lower()} {pin} 0 pwl(0 0 1 0)" for pin in driven_pins(arc)),
        "ties": "\n".join(f"vtie_{pin.lower()} {pin} 0 {level * header.vdd:g}"
                          for pin, level in sorted(arc.ties.items())) or "* none",
        "output_pin": arc.pin, "ports": " ".join(ports),
    }
    state = f".{arc.state.split()[0]}" if arc.state else ""
    decks = []
    for mine in split_points(slews, loads):
        j = mine[0][1]
        rendered = spice.render(
            spice.template("sequential_arc.sp"), values,
            [point_values(arc, header, slews[i], loads[j], f"p{i}_{j}") for i, j in mine])
        expected = [name for i, j in mine for name in expected_names(arc, f"p{i}_{j}")]
        name = f"{cell.name}.{arc.related_pin}_{arc.pin}{state}.{len(slews)}x{len(loads)}.load{j}"
        cost = sum(schedule(arc, header, slews[i], loads[j]).stop for i, _ in mine)
        decks.append(spice.Deck(name, rendered, {"cell.sp": netlist}, expected,
                                str(kit.models), kit.model_section, cost))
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
            ended, crossed = merged[f"p{i}_{j}_end_time"], merged[f"p{i}_{j}_last_crossing"]
            if ended < crossed:
                raise ArcError(f"{arc.name}: transient at slew {slew}, load {load} ended at "
                               f"{ended:.4e} s, before its last crossing at {crossed:.4e} s")
    for table in arc.table_names:
        measure = MEASURES[table]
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
            slowest = max(grids[delay][i, j] + 2 * grids[transition][i, j]
                          for delay, transition in (EDGE_TABLES[edge] for edge in arc.edges))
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
    arc: ArcState
    tables: dict
    slews: list
    loads: list
    added_slews: list
    added_loads: list
    residual: tuple
    states: dict = field(default_factory=dict)


def slowest_state(arcs, grids):
    """Per point and output edge, the delay and slew of the state with the largest delay,
    and how many points each state won."""
    merged, won = {}, {}
    for edge in arcs[0].edges:
        delay, transition = EDGE_TABLES[edge]
        delays = np.stack([grid[delay] for grid in grids])
        pick = np.argmax(delays, axis=0)
        merged[delay] = np.take_along_axis(delays, pick[None], axis=0)[0]
        transitions = np.stack([grid[transition] for grid in grids])
        merged[transition] = np.take_along_axis(transitions, pick[None], axis=0)[0]
        won[edge] = {arc.state or arc.data_pin: int(np.sum(pick == k)) for k, arc in enumerate(arcs)}
    return merged, won


def characterise_arcs(arcs, cells, header, kit, runner):
    """Run every arc state on its doubled grid in one batch, keep the slowest state of each
    timing group, then refine."""
    plans = []
    decks = []
    for arc in arcs:
        fine_slews, fine_loads = doubled(arc.slews), doubled(arc.loads)
        mine = arc_decks(arc, cells[arc.cell], header, kit, fine_slews, fine_loads)
        plans.append((arc, fine_slews, fine_loads, len(decks), len(decks) + len(mine)))
        decks.extend(mine)
    results = runner.run_all(decks, stage="delay and slew tables")

    groups = {}
    for arc, fine_slews, fine_loads, first, last in plans:
        grids = collect(results[first:last], arc, header, fine_slews, fine_loads)
        groups.setdefault(arc.group, []).append((arc, fine_slews, fine_loads, grids))
    done = []
    for members in groups.values():
        arc, fine_slews, fine_loads, _ = members[0]
        if any(m[1] != fine_slews or m[2] != fine_loads for m in members):
            raise ArcError(f"{arc.name}: side states on different grids")
        grids, won = slowest_state([m[0] for m in members], [m[3] for m in members])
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
                                       header.time_scale),
                              won if len(members) > 1 else {}))
    return done
