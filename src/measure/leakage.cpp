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

std::string hold_label(const std::string& hold)
{
    return hold.empty() ? "free" : "z" + hold;
}

std::string setting_text(const SolverSetting& setting)
{
    return "reltol " + spice_number(setting.reltol) + ", abstol " + spice_number(setting.abstol);
}

}  // namespace

std::string SolverOptions::op_line(double gmin, const SolverSetting& setting, const std::string& matrix) const
{
    return "gmin=" + spice_number(gmin) + " abstol=" + spice_number(setting.abstol) +
           " reltol=" + spice_number(setting.reltol) + " itl1=" + std::to_string(iteration_limit) +
           " vntol=1e-6 chgtol=1e-14 " + matrix;
}

std::string SolverOptions::op_text() const
{
    std::string text = "rungs";
    for (const auto& setting : ladder)
        text += (&setting == &ladder.front() ? " " : ", ") + spice_number(setting.reltol) + "/" +
                spice_number(setting.abstol);
    text += " (reltol/abstol), gmin steps";
    for (double gmin : gmin_steps)
        text += " " + spice_number(gmin);
    text += ", written at " + spice_number(written_gmin) + ", itl1=" + std::to_string(iteration_limit) +
            " vntol=1e-6 chgtol=1e-14, linear solver";
    for (const auto& matrix : matrices)
        text += (&matrix == &matrices.front() ? " " : " then ") + matrix;
    return text;
}

bool gmin_change_accepted(double written_w, double next_w)
{
    const double change = std::fabs(next_w - written_w);
    const double limit = std::max(0.01 * std::fabs(written_w), 1e-15);
    return change < limit;
}

GminCheck check_gmin_change(const std::vector<GminStep>& steps, double written_gmin)
{
    GminCheck check;
    auto written = std::find_if(steps.begin(), steps.end(),
                                [&](const GminStep& step) { return step.gmin == written_gmin; });
    if (written == steps.end() || !written->converged || !std::isfinite(written->power_w)) {
        check.failure = "no solved step at the written gmin " + spice_number(written_gmin);
        return check;
    }
    check.written_w = written->power_w;

    // Compare with the next lower gmin, or with the next higher one where the lower has no accepted solve
    const GminStep* compared = nullptr;
    if (written + 1 == steps.end()) {
        check.failure = "the gmin steps do not reach past the written gmin";
        return check;
    }
    if ((written + 1)->converged)
        compared = &*(written + 1);
    else if (written != steps.begin() && (written - 1)->converged)
        compared = &*(written - 1);
    if (!compared || !std::isfinite(compared->power_w)) {
        check.failure = "no solved step beside the written gmin " + spice_number(written_gmin);
        return check;
    }
    check.compared_gmin = compared->gmin;
    check.change_w = std::fabs(compared->power_w - check.written_w);
    if (!gmin_change_accepted(check.written_w, compared->power_w))
        check.failure = "gmin change " + spice_number(check.change_w) + " W from gmin " +
                        spice_number(compared->gmin) + " exceeds 1% of " + spice_number(check.written_w) +
                        " W and 1 fW";
    return check;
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
                       const std::map<std::string, double>& volts, const StepRules& rules)
{
    double sum = 0;
    for (const auto& [name, current] : currents)
        sum += current;
    step.imbalance_a = sum;
    step.balance_limit_a = balance_limit(currents, rules.node_count, step.gmin, rules.vdd);
    step.power_w = delivered_power(currents, volts);
    if (!(step.power_w > 0))
        return "delivered power " + spice_number(step.power_w) + " W is not positive";
    if (std::fabs(sum) > step.balance_limit_a)
        return "source currents do not balance: sum " + spice_number(sum) + " A against " +
               spice_number(step.balance_limit_a) + " A";

    // A converged input draws no DC current where the cards model no gate current
    if (!rules.gate_current_modelled) {
        const double limit = rules.input_limit_over_gmin * step.gmin * rules.vdd;
        for (const auto& source : rules.input_sources) {
            auto found = currents.find(source);
            if (found == currents.end())
                throw std::runtime_error("no current for input source " + source);
            if (std::fabs(found->second) > limit)
                return "input source " + source + " carries " + spice_number(found->second) + " A, over " +
                       spice_number(rules.input_limit_over_gmin) + " gmin VDD (" + spice_number(limit) +
                       " A) with no gate current modelled";
        }
    }
    return {};
}

