"""Delay and slew tables of clock-to-Q and latch arcs, with midpoint refinement."""

from dataclasses import dataclass, field, replace

import numpy as np

from .. import spice
from ..arcs import EDGE_TABLES, ArcError, ArcState
from ..kit import device_models, subcircuit_ports
from ..liberty.table import Table
from .stimulus import (RULE, Response, crossing_offset, driven_pins, either_edge, last_crossing_line,
                       max_step, schedule, state_edge, stop_line, supplies, unsettled)

MEASURES = {"cell_rise": "delay_rise", "cell_fall": "delay_fall",
            "rise_transition": "slew_rise", "fall_transition": "slew_fall"}
# crossings of the output after the state-setting edge: delay threshold and both slew thresholds
STATE_TIMES = ("cross", "first", "last")
# measurements that may find no crossing; such a point runs again with longer waits
UNMEASURED = (("delay_rise", "delay_fall", "slew_rise", "slew_fall", "last_crossing")
              + tuple(f"state_{time}_{edge}" for time in STATE_TIMES for edge in ("rise", "fall")))

# refinement: half the specification's arc bound
REFINE_FRACTION = 0.025
REFINE_FLOOR_S = 1e-12

# The bound decks start from a response that only knows where the load lies on the grid,
# 2 ns more delay and slew at the largest load, and run at twice the time step. Their
# measured values at the slowest slew, with a margin, bound every slew of that load in the
# table decks, because delay and slew grow with the input slew.
GUESS_DELAY_NS = 1.0
GUESS_SLEW_NS = 0.1
GUESS_NS_AT_LARGEST = 2.0
BOUND_STEP_SCALE = 2.0
BOUND_MARGIN = 1.05
# an unsettled point runs again with twice its response's waits, at most this often
MAX_RERUNS = 2


def doubled(index):
    index = list(index)
    mids = [(a + b) / 2 for a, b in zip(index, index[1:])]
    return sorted(index + mids)


def edge_lines(arc, header, tag, name, pin, trigger, start, edge):
    """.meas and echo lines of the delay from PIN and the slew of one output edge; a missing
    crossing prints NOT_CROSSED."""
    vdd = header.vdd

    def volts(kind, direction):
        return f"{header.threshold(kind, direction) * vdd:.6g}"

    td = f"td={start * header.time_scale:.6e}"
    first, last = ("lower", "upper") if edge == "rise" else ("upper", "lower")
    delay, slew = f"{name}delay_{edge}", f"{name}slew_{edge}"
    return [
        f"let {delay} = {spice.NOT_CROSSED:g}",
        f"let {slew} = {spice.NOT_CROSSED:g}",
        f"meas tran {delay} trig v({pin}) val={volts('input', trigger)} {td} "
        f"{trigger}=1 targ v({arc.pin}) val={volts('output', edge)} {td} {edge}=1",
        f"meas tran {slew} trig v({arc.pin}) val={volts(f'slew_{first}', edge)} {td} {edge}=1 "
        f"targ v({arc.pin}) val={volts(f'slew_{last}', edge)} {td} {edge}=1",
        f'echo "{tag}_{delay} = $&{delay}" >> results.txt',
        f'echo "{tag}_{slew} = $&{slew}" >> results.txt',
    ]


def state_lines(arc, header, plan, tag):
    """.meas and echo lines of the output's crossings after the state-setting edge, up to the
    first measured edge, which is all that can move it there."""
    pin, start, rising, edge = plan.state
    end = min(time for time in (plan.rise_from, plan.fall_from) if time is not None)
    scale = header.time_scale
    window = f"from={start * scale:.6e} to={end * scale:.6e}"
    first, last = ("lower", "upper") if edge == "rise" else ("upper", "lower")
    levels = {"cross": header.threshold("output", edge), "first": header.threshold(f"slew_{first}", edge),
              "last": header.threshold(f"slew_{last}", edge)}
    lines = []
    for time in STATE_TIMES:
        name = f"state_{time}_{edge}"
        lines += [f"let {name} = {spice.NOT_CROSSED:g}",
                  f"meas tran {name} when v({arc.pin})={levels[time] * header.vdd:.6g} {edge}=1 {window}",
                  f'echo "{tag}_{name} = $&{name}" >> results.txt']
    return lines


