import copy
import math
import re

import networkx as nx
import numpy as np
import pytest

from keffaudit.nets.cases import open_generator
from keffaudit.nets.generate import CELLS, Generator, Spec
from keffaudit.nets.graph import NetError, merge_series
from keffaudit.nets.wires import ROUTING, SECTION_UM, WireError, read_technology

from conftest import ROOT

DLCLKP = "sky130_fd_sc_hd__dlclkp_4"
DFXTP = "sky130_fd_sc_hd__dfxtp_1"
DFRTP = "sky130_fd_sc_hd__dfrtp_4"
METALS = ("met1", "met2", "met3")
METAL_LIMIT_UM = 1000.0
STUB_LIMIT_UM = 20.0
SLACK = 1e-9

FANOUTS = {"line": (1,), "branch": (2, 3, 4), "fanout": (1, 2, 3, 4), "tap": (2,)}
SHAPES = [(kind, fanout) for kind, fanouts in FANOUTS.items() for fanout in fanouts]
RANGE_SEEDS = range(30)


@pytest.fixture(scope="module")
def generator():
    return open_generator(ROOT / "build")[0]


def ranged_specs(kind):
    fanouts = FANOUTS[kind]
    return [Spec(kind, fanouts[seed % len(fanouts)], seed) for seed in RANGE_SEEDS]


def two_terminal_nodes(net):
    return {node.name for node in net.nodes.values()
            if node.is_internal and all(net.devices[device].kind == "R" for device, _ in node.terminals)}


def single_resistance(net, a, b):
    devices = net.graph.get_edge_data(a, b)
    assert len(devices) == 1, f"{net.name}: {len(devices)} resistors between {a} and {b}"
    return net.devices[next(iter(devices))].value


def wire_layer(technology, ohms, farads):
    matches = []
    for name in ROUTING:
        layer = technology.layers[name]
        length = ohms * layer.width_um / layer.ohms_per_square
        if math.isclose(farads, layer.capacitance(length), rel_tol=1e-9):
            matches.append((name, length))
    assert len(matches) == 1, f"section of {ohms} ohms and {farads} F matches {matches}"
    return matches[0]


def pieces_along(net, technology, receiver):
    path = nx.shortest_path(net.graph, net.pin_node(net.driver.name), net.pin_node(receiver))
    middles = {capacitor.nodes[0] for capacitor in net.capacitors()}
    pieces = []
    for position in range(1, len(path)):
        before, here = path[position - 1], path[position]
        if here in middles:
            ohms = (single_resistance(net, before, here)
                    + single_resistance(net, here, path[position + 1]))
            pieces.append(wire_layer(technology, ohms, net.node_capacitance(here)))
        elif before not in middles:
            pieces.append(("cut", single_resistance(net, before, here)))
    return pieces


def li1_runs(pieces):
    runs = [0.0]
    for name, amount in pieces:
        if name == "li1":
            runs[-1] += amount
        elif runs[-1]:
            runs.append(0.0)
    return [run for run in runs if run]


# shapes and pins

@pytest.mark.parametrize("seed", range(3))
@pytest.mark.parametrize("kind, fanout", SHAPES)
def test_every_shape_passes_check(generator, kind, fanout, seed):
    net = generator.generate(Spec(kind, fanout, seed))
    loads = net.loads

    assert [pin.instance for pin in loads] == [f"u{i + 1}" for i in range(fanout)]
    for pin in loads:
        assert pin.pin == ("GATE" if pin.cell == DLCLKP else "D")
        assert generator.cells[pin.cell].pins[pin.pin].direction == "input"
    outputs = [pin.name for pin in generator.cells[net.driver.cell].pins.values() if pin.direction == "output"]
    assert outputs == [net.driver.pin]
    assert net.driver.instance == "u0"
    net.check([pin.name for pin in loads])


@pytest.mark.parametrize("cell", CELLS)
def test_every_cell_drives_and_receives(generator, cell):
    net = generator.generate(Spec("fanout", 2, 1, driver=cell, receivers=(cell, DFXTP)))

    assert net.driver.cell == cell
    assert net.driver.pin == ("GCLK" if cell == DLCLKP else "Q")
    assert [(pin.cell, pin.pin) for pin in net.loads] == [
        (cell, "GATE" if cell == DLCLKP else "D"), (DFXTP, "D")]
    net.check(["u1:" + net.loads[0].pin, "u2:D"])


# lengths and load

