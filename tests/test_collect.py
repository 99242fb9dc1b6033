import pytest

from keffaudit.arcs import arc_states
from keffaudit.characterise import capacitance, delay, stimulus
from keffaudit.characterise.jobs import Runner


@pytest.fixture(scope="module")
def clock_arc(kit_library):
    header, cells = kit_library
    return arc_states(cells["sky130_fd_sc_hd__dfxtp_1"])[0]


def guess(header, load=0.001):
    return delay.first_guess(header, load, 0.162)


def results_for(arc, header, slews, loads, **values):
    scale = header.time_scale
    found = {}
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            plan = stimulus.schedule(arc, header, slew, guess(header, load))
            found[f"p{i}_{j}_last_crossing"] = (plan.fall_from + 0.5) * scale
            found[f"p{i}_{j}_end_time"] = (plan.fall_from + 0.5) * scale + 1e-12
            for measure, value in {"delay_rise": 300e-12, "delay_fall": 250e-12,
                                   "slew_rise": 40e-12, "slew_fall": 30e-12,
                                   "state_cross_fall": (0.1 + 0.2) * scale,
                                   "state_first_fall": (0.1 + 0.19) * scale,
                                   "state_last_fall": (0.1 + 0.22) * scale,
                                   **values}.items():
                found[f"p{i}_{j}_{measure}"] = value
    return found


def one_point(arc, header, results, slew=0.01, load=0.001):
    sweep = delay.Sweep(arc, None, [slew], [load], {(0, 0): guess(header, load)})
    plan = stimulus.schedule(arc, header, slew, sweep.responses[0, 0])
    sweep.measured[0, 0] = delay.point_response(results, arc, header, "p0_0", sweep.where(0, 0), plan)
    return sweep


def test_collect_converts_to_library_units(kit_library, clock_arc):
    header, _ = kit_library
    sweep = one_point(clock_arc, header, results_for(clock_arc, header, [0.01], [0.001]))
    grids = delay.grids_of(sweep, header)
    assert grids["cell_rise"][0, 0] == pytest.approx(0.300)
    assert grids["cell_fall"][0, 0] == pytest.approx(0.250)
    assert grids["rise_transition"][0, 0] == pytest.approx(0.040 / header.slew_derate)
    assert grids["fall_transition"][0, 0] == pytest.approx(0.030 / header.slew_derate)


def test_transient_that_ended_before_its_last_crossing_raises(kit_library, clock_arc):
    header, _ = kit_library
    results = results_for(clock_arc, header, [0.01], [0.001])
    results["p0_0_end_time"] = results["p0_0_last_crossing"] - 1e-13
    with pytest.raises(delay.ArcError, match="before its last crossing"):
        one_point(clock_arc, header, results)


def test_transient_stopped_just_past_its_last_crossing_passes(kit_library, clock_arc):
    header, _ = kit_library
    results = results_for(clock_arc, header, [0.01], [0.001])
    results["p0_0_end_time"] = results["p0_0_last_crossing"] + 1e-13
    one_point(clock_arc, header, results)


@pytest.mark.parametrize("edge, relation", [("rise", ">"), ("fall", "<")])
def test_stop_condition_waits_for_the_far_threshold_of_the_last_edge(kit_library, clock_arc, edge,
                                                                      relation):
    header, _ = kit_library
    plan = stimulus.schedule(clock_arc, header, 0.01, guess(header))
    line = stimulus.stop_line(header, plan, (edge,), ["q"])
    start = plan.rise_from if edge == "rise" else plan.fall_from
    kind = "slew_upper" if edge == "rise" else "slew_lower"
    assert line == (f"stop when time > {start * header.time_scale:.6e} "
                    f"when v(q) {relation} {header.threshold(kind, edge) * header.vdd:.6g}")
    both = stimulus.stop_line(header, plan, ("rise", "fall"), ["q", "r"])
    assert both.startswith(f"stop when time > {plan.fall_from * header.time_scale:.6e} when v(q) <")
    assert "when v(r) <" in both


def test_missing_last_crossing_fails(kit_library, clock_arc):
    header, _ = kit_library
    results = results_for(clock_arc, header, [0.01], [0.001])
    del results["p0_0_last_crossing"]
    with pytest.raises(KeyError):
        one_point(clock_arc, header, results)


