"""Ground-truth, linear-tree and playback decks of one arc's driver and its nets."""

import re
from dataclasses import dataclass, field, replace

from .. import spice
from ..arcs import ArcError, flop_states, gate_pins, input_pins, strip_bar
from ..characterise.stimulus import (RULE, Response, Settle, Source, driven_pins, either_edge,
                                     full_swing, last_crossing_line, max_step, schedule, stop_line,
                                     supplies)
from ..kit import device_models, subcircuit_ports
from ..nets.graph import GROUND, NetError, merge_series
from ..reduce.subcircuit import pi_subcircuit, subcircuit_name

VARIANTS = ("ground_truth", "linear", "playback")
SHORT = {"ground_truth": "gt", "lumped": "lump", "linear": "lin", "playback": "pb"}


class AuditError(Exception):
    pass


@dataclass
class Copy:
    """One driver into one load: a variant of one net, for one output edge or both."""

    variant: str
    net: str
    edges: tuple
    driver_node: str
    receivers: dict
    outputs: dict = field(default_factory=dict)

    @property
    def prefix(self):
        edge = "" if len(self.edges) == 2 else f"_{self.edges[0][0]}"
        return f"{SHORT[self.variant]}_{self.net}{edge}"


def place_name(pin_name):
    """A receiving pin's name in measurement names: u1:D gives u1d."""
    return re.sub(r"[^a-z0-9]", "", pin_name.lower())


def node_name(prefix, name):
    return f"{prefix}_{re.sub(r'[^A-Za-z0-9_]', '_', name)}"


# the receivers' own capture: clock pulse width, then settling before the driver moves again
CAPTURE_PULSE_NS = 1.0
CAPTURE_SETTLE_NS = 1.0
CAPTURE_NODES = {1: "capture_high", 0: "capture_low"}
# The first bound of a net's waits is our Liberty's lookup at its total capacitance, with the
# largest Elmore delay of its loads added to the delay and twice that to the slew, and a margin.
BOUND_MARGIN = 1.2


def receiver_setup(cell, pin):
    """The clock pin of a receiver, the level it pulses to while it captures PIN, and the
    levels of its other inputs at which that pulse stores PIN."""
    sequential = cell.sequential
    attributes = sequential.attributes if sequential else {}
    if sequential is not None and sequential.kind == "ff":
        clock = attributes.get("clocked_on", "")
        levels = next((ties for data, ties in flop_states(cell) if data == pin), None)
        if levels is None:
            raise AuditError(f"{cell.name}: Q follows {pin} in no side state")
    elif sequential is not None and sequential.kind == "latch":
        clock = attributes.get("enable", "")
        if attributes.get("data_in") != pin:
            raise AuditError(f"{cell.name}: {pin} is not the latch's data_in")
        levels = {}
    elif sequential is not None and cell.attributes.get("clock_gating_integrated_cell"):
        style = cell.attributes["clock_gating_integrated_cell"]
        role = gate_pins(cell)
        if role.get("clock_gate_enable_pin") != pin:
            raise AuditError(f"{cell.name}: {pin} is not the clock-gate enable pin")
        # a latch_posedge gate is transparent while the clock is low
        if style.startswith("latch_posedge"):
            clock = "!" + role.get("clock_gate_clock_pin", "")
        elif style.startswith("latch_negedge"):
            clock = role.get("clock_gate_clock_pin", "")
        else:
            raise AuditError(f"{cell.name}: clock gate style {style} is not built")
        levels = {}
    else:
        raise AuditError(f"{cell.name}: no sequential group to hold a receiver with")
    clock_pin = strip_bar(clock)
    if clock_pin not in cell.pins:
        raise AuditError(f"{cell.name}: clock {clock!r} is not a pin")
    free = sorted(set(input_pins(cell)) - {pin, clock_pin} - set(levels))
    if free:
        raise AuditError(f"{cell.name}: inputs {free} have no level while {pin} is captured")
    return clock_pin, int(not clock.startswith("!")), levels


