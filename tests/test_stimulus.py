import numpy as np
import pytest

from keffaudit.characterise.stimulus import (Response, Source, StimulusError, edge_times, max_step,
                                             settled_at)

NS = 1e-9


@pytest.fixture(scope="module")
def header(kit_library):
    return kit_library[0]


@pytest.fixture(scope="module")
def waveform(header):
    # slews down the rows, whatever the template's order
    table = header.driver_waveform
    slew_axis = table.axis(("input_net_transition",))
    return table.indices[slew_axis], table.indices[1 - slew_axis], np.moveaxis(
        table.values, slew_axis, 0)


@pytest.mark.parametrize("row, fraction", [(3, 0.5), (6, 0.25)])
def test_edge_times_interpolate_the_waveform(header, waveform, row, fraction):
    slews, voltages, times = waveform
    slew = slews[row] + fraction * (slews[row + 1] - slews[row])
    expected = (1 - fraction) * times[row] + fraction * times[row + 1]

    found, found_voltages = edge_times(header, slew)

    assert found == pytest.approx(expected - expected[0])
    assert found_voltages == list(voltages)


def test_rising_then_falling_edge(header, waveform):
    slews, _, _ = waveform
    slew = (slews[2] + slews[3]) / 2
    times, voltages = edge_times(header, slew)
    vdd = header.vdd
    scale = header.time_scale

    points = Source(0).add(1.0, True, slew).add(5.0, False, slew).points(header, vdd)

    rising = [((1.0 + t) * scale, v * vdd) for t, v in zip(times, voltages)]
    falling = [((5.0 + t) * scale, (1 - v) * vdd) for t, v in zip(times, voltages)]
    np.testing.assert_allclose(points, [(0.0, 0.0)] + rising + falling)


def test_overlapping_edges_are_refused(header, waveform):
    slews, _, _ = waveform
    slew = slews[-1]
    swing = edge_times(header, slew)[0][-1]
    source = Source(0).add(1.0, True, slew).add(1.0 + swing / 2, False, slew)

    with pytest.raises(StimulusError, match="overlaps"):
        source.points(header, header.vdd)


@pytest.mark.parametrize("start_level, rising", [(0, False), (1, True)])
def test_edge_must_change_the_level(header, waveform, start_level, rising):
    slews, _, _ = waveform
    source = Source(start_level).add(1.0, rising, slews[0])

    with pytest.raises(StimulusError, match="does not change"):
        source.points(header, header.vdd)


# settling and time step

@pytest.mark.parametrize("start, slew, rising, delay, output_slew, settled", [
    # the kit's driver waveform of a 0.5 ns slew crosses the 50% input threshold at 0.41667 ns,
    # then come the 0.3 ns delay and three output slews of 0.1 ns
    (2.0, 0.5, True, 0.3, 0.1, 2.0 + 0.41666667 + 0.3 + 3 * 0.1),
    # a 0.01 ns slew crosses at 0.0083333 ns, then 0.25 ns and three slews of 0.2 ns
    (1.0, 0.01, False, 0.25, 0.2, 1.0 + 0.0083333333 + 0.25 + 3 * 0.2),
])
def test_settling_counts_three_output_slews_past_the_delay(header, start, slew, rising, delay,
                                                           output_slew, settled):
    assert settled_at(header, start, slew, rising, delay, output_slew) == pytest.approx(settled)


@pytest.mark.parametrize("step_slew, step_delay, step_ps", [
    # slew limit: 150 / 30 = 5 ps against 800 / 80 = 10 ps
    (0.15, 0.8, 5.0),
    # delay limit: 270 / 30 = 9 ps against 400 / 80 = 5 ps
    (0.27, 0.4, 5.0),
    # delay limit just below the slew limit: 300 / 30 = 10 ps against 784 / 80 = 9.8 ps
    (0.3, 0.784, 9.8),
    # floor: 45 / 30 = 1.5 ps against 400 / 80 = 5 ps
    (0.045, 0.4, 2.0),
    # just above the floor: 63 / 30 = 2.1 ps against 5 ps
    (0.063, 0.4, 2.1),
    # ceiling: 600 / 30 = 20 ps against 1200 / 80 = 15 ps
    (0.6, 1.2, 10.0),
    # just below the ceiling: 297 / 30 = 9.9 ps against 15 ps
    (0.297, 1.2, 9.9),
    # no delay measured: the slew alone
    (0.27, None, 9.0),
])
def test_max_step_takes_the_binding_limit(step_slew, step_delay, step_ps):
    response = Response({}, {}, step_slew, step_delay)

    # in ps, because approx would take any two steps in seconds within its 1e-12 floor as equal
    assert max_step(response, NS) / 1e-12 == pytest.approx(step_ps)
    assert max_step(response, NS, 0.5) / 1e-12 == pytest.approx(0.5 * step_ps)
