import shutil
from pathlib import Path

import pytest

from keffaudit.kit import open_kit
from keffaudit.liberty.read import read_liberty

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
OUR_LIBERTY = ROOT / "liberty" / "keffaudit_plain_tt.lib"
CELLS = ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dlxtp_1"]


@pytest.fixture(scope="session")
def kit():
    return open_kit()


@pytest.fixture(scope="session")
def kit_library(kit, tmp_path_factory):
    """Header and the two first cells of the kit's typical Liberty."""
    return read_liberty(kit.liberty, CELLS, tmp_path_factory.mktemp("liberty_cache"))


@pytest.fixture(scope="session")
def ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    return "ngspice"


@pytest.fixture(scope="session")
def six_cells(kit, tmp_path_factory):
    """Header and the six cells of the kit's typical Liberty."""
    from keffaudit.kit import CELLS as SIX

    return read_liberty(kit.liberty, list(SIX), tmp_path_factory.mktemp("six_cells"))


def segment_net(name, cell, ohms, near_farads, far_farads):
    """CELL's Q through one resistor into one D pin of CELL, with capacitance at both ends."""
    from keffaudit.nets.graph import Net, SubcircuitPin

    net = Net(name)
    net.add_node("1")
    net.add_node("2")
    net.add_subcircuit_pin("1", SubcircuitPin("u0", "Q", cell, "output"))
    net.add_subcircuit_pin("2", SubcircuitPin("u1", "D", cell, "input"))
    net.add_resistor("R1", "1", "2", ohms)
    net.add_capacitor("C1", "1", near_farads)
    net.add_capacitor("C2", "2", far_farads)
    return net.check()
