library ("index_case_tt_025C_1v80") {
    /* A cut-down kit library: two cells, three slews by three loads */
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "pf");
    lu_table_template ("del_1_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    lu_table_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    cell ("sky130_fd_sc_hd__einvp_1") {
        area : 6.2560000000;
        pin ("A") {
            capacitance : 0.0024030000;
            direction : "input";
        }
        pin ("TE") {
            capacitance : 0.0025230000;
            direction : "input";
        }
        pin ("Z") {
            capacitance : 0.0019260000;
            direction : "output";
            function : "(!A)";
            three_state : "(TE')";
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000");
                    index_2("0.0024256000, 0.0030829800, 0.0046046600");
                    values("0.0200000000, 0.0300000000, 0.0400000000", \
                        "0.0250000000, 0.0350000000, 0.0450000000", \
                        "0.0300000000, 0.0400000000, 0.0500000000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.01, abc");
                    index_2("0.0024256000, 0.0030829800, 0.0046046600");
                    values("0.0200000000, 0.0300000000, 0.0400000000", \
                        "0.0250000000, 0.0350000000, 0.0450000000", \
                        "0.0300000000, 0.0400000000, 0.0500000000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000");
                    index_2("0.0024256000, 0.0030829800, 0.0046046600");
                    values("0.0200000000, 0.0300000000, 0.0400000000", \
                        "0.0250000000, 0.0350000000, 0.0450000000", \
                        "0.0300000000, 0.0400000000, 0.0500000000");
                }
                related_pin : "A";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000");
                    index_2("0.0024256000, 0.0030829800, 0.0046046600");
                    values("0.0200000000, 0.0300000000, 0.0400000000", \
                        "0.0250000000, 0.0350000000, 0.0450000000", \
                        "0.0300000000, 0.0400000000, 0.0500000000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000");
                    index_2("0.0024256000, 0.0030829800, 0.0046046600");
                    values("0.0200000000, 0.0300000000, 0.0400000000", \
                        "0.0250000000, 0.0350000000, 0.0450000000", \
                        "0.0300000000, 0.0400000000, 0.0500000000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000");
                    index_2("0.0024256000, 0.0030829800, 0.0046046600");
                    values("0.0200000000, 0.0300000000, 0.0400000000", \
                        "0.0250000000, 0.0350000000, 0.0450000000", \
                        "0.0300000000, 0.0400000000, 0.0500000000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000");
                    index_2("0.0024256000, 0.0030829800, 0.0046046600");
                    values("0.0200000000, 0.0300000000, 0.0400000000", \
                        "0.0250000000, 0.0350000000, 0.0450000000", \
                        "0.0300000000, 0.0400000000, 0.0500000000");
                }
                related_pin : "TE";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000");
                    index_2("0.0024256000, 0.0030829800, 0.0046046600");
                    values("0.0200000000, 0.0300000000, 0.0400000000", \
                        "0.0250000000, 0.0350000000, 0.0450000000", \
                        "0.0300000000, 0.0400000000, 0.0500000000");
                }
                timing_sense : "positive_unate";
                timing_type : "three_state_enable";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000");
                    index_2("0.0024256000, 0.0030829800, 0.0046046600");
                    values("0.09, 0.09, 0.09", "0.1, 0.1, 0.1", "0.11, 0.11, 0.11");
                }
                fall_transition ("scalar") {
                    values("0.0000000000");
                }
                related_pin : "TE";
                timing_sense : "negative_unate";
                timing_type : "three_state_disable";
            }
        }
    }
}
