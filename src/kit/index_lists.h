// Index lists of the data arcs
#pragma once

#include <array>
#include <filesystem>
#include <string>
#include <vector>

#include "kit/catalogue.h"

namespace ugli {

// The four NLDM tables of a data arc
inline const std::array<std::string, 4> nldm_tables = {"cell_rise", "cell_fall", "rise_transition",
                                                       "fall_transition"};

// The slew and load lists of one data arc, shared by its four NLDM tables
struct ArcIndex {
    std::string cell;    // nand3_1
    std::string pin;     // related input pin
    std::string output;
    std::vector<double> slews_ns;  // index_1, ascending
    std::vector<double> loads_pf;  // index_2 as the kit writes it, the total output net capacitance
    double kit_z_pf = 0;           // the kit's capacitance of a three-state output, 0 for a static cell

    // Points added to the kit's lists, each also held in slews_ns or loads_pf
    std::vector<double> added_slews_ns;
    std::vector<double> added_loads_pf;

    bool three_state() const { return kit_z_pf > 0; }

    // The load outside the cell (index less kit Z); throws InputError when one is not positive
    std::vector<double> external_loads_pf() const;

    // The index to write beside a written Z, so that the external load stays the kit's
    std::vector<double> written_loads_pf(double written_z_pf) const;

    std::string name() const;  // "einvp_1 A to Z"
};

struct IndexLists {
    std::filesystem::path source;  // the file the lists were read from
    std::string kit_liberty;       // $PDK_ROOT/... or a path in the project
    std::string refinement;        // the refinement whose points were added and its run, empty when none
    std::vector<ArcIndex> arcs;

    // Throws InputError naming the file and the missing arc
    const ArcIndex& arc(const std::string& cell, const std::string& pin) const;
};

// The inputs of a cell that have a data arc to its output: every input but a three-state enable.
// Throws InputError when the three_state expression names a pin that is not an input.
std::vector<std::string> data_pins(const Cell& cell);

// Reads the index lists of every data arc of the cells from the kit's Liberty (cells named with the
// kit's prefix). Throws InputError naming the file, cell and arc for a missing arc or table, a garbled
// or descending list, or lists that differ between the arc's four tables.
IndexLists read_kit_index_lists(const std::filesystem::path& kit_liberty, const std::string& prefix,
                                const std::vector<Cell>& cells);

// Reads the committed lists; throws InputError naming the file and arc of a missing or garbled list
IndexLists read_index_lists(const std::filesystem::path& committed);

// Writes the committed lists with a comment that names the command line, the kit's Liberty and the refinement
void write_index_lists(const IndexLists& lists, const std::filesystem::path& out, const std::string& command);

// Text of the committed files: the shortest fixed-point number that reads back to the same double, a list
// of such numbers and a quoted string
std::string number_text(double value);
std::string list_text(const std::vector<double>& values);
std::string quoted_string(const std::string& text);

// Adds points such as "einvp_1:A:slew:1.07537" or "nand3_1:B:load:0.0123" (a load on the kit's index).
// Throws InputError for an unknown arc or axis, a garbled value, a value outside the list's range
// and a value already in the list.
IndexLists add_points(IndexLists lists, const std::vector<std::string>& refinements);

}  // namespace ugli