@dataclass
class Capture:
    """The driver's schedule with room for the receivers' capture pulse."""

    plan: object
    pulse: dict
    hold_from: float


def capture_schedule(arc, header, slew, response, rule=RULE):
    """Every driver edge from the plan's ready time on moves later by a capture slot, in
    which each receiver's own clock pulse stores the driver's settled first level."""
    plan = schedule(arc, header, slew, response, rule)
    if plan.ready is None:
        raise AuditError(f"{arc.name}: the schedule has no settled first level to capture")
    fast_slew = arc.slews[0]
    fast = full_swing(header, fast_slew)
    slot = 2 * fast + CAPTURE_PULSE_NS + CAPTURE_SETTLE_NS

    def later(time):
        return time if time is None or time < plan.ready else time + slot

    def moved(source):
        edges = [(later(start), rising, edge_slew) for start, rising, edge_slew in source.edges]
        return Source(source.start_level, edges)

    settles = [replace(settle, start=later(settle.start), next_start=later(settle.next_start))
               for settle in plan.settles]
    shifted = replace(plan, related=moved(plan.related), data=moved(plan.data),
                      others={pin: moved(source) for pin, source in plan.others.items()},
                      rise_from=later(plan.rise_from), fall_from=later(plan.fall_from),
                      stop=plan.stop + slot, settles=settles)
    end = plan.ready + fast + CAPTURE_PULSE_NS
    pulse = {1: Source(0).add(plan.ready, True, fast_slew).add(end, False, fast_slew),
             0: Source(1).add(plan.ready, False, fast_slew).add(end, True, fast_slew)}
    return Capture(shifted, pulse, plan.ready + slot)


def first_bound(arc, cells, header, slew, load):
    """The response that sizes the waits of one net at one slew, from the driver arc's
    tables in CELLS at the net's total capacitance of each edge."""
    from ..ceff import lookup
    from ..liberty.read import LibertyError

    try:
        timing = cells[arc.cell].timing(arc.pin, arc.related_pin, arc.timing_type)
    except (KeyError, LibertyError) as error:
        raise AuditError(f"{arc.name}: no tables to bound the waits with: {error}") from None
    scale = header.time_scale
    elmore = max((max(reduction.elmore.values(), default=0.0) for reduction in load.reductions.values()),
                 default=0.0) / scale

    def values(at_slew):
        found = {}
        for edge in arc.edges:
            load_units = load.total(edge) / header.capacitance_scale
            delay = lookup(timing.tables[f"cell_{edge}"], at_slew, load_units).value
            output_slew = lookup(timing.tables[f"{edge}_transition"], at_slew, load_units).value
            found[edge] = (delay, output_slew)
        return found

    measured = {edge: (BOUND_MARGIN * (delay + elmore), BOUND_MARGIN * (output_slew + 2 * elmore))
                for edge, (delay, output_slew) in values(slew).items()}
    fast = values(arc.slews[0])
    fast_either = either_edge({edge: (delay + elmore, output_slew + 2 * elmore)
                               for edge, (delay, output_slew) in fast.items()}, BOUND_MARGIN)
    # shielding makes the driver pin's slew faster than the lumped load's, so the step takes half
    return Response(measured, fast_either, 0.5 * min(output_slew for _, output_slew in fast.values()),
                    min(delay for delay, _ in fast.values()))


def instance(name, cell_name, ports, nodes):
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise AuditError(f"{name}: ports {missing} of {cell_name} have no node")
    return f"x{name} {' '.join(nodes[port] for port in ports)} {cell_name}"


def driver_lines(copy, arc, cell, ports):
    nodes = {pin: f"in_{pin.lower()}" for pin in driven_pins(arc)}
    nodes.update({pin: f"tie_{pin.lower()}" for pin in arc.ties})
    nodes.update({name: name for name in cell.pg_pins})
    nodes[arc.pin] = copy.driver_node
    return [instance(f"{copy.prefix}_drv", cell.name, ports, nodes)]


