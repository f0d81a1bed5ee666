// Liberty writer
#include "liberty/writer.h"

#include <cctype>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "io/output.h"

namespace ugli {

namespace {

std::string number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.10g", value);
    return text;
}

std::string quoted(const std::string& text)
{
    return "\"" + text + "\"";
}

const CellResult* find_result(const CornerResults& results, const std::string& name, const std::string& full_name)
{
    for (const auto& result : results.cells)
        if (result.cell == name || result.cell == full_name)
            return &result;
    return nullptr;
}

// The cell asked for that a result names by its short or full name, or nullptr
const Cell* asked_cell(const LibertyInput& input, const std::string& name)
{
    for (const auto& cell : input.cells)
        if (name == cell.name || name == input.kit.prefix + cell.name)
            return &cell;
    return nullptr;
}

const PinCapacitance* find_pin(const CellResult& result, const std::string& pin)
{
    for (const auto& capacitance : result.pins)
        if (capacitance.pin == pin)
            return &capacitance;
    return nullptr;
}

// Give the reason a result cannot be written, or an empty string
std::string unusable(const Cell& cell, const CellResult* result, bool with_leakage)
{
    if (!result)
        return "has no result";
    if (with_leakage) {
        if (!result->ok) {
            std::string reason = "failed";
            for (const auto& failure : result->failures)
                reason += "; " + failure;
            return reason;
        }
        if (result->leakage.empty())
            return "has no leakage vectors";
        for (const auto& vector : result->leakage)
            if (!vector.ok)
                return "has a failed leakage vector " + vector.when;
    }

    std::vector<std::string> pins = cell.inputs;
    if (cell.is_three_state())
        pins.push_back(cell.output);
    for (const auto& pin : pins) {
        const auto* capacitance = find_pin(*result, pin);
        if (!capacitance)
            return "has no capacitance of pin " + pin;
        if (!capacitance->ok)
            return "has a failed capacitance of pin " + pin;
    }
    for (const auto& arc : result->timing)
        if (!arc.ok)
            return "has a failed timing arc " + arc.pin + ": " + arc.failure;
    return "";
}

// Name of the delay template of a table size; the kit's own is del_1_7_7
std::string delay_template(std::size_t rows, std::size_t columns)
{
    return "del_1_" + std::to_string(rows) + "_" + std::to_string(columns);
}

std::string index_text(const std::vector<double>& values, double scale)
{
    std::string text;
    for (double value : values)
        text += (text.empty() ? "" : ", ") + number(value * scale);
    return text;
}

void write_table(std::ostream& out, const std::string& name, const TimingArcResult& arc,
                 const std::vector<double>& loads, const std::vector<double>& values, double time_scale,
                 double capacitance_scale)
{
    const std::size_t rows = arc.slews_s.size();
    const std::size_t columns = loads.size();
    if (values.size() != rows * columns)
        throw std::runtime_error("table " + name + " of arc " + arc.pin + " does not fill its index");
    out << "                " << name << " (" << quoted(delay_template(rows, columns)) << ") {\n"
        << "                    index_1(" << quoted(index_text(arc.slews_s, time_scale)) << ");\n"
        << "                    index_2(" << quoted(index_text(loads, capacitance_scale)) << ");\n"
        << "                    values(";
    for (std::size_t row = 0; row < rows; ++row) {
        const std::vector<double> line(values.begin() + static_cast<std::ptrdiff_t>(row * columns),
                                       values.begin() + static_cast<std::ptrdiff_t>((row + 1) * columns));
        out << (row ? ", \\\n                           " : "") << quoted(index_text(line, time_scale));
    }
    out << ");\n"
        << "                }\n";
}

void write_timing(std::ostream& out, const TimingArcResult& arc, double time_scale, double capacitance_scale)
{
    out << "            timing () {\n"
        << "                related_pin : " << quoted(arc.pin) << ";\n"
        << "                timing_sense : " << quoted(arc.sense) << ";\n"
        << "                timing_type : \"combinational\";\n";
    write_table(out, "cell_rise", arc, arc.rise_loads_f, arc.cell_rise_s, time_scale, capacitance_scale);
    write_table(out, "cell_fall", arc, arc.fall_loads_f, arc.cell_fall_s, time_scale, capacitance_scale);
    write_table(out, "rise_transition", arc, arc.rise_loads_f, arc.rise_transition_s, time_scale, capacitance_scale);
    write_table(out, "fall_transition", arc, arc.fall_loads_f, arc.fall_transition_s, time_scale, capacitance_scale);
    out << "            }\n";
}

// Write the generator note as a block comment
void write_comment(std::ostream& out, const std::string& comment)
{
    out << "/*\n";
    std::istringstream lines(comment);
    std::string line;
    while (std::getline(lines, line)) {
        for (auto close = line.find("*/"); close != std::string::npos; close = line.find("*/", close))
            line.replace(close, 2, "* /");
        out << (line.empty() ? " *" : " * " + line) << "\n";
    }
    out << " */\n";
}

void write_pg_pins(std::ostream& out)
{
    out << "        pg_pin (\"VGND\") {\n"
           "            pg_type : \"primary_ground\";\n"
           "            voltage_name : \"VGND\";\n"
           "            related_bias_pin : \"VNB\";\n"
           "        }\n"
           "        pg_pin (\"VNB\") {\n"
           "            pg_type : \"pwell\";\n"
           "            voltage_name : \"VNB\";\n"
           "            physical_connection : \"device_layer\";\n"
           "        }\n"
           "        pg_pin (\"VPB\") {\n"
           "            pg_type : \"nwell\";\n"
           "            voltage_name : \"VPB\";\n"
           "            physical_connection : \"device_layer\";\n"
           "        }\n"
           "        pg_pin (\"VPWR\") {\n"
           "            pg_type : \"primary_power\";\n"
           "            voltage_name : \"VPWR\";\n"
           "            related_bias_pin : \"VPB\";\n"
           "        }\n";
}

void write_capacitance(std::ostream& out, const PinCapacitance& capacitance, double capacitance_scale)
{
    out << "            capacitance : " << number(capacitance.capacitance_f() * capacitance_scale) << ";\n"
        << "            rise_capacitance : " << number(capacitance.rise_f * capacitance_scale) << ";\n"
        << "            fall_capacitance : " << number(capacitance.fall_f * capacitance_scale) << ";\n";
}

void write_related_rails(std::ostream& out)
{
    out << "            related_power_pin : \"VPWR\";\n"
        << "            related_ground_pin : \"VGND\";\n";
}

// Read the rows of one prefix and corner, rows like <prefix><name>/<corner>
std::set<std::string> read_rows(const std::filesystem::path& pending, const std::string& prefix,
                                const std::string& suffix)
{
    std::ifstream in(pending);
    if (!in)
        throw InputError("cannot read pending list " + pending.string());

    std::set<std::string> names;
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream words(line);
        std::string row;
        if (!(words >> row) || row.front() == '#')
            continue;
        if (row.size() <= prefix.size() + suffix.size() || row.compare(0, prefix.size(), prefix) != 0 ||
            row.compare(row.size() - suffix.size(), suffix.size(), suffix) != 0)
            continue;
        const std::string name = row.substr(prefix.size(), row.size() - prefix.size() - suffix.size());
        if (name.find('/') == std::string::npos)
            names.insert(name);
    }
    return names;
}

}  // namespace

