library ("small_tt_100C_1v80") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "pf");
    default_max_transition : 1.5000000000;
    default_operating_conditions : "tt_100C_1v80";
    operating_conditions ("tt_100C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 100.0000000000;
    }
    /* Wire load tables */

    wire_load("Small") {
      capacitance : 0.0001;
      resistance : 0.1;
      slope : 5.0;
      fanout_length( 1, 20.0);
      fanout_length( 2, 30.0);
    }

    default_wire_load : "Small" ;
    default_wire_load_mode : top;

    lu_table_template ("del_1_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    voltage_map ("VPWR", 1.8000000000);
    voltage_map ("VGND", 0.0000000000);
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 100.0000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 0.7500000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    cell ("small__inv_1") {
        area : 3.7536000000;
        pin ("A") {
            capacitance : 0.0017500000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("del_1_2_2") {
                    index_1 ("0.0100000000, 1.2000000000");
                    index_2 ("0.0010000000, 0.0500000000");
                    values ("0.0200000000, 0.2000000000", \
                        "0.01235x9100, 0.6000000000");
                }
                rise_transition ("del_1_2_2") {
                    index_1 ("0.0100000000, 1.2000000000");
                    index_2 ("0.0010000000, 0.0500000000");
                    values ("0.0200000000, 0.2000000000", \
                        "0.3000000000, 0.6000000000");
                    ecsm_waveform ("0") {
                        index_1 ("0.1000000000, 0.5000000000, 0.9000000000");
                        values ("0.0080000000, 0.0200000000, 0.0400000000");
                    }
                    ecsm_waveform ("1") {
                        index_1 ("0.1000000000, 0.5000000000, 0.9000000000");
                        values ("0.0800000000, 0.2000000000, 0.4000000000");
                    }
                    ecsm_waveform ("2") {
                        index_1 ("0.1000000000, 0.5000000000, 0.9000000000");
                        values ("0.1200000000, 0.3000000000, 0.6000000000");
                    }
                    ecsm_waveform ("3") {
                        index_1 ("0.1000000000, 0.5000000000, 0.9000000000");
                        values ("0.2400000000, 0.6000000000, 1.2000000000");
                    }
                }
            }
        }
    }
}
