library ("compare_tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, "pf");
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
    cell ("compare__buf_1") {
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.0210, 0.0450, 0.2500", \
                        "0.0300, 0.0540, 0.2600", \
                        "0.0800, 0.1100, 0.3200");
                }
                rise_transition ("del_1_3_3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.0150, 0.0600, 0.4800", \
                        "0.0380, 0.0750, 0.4900", \
                        "0.2100, 0.2300, 0.5600");
                    ecsm_waveform ("3") {
                        index_1 ("0.1, 0.5, 0.9");
                        values ("0.0250, 0.0300, 0.0390");
                    }
                }
                cell_fall ("del_1_3_3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.0180, 0.0390, 0.2200", \
                        "0.0270, 0.0480, 0.2300", \
                        "0.0700, 0.0950, 0.2900");
                }
                fall_transition ("del_1_3_3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.0120, 0.0450, 0.3600", \
                        "0.0310, 0.0560, 0.3700", \
                        "0.1700, 0.1850, 0.4200");
                    ecsm_waveform ("7") {
                        index_1 ("0.1, 0.5, 0.9");
                        values ("0.1120, 0.0950, 0.0840");
                    }
                }
            }
        }
    }
}
