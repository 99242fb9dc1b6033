library (small_header) {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 10;
    slew_lower_threshold_pct_fall : 10;
    slew_upper_threshold_pct_rise : 90;
    slew_upper_threshold_pct_fall : 90;
    slew_derate_from_library : 0.8;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.2;
    voltage_map (VDD, 1.2);
    voltage_map (VSS, 0);
    operating_conditions (typical) {
        process : 1;
        temperature : 25;
        voltage : 1.2;
    }
    default_operating_conditions : typical;
    lu_table_template (ramp_template) {
        variable_1 : input_net_transition;
        variable_2 : normalized_voltage;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    lu_table_template (load_first) {
        variable_1 : total_output_net_capacitance;
        variable_2 : input_net_transition;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    normalized_driver_waveform (ramp_template) {
        driver_waveform_name : ramp;
        index_1 ("0.1, 1");
        index_2 ("0, 0.5, 1");
        values ("0, 0.0625, 0.125", "0, 0.625, 1.25");
    }
    cell (buffer) {
        area : 2.5;
        pin (A) {
            direction : input;
            capacitance : 0.002;
        }
        pin (Y) {
            direction : output;
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                cell_rise (load_first) {
                    index_1 ("0.001, 0.1");
                    index_2 ("0.05, 0.5, 1.5");
                    values ("0.1, 0.2, 0.4", "0.3, 0.5, 0.9");
                }
            }
        }
    }
}