def tree_lines(copy, net, pin_capacitance=None):
    """R and C of the merged net, plus pin capacitors where the copy is linear."""
    merged = merge_series(net)
    prefix = copy.prefix
    if pin_capacitance is not None:
        loads = {pin.name for pin in net.loads}
        stray = sorted(set(pin_capacitance) - loads)
        missing = sorted(loads - set(pin_capacitance))
        if stray or missing:
            raise AuditError(f"net {net.name}: pin capacitance of {stray} not on the net, "
                             f"none for {missing}")
    lines = []
    for device in merged.devices.values():
        a, b = (node_name(prefix, node) if node != GROUND else "0" for node in device.nodes)
        lines.append(f"{device.kind.lower()}{prefix}_{device.name} {a} {b} {device.value:.9e}")
    for pin in net.loads:
        try:
            node = node_name(prefix, merged.pin_node(pin.name))
        except NetError as error:
            raise AuditError(str(error)) from None
        copy.receivers[pin.name] = node
        if pin_capacitance is not None:
            lines.append(f"c{prefix}_pin_{re.sub(r'[^A-Za-z0-9_]', '_', pin.name)} {node} 0 "
                         f"{pin_capacitance[pin.name]:.9e}")
    copy.driver_node = node_name(prefix, merged.pin_node(net.driver.name))
    return lines


def receiver_lines(copy, net, cells, netlists):
    lines = []
    for pin in net.loads:
        cell = cells[pin.cell]
        clock, active, levels = receiver_setup(cell, pin.pin)
        nodes = {name: ("hold_high" if level else "hold_low") for name, level in levels.items()}
        nodes[clock] = CAPTURE_NODES[active]
        nodes[pin.pin] = copy.receivers[pin.name]
        nodes.update({name: name for name in cell.pg_pins})
        for name, port in cell.pins.items():
            if port.direction == "output":
                nodes[name] = node_name(copy.prefix, f"{pin.instance}_{name}")
                copy.outputs[f"{pin.instance}{name}".lower()] = nodes[name]
        lines.append(instance(f"{copy.prefix}_{pin.instance}", cell.name,
                              subcircuit_ports(netlists[cell.name]), nodes))
    return lines


def held_lines(base, node, hold_from, stop, scale):
    """A held output's level as the driver starts to move, and its extremes from then on."""
    names = [f"{base}_start_held", f"{base}_max_held", f"{base}_min_held"]
    window = f"from={hold_from * scale:.6e} to={stop * scale:.6e}"
    lines = [f"meas tran {names[0]} find v({node}) at={hold_from * scale:.6e}",
             f"meas tran {names[1]} max v({node}) {window}",
             f"meas tran {names[2]} min v({node}) {window}"]
    lines += [f'echo "{name} = $&{name}" >> results.txt' for name in names]
    return lines, names


def measure_lines(copy, arc, header, capture, tag, at_receivers):
    plan = capture.plan
    vdd = header.vdd
    scale = header.time_scale

    def volts(kind, direction):
        return f"{header.threshold(kind, direction) * vdd:.6g}"

    places = {"drv": copy.driver_node}
    if at_receivers:
        places.update({place_name(name): node
                       for name, node in copy.receivers.items()})
    lines, names = [], []
    for edge in copy.edges:
        start = plan.rise_from if edge == "rise" else plan.fall_from
        trigger = plan.trigger_edges[0 if edge == "rise" else 1]
        td = f"td={start * scale:.6e}"
        first, last = ("lower", "upper") if edge == "rise" else ("upper", "lower")
        for place, node in places.items():
            base = f"{tag}_{copy.prefix}_{place}"
            delay, slew = f"{base}_delay_{edge}", f"{base}_slew_{edge}"
            lines += [
                f"meas tran {delay} trig v(in_{arc.related_pin.lower()}) val={volts('input', trigger)} "
                f"{td} {trigger}=1 targ v({node}) val={volts('output', edge)} {td} {edge}=1",
                f"meas tran {slew} trig v({node}) val={volts(f'slew_{first}', edge)} {td} {edge}=1 "
                f"targ v({node}) val={volts(f'slew_{last}', edge)} {td} {edge}=1",
                f'echo "{delay} = $&{delay}" >> results.txt',
                f'echo "{slew} = $&{slew}" >> results.txt',
            ]
            names += [delay, slew]

    # held receivers
    for place, node in copy.outputs.items():
        found, measured = held_lines(f"{tag}_{copy.prefix}_{place}", node, capture.hold_from,
                                     plan.stop, scale)
        lines += found
        names += measured
    return lines, names


