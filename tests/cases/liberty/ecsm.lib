library ("ecsm_tt_025C_1v80") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    cell ("ecsm__inv_1") {
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                rise_transition ("del_1_2_3") {
                    index_1 ("0.0100000000, 0.1000000000");
                    index_2 ("0.0010000000, 0.0100000000, 0.1000000000");
                    values ("0.0200000000, 0.0300000000, 0.1800000000", \
                            "0.0400000000, 0.0500000000, 0.2000000000");
                    ecsm_waveform ("0") {
                        index_1 ("0.1000000000, 0.5000000000, 0.9000000000");
                        values ("-0.0040000000, 0.0080000000, 0.0200000000");
                    }
                    ecsm_waveform ("1") {
                        index_1 ("0.1000000000, 0.5000000000, 0.9000000000");
                        values ("0.0020000000, 0.0180000000, 0.0400000000");
                    }
                    ecsm_waveform ("2") {
                        index_1 ("0.1000000000, 0.5000000000, 0.9000000000");
                        values ("0.0300000000, 0.1000000000, 0.2000000000");
                    }
                    ecsm_waveform ("3") {
                        index_1 ("0.1000000000, 0.5000000000, 0.9000000000");
                        values ("0.0100000000, 0.0320000000, 0.0600000000");
                    }
                    ecsm_waveform ("4") {
                        index_1 ("0.1000000000, 0.5000000000, 0.9000000000");
                        values ("0.0160000000, 0.0440000000, 0.0800000000");
                    }
                    ecsm_waveform ("5") {
                        index_1 ("0.1000000000, 0.5000000000, 0.9000000000");
                        values ("0.0450000000, 0.1300000000, 0.2400000000");
                    }
                }
            }
        }
    }
}
