// Cell catalogue, corners and kits
#include "kit/catalogue.h"

#include <algorithm>
#include <cstdlib>
#include <fstream>
#include <sstream>

#include <toml++/toml.hpp>

namespace ugli {

namespace {

toml::table parse_toml(const std::filesystem::path& path)
{
    if (!std::filesystem::exists(path))
        throw InputError("missing catalogue file " + path.string());
    try {
        return toml::parse_file(path.string());
    } catch (const toml::parse_error& error) {
        throw InputError("garbled catalogue file " + path.string() + ": " + std::string(error.description()));
    }
}

std::string required_string(const toml::table& table, const std::string& key, const std::string& where)
{
    auto value = table[key].value<std::string>();
    if (!value)
        throw InputError(where + " has no " + key);
    return *value;
}

std::string number_text(double value)
{
    std::ostringstream text;
    text << value;
    return text.str();
}

double required_number(const toml::table& table, const std::string& key, const std::string& where)
{
    auto value = table[key].value<double>();
    if (!value)
        throw InputError(where + " has no numeric " + key);
    return *value;
}

// Read the port list of a subcircuit from the kit netlist
std::vector<std::string> subcircuit_ports(const std::filesystem::path& netlist, const std::string& name)
{
    std::ifstream in(netlist);
    if (!in)
        throw InputError("missing PDK file " + netlist.string());
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream words(line);
        std::string keyword, subckt;
        words >> keyword >> subckt;
        if ((keyword == ".subckt" || keyword == ".SUBCKT") && subckt == name) {
            std::vector<std::string> ports;
            std::string port;
            while (words >> port)
                ports.push_back(port);
            return ports;
        }
    }
    throw InputError("netlist " + netlist.string() + " has no subcircuit " + name);
}

// Recursive descent over a Liberty boolean expression
class ExpressionParser {
public:
    ExpressionParser(const std::string& text, const std::map<std::string, bool>& values)
        : text_(text), values_(values) {}

    bool parse()
    {
        bool result = parse_or();
        skip_space();
        if (position_ != text_.size())
            fail("unexpected character");
        return result;
    }

private:
    bool parse_or()
    {
        bool result = parse_xor();
        while (true) {
            skip_space();
            if (peek('|') || peek('+')) {
                ++position_;
                bool right = parse_xor();
                result = result || right;
            } else {
                return result;
            }
        }
    }

    bool parse_xor()
    {
        bool result = parse_and();
        while (true) {
            skip_space();
            if (peek('^')) {
                ++position_;
                bool right = parse_and();
                result = result != right;
            } else {
                return result;
            }
        }
    }

    bool parse_and()
    {
        bool result = parse_unary();
        while (true) {
            skip_space();
            if (peek('&') || peek('*')) {
                ++position_;
                bool right = parse_unary();
                result = result && right;
            } else if (position_ < text_.size() && (std::isalpha(static_cast<unsigned char>(text_[position_])) ||
                                                    text_[position_] == '(' || text_[position_] == '!')) {
                bool right = parse_unary();
                result = result && right;
            } else {
                return result;
            }
        }
    }

    bool parse_unary()
    {
        skip_space();
        bool result;
        if (peek('!')) {
            ++position_;
            result = !parse_unary();
        } else if (peek('(')) {
            ++position_;
            result = parse_or();
            skip_space();
            if (!peek(')'))
                fail("missing )");
            ++position_;
        } else {
            std::size_t start = position_;
            while (position_ < text_.size() &&
                   (std::isalnum(static_cast<unsigned char>(text_[position_])) || text_[position_] == '_'))
                ++position_;
            if (start == position_)
                fail("expected a pin name");
            std::string name = text_.substr(start, position_ - start);
            if (name == "1")
                result = true;
            else if (name == "0")
                result = false;
            else {
                auto found = values_.find(name);
                if (found == values_.end())
                    fail("unknown pin " + name);
                result = found->second;
            }
        }
        skip_space();
        while (peek('\'')) {
            ++position_;
            result = !result;
            skip_space();
        }
        return result;
    }

