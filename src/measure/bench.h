// Leakage and capacitance benches of one cell
#pragma once

#include <filesystem>
#include <map>
#include <memory>
#include <optional>
#include <string>
#include <vector>

#include <nlohmann/json_fwd.hpp>

#include "deck/template.h"
#include "kit/catalogue.h"
#include "measure/split.h"
#include "results/results.h"

namespace ugli {

class Session;
class Store;
class DigestSet;

// One rung of the leakage solver ladder
struct SolverSetting {
    double reltol = 1e-5;
    double abstol = 1e-18;
};

// Solver options by kind of analysis
struct SolverOptions {
    // Tightest first; a rung counts only for a point of at least least_current_over_abstol times its abstol
    std::vector<SolverSetting> ladder{{1e-5, 1e-19}, {1e-5, 1e-18}, {1e-4, 1e-17}, {1e-3, 1e-16}, {1e-3, 1e-15}};
    double least_current_over_abstol = 100;
    // Where the cards model no gate current, an input source may carry this many times gmin * VDD
    double input_current_over_gmin = 10;
    std::vector<double> gmin_steps{1e-15, 1e-16, 1e-17, 1e-18};
    double written_gmin = 1e-17;
    // itl1, raised from 1000 because nor4_1 with every input high at ff_n40C_1v95 needs it at gmin 1e-17
    int iteration_limit = 2000;
    // Linear solvers in the order they are tried on each solve. Sparse is ngspice's default here, and
    // KLU converges on ebufn_8 points at ff_n40C_1v95 where Sparse fails every stepping method.
    std::vector<std::string> matrices{"sparse", "klu"};
    // Ground node of each leakage solve, as a share of VDD below the ground rail
    std::vector<double> references{0.0, -1.0};
    // Every option line sets the same options, so that no value is left over from another kind of point
    std::string tran_options = "gmin=1e-15 reltol=1e-4 abstol=1e-15 vntol=1e-7 chgtol=1e-18 itl1=100 sparse";

    std::string op_line(double gmin, const SolverSetting& setting, const std::string& matrix) const;
    // The ladder and the gmin steps, for the manifest
    std::string op_text() const;
};

// Thresholds of the library header as fractions of VDD
struct EdgeThresholds {
    double input = 0.5;
    double output = 0.5;
    double slew_lower = 0.2;
    double slew_upper = 0.8;
    double derate = 1.0;
};

// Everything a bench needs beside its cell
struct BenchContext {
    Kit kit;
    Corner corner;
    std::string view = "extracted";    // extracted or plain
    std::filesystem::path netlist;     // the file that holds the cell's subcircuit in this view
    Session* session = nullptr;        // null: standalone rendering only
    Store* store = nullptr;            // null: no cache
    const DigestSet* digests = nullptr;
    std::string measurement_digest;    // bench sources that turn ngspice output into a leakage result, for the cache key
    std::string capacitance_digest;    // the same for pin capacitance
    std::string timing_digest;         // the same for timing
    std::filesystem::path run_dir;     // failed decks land in run_dir/failed
    double input_slew_ns = 0.01;       // smallest index slew of the library
    double bus_slew_ns = 1.5;          // largest index slew, which drives a three-state output's charge
    double ramp_ratio = 1.0 / 0.6;     // 0-100% ramp time over the index slew
    double load_f = 0.5e-15;           // output load while a pin's charge is measured
    EdgeThresholds thresholds;
    SolverOptions options;
    std::vector<std::string> rejected; // cache entries refused and simulated again, with their reasons
};

// Keep the rendered deck of a failed point in the run folder
void keep_failed_deck(const std::filesystem::path& run_dir, const std::string& name, const std::string& deck);
void keep_failed_deck(const BenchContext& context, const std::string& name, const std::string& deck);

// The reason of a stored failed point, or nothing for a stored result; a failure without its reason throws
std::optional<std::string> stored_failure(const nlohmann::json& entry);

// A DC level and a PULSE of one source; the DC value serves operating points and the pulse transients
struct SourceState {
    double dc = 0;
    std::vector<double> pulse;    // v1 v2 td tr tf pw per
};

// Values of every element that any point of a cell may change
struct FixtureState {
    double vdd = 0;                              // VPWR and VPB
    double vss = 0;                              // VGND and VNB
    std::map<std::string, SourceState> inputs;   // by pin
    SourceState z;                               // holder of a three-state output
    double rz = 1e20;                            // 1 ohm holds the output, 1e20 ohm leaves it free
    double cload = 0;
    std::vector<double> nodesets;                // one per free node
    std::string options;                         // option line of the point's analysis
};

// The one circuit of a worker: the cell with every source, load, holder and node set that
// its points need. A point renders the fixture with its own values and analysis as a
// standalone deck, and reaches the same state in the session through apply. The circuit
// is loaded at the first point that needs the session, so a worker whose points are all
// stored loads nothing.
class Fixture {
public:
    Fixture(const BenchContext& context, const Cell& cell);

