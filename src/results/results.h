// Measured results of one corner
#pragma once

#include <map>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "results/split.h"

namespace ugli {

struct Corner;

// One gmin step of a leakage operating point
struct GminStep {
    double gmin = 0;
    double power_w = 0;            // power delivered by all DC sources
    double imbalance_a = 0;        // sum of all source currents
    double balance_limit_a = 0;    // node count * gmin * VDD + 0.1% of the largest source current
    bool converged = false;
};

// One operating point of a vector: Z free, or Z held at 0 or at VDD
struct LeakagePoint {
    std::string hold;               // "", "0" or "vdd"
    std::vector<GminStep> steps;    // 1e-15, 1e-16, 1e-17, 1e-18
    std::map<std::string, double> source_current_a;  // at 1e-17, ngspice sign (into the + terminal)
    double power_w = 0;             // at 1e-17
    double gmin_change_w = 0;       // |P(1e-18) - P(1e-17)|, or from 1e-16 where 1e-18 has no accepted solve
    double compared_gmin = 0;       // the step that gmin_change_w is taken from
    double reltol = 0;              // the ladder's rung that the point was solved on
    double abstol = 0;
    std::vector<std::string> attempts;   // each rung that failed before it, with its reason
    std::map<std::string, TransistorReading> transistors;  // at 1e-17, with the ground rail at 0 V
    LeakageSplit split;
    bool ok = false;
    std::string failure;
};

struct LeakageVector {
    std::map<std::string, bool> inputs;
    std::string when;
    bool disabled = false;          // three-state output off
    std::vector<LeakagePoint> points;  // one, or two for a disabled output (Z at 0, Z at VDD)
    double power_w = 0;             // the Liberty value: the larger point
    bool ok = false;
    std::string failure;
};

// Charge over swing in one side state
struct SideStateCapacitance {
    std::map<std::string, bool> side;
    double rise_f = 0;
    double fall_f = 0;
    bool ok = false;
    std::string failure;
};

struct PinCapacitance {
    std::string pin;
    std::vector<SideStateCapacitance> states;
    double rise_f = 0;   // written value over side states
    double fall_f = 0;
    double rise_min_f = 0;
    double fall_min_f = 0;
    bool ok = false;
    std::string failure;

    double capacitance_f() const { return 0.5 * (rise_f + fall_f); }
};

// One side state of a data arc over its table, row-major by slew then load
struct TimingStateResult {
    std::map<std::string, bool> side;
    bool output_follows = false;               // the output rises with the pin
    std::vector<double> rise_delay_s;          // the output's rising edge
    std::vector<double> rise_transition_s;
    std::vector<double> fall_delay_s;
    std::vector<double> fall_transition_s;
    bool ok = false;
    std::string failure;
};

// One data arc: its index, every sensitising state, and the slowest state's entries
struct TimingArcResult {
    std::string pin;                           // related pin
    std::string sense;                         // positive_unate, negative_unate or non_unate
    std::vector<double> slews_s;               // index_1
    std::vector<double> rise_loads_f;          // index_2 of cell_rise and rise_transition
    std::vector<double> fall_loads_f;          // index_2 of cell_fall and fall_transition
    std::vector<double> external_loads_f;      // simulated load outside the output pin
    std::vector<double> added_slews_s;         // points added to the kit's lists
    std::vector<double> added_loads_f;
    std::vector<TimingStateResult> states;
    std::vector<double> cell_rise_s;
    std::vector<double> cell_fall_s;
    std::vector<double> rise_transition_s;
    std::vector<double> fall_transition_s;
    std::vector<int> rise_state;               // slowest state of each entry
    std::vector<int> fall_state;
    bool ok = false;
    std::string failure;
};

struct CellResult {
    std::string cell;
    std::string output;       // the output pin
    std::vector<LeakageVector> leakage;
    std::vector<PinCapacitance> pins;
    std::vector<TimingArcResult> timing;
    double op_cpu_s = 0;      // CPU seconds per operating point
    double tran_cpu_s = 0;    // CPU seconds per transient
    int op_count = 0;
    int tran_count = 0;
    int cache_hits = 0;
    int cache_rejected = 0;   // stored entries refused and simulated again
    int circuit_loads = 0;    // circuits the worker's session loaded
    int timing_transients = 0;   // of tran_count
    int timing_resets = 0;       // resets before timing points
    int capacitance_resets = 0;
    int leakage_resets = 0;
    int window_doublings = 0;
    double timing_cpu_s = 0;     // CPU seconds per timing transient
    bool gate_current_modelled = false;   // a card sets igcmod or igbmod
    std::string junction_geometry;        // drawn, default (BSIM4's 1e-14 A per junction) or mixed
    std::vector<std::string> model_families;   // of the transistors' cards, as ngspice names them
    std::vector<TransistorTerminals> transistors;   // as the cell's netlist connects them
    bool ok = false;
    std::vector<std::string> failures;

