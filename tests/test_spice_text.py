import re

import pytest

import keffaudit.spice as spice
from keffaudit.spice import Deck, SpiceError, check_log, parse_results, render

POINT_TEMPLATE = """* @@cell@@
.control
*@@begin point
alter cload @@load@@
echo "@@tag@@_delay = $&delay" >> results.txt
*@@end point
.endc
"""


# rendering

def test_render_fills_placeholders():
    deck = render("* @@cell@@\nr1 a b @@resistance@@\n", {"cell": "inv", "resistance": 10})

    assert deck == "* inv\nr1 a b 10\n"


def test_render_repeats_the_point_block_in_order():
    points = [{"tag": "p0_0", "load": "1e-15"}, {"tag": "p0_1", "load": "2e-15"}]

    deck = render(POINT_TEMPLATE, {"cell": "inv"}, points)

    assert deck == (
        "* inv\n.control\n"
        "alter cload 1e-15\necho \"p0_0_delay = $&delay\" >> results.txt\n"
        "alter cload 2e-15\necho \"p0_1_delay = $&delay\" >> results.txt\n"
        ".endc\n"
    )


def test_render_keeps_backslashes_in_the_point_block():
    template = "*@@begin point\necho a\\b @@tag@@\n*@@end point\n"

    assert render(template, {}, [{"tag": "p0"}]) == "echo a\\b p0\n"


def test_placeholder_without_value_is_named():
    with pytest.raises(SpiceError, match="resistance"):
        render("r1 a b @@resistance@@\n", {})


def test_unused_value_is_named():
    with pytest.raises(SpiceError, match="spare"):
        render("* @@cell@@\n", {"cell": "inv", "spare": 1})


def test_points_need_a_point_block():
    with pytest.raises(SpiceError):
        render("* @@cell@@\n", {"cell": "inv"}, [{"tag": "p0"}])


def test_point_block_needs_points():
    with pytest.raises(SpiceError):
        render(POINT_TEMPLATE, {"cell": "inv"})


# results

EXPECTED = ["p0_0_delay_rise", "p0_0_delay_fall"]


def test_results_parse():
    text = "p0_0_delay_rise = 1.680556e-10\n\np0_0_delay_fall = 1.500902e-10\n"

    assert parse_results(text, EXPECTED) == {"p0_0_delay_rise": 1.680556e-10,
                                             "p0_0_delay_fall": 1.500902e-10}


@pytest.mark.parametrize("line", [
    "p0_0_delay_rise = ",
    "p0_0_delay_rise 1e-10",
    "measurement delay_rise failed",
], ids=["no_value", "no_equals", "free_text"])
def test_garbled_line_is_refused(line):
    with pytest.raises(SpiceError, match="line 2"):
        parse_results(f"p0_0_delay_fall = 1e-10\n{line}\n", EXPECTED)


@pytest.mark.parametrize("value", ["$&delay_rise", "1.2.3", "nan"])
def test_non_number_is_refused(value):
    with pytest.raises(SpiceError, match="p0_0_delay_rise"):
        parse_results(f"p0_0_delay_rise = {value}\np0_0_delay_fall = 1e-10\n", EXPECTED)


def test_missing_name_is_refused():
    with pytest.raises(SpiceError, match="p0_0_delay_fall"):
        parse_results("p0_0_delay_rise = 1e-10\n", EXPECTED)


def test_duplicate_name_is_refused():
    text = "p0_0_delay_rise = 1e-10\np0_0_delay_rise = 1e-10\np0_0_delay_fall = 1e-10\n"

    with pytest.raises(SpiceError, match="twice"):
        parse_results(text, EXPECTED)


def test_unexpected_name_is_refused():
    text = "p0_0_delay_rise = 1e-10\np0_0_delay_fall = 1e-10\np0_0_slew_rise = 1e-11\n"

    with pytest.raises(SpiceError, match="p0_0_slew_rise"):
        parse_results(text, EXPECTED)


# ngspice log

ORDINARY_LOG = """
Note: No compatibility mode selected!

Circuit: * sky130_fd_sc_hd__dfxtp_1 clk to q rising_edge delay and slew

Doing analysis at TEMP = 25.000000 and TNOM = 27.000000

Using KLU as Direct Linear Solver

Initial Transient Solution
--------------------------

 Reference value :  1.65394e-09
No. of Data Rows : 3696
delay_rise          =  1.680556e-10 targ=  3.338889e-09 trig=  3.170833e-09
"""


def test_ordinary_log_passes():
    check_log(ORDINARY_LOG)


@pytest.mark.parametrize("line", [
    "Error: measure  delay_rise  (TRIG) : out of interval",
    " meas tran delay_rise failed!",
])
def test_failure_in_log_is_refused(line):
    with pytest.raises(SpiceError, match="line"):
        check_log(ORDINARY_LOG + line + "\n")


# cache key

@pytest.fixture
def deck(tmp_path, monkeypatch):
    (tmp_path / "tt.spice").write_text("* typical corner\n")
    (tmp_path / "ff.spice").write_text("* fast corner\n")
    models = tmp_path / "models.lib.spice"
    models.write_text(".lib tt\n.include tt.spice\n.endl tt\n\n"
                      ".lib ff\n.include ff.spice\n.endl ff\n")
    monkeypatch.setattr(spice, "ngspice_version", lambda: "ngspice-45")
    spice.model_text.cache_clear()
    yield Deck("d", "* deck\n.include cell.sp\n", {"cell.sp": "* cell\n"}, ["p0_0_delay_rise"],
               str(models), "tt")
    spice.model_text.cache_clear()


