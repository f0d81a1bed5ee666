/* small_kit.lib cut inside its first group, operating_conditions */
/* Small kit Liberty for the input tests, with { and } inside comments and strings */
library ("ugli_case_kit") {
    /* A brace in a comment, such as }, must not close the library */
    technology ("cmos");
    delay_model : "table_lookup";
    comment : "braces in a string { do not open a group";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    operating_conditions ("typical") {
        process : 1.0;
        temperature : 25.0;