    // Internal nets of the subcircuit, then the output
    const std::vector<std::string>& free_nodes() const { return nodes_; }
    // Vector name of a free node, as saved and printed
    std::string node_vector(const std::string& node) const;
    static std::string input_source(const std::string& pin);
    // The alter commands that give a source its DC level and its pulse
    static std::vector<std::string> source_alters(const std::string& name, const SourceState& source);
    // Source that drives a pin: an input's own, or the holder of a three-state output
    std::string pin_source(const std::string& pin) const;
    // Every DC source of the testbench, in a fixed order
    std::vector<std::string> sources() const;
    // ngspice paths of the cell's MOS instances
    std::vector<std::string> transistors() const;
    // Nets of each MOS instance, in the same order
    const std::vector<TransistorTerminals>& terminals() const { return terminals_; }

    FixtureState rest() const;
    std::string render(const FixtureState& state, const std::string& control) const;
    // The circuit the session loads: the rest state with no control block
    std::string text() const;

    void load(Session& session) const;
    bool loaded() const { return loaded_; }
    // Load the circuit unless it is loaded, then set every element and the options. The parameters are set
    // and the circuit reset first when always_reset is set, when the state's node sets differ from the
    // circuit's, or when the analysis before failed. Returns whether it reset.
    bool apply(Session& session, const FixtureState& state, bool always_reset = true) const;
    // The analysis after a failed one starts from a reset circuit
    void mark_failed() const { failed_ = true; }
    int resets() const { return resets_; }

private:
    const BenchContext& context_;
    Cell cell_;
    DeckTemplate template_;
    std::vector<std::string> nodes_;
    std::vector<std::string> transistors_;
    std::vector<TransistorTerminals> terminals_;
    mutable bool loaded_ = false;
    mutable bool failed_ = false;
    mutable std::vector<double> circuit_nodesets_;
    mutable int resets_ = 0;
};

// One gmin step of one vector
struct LeakageSpec {
    std::map<std::string, bool> inputs;
    std::string hold;                           // "", "0" or "vdd"
    double gmin = 1e-17;
    SolverSetting setting;
    std::string matrix = "sparse";              // linear solver option of ngspice
    std::map<std::string, double> nodesets;     // node -> volts, before the shift
    double shift = 0;                           // volts added to every source and node set
    bool read_transistors = false;              // also read every transistor's BSIM4 quantities
};

// One solve of one gmin step at one reference
struct StepOutcome {
    bool ok = false;
    bool cached = false;
    std::string failure;
    double cpu_seconds = 0;
    std::map<std::string, double> currents;     // source -> A, ngspice sign
    std::map<std::string, double> nodes;        // free node -> V, before the shift
    std::map<std::string, TransistorReading> transistors;   // by ngspice path, when asked for
};

// A gmin step from its two solves: each source's current is taken from the solve
// that puts that source at the reference potential
struct StepResult {
    bool ok = false;
    std::string failure;
    GminStep step;
    std::map<std::string, double> currents;
    std::map<std::string, double> nodes;        // solution with the ground rail at the reference
    std::map<std::string, TransistorReading> transistors;   // from the same solve, at the written gmin
};

class LeakageBench {
public:
    LeakageBench(BenchContext& context, const Cell& cell, const Fixture& fixture);