def measure_lines(arc, header, plan, tag):
    """.meas and echo lines of each measured output edge, and of the edge that sets the
    state."""
    lines = []
    for edge in arc.edges:
        start = plan.rise_from if edge == "rise" else plan.fall_from
        trigger = plan.trigger_edges[0 if edge == "rise" else 1]
        lines += edge_lines(arc, header, tag, "", arc.related_pin, trigger, start, edge)
    if plan.state:
        lines += state_lines(arc, header, plan, tag)
    lines += [f"let last_crossing = {spice.NOT_CROSSED:g}",
              last_crossing_line(header, plan, arc.edges, arc.pin, "last_crossing"),
              f'echo "{tag}_last_crossing = $&last_crossing" >> results.txt']
    return "\n".join(lines)


def point_values(arc, header, slew, load, tag, response, step_scale=1.0, rule=RULE):
    plan = schedule(arc, header, slew, response, rule)
    scale = header.time_scale
    sources = {arc.related_pin: plan.related, arc.data_pin: plan.data, **plan.others}
    step = max_step(response, scale, step_scale)
    return {
        "tag": tag,
        "alters": "\n".join(f"alter @vsrc_{pin.lower()}[pwl] = [ {sources[pin].pwl(header, header.vdd)} ]"
                            for pin in driven_pins(arc)),
        "load": f"{load * header.capacitance_scale:.6e}",
        "saves": "save " + " ".join(f"v({pin})" for pin in dict.fromkeys(
            [arc.related_pin, *([plan.state[0]] if plan.state else []), arc.pin])),
        "stop_when": stop_line(header, plan, arc.edges, [arc.pin]),
        "step": f"{step:.3e}",
        "max_step": f"{step:.3e}",
        "stop": f"{plan.stop * scale:.6e}",
        "measures": measure_lines(arc, header, plan, tag),
    }


def expected_names(arc, tag):
    state = state_edge(arc)
    return ([f"{tag}_{MEASURES[name]}" for name in arc.table_names]
            + ([f"{tag}_state_{time}_{state}" for time in STATE_TIMES] if state else [])
            + [f"{tag}_last_crossing", f"{tag}_end_time"])


def split_points(slews, loads, split="load"):
    """Points per deck: one deck per load index, one for every point, or two of alternate
    slew indices with every load, which cost about the same. The split never depends on the
    worker count. The tables take two decks per arc state, so the models load twice and the
    ten arc states still give two jobs per worker on 8 cores; the benchmark keeps one deck
    per load index, so that its unit stays the same workload."""
    if split == "all":
        return [[(i, j) for j in range(len(loads)) for i in range(len(slews))]]
    if split == "alternate":
        return [[(i, j) for j in range(len(loads)) for i in range(first, len(slews), 2)]
                for first in (0, 1)]
    if split != "load":
        raise ArcError(f"deck split {split!r} is not load, all or alternate")
    return [[(i, j) for i in range(len(slews))] for j in range(len(loads))]


def first_guess(header, load, largest):
    """A response from the load and the grid's LARGEST load alone, for the bound decks."""
    share = GUESS_NS_AT_LARGEST * load / largest * 1e-9 / header.time_scale
    delay = GUESS_DELAY_NS * 1e-9 / header.time_scale + share
    slew = GUESS_SLEW_NS * 1e-9 / header.time_scale + share
    values = {"rise": (delay, slew), "fall": (delay, slew)}
    return Response(values, values, slew)