std::string judge_setting(double power_w, double vdd, const SolverSetting& setting, double least_over_abstol)
{
    if (!(vdd > 0) || !std::isfinite(power_w))
        return "power " + spice_number(power_w) + " W at " + spice_number(vdd) + " V gives no delivered current";
    const double current = power_w / vdd;
    const double least = least_over_abstol * setting.abstol;
    if (!(current >= least))
        return "delivered current " + spice_number(current) + " A is under " + spice_number(least_over_abstol) +
               " times abstol " + spice_number(setting.abstol) + " A";
    return {};
}

std::vector<std::string> command_lines(const std::string& command, const std::vector<std::string>& arguments,
                                       std::size_t longest)
{
    std::vector<std::string> lines;
    std::string line;
    for (const auto& argument : arguments) {
        if (!line.empty() && line.size() + 1 + argument.size() > longest) {
            lines.push_back(line);
            line.clear();
        }
        if (line.empty())
            line = command;
        line += " " + argument;
    }
    if (!line.empty())
        lines.push_back(line);
    return lines;
}

std::string transistor_vector(const std::string& path, const std::string& parameter)
{
    return "@" + path + "[" + parameter + "]";
}

std::vector<std::string> transistor_vectors(const std::vector<std::string>& paths)
{
    std::vector<std::string> names;
    for (const auto& path : paths)
        for (const auto& parameter : reading_parameters())
            names.push_back(transistor_vector(path, parameter));
    return names;
}

TransistorReading read_transistor(const Session& session, const std::string& path)
{
    std::map<std::string, double> values;
    for (const auto& parameter : reading_parameters()) {
        auto value = session.vector(transistor_vector(path, parameter));
        if (!value || value->size() != 1)
            throw std::runtime_error("missing measurement " + transistor_vector(path, parameter));
        values[parameter] = value->front();
    }
    return make_reading(values, path);
}

std::string split_refuses_family(const std::string& family)
{
    if (family.rfind("BSIM4", 0) == 0)
        return {};
    return "the split reads BSIM4 cards, and a transistor's card is " + family;
}

bool gate_current_in_card(const std::vector<std::string>& showmod_lines, const std::string& instance)
{
    auto values = listed_values(showmod_lines, "showmod of " + instance, {"igcmod", "igbmod"});
    return values["igcmod"] != 0 || values["igbmod"] != 0;
}

LeakageBench::LeakageBench(BenchContext& context, const Cell& cell, const Fixture& fixture)
    : context_(context), cell_(cell), fixture_(fixture)
{
}

bool LeakageBench::disabled(const std::map<std::string, bool>& inputs) const
{
    return cell_.is_three_state() && evaluate(cell_.three_state, inputs);
}

std::vector<std::string> LeakageBench::input_sources() const
{
    std::vector<std::string> names;
    for (const auto& pin : cell_.inputs)
        names.push_back(Fixture::input_source(pin));
    return names;
}