    bool peek(char c) const { return position_ < text_.size() && text_[position_] == c; }

    void skip_space()
    {
        while (position_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[position_])))
            ++position_;
    }

    [[noreturn]] void fail(const std::string& what) const
    {
        throw InputError("expression \"" + text_ + "\": " + what);
    }

    const std::string& text_;
    const std::map<std::string, bool>& values_;
    std::size_t position_ = 0;
};

}  // namespace

const Corner& Catalogue::corner(const std::string& name) const
{
    auto found = corners.find(name);
    if (found == corners.end())
        throw InputError("unknown corner " + name);
    return found->second;
}

const Cell& Catalogue::cell(const std::string& name) const
{
    auto found = cells.find(name);
    if (found == cells.end())
        throw InputError("unknown cell " + name);
    return found->second;
}

std::filesystem::path default_pdk_root()
{
    const char* root = std::getenv("PDK_ROOT");
    return root && *root ? std::filesystem::path(root) : std::filesystem::path("/opt/pdk");
}

std::filesystem::path source_dir()
{
    // A copy of the project, such as a planted fault's, runs the binary with its own root
    const char* root = std::getenv("UGLI_ROOT");
    return root && *root ? std::filesystem::path(root) : std::filesystem::path(UGLI_SOURCE_DIR);
}

Catalogue load_catalogue(const std::filesystem::path& data_dir, const std::string& kit_name,
                         const std::filesystem::path& pdk_root)
{
    Catalogue catalogue;

    // Refuse a missing root before the kit, so that the message names the root that was used
    if (!std::filesystem::exists(pdk_root))
        throw InputError("PDK root " + pdk_root.string() + " does not exist (set PDK_ROOT)");
    if (!std::filesystem::is_directory(pdk_root))
        throw InputError("PDK root " + pdk_root.string() + " is not a folder (set PDK_ROOT)");

    // Kit
    const auto kits_path = data_dir / "kits.toml";
    auto kits = parse_toml(kits_path);
    auto* kit_table = kits[kit_name].as_table();
    if (!kit_table)
        throw InputError("unknown kit " + kit_name + " (not in " + kits_path.string() + ")");
    Kit& kit = catalogue.kit;
    kit.name = kit_name;
    kit.root = pdk_root / kit_name;
    const std::string where = "kit " + kit_name;
    kit.library = required_string(*kit_table, "library", where);
    kit.prefix = kit.library + "__";
    kit.models = kit.root / required_string(*kit_table, "models", where);
    kit.netlist = kit.root / required_string(*kit_table, "netlist", where);
    kit.lef = kit.root / required_string(*kit_table, "lef", where);
    kit.liberty = kit.root / required_string(*kit_table, "liberty", where);
    if (!std::filesystem::is_directory(kit.root))
        throw InputError("kit " + kit_name + " is not installed at " + kit.root.string());
    for (const auto& path : {kit.models, kit.netlist, kit.lef, kit.liberty})
        if (!std::filesystem::exists(path))
            throw InputError("missing PDK file " + path.string());

    // Corners
    auto corners = parse_toml(data_dir / "corners.toml");
    for (const auto& [key, node] : corners) {
        auto* table = node.as_table();
        if (!table)
            throw InputError("corner " + std::string(key.str()) + " is not a table");
        Corner corner;
        corner.name = std::string(key.str());
        const std::string corner_where = "corner " + corner.name;
        corner.section = required_string(*table, "section", corner_where);
        corner.vdd = required_number(*table, "vdd", corner_where);
        corner.temperature = required_number(*table, "temperature", corner_where);
        if (corner.temperature < -40 || corner.temperature > 125)
            throw InputError(corner_where + " at " + number_text(corner.temperature) +
                             " C lies outside -40 C to 125 C");
        catalogue.corners[corner.name] = corner;
    }

    // Cells
    auto cells = parse_toml(data_dir / "cells.toml");
    std::vector<std::pair<toml::source_position, std::string>> positions;
    for (const auto& [key, node] : cells) {
        auto* table = node.as_table();
        if (!table)
            throw InputError("cell " + std::string(key.str()) + " is not a table");
        Cell cell;
        cell.name = std::string(key.str());
        const std::string cell_where = "cell " + cell.name;
        auto* inputs = (*table)["inputs"].as_array();
        if (!inputs || inputs->empty())
            throw InputError(cell_where + " has no inputs");
        for (const auto& input : *inputs) {
            auto name = input.value<std::string>();
            if (!name)
                throw InputError(cell_where + " has a garbled input list");
            cell.inputs.push_back(*name);
        }
        cell.output = required_string(*table, "output", cell_where);
        cell.function = required_string(*table, "function", cell_where);
        cell.three_state = (*table)["three_state"].value_or(std::string());
        catalogue.cells[cell.name] = cell;
        positions.emplace_back(table->source().begin, cell.name);
    }

    // Keep the file's order, because the table sorts its keys
    std::sort(positions.begin(), positions.end());
    for (const auto& [position, name] : positions)
        catalogue.cell_order.push_back(name);
    return catalogue;
}

