// NLDM delay and transition of the data arcs
#include "measure/timing.h"

#include <algorithm>
#include <cmath>

#include <nlohmann/json.hpp>

#include "cache/digest.h"
#include "cache/store.h"
#include "kit/netlist.h"
#include "ngspice/session.h"

namespace ugli {

namespace {

std::string edge_name(bool rising)
{
    return rising ? "rise" : "fall";
}

bool near_rail(double value, double rail, double vdd)
{
    return std::fabs(value - rail) <= settle_share * vdd;
}

}  // namespace

std::optional<double> crossing(const std::vector<double>& time, const std::vector<double>& value, double level,
                               bool rising, double from_s, double to_s)
{
    if (time.size() != value.size() || time.size() < 2)
        throw std::runtime_error("a waveform needs equal time and value vectors of two or more points");
    for (std::size_t index = 1; index < time.size(); ++index) {
        if (time[index] < from_s)
            continue;
        if (time[index - 1] > to_s)
            break;
        const double before = value[index - 1];
        const double after = value[index];
        const bool crosses = rising ? (before < level && after >= level) : (before > level && after <= level);
        if (!crosses)
            continue;
        const double at = time[index - 1] + (level - before) / (after - before) * (time[index] - time[index - 1]);
        if (at >= from_s && at <= to_s)
            return at;
    }
    return std::nullopt;
}

double value_at(const std::vector<double>& time, const std::vector<double>& value, double at_s)
{
    if (time.size() != value.size() || time.empty())
        throw std::runtime_error("a waveform needs equal time and value vectors");
    // The last time point of a transient can fall short of its stop time by rounding
    const double rounding = 1e-9 * (time.back() - time.front());
    if (at_s < time.front() || at_s > time.back() + rounding)
        throw std::runtime_error("time " + spice_number(at_s) + " s lies outside the waveform");
    auto upper = std::upper_bound(time.begin(), time.end(), at_s);
    if (upper == time.end())
        return value.back();
    const std::size_t high = static_cast<std::size_t>(upper - time.begin());
    if (high == 0)
        return value.front();
    const std::size_t low = high - 1;
    const double span = time[high] - time[low];
    return span > 0 ? value[low] + (value[high] - value[low]) * (at_s - time[low]) / span : value[high];
}

Edge measure_edge(const std::vector<double>& time, const std::vector<double>& input,
                  const std::vector<double>& output, double vdd, bool input_rising, bool output_rising,
                  double from_s, double to_s, const EdgeThresholds& thresholds)
{
    if (input.size() != time.size() || output.size() != time.size())
        throw std::runtime_error("input, output and time vectors differ in length");

    // Input threshold in the stated sense
    const auto input_at = crossing(time, input, thresholds.input * vdd, input_rising, from_s, to_s);
    if (!input_at)
        throw std::runtime_error("the input does not " + edge_name(input_rising) + " through " +
                                 spice_number(100 * thresholds.input) + "% between " + spice_number(from_s) +
                                 " s and " + spice_number(to_s) + " s");

    // Output thresholds in the stated sense
    auto output_crossing = [&](double share) {
        const auto at = crossing(time, output, share * vdd, output_rising, from_s, to_s);
        if (!at)
            throw std::runtime_error("the output does not " + edge_name(output_rising) + " through " +
                                     spice_number(100 * share) + "% between " + spice_number(from_s) + " s and " +
                                     spice_number(to_s) + " s");
        return *at;
    };
    const double middle = output_crossing(thresholds.output);
    const double lower = output_crossing(thresholds.slew_lower);
    const double upper = output_crossing(thresholds.slew_upper);

    Edge edge;
    edge.delay_s = middle - *input_at;
    edge.transition_s = (output_rising ? upper - lower : lower - upper) / thresholds.derate;
    if (!(edge.transition_s > 0))
        throw std::runtime_error("the output's " + edge_name(output_rising) + " transition is not positive");
    return edge;
}

std::string TimingBench::point_label(const TimingSpec& spec) const
{
    return cell_.name + "_" + spec.pin + "_" + side_label(spec.side) + "_" + spice_number(spec.slew_s) + "_" +
           spice_number(spec.load_f) + "_" + spice_number(spec.segment_s);
}

TimingBench::TimingBench(BenchContext& context, const Cell& cell, const Fixture& fixture)
    : context_(context), cell_(cell), fixture_(fixture)
{
}

bool output_follows(const Cell& cell, const std::string& pin, const std::map<std::string, bool>& side)
{
    auto high = side, low = side;
    high[pin] = true;
    low[pin] = false;
    return evaluate(cell.function, high) && !evaluate(cell.function, low);
}

std::vector<std::map<std::string, bool>> sensitising_states(const Cell& cell, const std::string& pin)
{
    if (std::find(cell.inputs.begin(), cell.inputs.end(), pin) == cell.inputs.end())
        throw InputError("cell " + cell.name + " has no input " + pin);

    // Keep the states in which the output follows the pin, with the driver enabled
    std::vector<std::map<std::string, bool>> states;
    for (const auto& side : other_input_states(cell, pin)) {
        auto high = side, low = side;
        high[pin] = true;
        low[pin] = false;
        if (evaluate(cell.function, high) == evaluate(cell.function, low))
            continue;
        if (cell.is_three_state() && (evaluate(cell.three_state, high) || evaluate(cell.three_state, low)))
            continue;
        states.push_back(side);
    }
    return states;
}

std::string arc_sense(const Cell& cell, const std::string& pin)
{
    bool positive = false, negative = false;
    for (const auto& side : sensitising_states(cell, pin))
        (output_follows(cell, pin, side) ? positive : negative) = true;
    if (positive && negative)
        return "non_unate";
    if (!positive && !negative)
        throw InputError("no side state of " + cell.name + " sensitises " + pin);
    return positive ? "positive_unate" : "negative_unate";
}

double TimingBench::ramp_s(double slew_s) const
{
    return slew_s * context_.ramp_ratio;
}

double TimingBench::lead_s() const
{
    return 20e-12;
}

double TimingBench::stop_s(const TimingSpec& spec) const
{
    return lead_s() + spec.segment_s;
}

TimingSpec TimingBench::plan(const std::string& pin, const std::map<std::string, bool>& side, double slew_s,
                             double load_f, const std::optional<TimingWindowEstimate>& neighbour) const
{
    TimingSpec spec;
    spec.pin = pin;
    spec.side = side;
    spec.slew_s = slew_s;
    spec.load_f = load_f;
    const double ramp = ramp_s(slew_s);

    // Scale the neighbour's settling by the load, since the output edge grows with it
    double settle = 0.5e-9;
    double edge = std::min(ramp, 20e-12);
    if (neighbour) {
        const double scale = neighbour->load_f > 0 ? std::max(1.0, load_f / neighbour->load_f) : 1.0;
        settle = neighbour->settle_s * scale;
        edge = neighbour->transition_s;
    }
    spec.segment_s = std::max(ramp, settle) * 1.25 + 20e-12;
    spec.step_s = step_share * std::min(ramp, edge);
    return spec;
}

FixtureState TimingBench::state(const TimingSpec& spec, bool input_rising) const
{
    const double vdd = context_.corner.vdd;
    const double ramp = ramp_s(spec.slew_s);
    const double period = 2 * stop_s(spec);
    if (!(spec.segment_s > ramp))
        throw std::logic_error("a timing window shorter than its ramp");

    // Hold the related pin at its old level for the operating point, and keep its pulse from returning
    FixtureState state = fixture_.rest();
    for (const auto& input : cell_.inputs) {
        double from = input_rising ? 0.0 : vdd;
        double to = input_rising ? vdd : 0.0;
        if (input != spec.pin) {
            const auto found = spec.side.find(input);
            if (found == spec.side.end())
                throw std::logic_error("no side level of " + input);
            from = to = found->second ? vdd : 0.0;
        }
        state.inputs[input] = SourceState{from, {from, to, lead_s(), ramp, ramp, spec.segment_s, period}};
    }
    state.cload = spec.load_f;
    if (cell_.is_three_state()) {
        state.rz = 1e20;
        state.z = SourceState{0.0, {0.0, 0.0, lead_s(), ramp, ramp, spec.segment_s, period}};
    }
    state.options = context_.options.tran_options;
    return state;
}

std::string TimingBench::measures(const TimingSpec& spec, bool input_rising) const
{
    const double vdd = context_.corner.vdd;
    const auto& levels = context_.thresholds;
    const bool output_rising = output_follows(cell_, spec.pin, spec.side) == input_rising;
    const std::string input = "v(" + lowercase(spec.pin) + ")";
    const std::string output = "v(" + lowercase(cell_.output) + ")";
    auto level = [&](double share) { return spice_number(share * vdd); };
    const std::string edge = edge_name(output_rising);
    const std::string first = level(output_rising ? levels.slew_lower : levels.slew_upper);
    const std::string second = level(output_rising ? levels.slew_upper : levels.slew_lower);
    return "meas tran cell_" + edge + " trig " + input + " val=" + level(levels.input) + " " +
           edge_name(input_rising) + "=1 targ " + output + " val=" + level(levels.output) + " " + edge + "=1\n" +
           "meas tran " + edge + "_transition trig " + output + " val=" + first + " " + edge + "=1 targ " + output +
           " val=" + second + " " + edge + "=1\n" + "print cell_" + edge + " " + edge + "_transition\n";
}

std::string TimingBench::control(const TimingSpec& spec) const
{
    std::string falling;
    for (const auto& command : Fixture::source_alters(Fixture::input_source(spec.pin),
                                                      state(spec, false).inputs.at(spec.pin)))
        falling += command + "\n";
    const std::string tran = "tran " + spice_number(spec.step_s) + " " + spice_number(stop_s(spec)) + " 0 " +
                             spice_number(spec.step_s) + "\n";

    // Run the falling edge from its own operating point after the rising one
    return ".control\noption " + context_.options.tran_options + " temp=" +
           spice_number(context_.corner.temperature) + "\n" + tran + measures(spec, true) + falling + tran +
           measures(spec, false) + ".endc\n";
}

std::string TimingBench::render(const TimingSpec& spec) const
{
    return fixture_.render(state(spec, true), control(spec));
}

void TimingBench::run_edge(const TimingSpec& spec, bool input_rising, TimingOutcome& outcome)
{
    Session& session = *context_.session;
    const double vdd = context_.corner.vdd;
    const std::string input = lowercase(spec.pin);
    const std::string output = lowercase(cell_.output);
    const bool output_rising = output_follows(cell_, spec.pin, spec.side) == input_rising;

    // Set every element with alter; the circuit is reset only after a failed analysis
    try {
        if (fixture_.apply(session, state(spec, input_rising), false))
            ++resets_;
        session.command("delete all");
        session.command("save " + input + " " + output);
    } catch (const std::exception& error) {
        outcome.failure = error.what();
        fixture_.mark_failed();
        return;
    }

    auto run = session.run("tran " + spice_number(spec.step_s) + " " + spice_number(stop_s(spec)) + " 0 " +
                           spice_number(spec.step_s));
    ++transients_;
    outcome.cpu_seconds += run.cpu_seconds;
    cpu_seconds_ += run.cpu_seconds;
    if (!run.ok) {
        outcome.failure = run.failure;
        fixture_.mark_failed();
    } else {
        auto times = session.vector("time");
        auto input_wave = session.vector(input);
        auto output_wave = session.vector(output);
        if (!times || !input_wave || !output_wave) {
            outcome.failure = "missing vector " + input + " or " + output;
        } else {
            try {
                // Start at the rail the edge leaves, and settle at the other before the end
                const double stop = stop_s(spec);
                const double start_level = value_at(*times, *output_wave, lead_s());
                if (!near_rail(start_level, output_rising ? 0.0 : vdd, vdd))
                    throw std::runtime_error("the output starts at " + spice_number(start_level) + " V, not at its rail");
                const double end_level = value_at(*times, *output_wave, stop);
                if (!near_rail(end_level, output_rising ? vdd : 0.0, vdd)) {
                    outcome.finished = false;
                    outcome.failure = "the output has not settled within " + spice_number(100 * settle_share) +
                                      "% of VDD in a window of " + spice_number(spec.segment_s) + " s per edge";
                } else {
                    const Edge edge = measure_edge(*times, *input_wave, *output_wave, vdd, input_rising,
                                                   output_rising, lead_s(), stop, context_.thresholds);
                    (output_rising ? outcome.rise : outcome.fall) = edge;
                }
            } catch (const std::exception& error) {
                outcome.failure = error.what();
            }
        }
    }
    session.destroy_plots();
}

TimingOutcome TimingBench::solve(const TimingSpec& spec)
{
    TimingOutcome outcome;
    outcome.segment_s = spec.segment_s;
    const std::string deck = render(spec);
    const std::string label = point_label(spec);

    // Look the point up
    std::string key;
    if (context_.store && context_.digests) {
        key = cache_key(deck, context_.kit.root, *context_.digests, context_.session->version(),
                        context_.options.tran_options, context_.timing_digest);
        TimingOutcome stored;
        stored.segment_s = spec.segment_s;
        auto read = [&](const std::string& text) {
            const auto json = nlohmann::json::parse(text);
            if (auto failure = stored_failure(json)) {
                stored.failure = *failure;
                return;
            }
            if (json.contains("unfinished")) {
                stored.finished = false;
                stored.failure = json.at("unfinished").get<std::string>();
                if (stored.failure.empty())
                    throw std::runtime_error("an unfinished point without its reason");
                return;
            }
            stored.rise.delay_s = json.at("rise_delay_s").get<double>();
            stored.rise.transition_s = json.at("rise_transition_s").get<double>();
            stored.fall.delay_s = json.at("fall_delay_s").get<double>();
            stored.fall.transition_s = json.at("fall_transition_s").get<double>();
            if (!(stored.rise.transition_s > 0) || !(stored.fall.transition_s > 0) ||
                !std::isfinite(stored.rise.delay_s) || !std::isfinite(stored.fall.delay_s))
                throw std::runtime_error("a stored delay or transition that is not a number");
            stored.ok = true;
        };
        if (read_entry(*context_.store, key, read, context_.rejected)) {
            stored.cached = true;
            ++cache_hits_;
            if (!stored.ok && stored.finished)
                keep_failed_deck(context_, label, deck);
            return stored;
        }
    }

    // Load the circuit at the first miss; a circuit that does not load fails the worker
    if (!fixture_.loaded())
        fixture_.load(*context_.session);

    // Run the falling edge only after a rising edge that gave its figures
    run_edge(spec, true, outcome);
    if (outcome.failure.empty())
        run_edge(spec, false, outcome);

    // Store failed and unfinished transients too, so that a rerun repeats none
    outcome.ok = outcome.failure.empty();
    if (!outcome.ok && outcome.finished)
        keep_failed_deck(context_, label, deck);
    if (context_.store && !key.empty()) {
        nlohmann::json entry;
        if (outcome.ok)
            entry = {{"rise_delay_s", outcome.rise.delay_s},
                     {"rise_transition_s", outcome.rise.transition_s},
                     {"fall_delay_s", outcome.fall.delay_s},
                     {"fall_transition_s", outcome.fall.transition_s}};
        else if (!outcome.finished)
            entry = {{"unfinished", outcome.failure}};
        else
            entry = {{"failure", outcome.failure}};
        context_.store->put(key, entry.dump(), *context_.digests);
    }
    return outcome;
}

TimingOutcome TimingBench::measure_point(TimingSpec spec)
{
    for (int doubling = 0;; ++doubling) {
        auto outcome = solve(spec);
        if (outcome.ok || outcome.finished)
            return outcome;
        if (doubling == window_doublings) {
            outcome.failure = "the output never finished its edge: " + outcome.failure + ", after " +
                              std::to_string(window_doublings) + " doublings";
            keep_failed_deck(context_, point_label(spec), render(spec));
            return outcome;
        }
        spec.segment_s *= 2;
        ++doublings_;
    }
}

TimingArcResult TimingBench::measure(const std::string& pin, const std::vector<double>& slews_s,
                                     const std::vector<double>& external_loads_f)
{
    TimingArcResult arc;
    arc.pin = pin;
    arc.sense = arc_sense(cell_, pin);
    arc.slews_s = slews_s;
    arc.external_loads_f = external_loads_f;
    for (double load : external_loads_f)
        if (!(load > 0))
            throw InputError("arc " + pin + " of " + cell_.name + " has an external load that is not positive");

    for (const auto& side : sensitising_states(cell_, pin)) {
        TimingStateResult result;
        result.side = side;
        result.output_follows = output_follows(cell_, pin, side);
        result.ok = true;
        std::optional<TimingWindowEstimate> row_start;
        for (std::size_t row = 0; row < slews_s.size() && result.ok; ++row) {
            std::optional<TimingWindowEstimate> neighbour = row_start;
            for (std::size_t column = 0; column < external_loads_f.size(); ++column) {
                const auto spec = plan(pin, side, slews_s[row], external_loads_f[column], neighbour);
                const auto outcome = measure_point(spec);
                if (!outcome.ok) {
                    result.ok = false;
                    result.failure = "slew " + spice_number(slews_s[row]) + " s, load " +
                                     spice_number(external_loads_f[column]) + " F: " + outcome.failure;
                    break;
                }
                result.rise_delay_s.push_back(outcome.rise.delay_s);
                result.rise_transition_s.push_back(outcome.rise.transition_s);
                result.fall_delay_s.push_back(outcome.fall.delay_s);
                result.fall_transition_s.push_back(outcome.fall.transition_s);

                // Estimate the next point's window from this one
                const double half_ramp = 0.5 * ramp_s(slews_s[row]);
                TimingWindowEstimate estimate;
                estimate.load_f = external_loads_f[column];
                estimate.settle_s = std::max(half_ramp + outcome.rise.delay_s + 3 * outcome.rise.transition_s,
                                             half_ramp + outcome.fall.delay_s + 3 * outcome.fall.transition_s);
                estimate.transition_s = std::min(outcome.rise.transition_s, outcome.fall.transition_s);
                neighbour = estimate;
                if (column == 0)
                    row_start = estimate;
            }
        }
        arc.states.push_back(result);
    }
    pick_slowest(arc);
    return arc;
}

bool step_change_accepted(double coarse_s, double fine_s)
{
    return std::fabs(coarse_s - fine_s) <= std::max(0.005 * std::fabs(fine_s), 0.05e-12);
}

void pick_slowest(TimingArcResult& arc)
{
    arc.ok = !arc.states.empty();
    if (arc.states.empty())
        arc.failure = "no side state sensitises " + arc.pin;
    const std::size_t entries = arc.slews_s.size() * arc.external_loads_f.size();
    for (const auto& state : arc.states) {
        if (!state.ok) {
            arc.ok = false;
            if (arc.failure.empty())
                arc.failure = "side state " + side_label(state.side) + ": " + state.failure;
            continue;
        }
        if (state.rise_delay_s.size() != entries || state.fall_delay_s.size() != entries ||
            state.rise_transition_s.size() != entries || state.fall_transition_s.size() != entries) {
            arc.ok = false;
            if (arc.failure.empty())
                arc.failure = "side state " + side_label(state.side) + " does not fill the table";
        }
    }
    arc.cell_rise_s.clear();
    arc.cell_fall_s.clear();
    arc.rise_transition_s.clear();
    arc.fall_transition_s.clear();
    arc.rise_state.clear();
    arc.fall_state.clear();
    if (!arc.ok)
        return;

    // Take each edge's slowest state with that state's own transition
    for (std::size_t entry = 0; entry < entries; ++entry) {
        int rise = 0, fall = 0;
        for (std::size_t index = 1; index < arc.states.size(); ++index) {
            if (arc.states[index].rise_delay_s[entry] > arc.states[rise].rise_delay_s[entry])
                rise = static_cast<int>(index);
            if (arc.states[index].fall_delay_s[entry] > arc.states[fall].fall_delay_s[entry])
                fall = static_cast<int>(index);
        }
        arc.cell_rise_s.push_back(arc.states[rise].rise_delay_s[entry]);
        arc.rise_transition_s.push_back(arc.states[rise].rise_transition_s[entry]);
        arc.rise_state.push_back(rise);
        arc.cell_fall_s.push_back(arc.states[fall].fall_delay_s[entry]);
        arc.fall_transition_s.push_back(arc.states[fall].fall_transition_s[entry]);
        arc.fall_state.push_back(fall);
    }
}

}  // namespace ugli