FixtureState LeakageBench::state(const LeakageSpec& spec) const
{
    const double vdd = context_.corner.vdd;
    FixtureState state = fixture_.rest();

    // Supply and input sources, all moved by the shift
    state.vdd = vdd + spec.shift;
    state.vss = spec.shift;
    for (const auto& pin : cell_.inputs) {
        const double level = (spec.inputs.at(pin) ? vdd : 0.0) + spec.shift;
        state.inputs[pin].dc = level;
        state.inputs[pin].pulse[0] = state.inputs[pin].pulse[1] = level;
    }

    // Z holder: 1 ohm holds the pin, 1e20 ohm leaves it free (1.8e-20 A at most)
    const double z_level = (spec.hold == "vdd" ? vdd : 0.0) + spec.shift;
    state.z.dc = state.z.pulse[0] = state.z.pulse[1] = z_level;
    state.rz = spec.hold.empty() ? 1e20 : 1;

    // Node sets carry the previous step's solution
    const auto& nodes = fixture_.free_nodes();
    for (std::size_t index = 0; index < nodes.size(); ++index) {
        auto found = spec.nodesets.find(nodes[index]);
        state.nodesets[index] = (found == spec.nodesets.end() ? 0.5 * vdd : found->second) + spec.shift;
    }
    state.options = context_.options.op_line(spec.gmin, spec.setting, spec.matrix);
    return state;
}

std::string LeakageBench::control(const LeakageSpec& spec) const
{
    std::string text = ".control\noption " + context_.options.op_line(spec.gmin, spec.setting, spec.matrix) +
                       " temp=" + spice_number(context_.corner.temperature) + "\nop\nprint";
    for (const auto& source : fixture_.sources())
        text += " " + source + "#branch";
    text += "\nprint";
    for (const auto& node : fixture_.free_nodes())
        text += " v(" + fixture_.node_vector(node) + ")";
    if (spec.read_transistors)
        for (const auto& line : command_lines("print", transistor_vectors(fixture_.transistors())))
            text += "\n" + line;
    return text + "\n.endc\n";
}

std::string LeakageBench::render(const LeakageSpec& spec) const
{
    return fixture_.render(state(spec), control(spec));
}

std::string LeakageBench::facts_text() const
{
    return fixture_.text() + ".control\n* facts: voltage count of an op, showmod igcmod igbmod, show ad as pd ps\n.endc\n";
}

void LeakageBench::read_facts(const std::string& text)
{
    const auto json = nlohmann::json::parse(text);
    const int nodes = json.at("node_count").get<int>();
    const int geometry = json.at("junction_geometry").get<int>();
    auto families = json.at("model_families").get<std::vector<std::string>>();
    const bool gate_current = json.at("gate_current_modelled").get<bool>();
    auto refusal = json.at("split_refusal").get<std::string>();
    if (nodes <= static_cast<int>(fixture_.free_nodes().size()))
        throw std::runtime_error("node count " + std::to_string(nodes) + " is too small");
    if (geometry < static_cast<int>(JunctionGeometry::Drawn) || geometry > static_cast<int>(JunctionGeometry::Mixed))
        throw std::runtime_error("junction geometry " + std::to_string(geometry) + " is unknown");
    if (families.empty())
        throw std::runtime_error("no model family");
    node_count_ = nodes;
    gate_current_modelled_ = gate_current;
    junction_geometry_ = static_cast<JunctionGeometry>(geometry);
    model_families_ = std::move(families);
    split_refusal_ = std::move(refusal);
}

