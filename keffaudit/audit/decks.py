"""Ground-truth, linear-tree and playback decks: one arc's driver into many nets at once."""

import re
from dataclasses import dataclass, field

from .. import spice
from ..characterise.delay import ArcError, driven_pins, inactive_levels, schedule, supplies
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


def node_name(prefix, name):
    return f"{prefix}_{re.sub(r'[^A-Za-z0-9_]', '_', name)}"


def receiver_levels(cell):
    """Every input but the receiving pin: clear and preset inactive, everything else low."""
    held = inactive_levels(cell) if cell.sequential is not None and cell.sequential.kind == "ff" else {}
    return {name: held.get(name, 0) for name, pin in cell.pins.items() if pin.direction == "input"}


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
        nodes = {name: ("hold_high" if level else "hold_low")
                 for name, level in receiver_levels(cell).items()}
        nodes[pin.pin] = copy.receivers[pin.name]
        nodes.update({name: name for name in cell.pg_pins})
        for name, port in cell.pins.items():
            if port.direction == "output":
                nodes[name] = node_name(copy.prefix, f"{pin.instance}_{name}")
                copy.outputs[f"{pin.instance}{name}".lower()] = nodes[name]
        lines.append(instance(f"{copy.prefix}_{pin.instance}", cell.name,
                              subcircuit_ports(netlists[cell.name]), nodes))
    return lines


def measure_lines(copy, arc, header, plan, tag, at_receivers):
    vdd = header.vdd
    scale = header.time_scale

    def volts(kind, direction):
        return f"{header.threshold(kind, direction) * vdd:.6g}"

    places = {"drv": copy.driver_node}
    if at_receivers:
        places.update({re.sub(r"[^a-z0-9]", "", name.lower()): node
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

    # held receivers: each output's extremes over the whole run
    for place, node in copy.outputs.items():
        for extreme in ("max", "min"):
            name = f"{tag}_{copy.prefix}_{place}_{extreme}_held"
            lines += [f"meas tran {name} {extreme} v({node}) from=0 to={plan.stop * scale:.6e}",
                      f'echo "{name} = $&{name}" >> results.txt']
            names.append(name)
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


def audit_deck(variant, arc, loads, slews, header, kit, cells, seed=1, netlists=None):
    """One deck of VARIANT for ARC over LOADS, a point per input slew; NETLISTS replaces the
    kit's subcircuits by cell name."""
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

    heaviest = max(load.total(edge) for load in loads for edge in ("rise", "fall")) / header.capacitance_scale
    points, expected = [], []
    for position, slew in enumerate(slews):
        try:
            plan = schedule(arc, header, slew, heaviest)
        except ArcError as error:
            raise AuditError(str(error)) from None
        sources = {arc.related_pin: plan.related, arc.data_pin: plan.data, **plan.others}
        tag = f"p{position}"
        lines = [f"alter @vsrc_{pin.lower()}[pwl] = [ {sources[pin].pwl(header, header.vdd)} ]"
                 for pin in driven_pins(arc)]
        step = min(20e-12, max(2e-12, 60e-12 * heaviest))
        lines.append(f"tran {step:.3e} {plan.stop * header.time_scale:.6e} 0 {step:.3e}")
        for copy in copies:
            found, measured = measure_lines(copy, arc, header, plan, tag,
                                            copy.variant in ("ground_truth", "linear"))
            lines += found
            expected += measured
        points.append({"point": "\n".join(lines)})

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
        "ties": "\n".join(f"vtie_{pin.lower()} tie_{pin.lower()} 0 {level * header.vdd:g}"
                          for pin, level in sorted(arc.ties.items())) or "* none",
        "vdd": f"{header.vdd:g}",
        "body": "\n".join(body),
    }
    text = spice.render(spice.template("audit.sp"), values, points)
    name = f"audit.{variant}.{arc.cell}.{arc.related_pin}_{arc.pin}.{loads[0].net.name}.{len(loads)}n{len(slews)}s"
    return spice.Deck(name, text, includes, expected, str(kit.models), kit.model_section), copies

