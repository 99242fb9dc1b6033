from pathlib import Path

import pytest

from keffaudit.pending import (PendingError, check_file, check_rows, left_out_cells,
                               left_out_constraints)

ROOT = Path(__file__).resolve().parent.parent
CELL = "sky130_fd_sc_hd__dfxtp_1"


@pytest.mark.parametrize("key", [
    "keffaudit:reference",
    "keffaudit:reference:tt/plain",
    f"keffaudit:arcs:{CELL}/tt/delay/CLK-Q/rise",
    f"keffaudit:arcs:{CELL}/tt/slew/CLK-Q/fall/between",
    "keffaudit:arcs",
    "keffaudit:spec:playback_slew",
    "keffaudit:spec:paths_fanout4",
    "keffaudit:spec:reduction_pi",
    "keffaudit:spec",
    "keffaudit:goals:kit_median_error_tt_constraints_pct",
    "keffaudit-extracted:reference",
    "keff*:reference",
    "keffaudit:arcs:*",
    "keffaudit:spec:play*",
    "keffaudit:spec:constraints_grid",
    "keffaudit:spec:made_up_row_no_code_knows",
    f"keffaudit:arcs:{CELL}/tt/setup/D",
    f"keffaudit:arcs:{CELL}/tt/capacitance/D",
    f"keffaudit:arcs:{CELL}/tt/leakage",
    "keffaudit:spec:*",
    "keff*:arcs:*",
    "keffaudit-extracted:spec:x",
])
def test_accuracy_row_fails(key):
    with pytest.raises(PendingError, match="accuracy"):
        check_rows(f"{key}  not built yet: the table misses\n")


@pytest.mark.parametrize("key", [
    f"keffaudit:liberty:{CELL}/tt/present",
    "unbuilt:reduction",
    "unbuilt:fault:c1_c2_swap",
    f"unbuilt:arcs:{CELL}/tt/delay/CLK-Q/rise",
    "keffaudit:goals:runtime_s",
    "keffauditx:reference",
    "other*:reference",
])
def test_allowed_row_passes(key):
    assert check_rows(f"{key}  not built yet: nothing to judge\n") == [
        (key, "not built yet: nothing to judge")]


def test_tool_reason_passes_on_a_presence_row():
    rows = check_rows("keffaudit:liberty:sky130_fd_sc_hd__dfxtp_1/tt/present  tool: reason\n")
    assert rows[0][1].startswith("tool:")


def test_tool_reason_does_not_excuse_an_accuracy_row():
    with pytest.raises(PendingError, match="accuracy"):
        check_rows("keffaudit:reference  tool: the kit table was read wrong\n")


def test_comments_and_blank_lines():
    text = "# cells\n\n   \nunbuilt:nets\tnot built yet: no trees\n"
    assert check_rows(text) == [("unbuilt:nets", "not built yet: no trees")]


@pytest.mark.parametrize("line", [
    "unbuilt:nets",
    "unbuilt:nets    ",
    "unbuilt  no check named",
    "keffaudit::item  empty check",
    ":liberty  empty name",
    "unbuilt:nets:  empty item",
    "keffaudit:arc*  wildcard check",
])
def test_garbled_line_fails(line):
    with pytest.raises(PendingError, match="line 1"):
        check_rows(line + "\n")


def test_duplicate_key_fails():
    with pytest.raises(PendingError, match="already on line 1"):
        check_rows("unbuilt:nets  first\nunbuilt:nets  second\n")


def test_missing_file_fails(tmp_path):
    with pytest.raises(PendingError, match="cannot read"):
        check_file(tmp_path / "pending")


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_bytes(b"unbuilt:nets  \xff\xfe\n")
    with pytest.raises(PendingError, match="cannot read"):
        check_file(path)


def test_committed_list_passes():
    rows = check_file(ROOT / "signoff" / "pending")
    assert rows and all(key.startswith(("unbuilt:", "keffaudit:liberty:", "left_out:constraint:"))
                        for key, _ in rows)


def test_present_rows_name_the_cells_left_out():
    rows = check_rows(
        "keffaudit:liberty:sky130_fd_sc_hd__dfrtp_4/tt/present  not built yet\n"
        "keffaudit:liberty:sky130_fd_sc_hd__dlxtp_1/ss/present  another corner\n"
        "unbuilt:nets  not built yet\n")
    assert left_out_cells(rows) == ["sky130_fd_sc_hd__dfrtp_4"]


def test_left_out_rows_name_constraint_tables():
    rows = check_rows(
        "left_out:constraint:sky130_fd_sc_hd__dfxtp_1/D/hold_rising/fall_constraint  1.35 times\n"
        "unbuilt:constraints  not built\n"
        "keffaudit:liberty:sky130_fd_sc_hd__dfxtp_1/tt/present  dropped\n")

    assert left_out_constraints(rows) == [
        ("sky130_fd_sc_hd__dfxtp_1", "D", "hold_rising", "fall_constraint")]


@pytest.mark.parametrize("item", ["sky130_fd_sc_hd__dfxtp_1/D/hold_rising",
                                  "sky130_fd_sc_hd__dfxtp_1/D//fall_constraint",
                                  "sky130_fd_sc_hd__dfxtp_1/*/hold_rising/fall_constraint"])
def test_garbled_left_out_row_fails(item):
    rows = check_rows(f"left_out:constraint:{item}  reason\n")

    with pytest.raises(PendingError, match="CELL/PIN/TIMING_TYPE/TABLE"):
        left_out_constraints(rows)


def test_committed_left_out_rows_name_constraint_groups(six_cells):
    from keffaudit.characterise.constraint import find_checks

    _, cells = six_cells
    tables = {(c.cell, c.pin, c.timing_type, c.table) for cell in cells.values()
              for c in find_checks(cell)}
    rows = check_file(Path(__file__).resolve().parent.parent / "signoff" / "pending")

    assert set(left_out_constraints(rows)) <= tables
