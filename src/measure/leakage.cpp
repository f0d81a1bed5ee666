// Leakage operating points with gmin continuation
#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>

#include <nlohmann/json.hpp>

#include "cache/digest.h"
#include "cache/store.h"
#include "kit/netlist.h"
#include "measure/bench.h"
#include "ngspice/session.h"

namespace ugli {

namespace {

std::string input_source(const std::string& pin)
{
    return "vin_" + lowercase(pin);
}

std::string parameter_name(std::size_t index)
{
    return "ns_" + std::to_string(index);
}

std::string node_vector(const std::string& node, const std::string& output)
{
    return node == output ? lowercase(node) : "xdut." + lowercase(node);
}

std::string hold_label(const std::string& hold)
{
    return hold.empty() ? "free" : "z" + hold;
}

}  // namespace

std::string SolverOptions::op_line(double gmin) const
{
    return "gmin=" + spice_number(gmin) + " abstol=" + spice_number(abstol) + " reltol=" + spice_number(reltol) +
           " itl1=" + std::to_string(iteration_limit);
}

bool gmin_change_accepted(double written_w, double next_w)
{
    const double change = std::fabs(next_w - written_w);
    const double limit = std::max(0.01 * std::fabs(written_w), 1e-15);
    return change < limit;
}

double balance_limit(const std::map<std::string, double>& currents, int node_count, double gmin, double vdd)
{
    double largest = 0;
    for (const auto& [name, current] : currents)
        largest = std::max(largest, std::fabs(current));
    return node_count * gmin * vdd + 1e-3 * largest;
}

double delivered_power(const std::map<std::string, double>& currents, const std::map<std::string, double>& volts)
{
    double power = 0;
    for (const auto& [name, current] : currents) {
        auto found = volts.find(name);
        if (found == volts.end())
            throw std::runtime_error("no voltage for source " + name);
        power -= found->second * current;
    }
    return power;
}

std::string judge_step(GminStep& step, const std::map<std::string, double>& currents,
                       const std::map<std::string, double>& volts, int node_count, double vdd)
{
    double sum = 0;
    for (const auto& [name, current] : currents)
        sum += current;
    step.imbalance_a = sum;
    step.balance_limit_a = balance_limit(currents, node_count, step.gmin, vdd);
    step.power_w = delivered_power(currents, volts);
    if (!(step.power_w > 0))
        return "delivered power " + spice_number(step.power_w) + " W is not positive";
    if (std::fabs(sum) > step.balance_limit_a)
        return "source currents do not balance: sum " + spice_number(sum) + " A against " +
               spice_number(step.balance_limit_a) + " A";
    return {};
}

LeakageBench::LeakageBench(BenchContext& context, const Cell& cell)
    : context_(context), cell_(cell), template_(DeckTemplate::load(decks_dir() / "leakage.sp"))
{
    const auto subcircuit = read_subcircuit(context_.kit.netlist, context_.kit.prefix + cell_.name);
    nodes_ = subcircuit.internal_nets();
    nodes_.push_back(cell_.output);
}

bool LeakageBench::disabled(const std::map<std::string, bool>& inputs) const
{
    return cell_.is_three_state() && evaluate(cell_.three_state, inputs);
}

std::vector<std::string> LeakageBench::sources() const
{
    std::vector<std::string> names{"vvpwr", "vvpb", "vvgnd", "vvnb"};
    for (const auto& pin : cell_.inputs)
        names.push_back(input_source(pin));
    if (cell_.is_three_state())
        names.push_back("vz");
    return names;
}

std::string LeakageBench::render_with(const LeakageSpec* spec) const
{
    const double vdd = context_.corner.vdd;
    auto values = fixture_values(context_, cell_);
    const double gmin = spec ? spec->gmin : context_.options.written_gmin;
    values["options"] = context_.options.op_line(gmin);

    // Supply and input sources, all moved by the shift
    const double shift = spec ? spec->shift : 0.0;
    values["vdd"] = spice_number(vdd + shift);
    values["vss"] = spice_number(shift);
    std::string inputs;
    for (const auto& pin : cell_.inputs) {
        const double level = spec && spec->inputs.at(pin) ? vdd : 0.0;
        inputs += input_source(pin) + " " + pin + " 0 " + spice_number(level + shift) + "\n";
    }
    values["inputs"] = inputs;

    // Z holder: 1 ohm holds the pin, 1e20 ohm leaves it free (1.8e-20 A at most)
    std::string output;
    if (cell_.is_three_state()) {
        const bool held = spec && !spec->hold.empty();
        const double level = spec && spec->hold == "vdd" ? vdd : 0.0;
        output = "Rz " + cell_.output + " zs " + (held ? "1" : "1e20") + "\nVz zs 0 " + spice_number(level + shift) +
                 "\n";
    }
    values["output"] = output;

    // Node sets carry the previous step's solution
    std::string parameters;
    std::string nodesets;
    for (std::size_t index = 0; index < nodes_.size(); ++index) {
        double volts = 0.5 * vdd;
        if (spec) {
            auto found = spec->nodesets.find(nodes_[index]);
            if (found != spec->nodesets.end())
                volts = found->second;
        }
        parameters += ".param " + parameter_name(index) + "=" + spice_number(volts + shift) + "\n";
        nodesets += ".nodeset v(" + node_vector(nodes_[index], cell_.output) + ")={" + parameter_name(index) + "}\n";
    }
    values["parameters"] = parameters;
    values["nodesets"] = nodesets;

    // Control block of a standalone point
    std::string control;
    if (spec) {
        control = ".control\noption " + context_.options.op_line(spec->gmin) + " temp=" +
                  spice_number(context_.corner.temperature) + "\nop\nprint";
        for (const auto& source : sources())
            control += " " + source + "#branch";
        control += "\nprint";
        for (const auto& node : nodes_)
            control += " v(" + node_vector(node, cell_.output) + ")";
        control += "\n.endc\n";
    }
    values["control"] = control;
    return template_.render(values);
}

std::string LeakageBench::fixture() const
{
    return render_with(nullptr);
}

std::string LeakageBench::render(const LeakageSpec& spec) const
{
    return render_with(&spec);
}

void LeakageBench::load()
{
    context_.session->load(fixture());

    // Count the circuit's nodes, internal body nodes included, for the balance limit
    context_.session->command("option " + context_.options.op_line(1e-15));
    auto outcome = context_.session->run("op");
    if (!outcome.ok)
        throw std::runtime_error("leakage fixture of " + cell_.name + " does not solve: " + outcome.failure);
    node_count_ = context_.session->voltage_count();
    context_.session->destroy_plots();
    if (node_count_ <= static_cast<int>(nodes_.size()))
        throw std::runtime_error("leakage fixture of " + cell_.name + " reports too few nodes");
}

std::map<std::string, double> LeakageBench::source_levels(const std::map<std::string, bool>& inputs,
                                                         const std::string& hold) const
{
    const double vdd = context_.corner.vdd;
    std::map<std::string, double> levels{{"vvpwr", vdd}, {"vvpb", vdd}, {"vvgnd", 0.0}, {"vvnb", 0.0}};
    for (const auto& pin : cell_.inputs)
        levels[input_source(pin)] = inputs.at(pin) ? vdd : 0.0;
    if (cell_.is_three_state())
        levels["vz"] = hold == "vdd" ? vdd : 0.0;
    return levels;
}

StepOutcome LeakageBench::solve(const LeakageSpec& spec)
{
    StepOutcome outcome;
    const double vdd = context_.corner.vdd;
    const std::string deck = render(spec);
    const std::string options = context_.options.op_line(spec.gmin);
    const auto levels = source_levels(spec.inputs, spec.hold);
    const std::string label = cell_.name + "_" + when_string(cell_, spec.inputs) + "_" + hold_label(spec.hold) +
                              "_gmin" + spice_number(spec.gmin) + "_reference" + spice_number(spec.shift);

    // Look the point up
    std::string key;
    if (context_.store && context_.digests) {
        key = cache_key(deck, context_.kit.root, *context_.digests, context_.session->version(), options);
        if (auto stored = context_.store->get(key)) {
            auto json = nlohmann::json::parse(*stored);
            outcome.currents = json.at("currents").get<std::map<std::string, double>>();
            outcome.nodes = json.at("nodes").get<std::map<std::string, double>>();
            outcome.ok = outcome.cached = true;
            ++cache_hits_;
            return outcome;
        }
    }

    // Set every element that any point changes
    Session& session = *context_.session;
    try {
        for (std::size_t index = 0; index < nodes_.size(); ++index) {
            auto found = spec.nodesets.find(nodes_[index]);
            const double value = found == spec.nodesets.end() ? 0.5 * vdd : found->second;
            session.command("alterparam " + parameter_name(index) + "=" + spice_number(value + spec.shift));
        }
        session.command("reset");
        for (const auto& [source, level] : levels)
            session.command("alter " + source + " dc = " + spice_number(level + spec.shift));
        if (cell_.is_three_state())
            session.command(std::string("alter rz = ") + (spec.hold.empty() ? "1e20" : "1"));
        session.command("option " + options + " temp=" + spice_number(context_.corner.temperature));
        session.command("delete all");
        std::string save = "save";
        for (const auto& source : sources())
            save += " " + source + "#branch";
        for (const auto& node : nodes_)
            save += " " + node_vector(node, cell_.output);
        session.command(save);
    } catch (const std::exception& error) {
        outcome.failure = error.what();
        keep_failed_deck(context_, label, deck);
        return outcome;
    }

    // Run and read back
    auto run = session.run("op");
    ++operating_points_;
    outcome.cpu_seconds = run.cpu_seconds;
    cpu_seconds_ += run.cpu_seconds;
    std::string reason;
    if (!run.ok)
        outcome.failure = run.failure;
    else if (stepping_failed(run.output, &reason))
        outcome.failure = "not converged: " + reason;
    if (outcome.failure.empty()) {
        for (const auto& source : sources()) {
            auto value = session.vector(source + "#branch");
            if (!value || value->size() != 1 || !std::isfinite(value->front())) {
                outcome.failure = "missing measurement " + source + "#branch";
                break;
            }
            outcome.currents[source] = value->front();
        }
        for (const auto& node : nodes_) {
            auto value = session.vector(node_vector(node, cell_.output));
            if (!value || value->size() != 1 || !std::isfinite(value->front())) {
                outcome.failure = "missing measurement v(" + node + ")";
                break;
            }
            outcome.nodes[node] = value->front() - spec.shift;
        }
    }
    session.destroy_plots();

    outcome.ok = outcome.failure.empty();
    if (!outcome.ok)
        keep_failed_deck(context_, label, deck);
    else if (context_.store && !key.empty())
        context_.store->stage(key, nlohmann::json{{"currents", outcome.currents}, {"nodes", outcome.nodes}}.dump());
    return outcome;
}

StepResult LeakageBench::step(const std::map<std::string, bool>& inputs, const std::string& hold, double gmin,
                              const std::map<std::string, double>& previous_nodes)
{
    StepResult result;
    result.step.gmin = gmin;
    const double vdd = context_.corner.vdd;
    const auto levels = source_levels(inputs, hold);

    // Solve at each reference in turn, the first from the previous step and
    // each further one from the first solution
    LeakageSpec spec;
    spec.inputs = inputs;
    spec.hold = hold;
    spec.gmin = gmin;
    spec.nodesets = previous_nodes;
    std::vector<StepOutcome> solves;
    std::vector<LeakageSpec> specs;
    for (double reference : context_.options.references) {
        spec.shift = reference * vdd;
        auto outcome = solve(spec);
        specs.push_back(spec);
        if (!outcome.ok) {
            result.failure = "reference " + spice_number(spec.shift) + " V: " + outcome.failure;
            return result;
        }
        if (solves.empty())
            spec.nodesets = outcome.nodes;
        solves.push_back(outcome);
    }
    result.nodes = solves.front().nodes;

    // Take each current from the solve that puts its source nearest 0 V,
    // because a rail's potential sets the arithmetic floor of its branch current
    for (const auto& [source, level] : levels) {
        std::size_t best = 0;
        for (std::size_t index = 1; index < solves.size(); ++index)
            if (std::fabs(level + specs[index].shift) < std::fabs(level + specs[best].shift))
                best = index;
        result.currents[source] = solves[best].currents.at(source);
    }

    // Judge the operating point
    result.failure = judge_step(result.step, result.currents, levels, node_count_, vdd);
    if (!result.failure.empty()) {
        const std::string label = cell_.name + "_" + when_string(cell_, inputs) + "_" + hold_label(hold) +
                                  "_gmin" + spice_number(gmin);
        for (const auto& failed : specs)
            keep_failed_deck(context_, label + "_reference" + spice_number(failed.shift), render(failed));
    }
    result.step.converged = result.failure.empty();
    result.ok = result.step.converged;
    return result;
}

LeakagePoint LeakageBench::measure_point(const std::map<std::string, bool>& inputs, const std::string& hold)
{
    LeakagePoint point;
    point.hold = hold;

    // Continue from gmin 1e-15 down, each step from the previous solution
    std::map<std::string, double> nodes;
    std::map<std::string, double> written_currents;
    double written_power = 0, next_power = 0;
    bool written_found = false, next_found = false;
    for (double gmin : context_.options.gmin_steps) {
        auto result = step(inputs, hold, gmin, nodes);
        point.steps.push_back(result.step);
        if (!result.ok) {
            point.failure = "gmin " + spice_number(gmin) + ": " + result.failure;
            return point;
        }
        nodes = result.nodes;
        if (gmin == context_.options.written_gmin) {
            written_currents = result.currents;
            written_power = result.step.power_w;
            written_found = true;
        } else if (written_found && !next_found) {
            next_power = result.step.power_w;
            next_found = true;
        }
    }
    if (!written_found || !next_found) {
        point.failure = "the gmin steps do not reach past the written gmin";
        return point;
    }

    // Accept the written value against the next step
    point.source_current_a = written_currents;
    point.power_w = written_power;
    point.gmin_change_w = std::fabs(next_power - written_power);
    if (!gmin_change_accepted(written_power, next_power)) {
        point.failure = "gmin change " + spice_number(point.gmin_change_w) + " W exceeds 1% of " +
                        spice_number(written_power) + " W and 1 fW";
        return point;
    }
    point.ok = true;
    return point;
}

LeakageVector LeakageBench::measure(const std::map<std::string, bool>& inputs)
{
    LeakageVector vector;
    vector.inputs = inputs;
    vector.when = when_string(cell_, inputs);
    vector.disabled = disabled(inputs);

    // A disabled output is held at both rails; an enabled one is free
    std::vector<std::string> holds = vector.disabled ? std::vector<std::string>{"0", "vdd"}
                                                     : std::vector<std::string>{""};
    vector.ok = true;
    for (const auto& hold : holds) {
        auto point = measure_point(inputs, hold);
        if (!point.ok) {
            vector.ok = false;
            if (vector.failure.empty())
                vector.failure = (hold.empty() ? "" : "Z at " + hold + ": ") + point.failure;
        } else if (vector.points.empty() || point.power_w > vector.power_w) {
            vector.power_w = point.power_w;
        }
        vector.points.push_back(point);
    }
    if (!vector.ok)
        vector.power_w = 0;
    return vector;
}

}  // namespace ugli
