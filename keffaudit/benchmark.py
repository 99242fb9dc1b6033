"""CPU seconds of one arc deck and the share spent loading the device models."""

import json
import resource
import shutil
from pathlib import Path

from . import spice
from .arcs import arc_states
from .characterise import delay
from .characterise.jobs import Runner
from .characterise.stimulus import supplies
from .kit import device_models, open_kit, subcircuit_ports
from .liberty.read import read_liberty
from .stages import reference_seconds

CELL = "sky130_fd_sc_hd__dfxtp_1"


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def timed(runner, decks):
    before = child_cpu()
    runner.run_all(decks)
    return child_cpu() - before


def model_load_seconds(runner, kit, header, cell):
    """CPU seconds of a deck that only loads the models and finds an operating point."""
    netlist = kit.cell_netlist(cell.name)
    values = {"cell": cell.name, "models": device_models(kit.models, kit.model_section, [netlist]),
              "temperature": f"{header.temperature:g}", "supplies": supplies(cell, header),
              "ports": " ".join(subcircuit_ports(netlist)),
              "input_ties": "\n".join(f"vtie_{name.lower()} {name} 0 0" for name, pin in cell.pins.items()
                                      if pin.direction == "input")}
    deck = spice.Deck(f"{cell.name}.model_load", spice.render(spice.template("model_load.sp"), values),
                      {"cell.sp": netlist}, ["loaded"], str(kit.models), kit.model_section)
    return timed(runner, [deck])


def arc_deck_benchmark(build, reference):
    """Runs uncached, so the child CPU time belongs to the arc's decks.

    The arc's CPU seconds go to REFERENCE as the unit of the other benchmarks and of CI's stages.
    """
    build = Path(build)
    shutil.rmtree(build, ignore_errors=True)
    kit = open_kit()
    header, cells = read_liberty(kit.liberty, [CELL], build / "cache" / "liberty")
    cell = cells[CELL]
    runner = Runner(build, workers=1)
    runner_cache = runner.cache_dir

    load_seconds = model_load_seconds(runner, kit, header, cell)

    arc = arc_states(cell)[0]
    decks = delay.arc_decks(arc, cell, header, kit, arc.slews, arc.loads)
    shutil.rmtree(runner_cache, ignore_errors=True)
    # every child here is one of these decks, so all workers may run them
    arc_seconds = timed(Runner(build), decks)
    points = len(arc.slews) * len(arc.loads)
    print(f"arc = {arc.name}")
    print(f"decks = {len(decks)}")
    print(f"points = {points}")
    print(f"arc_deck_cpu_s = {arc_seconds:.2f}")
    print(f"model_load_cpu_s = {load_seconds:.2f}")
    print(f"model_load_share = {len(decks) * load_seconds / arc_seconds:.3f}")
    point_seconds = (arc_seconds - len(decks) * load_seconds) / points
    print(f"cpu_s_per_point = {point_seconds:.3f}")
    print(f"cpu_s_per_point_reference_decks = {point_seconds / arc_seconds:.4f}")

    reference = Path(reference)
    reference.parent.mkdir(parents=True, exist_ok=True)
    reference.write_text(json.dumps({"cell": CELL, "arc": arc.name, "decks": len(decks), "points": points,
                                     "arc_deck_cpu_s": arc_seconds, "model_load_cpu_s": load_seconds},
                                    indent=1) + "\n")
    print(f"wrote {reference}")


def net_benchmark(build, count=100):
    """Generates and writes COUNT nets of each kind with fixed seeds."""
    from .nets.cases import open_generator, write_net
    from .nets.generate import FANOUTS, KINDS, Spec

    build = Path(build)
    generator, cells = open_generator(build)
    for kind in KINDS:
        fanouts = list(range(FANOUTS[kind][0], FANOUTS[kind][1] + 1))
        before = resource.getrusage(resource.RUSAGE_SELF)
        for seed in range(1, count + 1):
            net = generator.generate(Spec(kind, fanouts[seed % len(fanouts)], seed))
            write_net(net, cells, build / "nets" / kind)
        after = resource.getrusage(resource.RUSAGE_SELF)
        seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        print(f"{kind}_nets = {count}")
        print(f"{kind}_nets_per_cpu_s = {count / seconds:.1f}")