@dataclass
class Load:
    """A net with its per-edge pin capacitance and pi models."""

    net: object
    pin_capacitance: dict
    reductions: dict

    def total(self, edge):
        return self.net.total_capacitance() + sum(self.pin_capacitance[edge].values())


def copies_of(variant, load):
    name = load.net.name
    if variant == "ground_truth":
        return [Copy("ground_truth", name, ("rise", "fall"), "", {}),
                *(Copy("lumped", name, (edge,), "", {}) for edge in ("rise", "fall"))]
    return [Copy(variant, name, (edge,), "", {}) for edge in ("rise", "fall")]


def body_lines(variant, loads, arc, cell, cells, netlists, ports):
    """Every copy's driver and load, and the copies themselves."""
    lines, copies = [], []
    for load in loads:
        for copy in copies_of(variant, load):
            edge = copy.edges[0]
            if copy.variant == "ground_truth":
                lines += tree_lines(copy, load.net)
                lines += receiver_lines(copy, load.net, cells, netlists)
            elif copy.variant == "linear":
                lines += tree_lines(copy, load.net, load.pin_capacitance[edge])
            elif copy.variant == "lumped":
                copy.driver_node = node_name(copy.prefix, "out")
                lines.append(f"c{copy.prefix} {copy.driver_node} 0 {load.total(edge):.9e}")
            else:
                copy.driver_node = node_name(copy.prefix, "out")
                lines.append(f"x{copy.prefix}_pi {copy.driver_node} "
                             f"{subcircuit_name(load.net.name, edge)}")
            lines += driver_lines(copy, arc, cell, ports)
            copies.append(copy)
    return lines, copies


def measured_nodes(copies, edge):
    """Every node whose crossings a deck measures on an output edge."""
    nodes = []
    for copy in copies:
        if edge in copy.edges:
            nodes.append(copy.driver_node)
            if copy.variant in ("ground_truth", "linear"):
                nodes += copy.receivers.values()
    return nodes


