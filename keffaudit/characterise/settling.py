"""The settling studies and the time-step convergence run."""

import itertools
from dataclasses import dataclass, replace

from ..arcs import arc_states
from . import constraint, delay
from .jobs import worker_count
from .stimulus import RULE

# a value may move by 0.1 ps or 0.1%, whichever is larger
LIMIT_S = 0.1e-12
LIMIT_FRACTION = 1e-3
# the longer wait that every rule is compared with (library time unit)
LONGER = 10.0
# Both runs of the constraint study search to an eighth of the bisection's stop, because a
# move of the flip far below the stop can move a written value by a whole bracket.
FINER = 8


def same_names(reference, values):
    if set(reference) != set(values):
        missing = sorted(set(reference) ^ set(values))
        raise ValueError(f"the two runs measured different values: {missing[:5]}")


def over_limit(before, after, time_scale):
    return abs(after - before) / max(LIMIT_S / time_scale, LIMIT_FRACTION * abs(before))


def moves(reference, values, time_scale):
    """Entries of VALUES that moved from REFERENCE by more than the limit, largest first, as
    (name, reference, value, move over the limit). Both must hold the same names."""
    same_names(reference, values)
    found = [(name, before, values[name], over_limit(before, values[name], time_scale))
             for name, before in reference.items()]
    return sorted((entry for entry in found if entry[3] > 1), key=lambda entry: -entry[3])


def worst_ratio(reference, values, time_scale):
    """The largest move over the limit of any entry, within the limit or not."""
    same_names(reference, values)
    worst = (0.0, None)
    for name, before in reference.items():
        ratio = over_limit(before, values[name], time_scale)
        if ratio > worst[0]:
            worst = (ratio, name)
    return worst


def flat(sweeps):
    """Every measured delay and slew of SWEEPS by name (library time unit)."""
    values = {}
    for sweep in sweeps:
        for (i, j), edges in sweep.measured.items():
            for edge, (delay_value, slew_value) in edges.items():
                where = f"{sweep.arc.name} slew {sweep.slews[i]:g} load {sweep.loads[j]:g} {edge}"
                values[f"{where} delay"] = delay_value
                values[f"{where} slew"] = slew_value
    return values


def again(sweeps, label):
    """Copies of settled SWEEPS with the same responses and nothing measured."""
    return [replace(sweep, responses=dict(sweep.responses), measured={}, label=label)
            for sweep in sweeps]


