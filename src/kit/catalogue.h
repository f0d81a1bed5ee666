// Cell catalogue, corners and kits
#pragma once

#include <cstddef>
#include <filesystem>
#include <map>
#include <stdexcept>
#include <string>
#include <string_view>
#include <vector>

namespace ugli {

// An error in an input that the user named; the message names the input
class InputError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct Corner {
    std::string name;     // tt_025C_1v80
    std::string section;  // tt
    double vdd = 0;       // V
    double temperature = 0;  // C
};

struct Kit {
    std::string name;             // sky130A
    std::filesystem::path root;   // $PDK_ROOT/sky130A
    std::string library;          // sky130_fd_sc_hd
    std::string prefix;           // sky130_fd_sc_hd__
    std::filesystem::path models;   // libs.tech/combined/sky130.lib.spice
    std::filesystem::path netlist;  // the plain view
    std::filesystem::path lef;
    std::filesystem::path liberty;  // the kit's shipped tt Liberty, source of the header
};

struct Cell {
    std::string name;                 // nand3_1
    std::vector<std::string> inputs;  // in the order of the when strings
    std::string output;
    std::string function;             // Liberty syntax, (!((A&B)&C))
    std::string three_state;          // empty for a static cell, (!TE) style otherwise
    std::vector<std::string> ports;   // subcircuit port order, read from the netlist

    bool is_three_state() const { return !three_state.empty(); }
};

struct Catalogue {
    Kit kit;
    std::map<std::string, Corner> corners;               // the corners that loaded
    std::map<std::string, std::string> refused_corners;  // the message of each corner that did not
    std::map<std::string, Cell> cells;
    std::vector<std::string> cell_order;  // as data/cells.toml lists them

    // Throws the corner's own InputError when its entry was refused
    const Corner& corner(const std::string& name) const;
    const Cell& cell(const std::string& name) const;
};

// The largest supply of the kit's Liberty files and the file that gives it
struct SupplyLimit {
    double vdd = 0;  // V, the largest nom_voltage
    std::filesystem::path file;
};

// Reads nom_voltage from the header of every *.lib in a folder, once per folder and process. Of equal
// supplies the first file name is kept. Throws InputError for a folder without Liberty files or a
// header without a usable nom_voltage.
SupplyLimit kit_supply_limit(const std::filesystem::path& liberty_folder);

// Reads data/kits.toml, data/corners.toml and data/cells.toml for one kit. Throws InputError naming a
// missing PDK root, the unknown kit, a missing or garbled file, or an entry of the kit or cell tables,
// with the file and line. A refused corner entry is kept in refused_corners and stops no other corner.
// A corner's vdd must be positive, finite and no larger than the kit's kit_supply_limit.
Catalogue load_catalogue(const std::filesystem::path& data_dir, const std::string& kit_name,
                         const std::filesystem::path& pdk_root);

// Where a message places a line of an input file, as FILE:LINE or FILE:LINE:COLUMN. A file below the
// working folder is shown relative to it, so that data/corners.toml reads as the user types it.
std::string input_place(const std::filesystem::path& file, std::size_t line, std::size_t column = 0);

// The message of a TOML parse error: its place, "garbled TOML" and the parser's description
std::string toml_parse_message(const std::filesystem::path& file, std::size_t line, std::size_t column,
                               std::string_view description);

// Evaluates a Liberty boolean expression (! ' & * | + ^ and parentheses) on the named inputs
bool evaluate(const std::string& expression, const std::map<std::string, bool>& values);

// Every input vector of a cell, bit 0 being the last input, in binary counting order
std::vector<std::map<std::string, bool>> input_vectors(const Cell& cell);

// Every state of the inputs other than pin, in the order of input_vectors
std::vector<std::map<std::string, bool>> other_input_states(const Cell& cell, const std::string& pin);

// Liberty when string over all inputs, for example "!A&B&!C"
std::string when_string(const Cell& cell, const std::map<std::string, bool>& vector);

std::filesystem::path default_pdk_root();
std::filesystem::path source_dir();

}  // namespace ugli

namespace ugli {
// Reads the cell's port order from the kit netlist, or from the named netlist of the kit's cells;
// throws InputError for a missing file or subcircuit
void resolve_ports(const Kit& kit, Cell& cell);
void resolve_ports(const Kit& kit, const std::filesystem::path& netlist, Cell& cell);

// The netlist that holds a cell in a view: the kit's SPICE file (plain) or the cell's file
// from signoff extract (extracted). Throws InputError naming a missing file or an unknown view.
std::filesystem::path view_netlist(const Kit& kit, const std::string& view, const std::string& cell,
                                   const std::filesystem::path& extracted_dir);

// A path as $PDK_ROOT/... or relative to the project, never this machine's absolute path;
// throws InputError for a path outside both
std::string portable_path(const std::filesystem::path& path, const std::filesystem::path& pdk_root);
}  // namespace ugli
