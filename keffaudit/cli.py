"""Command line: characterise, report, pending check and benchmark."""

import argparse
import sys
import time
from pathlib import Path


def characterise(arguments):
    from .characterise.library import build
    from .stages import reference_seconds
    from .pending import check_file, left_out_cells, left_out_constraints

    start = time.monotonic()
    rows = check_file(arguments.pending)
    path, summary = build(arguments.build, workers=arguments.workers,
                          leave_out=left_out_cells(rows), constraints=arguments.constraints,
                          output=arguments.output, left_out_tables=left_out_constraints(rows))
    unit = reference_seconds(arguments.reference) if arguments.reference else None
    for stage, seconds in summary["stages_s"].items():
        line = f"stage {stage}: {seconds:.1f} s"
        cpu = summary["stages_ngspice_cpu_s"].get(stage)
        if cpu is not None:
            line += f", {cpu:.1f} CPU s of ngspice"
            if unit:
                line += f", {cpu / unit:.2f} reference decks"
        print(line)
    constraints = summary["constraints"]
    print("constraint searches by level: " + ", ".join(
        f"level {level} {count}" for level, count in constraints["searches_by_level"].items()))
    print("searched again at narrower brackets: " + ", ".join(
        f"level {level} {count}" for level, count in constraints["narrowed_by_level"].items()))
    print(f"wrote {path} in {time.monotonic() - start:.1f} s")
    for table in constraints["unconverged"]:
        print(f"not written: {table['table']} still misses at level {constraints['levels']}: "
              f"{table['error_ps']:.2f} ps against {table['allowed_ps']:.2f} ps allowed "
              f"({table['ratio']:.2f}) at {table['point']}; it needs a left_out:constraint: "
              f"row in {arguments.pending}", file=sys.stderr)
    return 1 if constraints["unconverged"] else 0


def report(arguments):
    from .report import write_report

    text = write_report(Path(arguments.build), Path(arguments.signoff_report), arguments.command)
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.output).write_text(text)
    print(text)
    return 0


def pending(arguments):
    from .pending import PendingError, check_file

    try:
        rows = check_file(Path(arguments.file))
    except PendingError as error:
        print(f"pending: {error}", file=sys.stderr)
        return 1
    print(f"pending: {len(rows)} rows, none names an accuracy check")
    return 0


def nets(arguments):
    from .nets.cases import CASES_DIR, open_generator, write_cases, write_net
    from .nets.generate import Spec

    if arguments.cases:
        written = write_cases(CASES_DIR, arguments.build)
    else:
        generator, cells = open_generator(arguments.build)
        spec = Spec(arguments.kind, arguments.fanout, arguments.seed, arguments.driver,
                    tuple(arguments.receivers) if arguments.receivers else None, arguments.floating)
        written = write_net(generator.generate(spec), cells, arguments.output,
                            verilog=not arguments.floating)
    for path in written:
        print(f"wrote {path}")
    return 0


def arcs(arguments):
    from .arcs import table_rows, write_table
    from .kit import CELLS, open_kit
    from .liberty.read import read_liberty

    kit = open_kit()
    _, cells = read_liberty(kit.liberty, list(CELLS), Path(arguments.build) / "cache" / "liberty")
    path = write_table(table_rows(cells), arguments.output, f"the kit's {kit.corner} Liberty")
    print(f"wrote {path}")
    return 0


def reduction(arguments):
    from .kit import open_kit
    from .reduce.bench import print_figures, run_bench

    libraries = {"kit": Path(arguments.kit_liberty) if arguments.kit_liberty else open_kit().liberty}
    if arguments.our_liberty:
        libraries["ours"] = Path(arguments.our_liberty)
    result = run_bench(arguments.cases, libraries, Path(arguments.build) / "reduction",
                       Path(arguments.build) / "cache" / "liberty")
    print_figures(result)
    return 0


