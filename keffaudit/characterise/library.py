"""Characterise the built cells and write our Liberty for one view."""

import json
import time
from pathlib import Path

from ..arcs import arc_states
from ..kit import CELLS, open_kit
from ..liberty.read import read_liberty
from ..liberty.write import CellModel, ConstraintGroup, InputPin, OutputPin, TimingArc, write_library
from . import capacitance, constraint, delay, levels, plot
from .jobs import Runner, worker_count

LIBRARY = "keffaudit_plain_tt"


class LibraryError(Exception):
    pass


def power_and_ground(cell):
    power = [n for n, pg in cell.pg_pins.items() if pg["pg_type"] == "primary_power"]
    ground = [n for n, pg in cell.pg_pins.items() if pg["pg_type"] == "primary_ground"]
    if len(power) != 1 or len(ground) != 1:
        raise LibraryError(f"{cell.name}: expected one primary power and one primary ground pin")
    return power[0], ground[0]


def constraint_groups(checks):
    """Liberty timing groups of each constrained pin, both tables of a group together."""
    groups = {}
    for result in checks:
        check = result.check
        group = groups.setdefault(check.group, ConstraintGroup(check.related_pin, check.timing_type,
                                                               {}, check.when))
        group.tables[check.table] = result.table
    by_pin = {}
    for (cell, pin, *_), group in groups.items():
        by_pin.setdefault(pin, []).append(group)
    return by_pin


def cell_model(kit, cell, arcs, capacitances, checks=()):
    """A cell of our library: kit pins, function and area, our measured numbers."""
    power, ground = power_and_ground(cell)
    slews = sorted({s for result in arcs for s in result.slews})
    inputs = []
    for name, pin in cell.pins.items():
        if pin.direction != "input":
            continue
        measured = capacitances[name]
        inputs.append(InputPin(name, pin.clock, measured.rise, measured.fall, max(slews),
                               pin.attributes, constraint_groups(checks).get(name, [])))
    outputs = []
    for name, pin in cell.pins.items():
        if pin.direction != "output":
            continue
        mine = [result for result in arcs if result.arc.pin == name]
        if not mine:
            raise LibraryError(f"{cell.name}: output {name} has no characterised arc")
        timings = [TimingArc(r.arc.related_pin, r.arc.timing_type, r.arc.timing_sense, r.tables,
                             r.arc.when) for r in mine]
        outputs.append(OutputPin(name, pin.function, min(max(r.loads) for r in mine), timings,
                                 min(max(r.slews) for r in mine), pin.attributes))
    internal = {name: pin.attributes for name, pin in cell.pins.items() if pin.direction == "internal"}
    return CellModel(cell.name, kit.cell_area(cell.name), cell.pg_pins, cell.sequential,
                     inputs, outputs, power, ground, cell.attributes, internal)


def constraint_pins(scope, cells):
    """Constrained pins per cell: the CI sample, every pin, or none."""
    if scope == "all":
        return {name: None for name in cells}
    if scope == "sample":
        return {cell: pins for cell, pins in constraint.sample_pins().items() if cell in cells}
    if scope == "none":
        return {}
    raise LibraryError(f"constraint scope {scope!r} is not sample, all or none")


def table_key(check):
    return f"{check.cell}/{check.pin}/{check.timing_type}/{check.table}"


def judged_summary(judged, time_scale):
    scale = time_scale / 1e-12
    return {"point": list(judged.point), "value": judged.value,
            "interpolated": judged.interpolated, "error_ps": judged.error * scale,
            "allowed_ps": judged.allowed * scale, "ratio": judged.ratio}


def check_summary(result, time_scale):
    refinement = result.refinement
    bound_points = []
    for axis in range(len(refinement.axes)):
        worst = refinement.last_worst(axis)
        if worst is not None and list(worst.point) not in bound_points:
            bound_points.append(list(worst.point))
    return {
        "check": result.check.name, "table": table_key(result.check), "role": result.check.role,
        "states_won": result.states, "most_halvings": result.steps,
        "indices": [list(index) for index in result.check.indices], "added": result.added,
        "converged": result.converged,
        "levels": [{"level": level.number, "searched": level.searched,
                    "narrowed": level.narrowed, "missed": len(level.missed),
                    "kept": level.kept(len(refinement.axes)),
                    "worst": judged_summary(level.worst(), time_scale)}
                   for level in refinement.levels],
        "bound_points": bound_points,
        "values": result.table.values.tolist(),
    }


def unconverged(result, time_scale):
    worst = result.refinement.last_worst()
    return {"table": table_key(result.check), **judged_summary(worst, time_scale)}


def searches_by_level(check_results):
    """Searched points per level over every table, side states not counted."""
    counts = {}
    for result in check_results:
        counts["0"] = counts.get("0", 0) + result.refinement.base
        for level in result.refinement.levels:
            counts[str(level.number)] = counts.get(str(level.number), 0) + level.searched
    return counts


