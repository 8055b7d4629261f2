library ("compare_tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ps";
    voltage_unit : "1V";
    capacitive_load_unit (1, "ff");
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8;
        process : 1.0;
        temperature : 25;
    }
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_derate_from_library : 0.75;
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    cell ("compare__inv_1") {
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_3") {
                    index_1 ("10, 100, 1000");
                    index_2 ("1, 10, 100");
                    values ("21, 45, 250", \
                        "30, 54, 260", \
                        "80, 110, 320");
                }
                rise_transition ("del_1_3_3") {
                    index_1 ("10, 100, 1000");
                    index_2 ("1, 10, 100");
                    values ("15, 60, 480", \
                        "38, 75, 490", \
                        "210, 230, 560");
                    ecsm_waveform ("3") {
                        index_1 ("0.1, 0.5, 0.9");
                        values ("25, 30, 39");
                    }
                }
                cell_fall ("del_1_3_3") {
                    index_1 ("10, 100, 1000");
                    index_2 ("1, 10, 100");
                    values ("18, 39, 220", \
                        "27, 48, 230", \
                        "70, 95, 290");
                }
                fall_transition ("del_1_3_3") {
                    index_1 ("10, 100, 1000");
                    index_2 ("1, 10, 100");
                    values ("12, 45, 360", \
                        "31, 56, 370", \
                        "170, 185, 420");
                    ecsm_waveform ("7") {
                        index_1 ("0.1, 0.5, 0.9");
                        values ("112, 95, 84");
                    }
                }
            }
        }
    }
}
