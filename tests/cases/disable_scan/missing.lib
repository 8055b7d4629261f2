library ("stand_in__tt_025C_1v80") {
    time_unit : "1ns";
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 0.7500000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall :  80.00000000;
    slew_upper_threshold_pct_rise :  80.00000000;
    cell ("stand_in__einvp_2") {
        pin ("Z") {
            direction : "output";
            function : "(!A)";
            three_state : "(!TE)";
            timing () {
                cell_rise ("del_1_3_2") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0030000000, 0.0300000000");
                    values("0.0152000000, 0.0153000000", \
                        "0.0200000000, 0.0200000000", \
                        "0.0550000000, 0.0560000000");
                }
                related_pin : "A";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_1_3_2") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0030000000, 0.0300000000");
                    values("0.0150000000, 0.0150000000", \
                        "0.0175000000, 0.0180000000", \
                        "0.0550000000, 0.0550000000");
                }
                related_pin : "TE";
                timing_type : "three_state_disable";
            }
        }
    }
}
