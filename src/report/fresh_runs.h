// Checker figures for the corner report
#pragma once

#include <cmath>
#include <string>
#include <vector>

namespace ugli {

// The worst entry of one table, grid entries or unseen points, as the checker's --json gives it
struct CheckedTable {
    std::string kind;  // entries or unseen
    std::string cell, arc, table;
    int count = 0;
    int failed = 0;
    double slew_ps = 0, load_ff = 0, external_ff = 0;
    std::string state;
    double written_ps = 0, checker_ps = 0, error_ps = 0, relative = 0, limit_ps = 0;
    bool passed = false;

    // Size of the error over its limit, the checker's order of the worst entry; the error carries its sign
    double usage() const { return limit_ps > 0 ? std::fabs(error_ps) / limit_ps : 0; }
};

struct CheckedTiming {
    std::string source, command, corner, library;
    bool passed = false;
    std::vector<CheckedTable> tables;
};

struct TimedPath {
    std::string name, start, end, input_edge, output_edge;
    std::vector<std::string> cells;
    double slew_ps = 0, sta_ps = 0, ngspice_ps = 0, relative = 0;
    bool passed = false;
    bool listed_miss = false;    // a miss that stands on signoff/pending as a miss:path row
};

struct CheckedPaths {
    std::string source, command, corner, library, netlist;
    bool passed = false;
    std::vector<TimedPath> paths;
};

// Readers of the checker's JSON; a missing file or field, a garbled value or another corner throws InputError
CheckedTiming read_checked_timing(const std::string& path, const std::string& corner);
CheckedPaths read_checked_paths(const std::string& path, const std::string& corner);

// The table with the largest error over its limit among one kind's rows, ties to the larger relative
// error; nullptr when no row is of that kind
const CheckedTable* worst_table(const std::vector<const CheckedTable*>& rows);

// The corner report's section on the checker's fresh runs; either input may be absent
std::string fresh_runs_section(const CheckedTiming* timing, const CheckedPaths* paths);

}  // namespace ugli
