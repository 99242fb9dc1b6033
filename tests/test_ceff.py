import dataclasses
import math
from collections import Counter

import numpy as np
import pytest
from scipy.integrate import solve_ivp

import keffaudit.ceff as ceff
from keffaudit.arcs import AUDITED_TYPES, Arc, delay_arcs
from keffaudit.ceff import (TABLES, TOLERANCE, CeffError, arc_row, edge_tables, fractions,
                            full_swing, lookup, pi_charge, ratio_range, solve)
from keffaudit.liberty.read import LibertyError, read_liberty
from keffaudit.liberty.table import Table, TableError

from conftest import CASES

SMALL = CASES / "liberty" / "small_header.lib"
SLEW = "input_net_transition"
LOAD = "total_output_net_capacitance"
SLEWS = [0.05, 0.2, 1.0]
LOADS = [0.005, 0.02, 0.08]
INPUT_SLEW = 0.2
PI = (0.01, 2.0, 0.03)
WHERE = "probe net"

# unequal rise and fall thresholds
THRESHOLDS = {
    "input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 40.0,
    "slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 10.0,
    "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0,
}
DERATE = 0.5
SHARES = {"rise": (0.5, 0.8, 0.6), "fall": (0.6, 0.9, 0.7)}

# linear slew table
INTERCEPT = 0.02
SLOPE = 4.0


@pytest.fixture(scope="module")
def header():
    small, _ = read_liberty(SMALL, ["buffer"])
    nominal = {**small.nominal, "slew_derate_from_library": DERATE}
    return dataclasses.replace(small, thresholds=dict(THRESHOLDS), nominal=nominal)


def by_slew(rows, variables=(SLEW, LOAD)):
    """Table constant in load, one value per input slew."""
    values = [[value] * len(LOADS) for value in rows]
    if variables == (LOAD, SLEW):
        return Table(variables, (LOADS, SLEWS), np.transpose(values), "load_first")
    return Table(variables, (SLEWS, LOADS), values, "slew_first")


def linear_in_load():
    return Table((SLEW, LOAD), (SLEWS, LOADS),
                 [[INTERCEPT + SLOPE * load for load in LOADS] for _ in SLEWS], "linear")


def hand_ceff(c2, rpi, c1, time):
    tau = rpi * c1
    return c2 + c1 * (1.0 - tau / time * (1.0 - math.exp(-time / tau)))


def match_time(edge, share, table_slew):
    _, _, span = SHARES[edge]
    return share * table_slew * DERATE / span


# header shares and full swing

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_fractions_follow_the_edge(header, edge):
    assert fractions(header, edge) == pytest.approx(SHARES[edge])


@pytest.mark.parametrize("edge, table_slew, expected", [("rise", 0.12, 0.1), ("fall", 0.28, 0.2)])
def test_full_swing_by_hand(header, edge, table_slew, expected):
    assert full_swing(header, edge, table_slew) == pytest.approx(expected)


def test_closed_slew_thresholds_are_refused(header):
    closed = dataclasses.replace(header, thresholds={**THRESHOLDS,
                                                     "slew_upper_threshold_pct_rise": 20.0})

    with pytest.raises(CeffError, match="rise span"):
        full_swing(closed, "rise", 0.1)


# pi charge against integration

@pytest.mark.parametrize("time", [0.03, 0.1, 0.25])
def test_pi_charge_matches_integration(time):
    c2, rpi, c1 = PI
    tau = rpi * c1
    ramp = 0.1
    slope = 1.8 / ramp

    def drive(t):
        return slope * min(t, ramp)

    def far(t, voltage):
        return [(drive(t) - voltage[0]) / tau]

    found = solve_ivp(far, (0.0, time), [0.0], method="RK45", rtol=1e-11, atol=1e-14,
                      max_step=ramp / 200)
    integrated = c2 * drive(time) + c1 * found.y[0, -1]

    assert pi_charge(c2, rpi, c1, slope, time, ramp) == pytest.approx(integrated, rel=1e-7)


@pytest.mark.parametrize("time", [0.05, 0.3])
def test_pi_charge_without_resistance(time):
    c2, _, c1 = PI

    assert pi_charge(c2, 0.0, c1, 18.0, time, 0.1) == pytest.approx((c1 + c2) * 18.0 * min(time, 0.1))


# resistance limits

