"""Constraint tables as curves over the related slew, with the points refinement added."""

import math
from pathlib import Path

COLUMNS = 4


def constraint_figure(summary, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    checks = summary["constraints"]["checks"]
    if not checks:
        return None
    rows = math.ceil(len(checks) / COLUMNS)
    figure, axes = plt.subplots(rows, COLUMNS, figsize=(4.2 * COLUMNS, 3.3 * rows), squeeze=False)
    for plot, entry in zip(axes.flat, checks):
        related = entry["indices"][0]
        added_related = set(entry["added"][0])
        values = entry["values"]
        curves = ([(None, values)] if len(entry["indices"]) == 1 else
                  [(slew, [row[column] for row in values])
                   for column, slew in enumerate(entry["indices"][1])])
        for slew, curve in curves:
            ps = [1e3 * value for value in curve]
            label = None if slew is None else f"{slew:g} ns"
            line, = plot.plot(related, ps, linewidth=1, label=label)
            kit = [(x, y) for x, y in zip(related, ps) if x not in added_related]
            new = [(x, y) for x, y in zip(related, ps) if x in added_related]
            plot.plot(*zip(*kit), "o", color=line.get_color(), markersize=3)
            if new:
                plot.plot(*zip(*new), "^", color=line.get_color(), markersize=4)
        levels = len(entry["levels"])
        status = "written" if entry["converged"] else "left out"
        plot.set_title(f"{entry['table'].replace('sky130_fd_sc_hd__', '')}\n"
                       f"{levels} levels, {status}", fontsize=8)
        plot.set_xlabel("related pin transition (ns)", fontsize=7)
        plot.set_ylabel("constraint (ps)", fontsize=7)
        plot.tick_params(labelsize=7)
        plot.grid(True, linewidth=0.3)
        if len(curves) > 1:
            plot.legend(title="constrained", fontsize=6, title_fontsize=6)
    for plot in axes.flat[len(checks):]:
        plot.set_visible(False)
    figure.suptitle("constraint tables: circles on the kit's grid, triangles added by refinement",
                    fontsize=9)
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    plt.close(figure)
    return path