def ceff(arguments):
    from .ceff import library_rows, opensta_rows, ratio_range, write_csv, write_records
    from .kit import open_kit
    from .liberty.read import cell_names_in, read_liberty
    from .nets.generate import CELLS
    from .nets.spef import read_spef_file

    cache = Path(arguments.build) / "cache" / "liberty"
    kit_header, kit_cells = read_liberty(open_kit().liberty, list(CELLS), cache)
    nets = [read_spef_file(path.with_suffix(".spef"))[path.stem]
            for path in sorted(Path(arguments.cases).glob("*.v"))]
    rows = library_rows("kit", kit_header, kit_cells, kit_header, kit_cells, nets)
    if arguments.our_liberty:
        present = [cell for cell in CELLS if cell in cell_names_in(arguments.our_liberty)]
        header, cells = read_liberty(arguments.our_liberty, present, cache)
        rows += library_rows("ours", header, cells, kit_header, kit_cells, nets)
    path = write_csv(rows, Path(arguments.build) / "reports" / "ceff.csv")
    libraries = {"kit": (open_kit().liberty, kit_cells)}
    if arguments.our_liberty:
        libraries["ours"] = (Path(arguments.our_liberty), cells)
    beside = []
    for label, (liberty, library_cells_read) in libraries.items():
        for net in nets:
            if {pin.cell for pin in net.subcircuit_pins()} <= set(library_cells_read):
                beside += opensta_rows(label, liberty, library_cells_read, net, arguments.cases, rows,
                                       Path(arguments.build) / "ceff_opensta")
    opensta_path = write_records(beside, Path(arguments.build) / "reports" / "ceff_opensta.csv")
    for label in ("kit", "ours"):
        chosen = [row for row in rows if row.library == label]
        if chosen:
            arcs = {(row.arc.name) for row in chosen}
            steps = max(max(row.delay.steps, row.slew_solution.steps) for row in chosen)
            flagged = sum(row.record()["extrapolated_ceff"] for row in chosen)
            print(f"{label}_rows = {len(chosen)}")
            print(f"{label}_arcs = {len(arcs)}")
            print(f"{label}_most_steps = {steps}")
            print(f"{label}_extrapolated_rows = {flagged}")
            besides = [record for record in beside if record["library"] == label]
            # a point where OpenSTA's solver failed gives no Ceff to compare with
            converged = [record for record in besides if not record["opensta_failure"]]
            if besides:
                print(f"{label}_opensta_rows = {len(besides)}")
                print(f"{label}_opensta_failed_rows = {len(besides) - len(converged)}")
            if converged:
                (least, _), (most, _) = ratio_range(converged, "ceff_delay", "opensta_ceff")
                print(f"{label}_ceff_delay_over_opensta_least = {least:.4f}")
                print(f"{label}_ceff_delay_over_opensta_most = {most:.4f}")
    print(f"wrote {path} and {opensta_path}")
    return 0


def misses(arguments):
    from .misses import MissError, missed_rows_from

    try:
        rows = missed_rows_from(arguments.report)
    except MissError as error:
        print(f"misses: {error}", file=sys.stderr)
        return 1
    for key, reason in rows:
        print(f"{key}  {reason}")
    return 0


def audit(arguments):
    from .audit.run import run_audit

    return run_audit(arguments)


def paths(arguments):
    import os

    from .sta.paths import plot_errors, print_figures, run_paths, write_summary

    workers = arguments.workers or os.cpu_count() or 1
    rows, names = run_paths(arguments.build, arguments.our_liberty, arguments.audit, workers,
                            arguments.output)
    reports = Path(arguments.output).parent
    command = f"python -m keffaudit paths --audit {arguments.audit} --our-liberty {arguments.our_liberty}"
    write_summary(rows, names, reports / "paths.md", command)
    plot_errors(rows, reports / "paths.png")
    print_figures(rows, names)
    print(f"# wrote {arguments.output}, {reports / 'paths.md'} and {reports / 'paths.png'}")
    return 0