def arc_decks(arc, cell, header, kit, slews, loads, seed=1, netlist=None, responses=None,
              step_scale=1.0, label="", points=None, rule=RULE, split="load"):
    """Decks for the (slew, load) POINTS, by default all, one load index each. RESPONSES maps a
    point to the response that sizes its waits, by default the first guess from its load."""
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
    wanted = None if points is None else set(points)
    decks = []
    for number, mine in enumerate(split_points(slews, loads, split)):
        mine = [point for point in mine if wanted is None or point in wanted]
        if not mine:
            continue
        chosen = {point: (responses or {}).get(point)
                  or first_guess(header, loads[point[1]], max(loads)) for point in mine}
        rendered = spice.render(
            spice.template("sequential_arc.sp"), values,
            [point_values(arc, header, slews[i], loads[j], f"p{i}_{j}", chosen[i, j], step_scale,
                          rule)
             for i, j in mine])
        expected = [name for i, j in mine for name in expected_names(arc, f"p{i}_{j}")]
        where = {"load": f"load{mine[0][1]}", "all": "loads", "alternate": f"slews{number}"}[split]
        name = f"{cell.name}.{arc.related_pin}_{arc.pin}{state}.{label}{len(slews)}x{len(loads)}.{where}"
        cost = sum(schedule(arc, header, slews[i], chosen[i, j], rule).stop for i, j in mine)
        decks.append(spice.Deck(name, rendered, {"cell.sp": netlist}, expected,
                                str(kit.models), kit.model_section, cost, UNMEASURED))
    return decks


def point_response(results, arc, header, tag, where, plan):
    """Measured delay and slew (library time unit, slew before derating) of each output edge,
    and of the state-setting edge where it moved the output, or None where a crossing was not
    found."""
    scale = header.time_scale
    state = state_edge(arc)
    names = [f"{tag}_last_crossing"] + [f"{tag}_{kind}_{edge}" for edge in arc.edges
                                        for kind in ("delay", "slew")]
    if any(results[name] == spice.NOT_CROSSED for name in names):
        return None
    # a state-setting edge that crossed no threshold left the output where it was
    moved = [results[f"{tag}_state_{time}_{state}"] != spice.NOT_CROSSED
             for time in STATE_TIMES] if state else [False]
    if any(moved) and not all(moved):
        return None
    ended, crossed = results[f"{tag}_end_time"], results[f"{tag}_last_crossing"]
    if ended < crossed:
        raise ArcError(f"{arc.name}: transient at {where} ended at {ended:.4e} s, before its "
                       f"last crossing at {crossed:.4e} s")
    found = {}
    for edge in arc.edges:
        delay, slew = results[f"{tag}_delay_{edge}"] / scale, results[f"{tag}_slew_{edge}"] / scale
        for name, value in (("delay", delay), ("slew", slew)):
            if not value > 0:
                raise ArcError(f"{arc.name} {name} of the {edge} edge at {where}: {value} is not positive")
        found[edge] = (delay, slew)
    if all(moved):
        pin, start, rising, _ = plan.state
        crossed = results[f"{tag}_state_cross_{state}"] / scale
        found[f"state_{state}"] = (
            crossed - start - crossing_offset(header, arc.slews[0], rising),
            (results[f"{tag}_state_last_{state}"] - results[f"{tag}_state_first_{state}"]) / scale)
    return found


def state_values(values):
    """Both output edges at the state-setting edge's delay and slew where it moved the
    output, or nothing."""
    moved = {edge: pair for edge, pair in values.items() if edge.startswith("state_")}
    return either_edge(moved) if moved else {}


@dataclass
class Sweep:
    """The points of one arc state on one grid, the response that sizes each point's waits,
    and what each point measured."""

    arc: ArcState
    cell: object
    slews: list
    loads: list
    responses: dict
    label: str = ""
    netlist: str = None
    split: str = "alternate"
    step_scale: float = 1.0
    measured: dict = field(default_factory=dict)

    def fast(self, i, j):
        """The measured values that judge the wait after the state-setting edge."""
        values = self.measured[i, j]
        return None if values is None else state_values(values)

    def where(self, i, j):
        return f"slew {self.slews[i]:g}, load {self.loads[j]:g}"


