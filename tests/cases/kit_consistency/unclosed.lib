library (stand_in) {
    cell ("stand_in__inv_1") {
        pin ("Y") {
            timing () {
                related_pin : "A";
                cell_rise ("del_1_2_2") {
                    index_1 ("0.01, 0.2");
