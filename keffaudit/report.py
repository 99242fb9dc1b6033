"""Short report of a plain-view build from signoff's report.json and our run summary."""

import csv
import json
import re
import statistics
from pathlib import Path


class ReportError(Exception):
    pass


ITEM = re.compile(r"^(?P<cell>[^/]+)/(?P<corner>[^/]+)/(?P<kind>delay|slew)/(?P<arc>[^/]+)/"
                  r"(?P<edge>rise|fall)(?:/(?P<where>.+))?$")


def load(path, what):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{what} {path} is missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{what} {path}: {error}") from None


def check(report, name):
    checks = report.get("checks", {})
    if name not in checks:
        raise ReportError(f"signoff report has no {name} check")
    return checks[name]


def arc_errors(arcs):
    """Worst signed error in percent per (cell, arc, kind), from signoff's table_ps and ngspice_ps."""
    worst = {}
    for item in arcs.get("items", []):
        match = ITEM.match(item.get("name", ""))
        if not match:
            continue
        if "table_ps" not in item or "ngspice_ps" not in item:
            raise ReportError(f"arcs item {item['name']} has no table_ps or ngspice_ps")
        table = item["table_ps"]
        # a range of ngspice values (signoff's side states) is judged at its nearest value
        ngspice = min(item["ngspice_ps"], key=lambda value: abs(table - value))
        error = 100.0 * (table - ngspice) / ngspice
        key = (match["cell"], match["arc"], match["kind"])
        where = f"{match['edge']} {match['where'] or 'grid'}"
        if key not in worst or abs(error) > abs(worst[key][0]):
            worst[key] = (error, table - ngspice, where, item["status"])
    if not worst:
        raise ReportError("signoff report has no delay or slew items")
    return worst


# constraints stand in the reference table, but signoff's median holds delays and slews only
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")


