import numpy as np
import pytest

from keffaudit.liberty.read import Sequential, read_liberty
from keffaudit.liberty.table import Table
from keffaudit.liberty.write import (CellModel, ConstraintGroup, InputPin, OutputPin, TimingArc,
                                     write_library)

SLEWS = [0.01, 0.5]
LOADS = [0.0005, 0.1]
VALUES = {
    "cell_rise": [[0.11, 0.12], [0.13, 0.14]],
    "cell_fall": [[0.21, 0.22], [0.23, 0.24]],
    "rise_transition": [[0.031, 0.032], [0.033, 0.034]],
    "fall_transition": [[0.041, 0.042], [0.043, 0.044]],
}
# related pin down the rows, constrained pin across, every corner different
SETUP = [[0.051, 0.062, 0.074], [-0.013, 0.035, 0.047]]
PULSE = [0.21, 0.27, 0.43]


@pytest.fixture(scope="module")
def written(kit_library, tmp_path_factory):
    header, _ = kit_library
    tables = {name: Table(("input_net_transition", "total_output_net_capacitance"),
                          (SLEWS, LOADS), values, "delay_template")
              for name, values in VALUES.items()}
    cell = CellModel(
        name="round_trip_dff",
        area=20.0,
        pg_pins={"VPWR": {"pg_type": "primary_power", "voltage_name": "VPWR"},
                 "VGND": {"pg_type": "primary_ground", "voltage_name": "VGND"}},
        sequential=Sequential("ff", ("IQ", "IQ_N"), {"clocked_on": "CLK", "next_state": "D"}),
        inputs=[InputPin("CLK", True, 0.0017, 0.0019, 1.5, constraints=[
                    ConstraintGroup("CLK", "min_pulse_width", {"rise_constraint": Table(
                        ("related_pin_transition",), ([0.01, 0.5, 1.5],), PULSE,
                        "constraint_3_0_1")})]),
                InputPin("D", False, 0.0011, 0.0013, 1.5, constraints=[
                    ConstraintGroup("CLK", "setup_rising", {"fall_constraint": Table(
                        ("related_pin_transition", "constrained_pin_transition"),
                        ([0.01, 0.5], [0.01, 0.5, 1.5]), SETUP, "vio_3_3_1")})])],
        outputs=[OutputPin("Q", "IQ", 0.3,
                           [TimingArc("CLK", "rising_edge", "non_unate", tables)])],
        power_pin="VPWR",
        ground_pin="VGND",
    )
    path = tmp_path_factory.mktemp("written") / "round_trip.lib"
    path.write_text(write_library("round_trip", header, [cell], "round trip"))
    return header, read_liberty(path, ["round_trip_dff"])


@pytest.mark.parametrize("name", VALUES)
def test_tables_read_back_under_the_same_name(written, name):
    _, (_, cells) = written
    table = cells["round_trip_dff"].timing("Q", "CLK", "rising_edge").tables[name]

    assert table.variables == ("input_net_transition", "total_output_net_capacitance")
    assert list(table.indices[0]) == SLEWS
    assert list(table.indices[1]) == LOADS
    np.testing.assert_array_equal(table.values, VALUES[name])


def test_pin_capacitance_reads_back(written):
    _, (_, cells) = written
    pins = cells["round_trip_dff"].pins

    assert (pins["CLK"].rise_capacitance, pins["CLK"].fall_capacitance) == (0.0017, 0.0019)
    assert (pins["D"].rise_capacitance, pins["D"].fall_capacitance) == (0.0011, 0.0013)
    assert pins["CLK"].clock and not pins["D"].clock


def test_header_reads_back(written):
    kit_header, (header, _) = written

    assert header.thresholds == kit_header.thresholds
    assert header.nominal == kit_header.nominal
    assert header.operating_conditions == kit_header.operating_conditions
    assert header.voltage_map == kit_header.voltage_map
    np.testing.assert_array_equal(header.driver_waveform.values, kit_header.driver_waveform.values)


def test_constraint_tables_read_back_in_template_order(written):
    _, (header, cells) = written
    table = cells["round_trip_dff"].timing("D", "CLK", "setup_rising").tables["fall_constraint"]

    assert table.variables == ("related_pin_transition", "constrained_pin_transition")
    assert [list(index) for index in table.indices] == [[0.01, 0.5], [0.01, 0.5, 1.5]]
    np.testing.assert_array_equal(table.values, SETUP)
    assert header.templates["vio_3_3_1"]["variables"] == list(table.variables)


def test_pulse_width_table_reads_back(written):
    _, (_, cells) = written
    table = cells["round_trip_dff"].timing("CLK", "CLK", "min_pulse_width").tables["rise_constraint"]

    assert table.variables == ("related_pin_transition",)
    np.testing.assert_array_equal(table.values, PULSE)