def settle_failures(sweep, header, rule=RULE):
    """Points whose output had not settled by a later edge, with what failed."""
    failures = {}
    for (i, j), measured in sorted(sweep.measured.items()):
        fast = sweep.fast(i, j)
        if measured is None:
            failures[i, j] = "the output crossed no threshold within its waits"
            continue
        plan = schedule(sweep.arc, header, sweep.slews[i], sweep.responses[i, j], rule)
        found = unsettled(header, plan, measured, fast, rule.tail_slews)
        if found:
            edge, done, start = found
            failures[i, j] = (f"the {edge} edge settles at {done:.4f}, the next edge starts "
                              f"at {start:.4f}")
    return failures


def run_sweeps(sweeps, header, kit, runner, stage, step_scale=1.0, max_reruns=MAX_RERUNS,
               rule=RULE, check=True):
    """Runs every point of SWEEPS and checks that each wait outlasted the output's settling
    on the measured values; a point that fails runs again with twice its waits, up to
    MAX_RERUNS times, and is then an error that names the arc, slew and load. The settling
    study alone runs a RULE without the CHECK."""
    pending = {id(sweep): sorted(sweep.responses) for sweep in sweeps}
    for attempt in range(max_reruns + 1):
        decks, owners = [], []
        for sweep in sweeps:
            points = pending[id(sweep)]
            if not points:
                continue
            label = sweep.label + (f"rerun{attempt}." if attempt else "")
            mine = arc_decks(sweep.arc, sweep.cell, header, kit, sweep.slews, sweep.loads,
                             netlist=sweep.netlist, responses=sweep.responses,
                             step_scale=step_scale * sweep.step_scale, label=label, points=points,
                             rule=rule, split=sweep.split)
            decks += mine
            owners += [sweep] * len(mine)
        if not decks:
            break
        results = runner.run_all(decks, stage=stage + (f", rerun {attempt}" if attempt else ""))
        for sweep, result in zip(owners, results):
            for name in result:
                if name.endswith("_end_time"):
                    i, j = (int(k) for k in name[1:-len("_end_time")].split("_"))
                    plan = schedule(sweep.arc, header, sweep.slews[i], sweep.responses[i, j], rule)
                    sweep.measured[i, j] = point_response(result, sweep.arc, header, f"p{i}_{j}",
                                                          sweep.where(i, j), plan)
        for sweep in sweeps:
            failures = settle_failures(sweep, header, rule) if check else {}
            if failures and attempt == max_reruns:
                (i, j), problem = next(iter(failures.items()))
                raise ArcError(f"{sweep.arc.name}: output not settled at {sweep.where(i, j)} "
                               f"after {max_reruns} reruns: {problem}")
            for point in failures:
                sweep.responses[point] = longer(sweep.responses[point], sweep.measured[point])
            pending[id(sweep)] = sorted(failures)
    return sweeps


def longer(response, measured):
    """Twice the waits of RESPONSE, with a wait after a state-setting edge that moved the
    output although RESPONSE expected it not to."""
    doubled_response = response.scaled(2.0)
    moved = state_values(measured or {})
    if moved and not response.fast:
        doubled_response = replace(doubled_response, fast=either_edge(moved, 2.0))
    return doubled_response


def grids_of(sweep, header):
    """Tables in library units from a sweep's measured values."""
    missing = [sweep.where(i, j) for (i, j), values in sweep.measured.items() if values is None]
    if missing or len(sweep.measured) != len(sweep.slews) * len(sweep.loads):
        raise ArcError(f"{sweep.arc.name}: no values at {missing or 'some points'}")
    grids = {}
    for table in sweep.arc.table_names:
        edge = "rise" if table in ("cell_rise", "rise_transition") else "fall"
        grid = np.empty((len(sweep.slews), len(sweep.loads)))
        for i in range(len(sweep.slews)):
            for j in range(len(sweep.loads)):
                delay, slew = sweep.measured[i, j][edge]
                grid[i, j] = slew / header.slew_derate if "transition" in table else delay
        grids[table] = grid
    return grids


