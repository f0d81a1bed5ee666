// Cell fixture, failed decks and stored failures
#include <sstream>

#include <nlohmann/json.hpp>

#include "io/output.h"
#include "kit/netlist.h"
#include "measure/bench.h"
#include "ngspice/session.h"

namespace ugli {

namespace {

std::string parameter_name(std::size_t index)
{
    return "ns_" + std::to_string(index);
}

std::string pulse_text(const std::vector<double>& pulse)
{
    std::string text;
    for (double value : pulse)
        text += (text.empty() ? "" : " ") + spice_number(value);
    return text;
}

// A flat pulse at the DC level, for sources that do not switch
std::vector<double> flat_pulse(double level)
{
    return {level, level, 0, 1e-12, 1e-12, 1e-9, 2e-9};
}

std::string source_line(const std::string& name, const std::string& node, const SourceState& source)
{
    return name + " " + node + " 0 DC " + spice_number(source.dc) + " PULSE(" + pulse_text(source.pulse) + ")\n";
}

void require_pulse(const std::string& name, const SourceState& source)
{
    if (source.pulse.size() != 7)
        throw std::logic_error("source " + name + " needs a pulse of seven values");
}

}  // namespace

void keep_failed_deck(const std::filesystem::path& run_dir, const std::string& name, const std::string& deck)
{
    write_atomically(run_dir / "failed" / (name + ".sp"), deck);
}

void keep_failed_deck(const BenchContext& context, const std::string& name, const std::string& deck)
{
    keep_failed_deck(context.run_dir, name, deck);
}

std::optional<std::string> stored_failure(const nlohmann::json& entry)
{
    if (!entry.contains("failure"))
        return std::nullopt;
    auto failure = entry.at("failure").get<std::string>();
    if (failure.empty())
        throw std::runtime_error("a failure without its reason");
    return failure;
}

Fixture::Fixture(const BenchContext& context, const Cell& cell)
    : context_(context), cell_(cell), template_(DeckTemplate::load(decks_dir() / "fixture.sp"))
{
    const auto subcircuit = read_subcircuit(context_.netlist, context_.kit.prefix + cell_.name);
    nodes_ = subcircuit.internal_nets();
    nodes_.push_back(cell_.output);

    // MOS instances are subcircuits of the kit's devices; ngspice names the inner device m<model>
    for (const auto& line : subcircuit.lines) {
        std::istringstream words(line);
        std::vector<std::string> tokens;
        std::string word;
        while (words >> word && word.find('=') == std::string::npos)
            tokens.push_back(word);
        if (tokens.size() == 6 && (tokens[0][0] == 'X' || tokens[0][0] == 'x') &&
            lowercase(tokens[5]).find("fet") != std::string::npos) {
            transistors_.push_back("m.xdut." + lowercase(tokens[0]) + ".m" + lowercase(tokens[5]));
            terminals_.push_back({transistors_.back(), tokens[1], tokens[2], tokens[3], tokens[4], tokens[5]});
        }
    }
    if (transistors_.empty())
        throw InputError("netlist " + context_.netlist.string() + " holds no transistor of " + cell_.name);
}

std::string Fixture::node_vector(const std::string& node) const
{
    return node == cell_.output ? lowercase(node) : "xdut." + lowercase(node);
}

std::string Fixture::input_source(const std::string& pin)
{
    return "vin_" + lowercase(pin);
}

std::vector<std::string> Fixture::source_alters(const std::string& name, const SourceState& source)
{
    require_pulse(name, source);
    return {"alter " + name + " dc = " + spice_number(source.dc),
            "alter @" + name + "[pulse] = [ " + pulse_text(source.pulse) + " ]"};
}

std::string Fixture::pin_source(const std::string& pin) const
{
    return pin == cell_.output ? "vz" : input_source(pin);
}

std::vector<std::string> Fixture::sources() const
{
    std::vector<std::string> names{"vvpwr", "vvpb", "vvgnd", "vvnb"};
    for (const auto& pin : cell_.inputs)
        names.push_back(input_source(pin));
    if (cell_.is_three_state())
        names.push_back("vz");
    return names;
}

std::vector<std::string> Fixture::transistors() const
{
    return transistors_;
}

FixtureState Fixture::rest() const
{
    FixtureState state;
    state.vdd = context_.corner.vdd;
    state.vss = 0;
    for (const auto& pin : cell_.inputs)
        state.inputs[pin] = SourceState{0.0, flat_pulse(0.0)};
    state.z = SourceState{0.0, flat_pulse(0.0)};
    state.rz = 1e20;
    state.cload = context_.load_f;
    state.nodesets.assign(nodes_.size(), 0.5 * context_.corner.vdd);
    state.options = context_.options.tran_options;
    return state;
}

std::string Fixture::render(const FixtureState& state, const std::string& control) const
{
    if (state.nodesets.size() != nodes_.size())
        throw std::logic_error("fixture state of " + cell_.name + " has the wrong number of node sets");

    std::string ports;
    for (const auto& port : cell_.ports)
        ports += (ports.empty() ? "" : " ") + port;
    std::map<std::string, std::string> values{
        {"cell", cell_.name},
        {"corner", context_.corner.name},
        {"models", context_.kit.models.string()},
        {"section", context_.corner.section},
        {"netlist", context_.netlist.string()},
        {"temperature", spice_number(context_.corner.temperature)},
        {"subckt", context_.kit.prefix + cell_.name},
        {"ports", ports},
        {"options", state.options},
        {"vdd", spice_number(state.vdd)},
        {"vss", spice_number(state.vss)},
        {"control", control},
    };

    // Input sources
    std::string inputs;
    for (const auto& pin : cell_.inputs) {
        const auto& source = state.inputs.at(pin);
        require_pulse(pin, source);
        inputs += source_line(input_source(pin), pin, source);
    }
    values["inputs"] = inputs;

    // Output load, and for a three-state output its holder
    std::string output = "Cload " + cell_.output + " 0 " + spice_number(state.cload) + "\n";
    if (cell_.is_three_state()) {
        require_pulse(cell_.output, state.z);
        output += "Rz " + cell_.output + " zs " + spice_number(state.rz) + "\n" + source_line("Vz", "zs", state.z);
    }
    values["output"] = output;

    // Node sets through parameters, so that alterparam reaches them
    std::string parameters, nodesets;
    for (std::size_t index = 0; index < nodes_.size(); ++index) {
        parameters += ".param " + parameter_name(index) + "=" + spice_number(state.nodesets[index]) + "\n";
        nodesets += ".nodeset v(" + node_vector(nodes_[index]) + ")={" + parameter_name(index) + "}\n";
    }
    values["parameters"] = parameters;
    values["nodesets"] = nodesets;
    return template_.render(values);
}

std::string Fixture::text() const
{
    return render(rest(), "");
}

void Fixture::load(Session& session) const
{
    session.load(text());
    loaded_ = true;
    failed_ = false;
    circuit_nodesets_ = rest().nodesets;
}

bool Fixture::apply(Session& session, const FixtureState& state, bool always_reset) const
{
    if (state.nodesets.size() != nodes_.size())
        throw std::logic_error("fixture state of " + cell_.name + " has the wrong number of node sets");
    if (!loaded_)
        load(session);

    // Parameters take effect only through reset, which rebuilds the circuit from the parsed deck. A reset
    // costs more than a short transient, so a point whose node sets the circuit already holds skips it.
    const bool reset = always_reset || failed_ || state.nodesets != circuit_nodesets_;
    if (reset) {
        for (std::size_t index = 0; index < nodes_.size(); ++index)
            session.command("alterparam " + parameter_name(index) + "=" + spice_number(state.nodesets[index]));
        session.command("reset");
        circuit_nodesets_ = state.nodesets;
        failed_ = false;
        ++resets_;
    }

    // Every element, whatever the last point set
    auto set_source = [&](const std::string& name, const SourceState& source) {
        for (const auto& command : source_alters(name, source))
            session.command(command);
    };
    session.command("alter vvpwr dc = " + spice_number(state.vdd));
    session.command("alter vvpb dc = " + spice_number(state.vdd));
    session.command("alter vvgnd dc = " + spice_number(state.vss));
    session.command("alter vvnb dc = " + spice_number(state.vss));
    for (const auto& pin : cell_.inputs)
        set_source(input_source(pin), state.inputs.at(pin));
    session.command("alter cload = " + spice_number(state.cload));
    if (cell_.is_three_state()) {
        session.command("alter rz = " + spice_number(state.rz));
        set_source("vz", state.z);
    }
    session.command("option " + state.options + " temp=" + spice_number(context_.corner.temperature));
    return reset;
}

}  // namespace ugli
