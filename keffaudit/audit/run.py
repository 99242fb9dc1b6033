"""Audit runs: fixed nets per arc, the three decks, and their results per point."""

import csv
from dataclasses import dataclass, field
from pathlib import Path

from ..arcs import AUDITED_TYPES, delay_arcs
from ..nets.generate import FANOUTS, Spec
from ..reduce.moments import EDGES, pin_capacitances, reduce_net
from ..characterise.stimulus import either_edge, unsettled
from .decks import VARIANTS, AuditError, Load, audit_deck, capture_schedule, first_bound, stop_times

# The gate's fixed list: seeds that no development test or benchmark draws, and the kit's third
# and sixth input slew index of each arc.
SEEDS = range(20001, 20009)
SLEW_POSITIONS = (2, 5)
KINDS = ("line", "branch", "fanout", "tap")

# allowed error: 5% or 2 ps, whichever is larger (the specification's)
BOUND_FRACTION = 0.05
BOUND_S = 2e-12
# a net whose driver or loads had not settled runs again with twice its waits, at most this often
MAX_RERUNS = 2


def audited_arcs(cells):
    """The arcs that Ceff takes, each in its first side state."""
    return [arc.in_states()[0] for cell in cells.values()
            for arc in delay_arcs(cell, AUDITED_TYPES)]


def fixed_specs(cell_name, seeds=SEEDS):
    specs = []
    for position, seed in enumerate(seeds):
        kind = KINDS[position % len(KINDS)]
        lowest, highest = FANOUTS[kind]
        specs.append(Spec(kind, lowest + position % (highest - lowest + 1), seed, driver=cell_name))
    return specs


def fixed_slews(arc, positions=SLEW_POSITIONS):
    return [arc.slews[position] for position in positions]


def make_load(net, cells, scale):
    pins = {edge: pin_capacitances(net, cells, scale, edge) for edge in EDGES}
    reductions = {r.edge: r for r in reduce_net(net, cells, scale)}
    return Load(net, pins, reductions)


@dataclass
class Point:
    arc: str
    net: str
    slew: float
    edge: str
    values: dict = field(default_factory=dict)

    def value(self, name):
        if name not in self.values:
            raise AuditError(f"{self.arc} {self.net} {self.edge} slew {self.slew}: no {name}")
        return self.values[name]


def collect(arc, slews, copies_by_variant, results, header, stops):
    """Points keyed by net, slew and edge, with each copy's values in library time units.
    A deck with held receivers must run to STOPS (seconds per slew), the others past their
    last crossing."""
    points = {}
    for variant, copies in copies_by_variant.items():
        found = results[variant]
        for position, slew in enumerate(slews):
            where = f"{arc.name} {variant} slew {slew:g}"
            ended_at(found, f"p{position}", where,
                     stops[position] if any(copy.outputs for copy in copies) else None)
            for copy in copies:
                for edge in copy.edges:
                    point = points.setdefault((copy.net, slew, edge), Point(arc.name, copy.net, slew, edge))
                    prefix = f"p{position}_{copy.prefix}_"
                    for name, value in found.items():
                        if name.startswith(prefix) and name.endswith(f"_{edge}"):
                            quantity = name[len(prefix):-len(edge) - 1]
                            key = f"{copy.variant}_{quantity}"
                            if key in point.values:
                                raise AuditError(f"{name}: value of {key} twice")
                            point.values[key] = value / header.time_scale
                for place in copy.outputs:
                    held(found, f"p{position}_{copy.prefix}_{place}", header,
                         f"{arc.name} {copy.net} slew {slew:g}")
    return list(points.values())


def ended_at(found, tag, where, stop=None):
    """A transient ran past its last measured crossing, and to STOP where it judges a window."""
    ended, crossed = found[f"{tag}_end_time"], found[f"{tag}_last_crossing"]
    if ended < crossed:
        raise AuditError(f"{where}: transient ended at {ended:.4e} s, before its last crossing "
                         f"at {crossed:.4e} s")
    if stop is not None and ended < stop * (1 - 1e-4):
        raise AuditError(f"{where}: transient ended at {ended:.4e} s, before the end of its "
                         f"held window at {stop:.4e} s")


def held(found, base, header, where):
    """A held receiver's output stays beyond the slew threshold of the rail it sat at when
    the window began."""
    start, high, low = (found[f"{base}_{name}_held"] for name in ("start", "max", "min"))
    lower = header.threshold("slew_lower", "fall") * header.vdd
    upper = header.threshold("slew_upper", "rise") * header.vdd
    if start < lower:
        kept = high < lower
    elif start > upper:
        kept = low > upper
    else:
        kept = False
    if not kept:
        raise AuditError(f"{where}: held receiver output {base} started the window at {start:.3f} V "
                         f"and moved between {low:.3f} V and {high:.3f} V")


@dataclass
class NetRun:
    """One net of one arc: its slews, the response that sizes each slew's waits, and the
    copies and results of each variant."""

    arc: object
    load: Load
    slews: list
    responses: list
    copies: dict = field(default_factory=dict)
    results: dict = field(default_factory=dict)


