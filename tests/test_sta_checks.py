import re

import pytest

from keffaudit.liberty.read import read_liberty
from keffaudit.sta.opensta import SCRIPTS, run_script

from conftest import CASES, OUR_LIBERTY

CLOCK_SLEW = 0.5
LINE = re.compile(r"^\s*([-0-9.]+)\s+[-0-9.]+\s+[-0-9.]+\s+([\^v])\s+capture/D\b")
LIBRARY = re.compile(r"^\s*([-0-9.]+)\s+[-0-9.]+\s+library (setup|hold) time")


@pytest.fixture(scope="module")
def report(tmp_path_factory):
    lines = run_script(SCRIPTS / "checks.tcl", {
        "liberty_files": [OUR_LIBERTY], "verilog": CASES / "paths" / "flop_to_flop.v",
        "top": "flop_to_flop", "clock_port": "clk", "clock_slew": CLOCK_SLEW,
        "endpoint": "capture/D"}, tmp_path_factory.mktemp("checks"))
    found = {}
    kind = None
    for line in lines:
        if line.startswith("checks "):
            kind = line.split()[1]
            found[kind] = {}
        if "No paths found" in line:
            found[kind]["none"] = True
        if match := LINE.match(line):
            found[kind].update(slew=float(match.group(1)), edge=match.group(2))
        if match := LIBRARY.match(line):
            found[kind]["check"] = match.group(2)
            found[kind]["value"] = -float(match.group(1)) if match.group(2) == "setup" \
                else float(match.group(1))
    return found


@pytest.mark.parametrize("kind, timing_type", [("max", "setup_rising"), ("min", "hold_rising")])
def test_opensta_times_flop_to_flop_with_our_constraint_tables(report, kind, timing_type):
    """OpenSTA times both checks with our Liberty, each as its lookup of our table at the
    slews it reports."""
    _, cells = read_liberty(OUR_LIBERTY, ["sky130_fd_sc_hd__dfxtp_1"])
    groups = [t for t in cells["sky130_fd_sc_hd__dfxtp_1"].timings
              if t.pin == "D" and t.timing_type == timing_type]
    row = report[kind]
    assert groups, f"our Liberty has no dfxtp_1 D {timing_type}"
    assert "none" not in row, f"OpenSTA found no {kind} path"
    table_name = "rise_constraint" if row["edge"] == "^" else "fall_constraint"
    table = groups[0].tables[table_name]

    expected = table.lookup(related_pin_transition=CLOCK_SLEW,
                            constrained_pin_transition=row["slew"]).value

    assert row["check"] == timing_type.split("_")[0]
    assert row["value"] == pytest.approx(expected, abs=2e-6)