def test_key_is_repeatable(deck):
    same = Deck(deck.name, deck.text, dict(deck.includes), list(deck.expected),
                deck.models, deck.section)

    assert same.key() == deck.key()


def test_key_follows_deck_text(deck):
    before = deck.key()
    deck.text += "* changed\n"

    assert deck.key() != before


def test_key_follows_included_text(deck):
    before = deck.key()
    deck.includes["cell.sp"] = "* cell, changed\n"

    assert deck.key() != before


def test_key_follows_model_section(deck):
    before = deck.key()
    deck.section = "ff"

    assert deck.key() != before


def test_key_follows_model_text(deck, tmp_path):
    before = deck.key()

    # the model text is held once per process, so we drop it after the edit
    (tmp_path / "tt.spice").write_text("* typical corner, changed\n")
    spice.model_text.cache_clear()

    assert deck.key() != before


def test_key_follows_ngspice_version(deck, monkeypatch):
    before = deck.key()
    monkeypatch.setattr(spice, "ngspice_version", lambda: "ngspice-46")

    assert deck.key() != before


# a stop at a PWL corner

CORNER_DECK = """* corners
alter @vsrc_clk[pwl] = [ 0.000000e+00 0 1.000000e-10 0 1.083333e-10 1.8 1.036085e-08 1.8 ]
alter @vsrc_d[pwl] = [ 0.000000e+00 0 2.060252e-08 0 2.061085e-08 1.8 ]
stop when time > 1.036085e-08 when v(q) < 0.36
stop when time > 2.060252e-08 when v(q) < 0.36
"""
CORNER_LOG = ('doAnalyses: TRAN:  Timestep too small; time = {time}, timestep = 2.5e-24: '
              'trouble with node "vsrc_d#branch"\n')


@pytest.mark.parametrize("time, corner", [("2.06025e-08", 2.060252e-08), ("1.03608e-08", 1.036085e-08),
                                          ("2.06045e-08", None), ("0", None)])
def test_stop_counts_only_at_a_pwl_corner(time, corner):
    found = spice.stopped_at_corner(CORNER_LOG.format(time=time), CORNER_DECK)
    assert found == (None if corner is None else pytest.approx(float(time)))


def test_other_log_is_no_stop_at_a_corner():
    assert spice.stopped_at_corner("Error: singular matrix\n", CORNER_DECK) is None


@pytest.mark.parametrize("nudge", spice.NUDGES_S)
def test_nudge_moves_the_corners_and_stop_times_from_the_stop_on(nudge):
    text = spice.nudged(CORNER_DECK, 2.06025e-08, nudge)
    corners = spice.pwl_corners(text)
    before = spice.pwl_corners(CORNER_DECK)
    moved = [after - old for old, after in zip(before, corners)]
    assert moved[:5] == [0, 0, 0, 0, 0]
    assert moved[5] == pytest.approx(nudge, rel=1e-6)
    assert moved[6] == pytest.approx(nudge, rel=1e-6)
    assert text.count("[pwl]") == 2
    stops = [float(value) for value in re.findall(r"^stop when time > (\S+)", text, re.MULTILINE)]
    assert stops[0] == 1.036085e-08
    assert stops[1] == pytest.approx(2.060252e-08 + nudge, rel=1e-9)


FAKE_NGSPICE = """#!/bin/sh
# stands in for ngspice: the deck stops at a corner, the nudged deck {nudged}
if [ "$2" = "deck.sp" ]; then
    echo 'doAnalyses: TRAN:  Timestep too small; time = {time}, timestep = 2.5e-24'
    exit 1
fi
{reply}
"""


@pytest.mark.parametrize("time, nudged_ok, passes", [("2.06025e-08", True, True),
                                                     ("2.06025e-08", False, False),
                                                     ("2.06045e-08", True, False)])
def test_deck_stopped_at_a_corner_runs_once_nudged(tmp_path, time, nudged_ok, passes):
    reply = ('echo "p0_delay = 1e-10" > results.txt' if nudged_ok
             else "echo 'doAnalyses: TRAN:  Timestep too small; time = 2.06025e-08'; exit 1")
    fake = tmp_path / "fake_ngspice"
    fake.write_text(FAKE_NGSPICE.format(time=time, reply=reply,
                                        nudged="passes" if nudged_ok else "stops again"))
    fake.chmod(0o755)
    deck = Deck("corner", CORNER_DECK, {}, ["p0_delay"])
    cache = tmp_path / "cache"
    if not passes:
        with pytest.raises(SpiceError, match="corner"):
            spice.run(deck, tmp_path / "run", cache, executable=str(fake))
        assert not list(cache.glob("*/*.json"))
        return
    assert spice.run(deck, tmp_path / "run", cache, executable=str(fake)) == {"p0_delay": 1e-10}
    nudged = (tmp_path / "run" / "nudged.sp").read_text()
    assert spice.pwl_corners(nudged)[5] == pytest.approx(2.060252e-08 + spice.NUDGES_S[0], rel=1e-9)
    assert spice.run(deck, tmp_path / "other", cache, executable="no_such_ngspice") == {"p0_delay": 1e-10}
