import re

import pytest

from keffaudit.kit import KitError, open_kit, subcircuit, subcircuit_ports

DFXTP = "sky130_fd_sc_hd__dfxtp_1"

NETLIST = """* two cells, one name the start of the other
.subckt cell_a A Y VPWR VGND
m1 Y A VGND VGND nfet w=1 l=0.15
.ends

.SUBCKT cell_ab A B
+ Y VPWR VGND
m1 Y A VGND VGND nfet w=1 l=0.15
m2 Y B VGND VGND nfet w=1 l=0.15
.ENDS cell_ab
"""


def test_unknown_kit_is_named():
    with pytest.raises(KitError, match="nokit"):
        open_kit("nokit")


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)

    with pytest.raises(KitError, match="PDK_ROOT"):
        open_kit()


def test_pdk_root_without_the_kit(tmp_path):
    with pytest.raises(KitError, match="not found"):
        open_kit(pdk_root=tmp_path)


# subcircuits

@pytest.mark.parametrize("cell, devices", [("cell_a", 1), ("cell_ab", 2)])
def test_subcircuit_takes_one_cell(cell, devices):
    text = subcircuit(NETLIST, cell)

    assert re.match(rf"\.subckt {cell}\s", text, re.IGNORECASE)
    assert len(re.findall(r"^\.subckt", text, re.IGNORECASE | re.MULTILINE)) == 1
    assert len(re.findall(r"^m\d", text, re.MULTILINE)) == devices
    assert re.search(r"^\.ends\b", text.splitlines()[-1], re.IGNORECASE)


def test_subcircuit_ports_follow_continuation_lines():
    assert subcircuit_ports(subcircuit(NETLIST, "cell_ab")) == ["A", "B", "Y", "VPWR", "VGND"]


@pytest.mark.parametrize("cell", ["nocell", "cell"])
def test_unknown_subcircuit_is_named(cell):
    with pytest.raises(KitError, match=f"{cell}: found 0"):
        subcircuit(NETLIST, cell)


def test_repeated_subcircuit_is_refused():
    with pytest.raises(KitError, match="found 2"):
        subcircuit(NETLIST + NETLIST, "cell_a")


def test_kit_subcircuit_of_dfxtp(kit):
    text = kit.cell_netlist(DFXTP)

    assert text.startswith(f".subckt {DFXTP} ")
    assert len(re.findall(r"^\.subckt", text, re.IGNORECASE | re.MULTILINE)) == 1
    assert len(re.findall(r"^\.ends", text, re.IGNORECASE | re.MULTILINE)) == 1


def test_kit_unknown_cell(kit):
    with pytest.raises(KitError, match="nocell"):
        kit.cell_netlist("nocell")


def test_kit_ports_of_dfxtp(kit):
    assert subcircuit_ports(kit.cell_netlist(DFXTP)) == "CLK D VGND VNB VPB VPWR Q".split()


def test_kit_area_of_dfxtp(kit):
    macro = re.search(rf"^MACRO {DFXTP}$(.*?)^END {DFXTP}$", kit.lef.read_text(),
                      re.MULTILINE | re.DOTALL).group(1)
    width, height = re.search(r"SIZE\s+(\S+)\s+BY\s+(\S+)", macro).groups()

    assert kit.cell_area(DFXTP) == pytest.approx(float(width) * float(height))


def test_device_models_load_only_what_the_cells_use(kit):
    from keffaudit.kit import CELLS, device_model_files, device_models, devices_in

    netlists = [kit.cell_netlist(cell) for cell in CELLS]
    devices = tuple(devices_in(netlists))
    params, files = device_model_files(kit.models, kit.model_section, devices)
    names = [path.name for path in files]
    block = device_models(kit.models, kit.model_section, netlists)

    assert devices == ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt",
                       "sky130_fd_pr__special_nfet_01v8")
    assert "models_fet.spice" in names and "models_global.spice" in names
    assert "models_bjt.spice" not in names and "models_diodes.spice" not in names
    assert any(line.startswith(".param MC_MM_SWITCH") for line in params)
    assert block.count(".include") == len(files)


def test_device_that_the_section_lacks_is_an_error(kit):
    from keffaudit.kit import KitError, device_models

    with pytest.raises(KitError, match="sky130_fd_pr__nothing_01v8"):
        device_models(kit.models, kit.model_section, ["X1 a b c d sky130_fd_pr__nothing_01v8"])