def bound_sweep(arc, cell, header, slews, loads, netlist=None):
    """The fastest and the slowest slew at every other load, from the first guess, in one
    deck; the loads between are interpolated."""
    ends = sorted({slews[0], slews[-1]})
    every_other = list(loads[::2]) if len(loads) % 2 else list(loads)
    responses = {(i, j): first_guess(header, load, max(loads)) for i in range(len(ends))
                 for j, load in enumerate(every_other)}
    return Sweep(arc, cell, ends, every_other, responses, "bound.", netlist, "all", BOUND_STEP_SCALE)


def between(low, high, share):
    """Each (delay, slew) of LOW and HIGH, SHARE of the way from one to the other."""
    return {name: tuple(a + share * (b - a) for a, b in zip(low[name], high[name]))
            for name in low if name in high}


def bounded(bound, load):
    """The response of every point at LOAD, interpolated between the bound loads: the waits
    from the slowest slew with a margin, because delay and slew grow with the input slew, the
    wait after the state-setting edge from what it did at the fastest, and the time step from
    the fastest slew's faster edge."""
    loads = bound.loads
    high = next(j for j, value in enumerate(loads) if value >= load * (1 - 1e-9))
    low = high if loads[high] <= load * (1 + 1e-9) else high - 1
    share = 0.0 if low == high else (load - loads[low]) / (loads[high] - loads[low])
    slowest_row = len(bound.slews) - 1
    slowest = between(bound.measured[slowest_row, low], bound.measured[slowest_row, high], share)
    fastest = between(bound.measured[0, low], bound.measured[0, high], share)
    moved = {edge: pair for edge, pair in fastest.items() if edge.startswith("state_")}
    edges = [pair for edge, pair in fastest.items() if edge in ("rise", "fall")]
    return Response({edge: (delay * BOUND_MARGIN, slew * BOUND_MARGIN)
                     for edge, (delay, slew) in slowest.items() if edge in ("rise", "fall")},
                    either_edge(moved, BOUND_MARGIN) if moved else {},
                    min(slew for _, slew in edges), min(delay for delay, _ in edges))


def measure(arcs, cells, header, kit, runner, grid=None, netlists=None, step_scale=1.0,
            stage="delay and slew tables"):
    """Bound decks, then the table decks with waits from the bounds; GRID gives each arc's
    (slews, loads), by default its own indices. Returns a settled sweep per arc."""
    netlists = netlists or {}
    grids = [grid(arc) if grid else (arc.slews, arc.loads) for arc in arcs]
    bounds = [bound_sweep(arc, cells[arc.cell], header, slews, loads, netlists.get(arc.cell))
              for arc, (slews, loads) in zip(arcs, grids)]
    run_sweeps(bounds, header, kit, runner, stage + ", bounds", step_scale)
    sweeps = []
    for arc, (slews, loads), bound in zip(arcs, grids, bounds):
        responses = {(i, j): bounded(bound, load) for i in range(len(slews))
                     for j, load in enumerate(loads)}
        sweeps.append(Sweep(arc, cells[arc.cell], list(slews), list(loads), responses, "",
                            netlists.get(arc.cell)))
    return run_sweeps(sweeps, header, kit, runner, stage, step_scale)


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
    sweeps = measure(arcs, cells, header, kit, runner,
                     grid=lambda arc: (doubled(arc.slews), doubled(arc.loads)))
    groups = {}
    for sweep in sweeps:
        groups.setdefault(sweep.arc.group, []).append((sweep.arc, sweep.slews, sweep.loads,
                                                       grids_of(sweep, header)))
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
