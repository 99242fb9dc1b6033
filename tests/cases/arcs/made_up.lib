/* made-up cells whose odd timing groups the delay arc selection must leave out */
library (made_up) {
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
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    voltage_map (VPWR, 1.8);
    voltage_map (VGND, 0);
    operating_conditions (typical) {
        process : 1;
        temperature : 25;
        voltage : 1.8;
    }
    default_operating_conditions : typical;
    lu_table_template (ramp_template) {
        variable_1 : input_net_transition;
        variable_2 : normalized_voltage;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    lu_table_template (delay_template) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.5");
        index_2 ("0.001, 0.1");
    }
    lu_table_template (constraint_template) {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("0.01, 0.5");
        index_2 ("0.01, 0.5");
    }
    normalized_driver_waveform (ramp_template) {
        driver_waveform_name : ramp;
        index_1 ("0.1, 1");
        index_2 ("0, 0.5, 1");
        values ("0, 0.0625, 0.125", "0, 0.625, 1.25");
    }
    /* a flop with a setup group on its output */
    cell (setup_on_output) {
        area : 10;
        ff (IQ, IQ_N) {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin (CLK) {
            direction : input;
            clock : true;
            capacitance : 0.002;
        }
        pin (D) {
            direction : input;
            capacitance : 0.002;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (constraint_template) {
                    values ("0.1, 0.2", "0.15, 0.25");
                }
            }
        }
        pin (Q) {
            direction : output;
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                timing_sense : non_unate;
                cell_rise (delay_template) {
                    values ("0.3, 0.5", "0.4, 0.6");
                }
                rise_transition (delay_template) {
                    values ("0.05, 0.2", "0.06, 0.21");
                }
                cell_fall (delay_template) {
                    values ("0.3, 0.5", "0.4, 0.6");
                }
                fall_transition (delay_template) {
                    values ("0.05, 0.2", "0.06, 0.21");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (constraint_template) {
                    values ("0.1, 0.2", "0.15, 0.25");
                }
            }
        }
    }
    /* a latch with a combinational group on its data input */
    cell (arc_on_input) {
        area : 10;
        latch (IQ, IQ_N) {
            enable : "GATE";
            data_in : "D";
        }
        pin (D) {
            direction : input;
            capacitance : 0.002;
            timing () {
                related_pin : "GATE";
                timing_type : combinational;
                timing_sense : positive_unate;
                cell_rise (delay_template) {
                    values ("0.3, 0.5", "0.4, 0.6");
                }
                rise_transition (delay_template) {
                    values ("0.05, 0.2", "0.06, 0.21");
                }
                cell_fall (delay_template) {
                    values ("0.3, 0.5", "0.4, 0.6");
                }
                fall_transition (delay_template) {
                    values ("0.05, 0.2", "0.06, 0.21");
                }
            }
        }
        pin (GATE) {
            direction : input;
            clock : true;
            capacitance : 0.002;
        }
        pin (Q) {
            direction : output;
            function : "IQ";
            timing () {
                related_pin : "D";
                timing_type : combinational;
                timing_sense : positive_unate;
                cell_rise (delay_template) {
                    values ("0.2, 0.4", "0.3, 0.5");
                }
                rise_transition (delay_template) {
                    values ("0.05, 0.2", "0.06, 0.21");
                }
                cell_fall (delay_template) {
                    values ("0.2, 0.4", "0.3, 0.5");
                }
                fall_transition (delay_template) {
                    values ("0.05, 0.2", "0.06, 0.21");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : rising_edge;
                timing_sense : non_unate;
                cell_rise (delay_template) {
                    values ("0.3, 0.5", "0.4, 0.6");
                }
                rise_transition (delay_template) {
                    values ("0.05, 0.2", "0.06, 0.21");
                }
                cell_fall (delay_template) {
                    values ("0.3, 0.5", "0.4, 0.6");
                }
                fall_transition (delay_template) {
                    values ("0.05, 0.2", "0.06, 0.21");
                }
            }
        }
    }
}