    double mean_leakage_w() const;
};

// The manifest: every input that can change a result
struct Manifest {
    std::string kit;
    std::string view;             // extracted or plain
    std::string corner;
    std::string section;
    double vdd = 0;
    double temperature = 0;
    std::string ngspice_version;
    std::string op_options;
    std::string tran_options;
    std::map<std::string, std::string> model_digests;    // path (section) -> SHA-256
    std::map<std::string, std::string> netlist_files;    // cell -> netlist file, under $PDK_ROOT or the project
    std::map<std::string, std::string> netlist_digests;  // cell -> SHA-256 of that file
    std::map<std::string, std::string> template_digests; // deck template -> SHA-256
    std::string kit_header_digest;   // the kit Liberty's header, before the first cell
    std::string index_lists_digest;  // the committed index lists, empty when no arc was timed
    std::string bench_digest;        // the bench's own sources
    std::string measurement_digest;  // the sources that turn ngspice output into a result
    std::string run;                 // the command line that made the results
};

struct CornerResults {
    Manifest manifest;
    std::vector<CellResult> cells;
};

void to_json(nlohmann::json& j, const TransistorReading& v);
void from_json(const nlohmann::json& j, TransistorReading& v);
void to_json(nlohmann::json& j, const LeakageSplit& v);
void to_json(nlohmann::json& j, const TransistorTerminals& v);
void from_json(const nlohmann::json& j, TransistorTerminals& v);
void from_json(const nlohmann::json& j, LeakageSplit& v);
void to_json(nlohmann::json& j, const GminStep& v);
void from_json(const nlohmann::json& j, GminStep& v);
void to_json(nlohmann::json& j, const LeakagePoint& v);
void from_json(const nlohmann::json& j, LeakagePoint& v);
void to_json(nlohmann::json& j, const LeakageVector& v);
void from_json(const nlohmann::json& j, LeakageVector& v);
void to_json(nlohmann::json& j, const SideStateCapacitance& v);
void from_json(const nlohmann::json& j, SideStateCapacitance& v);
void to_json(nlohmann::json& j, const PinCapacitance& v);
void from_json(const nlohmann::json& j, PinCapacitance& v);
void to_json(nlohmann::json& j, const TimingStateResult& v);
void from_json(const nlohmann::json& j, TimingStateResult& v);
void to_json(nlohmann::json& j, const TimingArcResult& v);
void from_json(const nlohmann::json& j, TimingArcResult& v);
void to_json(nlohmann::json& j, const CellResult& v);
void from_json(const nlohmann::json& j, CellResult& v);
void to_json(nlohmann::json& j, const Manifest& v);
void from_json(const nlohmann::json& j, Manifest& v);
void to_json(nlohmann::json& j, const CornerResults& v);
void from_json(const nlohmann::json& j, CornerResults& v);

// Reads a results file; throws InputError for a missing or garbled file, and names every null where a
// value belongs, because NaN is written to JSON as null
CornerResults read_results(const std::string& path);
void write_results(const CornerResults& results, const std::string& path);

// Each field of the manifest that differs from the kit, corner and view asked for, naming both values;
// empty when the results are of those inputs
std::vector<std::string> manifest_disagreements(const Manifest& manifest, const std::string& kit,
                                                const Corner& corner, const std::string& view);

// Every number of the results that is not finite, by cell and place,
// for example "inv_1 leakage !A point Y free gmin step 1e-17 power_w: nan"
std::vector<std::string> non_finite_values(const CornerResults& results);

// Every capacitance, transition or leakage power that is negative or not finite, and every delay that is
// not finite, in the parts that are not failed; a table entry is named by its arc, table, slew and load
std::vector<std::string> impossible_values(const CornerResults& results);

// The first entries of a listing, each on an indented line of its own after a line break, and a line
// that counts the rest
std::string listing_text(const std::vector<std::string>& entries, std::size_t shown = 50);

// Label of a side state in deck names and messages, for example A1_B0, or alone without other inputs
std::string side_label(const std::map<std::string, bool>& side);

}  // namespace ugli
