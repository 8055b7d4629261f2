/* Small library for the reader tests.
   A comment over several lines, with { braces } and "quotes". */
library ("small_tt_025C_1v80") {
    define(ecsm_note, library, string);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "10ps";
    voltage_unit : "1V";
    capacitive_load_unit(1, "ff");
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.80;
        process : 1.0;
        temperature : 25;
    }
    lu_table_template ("del_1_3_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.1, 1.0");
        index_2("0.5, 5.0");
    }
    voltage_map("VPWR", 1.8);
    voltage_map("VGND", 0.0);
    input_threshold_pct_fall : 45.0;
    input_threshold_pct_rise : 55.0;
    output_threshold_pct_fall : 40.0;
    output_threshold_pct_rise : 60.0;
    slew_lower_threshold_pct_fall : 10.0;
    slew_lower_threshold_pct_rise : 30.0;
    slew_upper_threshold_pct_fall : 90.0;
    slew_upper_threshold_pct_rise : 70.0;  // line comment after a value
    slew_derate_from_library : 0.6;
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    ecsm_note : "a string with { a brace, /* no comment */ and // no comment";

    cell ("small__skipped_1") {
        area : 1.0;
        pin ("A") {
            direction : input;
            function : "}}}";  /* unbalanced } in a comment */
        }
        // unbalanced { in a line comment
    }

    cell ("small__xnor2_1") {
        area : 8.7584;
        cell_footprint : "small__xnor2";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0045;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0046;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A&!B) | (A&B)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!B";
                fall_transition ("del_1_3_2") {
                    values("1, 2", \
                           "3, 4", \
                           "5, 6");
                }
                cell_rise ("del_1_3_2") {
                    index_1("0.02, 0.2, 2.0");
                    index_2("0.25, 2.5");
                    values("0.1, 0.2", \
                           "0.3, 0.4", \
                           "0.5, 0.6");
                }
            }
            timing () {
                related_pin : B
                timing_sense : positive_unate
                cell_fall ("del_1_3_2") {
                    values("1, 2", "3, 4", "5, 6");
                }
            }
        }
    }

    cell ("small__einvp_2") {
        area : 10.0;
        pin ("A") {
            direction : "input";
        }
        pin ("TE") {
            direction : "input";
        }
        pin ("Z") {
            direction : "output";
            function : "(!A)";
            three_state : "(!TE)";
            timing () {
                related_pin : "TE";
                timing_type : "three_state_disable";
                rise_transition ("del_1_3_2") {
                    index_1("0.03, 0.3, 3.0");
                    values("1, 2", "3, 4", "5, 6");
                }
            }
        }
    }
}