def narrowed_by_level(check_results):
    """Points searched again at narrower brackets per level, every round added up."""
    counts = {}
    for result in check_results:
        for level in result.refinement.levels:
            counts[str(level.number)] = counts.get(str(level.number), 0) + sum(level.narrowed)
    return counts


def written_tables(check_results):
    """The constraint tables whose refinement converged, the only ones written."""
    return [result for result in check_results if result.converged]


def ngspice_cpu(runner, stages):
    """CPU seconds of fresh ngspice runs per stage, its bound decks and reruns included."""
    return {stage: round(sum(seconds for name, seconds in runner.cpu.items()
                             if name == stage or name.startswith(stage + ",")), 1)
            for stage in stages}


def build(build_dir, cells=CELLS, workers=0, leave_out=(), constraints="sample", output=None,
          left_out_tables=()):
    """Characterise every cell; those in leave_out are measured but not written, and the
    constraint tables in left_out_tables are neither searched nor written."""
    build_dir = Path(build_dir)
    stages = {}
    start = time.monotonic()
    kit = open_kit()
    header, kit_cells = read_liberty(kit.liberty, list(cells), build_dir / "cache" / "liberty")
    runner = Runner(build_dir, workers)
    stages["kit reading"] = time.monotonic() - start

    start = time.monotonic()
    arcs = [arc for name in cells for arc in arc_states(kit_cells[name])]
    results = delay.characterise_arcs(arcs, kit_cells, header, kit, runner)
    stages["delay and slew tables"] = time.monotonic() - start

    start = time.monotonic()
    slews, loads = constraint.fast_slews_and_loads(arcs, cells)
    decks = [capacitance.capacitance_deck(kit_cells[name], header, kit, slews[name])
             for name in cells]
    found = runner.run_all([deck for deck, _, _ in decks], stage="pin capacitance")
    capacitances = {name: capacitance.collect(result, name, pins, header, stop)
                    for name, (deck, pins, stop), result in zip(cells, decks, found)}
    stages["pin capacitance"] = time.monotonic() - start

    start = time.monotonic()
    skipped = {tuple(table) for table in left_out_tables}
    checks = [check for name, pins in constraint_pins(constraints, cells).items()
              for check in constraint.find_checks(kit_cells[name], pins)
              if (check.cell, check.pin, check.timing_type, check.table) not in skipped
              and (constraints != "sample" or constraint.in_sample(check))]
    check_results = constraint.characterise_checks(checks, kit_cells, header, kit, runner,
                                                   loads, slews)
    stages["constraints"] = time.monotonic() - start

    written = written_tables(check_results)
    models = [cell_model(kit, kit_cells[name], [r for r in results if r.arc.cell == name],
                         capacitances[name], [r for r in written if r.check.cell == name])
              for name in cells if name not in leave_out]
    note = (f"{LIBRARY}: generated by keffaudit (python -m keffaudit characterise) from ngspice "
            f"runs on the kit's plain netlists, with the header values of the kit's "
            f"{kit.corner} Liberty")
    text = write_library(LIBRARY, header, models, note)
    library_path = Path(output) if output else build_dir / "lib" / f"{LIBRARY}.lib"
    library_path.parent.mkdir(parents=True, exist_ok=True)
    library_path.write_text(text)

    summary = {
        "library": str(library_path),
        "cells": list(cells),
        "left_out": list(leave_out),
        "workers": runner.workers or worker_count(),
        "stages_s": {k: round(v, 1) for k, v in stages.items()},
        "stages_ngspice_cpu_s": ngspice_cpu(runner, ("delay and slew tables", "pin capacitance",
                                                     "constraints")),
        "arcs": [{
            "arc": f"{r.arc.cell}/{r.arc.related_pin}_to_{r.arc.pin}", "timing_type": r.arc.timing_type,
            "slowest_state_points": r.states,
            "slews": r.slews, "loads": r.loads,
            "added_slews": r.added_slews, "added_loads": r.added_loads,
            "worst_left_out_point": {"relative": r.residual[0], "where": r.residual[1]},
        } for r in results],
        "constraints": {"scope": constraints,
                        "left_out": ["/".join(table) for table in sorted(skipped)],
                        "levels": levels.LEVELS,
                        "searches_by_level": searches_by_level(check_results),
                        "narrowed_by_level": narrowed_by_level(check_results),
                        "unconverged": [unconverged(r, header.time_scale) for r in check_results
                                        if not r.converged],
                        "checks": [check_summary(r, header.time_scale) for r in check_results]},
        "pin_capacitance_pf": {name: {pin: {"rise": c.rise, "fall": c.fall}
                                      for pin, c in caps.items()}
                               for name, caps in capacitances.items()},
    }
    report = (library_path.with_suffix(".json") if output
              else build_dir / "reports" / "characterise.json")
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(json.dumps(summary, indent=1, default=str))
    plot.constraint_figure(summary, report.parent / f"{report.stem}_constraints.png")
    return library_path, summary