def settle_values(copies, found, position, time_scale):
    """Measured delay and slew of each edge (library time unit) at every measured node of one
    slew, the copies of one variant and net taken together."""
    values = {}
    tag = f"p{position}_"
    for copy in copies:
        base = copy.prefix[:-2] if len(copy.edges) == 1 else copy.prefix
        for name, value in found.items():
            if not name.startswith(tag + copy.prefix + "_") or "_delay_" not in name:
                continue
            place, edge = name[len(tag + copy.prefix) + 1:].rsplit("_delay_", 1)
            if edge not in copy.edges:
                continue
            slew = found[f"{tag}{copy.prefix}_{place}_slew_{edge}"]
            values.setdefault(f"{base}_{place}", {})[edge] = (value / time_scale, slew / time_scale)
    return values


def unsettled_node(net, header):
    """The first node of NET that had not settled by a later edge, as a message, or None."""
    for variant, copies in net.copies.items():
        for position, (slew, response) in enumerate(zip(net.slews, net.responses)):
            plan = capture_schedule(net.arc, header, slew, response).plan
            for node, measured in sorted(settle_values(copies, net.results[variant], position,
                                                       header.time_scale).items()):
                missing = sorted(set(net.arc.edges) - set(measured))
                if missing:
                    raise AuditError(f"{net.arc.name} {node} slew {slew:g}: no {missing} edge to "
                                     f"judge its settling by")
                found = unsettled(header, plan, measured, either_edge(measured))
                if found:
                    edge, done, start = found
                    return (f"{net.arc.name} {node} slew {slew:g}: the {edge} edge settles at "
                            f"{done:.4f}, the next edge starts at {start:.4f}")
    return None


def run_arcs(plans, header, kit, cells, runner, variants=VARIANTS, netlists=None, tables=None,
             step_scale=1.0, max_reruns=MAX_RERUNS, runs=None):
    """One deck per net and variant for every (arc, loads, slews) plan, in one batch, and
    their points. The waits start from the first bound on the driver arc's tables in TABLES
    (by default CELLS); a net whose driver or loads had not settled by a later edge runs
    again with twice its waits, up to MAX_RERUNS times, and is then an error."""
    tables = tables or cells
    runs = runs if runs is not None else []
    for arc, loads, slews in plans:
        for load in loads:
            runs.append(NetRun(arc, load, slews,
                               [first_bound(arc, tables, header, slew, load) for slew in slews]))
    return run_nets(runs, header, kit, cells, runner, variants, netlists, step_scale, max_reruns)


def run_nets(runs, header, kit, cells, runner, variants=VARIANTS, netlists=None, step_scale=1.0,
             max_reruns=MAX_RERUNS, label=""):
    """The decks of RUNS, with reruns of the nets that had not settled, and their points."""
    pending = list(runs)
    for attempt in range(max_reruns + 1):
        decks, owners = [], []
        name = label + (f"rerun{attempt}." if attempt else "")
        for net in pending:
            for variant in variants:
                deck, net.copies[variant] = audit_deck(variant, net.arc, [net.load], net.slews, header,
                                                       kit, cells, netlists=netlists,
                                                       responses=net.responses,
                                                       step_scale=step_scale, label=name)
                decks.append(deck)
                owners.append((net, variant))
        results = runner.run_all(decks, stage="audit" + (f", rerun {attempt}" if attempt else ""))
        for (net, variant), result in zip(owners, results):
            net.results[variant] = result
        failed = []
        for net in pending:
            problem = unsettled_node(net, header)
            if problem and attempt == max_reruns:
                raise AuditError(f"{net.load.net.name}: output not settled after {max_reruns} "
                                 f"reruns: {problem}")
            if problem:
                net.responses = [response.scaled(2.0) for response in net.responses]
                failed.append(net)
        pending = failed
        if not pending:
            break
    points = []
    for net in runs:
        points += collect(net.arc, net.slews, net.copies, net.results, header,
                          stop_times(net.arc, header, net.slews, net.responses))
    return points


def run_arc(arc, loads, slews, header, kit, cells, runner, variants=VARIANTS, netlists=None,
            tables=None):
    return run_arcs([(arc, loads, slews)], header, kit, cells, runner, variants, netlists, tables)


def playback_error(point, quantity, time_scale):
    """Playback against the linear tree at the driver: error over the allowed error."""
    reference = point.value(f"linear_drv_{quantity}")
    error = abs(point.value(f"playback_drv_{quantity}") - reference)
    allowed = max(BOUND_FRACTION * abs(reference), BOUND_S / time_scale)
    return error / allowed, error, reference


@dataclass
class Gate:
    ratio: float = 0.0
    where: str = ""
    count: int = 0

    def add(self, ratio, where):
        self.count += 1
        if self.count == 1 or ratio > self.ratio:
            self.ratio, self.where = ratio, where


def judge(points, time_scale):
    gate = Gate()
    for point in points:
        for quantity in ("delay", "slew"):
            ratio, error, reference = playback_error(point, quantity, time_scale)
            gate.add(ratio, f"{point.arc} {point.net} {point.edge} slew {point.slew:g} {quantity}: "
                            f"{error * time_scale * 1e12:.2f} ps on {reference * time_scale * 1e12:.1f} ps")
    if not gate.count:
        raise AuditError("no playback points to judge")
    return gate


