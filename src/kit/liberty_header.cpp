// Kit Liberty header
#include "kit/liberty_header.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <regex>

#include "base/error.h"
#include "kit/liberty_statements.h"

namespace ugli {

namespace {

using liberty::lower;
using liberty::parse_number;
using liberty::parse_number_list;
using liberty::Statement;
using liberty::trim;
using liberty::unquote;

// Largest relative spread of the ramp ratio over the waveform rows
constexpr double ramp_ratio_tolerance = 1e-5;

// Split a number and a unit symbol, for example "1nW" into 1 and "nW"
double unit_scale(const std::string& text, const std::map<std::string, double>& symbols, bool& valid)
{
    valid = false;
    const auto split = text.find_first_not_of("0123456789.eE+-");
    if (split == 0 || split == std::string::npos)
        return 0;
    double multiplier = 0;
    if (!parse_number(text.substr(0, split), multiplier) || multiplier <= 0)
        return 0;
    const auto symbol = symbols.find(text.substr(split));
    if (symbol == symbols.end())
        return 0;
    valid = true;
    return multiplier * symbol->second;
}

const std::map<std::string, double> time_symbols = {{"ps", 1e-12}, {"ns", 1e-9}};
const std::map<std::string, double> voltage_symbols = {{"mV", 1e-3}, {"V", 1}};
const std::map<std::string, double> current_symbols = {{"uA", 1e-6}, {"mA", 1e-3}, {"A", 1}};
const std::map<std::string, double> resistance_symbols = {{"ohm", 1}, {"kohm", 1e3}};
const std::map<std::string, double> power_symbols = {
    {"pW", 1e-12}, {"nW", 1e-9}, {"uW", 1e-6}, {"mW", 1e-3}, {"W", 1}};
const std::map<std::string, double> capacitance_symbols = {{"ff", 1e-15}, {"pf", 1e-12}};

// Attribute lookup and conversion with messages that name the file
class Attributes {
public:
    Attributes(const Statement& group, const std::filesystem::path& file) : group_(group), file_(file) {}

    const Statement& find(const std::string& name) const
    {
        const Statement* found = nullptr;
        for (const auto& child : group_.children)
            if (child.name == name)
                found = &child;
        if (!found)
            fail(name, "is missing");
        return *found;
    }

    std::string text(const std::string& name) const
    {
        const auto& statement = find(name);
        if (statement.group || !statement.arguments.empty() || statement.value.empty())
            fail(name, "is not a simple attribute");
        return statement.value;
    }

    double number(const std::string& name) const
    {
        const auto value = text(name);
        double number = 0;
        if (!parse_number(value, number))
            fail(name, "is not a number: \"" + value + "\"");
        return number;
    }

    double percent(const std::string& name) const
    {
        const double value = number(name);
        if (!(value > 0 && value < 100))
            fail(name, "is outside (0, 100): " + text(name));
        return value;
    }

    std::string unit(const std::string& name, const std::map<std::string, double>& symbols) const
    {
        const auto value = text(name);
        bool valid = false;
        unit_scale(value, symbols, valid);
        if (!valid)
            fail(name, "is not a known unit: \"" + value + "\"");
        return value;
    }

