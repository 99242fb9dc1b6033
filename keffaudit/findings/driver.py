"""Driver delay, driver slew and arrival errors of our driver model beside the single-Ceff
lookup and OpenSTA's calculators, against the audit's ngspice ground truth."""

import csv
import math
from pathlib import Path

from ..audit.decks import place_name

EDGES = ("rise", "fall")
# OpenSTA's calculators whose arrivals the table joins from paths.csv, our Liberty
PATHS_LIBRARY = "ours"


class FindingsError(Exception):
    pass


def read_csv(path, what):
    path = Path(path)
    if not path.is_file():
        raise FindingsError(f"{what} {path} is missing")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise FindingsError(f"{what} {path} holds no row")
    return rows


def number(row, column, where):
    """A float from ROW; an empty or garbled cell is an error that names its column."""
    text = row.get(column)
    if text is None:
        raise FindingsError(f"{where}: column {column} is missing")
    try:
        value = float(text)
    except ValueError:
        raise FindingsError(f"{where}: column {column} holds {text!r}") from None
    if not math.isfinite(value):
        raise FindingsError(f"{where}: column {column} holds {text!r}")
    return value


def error(value, reference, where):
    if not reference > 0:
        raise FindingsError(f"{where}: ground truth {reference} is not above 0")
    return (value - reference) / reference


def opensta_arrivals(paths_csv):
    """(arc, net, input slew, edge, receiver) -> {calculator: (arrival, driver delay, driver
    slew, status)} of our Liberty. The driver delay is the path's, which is what the
    arrival adds to, and the slew is report_dcalc's."""
    found = {}
    for row in read_csv(paths_csv, "OpenSTA path table"):
        if row["library"] != PATHS_LIBRARY or row["calculator"] == "sdf":
            continue
        where = f"{paths_csv}: {row['arc']} {row['net']} {row['receiver']} {row['calculator']}"
        key = (row["arc"], row["net"], round(number(row, "input_slew", where), 9), row["edge"],
               row["receiver"].replace("/", ":"))
        found.setdefault(key, {})[row["calculator"]] = (
            number(row, "arrival", where), number(row, "driver_delay_path", where),
            number(row, "slew_dcalc", where), row["status"])
    return found


def driver_rows(build, our_liberty, audit_csv, seeds, positions, paths_csv=None, progress=print):
    """One row per arc, net, input slew, edge and receiving pin."""
    from ..audit.run import audited_arcs, fixed_slews, fixed_specs
    from ..ceff import arc_row, scale_pi
    from ..driver import net_timing
    from ..nets.cases import open_generator
    from ..reduce.moments import reduce_net
    from ..sta.paths import arc_key, read_libraries

    build = Path(build)
    libraries = read_libraries(build, our_liberty)
    kit_cells, header, ours, our_arcs = (libraries.kit_cells, libraries.header, libraries.ours,
                                         libraries.arcs)
    truth = {}
    for row in read_csv(audit_csv, "ground truth"):
        where = f"{audit_csv}: {row['arc']} {row['net']}"
        truth[(row["arc"], row["net"], round(number(row, "input_slew", where), 9), row["edge"])] = row
    calculators = opensta_arrivals(paths_csv) if paths_csv else {}
    names = sorted({name for found in calculators.values() for name in found})
    generator, _ = open_generator(build)
    scale = header.time_scale
    rows, arcs = [], audited_arcs(kit_cells)
    for done, arc in enumerate(arcs, 1):
        ours_arc = our_arcs.get(arc_key(arc))
        if ours_arc is None:
            raise FindingsError(f"{arc.name} is not an arc of our Liberty")
        for spec in fixed_specs(arc.cell, seeds):
            net = generator.generate(spec)
            reductions = {r.edge: r for r in reduce_net(net, ours, header.capacitance_scale)}
            for slew in fixed_slews(arc, positions):
                timings = net_timing(ours_arc, net, ours, header, slew)
                for edge in EDGES:
                    where = f"{arc.name} {net.name} {edge} input slew {slew:g}"
                    point = truth.get((arc.name, net.name, round(float(slew), 9), edge))
                    if point is None:
                        raise FindingsError(f"{audit_csv} has no ground truth for {where}")
                    timing, reduction = timings[edge], reductions[edge]
                    lookup = arc_row("ours", ours_arc, edge, net.name, scale_pi(reduction.pi, header),
                                     slew, header)
                    delay = number(point, "ground_truth_drv_delay", where)
                    driver_slew = number(point, "ground_truth_drv_slew", where)
                    for pin in (load.name for load in net.loads):
                        arrival = number(point, f"ground_truth_{place_name(pin)}_delay", where)
                        elmore = reduction.elmore[pin] / scale
                        row = {
                            "arc": arc.name, "net": net.name, "input_slew": slew, "edge": edge,
                            "receiver": pin, "c2": timing.pi[0], "rpi": timing.pi[1], "c1": timing.pi[2],
                            "model_ceff": timing.ceff, "flagged": timing.source.flagged,
                            "ground_truth_driver_delay": delay, "ground_truth_driver_slew": driver_slew,
                            "ground_truth_arrival": arrival,
                            "model_driver_delay_error": error(timing.delay, delay, where),
                            "model_driver_slew_error": error(timing.slew, driver_slew, where),
                            "model_arrival_error": error(timing.arrivals[pin], arrival, where),
                            "model_arrival_error_ps": (timing.arrivals[pin] - arrival) * scale * 1e12,
                            "ceff_driver_delay_error": error(lookup.ceff_delay_lookup.value, delay, where),
                            "ceff_driver_slew_error": error(lookup.ceff_slew_lookup.value, driver_slew, where),
                            "ceff_elmore_arrival_error": error(lookup.ceff_delay_lookup.value + elmore,
                                                               arrival, where),
                            "total_c_driver_delay_error": error(lookup.total_delay.value, delay, where)}
                        if calculators:
                            found = calculators.get((arc.name, net.name, round(float(slew), 9), edge, pin))
                            if found is None or set(found) != set(names):
                                raise FindingsError(f"{paths_csv}: no OpenSTA arrival of every "
                                                    f"calculator at {where} {pin}")
                            for name in names:
                                value, driver_delay, slew_dcalc, status = found[name]
                                row[f"opensta_{name}_driver_delay_error"] = error(driver_delay, delay, where)
                                row[f"opensta_{name}_driver_slew_error"] = error(slew_dcalc, driver_slew, where)
                                row[f"opensta_{name}_arrival_error"] = error(value, arrival, where)
                                row[f"opensta_{name}_status"] = status
                        rows.append(row)
        progress(f"driver: {done} of {len(arcs)} arcs done", flush=True)
    return rows, names