def test_deck_split_covers_every_point_once_whatever_the_workers(kit_library, clock_arc, kit):
    header, cells = kit_library
    slews, loads = delay.doubled(clock_arc.slews), delay.doubled(clock_arc.loads)
    assert len(slews) * len(loads) == 169
    chunks = delay.split_points(slews, loads)
    points = [point for chunk in chunks for point in chunk]
    assert sorted(points) == [(i, j) for i in range(13) for j in range(13)]
    assert len(chunks) == 13

    seen = {}

    class Stop(Exception):
        pass

    class Recording(Runner):
        def run_all(self, decks, stage=None):
            seen[self.workers] = [(deck.name, deck.text, deck.key()) for deck in decks]
            raise Stop

    for workers in (2, 8):
        with pytest.raises(Stop):
            delay.characterise_arcs([clock_arc], cells, header, kit, Recording("unused", workers))
    assert seen[2] == seen[8]
    # the bound decks come first, the fastest and slowest slew at every other load in one deck
    assert len(seen[2]) == 1
    assert seen[2][0][1].count("\ntran ") == 2 * 7

    responses = {(i, j): guess(header, loads[j]) for i in range(13) for j in range(13)}
    decks = delay.arc_decks(clock_arc, cells[clock_arc.cell], header, kit, slews, loads,
                            responses=responses)
    assert len(decks) == 13
    assert all(deck.text.count("\ntran ") == 13 for deck in decks)
    # the tables load the models twice per arc state
    sweep = delay.Sweep(clock_arc, cells[clock_arc.cell], slews, loads, responses)
    tables = delay.arc_decks(clock_arc, cells[clock_arc.cell], header, kit, slews, loads,
                             responses=responses, split=sweep.split)
    assert [deck.text.count("\ntran ") for deck in tables] == [7 * 13, 6 * 13]
    assert len({deck.name for deck in tables}) == 2
    halves = delay.split_points(slews, loads, "alternate")
    assert sorted(point for half in halves for point in half) == sorted(points)
    assert {i % 2 for i, _ in halves[0]} == {0} and {i % 2 for i, _ in halves[1]} == {1}


def test_unknown_deck_split_raises():
    with pytest.raises(delay.ArcError, match="deck split"):
        delay.split_points([0.01, 0.5], [0.001], "slew")


@pytest.mark.parametrize("measure", ["delay_rise", "slew_fall"])
def test_non_positive_value_raises(kit_library, clock_arc, measure):
    header, _ = kit_library
    results = results_for(clock_arc, header, [0.01], [0.001], **{measure: -1e-12})
    with pytest.raises(delay.ArcError, match="not positive"):
        one_point(clock_arc, header, results)


# the measured fall is the last edge, so a fall is judged where the state-setting edge drives it
@pytest.mark.parametrize("slow", [{"slew_rise": 5e-9}, {"state_last_fall": 5.4e-9}])
def test_output_still_moving_on_either_edge_raises(kit_library, clock_arc, slow):
    header, _ = kit_library
    sweep = one_point(clock_arc, header, results_for(clock_arc, header, [0.01], [0.001], **slow))
    assert sweep.slews[0] == clock_arc.slews[0]
    failures = delay.settle_failures(sweep, header)
    assert list(failures) == [(0, 0)]
    settled = one_point(clock_arc, header, results_for(clock_arc, header, [0.01], [0.001]))
    assert delay.settle_failures(settled, header) == {}


def test_measured_edges_have_the_table_slew_and_others_the_fastest(kit_library, clock_arc):
    header, _ = kit_library
    plan = stimulus.schedule(clock_arc, header, 0.5, guess(header))
    measured = [edge for edge in plan.related.edges if edge[0] in (plan.rise_from, plan.fall_from)]
    others = [edge for edge in plan.related.edges if edge not in measured]
    assert [edge[2] for edge in measured] == [0.5, 0.5]
    assert all(edge[2] == clock_arc.slews[0] for edge in others)
    assert all(edge[1] for edge in measured)


def capacitance_results(header, rise_coulombs, fall_coulombs, stop):
    return {"d_charge_rise": rise_coulombs, "d_charge_fall": fall_coulombs, "d_end_time": stop}


def test_pin_capacitance_from_charge(kit_library):
    header, _ = kit_library
    charge = 2e-15 * header.vdd
    found = capacitance.collect(capacitance_results(header, -charge, 1.1 * charge, 1e-8), "cell",
                                ["D"], header, 1e-8)
    assert found["D"].rise * header.capacitance_scale == pytest.approx(2e-15)
    assert found["D"].fall * header.capacitance_scale == pytest.approx(2.2e-15)
    assert found["D"].mean * header.capacitance_scale == pytest.approx(2.1e-15)


@pytest.mark.parametrize("rise, fall", [(1e-15, 1e-15), (-1e-15, -1e-15)])
def test_pin_charge_of_the_wrong_sign_raises(kit_library, rise, fall):
    header, _ = kit_library
    with pytest.raises(capacitance.CapacitanceError, match="sign"):
        capacitance.collect(capacitance_results(header, rise, fall, 1e-8), "cell", ["D"], header,
                            1e-8)


def test_pin_capacitance_transient_that_ended_early_raises(kit_library):
    header, _ = kit_library
    with pytest.raises(capacitance.CapacitanceError, match="early"):
        capacitance.collect(capacitance_results(header, -1e-15, 1e-15, 0.99e-8), "cell", ["D"],
                            header, 1e-8)
