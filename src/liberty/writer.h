// Liberty writer
#pragma once

#include <filesystem>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "kit/catalogue.h"
#include "kit/liberty_header.h"
#include "results/results.h"

namespace ugli {

struct LibertyInput {
    KitHeader header;
    Kit kit;
    Corner corner;
    std::vector<Cell> cells;                  // the cells asked for, in order
    CornerResults results;                    // SI units, W and F
    std::map<std::string, double> areas_um2;  // by short cell name
    std::set<std::string> pending_cells;      // full cell names with a pending present row at this corner
    std::set<std::string> left_out_leakage;   // classes whose leakage groups a leak: row leaves out at this corner
    std::string comment;                      // generator note and manifest
    std::string view = "extracted";           // the netlist view the results must be of
    std::string subset;                       // the cells joined by '-', empty for the whole catalogue
};

struct WriteOutcome {
    std::vector<std::string> written;   // full cell names
    std::vector<std::string> left_out;
    std::vector<std::string> without_leakage;   // written cells whose leakage groups are left out
};

// Class of a cell for the shipped-leakage gate: "static" or "three-state"
std::string leakage_class(const Cell& cell);

// Library name for a kit and corner, ugli_sky130_fd_sc_hd__tt_025C_1v80, or for a subset of the cells,
// ugli_sky130_fd_sc_hd__tt_025C_1v80__subset_inv_1-nand2_1. A subset of other characters than letters,
// digits, '_' and '-' throws InputError.
std::string library_name(const Kit& kit, const Corner& corner, const std::string& subset = "");

// Writes the library to out through a temporary file. A cell whose result is missing
// or failed is left out when it is pending and throws otherwise, and nothing is written.
// Results whose manifest disagrees with the kit, corner or view, that hold a cell not asked for or
// a cell twice, or that hold an impossible value (impossible_values) throw, and nothing is written.
WriteOutcome write_liberty(const LibertyInput& input, const std::filesystem::path& out);

// Full cell names of the rows ugli:liberty:<cell>/<corner>/present in signoff/pending
std::set<std::string> read_pending_cells(const std::filesystem::path& pending, const std::string& corner);

// Classes of the rows leak:<class>/<corner> in signoff/pending; an unknown class throws
std::set<std::string> read_pending_leakage_classes(const std::filesystem::path& pending, const std::string& corner);

}  // namespace ugli
