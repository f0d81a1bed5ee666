// Kit Liberty header
#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace ugli {

// A template or driver waveform group, kept as written in the kit
struct HeaderGroup {
    std::string kind;  // lu_table_template, power_lut_template or normalized_driver_waveform
    std::string name;  // del_1_7_7
    std::string text;  // from the group name to its closing brace
};

struct KitHeader {
    std::filesystem::path source;

    // Units as written, for example "1ns"
    std::string time_unit;
    std::string voltage_unit;
    std::string leakage_power_unit;
    std::string current_unit;
    std::string pulling_resistance_unit;
    double capacitive_load_value = 0;  // 1.0
    std::string capacitive_load_unit;  // pf

    // Thresholds in percent of VDD
    double input_threshold_pct_rise = 0;
    double input_threshold_pct_fall = 0;
    double output_threshold_pct_rise = 0;
    double output_threshold_pct_fall = 0;
    double slew_lower_threshold_pct_rise = 0;
    double slew_lower_threshold_pct_fall = 0;
    double slew_upper_threshold_pct_rise = 0;
    double slew_upper_threshold_pct_fall = 0;
    double slew_derate_from_library = 0;

    // Template and driver waveform groups in file order
    std::vector<HeaderGroup> groups;

    // The driver waveform: one row of times per input slew, one column per normalized voltage
    std::vector<double> waveform_slews_ns;
    std::vector<double> waveform_voltages;
    std::vector<std::vector<double>> waveform_times_ns;

    // Text before the first cell group
    std::string digest_text;

    double leakage_unit_watts() const;
    double capacitance_unit_farads() const;
    double time_unit_seconds() const;
    double smallest_slew_ns() const;
    double largest_slew_ns() const;

    // 0 to 100% time of the ramp over its index slew, 1/0.6 for sky130
    double ramp_full_scale_ratio() const;
};

// Reads the kit Liberty up to its first cell group and checks that the groups of the whole file
// close. Throws InputError naming the file and the attribute that is missing or garbled, or the line
// of a group that is left open.
KitHeader read_kit_header(const std::filesystem::path& kit_liberty);

// Reads nom_voltage from the header of a Liberty file, up to its first cell group. Throws InputError
// naming the file when the header is garbled or the supply is not a positive number.
double read_nom_voltage(const std::filesystem::path& liberty);

}  // namespace ugli
