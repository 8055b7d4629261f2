library ("fake__tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    operating_conditions ("tt_025C_1v80") {
        process : 1.0;
        temperature : 25.0;
        voltage : 1.8;
    }
    default_operating_conditions : "tt_025C_1v80";
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;
    default_max_transition : 1.5;
    lu_table_template ("table_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.5");
        index_2 ("0.001, 0.05");
    }

    cell ("fake_buf") {
        area : 4.0;
        pin ("A") {
            direction : "input";
            capacitance : 0.0015;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.1;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("table_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.060, 0.210", "0.140, 0.300");
                }
                rise_transition ("table_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.020, 0.220", "0.030, 0.230");
                }
                cell_fall ("table_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.080, 0.190", "0.170, 0.290");
                }
                fall_transition ("table_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.020, 0.150", "0.035, 0.160");
                }
            }
        }
    }

    cell ("fake_inv") {
        area : 3.0;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.05;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("table_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.020, 0.250", "0.090, 0.330");
                }
                rise_transition ("table_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.015, 0.400", "0.120, 0.450");
                    ecsm_waveform ("0") {
                        index_1 ("0.1, 0.5, 0.9");
                        values ("0.012, 0.020, 0.031");
                    }
                }
                cell_fall ("table_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.015, 0.160", "0.070, 0.230");
                }
                fall_transition ("table_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.010, 0.250", "0.090, 0.290");
                }
            }
        }
    }
}