def reduction_benchmark(build, count=1000):
    """CPU seconds to reduce COUNT generated nets, both edges, after generating them."""
    from .nets.cases import open_generator
    from .nets.generate import FANOUTS, KINDS, Spec
    from .reduce.moments import reduce_net

    generator, cells = open_generator(Path(build))
    shapes = [(kind, fanout) for kind in KINDS for fanout in range(FANOUTS[kind][0], FANOUTS[kind][1] + 1)]
    nets = [generator.generate(Spec(*shapes[seed % len(shapes)], seed)) for seed in range(1, count + 1)]
    before = resource.getrusage(resource.RUSAGE_SELF)
    for net in nets:
        reduce_net(net, cells, generator.header.capacitance_scale)
    after = resource.getrusage(resource.RUSAGE_SELF)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"reduced_nets = {count}")
    print(f"reduction_cpu_s = {seconds:.2f}")
    print(f"reduction_ms_per_net = {1000 * seconds / count:.2f}")


def ceff_benchmark(build, cases="tests/cases/nets"):
    """Ceff solutions per CPU second over the committed nets, every kit arc, edge and slew."""
    from .ceff import library_rows
    from .kit import open_kit
    from .nets.generate import CELLS
    from .nets.spef import read_spef_file

    header, cells = read_liberty(open_kit().liberty, list(CELLS), Path(build) / "cache" / "liberty")
    nets = [read_spef_file(path.with_suffix(".spef"))[path.stem] for path in sorted(Path(cases).glob("*.v"))]
    before = resource.getrusage(resource.RUSAGE_SELF)
    rows = library_rows("kit", header, cells, header, cells, nets)
    after = resource.getrusage(resource.RUSAGE_SELF)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    solutions = 2 * len(rows)
    print(f"ceff_solutions = {solutions}")
    print(f"ceff_solutions_per_cpu_s = {solutions / seconds:.0f}")


def audit_benchmark(build, reference):
    """CPU seconds of one uncached ground-truth point at fan-out 1 and 4, and the model load.

    The points are also given in units of the arc decks whose CPU seconds REFERENCE holds.
    """
    from .audit.decks import audit_deck
    from .audit.run import audited_arcs, fixed_slews, make_load
    from .nets.cases import open_generator
    from .nets.generate import CELLS, Spec

    unit = reference_seconds(reference)
    build = Path(build)
    shutil.rmtree(build / "cache" / "spice", ignore_errors=True)
    kit = open_kit()
    header, cells = read_liberty(kit.liberty, list(CELLS), build / "cache" / "liberty")
    generator, _ = open_generator(build)
    runner = Runner(build, workers=1)
    arc = audited_arcs({CELL: cells[CELL]})[0]
    load_seconds = model_load_seconds(runner, kit, header, cells[CELL])
    print(f"model_load_cpu_s = {load_seconds:.2f}")
    for fanout, kind in ((1, "line"), (4, "fanout")):
        net = generator.generate(Spec(kind, fanout, 1, driver=CELL, receivers=(CELL,) * fanout))
        deck, _ = audit_deck("ground_truth", arc, [make_load(net, cells, header.capacitance_scale)],
                             fixed_slews(arc)[:1], header, kit, cells)
        seconds = timed(runner, [deck])
        print(f"ground_truth_point_fanout{fanout}_cpu_s = {seconds:.2f}")
        print(f"ground_truth_point_fanout{fanout}_reference_decks = {seconds / unit:.4f}")
        print(f"ground_truth_point_fanout{fanout}_model_load_share = {load_seconds / seconds:.3f}")