std::string leakage_class(const Cell& cell)
{
    return cell.is_three_state() ? "three-state" : "static";
}

std::string library_name(const Kit& kit, const Corner& corner, const std::string& subset)
{
    const std::string name = "ugli_" + kit.library + "__" + corner.name;
    if (subset.empty())
        return name;
    for (const char letter : subset)
        if (!std::isalnum(static_cast<unsigned char>(letter)) && letter != '_' && letter != '-')
            throw InputError("subset '" + subset + "' may hold only letters, digits, '_' and '-'");
    return name + "__subset_" + subset;
}

WriteOutcome write_liberty(const LibertyInput& input, const std::filesystem::path& out)
{
    const auto& header = input.header;
    const auto& corner = input.corner;
    const std::string library = library_name(input.kit, corner, input.subset);

    // Refuse results of other inputs
    const auto disagreements = manifest_disagreements(input.results.manifest, input.kit.name, corner, input.view);
    if (!disagreements.empty())
        throw std::runtime_error("results of " + input.results.manifest.corner + " cannot be written as " + library +
                                 ":" + listing_text(disagreements));

    // Refuse other cells, because the library and the report beside it must list the same cells
    std::set<std::string> seen;
    for (const auto& result : input.results.cells) {
        const Cell* cell = asked_cell(input, result.cell);
        if (!cell)
            throw std::runtime_error("results hold cell " + result.cell + ", which " + library +
                                     " was not asked to hold");
        if (!seen.insert(cell->name).second)
            throw std::runtime_error("results hold cell " + result.cell + " twice");
    }

    // Refuse values that no cell can have
    const auto impossible = impossible_values(input.results);
    if (!impossible.empty())
        throw std::runtime_error("results hold values that no cell can have (a negative or non-finite capacitance,"
                                 " transition or leakage power, or a non-finite delay), so they cannot be written"
                                 " as " + library + ":" + listing_text(impossible));

    // Scale SI values to the kit's units
    const double leakage_scale = 1.0 / input.header.leakage_unit_watts();
    const double capacitance_scale = 1.0 / header.capacitance_unit_farads();
    const double time_scale = 1.0 / header.time_unit_seconds();

    // Write the library header
    std::ostringstream text;
    write_comment(text, input.comment);
    text << "library (" << quoted(library) << ") {\n"
         << "    technology (\"cmos\");\n"
         << "    delay_model : \"table_lookup\";\n"
         << "    time_unit : " << quoted(header.time_unit) << ";\n"
         << "    voltage_unit : " << quoted(header.voltage_unit) << ";\n"
         << "    current_unit : " << quoted(header.current_unit) << ";\n"
         << "    pulling_resistance_unit : " << quoted(header.pulling_resistance_unit) << ";\n"
         << "    leakage_power_unit : " << quoted(header.leakage_power_unit) << ";\n"
         << "    capacitive_load_unit (" << number(header.capacitive_load_value) << ", "
         << quoted(header.capacitive_load_unit) << ");\n"
         << "    input_threshold_pct_rise : " << number(header.input_threshold_pct_rise) << ";\n"
         << "    input_threshold_pct_fall : " << number(header.input_threshold_pct_fall) << ";\n"
         << "    output_threshold_pct_rise : " << number(header.output_threshold_pct_rise) << ";\n"
         << "    output_threshold_pct_fall : " << number(header.output_threshold_pct_fall) << ";\n"
         << "    slew_lower_threshold_pct_rise : " << number(header.slew_lower_threshold_pct_rise) << ";\n"
         << "    slew_lower_threshold_pct_fall : " << number(header.slew_lower_threshold_pct_fall) << ";\n"
         << "    slew_upper_threshold_pct_rise : " << number(header.slew_upper_threshold_pct_rise) << ";\n"
         << "    slew_upper_threshold_pct_fall : " << number(header.slew_upper_threshold_pct_fall) << ";\n"
         << "    slew_derate_from_library : " << number(header.slew_derate_from_library) << ";\n"
         << "    nom_process : 1;\n"
         << "    nom_voltage : " << number(corner.vdd) << ";\n"
         << "    nom_temperature : " << number(corner.temperature) << ";\n"
         << "    operating_conditions (" << quoted(corner.name) << ") {\n"
         << "        process : 1;\n"
         << "        voltage : " << number(corner.vdd) << ";\n"
         << "        temperature : " << number(corner.temperature) << ";\n"
         << "    }\n"
         << "    default_operating_conditions : " << quoted(corner.name) << ";\n"
         << "    voltage_map (\"VPWR\", " << number(corner.vdd) << ");\n"
         << "    voltage_map (\"VPB\", " << number(corner.vdd) << ");\n"
         << "    voltage_map (\"VGND\", 0);\n"
         << "    voltage_map (\"VNB\", 0);\n";

    // Copy the kit's templates and driver waveform, and add a delay template for each other table size
    std::set<std::string> templates;
    for (const auto& group : header.groups) {
        text << "    " << group.text << "\n";
        if (group.kind == "lu_table_template")
            templates.insert(group.name);
    }
    auto placeholders = [](std::size_t count) {
        std::string list;
        for (std::size_t index = 1; index <= count; ++index)
            list += (list.empty() ? "" : ", ") + std::to_string(index);
        return list;
    };
    for (const auto& result : input.results.cells)
        for (const auto& arc : result.timing)
            for (const std::size_t columns : {arc.rise_loads_f.size(), arc.fall_loads_f.size()}) {
                const std::string name = delay_template(arc.slews_s.size(), columns);
                if (!arc.ok || !templates.insert(name).second)
                    continue;
                text << "    lu_table_template (" << quoted(name) << ") {\n"
                     << "        variable_1 : \"input_net_transition\";\n"
                     << "        variable_2 : \"total_output_net_capacitance\";\n"
                     << "        index_1(" << quoted(placeholders(arc.slews_s.size())) << ");\n"
                     << "        index_2(" << quoted(placeholders(columns)) << ");\n"
                     << "    }\n";
            }

    WriteOutcome outcome;
    for (const auto& cell : input.cells) {
        const std::string full_name = input.kit.prefix + cell.name;
        const CellResult* result = find_result(input.results, cell.name, full_name);

        // Leave out a failed cell only when it is pending
        const bool with_leakage = !input.left_out_leakage.count(leakage_class(cell));
        const std::string reason = unusable(cell, result, with_leakage);
        if (!reason.empty()) {
            if (!input.pending_cells.count(full_name))
                throw std::runtime_error("cell " + full_name + " " + reason + " at " + corner.name +
                                         " and is not pending");
            outcome.left_out.push_back(full_name);
            continue;
        }
        const auto area = input.areas_um2.find(cell.name);
        if (area == input.areas_um2.end())
            throw std::runtime_error("cell " + full_name + " has no area");

        // Write area, and leakage unless its class is left out
        text << "    cell (" << quoted(full_name) << ") {\n"
             << "        area : " << number(area->second) << ";\n";
        if (with_leakage) {
            text << "        cell_leakage_power : " << number(result->mean_leakage_w() * leakage_scale) << ";\n";
            for (const auto& vector : result->leakage)
                text << "        leakage_power () {\n"
                     << "            value : " << number(vector.power_w * leakage_scale) << ";\n"
                     << "            when : " << quoted(vector.when) << ";\n"
                     << "            related_pg_pin : \"VPWR\";\n"
                     << "        }\n";
        } else {
            outcome.without_leakage.push_back(full_name);
        }
        write_pg_pins(text);

        // Write input pins
        for (const auto& pin : cell.inputs) {
            text << "        pin (" << quoted(pin) << ") {\n"
                 << "            direction : \"input\";\n";
            write_capacitance(text, *find_pin(*result, pin), capacitance_scale);
            write_related_rails(text);
            text << "        }\n";
        }

        // Write the output pin
        text << "        pin (" << quoted(cell.output) << ") {\n"
             << "            direction : \"output\";\n"
             << "            function : " << quoted(cell.function) << ";\n";
        if (cell.is_three_state()) {
            text << "            three_state : " << quoted(cell.three_state) << ";\n";
            write_capacitance(text, *find_pin(*result, cell.output), capacitance_scale);
        }
        write_related_rails(text);
        for (const auto& arc : result->timing)
            write_timing(text, arc, time_scale, capacitance_scale);
        text << "        }\n"
             << "    }\n";
        outcome.written.push_back(full_name);
    }
    text << "}\n";

    // Write through a temporary name so a failure keeps any earlier library
    write_atomically(out, text.str());
    return outcome;
}

std::set<std::string> read_pending_cells(const std::filesystem::path& pending, const std::string& corner)
{
    return read_rows(pending, "ugli:liberty:", "/" + corner + "/present");
}

std::set<std::string> read_pending_leakage_classes(const std::filesystem::path& pending, const std::string& corner)
{
    const auto classes = read_rows(pending, "leak:", "/" + corner);
    for (const auto& name : classes)
        if (name != "static" && name != "three-state")
            throw InputError("pending list " + pending.string() + " names an unknown leakage class leak:" + name +
                             "/" + corner + " (static or three-state)");
    return classes;
}

}  // namespace ugli
