library ("slope_faults_tt_025C_1v80") {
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
    cell ("slope__two_groups") {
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
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(!B)";
                rise_transition ("del_1_2_2") {
                    index_1 ("0.1000000000, 0.4000000000");
                    index_2 ("0.0040000000, 0.0200000000");
                    values ("0.0350000000, 0.0525000000", \
                        "0.0525000000, 0.0700000000");
                    ecsm_waveform ("0") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.0200000000, 0.0300000000, 0.0400000000, 0.0550000000");
                    }
                    ecsm_waveform ("1") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.0350000000, 0.0500000000, 0.0650000000, 0.0875000000");
                    }
                    ecsm_waveform ("2") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.0550000000, 0.0700000000, 0.0850000000, 0.1075000000");
                    }
                    ecsm_waveform ("3") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.0700000000, 0.0900000000, 0.1100000000, 0.1400000000");
                    }
                }
                fall_transition ("del_1_2_2") {
                    index_1 ("0.1000000000, 0.4000000000");
                    index_2 ("0.0040000000, 0.0200000000");
                    values ("0.0350000000, 0.0525000000", \
                        "0.0630000000, 0.0875000000");
                    ecsm_waveform ("0") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.0650000000, 0.0500000000, 0.0400000000, 0.0300000000");
                    }
                    ecsm_waveform ("1") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.0825000000, 0.0600000000, 0.0450000000, 0.0300000000");
                    }
                    ecsm_waveform ("2") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.1070000000, 0.0800000000, 0.0620000000, 0.0440000000");
                    }
                    ecsm_waveform ("3") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.1375000000, 0.1000000000, 0.0750000000, 0.0500000000");
                    }
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(!B)";
                rise_transition ("del_1_2_2") {
                    index_1 ("0.1000000000, 0.4000000000");
                    index_2 ("0.0040000000, 0.0200000000");
                    values ("0.0350000000, 0.0525000000", \
                        "0.0525000000, 0.0700000000");
                    ecsm_waveform ("0") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.0200000000, 0.0300000000, 0.0400000000, 0.0550000000");
                    }
                    ecsm_waveform ("1") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.0350000000, 0.0500000000, 0.0650000000, 0.0875000000");
                    }
                    ecsm_waveform ("2") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.0550000000, 0.0700000000, 0.0850000000, 0.1075000000");
                    }
                    ecsm_waveform ("3") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.0700000000, 0.0900000000, 0.1100000000, 0.1400000000");
                    }
                }
                fall_transition ("del_1_2_2") {
                    index_1 ("0.1000000000, 0.4000000000");
                    index_2 ("0.0040000000, 0.0200000000");
                    values ("0.0350000000, 0.0525000000", \
                        "0.0630000000, 0.0875000000");
                    ecsm_waveform ("0") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.0650000000, 0.0500000000, 0.0400000000, 0.0300000000");
                    }
                    ecsm_waveform ("1") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.0825000000, 0.0600000000, 0.0450000000, 0.0300000000");
                    }
                    ecsm_waveform ("2") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.1070000000, 0.0800000000, 0.0620000000, 0.0440000000");
                    }
                    ecsm_waveform ("3") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.1375000000, 0.1000000000, 0.0750000000, 0.0500000000");
                    }
                }
            }
        }
    }
    cell ("slope__no_fraction") {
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
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(!B)";
                rise_transition ("del_1_2_2") {
                    index_1 ("0.1000000000, 0.4000000000");
                    index_2 ("0.0040000000, 0.0200000000");
                    values ("0.0350000000, 0.0525000000", \
                        "0.0525000000, 0.0700000000");
                    ecsm_waveform ("0") {
                        index_1 ("0.2000000000, 0.5000000000, 0.6000000000, 0.8000000000");
                        values ("0.0200000000, 0.0350000000, 0.0400000000, 0.0550000000");
                    }
                    ecsm_waveform ("1") {
                        index_1 ("0.2000000000, 0.5000000000, 0.6000000000, 0.8000000000");
                        values ("0.0350000000, 0.0575000000, 0.0650000000, 0.0875000000");
                    }
                    ecsm_waveform ("2") {
                        index_1 ("0.2000000000, 0.5000000000, 0.6000000000, 0.8000000000");
                        values ("0.0550000000, 0.0775000000, 0.0850000000, 0.1075000000");
                    }
                    ecsm_waveform ("3") {
                        index_1 ("0.2000000000, 0.5000000000, 0.6000000000, 0.8000000000");
                        values ("0.0700000000, 0.1000000000, 0.1100000000, 0.1400000000");
                    }
                }
                fall_transition ("del_1_2_2") {
                    index_1 ("0.1000000000, 0.4000000000");
                    index_2 ("0.0040000000, 0.0200000000");
                    values ("0.0350000000, 0.0525000000", \
                        "0.0630000000, 0.0875000000");
                    ecsm_waveform ("0") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.0650000000, 0.0500000000, 0.0400000000, 0.0300000000");
                    }
                    ecsm_waveform ("1") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.0825000000, 0.0600000000, 0.0450000000, 0.0300000000");
                    }
                    ecsm_waveform ("2") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.1070000000, 0.0800000000, 0.0620000000, 0.0440000000");
                    }
                    ecsm_waveform ("3") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.1375000000, 0.1000000000, 0.0750000000, 0.0500000000");
                    }
                }
            }
        }
    }
    cell ("slope__garbled") {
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
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(!B)";
                rise_transition ("del_1_2_2") {
                    index_1 ("0.1000000000, 0.4000000000");
                    index_2 ("0.0040000000, 0.0200000000");
                    values ("0.0350000000, 0.0525000000", \
                        "0.0525000000, 0.0700000000");
                    ecsm_waveform ("0") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.0200000000, 0.0300000000, 0.0400000000, 0.0550000000");
                    }
                    ecsm_waveform ("1") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.0350000000, 0.05x0000000, 0.0650000000, 0.0875000000");
                    }
                    ecsm_waveform ("2") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.0550000000, 0.0700000000, 0.0850000000, 0.1075000000");
                    }
                    ecsm_waveform ("3") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.0700000000, 0.0900000000, 0.1100000000, 0.1400000000");
                    }
                }
                fall_transition ("del_1_2_2") {
                    index_1 ("0.1000000000, 0.4000000000");
                    index_2 ("0.0040000000, 0.0200000000");
                    values ("0.0350000000, 0.0525000000", \
                        "0.0630000000, 0.0875000000");
                    ecsm_waveform ("0") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.0650000000, 0.0500000000, 0.0400000000, 0.0300000000");
                    }
                    ecsm_waveform ("1") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.0825000000, 0.0600000000, 0.0450000000, 0.0300000000");
                    }
                    ecsm_waveform ("2") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.1070000000, 0.0800000000, 0.0620000000, 0.0440000000");
                    }
                    ecsm_waveform ("3") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.1375000000, 0.1000000000, 0.0750000000, 0.0500000000");
                    }
                }
            }
        }
    }
    cell ("slope__no_ecsm") {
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
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(!B)";
                rise_transition ("del_1_2_2") {
                    index_1 ("0.1000000000, 0.4000000000");
                    index_2 ("0.0040000000, 0.0200000000");
                    values ("0.0350000000, 0.0525000000", \
                        "0.0525000000, 0.0700000000");
                }
                fall_transition ("del_1_2_2") {
                    index_1 ("0.1000000000, 0.4000000000");
                    index_2 ("0.0040000000, 0.0200000000");
                    values ("0.0350000000, 0.0525000000", \
                        "0.0630000000, 0.0875000000");
                    ecsm_waveform ("0") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.0650000000, 0.0500000000, 0.0400000000, 0.0300000000");
                    }
                    ecsm_waveform ("1") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.0825000000, 0.0600000000, 0.0450000000, 0.0300000000");
                    }
                    ecsm_waveform ("2") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.1070000000, 0.0800000000, 0.0620000000, 0.0440000000");
                    }
                    ecsm_waveform ("3") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.1375000000, 0.1000000000, 0.0750000000, 0.0500000000");
                    }
                }
            }
        }
    }
    cell ("slope__flat") {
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
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(!B)";
                rise_transition ("del_1_2_2") {
                    index_1 ("0.1000000000, 0.4000000000");
                    index_2 ("0.0040000000, 0.0200000000");
                    values ("0.0000000000, 0.0525000000", \
                        "0.0525000000, 0.0700000000");
                    ecsm_waveform ("0") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.0300000000, 0.0300000000, 0.0300000000, 0.0300000000");
                    }
                    ecsm_waveform ("1") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.0350000000, 0.0500000000, 0.0650000000, 0.0875000000");
                    }
                    ecsm_waveform ("2") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.0550000000, 0.0700000000, 0.0850000000, 0.1075000000");
                    }
                    ecsm_waveform ("3") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.0700000000, 0.0900000000, 0.1100000000, 0.1400000000");
                    }
                }
                fall_transition ("del_1_2_2") {
                    index_1 ("0.1000000000, 0.4000000000");
                    index_2 ("0.0040000000, 0.0200000000");
                    values ("0.0350000000, 0.0525000000", \
                        "0.0630000000, 0.0875000000");
                    ecsm_waveform ("0") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.0650000000, 0.0500000000, 0.0400000000, 0.0300000000");
                    }
                    ecsm_waveform ("1") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.0825000000, 0.0600000000, 0.0450000000, 0.0300000000");
                    }
                    ecsm_waveform ("2") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.1070000000, 0.0800000000, 0.0620000000, 0.0440000000");
                    }
                    ecsm_waveform ("3") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.1375000000, 0.1000000000, 0.0750000000, 0.0500000000");
                    }
                }
            }
        }
    }
    cell ("slope__reversed") {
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
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(!B)";
                rise_transition ("del_1_2_2") {
                    index_1 ("0.1000000000, 0.4000000000");
                    index_2 ("0.0040000000, 0.0200000000");
                    values ("0.0350000000, 0.0525000000", \
                        "0.0525000000, 0.0700000000");
                    ecsm_waveform ("0") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.0200000000, 0.0300000000, 0.0400000000, 0.0550000000");
                    }
                    ecsm_waveform ("1") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.0350000000, 0.0500000000, 0.0650000000, 0.0875000000");
                    }
                    ecsm_waveform ("2") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.0550000000, 0.0700000000, 0.0850000000, 0.1075000000");
                    }
                    ecsm_waveform ("3") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.0700000000, 0.0900000000, 0.1100000000, 0.1400000000");
                    }
                }
                fall_transition ("del_1_2_2") {
                    index_1 ("0.1000000000, 0.4000000000");
                    index_2 ("0.0040000000, 0.0200000000");
                    values ("0.0150000000, 0.0225000000", \
                        "0.0270000000, 0.0375000000");
                    ecsm_waveform ("0") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.0550000000, 0.0400000000, 0.0500000000, 0.0400000000");
                    }
                    ecsm_waveform ("1") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.0675000000, 0.0450000000, 0.0600000000, 0.0450000000");
                    }
                    ecsm_waveform ("2") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.0890000000, 0.0620000000, 0.0800000000, 0.0620000000");
                    }
                    ecsm_waveform ("3") {
                        index_1 ("0.2000000000, 0.4000000000, 0.6000000000, 0.8000000000");
                        values ("0.1125000000, 0.0750000000, 0.1000000000, 0.0750000000");
                    }
                }
            }
        }
    }
}
