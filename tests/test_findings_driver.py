import pytest

from keffaudit.findings.driver import (FindingsError, error, number, opensta_arrivals, summary,
                                       worst_of)


def test_worst_of_picks_the_largest_magnitude_in_either_order():
    small, large = {"e": 0.04}, {"e": -0.07}
    assert worst_of([small, large], "e") is large
    assert worst_of([large, small], "e") is large
    with pytest.raises(FindingsError, match="no rows"):
        worst_of([], "e")


@pytest.mark.parametrize("cell, message", [("", "holds ''"), ("0.3x", "holds '0.3x'"),
                                           ("nan", "holds 'nan'")])
def test_number_rejects_an_empty_or_garbled_cell(cell, message):
    with pytest.raises(FindingsError, match=f"column d {message}"):
        number({"d": cell}, "d", "here")
    with pytest.raises(FindingsError, match="column x is missing"):
        number({"d": "1"}, "x", "here")


def test_error_is_signed_against_the_reference():
    assert error(1.1, 1.0, "here") == pytest.approx(0.1)
    assert error(0.9, 1.0, "here") == pytest.approx(-0.1)
    with pytest.raises(FindingsError, match="not above 0"):
        error(1.0, 0.0, "here")


def test_opensta_arrivals_keep_our_liberty_and_leave_out_the_sdf(tmp_path):
    path = tmp_path / "paths.csv"
    path.write_text(
        "library,arc,net,input_slew,edge,receiver,calculator,status,arrival,driver_delay_path,slew_dcalc\n"
        "ours,a,n1,0.05,rise,u1/D,dmp_ceff_elmore,converged,0.5,0.3,0.1\n"
        "kit,a,n1,0.05,rise,u1/D,dmp_ceff_elmore,converged,0.7,0.4,0.2\n"
        "ours,a,n1,0.05,rise,u1/D,sdf,converged,0.6,0.35,0.15\n")
    found = opensta_arrivals(path)
    assert found == {("a", "n1", 0.05, "rise", "u1:D"): {"dmp_ceff_elmore": (0.5, 0.3, 0.1, "converged")}}
    path.write_text("library,arc,net,input_slew,edge,receiver,calculator,status,arrival,driver_delay_path,slew_dcalc\n"
                    "ours,a,n1,0.05,rise,u1/D,unit,converged,,0.3,0.1\n")
    with pytest.raises(FindingsError, match="column arrival holds ''"):
        opensta_arrivals(path)
    with pytest.raises(FindingsError, match="is missing"):
        opensta_arrivals(tmp_path / "none.csv")


def test_summary_counts_arrivals_past_the_bound():
    rows = [{"arc": "a", "model_driver_delay_error": 0.01, "model_driver_slew_error": 0.2,
             "model_arrival_error": arrival, "ceff_driver_delay_error": -0.1,
             "ceff_driver_slew_error": -0.3, "ceff_elmore_arrival_error": -0.2}
            for arrival in (0.1001, 0.0999, -0.02)]
    text = summary(rows, [], "command")
    assert "Model arrivals more than 10% from ngspice: 1." in text
    assert "| a | +1.00 | +20.00 | +10.01 | -10.00 | -30.00 | -20.00 |" in text
