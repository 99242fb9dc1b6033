import pytest

from keffaudit.characterise import capacitance, delay


@pytest.fixture(scope="module")
def clock_arc(kit_library):
    header, cells = kit_library
    return delay.find_arcs(cells["sky130_fd_sc_hd__dfxtp_1"])[0]


def results_for(arc, header, slews, loads, **values):
    scale = header.time_scale
    found = {}
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            found[f"p{i}_{j}_end_time"] = delay.schedule(arc, header, slew, load).stop * scale
            for measure, value in {"delay_rise": 300e-12, "delay_fall": 250e-12,
                                   "slew_rise": 40e-12, "slew_fall": 30e-12, **values}.items():
                found[f"p{i}_{j}_{measure}"] = value
    return found


def test_collect_converts_to_library_units(kit_library, clock_arc):
    header, _ = kit_library
    grids = delay.collect([results_for(clock_arc, header, [0.01], [0.001])], clock_arc, header,
                          [0.01], [0.001])
    assert grids["cell_rise"][0, 0] == pytest.approx(0.300)
    assert grids["cell_fall"][0, 0] == pytest.approx(0.250)
    assert grids["rise_transition"][0, 0] == pytest.approx(0.040 / header.slew_derate)
    assert grids["fall_transition"][0, 0] == pytest.approx(0.030 / header.slew_derate)


def test_transient_that_ended_early_raises(kit_library, clock_arc):
    header, _ = kit_library
    results = results_for(clock_arc, header, [0.01], [0.001])
    results["p0_0_end_time"] *= 0.99
    with pytest.raises(delay.ArcError, match="ended"):
        delay.collect([results], clock_arc, header, [0.01], [0.001])


@pytest.mark.parametrize("measure", ["delay_rise", "slew_fall"])
def test_non_positive_value_raises(kit_library, clock_arc, measure):
    header, _ = kit_library
    results = results_for(clock_arc, header, [0.01], [0.001], **{measure: -1e-12})
    with pytest.raises(delay.ArcError, match="not positive"):
        delay.collect([results], clock_arc, header, [0.01], [0.001])


@pytest.mark.parametrize("slow", [{"slew_rise": 5e-9}, {"slew_fall": 5e-9}])
def test_output_still_moving_on_either_edge_raises(kit_library, clock_arc, slow):
    header, _ = kit_library
    window = delay.schedule(clock_arc, header, 0.01, 0.001).window
    assert 2 * 5.0 > window
    results = results_for(clock_arc, header, [0.01], [0.001], **slow)
    with pytest.raises(delay.ArcError, match="still moving"):
        delay.collect([results], clock_arc, header, [0.01], [0.001])


def test_measured_edges_have_the_table_slew_and_others_the_fastest(kit_library, clock_arc):
    header, _ = kit_library
    plan = delay.schedule(clock_arc, header, 0.5, 0.001)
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
