"""Own exact bound on the written constraints: each is simulated again, on the grid and
between its points, and the boundary found there is compared with the table's value."""

import csv
import json
from contextlib import ExitStack
from dataclasses import asdict, dataclass
from pathlib import Path

from ..kit import CELLS, open_kit
from ..liberty.read import cell_names_in, read_liberty
from ..liberty.table import LOAD_VARIABLES, SLEW_VARIABLES
from . import constraint
from .constraint import ConstraintError, Prober, bisect, point_timing, session_deck
from .jobs import Runner
from .session import Session

# the specification's bound
BOUND_FRACTION = 0.05
BOUND_S = 2e-12

# the second search is ten times finer than the characterisation's
FINE_STOP_S = 0.1e-12
FINE_STOP_FRACTION = 0.001
FINE_MAX_STEPS = 20


@dataclass
class BoundPoint:
    check: str
    related_pin_transition: float
    constrained_pin_transition: float
    on_grid: bool
    written: float
    simulated: float
    state: str
    error_ps: float
    allowed_ps: float
    ratio: float


def allowed(value, time_scale):
    return max(BOUND_FRACTION * abs(value), BOUND_S / time_scale)


def bench_points(check, worst=()):
    """First and last grid points, the middles of the first and last intervals, and the
    points where the characterisation's last level missed most on each axis."""
    first = tuple(0 for _ in check.indices)
    last = tuple(len(index) - 1 for index in check.indices)
    points = [(first, True), (last, True)]
    for lower in (0, None):
        point = []
        for index in check.indices:
            k = 0 if lower == 0 else len(index) - 2
            point.append((index[k] + index[k + 1]) / 2)
        points.append((tuple(point), False))
    for point in worst:
        point = tuple(float(x) for x in point)
        if len(point) != len(check.indices):
            raise ConstraintError(f"{check.name}: worst point {point} has not {len(check.indices)} axes")
        for x, index in zip(point, check.indices):
            if not index[0] <= x <= index[-1]:
                raise ConstraintError(f"{check.name}: worst point {point} lies outside the grid")
        on_grid = all(any(abs(x - value) <= 1e-9 * max(1.0, abs(value)) for value in index)
                      for x, index in zip(point, check.indices))
        points.append((point, on_grid))
    unique = []
    for point, on_grid in points:
        if (point, on_grid) not in unique:
            unique.append((point, on_grid))
    return unique


def index_values(check, point):
    return tuple(check.indices[axis][p] if isinstance(p, int) else p for axis, p in enumerate(point))


def boundary(prober, ends, time_scale, where):
    value, _ = bisect(prober, ends, time_scale, where, FINE_MAX_STEPS, FINE_STOP_S,
                      FINE_STOP_FRACTION)
    return value


def state_boundary(prober, written, tolerance, time_scale, where):
    """The state's boundary where it lies within the tolerance band of the written value,
    else from a fine search over the whole bracket."""
    if not prober.start():
        raise ConstraintError(f"{where}: the pass end of the bracket fails")
    high, low = written + tolerance, written - tolerance
    if prober(high) and not prober(low):
        return boundary(prober, (low, high), time_scale, where)
    fail_end, pass_end = prober.timing.bracket
    return boundary(prober, (fail_end, pass_end), time_scale, where)


def worst_boundary(probers, written, tolerance, time_scale, where):
    """(state, boundary) of the worst side state, each (label, prober) in turn: the first
    searched finely, every later one only where it fails at the worst boundary so far."""
    best = None
    for label, prober in probers:
        here = f"{where} [{label}]"
        if best is None:
            best = (label, state_boundary(prober, written, tolerance, time_scale, here))
            continue
        if not prober.start():
            raise ConstraintError(f"{here}: the pass end of the bracket fails")
        if prober(best[1]):
            continue
        high = best[1] + tolerance
        ends = (best[1], high) if prober(high) else (high, prober.timing.bracket[1])
        best = (label, boundary(prober, ends, time_scale, here))
    if best is None:
        raise ConstraintError(f"{where}: no side state")
    return best


def check_points(check, table, points, cell, header, kit, load, fast, runner):
    """The worst state's boundary at each bench point, one session per state."""
    found = {}
    with ExitStack() as stack:
        sessions = {}
        for state in check.states:
            deck = session_deck(check, state, cell, header, kit, load)
            sessions[state.label or "one state"] = stack.enter_context(Session(
                deck, runner.run_root / f"bound.{deck.name}", runner.cache_dir, runner.timeout,
                version=constraint.OBSERVER_VERSION))
        for point, _ in points:
            values = index_values(check, point)
            written = float(table.lookup(**dict(zip(check.variables, values))).value)
            timing = point_timing(check, values, header, fast)
            probers = [(label, Prober(sessions[label], check, state, timing, cell, header))
                       for label, state in zip(sessions, check.states)]
            found[point] = worst_boundary(probers, written, allowed(written, header.time_scale),
                                          header.time_scale, f"{check.name} at {values}")
    return found


