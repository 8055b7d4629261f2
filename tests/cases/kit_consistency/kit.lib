/* a stand-in for a kit file: another cell first, then the one compared */
library (stand_in_kit) {
    cell ("stand_in__buf_1") {
        pin ("X") {
            direction : "output";
        }
    }
    cell ("stand_in__inv_1") {
        pin ("Y") {
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_2_2") {
                    index_1 ("0.01, 0.2");
                    index_2 ("0.001, 0.01");
                    values ("0.0110, 0.0650", "0.0800, 0.1400");
                }
            }
        }
    }
}
