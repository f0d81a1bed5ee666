// Markdown report of one corner
#pragma once

#include <map>
#include <string>
#include <vector>

#include "measure/devices.h"
#include "measure/stack.h"
#include "report/fresh_runs.h"
#include "results/results.h"

namespace ugli {

// The kit-median comparison of `signoff run`: its figure and item from report.json, and the entries of
// its models/reference.<corner>.csv, each error |own - kit| / kit
struct KitComparison {
    std::string source;              // the command's output folder
    double median_pct = 0;           // kit_median_error_<corner>_extracted_pct
    std::string status;              // of the reference item
    std::string text;                // the item's text
    struct Entry {
        std::string cell, arc, table;
        double own_ps = 0, kit_ps = 0;
    };
    std::vector<Entry> entries;
};

// Reads the command's comparison of one corner; a missing file, figure, item or garbled line throws
KitComparison read_kit_comparison(const std::string& signoff_dir, const std::string& corner);

// Median of |own - kit| / kit over entries, in percent
double median_error_pct(const std::vector<KitComparison::Entry>& entries);

// Largest less least measured side state of one edge of a pin
double side_state_spread(const PinCapacitance& pin, bool rising);

// The report names the run that made it, and described, when given, says which library it sits beside.
// other_view, when given, holds the stack cells of the same corner in the other netlist view, printed
// beside this view's in the leakage split and the stack studies. devices and references feed the stack
// studies, which say what was not given. checked and paths are the checker's figures of a timed corner.
std::string corner_report(const CornerResults& results, const std::string& run_name,
                          const CornerResults* other_view = nullptr, const DeviceStudy* devices = nullptr,
                          const StackReferences* references = nullptr, const KitComparison* kit = nullptr,
                          const std::string& described = "", const CheckedTiming* checked = nullptr,
                          const CheckedPaths* paths = nullptr);

// The stack studies' section of the corner report
std::string stack_studies(const CornerResults& results, const CornerResults* other_view, const DeviceStudy* devices,
                          const StackReferences* references);

// The figure the lecture prints, compared with the solved one: equal within one unit of its last digit or not
std::string against_printed(double solved, const std::string& printed);

// Row of signoff/pending that lists a point whose split misses, for example
// miss:split/extracted/tt_025C_1v80/einvp_1/!A&!TE/Z=VDD
std::string split_miss_row(const Manifest& manifest, const CellResult& cell, const LeakageVector& vector,
                           const LeakagePoint& point);

// Points whose split misses without a row, and rows of these results' view and corner whose
// point is absent or now closes; empty when the pending list and the results agree
std::vector<std::string> split_pending_errors(const CornerResults& results, const std::vector<std::string>& rows);

// First word of every row of a pending list; a missing file throws
std::vector<std::string> read_pending_rows(const std::string& path);

// The lecture's 3-input NAND vectors, each a bit string from the top of the NMOS stack to the rail
const std::vector<std::string>& lecture_vectors();

// Inputs of a lecture vector, given the gate nets of the NMOS stack from the output to the rail
std::map<std::string, bool> lecture_inputs(const std::string& bits, const std::vector<std::string>& stack);

}  // namespace ugli
