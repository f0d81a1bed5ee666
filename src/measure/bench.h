// Leakage and capacitance benches of one cell
#pragma once

#include <filesystem>
#include <map>
#include <memory>
#include <optional>
#include <string>
#include <vector>

#include "deck/template.h"
#include "kit/catalogue.h"
#include "measure/results.h"

namespace ugli {

class Session;
class Store;
class DigestSet;

// Solver options by kind of analysis
struct SolverOptions {
    double abstol = 1e-18;
    double reltol = 1e-6;
    std::vector<double> gmin_steps{1e-15, 1e-16, 1e-17, 1e-18};
    double written_gmin = 1e-17;
    int iteration_limit = 1000;    // itl1; ebufn_8 with the supply rail at the reference needs more than 100
    // Ground node of each leakage solve, as a share of VDD below the ground rail
    std::vector<double> references{0.0, -1.0};
    std::string tran_options = "gmin=1e-15 reltol=1e-4 abstol=1e-15 vntol=1e-7 chgtol=1e-18";

    std::string op_line(double gmin) const;
};

// Everything a bench needs beside its cell
struct BenchContext {
    Kit kit;
    Corner corner;
    Session* session = nullptr;        // null: standalone rendering only
    Store* store = nullptr;            // null: no cache
    const DigestSet* digests = nullptr;
    std::filesystem::path run_dir;     // failed decks land in run_dir/failed
    double input_slew_ns = 0.01;       // smallest index slew of the library
    double ramp_ratio = 1.0 / 0.6;     // 0-100% ramp time over the index slew
    double load_f = 0.5e-15;           // output load while a pin's charge is measured
    SolverOptions options;
};

// Placeholders that every fixture of a cell shares
std::map<std::string, std::string> fixture_values(const BenchContext& context, const Cell& cell);

// Keep the rendered deck of a failed point in the run folder
void keep_failed_deck(const BenchContext& context, const std::string& name, const std::string& deck);

// One gmin step of one vector
struct LeakageSpec {
    std::map<std::string, bool> inputs;
    std::string hold;                           // "", "0" or "vdd"
    double gmin = 1e-17;
    std::map<std::string, double> nodesets;     // node -> volts, before the shift
    double shift = 0;                           // volts added to every source and node set
};

// One solve of one gmin step at one reference
struct StepOutcome {
    bool ok = false;
    bool cached = false;
    std::string failure;
    double cpu_seconds = 0;
    std::map<std::string, double> currents;     // source -> A, ngspice sign
    std::map<std::string, double> nodes;        // free node -> V, before the shift
};

// A gmin step from its two solves: each source's current is taken from the solve
// that puts that source at the reference potential
struct StepResult {
    bool ok = false;
    std::string failure;
    GminStep step;
    std::map<std::string, double> currents;
    std::map<std::string, double> nodes;        // solution with the ground rail at the reference
};

class LeakageBench {
public:
    LeakageBench(BenchContext& context, const Cell& cell);

    // Free nodes: internal nets of the subcircuit and, unless held, the output
    const std::vector<std::string>& free_nodes() const { return nodes_; }

    // Session fixture: every point reaches it by alter and alterparam
    std::string fixture() const;
    // Standalone deck of one point
    std::string render(const LeakageSpec& spec) const;

    void load();
    StepOutcome solve(const LeakageSpec& spec);
    StepResult step(const std::map<std::string, bool>& inputs, const std::string& hold, double gmin,
                    const std::map<std::string, double>& previous_nodes);
    // Source levels of a vector, before any shift
    std::map<std::string, double> source_levels(const std::map<std::string, bool>& inputs,
                                                const std::string& hold) const;
    LeakagePoint measure_point(const std::map<std::string, bool>& inputs, const std::string& hold);
    LeakageVector measure(const std::map<std::string, bool>& inputs);

    int node_count() const { return node_count_; }
    int operating_points() const { return operating_points_; }
    int cache_hits() const { return cache_hits_; }
    double cpu_seconds() const { return cpu_seconds_; }

private:
    std::string render_with(const LeakageSpec* spec) const;
    std::vector<std::string> sources() const;
    bool disabled(const std::map<std::string, bool>& inputs) const;

    BenchContext& context_;
    Cell cell_;
    DeckTemplate template_;
    std::vector<std::string> nodes_;
    int node_count_ = 0;
    int operating_points_ = 0;
    int cache_hits_ = 0;
    double cpu_seconds_ = 0;
};

// Acceptance of the written gmin step against the next one: 1% or 1 fW, whichever is larger
bool gmin_change_accepted(double written_w, double next_w);

// Balance of source currents: node count * gmin * VDD plus 0.1% of the largest
double balance_limit(const std::map<std::string, double>& currents, int node_count, double gmin, double vdd);

// Power delivered by the DC sources; volts and currents by source name
double delivered_power(const std::map<std::string, double>& currents, const std::map<std::string, double>& volts);

// Judges a gmin step by its source currents. Fills the step's sum, balance limit and power
// at step.gmin, and returns why the step does not count, empty when it counts.
std::string judge_step(GminStep& step, const std::map<std::string, double>& currents,
                       const std::map<std::string, double>& volts, int node_count, double vdd);

// Charge over swing of a pin
struct CapacitanceSpec {
    std::string pin;                        // driven pin, an input or the three-state output
    std::map<std::string, bool> side;       // every other input
};

struct CapacitanceOutcome {
    bool ok = false;
    bool cached = false;
    std::string failure;
    double cpu_seconds = 0;
    double rise_f = 0;
    double fall_f = 0;
};

class CapacitanceBench {
public:
    CapacitanceBench(BenchContext& context, const Cell& cell);

    std::string fixture() const;
    std::string render(const CapacitanceSpec& spec) const;
    void load();
    CapacitanceOutcome solve(const CapacitanceSpec& spec);
    PinCapacitance measure(const std::string& pin);

    // Side states a pin can see: every combination of the other inputs, and for
    // the three-state output only those that disable the driver
    std::vector<std::map<std::string, bool>> side_states(const std::string& pin) const;

    int transients() const { return transients_; }
    int cache_hits() const { return cache_hits_; }
    double cpu_seconds() const { return cpu_seconds_; }

    struct Timing {
        double delay_s, ramp_s, width_s, stop_s, step_s;
    };
    Timing timing() const;

private:
    std::string render_with(const CapacitanceSpec* spec) const;
    // PULSE values of one pin: the driven pin swings, every other pin stays at its side level
    std::string pulse_values(const CapacitanceSpec* spec, const std::string& pin) const;

    BenchContext& context_;
    Cell cell_;
    DeckTemplate template_;
    int transients_ = 0;
    int cache_hits_ = 0;
    double cpu_seconds_ = 0;
};

// Largest and least charge over side states; a failed side state fails the pin
void pick_capacitance(PinCapacitance& pin);

// Trapezoidal integral of y over x between from and to
double integrate(const std::vector<double>& x, const std::vector<double>& y, double from, double to);

}  // namespace ugli
