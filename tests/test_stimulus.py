import numpy as np
import pytest

from keffaudit.characterise.stimulus import Source, StimulusError, edge_times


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