def gate(arguments):
    import os

    from .sta.paths import print_gate, run_gate

    workers = arguments.workers or os.cpu_count() or 1
    _, found, spef_error = run_gate(arguments.build, arguments.our_liberty, arguments.audit, workers,
                                    arguments.output, arguments.cell, arguments.net,
                                    spef=arguments.net is None)
    print_gate(found, spef_error)
    print(f"# wrote {arguments.output}")
    return 0


def driver(arguments):
    from .audit.run import SEEDS, SLEW_POSITIONS
    from .findings.driver import driver_rows, plot, summary, write_rows

    first, last = arguments.seeds or (SEEDS[0], SEEDS[-1])
    positions = tuple(arguments.slew_positions or SLEW_POSITIONS)
    rows, names = driver_rows(arguments.build, arguments.our_liberty, arguments.audit,
                              range(first, last + 1), positions, arguments.paths)
    output = Path(arguments.output)
    write_rows(rows, output)
    command = (f"python -m keffaudit driver --audit {arguments.audit} --seeds {first} {last} "
               f"--slew-positions {' '.join(map(str, positions))}"
               + (f" --paths {arguments.paths}" if arguments.paths else ""))
    output.with_suffix(".md").write_text(summary(rows, names, command))
    plot(rows, names, output.with_suffix(".png"), f"seeds {first} to {last}, slew positions "
         f"{' '.join(map(str, positions))}")
    over = sum(abs(row["model_arrival_error"]) > 0.10 for row in rows)
    print(f"pins = {len(rows)}")
    print(f"model_arrivals_over_10pct = {over}")
    print(f"# wrote {output} and its .md and .png")
    return 0


def constraint_bound(arguments):
    from .characterise.bound import print_figures, run_bound, write_rows

    rows = run_bound(arguments.library, arguments.build, scope=arguments.scope,
                     workers=arguments.workers, report=arguments.characterised)
    path = write_rows(rows, arguments.output)
    print_figures(rows)
    print(f"# wrote {path}")
    return 0


def sweep(arguments):
    from dataclasses import replace

    from .characterise import sweep as second

    waits = second.WAITS.scaled(arguments.waits)
    if arguments.lead is not None:
        waits = replace(waits, lead=arguments.lead)
    solver = second.Solver(arguments.max_step * 1e-12, arguments.method)
    print(f"# waits {waits}, maximum step {arguments.max_step:g} ps, {arguments.method}")
    failed = 0
    for number in arguments.points or range(len(second.POINTS)):
        agreement = second.run_point(arguments.library, *second.POINTS[number], arguments.build,
                                     workers=arguments.workers, waits=waits, solver=solver)
        scale = agreement.time_scale * 1e12
        flips = ", ".join(f"{label} " + (f"{value * scale:.2f}" if value is not None else "below")
                          for label, value in agreement.flips.items())
        try:
            result = f"{agreement.judge():+.2f} ps, passes"
        except second.SweepError as error:
            result, failed = f"fails: {error}", failed + 1
        print(f"{agreement.check}: written {agreement.written * scale:.2f} ps, flip "
              f"{agreement.flip * scale:.2f} ps ({flips}), {agreement.cpu_s:.1f} CPU s of "
              f"ngspice, {result}", flush=True)
    return 1 if failed else 0


def study_inputs(arguments):
    from .characterise.jobs import Runner
    from .kit import CELLS, open_kit
    from .liberty.read import read_liberty

    kit = open_kit()
    header, cells = read_liberty(kit.liberty, list(CELLS), Path(arguments.build) / "cache" / "liberty")
    return kit, header, cells, Runner(Path(arguments.build), arguments.workers)