@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("kind", [0, 1], ids=["delay", "slew"])
def test_zero_resistance_gives_total_capacitance(header, edge, kind):
    c2, _, c1 = PI
    share = fractions(header, edge)[kind]

    found = solve((c2, 0.0, c1), linear_in_load(), header, edge, INPUT_SLEW, share, where=WHERE)

    assert found.ceff == pytest.approx(c1 + c2)
    assert found.table_slew == pytest.approx(INTERCEPT + SLOPE * (c1 + c2))


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("kind", [0, 1], ids=["delay", "slew"])
def test_large_resistance_gives_near_capacitance(header, edge, kind):
    c2, _, c1 = PI
    share = fractions(header, edge)[kind]

    found = solve((c2, 1e6, c1), linear_in_load(), header, edge, INPUT_SLEW, share, where=WHERE)

    assert found.ceff == pytest.approx(c2, rel=TOLERANCE)


# hand calculation at one point

@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("kind", [0, 1], ids=["delay", "slew"])
def test_constant_slew_table_by_hand(header, edge, kind):
    c2, rpi, c1 = PI
    share = SHARES[edge][kind]
    time = match_time(edge, share, 0.12)

    found = solve(PI, by_slew([0.06, 0.12, 0.3]), header, edge, INPUT_SLEW, share, where=WHERE)

    assert found.table_slew == pytest.approx(0.12)
    assert found.ceff == pytest.approx(hand_ceff(c2, rpi, c1, time), rel=TOLERANCE)

    # equal charge at match time
    swing = full_swing(header, edge, 0.12)
    slope = 1.0 / swing
    charge = pi_charge(c2, rpi, c1, slope, time, swing)
    assert found.ceff * slope * time == pytest.approx(charge, rel=TOLERANCE)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("kind", [0, 1], ids=["delay", "slew"])
def test_linear_slew_table_by_hand(header, edge, kind):
    c2, rpi, c1 = PI
    share = SHARES[edge][kind]

    # fixed point iterated in plain floats
    capacitance = c1 + c2
    for _ in range(200):
        capacitance = hand_ceff(c2, rpi, c1, match_time(edge, share, INTERCEPT + SLOPE * capacitance))
    settled = hand_ceff(c2, rpi, c1, match_time(edge, share, INTERCEPT + SLOPE * capacitance))
    assert settled == pytest.approx(capacitance, rel=1e-12)

    found = solve(PI, linear_in_load(), header, edge, INPUT_SLEW, share, where=WHERE)

    assert found.ceff == pytest.approx(capacitance, rel=TOLERANCE)
    assert not found.extrapolated


# rise and fall tables

EDGE_ROWS = {"rise": {"cell": [0.2, 0.3, 0.5], "transition": [0.06, 0.12, 0.3]},
             "fall": {"cell": [0.15, 0.2, 0.4], "transition": [0.1, 0.28, 0.5]}}


def edge_arc():
    tables = {}
    for edge, (delay_name, slew_name) in TABLES.items():
        tables[delay_name] = by_slew(EDGE_ROWS[edge]["cell"])
        tables[slew_name] = by_slew(EDGE_ROWS[edge]["transition"])
    return Arc("edge_cell", "Q", "CLK", "rising_edge", "non_unate", "", tables)


def agrees_with_edge(row, edge):
    c2, rpi, c1 = PI
    delay_share, slew_share, _ = SHARES[edge]
    table_slew = EDGE_ROWS[edge]["transition"][1]
    delay = EDGE_ROWS[edge]["cell"][1]
    return (row.delay.table_slew == pytest.approx(table_slew)
            and row.total_delay.value == pytest.approx(delay)
            and row.ceff_delay_lookup.value == pytest.approx(delay)
            and row.total_slew.value == pytest.approx(table_slew)
            and row.delay.ceff == pytest.approx(
                hand_ceff(c2, rpi, c1, match_time(edge, delay_share, table_slew)), rel=TOLERANCE)
            and row.slew_solution.ceff == pytest.approx(
                hand_ceff(c2, rpi, c1, match_time(edge, slew_share, table_slew)), rel=TOLERANCE))


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_each_edge_uses_its_own_tables(header, edge):
    row = arc_row("probe", edge_arc(), edge, "net", PI, INPUT_SLEW, header)

    assert agrees_with_edge(row, edge)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_swapped_tables_are_caught(header, edge, monkeypatch):
    monkeypatch.setattr(ceff, "TABLES", {"rise": TABLES["fall"], "fall": TABLES["rise"]})

    row = arc_row("probe", edge_arc(), edge, "net", PI, INPUT_SLEW, header)

    assert not agrees_with_edge(row, edge)


# step and tolerance limits

def reference_solution(header, **limits):
    return solve(PI, linear_in_load(), header, "rise", INPUT_SLEW, SHARES["rise"][0],
                 where=WHERE, **limits)


