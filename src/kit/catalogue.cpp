// Cell catalogue, corners and kits
#include "kit/catalogue.h"

#include <algorithm>
#include <charconv>
#include <cmath>
#include <fstream>
#include <mutex>
#include <sstream>
#include <utility>

#include <toml++/toml.hpp>

#include "kit/liberty_header.h"

namespace ugli {

namespace {

toml::table parse_toml(const std::filesystem::path& path)
{
    if (!std::filesystem::exists(path))
        throw InputError("missing catalogue file " + path.string());
    try {
        return toml::parse_file(path.string());
    } catch (const toml::parse_error& error) {
        const auto& begin = error.source().begin;
        throw InputError(toml_parse_message(path, begin.line, begin.column, error.description()));
    }
}

// Shortest text that reads back to the same number
std::string number_text(double value)
{
    char buffer[64];
    const auto [end, error] = std::to_chars(buffer, buffer + sizeof buffer, value);
    return error == std::errc() ? std::string(buffer, end) : std::to_string(value);
}

// One table of a catalogue file, with messages that give its file and line
class Entry {
public:
    Entry(const toml::node& node, std::filesystem::path file, std::string name)
        : node_(node), file_(std::move(file)), name_(std::move(name))
    {
        if (!node.as_table())
            fail(node, "is not a table");
    }

    const toml::table& table() const { return *node_.as_table(); }

    [[noreturn]] void fail(const toml::node& node, const std::string& what) const
    {
        throw InputError(input_place(file_, node.source().begin.line) + ": " + name_ + " " + what);
    }

    // Fail at the key's line, or at the table's when the key is missing
    [[noreturn]] void fail_at(const std::string& key, const std::string& what) const
    {
        const auto* found = table().get(key);
        fail(found ? *found : node_, what);
    }

    std::string text(const std::string& key) const
    {
        const auto value = table()[key].value<std::string>();
        if (!value)
            fail_at(key, "has no " + key);
        return *value;
    }

    double number(const std::string& key) const
    {
        const auto value = table()[key].value<double>();
        if (!value)
            fail_at(key, "has no numeric " + key);
        return *value;
    }

private:
    const toml::node& node_;
    std::filesystem::path file_;
    std::string name_;
};

Corner read_corner(const Entry& entry, const std::string& name, const SupplyLimit& limit)
{
    Corner corner;
    corner.name = name;
    corner.section = entry.text("section");

    // Refuse a supply the kit's own libraries do not reach, so that no worker simulates it
    corner.vdd = entry.number("vdd");
    if (!(corner.vdd > 0) || !std::isfinite(corner.vdd))
        entry.fail_at("vdd", "has vdd " + number_text(corner.vdd) + " V, which is not a positive finite supply");
    if (corner.vdd > limit.vdd)
        entry.fail_at("vdd", "has vdd " + number_text(corner.vdd) + " V, above the kit's largest supply " +
                                 number_text(limit.vdd) + " V, the nom_voltage of " + limit.file.string());

    corner.temperature = entry.number("temperature");
    if (!(corner.temperature >= -40 && corner.temperature <= 125))
        entry.fail_at("temperature", "at " + number_text(corner.temperature) + " C lies outside -40 C to 125 C");
    return corner;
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

}  // namespace

const Corner& Catalogue::corner(const std::string& name) const
{
    const auto refused = refused_corners.find(name);
    if (refused != refused_corners.end())
        throw InputError(refused->second);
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

SupplyLimit kit_supply_limit(const std::filesystem::path& liberty_folder)
{
    // Keep each folder's limit, or the reason it has none, for the rest of the process
    static std::mutex mutex;
    static std::map<std::filesystem::path, std::pair<SupplyLimit, std::string>> known;
    const std::lock_guard<std::mutex> lock(mutex);
    const auto folder = liberty_folder.lexically_normal();
    auto found = known.find(folder);
    if (found == known.end()) {
        std::pair<SupplyLimit, std::string> outcome;
        try {
            // Read the files in name order, so that a tie keeps the first name
            std::vector<std::filesystem::path> files;
            for (const auto& item : std::filesystem::directory_iterator(folder))
                if (item.path().extension() == ".lib")
                    files.push_back(item.path());
            std::sort(files.begin(), files.end());
            if (files.empty())
                throw InputError("kit Liberty folder " + folder.string() + " holds no *.lib file");
            for (const auto& file : files) {
                const double vdd = read_nom_voltage(file);
                if (vdd > outcome.first.vdd)
                    outcome.first = {vdd, file};
            }
        } catch (const InputError& error) {
            outcome.second = error.what();
        } catch (const std::filesystem::filesystem_error& error) {
            outcome.second = "cannot list the kit Liberty folder " + folder.string() + ": " + error.code().message();
        }
        found = known.emplace(folder, outcome).first;
    }
    if (!found->second.second.empty())
        throw InputError(found->second.second);
    return found->second.first;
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
    const auto kits = parse_toml(kits_path);
    const auto* kit_node = kits.get(kit_name);
    if (!kit_node)
        throw InputError("unknown kit " + kit_name + " (not in " + shown_path(kits_path) + ")");
    const Entry kit_entry(*kit_node, kits_path, "kit " + kit_name);
    Kit& kit = catalogue.kit;
    kit.name = kit_name;
    kit.root = pdk_root / kit_name;
    kit.library = kit_entry.text("library");
    kit.prefix = kit.library + "__";
    kit.models = kit.root / kit_entry.text("models");
    kit.netlist = kit.root / kit_entry.text("netlist");
    kit.lef = kit.root / kit_entry.text("lef");
    kit.liberty = kit.root / kit_entry.text("liberty");
    if (!std::filesystem::is_directory(kit.root))
        throw InputError("kit " + kit_name + " is not installed at " + kit.root.string());
    for (const auto& path : {kit.models, kit.netlist, kit.lef, kit.liberty})
        if (!std::filesystem::exists(path))
            throw InputError("missing PDK file " + path.string());

    // Corners, each refused on its own so that a bad entry stops only its corner
    const auto corners_path = data_dir / "corners.toml";
    const auto corners = parse_toml(corners_path);
    const SupplyLimit limit = kit_supply_limit(kit.liberty.parent_path());
    for (const auto& [key, node] : corners) {
        const std::string name(key.str());
        try {
            catalogue.corners[name] = read_corner(Entry(node, corners_path, "corner " + name), name, limit);
        } catch (const InputError& error) {
            catalogue.refused_corners[name] = error.what();
        }
    }

    // Cells
    const auto cells_path = data_dir / "cells.toml";
    const auto cells = parse_toml(cells_path);
    std::vector<std::pair<toml::source_position, std::string>> positions;
    for (const auto& [key, node] : cells) {
        Cell cell;
        cell.name = std::string(key.str());
        const Entry entry(node, cells_path, "cell " + cell.name);
        const auto* inputs = entry.table()["inputs"].as_array();
        if (!inputs || inputs->empty())
            entry.fail_at("inputs", "has no inputs");
        for (const auto& input : *inputs) {
            auto name = input.value<std::string>();
            if (!name)
                entry.fail(input, "has a garbled input list");
            cell.inputs.push_back(*name);
        }
        cell.output = entry.text("output");
        cell.function = entry.text("function");
        if (entry.table().contains("three_state"))
            cell.three_state = entry.text("three_state");
        catalogue.cells[cell.name] = cell;
        positions.emplace_back(node.source().begin, cell.name);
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

}  // namespace ugli
