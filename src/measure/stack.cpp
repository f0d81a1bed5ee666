// Stack studies
#include "measure/stack.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include <toml++/toml.hpp>

#include "deck/template.h"
#include "kit/catalogue.h"

namespace ugli {

void check_model(const SubthresholdModel& model, const std::string& source)
{
    auto refuse = [&](const std::string& why) { throw std::runtime_error(source + ": " + why); };
    if (!(model.swing_v > 0) || !std::isfinite(model.swing_v))
        refuse("the swing S must be a positive number of volts per decade, not " + spice_number(model.swing_v));
    // The node voltages follow from eta, so a model without DIBL has no single solution
    if (!(model.eta > 0) || !std::isfinite(model.eta))
        refuse("eta must be a positive number, not " + spice_number(model.eta));
    if (!(model.k_gamma >= 0) || !std::isfinite(model.k_gamma))
        refuse("k_gamma must be zero or positive, not " + spice_number(model.k_gamma));
    if (!(model.vdd_v > 0) || !std::isfinite(model.vdd_v))
        refuse("VDD must be a positive number of volts, not " + spice_number(model.vdd_v));
    if (!(model.vt_v > 0 && model.vt_v < model.vdd_v))
        refuse("Vt must lie between 0 and VDD, not " + spice_number(model.vt_v));
}

StackSolution solve_stack(const SubthresholdModel& model, const std::vector<bool>& on)
{
    check_model(model, "the subthreshold model");
    if (on.empty())
        throw std::runtime_error("a stack needs at least one device");
    StackSolution solution;
    for (bool state : on)
        solution.off_devices += !state;
    const int off = solution.off_devices;
    if (off == 0)
        throw std::runtime_error("every device of the stack is ON, so no subthreshold current flows");

    // The OFF devices share one stack from the rail up to the top level
    const double top = on.front() ? model.vdd_v - model.vt_v : model.vdd_v;

    // Node j above the rail is a_j E + b_j, E being the exponent every OFF device shares:
    // E = -W(j-1) (1 + eta + k_gamma) + eta W(j) - eta VDD
    const double body = 1 + model.eta + model.k_gamma;
    std::vector<double> a(off + 1, 0.0), b(off + 1, 0.0);
    for (int j = 1; j <= off; ++j) {
        a[j] = (1 + body * a[j - 1]) / model.eta;
        b[j] = (model.eta * model.vdd_v + body * b[j - 1]) / model.eta;
    }
    const double exponent = (top - b[off]) / a[off];
    solution.factor = std::pow(10.0, exponent / model.swing_v);
    std::vector<double> levels(off + 1);
    for (int j = 0; j <= off; ++j)
        levels[j] = a[j] * exponent + b[j];
    levels[off] = top;

    // Each intermediate node sits at the level above the OFF devices below it
    for (std::size_t node = 0; node + 1 < on.size(); ++node) {
        int below = 0;
        for (std::size_t device = node + 1; device < on.size(); ++device)
            below += !on[device];
        solution.nodes_v.push_back(levels[below]);
    }
    return solution;
}

namespace {

// FILE:LINE of a node, for messages about the references
std::string place(const std::string& source, const toml::node& node)
{
    return input_place(source, node.source().begin.line);
}

double model_number(const toml::table& model, const std::string& key, const std::string& source)
{
    const auto* node = model.get(key);
    if (!node)
        throw InputError(place(source, model) + ": [lecture.model] gives no " + key);
    auto value = node->value<double>();
    if (!value || !std::isfinite(*value))
        throw InputError(place(source, *node) + ": [lecture.model] gives " + key +
                         " as something other than a number");
    return *value;
}

// The string entries of an optional table; an entry that is not a string is refused
std::map<std::string, std::string> string_entries(const toml::node* node, const std::string& label,
                                                  const std::string& source)
{
    std::map<std::string, std::string> entries;
    if (!node)
        return entries;
    const auto* table = node->as_table();
    if (!table)
        throw InputError(place(source, *node) + ": " + label + " is not a table");
    for (const auto& [key, node] : *table) {
        auto value = node.value<std::string>();
        if (!value)
            throw InputError(place(source, node) + ": " + label + " gives " + std::string(key.str()) +
                             " as something other than a string");
        entries[std::string(key.str())] = *value;
    }
    return entries;
}

std::map<std::string, PrintedFigure> printed_figures(const toml::node* node, const std::string& label,
                                                     const std::string& source)
{
    std::map<std::string, PrintedFigure> figures;
    if (!node)
        return figures;
    const auto* table = node->as_table();
    if (!table)
        throw InputError(place(source, *node) + ": " + label + " is not a table");
    for (const auto& [key, node] : *table) {
        const std::string name(key.str());
        const auto* entry = node.as_table();
        auto text = entry ? (*entry)["printed"].value<std::string>() : std::nullopt;
        auto where = entry ? (*entry)["where"].value<std::string>() : std::nullopt;
        if (!text || !where)
            throw InputError(place(source, node) + ": " + label + " gives the figure of " + name +
                             " without printed and where");
        char* end = nullptr;
        std::strtod(text->c_str(), &end);
        if (text->empty() || *end != '\0')
            throw InputError(place(source, node) + ": " + label + " gives the figure of " + name + " as '" + *text +
                             "'");
        figures[name] = {*text, *where};
    }
    return figures;
}

std::map<std::string, std::vector<double>> paper_columns(const toml::table& paper, const std::string& key,
                                                         const std::string& source)
{
    const auto* node = paper.get(key);
    const auto* lists = node ? node->as_array() : nullptr;
    if (!lists || lists->empty())
        throw InputError(place(source, node ? *node : paper) + ": [paper] gives no paper." + key);
    std::map<std::string, std::vector<double>> columns;
    int index = 0;
    for (const auto& list : *lists) {
        const auto* values = list.as_array();
        if (!values || values->size() < 3)
            throw InputError(place(source, list) + ": [paper] gives paper." + key +
                             " with a list of fewer than three depths");
        std::vector<double> column;
        for (const auto& value : *values) {
            auto number = value.value<double>();
            if (!number || !(*number > 0) || !std::isfinite(*number))
                throw InputError(place(source, value) + ": [paper] gives paper." + key +
                                 " with a value that is not a positive number");
            column.push_back(*number);
        }
        columns["process " + std::to_string(++index)] = column;
    }
    return columns;
}

}  // namespace

StackReferences read_stack_references(const std::string& text, const std::string& source)
{
    toml::table root;
    try {
        root = toml::parse(text, source);
    } catch (const toml::parse_error& error) {
        const auto& begin = error.source().begin;
        throw InputError(toml_parse_message(source, begin.line, begin.column, error.description()));
    }

    // The lecture's model and where each parameter comes from
    StackReferences references;
    const auto* model = root["lecture"]["model"].as_table();
    if (!model) {
        const auto* node = root["lecture"]["model"].node();
        throw InputError(place(source, node ? *node : root) + ": no [lecture.model] table");
    }
    references.lecture.swing_v = model_number(*model, "swing", source);
    references.lecture.eta = model_number(*model, "eta", source);
    references.lecture.k_gamma = model_number(*model, "k_gamma", source);
    references.lecture.vt_v = model_number(*model, "vt", source);
    references.lecture.vdd_v = model_number(*model, "vdd", source);
    check_model(references.lecture, place(source, *model) + ": [lecture.model]");
    references.lecture_sources = string_entries(root["lecture"]["sources"].node(), "[lecture.sources]", source);
    for (const char* parameter : {"swing", "eta", "k_gamma", "vt", "vdd"})
        if (!references.lecture_sources.count(parameter)) {
            const auto* node = root["lecture"]["sources"].node();
            throw InputError(place(source, node ? *node : root) +
                             ": [lecture.sources] does not say where the lecture gives " + parameter);
        }

    // The lecture's printed figures and notes
    references.printed_factors = printed_figures(root["lecture"]["factors"].node(), "[lecture.factors]", source);
    references.printed_nodes = printed_figures(root["lecture"]["nodes"].node(), "[lecture.nodes]", source);
    references.notes = string_entries(root["lecture"]["notes"].node(), "[lecture.notes]", source);

    // The paper's Table 3
    const auto* paper = root["paper"].as_table();
    if (!paper) {
        const auto* node = root["paper"].node();
        throw InputError(place(source, node ? *node : root) + ": no [paper] table");
    }
    references.paper_subthreshold_na = paper_columns(*paper, "subthreshold_na", source);
    references.paper_gate_na = paper_columns(*paper, "gate_na", source);
    return references;
}

StackReferences load_stack_references(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw InputError("cannot read the stack studies' references " + path);
    std::ostringstream text;
    text << in.rdbuf();
    return read_stack_references(text.str(), path);
}

std::vector<TransistorTerminals> stack_chain(const std::vector<TransistorTerminals>& transistors,
                                             const std::string& from, const std::string& rail, bool n_type)
{
    std::vector<TransistorTerminals> chain;
    std::vector<bool> used(transistors.size(), false);
    std::string net = from;
    while (net != rail) {
        // The one unused device of this type with a diffusion on the net
        int next = -1;
        for (std::size_t index = 0; index < transistors.size(); ++index) {
            const auto& transistor = transistors[index];
            if (used[index] || n_channel(transistor) != n_type)
                continue;
            if (transistor.drain != net && transistor.source != net)
                continue;
            if (next >= 0)
                throw std::runtime_error("net " + net + " branches to two devices, so the stack from " + from +
                                         " to " + rail + " is not one chain");
            next = static_cast<int>(index);
        }
        if (next < 0)
            throw std::runtime_error("no device continues the stack from " + from + " at net " + net);
        used[next] = true;
        const auto& transistor = transistors[next];
        chain.push_back(transistor);
        net = transistor.drain == net ? transistor.source : transistor.drain;
        if (net == from)
            throw std::runtime_error("the stack from " + from + " returns to it");
    }
    return chain;
}

std::vector<StackDevice> stack_states(const std::vector<TransistorTerminals>& chain, bool n_type,
                                      const std::map<std::string, bool>& inputs)
{
    std::vector<StackDevice> stack;
    for (const auto& transistor : chain) {
        auto level = inputs.find(transistor.gate);
        if (level == inputs.end())
            throw std::runtime_error("the gate of " + transistor.path + " is on net " + transistor.gate +
                                     ", which the vector does not drive");
        stack.push_back({transistor, level->second == n_type});
    }
    return stack;
}

std::size_t rail_off_device(const std::vector<StackDevice>& stack)
{
    for (std::size_t index = stack.size(); index-- > 0;)
        if (!stack[index].on)
            return index;
    throw std::runtime_error("every device of the stack is ON, so it has no OFF device");
}

int off_count(const std::vector<StackDevice>& stack)
{
    return static_cast<int>(std::count_if(stack.begin(), stack.end(), [](const StackDevice& device) {
        return !device.on;
    }));
}

namespace {

const TransistorReading& reading_of(const std::map<std::string, TransistorReading>& readings,
                                    const std::string& path)
{
    auto found = readings.find(path);
    if (found == readings.end())
        throw std::runtime_error("no reading of transistor " + path);
    return found->second;
}

// Volts from the rail of one diffusion, and the junction current into it from the well
double terminal_volts(const TransistorReading& reading, bool drain)
{
    return drain ? reading.vds - reading.vbs : -reading.vbs;
}

double junction_into(const TransistorReading& reading, bool drain, bool n_type)
{
    // A PMOS reads in the NMOS sense, so its currents are negated
    return (n_type ? 1.0 : -1.0) * (drain ? reading.ibd : reading.ibs);
}

}  // namespace

MeasuredStack measure_stack(const std::vector<TransistorTerminals>& chain, bool n_type,
                            const std::map<std::string, bool>& inputs,
                            const std::map<std::string, TransistorReading>& readings)
{
    MeasuredStack stack;
    stack.devices = stack_states(chain, n_type, inputs);
    stack.picked = rail_off_device(stack.devices);
    stack.channel_a = reading_of(readings, chain[stack.picked].path).id;

    // Each intermediate node joins one device to the next
    for (std::size_t index = 0; index + 1 < chain.size(); ++index) {
        const auto& upper = chain[index];
        const auto& lower = chain[index + 1];
        std::string net;
        for (const auto* candidate : {&lower.drain, &lower.source})
            if (*candidate == upper.drain || *candidate == upper.source)
                net = *candidate;
        if (net.empty())
            throw std::runtime_error(upper.path + " and " + lower.path + " share no net");
        const auto& lower_reading = reading_of(readings, lower.path);
        stack.nodes_v.push_back(terminal_volts(lower_reading, lower.drain == net));
        double into = 0;
        for (const auto* transistor : {&upper, &lower}) {
            const auto& reading = reading_of(readings, transistor->path);
            if (transistor->drain == net)
                into += junction_into(reading, true, n_type);
            if (transistor->source == net)
                into += junction_into(reading, false, n_type);
        }
        stack.junction_a.push_back(into);
    }
    return stack;
}

std::vector<DepthRow> depth_rows(const std::map<std::string, std::vector<TransistorTerminals>>& nmos_chains,
                                 const std::map<std::string, std::vector<TransistorTerminals>>& pmos_chains)
{
    auto chain_of = [](const std::map<std::string, std::vector<TransistorTerminals>>& chains,
                       const std::string& cell, const char* kind) -> const std::vector<TransistorTerminals>& {
        auto found = chains.find(cell);
        if (found == chains.end())
            throw std::runtime_error(std::string("the stack-depth table needs the ") + kind + " stack of " + cell);
        return found->second;
    };
    auto every = [](const std::vector<TransistorTerminals>& chain, bool level) {
        std::map<std::string, bool> inputs;
        for (const auto& transistor : chain)
            inputs[transistor.gate] = level;
        return inputs;
    };

    // NMOS stacks hold every gate low
    std::vector<DepthRow> rows;
    const std::vector<std::pair<int, std::string>> nmos{{1, "inv_1"}, {2, "nand2_1"}, {3, "nand3_1"}};
    for (const auto& [depth, cell] : nmos)
        rows.push_back({true, depth, cell, every(chain_of(nmos_chains, cell, "NMOS"), false)});

    // PMOS: inv_1 with A high, then nor4_1 with its devices nearest VPWR high and the rest low
    rows.push_back({false, 1, "inv_1", every(chain_of(pmos_chains, "inv_1", "PMOS"), true)});
    const auto& nor4 = chain_of(pmos_chains, "nor4_1", "PMOS");
    for (int depth = 1; depth <= static_cast<int>(nor4.size()); ++depth) {
        auto inputs = every(nor4, false);
        for (int index = 0; index < depth; ++index)
            inputs[nor4[nor4.size() - 1 - index].gate] = true;
        rows.push_back({false, depth, "nor4_1", inputs});
    }
    for (const auto& row : rows)
        check_depth_row(row, row.n_type ? chain_of(nmos_chains, row.cell, "NMOS") : chain_of(pmos_chains, row.cell, "PMOS"));
    return rows;
}

void check_depth_row(const DepthRow& row, const std::vector<TransistorTerminals>& chain)
{
    const int off = off_count(stack_states(chain, row.n_type, row.inputs));
    if (off != row.depth) {
        std::string vector;
        for (const auto& [pin, level] : row.inputs)
            vector += (vector.empty() ? "" : "&") + std::string(level ? "" : "!") + pin;
        throw std::runtime_error(row.cell + " with " + vector + " leaves " + std::to_string(off) + " OFF devices in its " +
                                 (row.n_type ? "NMOS" : "PMOS") + " stack, so it cannot stand on the depth-" +
                                 std::to_string(row.depth) + " row");
    }
}

SweepFit fit_sweep(const std::string& parameter, const std::vector<double>& bias_v,
                   const std::vector<double>& current_a, double from_v, double to_v, double swing_v,
                   double least_decades)
{
    SweepFit fit;
    fit.parameter = parameter;
    fit.swept = parameter == "swing" ? "vgs" : parameter == "eta" ? "vds" : parameter == "k_gamma" ? "vsb" : "";
    if (fit.swept.empty())
        throw std::runtime_error("no sweep fits a parameter named " + parameter);
    fit.from_v = from_v;
    fit.to_v = to_v;
    if (bias_v.size() != current_a.size())
        throw std::runtime_error("the " + fit.swept + " sweep has " + std::to_string(bias_v.size()) + " biases and " +
                                 std::to_string(current_a.size()) + " currents");
    if (parameter != "swing" && !(swing_v > 0))
        throw std::runtime_error(parameter + " needs the swing S, which is not a positive number");

    // Points inside the range, within a rounding of the sweep's steps
    const double slack = 1e-9;
    std::vector<double> x, y;
    for (std::size_t index = 0; index < bias_v.size(); ++index) {
        if (bias_v[index] < from_v - slack || bias_v[index] > to_v + slack)
            continue;
        if (!(current_a[index] > 0) || !std::isfinite(current_a[index]))
            throw std::runtime_error("the " + fit.swept + " sweep gives a channel current of " +
                                     spice_number(current_a[index]) + " A at " + spice_number(bias_v[index]) +
                                     " V, which has no logarithm");
        x.push_back(bias_v[index]);
        y.push_back(std::log10(current_a[index]));
    }
    fit.points = static_cast<int>(x.size());
    if (fit.points < 3)
        throw std::runtime_error("the " + fit.swept + " sweep has " + std::to_string(fit.points) + " points from " +
                                 spice_number(from_v) + " to " + spice_number(to_v) + " V, and a fit needs three");

    // Least-squares line
    double mean_x = 0, mean_y = 0;
    for (std::size_t index = 0; index < x.size(); ++index) {
        mean_x += x[index];
        mean_y += y[index];
    }
    mean_x /= x.size();
    mean_y /= y.size();
    double sxx = 0, sxy = 0;
    for (std::size_t index = 0; index < x.size(); ++index) {
        sxx += (x[index] - mean_x) * (x[index] - mean_x);
        sxy += (x[index] - mean_x) * (y[index] - mean_y);
    }
    if (!(sxx > 0))
        throw std::runtime_error("the " + fit.swept + " sweep has no spread of bias to fit");
    fit.slope = sxy / sxx;
    for (std::size_t index = 0; index < x.size(); ++index)
        fit.worst_residual =
            std::max(fit.worst_residual, std::fabs(y[index] - (mean_y + fit.slope * (x[index] - mean_x))));
    const double low = *std::min_element(x.begin(), x.end());
    const double high = *std::max_element(x.begin(), x.end());
    fit.decades = fit.slope * (high - low);

    // A flat current fits nothing
    if (!(std::fabs(fit.decades) >= least_decades))
        throw std::runtime_error("the channel current changes by " + spice_number(std::fabs(fit.decades)) +
                                 " decades across the " + fit.swept + " sweep, less than " +
                                 spice_number(least_decades) + ", so " + parameter + " cannot be fitted");

    // The current must rise with vgs and vds and fall with vsb
    const bool falls = parameter == "k_gamma";
    if ((fit.slope < 0) != falls)
        throw std::runtime_error(std::string("the channel current ") + (falls ? "rises" : "falls") + " along the " +
                                 fit.swept + " sweep, so " + parameter + " cannot be fitted");
    fit.value = parameter == "swing" ? 1 / fit.slope : parameter == "eta" ? swing_v * fit.slope : -swing_v * fit.slope;
    return fit;
}

}  // namespace ugli