def test_one_step_short_raises(header):
    steps = reference_solution(header).steps
    assert steps > 1

    with pytest.raises(CeffError, match=f"{WHERE}.*did not converge"):
        reference_solution(header, steps=steps - 1)
    assert reference_solution(header, steps=steps).steps == steps


def test_slightly_tighter_tolerance_needs_another_step(header):
    found = reference_solution(header)
    _, _, c1 = PI
    reached = c1 / 2 ** found.steps / found.ceff
    assert reached <= TOLERANCE

    tighter = reached * (1 - 1e-6)
    assert reference_solution(header, tolerance=reached * (1 + 1e-6)).steps == found.steps
    assert reference_solution(header, tolerance=tighter).steps == found.steps + 1
    with pytest.raises(CeffError, match=WHERE):
        reference_solution(header, tolerance=tighter, steps=found.steps)


# extrapolation flags

@pytest.mark.parametrize("pi, slew, outside", [
    ((0.0005, 2.0, 0.002), INPUT_SLEW, True),
    ((0.1, 2.0, 0.05), INPUT_SLEW, True),
    (PI, 0.02, True),
    (PI, 2.0, True),
    (PI, INPUT_SLEW, False),
], ids=["load_below", "load_above", "slew_below", "slew_above", "inside"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_extrapolation_is_flagged_on_both_axes(header, pi, slew, outside, edge):
    table = linear_in_load()

    found = solve(pi, table, header, edge, slew, SHARES[edge][0], where=WHERE)
    final = lookup(table, slew, found.ceff)

    assert found.extrapolated == outside
    assert final.extrapolated == outside


def test_ceff_inside_is_not_flagged_by_a_wide_bracket(header):
    table = linear_in_load()
    pi = (0.01, 2.0, 0.2)

    found = solve(pi, table, header, "rise", INPUT_SLEW, SHARES["rise"][0], where=WHERE)

    # The first probe (0.11) lies past the last load index, but the answer lies inside.
    assert LOADS[0] < found.ceff < LOADS[-1]
    assert not lookup(table, INPUT_SLEW, found.ceff).extrapolated
    assert not found.extrapolated


# interpolation off the grid

GRID_SLEWS = [0.1, 0.5, 1.5]
GRID_LOADS = [0.01, 0.05, 0.2]
GRID = [[0.11, 0.17, 0.40],
        [0.16, 0.23, 0.49],
        [0.27, 0.36, 0.71]]


@pytest.mark.parametrize("slew, load, expected", [
    # slew weight 0.6, load weight 0.4
    (1.1, 0.11, 0.4 * 0.6 * 0.23 + 0.4 * 0.4 * 0.49 + 0.6 * 0.6 * 0.36 + 0.6 * 0.4 * 0.71),
    # slew weight 0.5, load weight 0.25
    (0.3, 0.02, 0.5 * 0.75 * 0.11 + 0.5 * 0.25 * 0.17 + 0.5 * 0.75 * 0.16 + 0.5 * 0.25 * 0.23),
], ids=["last_interval", "first_interval"])
def test_lookup_off_the_grid_by_hand(slew, load, expected):
    slew_first = Table((SLEW, LOAD), (GRID_SLEWS, GRID_LOADS), GRID, "slew_first")
    load_first = Table((LOAD, SLEW), (GRID_LOADS, GRID_SLEWS), np.transpose(GRID), "load_first")

    for table in (slew_first, load_first):
        found = lookup(table, slew, load)
        assert found.value == pytest.approx(expected)
        assert not found.extrapolated


def test_load_first_template_from_liberty():
    _, cells = read_liberty(SMALL, ["buffer"])
    table = cells["buffer"].timing("Y", "A", "combinational").tables["cell_rise"]

    # halfway between 0.05 and 0.5 slew at the 0.1 load row
    assert lookup(table, 0.275, 0.1).value == pytest.approx(0.4)
    assert lookup(table, 0.5, 0.1).value == pytest.approx(0.5)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_load_first_template_solves_alike(header, edge):
    rows = [0.06, 0.12, 0.3]
    share = SHARES[edge][1]

    slew_first = solve(PI, by_slew(rows), header, edge, 0.5, share, where=WHERE)
    load_first = solve(PI, by_slew(rows, (LOAD, SLEW)), header, edge, 0.5, share, where=WHERE)

    assert load_first.ceff == pytest.approx(slew_first.ceff, rel=1e-12)
    assert load_first.table_slew == pytest.approx(slew_first.table_slew)


# missing and garbled tables

def test_missing_fall_table_is_named(header):
    arc = edge_arc()
    tables = dict(arc.tables)
    del tables["cell_fall"]
    arc = dataclasses.replace(arc, tables=tables)

    assert len(edge_tables(arc, "rise")) == 2
    with pytest.raises(CeffError, match="edge_cell CLK->Q rising_edge: table cell_fall is missing"):
        edge_tables(arc, "fall")
    with pytest.raises(CeffError, match="cell_fall is missing"):
        arc_row("probe", arc, "fall", "net", PI, INPUT_SLEW, header)


def test_table_without_load_axis_is_named():
    arc = edge_arc()
    slew_only = Table((SLEW,), (SLEWS,), [0.06, 0.12, 0.3], "slew_only")
    arc = dataclasses.replace(arc, tables={**arc.tables, "rise_transition": slew_only})

    with pytest.raises(CeffError, match=f"table rise_transition: .*{LOAD}"):
        edge_tables(arc, "rise")


def test_unknown_edge_is_refused():
    with pytest.raises(CeffError, match="'nokit'"):
        edge_tables(edge_arc(), "nokit")


@pytest.mark.parametrize("slews", [[0.05, 1.0, 0.2], [0.05, 0.2, 0.2]], ids=["unsorted", "repeated"])
def test_garbled_index_is_refused(slews):
    with pytest.raises(TableError, match=f"table slew_first: index of {SLEW} is not increasing"):
        Table((SLEW, LOAD), (slews, LOADS), np.ones((3, 3)), "slew_first")


def test_garbled_index_in_liberty_names_the_table(tmp_path):
    path = tmp_path / "garbled.lib"
    text = SMALL.read_text()
    assert text.count('index_2 ("0.05, 0.5, 1.5")') == 1
    path.write_text(text.replace('index_2 ("0.05, 0.5, 1.5")', 'index_2 ("0.05, 1.5, 0.5")'))

    with pytest.raises((TableError, LibertyError), match="buffer.*cell_rise"):
        read_liberty(path, ["buffer"])


def test_table_slew_not_above_zero_is_named(header):
    flat = by_slew([0.0, 0.0, 0.0])

    with pytest.raises(CeffError, match=f"{WHERE}: table slew 0.0"):
        solve(PI, flat, header, "rise", INPUT_SLEW, SHARES["rise"][0], where=WHERE)


# pi that is not physical

@pytest.mark.parametrize("pi", [
    (-0.001, 2.0, 0.03),
    (0.01, -2.0, 0.03),
    (0.01, 2.0, -0.03),
    (0.0, 2.0, 0.0),
    (math.nan, 2.0, 0.03),
], ids=["negative_c2", "negative_rpi", "negative_c1", "no_capacitance", "nan_c2"])
def test_unphysical_pi_is_named(header, pi):
    with pytest.raises(CeffError, match=f"{WHERE}: pi model .* is not physical"):
        solve(pi, linear_in_load(), header, "rise", INPUT_SLEW, SHARES["rise"][0], where=WHERE)


# kit arcs

KIT_ARCS = {
    "sky130_fd_sc_hd__dfxtp_1": [("Q", "CLK", "rising_edge", "non_unate")],
    "sky130_fd_sc_hd__dlxtp_1": [("Q", "D", "combinational", "positive_unate"),
                                 ("Q", "GATE", "rising_edge", "non_unate")],
}


@pytest.mark.parametrize("cell", sorted(KIT_ARCS))
def test_kit_delay_arcs(kit_library, cell):
    _, cells = kit_library

    arcs = delay_arcs(cells[cell], AUDITED_TYPES)

    found = [(arc.pin, arc.related_pin, arc.timing_type, arc.timing_sense) for arc in arcs]
    assert Counter(found) == Counter(KIT_ARCS[cell])
    for arc in arcs:
        assert arc.cell == cell
        assert arc.when == ""
        assert {"cell_rise", "cell_fall", "rise_transition", "fall_transition"} <= set(arc.tables)


@pytest.mark.parametrize("cell", sorted(KIT_ARCS))
def test_kit_constraint_groups_are_left_out(kit_library, cell):
    _, cells = kit_library
    types = {timing.timing_type for timing in cells[cell].timings}

    assert types - set(AUDITED_TYPES)
    assert {arc.timing_type for arc in delay_arcs(cells[cell], AUDITED_TYPES)} <= set(AUDITED_TYPES)


# least and most ratio

@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_ratio_range_in_any_order(order):
    records = [{"ours": value, "theirs": 1.0, "name": value} for value in (0.85, 0.95, 0.99)]
    (least, low), (most, high) = ratio_range([records[k] for k in order], "ours", "theirs")
    assert (least, low["name"]) == (0.85, 0.85)
    assert (most, high["name"]) == (0.99, 0.99)


def test_ratio_range_of_nothing_fails():
    with pytest.raises(CeffError):
        ratio_range([], "ours", "theirs")