// Resolve a cell's port order from a netlist of the kit
void resolve_ports(const Kit& kit, Cell& cell)
{
    resolve_ports(kit, kit.netlist, cell);
}

void resolve_ports(const Kit& kit, const std::filesystem::path& netlist, Cell& cell)
{
    cell.ports = subcircuit_ports(netlist, kit.prefix + cell.name);
}

std::filesystem::path view_netlist(const Kit& kit, const std::string& view, const std::string& cell,
                                   const std::filesystem::path& extracted_dir)
{
    if (view == "plain")
        return kit.netlist;
    if (view != "extracted")
        throw InputError("unknown netlist view " + view + " (extracted or plain)");
    const auto path = extracted_dir / (kit.prefix + cell + ".spice");
    if (!std::filesystem::is_regular_file(path))
        throw InputError("missing extracted netlist " + path.string() + " (signoff extract writes it)");
    return path;
}

std::string portable_path(const std::filesystem::path& path, const std::filesystem::path& pdk_root)
{
    const auto normal = std::filesystem::absolute(path).lexically_normal();
    for (const auto& [base, name] : {std::pair{pdk_root, std::string("$PDK_ROOT")},
                                     std::pair{source_dir(), std::string()}}) {
        const auto root = std::filesystem::absolute(base).lexically_normal();
        const auto relative = normal.lexically_relative(root);
        if (!relative.empty() && *relative.begin() != "..")
            return name.empty() ? relative.string() : name + "/" + relative.string();
    }
    throw InputError("path " + path.string() + " lies neither under $PDK_ROOT nor in the project");
}

bool evaluate(const std::string& expression, const std::map<std::string, bool>& values)
{
    return ExpressionParser(expression, values).parse();
}

std::vector<std::map<std::string, bool>> input_vectors(const Cell& cell)
{
    std::vector<std::map<std::string, bool>> vectors;
    const std::size_t count = cell.inputs.size();
    for (std::size_t code = 0; code < (std::size_t{1} << count); ++code) {
        std::map<std::string, bool> vector;
        for (std::size_t bit = 0; bit < count; ++bit)
            vector[cell.inputs[bit]] = (code >> (count - 1 - bit)) & 1;
        vectors.push_back(vector);
    }
    return vectors;
}

std::vector<std::map<std::string, bool>> other_input_states(const Cell& cell, const std::string& pin)
{
    Cell others = cell;
    others.inputs.erase(std::remove(others.inputs.begin(), others.inputs.end(), pin), others.inputs.end());
    return input_vectors(others);
}

std::string when_string(const Cell& cell, const std::map<std::string, bool>& vector)
{
    std::string when;
    for (const auto& input : cell.inputs) {
        if (!when.empty())
            when += "&";
        when += (vector.at(input) ? "" : "!") + input;
    }
    return when;
}

}  // namespace ugli