@pytest.mark.parametrize("kind", FANOUTS)
def test_metal_and_stub_lengths(generator, kind):
    technology = generator.technology
    cuts = sorted(technology.cuts.values())
    for spec in ranged_specs(kind):
        net = generator.generate(spec)
        for receiver in net.loads:
            pieces = pieces_along(net, technology, receiver.name)
            where = f"{spec.name} to {receiver.name}"

            metal = sum(amount for name, amount in pieces if name in METALS)
            assert 0 < metal <= METAL_LIMIT_UM * (1 + SLACK), where
            stubs = li1_runs(pieces)
            assert stubs and all(0 < stub <= STUB_LIMIT_UM * (1 + SLACK) for stub in stubs), (where, stubs)
            assert all(amount <= SECTION_UM * (1 + SLACK) for name, amount in pieces if name != "cut"), where
            assert all(any(ohms == pytest.approx(cut) for cut in cuts)
                       for name, ohms in pieces if name == "cut"), where


class TopOfRange:
    """Every draw at the top of its range, every route in three equal segments."""

    def integers(self, low, high=None, size=None):
        low, high = (0, low) if high is None else (low, high)
        if size is None:
            return high - 1
        return low + np.arange(size) % (high - low)

    def uniform(self, low, high):
        return high

    def dirichlet(self, alpha):
        return np.full(len(alpha), 1.0 / len(alpha))


@pytest.mark.parametrize("fanout", [3, 4])
def test_branch_net_at_the_metal_limit(generator, monkeypatch, fanout):
    # the trunk takes its largest share and each branch the rest of the limit, so the
    # load behind the second branch point sits exactly at the limit
    monkeypatch.setattr(np.random, "default_rng", lambda seed: TopOfRange())
    net = generator.generate(Spec("branch", fanout, 1, driver=DFRTP, receivers=(DFXTP,) * fanout))

    metal = [sum(amount for name, amount in pieces_along(net, generator.technology, load.name)
                 if name in METALS) for load in net.loads]
    assert max(metal) == pytest.approx(METAL_LIMIT_UM, rel=SLACK)
    assert all(length <= METAL_LIMIT_UM * (1 + SLACK) for length in metal), metal


@pytest.mark.parametrize("kind", FANOUTS)
def test_load_within_max_capacitance(generator, kind):
    scale = generator.header.capacitance_scale
    for spec in ranged_specs(kind):
        net = generator.generate(spec)
        driver = generator.cells[net.driver.cell].pins[net.driver.pin]
        pins = 0.0
        for load in net.loads:
            pin = generator.cells[load.cell].pins[load.pin]
            pins += max(value for value in (pin.capacitance, pin.rise_capacitance, pin.fall_capacitance)
                        if value is not None) * scale

        assert net.total_capacitance() > 0
        assert net.total_capacitance() + pins <= driver.max_capacitance * scale, spec.name


def with_max_capacitance(generator, cell, value):
    cells = copy.deepcopy(generator.cells)
    output = next(pin for pin in cells[cell].pins.values() if pin.direction == "output")
    output.max_capacitance = value
    return Generator(generator.technology, generator.header, cells)


def test_max_capacitance_just_met_and_just_missed(generator):
    spec = Spec("line", 1, 7, driver=DFXTP, receivers=(DFXTP,))
    first = generator.generate(spec)
    pin = generator.cells[DFXTP].pins["D"]
    scale = generator.header.capacitance_scale
    load = first.total_capacitance() + max(pin.capacitance, pin.rise_capacitance, pin.fall_capacitance) * scale

    assert with_max_capacitance(generator, DFXTP, load / scale).generate(spec) == first
    redrawn = with_max_capacitance(generator, DFXTP, load / scale * (1 - 1e-9)).generate(spec)
    assert redrawn != first


def test_no_draw_within_max_capacitance(generator):
    with pytest.raises(NetError, match="max_capacitance"):
        with_max_capacitance(generator, DFXTP, 1e-9).generate(Spec("line", 1, 7, driver=DFXTP))


# fixed seeds

@pytest.mark.parametrize("kind, fanout", SHAPES)
def test_same_spec_same_net(generator, kind, fanout):
    first = generator.generate(Spec(kind, fanout, 7))
    second = generator.generate(Spec(kind, fanout, 7))

    assert first == second
    assert first.comment == second.comment
    assert sorted(first.devices.values(), key=repr) == sorted(second.devices.values(), key=repr)


@pytest.mark.parametrize("kind, fanout", SHAPES)
def test_other_seed_other_net(generator, kind, fanout):
    nets = [generator.generate(Spec(kind, fanout, seed)).copy("same") for seed in range(5)]

    for i, first in enumerate(nets):
        for second in nets[i + 1:]:
            assert first != second


