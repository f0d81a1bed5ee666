library ("ugli_case_header") {
    /* Units other than the kit's, to exercise the unit helpers */
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1pW";
    current_unit : "1uA";
    pulling_resistance_unit : "1ohm";
    capacitive_load_unit (1, "ff");
    input_threshold_pct_rise : 40;
    input_threshold_pct_fall : 60;
    output_threshold_pct_rise : 45;
    output_threshold_pct_fall : 55;
    slew_lower_threshold_pct_rise : 10;
    slew_lower_threshold_pct_fall : 15;
    slew_upper_threshold_pct_rise : 90;
    slew_upper_threshold_pct_fall : 85;
    slew_derate_from_library : 0.5;
    lu_table_template ("delay_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    power_lut_template ("power_2") {
        variable_1 : "input_transition_time";
        index_1 ("1, 2");
    }
    lu_table_template ("waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    normalized_driver_waveform ("waveform_template") {
        index_1 ("0.02, 0.1, 0.5");
        index_2 ("0, 0.5, 1");
        values ("0, 0.0166666667, 0.0333333333", \
                "0, 0.0833333333, 0.1666666667", \
                "0, 0.4166666667, 0.8333333333");
    }
    cell ("not_read") {
        this group is never parsed {
        }
    }
}