    const std::vector<std::string>& free_nodes() const { return fixture_.free_nodes(); }

    FixtureState state(const LeakageSpec& spec) const;
    // Standalone deck of one point
    std::string render(const LeakageSpec& spec) const;

    // Count the nodes and read the gate current switches, families and diffusion geometry of the
    // fixture's cards, from the cache where it holds them and otherwise from the loaded circuit
    void prepare();
    StepOutcome solve(const LeakageSpec& spec);
    StepResult step(const std::map<std::string, bool>& inputs, const std::string& hold, double gmin,
                    const SolverSetting& setting, const std::map<std::string, double>& previous_nodes);
    // Source levels of a vector, before any shift
    std::map<std::string, double> source_levels(const std::map<std::string, bool>& inputs,
                                                const std::string& hold) const;
    // The gmin continuation of one point on one rung of the ladder
    LeakagePoint continue_point(const std::map<std::string, bool>& inputs, const std::string& hold,
                                const SolverSetting& setting);
    // The first rung whose continuation passes every rule
    LeakagePoint measure_point(const std::map<std::string, bool>& inputs, const std::string& hold);
    LeakageVector measure(const std::map<std::string, bool>& inputs);

    int node_count() const { return node_count_; }
    bool gate_current_modelled() const { return gate_current_modelled_; }
    JunctionGeometry junction_geometry() const { return junction_geometry_; }
    const std::vector<std::string>& model_families() const { return model_families_; }
    int operating_points() const { return operating_points_; }
    int cache_hits() const { return cache_hits_; }
    double cpu_seconds() const { return cpu_seconds_; }

private:
    std::vector<std::string> input_sources() const;
    bool disabled(const std::map<std::string, bool>& inputs) const;
    std::string control(const LeakageSpec& spec) const;
    void read_facts(const std::string& text);
    std::string facts_text() const;