# series merging

@pytest.mark.parametrize("kind, fanout", SHAPES)
def test_via_nodes_merge_away(generator, kind, fanout):
    net = generator.generate(Spec(kind, fanout, 3))
    vias = two_terminal_nodes(net)
    merged = merge_series(net)

    assert vias
    assert not two_terminal_nodes(merged)
    assert set(merged.nodes) == set(net.nodes) - vias
    assert merged.total_resistance() == pytest.approx(net.total_resistance(), rel=1e-12)
    assert merged.total_capacitance() == pytest.approx(net.total_capacitance(), rel=1e-12, abs=0)
    merged.check([pin.name for pin in net.loads])


@pytest.mark.parametrize("seed", range(5))
def test_tap_receiver_survives_merge(generator, seed):
    net = generator.generate(Spec("tap", 2, seed))
    first = net.loads[0]
    node = net.nodes[net.pin_node(first.name)]

    assert first.instance == "u1"
    assert len(node.terminals) == 2
    assert all(net.devices[device].kind == "R" for device, _ in node.terminals)
    assert node.subcircuit_pins == [first]

    merged = merge_series(net)
    kept = merged.nodes[node.name]
    assert merged.pin_node(first.name) == node.name
    assert len(kept.terminals) == 2
    assert all(merged.devices[device].kind == "R" for device, _ in kept.terminals)
    merged.check([pin.name for pin in net.loads])


# refused specs

@pytest.mark.parametrize("kind, fanout", [
    ("line", 0), ("line", 2), ("branch", 1), ("branch", 5),
    ("fanout", 0), ("fanout", 5), ("tap", 1), ("tap", 3),
])
def test_fanout_out_of_range(generator, kind, fanout):
    with pytest.raises(NetError, match=f"a {kind} net has fan-out .* not {fanout}"):
        generator.generate(Spec(kind, fanout, 1))


def test_unknown_kind(generator):
    with pytest.raises(NetError, match="'star'"):
        generator.generate(Spec("star", 1, 1))


@pytest.mark.parametrize("driver, receivers", [
    ("nocell", (DFXTP,)),
    (DFXTP, ("nocell",)),
], ids=["driver", "receiver"])
def test_unknown_cell(generator, driver, receivers):
    with pytest.raises(NetError, match="cell nocell is not one of"):
        generator.generate(Spec("line", 1, 1, driver=driver, receivers=receivers))


def test_generator_needs_every_cell(generator):
    cells = dict(generator.cells)
    del cells[DLCLKP]

    with pytest.raises(NetError, match=DLCLKP):
        Generator(generator.technology, generator.header, cells)


# tech LEF reader

def copied_lef(kit, tmp_path, pattern, replacement, flags=re.MULTILINE):
    text, count = re.subn(pattern, replacement, kit.techlef.read_text(), count=1, flags=flags)
    assert count == 1
    path = tmp_path / "copy.tlef"
    path.write_text(text)
    return path


def test_tech_lef_copy_reads(kit, tmp_path):
    path = tmp_path / "copy.tlef"
    path.write_text(kit.techlef.read_text())
    technology = read_technology(path)

    assert technology.layers["met1"].ohms_per_square == 0.125
    assert technology.layers["met1"].width_um == 0.14
    assert technology.cuts == read_technology(kit.techlef).cuts


def test_tech_lef_without_met1_sheet_resistance(kit, tmp_path):
    path = copied_lef(kit, tmp_path, r"(^LAYER met1\s*$.*?)^\s*RESISTANCE RPERSQ[^\n]*\n(.*?^END met1\s*$)",
                      r"\1\2", re.MULTILINE | re.DOTALL)

    with pytest.raises(WireError, match="layer met1: no RESISTANCE RPERSQ"):
        read_technology(path)


@pytest.mark.parametrize("units", ["CAPACITANCE PICOFARADS 10 ;", "CAPACITANCE FEMTOFARADS 1 ;"])
def test_tech_lef_other_capacitance_unit(kit, tmp_path, units):
    path = copied_lef(kit, tmp_path, r"^\s*CAPACITANCE PICOFARADS 1 ;", f"  {units}")

    with pytest.raises(WireError, match="UNITS CAPACITANCE is not PICOFARADS 1"):
        read_technology(path)


def test_tech_lef_missing(tmp_path):
    path = tmp_path / "absent.tlef"

    with pytest.raises(WireError, match=f"{re.escape(str(path))} is missing"):
        read_technology(path)