void LeakageBench::prepare()
{
    // Look the facts up before the circuit is needed
    std::string key;
    if (context_.store && context_.digests) {
        key = cache_key(facts_text(), context_.kit.root, *context_.digests, context_.session->version(), "facts",
                        context_.measurement_digest);
        if (read_entry(*context_.store, key, [&](const std::string& text) { read_facts(text); }, context_.rejected)) {
            ++cache_hits_;
            prepared_ = true;
            return;
        }
    }
    Session& session = *context_.session;

    // Count the circuit's nodes, internal body nodes included, for the balance limit
    LeakageSpec rest;
    rest.inputs = input_vectors(cell_).front();
    rest.gmin = context_.options.gmin_steps.front();
    rest.setting = context_.options.ladder.front();
    rest.matrix = context_.options.matrices.front();
    fixture_.apply(session, state(rest));
    session.command("delete all");
    auto outcome = session.run("op");
    ++operating_points_;
    cpu_seconds_ += outcome.cpu_seconds;
    if (!outcome.ok)
        throw std::runtime_error("fixture of " + cell_.name + " does not solve: " + outcome.failure);
    node_count_ = session.voltage_count();
    session.destroy_plots();
    if (node_count_ <= static_cast<int>(fixture_.free_nodes().size()))
        throw std::runtime_error("fixture of " + cell_.name + " reports too few nodes");

    // Gate current is modelled when any card sets igcmod or igbmod
    gate_current_modelled_ = false;
    for (const auto& instance : fixture_.transistors())
        if (gate_current_in_card(session.query("showmod " + instance + " : igcmod igbmod"), instance))
            gate_current_modelled_ = true;

    // Model family and diffusion geometry of every transistor
    const std::vector<std::string> geometry{"ad", "as", "pd", "ps"};
    std::vector<InstanceShow> shows;
    model_families_.clear();
    split_refusal_.clear();
    for (const auto& instance : fixture_.transistors()) {
        shows.push_back(parse_show(session.query("show " + instance + " : ad as pd ps"), instance, geometry));
        const std::string& family = shows.back().family;
        if (std::find(model_families_.begin(), model_families_.end(), family) == model_families_.end())
            model_families_.push_back(family);
        if (split_refusal_.empty())
            split_refusal_ = split_refuses_family(family);
    }
    junction_geometry_ = ugli::junction_geometry(shows);
    prepared_ = true;

    if (!key.empty())
        context_.store->put(key,
                            nlohmann::json{{"node_count", node_count_},
                                           {"gate_current_modelled", gate_current_modelled_},
                                           {"junction_geometry", static_cast<int>(junction_geometry_)},
                                           {"model_families", model_families_},
                                           {"split_refusal", split_refusal_}}
                                .dump(),
                            *context_.digests);
}

std::map<std::string, double> LeakageBench::source_levels(const std::map<std::string, bool>& inputs,
                                                         const std::string& hold) const
{
    const double vdd = context_.corner.vdd;
    std::map<std::string, double> levels{{"vvpwr", vdd}, {"vvpb", vdd}, {"vvgnd", 0.0}, {"vvnb", 0.0}};
    for (const auto& pin : cell_.inputs)
        levels[Fixture::input_source(pin)] = inputs.at(pin) ? vdd : 0.0;
    if (cell_.is_three_state())
        levels["vz"] = hold == "vdd" ? vdd : 0.0;
    return levels;
}

