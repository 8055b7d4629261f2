library ("slope_tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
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
    cell ("slope__xnor2_1") {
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
            function : "(!(A^B))";
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(!A)";
                rise_transition ("del_1_2_2") {
                    index_1 ("0.1000000000, 0.4000000000");
                    index_2 ("0.0040000000, 0.0200000000");
                    values ("0.1400000000, 0.1400000000", \
                        "0.1750000000, 0.1400000000");
                    ecsm_waveform ("0") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("-0.0200000000, 0.0200000000, 0.0600000000, 0.1200000000");
                    }
                    ecsm_waveform ("1") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.0100000000, 0.0500000000, 0.0900000000, 0.1500000000");
                    }
                    ecsm_waveform ("2") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.0200000000, 0.0700000000, 0.1200000000, 0.1950000000");
                    }
                    ecsm_waveform ("3") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.0700000000, 0.1100000000, 0.1500000000, 0.2100000000");
                    }
                }
                fall_transition ("del_1_2_2") {
                    index_1 ("0.1000000000, 0.4000000000");
                    index_2 ("0.0040000000, 0.0200000000");
                    values ("0.1400000000, 0.1050000000", \
                        "0.1750000000, 0.1400000000");
                    ecsm_waveform ("0") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.1400000000, 0.0800000000, 0.0400000000, 0.0000000000");
                    }
                    ecsm_waveform ("1") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.1450000000, 0.1000000000, 0.0700000000, 0.0400000000");
                    }
                    ecsm_waveform ("2") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.2150000000, 0.1400000000, 0.0900000000, 0.0400000000");
                    }
                    ecsm_waveform ("3") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.2300000000, 0.1700000000, 0.1300000000, 0.0900000000");
                    }
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(!B)";
                rise_transition ("del_1_3_4") {
                    index_1 ("0.0500000000, 0.2000000000, 0.6000000000");
                    index_2 ("0.0020000000, 0.0050000000, 0.0120000000, 0.0300000000");
                    values ("0.0280000000, 0.0420000000, 0.0735000000, 0.1505000000", \
                        "0.0315000000, 0.0490000000, 0.0840000000, 0.1610000000", \
                        "0.0420000000, 0.0560000000, 0.0945000000, 0.1785000000");
                    ecsm_waveform ("0") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.0220000000, 0.0300000000, 0.0380000000, 0.0500000000");
                    }
                    ecsm_waveform ("1") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.0290000000, 0.0410000000, 0.0530000000, 0.0710000000");
                    }
                    ecsm_waveform ("2") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.0450000000, 0.0660000000, 0.0870000000, 0.1185000000");
                    }
                    ecsm_waveform ("3") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.0850000000, 0.1280000000, 0.1710000000, 0.2355000000");
                    }
                    ecsm_waveform ("4") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.0430000000, 0.0520000000, 0.0610000000, 0.0745000000");
                    }
                    ecsm_waveform ("5") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.0460000000, 0.0600000000, 0.0740000000, 0.0950000000");
                    }
                    ecsm_waveform ("6") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.0650000000, 0.0890000000, 0.1130000000, 0.1490000000");
                    }
                    ecsm_waveform ("7") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.1050000000, 0.1510000000, 0.1970000000, 0.2660000000");
                    }
                    ecsm_waveform ("8") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.0850000000, 0.0970000000, 0.1090000000, 0.1270000000");
                    }
                    ecsm_waveform ("9") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.0960000000, 0.1120000000, 0.1280000000, 0.1520000000");
                    }
                    ecsm_waveform ("10") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.1060000000, 0.1330000000, 0.1600000000, 0.2005000000");
                    }
                    ecsm_waveform ("11") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.1540000000, 0.2050000000, 0.2560000000, 0.3325000000");
                    }
                }
                fall_transition ("del_1_3_4") {
                    index_1 ("0.0500000000, 0.2000000000, 0.6000000000");
                    index_2 ("0.0020000000, 0.0050000000, 0.0120000000, 0.0300000000");
                    values ("0.0210000000, 0.0350000000, 0.0595000000, 0.1225000000", \
                        "0.0245000000, 0.0420000000, 0.0665000000, 0.1295000000", \
                        "0.0315000000, 0.0490000000, 0.0805000000, 0.1470000000");
                    ecsm_waveform ("0") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.0400000000, 0.0310000000, 0.0250000000, 0.0190000000");
                    }
                    ecsm_waveform ("1") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.0590000000, 0.0440000000, 0.0340000000, 0.0240000000");
                    }
                    ecsm_waveform ("2") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.0975000000, 0.0720000000, 0.0550000000, 0.0380000000");
                    }
                    ecsm_waveform ("3") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.1935000000, 0.1410000000, 0.1060000000, 0.0710000000");
                    }
                    ecsm_waveform ("4") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.0615000000, 0.0510000000, 0.0440000000, 0.0370000000");
                    }
                    ecsm_waveform ("5") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.0810000000, 0.0630000000, 0.0510000000, 0.0390000000");
                    }
                    ecsm_waveform ("6") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.1235000000, 0.0950000000, 0.0760000000, 0.0570000000");
                    }
                    ecsm_waveform ("7") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.2195000000, 0.1640000000, 0.1270000000, 0.0900000000");
                    }
                    ecsm_waveform ("8") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.1055000000, 0.0920000000, 0.0830000000, 0.0740000000");
                    }
                    ecsm_waveform ("9") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.1300000000, 0.1090000000, 0.0950000000, 0.0810000000");
                    }
                    ecsm_waveform ("10") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.1705000000, 0.1360000000, 0.1130000000, 0.0900000000");
                    }
                    ecsm_waveform ("11") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.2760000000, 0.2130000000, 0.1710000000, 0.1290000000");
                    }
                }
            }
        }
    }
}