def settling(arguments):
    from dataclasses import replace

    from .characterise.settling import default_rules, print_rows, settling_study, write_rows
    from .characterise.stimulus import RULE

    kit, header, cells, runner = study_inputs(arguments)
    arguments.output = arguments.output or str(Path(arguments.build) / "reports" / (
        "constraint_settling.csv" if arguments.constraints else "settling.csv"))
    if arguments.constraints:
        from .characterise.settling import constraint_settling, print_moved, write_moved

        rows = constraint_settling(cells, header, kit, runner)
        print_moved(rows, header.time_scale)
        print(f"# wrote {write_moved(rows, arguments.output, header.time_scale)}")
        print(f"# ngspice CPU s: {sum(runner.cpu.values()):.1f}")
        return 0 if rows[0].ratio <= 1 else 1
    rules = [replace(RULE, tail_slews=tail, gap=gap, setup=setup)
             for tail, gap, setup in arguments.rule] if arguments.rule else default_rules()
    rows = settling_study(cells, header, kit, runner, rules)
    print_rows(rows, header.time_scale)
    print(f"# wrote {write_rows(rows, arguments.output, header.time_scale)}")
    print(f"settling_worst_ratio = {rows[0][1]:.4f}")
    print(f"# ngspice CPU s: {sum(runner.cpu.values()):.1f}")
    return 0 if rows[0][1] <= 1 else 1


def convergence(arguments):
    from .characterise.settling import convergence as tables_convergence

    kit, header, cells, runner = study_inputs(arguments)
    if arguments.stage == "tables":
        ratio, where, found, points = tables_convergence(cells, header, kit, runner)
    else:
        from .audit.run import audit_convergence
        ratio, where, found, points = audit_convergence(arguments, kit, header, cells, runner)
    scale = header.time_scale
    print(f"points = {points}")
    print(f"past_limit = {len(found)}")
    for name, before, after, over in found[:10]:
        print(f"#   {name}: {after * scale * 1e12:.3f} ps at the step, {before * scale * 1e12:.3f} ps "
              f"at half ({over:.2f} of the limit)")
    print(f"convergence_worst_ratio = {ratio:.4f}")
    print(f"# worst at {where}")
    print(f"# ngspice CPU s: {sum(runner.cpu.values()):.1f}")
    return 0 if not found else 1


