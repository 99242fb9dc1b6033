import pytest

from keffaudit.sta import paths
from keffaudit.sta.opensta import StaError
from keffaudit.sta.paths import (PATH_BOUND, Arrival, Dcalc, GroundTruth, Section, gate_figures,
                                 print_gate, spef_pi_error)


def row(error, net="n1", edge="rise", receiver="u1/D", flagged=False, steps=10, fit=(0.0, 0.0),
        share=0.5):
    return {"arc": "a", "net": net, "input_slew": 0.05, "edge": edge, "receiver": receiver,
            "error": error, "flagged": flagged, "steps": steps, "total_fit_delay": fit[0],
            "total_fit_slew": fit[1], "shielding_share": share, "arrival": 1.0 + error,
            "ground_truth_arrival": 1.0}


def test_worst_is_the_largest_magnitude_in_either_order():
    first, second = row(0.05, receiver="u1/D"), row(-0.08, receiver="u2/D")
    for rows in ([first, second], [second, first]):
        assert gate_figures(rows).worst is second


def test_least_shielding_and_worst_fit_in_either_order():
    low = row(0.01, net="n1", share=0.19, fit=(-0.03, 0.001))
    high = row(0.01, net="n2", share=0.4, fit=(0.01, 0.015))
    for rows in ([low, high], [high, low]):
        found = gate_figures(rows)
        assert found.least_shielding is low
        assert found.worst_total_fit == pytest.approx(0.03)
        assert found.total_fit_misses == 1


def test_counts_by_point():
    rows = [row(0.01, receiver="u1/D", flagged=True, steps=12),
            row(0.02, receiver="u2/D", flagged=True, steps=12),
            row(0.01, net="n2", steps=30)]
    found = gate_figures(rows)
    assert (found.pins, found.points, found.flagged_points, found.most_steps) == (3, 2, 1, 30)


@pytest.mark.parametrize("error, ratio", [(0.1001, "1.0010"), (-0.1001, "1.0010"), (0.0999, "0.9990")])
def test_a_case_just_past_the_bound(error, ratio, capsys):
    assert PATH_BOUND == 0.10
    print_gate(gate_figures([row(error)]))
    assert f"worst_ratio = {ratio}" in capsys.readouterr().out


def test_no_rows_fail():
    with pytest.raises(StaError, match="no path rows"):
        gate_figures([])


def test_missing_ground_truth_arrival_fails(tmp_path):
    path = tmp_path / "audit.csv"
    path.write_text("arc,net,input_slew,edge,ground_truth_u1d_delay,ground_truth_u2d_delay\n"
                    "a,n1,0.05,rise,0.5,\n")
    truth = GroundTruth(path)
    assert truth.arrival("a", "n1", 0.05, "rise", "u1:D") == 0.5
    with pytest.raises(StaError, match="ground_truth_u2d_delay is ''"):
        truth.arrival("a", "n1", 0.05, "rise", "u2:D")
    with pytest.raises(StaError, match="no ground-truth point"):
        truth.arrival("a", "n1", 0.05, "fall", "u1:D")


def test_missing_opensta_arrival_fails():
    """A receiver that OpenSTA did not time fails the point's rows."""
    class Design:
        arc = type("Arc", (), {"name": "a", "cell": "c"})()
        top = "n1"
        slews = [0.05]
        receivers = ["u1/D", "u2/D"]

    dcalc = {edge: Dcalc("rise", 0.05, True, {"delay": 0.3, "slew": 0.1}) for edge in ("rise", "fall")}
    section = Section("n1_p0", "sdf", dcalc=dcalc,
                      arrivals={("u1/D", "rise"): Arrival(0.5, 0.1, 0.3)})

    class Truth:
        def arrival(self, *_):
            return 0.5

    with pytest.raises(StaError, match="no arrival at u2/D rise"):
        paths.point_rows("ours", Design(), 0, section, Truth(), 1e-9)


def test_garbled_spef_pi_output_fails(monkeypatch, tmp_path):
    class Design:
        arc = type("Arc", (), {"cell": "sky130_fd_sc_hd__dfxtp_1", "related_pin": "CLK", "pin": "Q"})()
        top = "n1"
        folder = tmp_path
        driver = "u0/Q"
        receivers = ["u1/D"]
        net = None

    monkeypatch.setattr(paths, "run_script", lambda *_: ["keffaudit net dfxtp_1_CLK_Q_n1", "pi rise 1 2"])
    with pytest.raises(StaError, match="unparsed OpenSTA line"):
        spef_pi_error("lib", [Design()], {}, None, tmp_path / "work")
    monkeypatch.setattr(paths, "run_script", lambda *_: ["pi rise 1 2 3"])
    with pytest.raises(StaError, match="before any net"):
        spef_pi_error("lib", [Design()], {}, None, tmp_path / "work")


def test_total_fit_just_past_two_percent_counts():
    rows = [row(0.01, net="n1", fit=(0.0201, 0.0)), row(0.01, net="n2", fit=(0.0, -0.0199))]
    for ordered in (rows, rows[::-1]):
        found = gate_figures(ordered)
        assert found.total_fit_misses == 1
        assert found.worst_total_fit == pytest.approx(0.0201)