StepOutcome LeakageBench::solve(const LeakageSpec& spec)
{
    StepOutcome outcome;
    const std::string deck = render(spec);
    const std::string options = context_.options.op_line(spec.gmin, spec.setting, spec.matrix);
    const std::string label = cell_.name + "_" + when_string(cell_, spec.inputs) + "_" + hold_label(spec.hold) +
                              "_gmin" + spice_number(spec.gmin) + "_reltol" + spice_number(spec.setting.reltol) +
                              "_abstol" + spice_number(spec.setting.abstol) +
                              "_reference" + spice_number(spec.shift) + "_" + spec.matrix;

    // Look the point up
    std::string key;
    if (context_.store && context_.digests) {
        key = cache_key(deck, context_.kit.root, *context_.digests, context_.session->version(), options,
                        context_.measurement_digest);
        StepOutcome stored;
        auto read = [&](const std::string& text) {
            const auto json = nlohmann::json::parse(text);
            if (auto failure = stored_failure(json)) {
                stored.failure = *failure;
                return;
            }
            stored.currents = json.at("currents").get<std::map<std::string, double>>();
            stored.nodes = json.at("nodes").get<std::map<std::string, double>>();
            for (const auto& source : fixture_.sources())
                if (!stored.currents.count(source))
                    throw std::runtime_error("no current of " + source);
            for (const auto& node : fixture_.free_nodes())
                if (!stored.nodes.count(node))
                    throw std::runtime_error("no voltage of " + node);
            if (spec.read_transistors) {
                stored.transistors = json.at("transistors").get<std::map<std::string, TransistorReading>>();
                for (const auto& path : fixture_.transistors())
                    if (!stored.transistors.count(path))
                        throw std::runtime_error("no reading of " + path);
            }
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
        fixture_.apply(session, state(spec));
        session.command("delete all");
        std::vector<std::string> names;
        for (const auto& source : fixture_.sources())
            names.push_back(source + "#branch");
        for (const auto& node : fixture_.free_nodes())
            names.push_back(fixture_.node_vector(node));
        if (spec.read_transistors) {
            const auto transistors = transistor_vectors(fixture_.transistors());
            names.insert(names.end(), transistors.begin(), transistors.end());
        }
        for (const auto& line : command_lines("save", names))
            session.command(line);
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
        for (const auto& source : fixture_.sources()) {
            auto value = session.vector(source + "#branch");
            if (!value || value->size() != 1 || !std::isfinite(value->front())) {
                outcome.failure = "missing measurement " + source + "#branch";
                break;
            }
            outcome.currents[source] = value->front();
        }
        for (const auto& node : fixture_.free_nodes()) {
            auto value = session.vector(fixture_.node_vector(node));
            if (!value || value->size() != 1 || !std::isfinite(value->front())) {
                outcome.failure = "missing measurement v(" + node + ")";
                break;
            }
            outcome.nodes[node] = value->front() - spec.shift;
        }
    }
    if (outcome.failure.empty() && spec.read_transistors) {
        try {
            for (const auto& path : fixture_.transistors())
                outcome.transistors[path] = read_transistor(session, path);
        } catch (const std::exception& error) {
            outcome.failure = error.what();
        }
    }
    session.destroy_plots();

    // Store a failed solve too, so that a rerun repeats no failed solve
    outcome.ok = outcome.failure.empty();
    if (!outcome.ok)
        keep_failed_deck(context_, label, deck);
    if (context_.store && !key.empty()) {
        nlohmann::json stored{{"failure", outcome.failure}};
        if (outcome.ok) {
            stored = nlohmann::json{{"currents", outcome.currents}, {"nodes", outcome.nodes}};
            if (spec.read_transistors)
                stored["transistors"] = outcome.transistors;
        }
        context_.store->put(key, stored.dump(), *context_.digests);
    }
    return outcome;
}

StepResult LeakageBench::step(const std::map<std::string, bool>& inputs, const std::string& hold, double gmin,
                              const SolverSetting& setting, const std::map<std::string, double>& previous_nodes)
{
    if (!prepared_)
        throw std::logic_error("leakage bench of " + cell_.name + " is used before prepare");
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
    spec.setting = setting;
    spec.nodesets = previous_nodes;
    std::vector<StepOutcome> solves;
    std::vector<LeakageSpec> specs;
    // The transistors are read at the written gmin, from the first solve only
    for (double reference : context_.options.references) {
        spec.shift = reference * vdd;
        spec.read_transistors = solves.empty() && gmin == context_.options.written_gmin;

        // Try each linear solver until one converges
        StepOutcome outcome;
        std::string failures;
        for (const auto& matrix : context_.options.matrices) {
            spec.matrix = matrix;
            outcome = solve(spec);
            if (outcome.ok)
                break;
            failures += (failures.empty() ? "" : "; ") + matrix + ": " + outcome.failure;
        }
        specs.push_back(spec);
        if (!outcome.ok) {
            result.failure = "reference " + spice_number(spec.shift) + " V: " + failures;
            return result;
        }
        if (solves.empty())
            spec.nodesets = outcome.nodes;
        solves.push_back(outcome);
    }
    result.nodes = solves.front().nodes;
    result.transistors = solves.front().transistors;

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
    StepRules rules;
    rules.node_count = node_count_;
    rules.vdd = vdd;
    rules.input_sources = input_sources();
    rules.gate_current_modelled = gate_current_modelled_;
    rules.input_limit_over_gmin = context_.options.input_current_over_gmin;
    result.failure = judge_step(result.step, result.currents, levels, rules);
    if (!result.failure.empty()) {
        const std::string label = cell_.name + "_" + when_string(cell_, inputs) + "_" + hold_label(hold) + "_gmin" +
                                  spice_number(gmin) + "_reltol" + spice_number(setting.reltol) + "_abstol" +
                                  spice_number(setting.abstol);
        for (const auto& failed : specs)
            keep_failed_deck(context_, label + "_reference" + spice_number(failed.shift), render(failed));
    }
    result.step.converged = result.failure.empty();
    result.ok = result.step.converged;
    return result;
}

LeakagePoint LeakageBench::continue_point(const std::map<std::string, bool>& inputs, const std::string& hold,
                                          const SolverSetting& setting)
{
    LeakagePoint point;
    point.hold = hold;
    point.reltol = setting.reltol;
    point.abstol = setting.abstol;

    // Continue from gmin 1e-15 down, each step from the previous solution
    const auto& gmins = context_.options.gmin_steps;
    const auto written = std::find(gmins.begin(), gmins.end(), context_.options.written_gmin);
    std::map<std::string, double> nodes;
    std::map<std::string, double> written_currents;
    std::string check_failure;
    for (double gmin : gmins) {
        auto result = step(inputs, hold, gmin, setting, nodes);
        point.steps.push_back(result.step);
        if (!result.ok) {
            // Stop at a failed step past the written gmin, which the check replaces with the step before it
            if (written != gmins.end() && written + 1 != gmins.end() && gmin == *(written + 1)) {
                check_failure = "gmin " + spice_number(gmin) + ": " + result.failure;
                break;
            }
            point.failure = "gmin " + spice_number(gmin) + ": " + result.failure;
            return point;
        }
        nodes = result.nodes;
        if (gmin == context_.options.written_gmin) {
            written_currents = result.currents;
            point.transistors = result.transistors;
        }
    }

    // Accept the written value against its neighbouring step and the rung's abstol
    const auto check = check_gmin_change(point.steps, context_.options.written_gmin);
    point.source_current_a = written_currents;
    point.power_w = check.written_w;
    point.gmin_change_w = check.change_w;
    point.compared_gmin = check.compared_gmin;
    if (!check.failure.empty()) {
        point.failure = check_failure.empty() ? check.failure : check_failure + "; " + check.failure;
        return point;
    }
    const double written_power = check.written_w;
    point.failure = judge_setting(written_power, context_.corner.vdd, setting,
                                  context_.options.least_current_over_abstol);
    point.ok = point.failure.empty();

    // Split the written power by mechanism; a split that misses is reported, never a failed point
    if (point.ok) {
        point.split = split_leakage(point.transistors, written_power, gate_current_modelled_);
        if (!split_refusal_.empty()) {
            point.split.ok = false;
            point.split.failure = split_refusal_;
        }
    }
    return point;
}

LeakagePoint LeakageBench::measure_point(const std::map<std::string, bool>& inputs, const std::string& hold)
{
    // Climb the ladder until a rung's point passes every rule; each solve resets and sets every element
    std::vector<std::string> attempts;
    LeakagePoint point;
    for (const auto& setting : context_.options.ladder) {
        point = continue_point(inputs, hold, setting);
        if (point.ok)
            break;
        attempts.push_back(setting_text(setting) + ": " + point.failure);
    }
    point.attempts = attempts;
    if (!point.ok)
        point.failure = "no rung of the ladder passes; last " + point.failure;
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
