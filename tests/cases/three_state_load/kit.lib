library ("stand_in_kit") {
    time_unit : "1ns";
    capacitive_load_unit (1.0, "pf");
    cell ("stand_in__buf_1") {
        pin ("Z") {
            capacitance : 0.0090000000;
        }
    }
    cell ("stand_in__einvp_2") {
        pin ("A") {
            capacitance : 0.0040000000;
            direction : "input";
        }
        pin ("TE") {
            capacitance : 0.0030000000;
            direction : "input";
        }
        pin ("Z") {
            capacitance : 0.0020000000;
            direction : "output";
            function : "(!A)";
            three_state : "(TE')";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_1_2_2") {
                    index_1 ("0.1000000000, 0.5000000000");
                    index_2 ("0.0010000000, 0.0110000000");
                    values ("0.0800000000, 0.2800000000", \
                        "0.1200000000, 0.3200000000");
                }
                cell_rise ("del_1_2_2") {
                    index_1 ("0.1000000000, 0.5000000000");
                    index_2 ("0.0010000000, 0.0110000000");
                    values ("0.1300000000, 0.2300000000", \
                        "0.2100000000, 0.3100000000");
                }
            }
            timing () {
                related_pin : "TE";
                timing_sense : "positive_unate";
                timing_type : "three_state_enable";
                cell_rise ("del_1_2_2") {
                    index_1 ("0.1000000000, 0.5000000000");
                    index_2 ("0.0010000000, 0.0110000000");
                    values ("0.2150000000, 0.2650000000", \
                        "0.2550000000, 0.3050000000");
                }
            }
            timing () {
                related_pin : "TE";
                timing_sense : "negative_unate";
                timing_type : "three_state_disable";
                cell_rise ("del_1_2") {
                    index_1 ("0.1000000000, 0.5000000000");
                    values ("0.0500000000, 0.0900000000");
                }
                rise_transition ("scalar") {
                    values ("0.0400000000");
                }
            }
        }
    }
}
