library (stand_in) {
    cell ("stand_in__inv_1") {
        area : 1.0;
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                cell_rise ("del_1_3_3") {
                    index_1 ("0.01, 0.05, 0.1, 0.2");
                    index_2 ("0.001, 0.004, 0.01");
                    values ("0.0100, 0.0300, 0.0700", \
                            "0.0200, 0.0420, 0.0860", \
                            "0.0400, 0.0640, 0.1100", \
                            "0.0750, 0.1000, 0.1500");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
