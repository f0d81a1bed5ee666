// Pin capacitance by charge over swing
#include <algorithm>
#include <cmath>
#include <fstream>

#include <nlohmann/json.hpp>

#include "cache/digest.h"
#include "cache/store.h"
#include "measure/bench.h"
#include "ngspice/session.h"

namespace ugli {

double integrate(const std::vector<double>& x, const std::vector<double>& y, double from, double to)
{
    if (x.size() != y.size() || x.size() < 2)
        throw std::runtime_error("integrate needs two equal vectors of two or more points");
    if (from < x.front() || to > x.back() || to <= from)
        throw std::runtime_error("integration window lies outside the waveform");

    auto value_at = [&](double at) {
        auto upper = std::upper_bound(x.begin(), x.end(), at);
        if (upper == x.begin())
            return y.front();
        if (upper == x.end())
            return y.back();
        const std::size_t high = static_cast<std::size_t>(upper - x.begin());
        const std::size_t low = high - 1;
        const double span = x[high] - x[low];
        return span > 0 ? y[low] + (y[high] - y[low]) * (at - x[low]) / span : y[high];
    };

    // Sum the trapezoids inside the window, with interpolated ends
    double sum = 0;
    double previous_x = from;
    double previous_y = value_at(from);
    for (std::size_t index = 0; index < x.size(); ++index) {
        if (x[index] <= from)
            continue;
        if (x[index] >= to)
            break;
        sum += 0.5 * (previous_y + y[index]) * (x[index] - previous_x);
        previous_x = x[index];
        previous_y = y[index];
    }
    sum += 0.5 * (previous_y + value_at(to)) * (to - previous_x);
    return sum;
}

void pick_capacitance(PinCapacitance& pin, SideStateRule rise_rule, SideStateRule fall_rule)
{
    pin.ok = !pin.states.empty();
    bool first = true;
    for (const auto& state : pin.states) {
        if (!state.ok) {
            pin.ok = false;
            if (pin.failure.empty())
                pin.failure = "side state " + side_label(state.side) + ": " + state.failure;
            continue;
        }
        if (first) {
            pin.rise_f = pin.rise_min_f = state.rise_f;
            pin.fall_f = pin.fall_min_f = state.fall_f;
            first = false;
            continue;
        }
        pin.rise_f = rise_rule == SideStateRule::mean ? pin.rise_f + state.rise_f : std::max(pin.rise_f, state.rise_f);
        pin.fall_f = fall_rule == SideStateRule::mean ? pin.fall_f + state.fall_f : std::max(pin.fall_f, state.fall_f);
        pin.rise_min_f = std::min(pin.rise_min_f, state.rise_f);
        pin.fall_min_f = std::min(pin.fall_min_f, state.fall_f);
    }
    if (pin.states.empty())
        pin.failure = "no side state";
    if (pin.ok && rise_rule == SideStateRule::mean)
        pin.rise_f /= static_cast<double>(pin.states.size());
    if (pin.ok && fall_rule == SideStateRule::mean)
        pin.fall_f /= static_cast<double>(pin.states.size());
    if (!pin.ok)
        pin.rise_f = pin.fall_f = pin.rise_min_f = pin.fall_min_f = 0;
}

CapacitanceBench::CapacitanceBench(BenchContext& context, const Cell& cell, const Fixture& fixture)
    : context_(context), cell_(cell), fixture_(fixture)
{
}

CapacitanceBench::Timing CapacitanceBench::timing(const std::string& pin) const
{
    Timing timing{};
    const bool bus = disabled_output(pin);
    timing.ramp_s = (bus ? context_.bus_slew_ns : context_.input_slew_ns) * 1e-9 * context_.ramp_ratio;
    timing.delay_s = 0.1e-9;
    timing.width_s = 1.0e-9;
    timing.stop_s = timing.delay_s + 2 * timing.ramp_s + 2 * timing.width_s;
    timing.step_s = timing.ramp_s / 5;

    // An input's charge runs over the whole swing. A three-state output's runs until the ramp
    // crosses the output threshold, because the node behind the data transistor that stays on
    // joins Z over part of the swing only, and a driver's delay sees the charge before the threshold.
    timing.rise_end_s = bus ? timing.delay_s + context_.thresholds.output * timing.ramp_s : timing.fall_start_s();
    timing.fall_end_s = bus ? timing.fall_start_s() + (1 - context_.thresholds.output) * timing.ramp_s : timing.stop_s;
    timing.rise_swing = bus ? context_.thresholds.output : 1.0;
    timing.fall_swing = bus ? 1 - context_.thresholds.output : 1.0;
    return timing;
}

bool CapacitanceBench::disabled_output(const std::string& pin) const
{
    return pin == cell_.output && cell_.is_three_state();
}

std::vector<std::map<std::string, bool>> CapacitanceBench::side_states(const std::string& pin) const
{
    std::vector<std::map<std::string, bool>> states;
    for (const auto& side : other_input_states(cell_, pin))
        if (pin != cell_.output || evaluate(cell_.three_state, side))
            states.push_back(side);
    return states;
}

SourceState CapacitanceBench::pulse(const CapacitanceSpec& spec, const std::string& pin) const
{
    const double vdd = context_.corner.vdd;
    const Timing time = timing(spec.pin);
    double low = 0, high = 0;
    if (spec.pin == pin) {
        high = vdd;
    } else {
        auto found = spec.side.find(pin);
        low = high = (found != spec.side.end() && found->second) ? vdd : 0.0;
    }
    return SourceState{low, {low, high, time.delay_s, time.ramp_s, time.ramp_s, time.width_s, 2 * time.stop_s}};
}

FixtureState CapacitanceBench::state(const CapacitanceSpec& spec) const
{
    FixtureState state = fixture_.rest();

    // Pulse of the driven pin, flat levels elsewhere
    for (const auto& pin : cell_.inputs)
        state.inputs[pin] = pulse(spec, pin);

    // Output: a load when free, and for a three-state output a holder that drives it
    const bool drives_output = spec.pin == cell_.output;
    state.cload = drives_output ? 0.0 : context_.load_f;
    if (cell_.is_three_state()) {
        state.rz = drives_output ? 1 : 1e20;
        state.z = pulse(spec, cell_.output);
    }
    state.options = context_.options.tran_options;
    return state;
}

std::string CapacitanceBench::control(const CapacitanceSpec& spec) const
{
    const double vdd = context_.corner.vdd;
    const Timing time = timing(spec.pin);
    const std::string source = fixture_.pin_source(spec.pin);
    const double fall_start = time.fall_start_s();
    return ".control\noption " + context_.options.tran_options + " temp=" +
           spice_number(context_.corner.temperature) + "\ntran " + spice_number(time.step_s) + " " +
           spice_number(time.stop_s) + " 0 " + spice_number(time.step_s) + "\n" +
           "meas tran rise_charge integ " + source + "#branch from=0 to=" + spice_number(time.rise_end_s) + "\n" +
           "meas tran fall_charge integ " + source + "#branch from=" + spice_number(fall_start) +
           " to=" + spice_number(time.fall_end_s) + "\n" +
           "let rise_capacitance = -rise_charge/" + spice_number(time.rise_swing * vdd) + "\n" +
           "let fall_capacitance = fall_charge/" + spice_number(time.fall_swing * vdd) + "\n" +
           "print rise_capacitance fall_capacitance\n.endc\n";
}

std::string CapacitanceBench::render(const CapacitanceSpec& spec) const
{
    return fixture_.render(state(spec), control(spec));
}

CapacitanceOutcome CapacitanceBench::solve(const CapacitanceSpec& spec)
{
    CapacitanceOutcome outcome;
    const double vdd = context_.corner.vdd;
    const Timing time = timing(spec.pin);
    const std::string deck = render(spec);
    const std::string source = fixture_.pin_source(spec.pin);
    const std::string label = cell_.name + "_" + spec.pin + "_" + side_label(spec.side);

    // Look the point up
    std::string key;
    if (context_.store && context_.digests) {
        key = cache_key(deck, context_.kit.root, *context_.digests, context_.session->version(),
                        context_.options.tran_options, context_.capacitance_digest);
        CapacitanceOutcome stored;
        auto read = [&](const std::string& text) {
            const auto json = nlohmann::json::parse(text);
            if (auto failure = stored_failure(json)) {
                stored.failure = *failure;
                return;
            }
            stored.rise_f = json.at("rise_f").get<double>();
            stored.fall_f = json.at("fall_f").get<double>();
            if (!(stored.rise_f > 0) || !(stored.fall_f > 0))
                throw std::runtime_error("a capacitance that is not positive");
            stored.ok = true;
        };
        if (read_entry(*context_.store, key, read, context_.rejected)) {
            stored.cached = true;
            ++cache_hits_;
            if (!stored.ok)
                keep_failed_deck(context_, label, deck);
            return stored;
        }
    }

    // Load the circuit at the first miss; a circuit that does not load fails the worker
    Session& session = *context_.session;
    if (!fixture_.loaded())
        fixture_.load(session);

    // Set every element that any point changes
    try {
        if (fixture_.apply(session, state(spec), false))
            ++resets_;
        session.command("delete all");
        session.command("save " + source + "#branch");
    } catch (const std::exception& error) {
        outcome.failure = error.what();
        fixture_.mark_failed();
        keep_failed_deck(context_, label, deck);
        return outcome;
    }

    auto run = session.run("tran " + spice_number(time.step_s) + " " + spice_number(time.stop_s) + " 0 " +
                           spice_number(time.step_s));
    ++transients_;
    outcome.cpu_seconds = run.cpu_seconds;
    cpu_seconds_ += run.cpu_seconds;
    if (!run.ok) {
        outcome.failure = run.failure;
    } else {
        auto times = session.vector("time");
        auto current = session.vector(source + "#branch");
        if (!times || !current) {
            outcome.failure = "missing measurement " + source + "#branch";
        } else {
            try {
                const double fall_start = time.fall_start_s();
                outcome.rise_f = -integrate(*times, *current, 0.0, time.rise_end_s) / (time.rise_swing * vdd);
                outcome.fall_f = integrate(*times, *current, fall_start, time.fall_end_s) / (time.fall_swing * vdd);
                if (!std::isfinite(outcome.rise_f) || !std::isfinite(outcome.fall_f) || outcome.rise_f <= 0 ||
                    outcome.fall_f <= 0)
                    outcome.failure = "charge over swing is not positive";
            } catch (const std::exception& error) {
                outcome.failure = error.what();
            }
        }
    }
    session.destroy_plots();

    // Store a failed transient too, so that a rerun does not repeat it
    outcome.ok = outcome.failure.empty();
    if (!run.ok)
        fixture_.mark_failed();
    if (!outcome.ok)
        keep_failed_deck(context_, label, deck);
    if (context_.store && !key.empty())
        context_.store->put(key,
                            outcome.ok ? nlohmann::json{{"rise_f", outcome.rise_f}, {"fall_f", outcome.fall_f}}.dump()
                                       : nlohmann::json{{"failure", outcome.failure}}.dump(),
                            *context_.digests);
    return outcome;
}

PinCapacitance CapacitanceBench::measure(const std::string& pin)
{
    PinCapacitance result;
    result.pin = pin;
    for (const auto& side : side_states(pin)) {
        SideStateCapacitance state;
        state.side = side;
        auto outcome = solve(CapacitanceSpec{pin, side});
        state.ok = outcome.ok;
        state.failure = outcome.failure;
        state.rise_f = outcome.rise_f;
        state.fall_f = outcome.fall_f;
        result.states.push_back(state);
    }
    // Z rises with its heaviest quiet state, as an input does. Its fall takes the mean, because the largest
    // falling charge over-loads a falling bus, even one whose quiet state gives that charge.
    if (disabled_output(pin))
        pick_capacitance(result, SideStateRule::largest, SideStateRule::mean);
    else
        pick_capacitance(result);
    return result;
}

}  // namespace ugli