def write_rows(rows, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    if not rows:
        raise FindingsError(f"no rows to write to {path}")
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    return path


COLUMNS = (("model_driver_delay_error", "model delay"), ("model_driver_slew_error", "model slew"),
           ("model_arrival_error", "model arrival"), ("ceff_driver_delay_error", "Ceff delay"),
           ("ceff_driver_slew_error", "Ceff slew"), ("ceff_elmore_arrival_error", "Ceff+Elmore arrival"))


def worst_of(rows, column):
    """The row of largest magnitude in COLUMN; the first of equals."""
    chosen = None
    for row in rows:
        if chosen is None or abs(row[column]) > abs(chosen[column]):
            chosen = row
    if chosen is None:
        raise FindingsError(f"no rows to take the worst {column} of")
    return chosen


def summary(rows, names, command):
    """Per arc: the worst signed error in percent of each column."""
    columns = list(COLUMNS)
    if "dmp_ceff_elmore" in names:
        columns += [(f"opensta_dmp_ceff_elmore_{name}_error", f"dmp_ceff_elmore {label}")
                    for name, label in (("driver_delay", "delay"), ("driver_slew", "slew"),
                                        ("arrival", "arrival"))]
    lines = ["# Driver model, single-Ceff lookup and OpenSTA against the ngspice ground truth", "",
             f"Written by `{command}`. Each cell is the worst signed error in percent over the "
             "nets, input slews, edges and receiving pins of the run; a driver figure is taken "
             "at the driver pin. Model: our Thevenin driver model and its arrival through the "
             "tree. Ceff: one table lookup at the single Ceff, with the Elmore wire delay.", "",
             "| arc | " + " | ".join(label for _, label in columns) + " |",
             "|---|" + "---|" * len(columns)]
    arcs = sorted({row["arc"] for row in rows})
    for arc in arcs + [""]:
        chosen = [row for row in rows if not arc or row["arc"] == arc]
        cells = [f"{100 * worst_of(chosen, column)[column]:+.2f}" for column, _ in columns]
        lines.append(f"| {arc or 'all arcs'} | " + " | ".join(cells) + " |")
    over = sum(abs(row["model_arrival_error"]) > 0.10 for row in rows)
    lines += ["", f"Receiving pins: {len(rows)}. Model arrivals more than 10% from ngspice: {over}.", ""]
    return "\n".join(lines)


def plot(rows, names, path, title):
    """Histograms of the arrival errors of each method."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    methods = [("model_arrival_error", "driver model"), ("ceff_elmore_arrival_error", "Ceff + Elmore")]
    if "dmp_ceff_elmore" in names:
        methods.append(("opensta_dmp_ceff_elmore_arrival_error", "OpenSTA dmp_ceff_elmore"))
    figure, axis = plt.subplots(figsize=(7, 4.5))
    for column, label in methods:
        axis.hist([100 * row[column] for row in rows], bins=60, range=(-30, 30), histtype="step",
                  label=label)
    for bound in (-10, 10):
        axis.axvline(bound, color="grey", linestyle="--", linewidth=0.8)
    beyond = sum(abs(row[column]) > 0.30 for row in rows for column, _ in methods)
    if beyond:
        axis.text(0.01, 0.97, f"{beyond} values beyond +-30% not shown", transform=axis.transAxes,
                  fontsize=8, va="top")
    axis.set_xlabel("arrival error at the receiving pin against ngspice (%)")
    axis.set_ylabel("receiving pins")
    axis.set_title(title)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)
    return path
