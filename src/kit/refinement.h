// Grid refinement of the index lists
#pragma once

#include <array>
#include <cstddef>
#include <filesystem>
#include <functional>
#include <optional>
#include <string>
#include <vector>

#include "kit/index_lists.h"

namespace ugli {

// The four tables of an arc over a grid in the order of nldm_tables, each row-major by slew and then load,
// in seconds
struct ArcTables {
    std::vector<double> slews_ns;
    std::vector<double> loads_pf;   // on the kit's index
    std::array<std::vector<double>, 4> values;
};

// Bilinear lookup in the index values, as OpenSTA does it. A point outside the table is never
// extrapolated: it throws InputError, as does a table that does not match its indexes.
double table_lookup(const std::vector<double>& index_1, const std::vector<double>& index_2,
                    const std::vector<double>& values, double at_1, double at_2);

// A midpoint or centre misses when it differs from the table by more than this share of its simulated value or
// this difference, whichever is larger
constexpr double midpoint_share = 0.05;
constexpr double midpoint_floor_s = 2e-12;

// Most points that a refined list may hold
constexpr std::size_t refined_list_limit = 13;

// A midpoint's or centre's simulated value against the table interpolated there
struct MidpointFigure {
    std::string table;
    double slew_ns = 0;
    double load_pf = 0;   // on the kit's index
    double interpolated_s = 0;
    double simulated_s = 0;

    double error_s() const;
    double error_pct() const;      // of the simulated value
    double bound_share() const;    // the error over its bound
    bool misses() const;
};

// The figure that uses the most of its bound, the first of equals; an empty list throws
const MidpointFigure& worst_figure(const std::vector<MidpointFigure>& figures);

// A point added to a list, with the worst figure of the interval that it splits
struct RefinedPoint {
    std::string axis;    // slew or load
    double value = 0;    // ns, or pF on the kit's index
    int pass = 0;
    MidpointFigure figure;
};

struct RefinementDecision {
    std::vector<MidpointFigure> worst;   // of every midpoint and centre, one per table
    std::vector<RefinedPoint> added;     // slews and then loads, each ascending
    std::vector<MidpointFigure> left;    // worst figure of each missing interval whose list had no room
};

// Arithmetic midpoints of neighbouring values
std::vector<double> midpoints(const std::vector<double>& values);

// Compares every midpoint and centre with the grid's interpolation. slew_midpoints holds the tables at the
// grid's slew midpoints and loads, load_midpoints those at its slews and load midpoints, and centres those at
// its slew and load midpoints, the centres of its cells. An interval misses when any table at any of its
// midpoints misses, or at the centre of a cell that counts against it. A centre counts against the slew
// interval or the load interval of its cell, whichever has the midpoint on the cell's sides that uses more
// of its bound, and against the slew on equal shares. A missing interval gains its midpoint while its list
// holds fewer than limit points. When more intervals miss than the list has room for, the worst take the room.
RefinementDecision decide_refinement(const ArcTables& grid, const ArcTables& slew_midpoints,
                                     const ArcTables& load_midpoints, const ArcTables& centres,
                                     std::size_t limit = refined_list_limit);

struct RefinementPass {
    int number = 0;
    std::vector<double> slews_ns;
    std::vector<double> loads_pf;
    RefinementDecision decision;
};

// The refinement of one data arc at one corner
struct RefinedArc {
    std::string corner, cell, pin, output;
    int passes = 0;
    std::vector<RefinedPoint> points;
    std::optional<MidpointFigure> missing;   // worst error of an arc that still misses with a full list
    std::vector<RefinementPass> history;     // every pass, which the worker's result alone holds

    bool settled() const { return !missing; }
    std::vector<double> added(const std::string& axis) const;   // ascending
    std::string name() const;                                   // "einvp_1 A to Z at tt_025C_1v80"
};

// The four tables of an arc at the given slews and loads on the kit's index
using ArcSimulation =
    std::function<ArcTables(const std::vector<double>& slews_ns, const std::vector<double>& loads_pf)>;

// Refines an arc from its kit lists. Each pass simulates the grid, both sets of midpoints and the centres and
// adds the midpoints of the missing intervals, until every midpoint and centre agrees or no missing
// interval's list has room.
RefinedArc refine_arc(const ArcIndex& kit_arc, const std::string& corner, const ArcSimulation& simulate,
                      const std::function<void(const RefinementPass&)>& progress = {},
                      std::size_t limit = refined_list_limit);

// A committed arc with the kit's lists, its added points taken out
ArcIndex without_added_points(ArcIndex arc);

// A worker's refinement of one cell's data arcs at one corner, with every pass
struct RefinedCell {
    std::filesystem::path source;
    std::string kit, corner, view, cell, commit, run, ngspice;
    bool local_changes = false;
    int transients = 0;
    int cache_hits = 0;
    double cpu_seconds = 0;
    double wall_seconds = 0;
    std::vector<RefinedArc> arcs;
};

void write_refined_cell(const RefinedCell& cell, const std::filesystem::path& out);

// Throws InputError naming the file for a missing file or a missing or garbled field
RefinedCell read_refined_cell(const std::filesystem::path& file);

// The refinement of every data arc at each refined corner, as data/refinement.toml holds it
struct Refinement {
    std::filesystem::path source;
    std::string commit;          // git rev-parse --short HEAD of the runs
    bool local_changes = false;
    std::vector<std::string> corners;
    std::vector<RefinedArc> arcs;

    std::string run_text() const;   // "commit f98c2f8 with local changes, at tt_025C_1v80"
    const RefinedArc* find(const std::string& cell, const std::string& pin, const std::string& corner) const;
    // Whether an arc gained the point at some corner, equal to within rounding of ns or pF
    bool holds(const std::string& cell, const std::string& pin, const std::string& axis, double value) const;
};

// Merges workers' results, which must come from one commit and cover the same cells at every corner
Refinement merge_refined_cells(const std::vector<RefinedCell>& cells);

void write_refinement(const Refinement& refinement, const std::filesystem::path& out, const std::string& command);

// Throws InputError naming the file for a missing file, garbled TOML or a missing or garbled field
Refinement read_refinement(const std::filesystem::path& file);

// Adds every corner's points to the lists. Throws InputError naming the refinement's file for an arc of
// the lists that it lacks at a corner, an arc that the lists lack, and a point that does not fit its list.
IndexLists add_refinement(IndexLists lists, const Refinement& refinement);

}  // namespace ugli