    [[noreturn]] void fail(const std::string& name, const std::string& what) const
    {
        throw InputError("kit Liberty " + file_.string() + ": " + group_.name + " attribute " + name + " " + what);
    }

private:
    const Statement& group_;
    std::filesystem::path file_;
};

// Split the quoted lists of an index or values attribute into rows of numbers
std::vector<std::vector<double>> number_rows(const Statement& statement, const Attributes& attributes)
{
    std::vector<std::vector<double>> rows;
    std::size_t position = 0;
    while ((position = statement.arguments.find('"', position)) != std::string::npos) {
        const auto close = statement.arguments.find('"', position + 1);
        if (close == std::string::npos)
            attributes.fail(statement.name, "has an unterminated string");
        const std::string list = statement.arguments.substr(position + 1, close - position - 1);
        std::vector<double> row;
        std::string item;
        if (!parse_number_list(list, row, item))
            attributes.fail(statement.name, "holds a value that is not a number: \"" + item + "\"");
        rows.push_back(row);
        position = close + 1;
    }
    if (rows.empty())
        attributes.fail(statement.name, "holds no list");
    return rows;
}

std::vector<double> index_list(const Attributes& attributes, const std::string& name)
{
    const auto rows = number_rows(attributes.find(name), attributes);
    if (rows.size() != 1)
        attributes.fail(name, "must hold one list");
    const auto& list = rows.front();
    for (std::size_t i = 1; i < list.size(); ++i)
        if (!(list[i] > list[i - 1]))
            attributes.fail(name, "is not increasing");
    return list;
}

void read_driver_waveform(const Statement& group, const std::filesystem::path& file, KitHeader& header)
{
    const Attributes attributes(group, file);
    const double to_ns = header.time_unit_seconds() / 1e-9;

    // Read the slew and voltage indexes
    header.waveform_slews_ns = index_list(attributes, "index_1");
    if (header.waveform_slews_ns.front() <= 0)
        attributes.fail("index_1", "holds a slew that is not positive");
    for (auto& slew : header.waveform_slews_ns)
        slew *= to_ns;
    header.waveform_voltages = index_list(attributes, "index_2");
    if (header.waveform_voltages.size() < 2 || header.waveform_voltages.front() != 0 ||
        header.waveform_voltages.back() != 1)
        attributes.fail("index_2", "does not run from normalized voltage 0 to 1");

    // Read one row of times per slew
    header.waveform_times_ns = number_rows(attributes.find("values"), attributes);
    if (header.waveform_times_ns.size() != header.waveform_slews_ns.size())
        attributes.fail("values", "does not hold one row per index_1 slew");
    for (auto& row : header.waveform_times_ns) {
        if (row.size() != header.waveform_voltages.size())
            attributes.fail("values", "does not hold one time per index_2 voltage");
        for (std::size_t i = 1; i < row.size(); ++i)
            if (!(row[i] > row[i - 1]))
                attributes.fail("values", "holds a row whose times do not increase");
        for (auto& time : row)
            time *= to_ns;
    }

    // Check that every row is the same ramp scaled by its slew
    const double ratio = header.ramp_full_scale_ratio();
    for (std::size_t i = 0; i < header.waveform_slews_ns.size(); ++i) {
        const auto& row = header.waveform_times_ns[i];
        const double row_ratio = (row.back() - row.front()) / header.waveform_slews_ns[i];
        if (std::abs(row_ratio / ratio - 1) > ramp_ratio_tolerance)
            attributes.fail("values", "row " + std::to_string(i + 1) + " is not the ramp of the first row");
    }
}

// Read lines up to the first cell group, keeping the cell's own line in first_cell
std::string header_lines(std::istream& in, std::string& first_cell)
{
    static const std::regex cell_line(R"(^\s*cell\s*\()");
    std::string text;
    std::string line;
    first_cell.clear();
    while (std::getline(in, line)) {
        if (std::regex_search(line, cell_line)) {
            first_cell = line;
            break;
        }
        text += line;
        text += '\n';
    }
    return text;
}

Statement parse_header(const std::string& text, const std::filesystem::path& file)
{
    // Parse a copy with its comments blanked, so that offsets still point into the text
    liberty::StatementParser parser(text, file);
    parser.blank_comments();
    return parser.library();
}

// Scan the rest of the file in pieces, so that a 12 MB kit Liberty is never held whole
void check_whole_file(const std::string& header_text, const std::string& first_cell, std::istream& in,
                      const std::filesystem::path& file)
{
    liberty::GroupBalance balance(file);
    balance.read(header_text);
    if (!first_cell.empty()) {
        balance.read(first_cell);
        balance.read("\n");
    }
    std::string piece(1 << 20, '\0');
    while (in) {
        in.read(piece.data(), static_cast<std::streamsize>(piece.size()));
        balance.read(std::string_view(piece.data(), static_cast<std::size_t>(in.gcount())));
    }
    if (in.bad())
        throw InputError("cannot read kit Liberty " + file.string());
    balance.finish();
}

}  // namespace

double KitHeader::leakage_unit_watts() const
{
    bool valid = false;
    const double scale = unit_scale(leakage_power_unit, power_symbols, valid);
    if (!valid)
        throw InputError("kit Liberty " + source.string() + ": leakage_power_unit is not a known unit: \"" +
                         leakage_power_unit + "\"");
    return scale;
}

double KitHeader::capacitance_unit_farads() const
{
    const auto symbol = capacitance_symbols.find(lower(capacitive_load_unit));
    if (symbol == capacitance_symbols.end() || !(capacitive_load_value > 0))
        throw InputError("kit Liberty " + source.string() + ": capacitive_load_unit is not a known unit: \"" +
                         capacitive_load_unit + "\"");
    return capacitive_load_value * symbol->second;
}

double KitHeader::time_unit_seconds() const
{
    bool valid = false;
    const double scale = unit_scale(time_unit, time_symbols, valid);
    if (!valid)
        throw InputError("kit Liberty " + source.string() + ": time_unit is not a known unit: \"" + time_unit +
                         "\"");
    return scale;
}

double KitHeader::smallest_slew_ns() const
{
    if (waveform_slews_ns.empty())
        throw InputError("kit Liberty " + source.string() + " has no driver waveform slews");
    return *std::min_element(waveform_slews_ns.begin(), waveform_slews_ns.end());
}

double KitHeader::largest_slew_ns() const
{
    if (waveform_slews_ns.empty())
        throw InputError("kit Liberty " + source.string() + " has no driver waveform slews");
    return *std::max_element(waveform_slews_ns.begin(), waveform_slews_ns.end());
}

double KitHeader::ramp_full_scale_ratio() const
{
    if (waveform_slews_ns.empty() || waveform_times_ns.size() != waveform_slews_ns.size())
        throw InputError("kit Liberty " + source.string() + " has no driver waveform table");
    const auto smallest = std::min_element(waveform_slews_ns.begin(), waveform_slews_ns.end());
    const auto& row = waveform_times_ns[static_cast<std::size_t>(smallest - waveform_slews_ns.begin())];
    return (row.back() - row.front()) / *smallest;
}

double read_nom_voltage(const std::filesystem::path& liberty)
{
    std::ifstream in(liberty);
    if (!in)
        throw InputError("cannot read Liberty " + liberty.string());
    std::string first_cell;
    const std::string text = header_lines(in, first_cell);
    const Statement library = parse_header(text, liberty);
    const Attributes attributes(library, liberty);
    const double voltage = attributes.number("nom_voltage");
    if (!(voltage > 0))
        attributes.fail("nom_voltage", "is not a positive supply: " + attributes.text("nom_voltage"));
    return voltage;
}

KitHeader read_kit_header(const std::filesystem::path& kit_liberty)
{
    std::ifstream in(kit_liberty);
    if (!in)
        throw InputError("cannot read kit Liberty " + kit_liberty.string());

    // Read lines up to the first cell group
    KitHeader header;
    header.source = kit_liberty;
    std::string first_cell;
    header.digest_text = header_lines(in, first_cell);
    const Statement library = parse_header(header.digest_text, kit_liberty);
    const Attributes attributes(library, kit_liberty);

    // Read units
    header.time_unit = attributes.unit("time_unit", time_symbols);
    header.voltage_unit = attributes.unit("voltage_unit", voltage_symbols);
    header.leakage_power_unit = attributes.unit("leakage_power_unit", power_symbols);
    header.current_unit = attributes.unit("current_unit", current_symbols);
    header.pulling_resistance_unit = attributes.unit("pulling_resistance_unit", resistance_symbols);

    // Read the capacitive load unit, a complex attribute
    const auto& load = attributes.find("capacitive_load_unit");
    const auto comma = load.arguments.find(',');
    if (comma == std::string::npos ||
        !parse_number(trim(load.arguments.substr(0, comma)), header.capacitive_load_value) ||
        !(header.capacitive_load_value > 0))
        attributes.fail("capacitive_load_unit", "is not a value and a unit: (" + load.arguments + ")");
    header.capacitive_load_unit = unquote(trim(load.arguments.substr(comma + 1)));
    if (!capacitance_symbols.count(lower(header.capacitive_load_unit)))
        attributes.fail("capacitive_load_unit", "is not a known unit: \"" + header.capacitive_load_unit + "\"");

    // Read thresholds and derate
    header.input_threshold_pct_rise = attributes.percent("input_threshold_pct_rise");
    header.input_threshold_pct_fall = attributes.percent("input_threshold_pct_fall");
    header.output_threshold_pct_rise = attributes.percent("output_threshold_pct_rise");
    header.output_threshold_pct_fall = attributes.percent("output_threshold_pct_fall");
    header.slew_lower_threshold_pct_rise = attributes.percent("slew_lower_threshold_pct_rise");
    header.slew_lower_threshold_pct_fall = attributes.percent("slew_lower_threshold_pct_fall");
    header.slew_upper_threshold_pct_rise = attributes.percent("slew_upper_threshold_pct_rise");
    header.slew_upper_threshold_pct_fall = attributes.percent("slew_upper_threshold_pct_fall");
    if (!(header.slew_lower_threshold_pct_rise < header.slew_upper_threshold_pct_rise))
        attributes.fail("slew_upper_threshold_pct_rise", "is not above slew_lower_threshold_pct_rise");
    if (!(header.slew_lower_threshold_pct_fall < header.slew_upper_threshold_pct_fall))
        attributes.fail("slew_upper_threshold_pct_fall", "is not above slew_lower_threshold_pct_fall");
    header.slew_derate_from_library = attributes.number("slew_derate_from_library");
    if (!(header.slew_derate_from_library > 0 && header.slew_derate_from_library <= 1))
        attributes.fail("slew_derate_from_library", "is outside (0, 1]");

    // Keep the template and waveform groups as written
    const Statement* waveform = nullptr;
    for (const auto& child : library.children) {
        if (child.name != "lu_table_template" && child.name != "power_lut_template" &&
            child.name != "normalized_driver_waveform")
            continue;
        if (!child.group)
            attributes.fail(child.name, "is not a group");
        header.groups.push_back(
            {child.name, unquote(child.arguments), header.digest_text.substr(child.begin, child.end - child.begin)});
        if (child.name == "normalized_driver_waveform") {
            if (waveform)
                attributes.fail(child.name, "appears more than once");
            waveform = &child;
        }
    }
    if (!waveform)
        attributes.fail("normalized_driver_waveform", "is missing");
    read_driver_waveform(*waveform, kit_liberty, header);

    // Refuse a file that ends inside a group, although only its header is used
    check_whole_file(header.digest_text, first_cell, in, kit_liberty);
    return header;
}

}  // namespace ugli
