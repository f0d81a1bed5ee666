/*
 * Test library of ugli-check, cut down by hand from a tt_025C_1v80 library that the bench wrote: einvp_1 with a
 * 2 by 2 timing group on A to Z, and inv_1 with a 1 by 1 group on A to Y.
 * The einvp_1 values are the checker's own figures as printed (five significant digits in ps) in the checker
 * column of
 *   check/ugli-check corner --only timing --lib tests/cases/check/three_state.lib --report tests/cases/check/inv_1.md \
 *     --extracted tests/cases/check/extracted --kit-lib tests/cases/check/kit.lib --pending tests/cases/check/pending_empty \
 *     --out build/check/three_state.md
 * The einvp_1 group's external loads are 0.694688647 and 9.194688647 fF. The index_2 of cell_rise and rise_transition adds
 * Z's rise_capacitance to them, and that of cell_fall and fall_transition adds Z's fall_capacitance.
 * The inv_1 values are printed by
 *   check/ugli-check timing-point --lib tests/cases/check/inv_1.lib --extracted tests/cases/check/extracted --cell inv_1 \
 *     --pin A --edge rise --slew-ps 10 --load-ff 3
 * and the same with --edge fall, at an external load of 3 fF.
 * Manifest
 *   kit sky130A, extracted view, corner tt_025C_1v80, section tt, VDD 1.8 V, temperature 25 C
 *   cell netlists (SHA-256)
 *     97aaa61e89c9efdb0e69aea170de12db98fb05bcb9c6292da9f80a3c8d7a6553 einvp_1 tests/cases/check/extracted/sky130_fd_sc_hd__einvp_1.spice
 *     8e4de3bcf5975b5171ca564323786a20d456de485e347820e2af1cae6eeea6d0 inv_1 tests/cases/check/extracted/sky130_fd_sc_hd__inv_1.spice
 */
library ("ugli_sky130_fd_sc_hd__tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    nom_process : 1;
    nom_voltage : 1.8;
    nom_temperature : 25;
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        voltage : 1.8;
        temperature : 25;
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VPWR", 1.8);
    voltage_map ("VPB", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    lu_table_template ("del_1_1_1") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1");
        index_2("1");
    }
    lu_table_template ("del_1_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.5000000000, 0.6507428000, 1.5000000000");
        index_2("0.0000000000, 0.5000000000, 1.0000000000");
        driver_waveform_name : "ramp";
        values("0.0000000000, 0.0083333333, 0.0166666670", \
            "0.0000000000, 0.0192088180, 0.0384176350", \
            "0.0000000000, 0.0442774400, 0.0885548810", \
            "0.0000000000, 0.1020620700, 0.2041241500", \
            "0.0000000000, 0.2352590100, 0.4705180100", \
            "0.0000000000, 0.4166666700, 0.8333333300", \
            "0.0000000000, 0.5422856800, 1.0845714000", \
            "0.0000000000, 1.2500000000, 2.5000000000");
    }
    cell ("sky130_fd_sc_hd__einvp_1") {
        area : 6.256;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.002649400823;
            rise_capacitance : 0.00264937862;
            fall_capacitance : 0.002649423027;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("TE") {
            direction : "input";
            capacitance : 0.002797820993;
            rise_capacitance : 0.002821840408;
            fall_capacitance : 0.002773801579;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Z") {
            direction : "output";
            function : "(!A)";
            three_state : "(!TE)";
            capacitance : 0.002805311353;
            rise_capacitance : 0.002903159064;
            fall_capacitance : 0.002707463642;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 0.0531329000");
                    index_2("0.003597847711, 0.01209784771");
                    values("0.054807, 0.18871", \
                        "0.068004, 0.20300");
                }
                cell_fall ("del_1_2_2") {
                    index_1("0.0100000000, 0.0531329000");
                    index_2("0.003402152289, 0.01190215229");
                    values("0.023576, 0.070068", \
                        "0.036770, 0.085045");
                }
                rise_transition ("del_1_2_2") {
                    index_1("0.0100000000, 0.0531329000");
                    index_2("0.003597847711, 0.01209784771");
                    values("0.053646, 0.23058", \
                        "0.053159, 0.23056");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.0100000000, 0.0531329000");
                    index_2("0.003402152289, 0.01190215229");
                    values("0.017729, 0.078628", \
                        "0.022071, 0.078615");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.00242302758;
            rise_capacitance : 0.002423022342;
            fall_capacitance : 0.002423032818;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_1_1") {
                    index_1("0.0100000000");
                    index_2("0.0030000000");
                    values("0.0445856");
                }
                cell_fall ("del_1_1_1") {
                    index_1("0.0100000000");
                    index_2("0.0030000000");
                    values("0.0221413");
                }
                rise_transition ("del_1_1_1") {
                    index_1("0.0100000000");
                    index_2("0.0030000000");
                    values("0.0464394");
                }
                fall_transition ("del_1_1_1") {
                    index_1("0.0100000000");
                    index_2("0.0030000000");
                    values("0.0186287");
                }
            }
        }
    }
}