def audit_deck(variant, arc, loads, slews, header, kit, cells, seed=1, netlists=None, responses=None,
               step_scale=1.0, label="", rule=RULE):
    """One deck of VARIANT for ARC over LOADS, a point per input slew. RESPONSES gives each
    slew's waits, by default the first bound from CELLS on the first load; NETLISTS replaces
    the kit's subcircuits by cell name."""
    if variant not in VARIANTS:
        raise AuditError(f"variant {variant!r}; known: {', '.join(VARIANTS)}")
    if not loads:
        raise AuditError(f"{arc.name}: no nets")
    cell = cells[arc.cell]
    names = {arc.cell} | ({pin.cell for load in loads for pin in load.net.loads}
                          if variant == "ground_truth" else set())
    netlists = {name: (netlists or {}).get(name) or kit.cell_netlist(name) for name in sorted(names)}
    ports = subcircuit_ports(netlists[arc.cell])
    body, copies = body_lines(variant, loads, arc, cell, cells, netlists, ports)

    if responses is None:
        responses = [first_bound(arc, cells, header, slew, loads[0]) for slew in slews]
    held = variant == "ground_truth"
    saves = sorted({f"v(in_{pin.lower()})" for pin in driven_pins(arc)}
                   | {f"v({node})" for edge in ("rise", "fall") for node in measured_nodes(copies, edge)}
                   | {f"v({node})" for copy in copies for node in copy.outputs.values()})
    points, expected, cost = [], [], 0.0
    for position, (slew, response) in enumerate(zip(slews, responses)):
        try:
            capture = capture_schedule(arc, header, slew, response, rule)
        except ArcError as error:
            raise AuditError(str(error)) from None
        step = max_step(response, header.time_scale, step_scale)
        plan = capture.plan
        sources = {arc.related_pin: plan.related, arc.data_pin: plan.data, **plan.others}
        tag = f"p{position}"
        lines = [f"alter @vsrc_{pin.lower()}[pwl] = [ {sources[pin].pwl(header, header.vdd)} ]"
                 for pin in driven_pins(arc)]
        if held:
            lines += [f"alter @v{CAPTURE_NODES[level]}[pwl] = [ {source.pwl(header, header.vdd)} ]"
                      for level, source in sorted(capture.pulse.items())]
        lines.append("save " + " ".join(saves))
        edges = tuple(edge for edge in ("rise", "fall") if measured_nodes(copies, edge))
        # held receivers are judged to the end of the window, so only the others stop early
        if not held:
            lines.append(stop_line(header, plan, edges, measured_nodes(copies, edges[-1])))
        lines.append(f"tran {step:.3e} {plan.stop * header.time_scale:.6e} 0 {step:.3e}")
        lines.append("let end_time = time[length(time) - 1]")
        for copy in copies:
            found, measured = measure_lines(copy, arc, header, capture, tag,
                                            copy.variant in ("ground_truth", "linear"))
            lines += found
            expected += measured
        last = measured_nodes(copies, edges[-1])[0]
        lines += [last_crossing_line(header, plan, edges, last, "last_crossing"),
                  f'echo "{tag}_last_crossing = $&last_crossing" >> results.txt',
                  f'echo "{tag}_end_time = $&end_time" >> results.txt', "delete all"]
        expected += [f"{tag}_last_crossing", f"{tag}_end_time"]
        points.append({"point": "\n".join(lines)})
        cost += plan.stop * (len(copies) + sum(len(copy.outputs) for copy in copies))

    includes = {"cells.sp": "".join(netlists.values())}
    if variant == "playback":
        includes["pi.sp"] = "".join(pi_subcircuit(reduction) for load in loads
                                    for reduction in load.reductions.values())
    values = {
        "variant": variant.replace("_", " "), "arc": arc.name,
        "models": device_models(kit.models, kit.model_section, list(netlists.values())),
        "temperature": f"{header.temperature:g}", "seed": seed,
        "supplies": supplies(cell, header),
        "pi_include": '.include "pi.sp"' if variant == "playback" else "* no pi models",
        "sources": "\n".join(f"vsrc_{pin.lower()} in_{pin.lower()} 0 pwl(0 0 1 0)" for pin in driven_pins(arc)),
        "captures": ("\n".join(f"v{node} {node} 0 pwl(0 0 1 0)" for node in CAPTURE_NODES.values())
                     if held else "* no held receivers"),
        "ties": "\n".join(f"vtie_{pin.lower()} tie_{pin.lower()} 0 {level * header.vdd:g}"
                          for pin, level in sorted(arc.ties.items())) or "* none",
        "vdd": f"{header.vdd:g}",
        "body": "\n".join(body),
    }
    text = spice.render(spice.template("audit.sp"), values, points)
    name = (f"audit.{variant}.{arc.cell}.{arc.related_pin}_{arc.pin}.{loads[0].net.name}."
            f"{label}{len(loads)}n{len(slews)}s")
    deck = spice.Deck(name, text, includes, expected, str(kit.models), kit.model_section, cost)
    return deck, copies


def stop_times(arc, header, slews, responses):
    """The stop time of each point, in seconds, for the end-time check."""
    return [capture_schedule(arc, header, slew, response).plan.stop * header.time_scale
            for slew, response in zip(slews, responses)]
