library ("stand_in_ours") {
    time_unit : "1ns";
    capacitive_load_unit (1.0, "pf");
    cell ("stand_in__einvp_2") {
        pin ("A") {
            capacitance : 0.0041000000;
            direction : "input";
        }
        pin ("TE") {
            capacitance : 0.0031000000;
            direction : "input";
        }
        pin ("Z") {
            capacitance : 0.0035000000;
            fall_capacitance : 0.0030000000;
            rise_capacitance : 0.0040000000;
            direction : "output";
            function : "(!A)";
            three_state : "(TE')";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_3") {
                    index_1 ("0.1000000000, 0.3000000000, 0.5000000000");
                    index_2 ("0.0040000000, 0.0080000000, 0.0120000000");
                    values ("0.1400000000, 0.1800000000, 0.2200000000", \
                        "0.1800000000, 0.2200000000, 0.2600000000", \
                        "0.2200000000, 0.2600000000, 0.3000000000");
                }
                cell_fall ("del_1_3_3") {
                    index_1 ("0.1000000000, 0.3000000000, 0.5000000000");
                    index_2 ("0.0030000000, 0.0070000000, 0.0110000000");
                    values ("0.1000000000, 0.1800000000, 0.2600000000", \
                        "0.1200000000, 0.2000000000, 0.2800000000", \
                        "0.1400000000, 0.2200000000, 0.3000000000");
                }
            }
            timing () {
                related_pin : "TE";
                timing_sense : "positive_unate";
                timing_type : "three_state_enable";
                cell_rise ("del_1_2_2") {
                    index_1 ("0.1000000000, 0.5000000000");
                    index_2 ("0.0040000000, 0.0090000000");
                    values ("0.2300000000, 0.2550000000", \
                        "0.2700000000, 0.2950000000");
                }
            }
            timing () {
                related_pin : "TE";
                timing_sense : "negative_unate";
                timing_type : "three_state_disable";
                cell_rise ("del_1_2") {
                    index_1 ("0.1000000000, 0.5000000000");
                    values ("0.0600000000, 0.0950000000");
                }
                rise_transition ("scalar") {
                    values ("0.0450000000");
                }
            }
        }
    }
}