def corner_grid(arc):
    """The fastest and slowest slew at the smallest, a middle and the largest load."""
    loads = arc.loads
    return [arc.slews[0], arc.slews[-1]], [loads[0], loads[len(loads) // 2], loads[-1]]


def settling_study(cells, header, kit, runner, rules=None):
    """Each rule of RULES against the same waits made LONGER, on the corners of every arc
    state. Returns (rule, worst ratio, where, moves over the limit) per rule."""
    arcs = [arc for cell in cells.values() for arc in arc_states(cell)]
    sweeps = delay.measure(arcs, cells, header, kit, runner, grid=corner_grid,
                           stage="settling study")
    rows = []
    rules = rules or default_rules()
    for number, rule in enumerate(rules):
        runs = {}
        for name, variant in (("rule", rule), ("longer", replace(rule, extra=rule.extra + LONGER))):
            copies = again(sweeps, f"settle{number}{name}.")
            delay.run_sweeps(copies, header, kit, runner, f"settling study, rule {number} {name}",
                             max_reruns=0, rule=variant, check=False)
            runs[name] = flat(copies)
        ratio, where = worst_ratio(runs["longer"], runs["rule"], header.time_scale)
        rows.append((rule, ratio, where, moves(runs["longer"], runs["rule"], header.time_scale)))
    return rows


def convergence(cells, header, kit, runner, grid=lambda arc: (delay.doubled(arc.slews),
                                                               delay.doubled(arc.loads))):
    """The CI sample's table points at the step rule and at half of it, with the same waits.
    Returns (worst ratio, where, moves over the limit, points)."""
    arcs = [arc for cell in cells.values() for arc in arc_states(cell)]
    sweeps = delay.measure(arcs, cells, header, kit, runner, grid=grid)
    halved = again(sweeps, "half.")
    delay.run_sweeps(halved, header, kit, runner, "convergence, half step", step_scale=0.5,
                     max_reruns=0)
    reference, values = flat(halved), flat(sweeps)
    ratio, where = worst_ratio(reference, values, header.time_scale)
    points = sum(len(sweep.measured) for sweep in sweeps)
    return ratio, where, moves(reference, values, header.time_scale), points


def describe(rule):
    return f"tail_slews={rule.tail_slews:g} gap={rule.gap:g} setup={rule.setup:g}"


def print_rows(rows, time_scale, stream=None):
    for rule, ratio, where, found in rows:
        print(f"rule {describe(rule)}: worst move {ratio:.3f} of the limit at {where}; "
              f"{len(found)} values past it", file=stream)
        for name, before, after, over in found[:5]:
            print(f"#   {name}: {before * time_scale * 1e12:.3f} ps longer, "
                  f"{after * time_scale * 1e12:.3f} ps with the rule ({over:.2f} of the limit)",
                  file=stream)


def default_rules():
    """The rule in use, and each of its parts shortened by a quarter."""
    return [RULE, replace(RULE, tail_slews=0.75 * RULE.tail_slews), replace(RULE, gap=0.75 * RULE.gap),
            replace(RULE, setup=0.75 * RULE.setup)]


def write_rows(rows, path, time_scale):
    """Every value that a rule moved past the limit, for the record."""
    import csv
    from pathlib import Path

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["rule", "value", "longer_ps", "rule_ps", "move_over_limit"])
        for rule, _, _, found in rows:
            for name, before, after, over in found:
                writer.writerow([describe(rule), name, f"{before * time_scale * 1e12:.4f}",
                                 f"{after * time_scale * 1e12:.4f}", f"{over:.3f}"])
    return path


# constraint schedule
@dataclass
class Moved:
    table: str
    point: tuple
    state: str
    rule: float
    longer: float
    stop: float

    @property
    def ratio(self):
        return abs(self.rule - self.longer) / self.stop


def kit_points(check):
    return list(itertools.product(*(tuple(float(x) for x in index) for index in check.indices)))


def constraint_settling(cells, header, kit, runner, longer=LONGER, checks=None, finer=FINER):
    """Every kit grid point of the CI sample's constraint tables searched with the schedule
    in use and with every wait LONGER (library time unit), both to the stop divided by
    FINER. Returns one Moved per point, largest move over the bisection's stop first; the
    stop is taken at the longer value."""
    arcs = [arc for cell in cells.values() for arc in arc_states(cell)]
    fast, loads = constraint.fast_slews_and_loads(arcs, list(cells))
    checks = checks if checks is not None else constraint.sample_checks(cells)
    if not checks:
        raise ValueError("no constraint table to study")
    size = constraint.job_size(2 * sum(len(kit_points(check)) for check in checks),
                               runner.workers or worker_count())
    jobs, owners = [], []
    for check in checks:
        for name, extra in (("rule", 0.0), ("longer", longer)):
            for number, part in enumerate(constraint.point_jobs(kit_points(check), size)):
                jobs.append((check, cells[check.cell], header, kit, loads[check.cell], runner,
                             part, fast[check.cell], None, None, extra,
                             f"settling.{name}.part{number}", None, finer))
                owners.append((id(check), name))
    results = constraint.run_jobs(runner, constraint.search_check, jobs,
                                  stage="constraint settling", unit="jobs")
    found = {}
    for owner, result in zip(owners, results):
        found.setdefault(owner, {}).update(result)
    rows = []
    for check in checks:
        table = "/".join((check.cell, check.pin, check.timing_type, check.table))
        for point in kit_points(check):
            try:
                rule, wait = found[id(check), "rule"][point], found[id(check), "longer"][point]
            except KeyError:
                raise ValueError(f"{table}: no search result at {point}") from None
            rows.append(Moved(table, point, wait.state, rule.value, wait.value,
                              constraint.resolution(wait.value, header.time_scale)))
    return sorted(rows, key=lambda row: -row.ratio)


def print_moved(rows, time_scale, stream=None):
    if not rows:
        raise ValueError("the constraint study has no point to print")
    scale = time_scale / 1e-12
    past = [row for row in rows if row.ratio > 1]
    print(f"constraint points = {len(rows)}", file=stream)
    print(f"constraint_past_stop = {len(past)}", file=stream)
    for row in past[:20]:
        print(f"#   {row.table} at {row.point}: {row.rule * scale:.2f} ps, "
              f"{row.longer * scale:.2f} ps with every wait longer ({row.ratio:.2f} of the stop)",
              file=stream)
    print(f"constraint_settling_worst_ratio = {rows[0].ratio:.4f}", file=stream)


def write_moved(rows, path, time_scale):
    import csv
    from pathlib import Path

    scale = time_scale / 1e-12
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["table", "related_pin_transition", "constrained_pin_transition", "state",
                         "rule_ps", "longer_ps", "stop_ps", "move_over_stop"])
        for row in rows:
            point = list(row.point) + [""] * (2 - len(row.point))
            writer.writerow([row.table, *point, row.state, f"{row.rule * scale:.4f}",
                             f"{row.longer * scale:.4f}", f"{row.stop * scale:.4f}",
                             f"{row.ratio:.3f}"])
    return path