def write_points(points, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    names = sorted({name for point in points for name in point.values})
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["arc", "net", "input_slew", "edge", *names, "receiver_model_delay_drv"])
        for point in points:
            difference = (point.values.get("ground_truth_drv_delay", float("nan"))
                          - point.values.get("linear_drv_delay", float("nan")))
            writer.writerow([point.arc, point.net, point.slew, point.edge,
                             *(point.values.get(name, "") for name in names), difference])
    return path


def point_values(points):
    """Every value of POINTS by name, for the convergence run."""
    return {f"{point.arc} {point.net} slew {point.slew:g} {point.edge} {name}": value
            for point in points for name, value in point.values.items()}


def audit_convergence(arguments, kit, header, kit_cells, runner):
    """The fixed list at the audit's step and at half of it, with the same waits.
    Returns (worst ratio, where, moves over the limit, points)."""
    from ..characterise.settling import moves, worst_ratio

    batches, ours, _ = fixed_batches(arguments, kit, kit_cells, header, runner.build)
    runs = []
    points = run_arcs(batches, header, kit, kit_cells, runner, VARIANTS, tables=ours, runs=runs)
    halved = [NetRun(net.arc, net.load, net.slews, list(net.responses)) for net in runs]
    fine = run_nets(halved, header, kit, kit_cells, runner, VARIANTS, step_scale=0.5, max_reruns=0,
                    label="half.")
    reference, values = point_values(fine), point_values(points)
    ratio, where = worst_ratio(reference, values, header.time_scale)
    return ratio, where, moves(reference, values, header.time_scale), len(points)


def fixed_batches(arguments, kit, kit_cells, header, build, case=None, seeds=None, positions=SLEW_POSITIONS,
                  wanted=None, nets=None):
    """(arc, loads, slews) of the fixed list, or of one committed case, our Liberty's cells,
    and its header."""
    from ..liberty.read import cell_names_in, read_liberty
    from ..nets.cases import CASES_DIR, open_generator
    from ..nets.generate import CELLS
    from ..nets.spef import read_spef_file

    cache = Path(build) / "cache" / "liberty"
    present = [cell for cell in CELLS if cell in cell_names_in(arguments.our_liberty)]
    our_header, ours = read_liberty(arguments.our_liberty, present, cache)
    seeds = seeds or SEEDS
    if case:
        net = read_spef_file(CASES_DIR / f"{case}.spef")[case]
        plans = [(arc, [net], fixed_slews(arc, positions))
                 for arc in audited_arcs({net.driver.cell: kit_cells[net.driver.cell]})
                 if arc.pin == net.driver.pin]
    else:
        generator, _ = open_generator(build)
        plans = []
        for arc in audited_arcs({name: kit_cells[name] for name in (wanted or present)}):
            specs = fixed_specs(arc.cell, seeds)[:nets]
            plans.append((arc, [generator.generate(spec) for spec in specs], fixed_slews(arc, positions)))
    batches = []
    for arc, nets_of_arc, slews in plans:
        missing = {pin.cell for net in nets_of_arc for pin in net.loads} - set(ours)
        if missing:
            raise AuditError(f"{arc.name}: receivers {sorted(missing)} are not in our Liberty")
        batches.append((arc, [make_load(net, ours, our_header.capacitance_scale) for net in nets_of_arc],
                        slews))
    return batches, ours, our_header


def run_audit(arguments):
    """Decks for every audited arc over its fixed nets, or one committed case; gate figures."""
    from ..characterise.jobs import Runner
    from ..kit import open_kit
    from ..liberty.read import read_liberty
    from ..nets.generate import CELLS

    build = Path(arguments.build)
    kit = open_kit()
    header, kit_cells = read_liberty(kit.liberty, list(CELLS), build / "cache" / "liberty")
    runner = Runner(build, arguments.workers)
    first, last = arguments.seeds or (SEEDS[0], SEEDS[-1])
    batches, ours, _ = fixed_batches(arguments, kit, kit_cells, header, build, arguments.case,
                                     range(first, last + 1),
                                     tuple(arguments.slew_positions or SLEW_POSITIONS),
                                     arguments.arcs, arguments.nets)
    points = run_arcs(batches, header, kit, kit_cells, runner, tuple(arguments.variants), tables=ours)
    write_points(points, arguments.output)

    print(f"points = {len(points)}")
    if "playback" in arguments.variants and "linear" in arguments.variants:
        gate = judge(points, header.time_scale)
        print(f"playback_worst_ratio = {gate.ratio:.4f}")
        print(f"# worst at {gate.where}")
    if "ground_truth" in arguments.variants:
        shift = max(abs(point.value("ground_truth_drv_delay") / point.value("lumped_drv_delay") - 1)
                    for point in points)
        print(f"shielding_largest_delay_shift_pct = {100 * shift:.3f}")
    print(f"# wrote {arguments.output}")
    return 0
