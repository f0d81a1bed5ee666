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
    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 3.7536000000;
        pin ("A") {
            capacitance : 0.0023900000;
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.0023500000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230505800, 0.0531329300");
                    index_2("0.0005000000, 0.0013165470, 0.0034665930");
                    values("0.001, 0.002, 0.003", "0.001, 0.002, 0.003", "0.001, 0.002, 0.003");
                }
                related_pin : "A";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.0531329000, 0.0230506000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900");
                    values("0.0200000000, 0.0300000000, 0.0400000000", \
                        "0.0250000000, 0.0350000000, 0.0450000000", \
                        "0.0300000000, 0.0400000000, 0.0500000000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.0531329000, 0.0230506000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900");
                    values("0.0200000000, 0.0300000000, 0.0400000000", \
                        "0.0250000000, 0.0350000000, 0.0450000000", \
                        "0.0300000000, 0.0400000000, 0.0500000000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.0531329000, 0.0230506000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900");
                    values("0.0200000000, 0.0300000000, 0.0400000000", \
                        "0.0250000000, 0.0350000000, 0.0450000000", \
                        "0.0300000000, 0.0400000000, 0.0500000000");
                }
                related_pin : "A";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.0531329000, 0.0230506000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900");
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
                    index_2("0.0005000000, 0.0013165500, 0.0034665900");
                    values("0.0200000000, 0.0300000000, 0.0400000000", \
                        "0.0250000000, 0.0350000000, 0.0450000000", \
                        "0.0300000000, 0.0400000000, 0.0500000000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900");
                    values("0.0200000000, 0.0300000000, 0.0400000000", \
                        "0.0250000000, 0.0350000000, 0.0450000000", \
                        "0.0300000000, 0.0400000000, 0.0500000000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900");
                    values("0.0200000000, 0.0300000000, 0.0400000000", \
                        "0.0250000000, 0.0350000000, 0.0450000000", \
                        "0.0300000000, 0.0400000000, 0.0500000000");
                }
                related_pin : "B";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900");
                    values("0.0200000000, 0.0300000000, 0.0400000000", \
                        "0.0250000000, 0.0350000000, 0.0450000000", \
                        "0.0300000000, 0.0400000000, 0.0500000000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
