"""Committed net cases and the command that writes them."""

from pathlib import Path

from ..kit import open_kit
from ..liberty.read import read_liberty
from .generate import CELLS, Generator, Spec
from .spef import write_spef
from .verilog import write_verilog
from .wires import read_technology

ROOT = Path(__file__).resolve().parents[2]
CASES_DIR = ROOT / "tests" / "cases" / "nets"

CASES = (
    Spec("line", 1, 1, driver="sky130_fd_sc_hd__dfxtp_1", receivers=("sky130_fd_sc_hd__dlxtp_1",)),
    Spec("branch", 2, 2, driver="sky130_fd_sc_hd__dlxtp_1"),
    Spec("branch", 4, 3, driver="sky130_fd_sc_hd__dfrtp_4", receivers=(
        "sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__sdfxtp_2",
        "sky130_fd_sc_hd__edfxtp_1", "sky130_fd_sc_hd__dlclkp_4")),
    Spec("tap", 2, 4, driver="sky130_fd_sc_hd__dfxtp_1"),
    Spec("line", 1, 5, driver="sky130_fd_sc_hd__dfxtp_1", floating=True),
    # its dfxtp_1 receiver settles from the DC operating point during the first nanosecond
    Spec("line", 1, 47005, driver="sky130_fd_sc_hd__dfxtp_1"),
    # the fixed list's two nets on which OpenSTA's DMP solver fails
    Spec("fanout", 3, 20007, driver="sky130_fd_sc_hd__dfrtp_4"),
    Spec("fanout", 3, 20003, driver="sky130_fd_sc_hd__dlclkp_4"),
)


def open_generator(build="build"):
    kit = open_kit()
    header, cells = read_liberty(kit.liberty, list(CELLS), Path(build) / "cache" / "liberty")
    return Generator(read_technology(kit.techlef), header, cells), cells


def write_net(net, cells, directory, verilog=True):
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    written = [directory / f"{net.name}.spef"]
    written[0].write_text(write_spef(net))
    if verilog:
        written.append(directory / f"{net.name}.v")
        header = "".join(f"// {line}\n" for line in net.comment.splitlines())
        written[1].write_text(header + write_verilog(net, cells))
    return written


def write_cases(directory=CASES_DIR, build="build"):
    generator, cells = open_generator(build)
    written = []
    for spec in CASES:
        net = generator.generate(spec)
        net.comment = "case of python -m keffaudit nets --cases, alone:\n" + net.comment
        written += write_net(net, cells, directory, verilog=not spec.floating)
    return written