def point_rows(check, table, points, found, header):
    """One row per bench point, against the worst side state's boundary."""
    rows = []
    scale = header.time_scale / 1e-12
    for point, on_grid in points:
        values = index_values(check, point)
        written = float(table.lookup(**dict(zip(check.variables, values))).value)
        state, simulated = found[point]
        error = abs(written - simulated)
        related, constrained = check.slews(values)
        rows.append(BoundPoint(
            check.name, related,
            constrained if constraint.CONSTRAINED in check.variables else float("nan"),
            on_grid, written, simulated, state, error * scale,
            allowed(simulated, header.time_scale) * scale,
            error / allowed(simulated, header.time_scale)))
    return rows


def first_index(cell, names):
    values = []
    for timing in cell.timings:
        for table in timing.tables.values():
            for axis, variable in enumerate(table.variables):
                if variable in names:
                    values.append(table.indices[axis][0])
    if not values:
        raise ConstraintError(f"{cell.name}: no table with {names}")
    return min(values)


def worst_points(report_path):
    """Per written table, the points where the characterisation's last level missed most,
    from its report."""
    report_path = Path(report_path)
    try:
        report = json.loads(report_path.read_text())
        checks = report["constraints"]["checks"]
        return {entry["check"]: ([list(index) for index in entry["indices"]],
                                 [list(point) for point in entry["bound_points"]])
                for entry in checks}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ConstraintError(f"{report_path}: no worst points of the last level ({error})") from None


def matching_worst(check, worst):
    """The written table's worst points, after checking that the report has its grid."""
    if check.name not in worst:
        raise ConstraintError(f"{check.name}: not in the characterisation report")
    indices, points = worst[check.name]
    written = [list(index) for index in check.indices]
    if len(indices) != len(written) or any(
            len(a) != len(b) or any(abs(x - y) > 1e-6 * max(1.0, abs(y)) for x, y in zip(a, b))
            for a, b in zip(indices, written)):
        raise ConstraintError(f"{check.name}: the report's grid {indices} is not the written {written}")
    return points


def run_bound(library_path, build_dir, scope="sample", workers=0,
              report="build/reports/characterise.json"):
    """Every written constraint of the CI sample, or of every pin, at its bench points."""
    library_path = Path(library_path)
    if not library_path.is_file():
        raise ConstraintError(f"{library_path} is missing")
    worst = worst_points(report)
    present = [name for name in CELLS if name in cell_names_in(library_path)]
    kit = open_kit()
    header, cells = read_liberty(library_path, present, Path(build_dir) / "cache" / "liberty")
    if scope == "all":
        wanted = {name: None for name in present}
    elif scope == "sample":
        wanted = constraint.sample_pins()
    else:
        raise ConstraintError(f"scope {scope!r} is not sample or all")
    jobs = []
    for name, cell_pins in wanted.items():
        if name not in cells:
            raise ConstraintError(f"{name} is not in {library_path}")
        cell = cells[name]
        checks = [check for check in constraint.find_checks(cell, cell_pins)
                  if scope == "all" or constraint.in_sample(check)]
        if not checks and cell_pins is not None:
            raise ConstraintError(f"{name}: no constraint of {cell_pins} in {library_path}")
        load = first_index(cell, LOAD_VARIABLES)
        fast = first_index(cell, SLEW_VARIABLES)
        for check in checks:
            table = cell.timing(check.pin, check.related_pin, check.timing_type).tables[check.table]
            if list(table.variables) != list(check.variables):
                raise ConstraintError(f"{check.name}: variables {table.variables}")
            jobs.append((check, table, bench_points(check, matching_worst(check, worst)), cell,
                         load, fast))
    runner = Runner(Path(build_dir), workers)
    found = constraint.run_jobs(runner, check_points, stage="constraint bound", unit="tables",
                                jobs=[(check, table, points, cell, header, kit, load, fast, runner)
                                      for check, table, points, cell, load, fast in jobs])
    rows = []
    for (check, table, points, *_), by_point in zip(jobs, found):
        rows += point_rows(check, table, points, by_point, header)
    return rows


def write_rows(rows, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(asdict(rows[0])))
        writer.writeheader()
        for row in rows:
            writer.writerow(asdict(row))
    return path


def worst(rows):
    if not rows:
        raise ConstraintError("no bench points")
    return max(rows, key=lambda row: (row.ratio, row.check))


def print_figures(rows):
    top = worst(rows)
    print(f"points = {len(rows)}")
    print(f"off_grid_points = {sum(1 for row in rows if not row.on_grid)}")
    print(f"worst_ratio = {top.ratio:.4f}")
    print(f"worst_error_ps = {top.error_ps:.3f}")
    print(f"# worst at {top.check}, related {top.related_pin_transition:g}, constrained "
          f"{top.constrained_pin_transition:g}: written {top.written:.5f}, simulated "
          f"{top.simulated:.5f} ({top.state})")
