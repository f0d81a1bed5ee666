// Cell catalogue, corners and kits
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "base/error.h"
#include "base/paths.h"
#include "logic/cell.h"

namespace ugli {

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
}  // namespace ugli