def cell_medians(path):
    """Median of |own/kit - 1| in percent per cell and over all delay and slew entries, from
    signoff's reference CSV."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"reference table {path} is missing")
    errors = {}
    with path.open(newline="") as handle:
        for number, row in enumerate(csv.DictReader(handle), start=2):
            try:
                own, kit = float(row["own_ps"]), float(row["kit_ps"])
                cell = row["cell"]
            except (KeyError, TypeError, ValueError):
                raise ReportError(f"{path} line {number}: no cell, own_ps and kit_ps") from None
            if row.get("table") in CONSTRAINT_TABLES:
                continue
            if not kit > 0:
                raise ReportError(f"{path} line {number}: kit value {kit} is not above 0")
            errors.setdefault(cell, []).append(100.0 * abs(own / kit - 1.0))
    if not errors:
        raise ReportError(f"{path} holds no entries")
    every = [value for values in errors.values() for value in values]
    return ({cell: (statistics.median(values), len(values)) for cell, values in errors.items()},
            statistics.median(every), len(every))


def constraint_lines(summary):
    """Refined constraint grids, one row per table."""
    constraints = summary.get("constraints")
    if constraints is None or "checks" not in constraints:
        raise ReportError("characterisation summary has no constraints")
    lines = [
        "",
        "## Constraint grids",
        "",
        f"Refined by levels from the kit's grid, at most {constraints['levels']}: a midpoint is kept "
        "where interpolation misses it by more than 2.5% or 1 ps plus the bracket widths of the "
        "three points. A miss past 2.5% or 1 ps but within the widths is decided by searching "
        "its three points again to narrower brackets (in parentheses). The last level's worst "
        "miss is given over its allowance; a table whose last level still kept a point is not "
        "written.",
        "",
        "| table | grid | added related (ns) | added constrained (ns) | points by level | "
        "last level's worst | written |",
        "|---|---|---|---|---|---|---|",
    ]
    for entry in constraints["checks"]:
        added = entry["added"] + [[]] * (2 - len(entry["added"]))
        grid = " x ".join(str(len(index)) for index in entry["indices"])
        searched = ", ".join(str(level["searched"]) + (f" ({sum(level['narrowed'])})"
                                                        if level.get("narrowed") else "")
                             for level in entry["levels"])
        worst = entry["levels"][-1]["worst"] if entry["levels"] else None
        ratio = f"{worst['ratio']:.2f} ({worst['error_ps']:.2f} ps)" if worst else "none"
        lines.append(f"| {entry['table'].replace('sky130_fd_sc_hd__', '')} | {grid} | "
                     f"{', '.join(f'{x:g}' for x in added[0]) or 'none'} | "
                     f"{', '.join(f'{x:g}' for x in added[1]) or 'none'} | {searched} | {ratio} | "
                     f"{'yes' if entry['converged'] else 'no'} |")
    left_out = constraints.get("left_out", [])
    if left_out:
        lines += ["", "Left out by `left_out:constraint:` rows in signoff/pending, not searched: "
                  + ", ".join(table.replace("sky130_fd_sc_hd__", "") for table in left_out) + "."]
    return lines


def write_report(build, signoff_report, command):
    report = load(signoff_report, "signoff report")
    summary = load(Path(build) / "reports" / "characterise.json", "characterisation summary")
    reference = check(report, "reference")
    figures = {name: figure["value"] for name, figure in reference.get("figures", {}).items()}
    medians = {name: value for name, value in figures.items() if name.startswith("kit_median")}
    if not medians:
        raise ReportError("signoff report has no kit median figure")
    worst = arc_errors(check(report, "arcs"))

    lines = [
        "# Plain view, typical corner",
        "",
        f"Made by `make sample`, which runs `python -m keffaudit characterise` and `{command}` "
        f"(signoff {report.get('version', '?')}), verdict {report.get('verdict', '?')}. "
        f"Written by `python -m keffaudit report` from signoff's report.json.",
        "",
        "## Kit median",
        "",
        "| figure | value | bound |",
        "|---|---|---|",
    ]
    for name, value in sorted(medians.items()):
        bound = ("none, signoff does not judge constraints against the kit"
                 if name.endswith("_constraints_pct") else "25% (the specification's, plain view)")
        lines.append(f"| {name} | {value:.1f}% | {bound} |")
    for item in reference.get("items", []):
        lines += ["", f"signoff: {item['name']} {item['status']}: {item['text']}"]

    tables = sorted((Path(signoff_report).parent / "models").glob("reference.*.csv"))
    if len(tables) != 1:
        raise ReportError(f"expected one reference table beside {signoff_report}, found {len(tables)}")
    per_cell, overall, count = cell_medians(tables[0])
    library = [value for name, value in medians.items() if name.endswith("_plain_pct")]
    if len(library) != 1 or abs(overall - library[0]) > 0.01:
        raise ReportError(f"median {overall:.3f}% of {tables[0].name} does not reproduce signoff's {library}")
    lines += [
        "",
        f"Per cell, as the median of |own/kit - 1| over the entries of signoff's {tables[0].name}, "
        f"which gives the library median of {overall:.2f}% over {count} entries again.",
        "",
        "| cell | entries | median |",
        "|---|---|---|",
    ]
    for cell, (value, entries) in sorted(per_cell.items()):
        lines.append(f"| {cell} | {entries} | {value:.1f}% |")

    lines += [
        "",
        "## Our tables against ngspice",
        "",
        "Worst error of signoff's re-simulation over its grid, between-point and bend items "
        "(bound 5% or 2 ps, whichever is larger). Where signoff gives a range of ngspice values "
        "for its side states, the error is taken to the nearest one.",
        "",
        "| cell | arc | kind | worst error | in ps | where | status |",
        "|---|---|---|---|---|---|---|",
    ]
    for (cell, arc, kind), (error, picoseconds, where, status) in sorted(worst.items()):
        lines.append(f"| {cell} | {arc} | {kind} | {error:+.2f}% | {picoseconds:+.2f} | {where} | "
                     f"{status} |")

    lines += [
        "",
        "## Grid refinement",
        "",
        "Midpoints kept where linear interpolation missed by more than 2.5% or 1 ps, and the "
        "worst miss of the written table at the simulated points it leaves out, relative to the "
        "value or 40 ps, whichever is larger (5% is the arc bound).",
        "",
        "| arc | added slews (ns) | added loads (pF) | worst left-out miss |",
        "|---|---|---|---|",
    ]
    for arc in summary["arcs"]:
        left_out = arc["worst_left_out_point"]
        lines.append(f"| {arc['arc']} | {', '.join(f'{s:g}' for s in arc['added_slews']) or 'none'} | "
                     f"{', '.join(f'{c:g}' for c in arc['added_loads']) or 'none'} | "
                     f"{100 * left_out['relative']:.2f}% |")
    lines += constraint_lines(summary)
    lines += ["", "## Stage times", "",
              f"Wall time with {summary['workers']} ngspice workers; a cached deck takes no time.",
              "", "| stage | wall s |", "|---|---|"]
    for stage, seconds in summary["stages_s"].items():
        lines.append(f"| {stage} | {seconds} |")
    return "\n".join(lines) + "\n"
