// NLDM timing bench
#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

#include "measure/bench.h"

namespace ugli {

// Delay from input to output threshold, and the output's slew between its slew thresholds
struct Edge {
    double delay_s = 0;
    double transition_s = 0;
};

// First time between from_s and to_s at which the waveform crosses level in the given sense, linear
// between points
std::optional<double> crossing(const std::vector<double>& time, const std::vector<double>& value, double level,
                               bool rising, double from_s, double to_s);

// Value of the waveform at a time, linear between points; a time outside the waveform throws
double value_at(const std::vector<double>& time, const std::vector<double>& value, double at_s);

// One output edge after one input edge, both between from_s and to_s. Throws when the input does not
// make its edge in the stated sense or the output does not cross every threshold in that window.
Edge measure_edge(const std::vector<double>& time, const std::vector<double>& input,
                  const std::vector<double>& output, double vdd, bool input_rising, bool output_rising,
                  double from_s, double to_s, const EdgeThresholds& thresholds);

// Share of VDD within which the output must sit at its rail before the next input edge, and at the end
constexpr double settle_share = 0.01;

// Doublings of a window whose output has not finished its edge
constexpr int window_doublings = 3;

// Largest step as a share of the shorter of the input ramp and the expected output edge
constexpr double step_share = 0.1;

// One point: the related pin rises in one transient and falls in another, each from the operating point at
// its old level, while every other input sits at its level
struct TimingSpec {
    std::string pin;
    std::map<std::string, bool> side;
    double slew_s = 0;       // index slew, 20% to 80%
    double load_f = 0;       // external load on the output
    double segment_s = 0;    // from the start of the input edge to the end of its transient
    double step_s = 0;       // largest step
};

struct TimingOutcome {
    bool ok = false;
    bool cached = false;
    bool finished = true;    // false: the output had not settled, and the window must grow
    std::string failure;
    double cpu_seconds = 0;
    double segment_s = 0;    // the window per edge that the point was measured in
    Edge rise;               // the output's rising edge
    Edge fall;
};

// What a measured point tells its neighbour's window
struct TimingWindowEstimate {
    double settle_s = 0;       // from the input edge's start to the settled output, largest of both edges
    double transition_s = 0;   // shorter output transition
    double load_f = 0;
};

// Side states of a cell's other inputs in which the output follows the pin, the driver enabled
std::vector<std::map<std::string, bool>> sensitising_states(const Cell& cell, const std::string& pin);

// Whether the output rises when the pin rises in a side state
bool output_follows(const Cell& cell, const std::string& pin, const std::map<std::string, bool>& side);

// positive_unate, negative_unate or non_unate over the sensitising states; throws when none sensitises
std::string arc_sense(const Cell& cell, const std::string& pin);

// Timing of a cell's data arcs in the worker's one circuit
class TimingBench {
public:
    TimingBench(BenchContext& context, const Cell& cell, const Fixture& fixture);

    double ramp_s(double slew_s) const;
    double lead_s() const;
    double stop_s(const TimingSpec& spec) const;
    // Window and step from the ramp and the neighbouring point already measured
    TimingSpec plan(const std::string& pin, const std::map<std::string, bool>& side, double slew_s, double load_f,
                    const std::optional<TimingWindowEstimate>& neighbour) const;

    FixtureState state(const TimingSpec& spec, bool input_rising) const;
    // The point's deck, which runs the rising and then the falling input edge
    std::string render(const TimingSpec& spec) const;
    // Both transients of one point
    TimingOutcome solve(const TimingSpec& spec);
    // One table point, its window doubled while the output has not finished
    TimingOutcome measure_point(TimingSpec spec);
    // Every side state of an arc over its table, and the slowest state's entries
    TimingArcResult measure(const std::string& pin, const std::vector<double>& slews_s,
                            const std::vector<double>& external_loads_f);

    int transients() const { return transients_; }
    int resets() const { return resets_; }
    int doublings() const { return doublings_; }
    int cache_hits() const { return cache_hits_; }
    double cpu_seconds() const { return cpu_seconds_; }

private:
    std::string control(const TimingSpec& spec) const;
    std::string measures(const TimingSpec& spec, bool input_rising) const;
    // One input edge from the operating point, its figures or its failure written into the outcome
    void run_edge(const TimingSpec& spec, bool input_rising, TimingOutcome& outcome);
    // Name of a point's deck in the run folder
    std::string point_label(const TimingSpec& spec) const;

    BenchContext& context_;
    Cell cell_;
    const Fixture& fixture_;
    int transients_ = 0;
    int resets_ = 0;
    int doublings_ = 0;
    int cache_hits_ = 0;
    double cpu_seconds_ = 0;
};

// A delay or transition that halving the step and the tolerances moved by less than 0.5%, or 0.05 ps
// near zero delay
bool step_change_accepted(double coarse_s, double fine_s);

// The slowest side state at each entry, each edge on its own, with that state's own transition.
// A failed state fails the arc.
void pick_slowest(TimingArcResult& arc);

}  // namespace ugli