def benchmark(arguments):
    from .benchmark import (arc_deck_benchmark, audit_benchmark, ceff_benchmark, net_benchmark,
                            reduction_benchmark)
    from .stages import StageError

    if arguments.what == "audit":
        try:
            audit_benchmark(Path(arguments.build), Path(arguments.reference))
        except StageError as error:
            print(f"benchmark: {error}", file=sys.stderr)
            return 1
    elif arguments.what == "ceff":
        ceff_benchmark(Path(arguments.build))
    elif arguments.what == "nets":
        net_benchmark(Path(arguments.build))
    elif arguments.what == "reduction":
        reduction_benchmark(Path(arguments.build))
    else:
        arc_deck_benchmark(Path(arguments.build), Path(arguments.reference))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="keffaudit")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("settling", help="the settling rule against longer waits")
    command.add_argument("--rule", type=float, nargs=3, action="append",
                         metavar=("TAIL_SLEWS", "GAP", "SETUP"),
                         help="a rule to judge; default: the rule in use and each part shortened")
    command.add_argument("--constraints", action="store_true",
                         help="the constraint schedule of the CI sample's tables instead")
    command.add_argument("--output", default=None,
                         help="default: build/reports/settling.csv, or constraint_settling.csv")
    command.add_argument("--build", default="build")
    command.add_argument("--workers", type=int, default=0, help="default: usable cores")
    command.set_defaults(handler=settling)

    command = commands.add_parser("convergence", help="the time step against half of it")
    command.add_argument("stage", choices=("tables", "audit"))
    command.add_argument("--build", default="build")
    command.add_argument("--workers", type=int, default=0, help="default: usable cores")
    command.add_argument("--our-liberty", default="build/lib/keffaudit_plain_tt.lib")
    command.set_defaults(handler=convergence)

    command = commands.add_parser("characterise", help="run ngspice and write our Liberty")
    command.add_argument("--build", default="build")
    command.add_argument("--workers", type=int, default=0, help="default: usable cores")
    command.add_argument("--pending", default="signoff/pending",
                         help="cells with a present row there are measured but not written, "
                              "and constraint tables with a left_out row are not built")
    command.add_argument("--constraints", choices=("sample", "all", "none"), default="sample",
                         help="constrained pins: the CI sample (default), every pin, or none")
    command.add_argument("--output", help="the Liberty; default BUILD/lib/keffaudit_plain_tt.lib")
    command.add_argument("--reference", help="the reference deck's record; prints stage CPU in its units")
    command.set_defaults(handler=characterise)

    command = commands.add_parser("constraint-bound",
                                  help="simulate the written constraints again, on and off the grid")
    command.add_argument("--library", default="build/lib/keffaudit_plain_tt.lib")
    command.add_argument("--build", default="build")
    command.add_argument("--workers", type=int, default=0, help="default: usable cores")
    command.add_argument("--scope", choices=("sample", "all"), default="sample",
                         help="the CI sample's constrained pins (default) or every written one")
    command.add_argument("--characterised", default="build/reports/characterise.json",
                         help="the library's characterisation report, for the worst points of "
                              "its last refinement level")
    command.add_argument("--output", default="build/reports/constraint_bound.csv")
    command.set_defaults(handler=constraint_bound)

    command = commands.add_parser("sweep", help="the second method at one point of each "
                                                "table of the CI sample")
    command.add_argument("--library", default="liberty/keffaudit_plain_tt.lib")
    command.add_argument("--build", default="build")
    command.add_argument("--workers", type=int, default=0, help="default: usable cores")
    command.add_argument("--points", type=int, nargs="+",
                         help="positions in the sweep's list of points; default: all six")
    command.add_argument("--waits", type=float, default=1.0, help="factor on every wait")
    command.add_argument("--lead", type=float,
                         help="ns from the edges that set the state to the measured edges")
    command.add_argument("--max-step", type=float, default=2.0, help="ps")
    command.add_argument("--method", choices=("gear", "trap"), default="gear")
    command.set_defaults(handler=sweep)

    command = commands.add_parser("report", help="short report from signoff's report.json")
    command.add_argument("--build", default="build")
    command.add_argument("--signoff-report", default="build/signoff/keffaudit/report.json")
    command.add_argument("--command", default="signoff run signoff/keffaudit.toml")
    command.add_argument("--output", default="build/reports/plain_tt.md")
    command.set_defaults(handler=report)

    command = commands.add_parser("pending", help="fail when a pending row names an accuracy check")
    command.add_argument("file", nargs="?", default="signoff/pending")
    command.set_defaults(handler=pending)

    command = commands.add_parser("nets", help="write a generated RC net as SPEF and Verilog")
    command.add_argument("--kind", default="line")
    command.add_argument("--fanout", type=int, default=1)
    command.add_argument("--seed", type=int, default=1)
    command.add_argument("--driver")
    command.add_argument("--receivers", nargs="+")
    command.add_argument("--floating", action="store_true",
                         help="add a piece that the driver cannot reach, for a rejection case")
    command.add_argument("--output", default="build/nets")
    command.add_argument("--cases", action="store_true", help="write every committed case")
    command.add_argument("--build", default="build")
    command.set_defaults(handler=nets)

    command = commands.add_parser("arcs", help="write the six cells' arcs and side states as CSV")
    command.add_argument("--output", default="tests/cases/arcs/six_cells.csv")
    command.add_argument("--build", default="build")
    command.set_defaults(handler=arcs)

    command = commands.add_parser("reduction", help="pi and Elmore against sympy and OpenSTA")
    command.add_argument("--cases", default="tests/cases/nets")
    command.add_argument("--kit-liberty")
    command.add_argument("--our-liberty", default="build/lib/keffaudit_plain_tt.lib")
    command.add_argument("--build", default="build")
    command.set_defaults(handler=reduction)

    command = commands.add_parser("ceff", help="Ceff of every delay arc over the committed nets")
    command.add_argument("--cases", default="tests/cases/nets")
    command.add_argument("--our-liberty", default="build/lib/keffaudit_plain_tt.lib")
    command.add_argument("--build", default="build")
    command.set_defaults(handler=ceff)

    command = commands.add_parser("misses", help="present rows for cells that signoff failed")
    command.add_argument("report", nargs="?", default="build/signoff/keffaudit/report.json")
    command.set_defaults(handler=misses)

    command = commands.add_parser("audit", help="ground truth, linear tree and playback of each arc")
    command.add_argument("--our-liberty", default="build/lib/keffaudit_plain_tt.lib")
    command.add_argument("--arcs", nargs="+", help="cell names; default: every cell of our Liberty")
    command.add_argument("--nets", type=int, help="nets per arc; default: one per seed")
    command.add_argument("--seeds", type=int, nargs=2, metavar=("FIRST", "LAST"),
                         help="generator seeds of the nets; default: the fixed list's")
    command.add_argument("--slew-positions", type=int, nargs="+",
                         help="input slew indices of each arc's kit table; default: the fixed list's")
    command.add_argument("--case", help="one committed net case, driven by its own driver")
    command.add_argument("--variants", nargs="+", default=["ground_truth", "linear", "playback"])
    command.add_argument("--workers", type=int, default=0)
    command.add_argument("--output", default="build/reports/audit.csv")
    command.add_argument("--build", default="build")
    command.set_defaults(handler=audit)

    command = commands.add_parser("driver", help="driver model, Ceff lookup and OpenSTA against ngspice")
    command.add_argument("--our-liberty", default="build/lib/keffaudit_plain_tt.lib")
    command.add_argument("--audit", default="build/reports/audit.csv",
                         help="the audit's ground truth of the same seeds and slews")
    command.add_argument("--seeds", type=int, nargs=2, metavar=("FIRST", "LAST"),
                         help="generator seeds of the nets; default: the fixed list's")
    command.add_argument("--slew-positions", type=int, nargs="+",
                         help="input slew indices of each arc's kit table; default: the fixed list's")
    command.add_argument("--paths", help="OpenSTA's path table of the same nets, to join its arrivals")
    command.add_argument("--output", default="build/reports/driver.csv")
    command.add_argument("--build", default="build")
    command.set_defaults(handler=driver)

    command = commands.add_parser("gate", help="OpenSTA timing our SDF from the driver model against ngspice")
    command.add_argument("--our-liberty", default="build/lib/keffaudit_plain_tt.lib")
    command.add_argument("--audit", default="build/reports/audit.csv",
                         help="the audit's ground truth of the fixed list")
    command.add_argument("--cell", help="one driving cell of the fixed list")
    command.add_argument("--net", help="one net of the fixed list; leaves out the SPEF pi check")
    command.add_argument("--workers", type=int, default=0)
    command.add_argument("--output", default="build/reports/gate.csv")
    command.add_argument("--build", default="build")
    command.set_defaults(handler=gate)

    command = commands.add_parser("paths", help="OpenSTA's calculators and our SDF on the fixed list")
    command.add_argument("--our-liberty", default="build/lib/keffaudit_plain_tt.lib")
    command.add_argument("--audit", default="build/reports/audit.csv",
                         help="the audit's points, whose ground truth the paths are judged by")
    command.add_argument("--workers", type=int, default=0)
    command.add_argument("--output", default="build/reports/paths.csv")
    command.add_argument("--build", default="build")
    command.set_defaults(handler=paths)

    command = commands.add_parser("benchmark", help="CPU seconds of one arc deck, nets per second or reduction time")
    command.add_argument("what", nargs="?", choices=("arc", "nets", "reduction", "ceff", "audit"), default="arc")
    command.add_argument("--build", default="build/benchmark")
    command.add_argument("--reference", default="build/benchmark/reference.json",
                         help="JSON of the arc deck's CPU seconds, which arc writes and audit reads")
    command.set_defaults(handler=benchmark)

    arguments = parser.parse_args(argv)
    return arguments.handler(arguments)
