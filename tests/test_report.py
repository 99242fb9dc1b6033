import json

import pytest

from keffaudit.report import ReportError, arc_errors, cell_medians, write_report


def item(name, table, ngspice, status="pass"):
    return {"name": name, "status": status, "text": "", "table_ps": table, "ngspice_ps": [ngspice]}


def arcs(*items):
    return {"status": "pass", "items": list(items)}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_is_picked_in_either_order(order):
    items = [item("c/tt/delay/CLK-Q/rise", 101.0, 100.0),
             item("c/tt/delay/CLK-Q/fall/between", 95.0, 100.0)][::order]
    worst = arc_errors(arcs(*items))
    error, picoseconds, where, status = worst[("c", "CLK-Q", "delay")]
    assert error == pytest.approx(-5.0)
    assert picoseconds == pytest.approx(-5.0)
    assert where == "fall between"


@pytest.mark.parametrize("values", [[71.5, 83.6], [83.6, 71.5]])
def test_a_range_of_ngspice_values_is_judged_at_its_nearest(values):
    found = {"name": "c/tt/slew/RESET_B-Q/fall/between", "status": "pass", "text": "",
             "table_ps": 82.5, "ngspice_ps": values}
    error, picoseconds, _, _ = arc_errors(arcs(found))[("c", "RESET_B-Q", "slew")]
    assert picoseconds == pytest.approx(-1.1)
    assert error == pytest.approx(-1.1 / 83.6 * 100)


def test_delay_and_slew_are_kept_apart():
    worst = arc_errors(arcs(item("c/tt/delay/D-Q/rise", 210.0, 200.0),
                            item("c/tt/slew/D-Q/rise", 49.0, 50.0)))
    assert worst[("c", "D-Q", "delay")][0] == pytest.approx(5.0)
    assert worst[("c", "D-Q", "slew")][0] == pytest.approx(-2.0)


def test_capacitance_items_are_not_timing_errors():
    with pytest.raises(ReportError, match="no delay or slew"):
        arc_errors(arcs({"name": "c/tt/capacitance/D", "status": "pass", "text": ""}))


def test_timing_item_without_figures_raises():
    with pytest.raises(ReportError, match="table_ps"):
        arc_errors(arcs({"name": "c/tt/delay/CLK-Q/rise", "status": "pass", "text": ""}))


CONSTRAINTS = {"levels": 4, "left_out": ["sky130_fd_sc_hd__c/D/hold_rising/rise_constraint"],
               "checks": [{"table": "sky130_fd_sc_hd__c/D/setup_rising/fall_constraint",
                           "indices": [[0.01, 0.255, 0.5], [0.01, 0.5]], "added": [[0.255], []],
                           "converged": True,
                           "levels": [{"searched": 4, "worst": {"ratio": 2.5, "error_ps": 7.5}},
                                      {"searched": 2, "worst": {"ratio": 0.4, "error_ps": 1.2}}]}]}


def write_inputs(tmp_path, report):
    (tmp_path / "reports").mkdir()
    (tmp_path / "reports" / "characterise.json").write_text(json.dumps(
        {"arcs": [{"arc": "c/CLK_to_Q", "added_slews": [], "added_loads": [0.1],
                   "worst_left_out_point": {"relative": 0.01, "where": None}}],
         "workers": 2, "stages_s": {"delay and slew tables": 1.0},
         "constraints": CONSTRAINTS}))
    (tmp_path / "models").mkdir(exist_ok=True)
    (tmp_path / "models" / "reference.tt.csv").write_text(REFERENCE)
    path = tmp_path / "report.json"
    path.write_text(report if isinstance(report, str) else json.dumps(report))
    return path


# medians 10%, 30% and 21.5% for c; 40% for d; over all 25.75% -> four entries give 25.75
REFERENCE = """cell,arc,timing_type,table,index,own_ps,kit_ps
c,CLK-Q,rising_edge,cell_rise,0 0,90,100
c,CLK-Q,rising_edge,cell_rise,0 1,130,100
c,CLK-Q,rising_edge,cell_fall,0 0,78.5,100
d,CLK-Q,rising_edge,cell_rise,0 0,140,100
c,CLK-D,setup_rising,rise_constraint,2 0,9.03,-18.13
c,CLK-D,hold_rising,fall_constraint,0 0,-37.8,-46.8
"""


GOOD = {"version": "x", "verdict": "PASS", "checks": {
    "reference": {"figures": {"kit_median_error_tt_plain_pct": {"value": 25.75}},
                  "items": [{"name": "tt/plain", "status": "pass", "text": "21.5 %"}]},
    "arcs": arcs(item("c/tt/delay/CLK-Q/rise", 101.0, 100.0))}}


def test_report_names_the_median_and_the_command(tmp_path):
    text = write_report(tmp_path, write_inputs(tmp_path, GOOD), "signoff run x.toml")
    assert "| kit_median_error_tt_plain_pct | 25.8% |" in text
    assert "| c | 3 | 21.5% |" in text and "| d | 1 | 40.0% |" in text
    assert "signoff run x.toml" in text
    assert "| c | CLK-Q | delay | +1.00% | +1.00 | rise grid | pass |" in text
    assert "| c/D/setup_rising/fall_constraint | 3 x 2 | 0.255 | none | 4, 2 | 0.40 (1.20 ps) | yes |" in text
    assert "not searched: c/D/hold_rising/rise_constraint." in text


@pytest.mark.parametrize("report, message", [
    ("{not json", "Expecting"),
    ({"checks": {"arcs": GOOD["checks"]["arcs"]}}, "no reference"),
    ({"checks": {"reference": {"figures": {}}, "arcs": GOOD["checks"]["arcs"]}}, "kit median"),
    ({"checks": {"reference": GOOD["checks"]["reference"]}}, "no arcs"),
])
def test_garbled_or_incomplete_report_raises(tmp_path, report, message):
    with pytest.raises(ReportError, match=message):
        write_report(tmp_path, write_inputs(tmp_path, report), "signoff run x.toml")


def test_missing_report_raises(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        write_report(tmp_path, tmp_path / "absent.json", "signoff run x.toml")


def test_median_that_does_not_reproduce_signoff_raises(tmp_path):
    report = json.loads(json.dumps(GOOD))
    report["checks"]["reference"]["figures"]["kit_median_error_tt_plain_pct"]["value"] = 25.7
    with pytest.raises(ReportError, match="does not reproduce"):
        write_report(tmp_path, write_inputs(tmp_path, report), "signoff run x.toml")


@pytest.mark.parametrize("text, message", [
    ("cell,own_ps\nc,1\n", "line 2"),
    ("cell,own_ps,kit_ps\nc,x,1\n", "line 2"),
    ("cell,own_ps,kit_ps\nc,1,0\n", "not above 0"),
    ("cell,own_ps,kit_ps\n", "no entries"),
])
def test_garbled_reference_table_raises(tmp_path, text, message):
    path = tmp_path / "reference.tt.csv"
    path.write_text(text)
    with pytest.raises(ReportError, match=message):
        cell_medians(path)


def test_constraint_entries_stay_out_of_the_delay_median(tmp_path):
    path = tmp_path / "reference.tt.csv"
    path.write_text(REFERENCE)

    per_cell, overall, count = cell_medians(path)

    assert count == 4
    assert per_cell["c"] == (pytest.approx(21.5), 3)


def test_missing_reference_table_raises(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        cell_medians(tmp_path / "absent.csv")