    BenchContext& context_;
    Cell cell_;
    const Fixture& fixture_;
    int node_count_ = 0;
    bool prepared_ = false;
    bool gate_current_modelled_ = true;
    JunctionGeometry junction_geometry_ = JunctionGeometry::Mixed;
    std::vector<std::string> model_families_;
    std::string split_refusal_;    // why the split cannot read these cards, empty when it can
    int operating_points_ = 0;
    int cache_hits_ = 0;
    double cpu_seconds_ = 0;
};

// Acceptance of the written gmin step against the next one: 1% or 1 fW, whichever is larger
bool gmin_change_accepted(double written_w, double next_w);

// Check of the written step against its neighbour. The next lower gmin is used, or the next higher one
// where the lower has no accepted solve. The gmin current grows in proportion to gmin, so the move from
// the higher step is about ten times the move to the lower one (7.7 to 11.8 times on every point of the
// nine cells at tt_025C_1v80 and ff_n40C_1v95 where both were solved), and the same limit on it is the
// stricter test.
struct GminCheck {
    double written_w = 0;
    double compared_gmin = 0;    // 0 when no step could be compared
    double change_w = 0;
    std::string failure;         // empty when the written value is accepted
};
GminCheck check_gmin_change(const std::vector<GminStep>& steps, double written_gmin);

// Balance of source currents: node count * gmin * VDD plus 0.1% of the largest
double balance_limit(const std::map<std::string, double>& currents, int node_count, double gmin, double vdd);

// Power delivered by the DC sources; volts and currents by source name
double delivered_power(const std::map<std::string, double>& currents, const std::map<std::string, double>& volts);

// What the rules of an operating point need beside its currents
struct StepRules {
    int node_count = 0;
    double vdd = 0;
    std::vector<std::string> input_sources;   // sources that drive only gates
    bool gate_current_modelled = true;        // false: an input source may carry input_limit_over_gmin * gmin * VDD
    double input_limit_over_gmin = 10;
};

// Judges a gmin step by its source currents. Fills the step's sum, balance limit and power
// at step.gmin, and returns why the step does not count, empty when it counts.
std::string judge_step(GminStep& step, const std::map<std::string, double>& currents,
                       const std::map<std::string, double>& volts, const StepRules& rules);

// A rung counts only for a point whose delivered current is at least least_over_abstol times its abstol;
// returns why it does not count, empty when it does
std::string judge_setting(double power_w, double vdd, const SolverSetting& setting, double least_over_abstol);

// One command over many arguments, as lines of at most longest characters where each argument fits.
// libngspice has read a save line of about 3800 characters as garbage now and then, so long lists are split.
std::vector<std::string> command_lines(const std::string& command, const std::vector<std::string>& arguments,
                                       std::size_t longest = 400);

// Vector name of one BSIM4 quantity of a transistor, as saved and printed
std::string transistor_vector(const std::string& path, const std::string& parameter);

// Vector names of every quantity of a reading, for each transistor in turn
std::vector<std::string> transistor_vectors(const std::vector<std::string>& paths);

// Every quantity of a reading from the session's current plot; a missing vector throws
TransistorReading read_transistor(const Session& session, const std::string& path);

// The split reads BSIM4 cards only; returns why a family is refused, empty when it is read
std::string split_refuses_family(const std::string& family);

// Reads igcmod and igbmod from the lines of ngspice's showmod; a missing value throws
bool gate_current_in_card(const std::vector<std::string>& showmod_lines, const std::string& instance);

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
    CapacitanceBench(BenchContext& context, const Cell& cell, const Fixture& fixture);

    FixtureState state(const CapacitanceSpec& spec) const;
    std::string render(const CapacitanceSpec& spec) const;
    CapacitanceOutcome solve(const CapacitanceSpec& spec);
    PinCapacitance measure(const std::string& pin);

    // Side states a pin can see: every combination of the other inputs, and for
    // the three-state output only those that disable the driver
    std::vector<std::map<std::string, bool>> side_states(const std::string& pin) const;

    int transients() const { return transients_; }
    int resets() const { return resets_; }
    int cache_hits() const { return cache_hits_; }
    double cpu_seconds() const { return cpu_seconds_; }

    // The pulse, and the charge windows with the share of VDD that each charge is divided by
    struct Timing {
        double delay_s, ramp_s, width_s, stop_s, step_s;
        double rise_end_s, fall_end_s;
        double rise_swing, fall_swing;

        double fall_start_s() const { return delay_s + ramp_s + width_s; }
    };
    Timing timing(const std::string& pin) const;

private:
    // True for a three-state output, which is measured with its driver off
    bool disabled_output(const std::string& pin) const;

    // PULSE of one source: the driven pin swings, every other pin stays at its side level
    SourceState pulse(const CapacitanceSpec& spec, const std::string& pin) const;
    std::string control(const CapacitanceSpec& spec) const;

    BenchContext& context_;
    Cell cell_;
    const Fixture& fixture_;
    int transients_ = 0;
    int resets_ = 0;
    int cache_hits_ = 0;
    double cpu_seconds_ = 0;
};

// The written value of each edge over side states: the largest for an input, and for a three-state output
// with its driver off the largest rising and the mean falling charge; the least is kept for the spread, and
// a failed side state fails the pin
enum class SideStateRule { largest, mean };
void pick_capacitance(PinCapacitance& pin, SideStateRule rise_rule = SideStateRule::largest,
                      SideStateRule fall_rule = SideStateRule::largest);

// Trapezoidal integral of y over x between from and to
double integrate(const std::vector<double>& x, const std::vector<double>& y, double from, double to);

}  // namespace ugli
