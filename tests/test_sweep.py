import pytest

from keffaudit.characterise import sweep
from keffaudit.characterise.sweep import SweepError, compare, flip

from conftest import OUR_LIBERTY, ROOT

PS = 1e-12
FLOP = "sky130_fd_sc_hd__dfxtp_1"
# the whole committed library holds the other edge's tables, which the CI sample leaves out
WHOLE_LIBERTY = ROOT / "liberty" / "full" / "keffaudit_plain_tt.lib"
# an on-grid point of the committed sample, the setup and hold tables swept there, and the
# table of the other data edge
POINT = (0.5, 0.5)
SWEPT = [("setup_rising", "fall_constraint", "rise_constraint"),
         ("hold_rising", "fall_constraint", "rise_constraint")]


# the flip of a sweep

def test_flip_is_the_first_pass_after_the_last_fail():
    assert flip([1, 2, 3, 4], [False, False, True, True], "case") == 3


def test_flip_reads_the_offsets_in_order():
    assert flip([4, 2, 3, 1], [True, False, True, False], "case") == 3


def test_a_sweep_that_always_passes_has_its_flip_below():
    assert flip([1, 2, 3], [True, True, True], "case") is None


def test_a_sweep_that_never_passes_is_an_error():
    with pytest.raises(SweepError, match="every step fails"):
        flip([1, 2, 3], [False, False, False], "case")


def test_a_sweep_that_fails_again_is_an_error():
    with pytest.raises(SweepError, match="no single flip"):
        flip([1, 2, 3, 4], [False, True, False, True], "case")


# the comparison

@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("factor, agrees", [(0.99, True), (1.01, False)],
                         ids=["just_inside", "just_past"])
def test_agreement_within_two_picoseconds(sign, factor, agrees):
    found, written = 100 * PS + sign * factor * sweep.AGREE_S, 100 * PS
    if agrees:
        assert compare(found, written, "case") == pytest.approx(sign * factor * sweep.AGREE_S)
    else:
        with pytest.raises(SweepError, match="the sweep flips at"):
            compare(found, written, "case")


def test_the_sweep_needs_a_flop_check():
    with pytest.raises(SweepError, match="setup_rising and hold_rising"):
        sweep.run_point(OUR_LIBERTY, FLOP, "D", "setup_falling", "rise_constraint", *POINT,
                        "build")


def test_a_table_not_in_the_library_is_an_error(tmp_path):
    with pytest.raises(SweepError, match="no sky130_fd_sc_hd__dfxtp_1/CLK"):
        sweep.run_point(OUR_LIBERTY, FLOP, "CLK", "setup_rising", "rise_constraint", *POINT,
                        tmp_path)


# the second simulation at one point

@pytest.fixture(scope="module")
def swept(tmp_path_factory, ngspice):
    build = tmp_path_factory.mktemp("sweep")
    return {timing_type: sweep.run_point(OUR_LIBERTY, FLOP, "D", timing_type, table, *POINT, build)
            for timing_type, table, _ in SWEPT}


@pytest.mark.ngspice
@pytest.mark.slow
@pytest.mark.parametrize("timing_type", [timing_type for timing_type, _, _ in SWEPT])
def test_the_sweep_agrees_with_the_written_value(swept, timing_type):
    agreement = swept[timing_type]

    assert abs(agreement.difference_ps) <= sweep.AGREE_S / PS
    assert any(value is not None for value in agreement.flips.values())


@pytest.mark.ngspice
@pytest.mark.slow
@pytest.mark.parametrize("timing_type", [timing_type for timing_type, _, _ in SWEPT])
def test_a_doubled_value_in_the_comparison_fails(swept, timing_type):
    agreement = swept[timing_type]
    scale = agreement.time_scale

    with pytest.raises(SweepError, match="the sweep flips at"):
        compare(agreement.flip * scale, 2 * agreement.written * scale, agreement.check)


@pytest.mark.ngspice
@pytest.mark.slow
@pytest.mark.parametrize("timing_type, other", [(t, o) for t, _, o in SWEPT])
def test_the_other_edge_in_the_comparison_fails(swept, timing_type, other, tmp_path):
    agreement = swept[timing_type]
    scale = agreement.time_scale
    _, _, _, swapped = sweep.table_value(WHOLE_LIBERTY, FLOP, "D", timing_type, other, *POINT,
                                         tmp_path)

    with pytest.raises(SweepError, match="the sweep flips at"):
        compare(agreement.flip * scale, swapped * scale, agreement.check)


# the .measure lines of one run

LOG = """q_min               =  -1.334286e-04 at=  4.790833e-09
q_end               =  1.799912e+00
Total analysis time (seconds) = 0.29
"""


def test_measured_values_are_read_from_the_log():
    assert sweep.measured(LOG, ["q_min", "q_end"], "run") == {"q_min": -1.334286e-04,
                                                              "q_end": 1.799912}


@pytest.mark.parametrize("log, message", [
    (LOG.replace("q_end", "q_other"), "no value of"),
    (LOG + "q_end = 1.8\n", "printed twice"),
    (LOG.replace("1.799912e+00", "nan?"), "has no number"),
    (LOG.replace("1.799912e+00", "nan"), "has no number")],
    ids=["missing", "twice", "garbled", "not_finite"])
def test_a_missing_or_garbled_measure_fails(log, message):
    with pytest.raises(SweepError, match=message):
        sweep.measured(log, ["q_min", "q_end"], "run")
