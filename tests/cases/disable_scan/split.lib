library ("stand_in__tt_025C_1v80") {
    time_unit : "1ns";
    input_threshold_pct_fall : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall :  80.00000000;
    slew_upper_threshold_pct_rise :  80.00000000;
    cell ("stand_in__einvp_2") {
        pin ("Z") {
            direction : "output";
            timing () {
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0030000000, 0.0300000000");
                    values("0.0160000000, 0.0160000000", \
                        "0.0500000000, 0.0500000000");
                }
                related_pin : "TE";
                timing_type : "three_state_disable_rise";
                when : "(A)";
            }
            timing () {
                cell_fall ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0030000000, 0.0300000000");
                    values("0.1100000000, 0.1100000000", \
                        "0.3800000000, 0.3900000000");
                }
                related_pin : "TE";
                timing_type : "three_state_disable_fall";
                when : "(!A)";
            }
        }
    }
}
