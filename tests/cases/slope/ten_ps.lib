library ("slope_ten_ps_tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "10ps";
    voltage_unit : "1V";
    capacitive_load_unit (1.0000000000, "pf");
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.0000000000;
    }
    voltage_map ("VPWR", 1.8000000000);
    voltage_map ("VGND", 0.0000000000);
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.0000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    cell ("slope__inv_1") {
        area : 8.7584000000;
        pin ("A") {
            capacitance : 0.0020000000;
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.0020000000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                rise_transition ("del_1_2_2") {
                    index_1 ("1.0000000000, 4.0000000000");
                    index_2 ("0.0040000000, 0.0200000000");
                    values ("5.2500000000, 7.0000000000", \
                        "8.7500000000, 12.2500000000");
                    ecsm_waveform ("0") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("2.5000000000, 4.0000000000, 5.5000000000, 7.7500000000");
                    }
                    ecsm_waveform ("1") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("4.0000000000, 6.0000000000, 8.0000000000, 11.0000000000");
                    }
                    ecsm_waveform ("2") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("4.5000000000, 7.0000000000, 9.5000000000, 13.2500000000");
                    }
                    ecsm_waveform ("3") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("6.0000000000, 9.5000000000, 13.0000000000, 18.2500000000");
                    }
                }
                fall_transition ("del_1_2_2") {
                    index_1 ("1.0000000000, 4.0000000000");
                    index_2 ("0.0040000000, 0.0200000000");
                    values ("2.8000000000, 4.2000000000", \
                        "5.2500000000, 7.0000000000");
                    ecsm_waveform ("0") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("4.2000000000, 3.0000000000, 2.2000000000, 1.4000000000");
                    }
                    ecsm_waveform ("1") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("6.8000000000, 5.0000000000, 3.8000000000, 2.6000000000");
                    }
                    ecsm_waveform ("2") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("8.7500000000, 6.5000000000, 5.0000000000, 3.5000000000");
                    }
                    ecsm_waveform ("3") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("11.0000000000, 8.0000000000, 6.0000000000, 4.0000000000");
                    }
                }
            }
        }
    }
}
