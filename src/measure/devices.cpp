// One-transistor sweeps of the stack studies
#include "measure/devices.h"

#include <cmath>
#include <fstream>
#include <optional>
#include <tuple>
#include <sstream>
#include <stdexcept>

#include "cache/digest.h"
#include "cache/store.h"
#include "deck/template.h"
#include "io/output.h"
#include "kit/netlist.h"
#include "measure/bench.h"
#include "ngspice/session.h"

namespace ugli {

namespace {

// A size parameter of an instance line, w=650000u or w=0.65, in the kit's microns
double size_um(const std::string& line, const std::string& name)
{
    std::istringstream words(line);
    std::string word;
    while (words >> word) {
        const std::string lower = lowercase(word);
        if (lower.compare(0, name.size() + 1, name + "=") != 0)
            continue;
        std::string value = lower.substr(name.size() + 1);
        double scale = 1;
        if (!value.empty() && value.back() == 'u') {
            value.pop_back();
            scale = 1e-6;
        }
        char* end = nullptr;
        const double number = std::strtod(value.c_str(), &end);
        if (value.empty() || *end != '\0' || !(number > 0))
            throw std::runtime_error("cannot read " + name + " from '" + line + "'");
        return number * scale;
    }
    throw std::runtime_error("no " + name + " in '" + line + "'");
}

// Terminals and size of every kit transistor of a subcircuit
std::vector<std::pair<TransistorTerminals, DeviceSize>> sized_transistors(const Subcircuit& subcircuit)
{
    std::vector<std::pair<TransistorTerminals, DeviceSize>> transistors;
    for (const auto& line : subcircuit.lines) {
        std::istringstream words(line);
        std::string name, drain, gate, source, bulk, model;
        if (!(words >> name >> drain >> gate >> source >> bulk >> model) || std::tolower(name[0]) != 'x')
            continue;
        TransistorTerminals terminals{name, drain, gate, source, bulk, model};
        DeviceSize size;
        size.model = model;
        size.n_type = n_channel(terminals);
        size.w_um = size_um(line, "w");
        size.l_um = size_um(line, "l");
        transistors.emplace_back(terminals, size);
    }
    return transistors;
}

const std::vector<std::string> sweep_names{"vgs", "vds", "vsb"};

}  // namespace

std::vector<DeviceSize> stack_device_sizes(const Kit& kit)
{
    const std::vector<std::tuple<std::string, std::string, std::string, bool>> stacks{
        {"nand3_1", "Y", "VGND", true}, {"nor4_1", "Y", "VPWR", false}};
    std::vector<DeviceSize> sizes;
    for (const auto& [cell, output, rail, n_type] : stacks) {
        const auto subcircuit = read_subcircuit(kit.netlist, kit.prefix + cell);
        const auto transistors = sized_transistors(subcircuit);
        std::vector<TransistorTerminals> terminals;
        for (const auto& [transistor, size] : transistors)
            terminals.push_back(transistor);
        const auto chain = stack_chain(terminals, output, rail, n_type);

        // Every device of the stack must share one model and size
        std::optional<DeviceSize> stack_size;
        for (const auto& device : chain)
            for (const auto& [transistor, size] : transistors) {
                if (transistor.path != device.path)
                    continue;
                if (!stack_size) {
                    stack_size = size;
                } else if (size.model != stack_size->model || std::fabs(size.w_um - stack_size->w_um) > 1e-9 ||
                           std::fabs(size.l_um - stack_size->l_um) > 1e-9) {
                    throw std::runtime_error(cell + "'s " + (n_type ? "NMOS" : "PMOS") +
                                             " stack mixes models or sizes, so no one device stands for it");
                }
            }
        stack_size->source = cell + "'s " + (n_type ? "NMOS" : "PMOS") + " stack";
        sizes.push_back(*stack_size);
    }
    return sizes;
}

SubthresholdModel device_model(const DeviceParameters& device, double vdd_v)
{
    SubthresholdModel model;
    model.swing_v = device.swing.value;
    model.eta = device.eta.value;
    model.k_gamma = device.k_gamma.value;
    model.vt_v = std::fabs(device.vth_v);
    model.vdd_v = vdd_v;
    check_model(model, "the lecture's model with the parameters of " + device.device.model);
    return model;
}

DeviceBench::DeviceBench(DeviceContext& context, std::vector<DeviceSize> devices)
    : context_(context), devices_(std::move(devices))
{
    if (devices_.empty())
        throw std::runtime_error("a device bench needs at least one device");
}

std::string DeviceBench::path(std::size_t device) const
{
    const auto& size = devices_.at(device);
    const std::string name = "d" + std::to_string(device);
    return size.subcircuit ? "m.x" + name + ".m" + lowercase(size.model) : "m" + name;
}

std::map<std::string, double> DeviceBench::levels(std::size_t device, const Bias& bias) const
{
    const double vdd = context_.corner.vdd;
    const bool n_type = devices_.at(device).n_type;
    const double sense = n_type ? 1 : -1;
    const double rail = n_type ? 0 : vdd;
    const std::string index = std::to_string(device);
    return {{"vs" + index, rail},
            {"vg" + index, rail + sense * bias.vgs},
            {"vd" + index, rail + sense * bias.vds},
            {"vb" + index, rail - sense * bias.vsb}};
}

std::string DeviceBench::circuit(const std::map<std::string, double>& levels) const
{
    std::string text = "* UGLI devices at " + context_.corner.name + "\n" + context_.models_line + "\n.temp " +
                       spice_number(context_.corner.temperature) + "\n.options " + context_.plan.options + "\n";
    for (std::size_t device = 0; device < devices_.size(); ++device) {
        const auto& size = devices_[device];
        const std::string index = std::to_string(device);
        const std::string nets = " d" + index + " g" + index + " s" + index + " b" + index + " ";
        if (size.subcircuit)
            text += "Xd" + index + nets + size.model + " w=" + spice_number(size.w_um) + " l=" +
                    spice_number(size.l_um) + "\n";
        else
            text += "Md" + index + nets + size.model + " w=" + spice_number(size.w_um * 1e-6) + " l=" +
                    spice_number(size.l_um * 1e-6) + "\n";
        for (const char* terminal : {"d", "g", "s", "b"}) {
            const std::string source = std::string("v") + terminal + index;
            text += "V" + std::string(terminal) + index + " " + terminal + index + " 0 " +
                    spice_number(levels.at(source)) + "\n";
        }
    }
    return text;
}

std::map<std::string, double> DeviceBench::rest_levels() const
{
    std::map<std::string, double> rest;
    for (std::size_t device = 0; device < devices_.size(); ++device)
        for (const auto& [source, level] : levels(device, Bias{}))
            rest[source] = level;
    return rest;
}

std::string DeviceBench::text() const
{
    return circuit(rest_levels()) + ".end\n";
}

std::map<std::string, double> DeviceBench::sweep_levels(std::size_t device, const std::string& swept) const
{
    // Every other device rests, and this one holds the sweep's fixed bias
    auto all = rest_levels();
    Bias bias;
    if (swept != "vds")
        bias.vds = context_.corner.vdd;
    for (const auto& [source, level] : levels(device, bias))
        all[source] = level;
    return all;
}

std::string DeviceBench::analysis(std::size_t device, const std::string& swept) const
{
    const auto& plan = context_.plan;
    const double vdd = context_.corner.vdd;
    const double sense = devices_.at(device).n_type ? 1 : -1;
    const double rail = devices_.at(device).n_type ? 0 : vdd;
    const std::string index = std::to_string(device);

    // Sweep one source in the NMOS sense; vds runs down from VDD so that VDD is a point
    std::string source;
    double start = 0, stop = 0, step = 0;
    if (swept == "vgs") {
        source = "vg" + index;
        start = rail + sense * plan.swing_from_v;
        stop = rail + sense * plan.swing_to_v;
        step = sense * plan.step_v;
    } else if (swept == "vds") {
        source = "vd" + index;
        start = rail + sense * vdd;
        stop = rail + sense * plan.eta_from_v;
        step = -sense * plan.step_v;
    } else if (swept == "vsb") {
        source = "vb" + index;
        start = rail;
        stop = rail - sense * plan.k_gamma_to_v;
        step = -sense * plan.step_v;
    } else {
        throw std::runtime_error("no sweep of " + swept);
    }
    return "dc " + source + " " + spice_number(start) + " " + spice_number(stop) + " " + spice_number(step);
}

std::vector<std::string> DeviceBench::saved(std::size_t device) const
{
    const std::string index = std::to_string(device);
    return {"v(d" + index + ")", "v(g" + index + ")", "v(s" + index + ")", "v(b" + index + ")",
            transistor_vector(path(device), "id"), transistor_vector(path(device), "vth")};
}

std::string DeviceBench::control(std::size_t device, const std::string& swept) const
{
    std::string vectors;
    for (const auto& name : saved(device))
        vectors += " " + name;
    return ".control\nset num_threads=1\nsave" + vectors + "\n" + analysis(device, swept) + "\nprint" + vectors +
           "\n.endc\n";
}

std::string DeviceBench::render(std::size_t device, const std::string& swept) const
{
    return circuit(sweep_levels(device, swept)) + control(device, swept) + ".end\n";
}

DeviceSweep DeviceBench::sweep(std::size_t device, const std::string& swept)
{
    const std::string deck = render(device, swept);
    const std::string label = devices_.at(device).model + "_" + swept;
    DeviceSweep result;
    result.swept = swept;

    // Look the sweep up before anything is loaded
    std::string key;
    if (context_.store && context_.digests && context_.session) {
        key = cache_key(deck, context_.base_dir, *context_.digests, context_.session->version(),
                        context_.plan.options, context_.measurement_digest);
        auto read = [&](const std::string& text) {
            const auto json = nlohmann::json::parse(text);
            auto bias = json.at("bias_v").get<std::vector<double>>();
            auto current = json.at("id_a").get<std::vector<double>>();
            auto threshold = json.at("vth_v").get<std::vector<double>>();
            if (bias.empty() || current.size() != bias.size() || threshold.size() != bias.size())
                throw std::runtime_error("the stored vectors are empty or differ in length");
            result.bias_v = std::move(bias);
            result.id_a = std::move(current);
            result.vth_v = std::move(threshold);
        };
        if (read_entry(*context_.store, key, read, context_.rejected)) {
            ++cache_hits_;
            return result;
        }
    }
    if (!context_.session)
        throw std::runtime_error("no session to run the " + label + " sweep in");
    Session& session = *context_.session;

    auto fail = [&](const std::string& why) {
        keep_failed_deck(context_.run_dir, label, deck);
        throw std::runtime_error("the " + label + " sweep failed: " + why);
    };
    try {
        if (!loaded_) {
            session.load(text());
            loaded_ = true;
        }

        // Set every source, then run the one sweep
        session.command("delete all");
        for (const auto& [source, level] : sweep_levels(device, swept))
            session.command("alter " + source + " dc = " + spice_number(level));
        for (const auto& line : command_lines("save", saved(device)))
            session.command(line);
    } catch (const std::exception& error) {
        fail(error.what());
    }
    auto run = session.run(analysis(device, swept));
    ++sweeps_;
    if (!run.ok)
        fail(run.failure);

    // Read back, each vector the sweep's length
    const std::string index = std::to_string(device);
    auto read = [&](const std::string& name) {
        auto value = session.vector(name);
        if (!value)
            fail("missing vector " + name);
        for (double number : *value)
            if (!std::isfinite(number))
                fail("vector " + name + " holds a value that is not a number");
        return *value;
    };
    const auto drain = read("d" + index), gate = read("g" + index), source = read("s" + index),
               bulk = read("b" + index);
    result.id_a = read(transistor_vector(path(device), "id"));
    result.vth_v = read(transistor_vector(path(device), "vth"));
    const std::size_t count = gate.size();
    for (const auto* values : std::initializer_list<const std::vector<double>*>{&drain, &source, &bulk, &result.id_a,
                                                                                &result.vth_v})
        if (values->size() != count)
            fail("the vectors of the sweep differ in length");
    const double sense = devices_.at(device).n_type ? 1 : -1;
    for (std::size_t point = 0; point < count; ++point)
        result.bias_v.push_back(swept == "vgs"   ? sense * (gate[point] - source[point])
                                : swept == "vds" ? sense * (drain[point] - source[point])
                                                 : sense * (source[point] - bulk[point]));
    session.destroy_plots();

    if (!key.empty())
        context_.store->put(key,
                            nlohmann::json{{"bias_v", result.bias_v}, {"id_a", result.id_a}, {"vth_v", result.vth_v}}
                                .dump(),
                            *context_.digests);
    return result;
}

DeviceParameters DeviceBench::measure(std::size_t device)
{
    DeviceParameters parameters;
    parameters.device = devices_.at(device);
    const auto& plan = context_.plan;
    const double vdd = context_.corner.vdd;
    try {
        const auto gate = sweep(device, "vgs");
        const auto drain = sweep(device, "vds");
        const auto body = sweep(device, "vsb");

        // Ioff and vth at vgs = 0, vds = VDD, vsb = 0, a point of the vgs sweep
        bool found = false;
        for (std::size_t point = 0; point < gate.bias_v.size(); ++point)
            if (std::fabs(gate.bias_v[point]) < 1e-9) {
                parameters.ioff_a = gate.id_a[point];
                parameters.vth_v = gate.vth_v[point];
                found = true;
            }
        if (!found)
            throw std::runtime_error("the vgs sweep has no point at vgs = 0");
        if (!(parameters.ioff_a > 0))
            throw std::runtime_error("Ioff is " + spice_number(parameters.ioff_a) + " A, not a positive current");

        parameters.swing = fit_sweep("swing", gate.bias_v, gate.id_a, plan.swing_from_v, plan.swing_to_v);
        parameters.eta = fit_sweep("eta", drain.bias_v, drain.id_a, plan.eta_from_v, vdd, parameters.swing.value);
        parameters.k_gamma = fit_sweep("k_gamma", body.bias_v, body.id_a, 0, plan.k_gamma_to_v, parameters.swing.value);
        parameters.ok = true;
    } catch (const StoreError&) {
        throw;
    } catch (const std::exception& error) {
        parameters.failure = error.what();
    }
    return parameters;
}

NLOHMANN_DEFINE_TYPE_NON_INTRUSIVE_WITH_DEFAULT(SweepFit, parameter, swept, from_v, to_v, points, slope, value,
                                                decades, worst_residual)
NLOHMANN_DEFINE_TYPE_NON_INTRUSIVE_WITH_DEFAULT(DeviceSize, model, n_type, w_um, l_um, subcircuit, source)
NLOHMANN_DEFINE_TYPE_NON_INTRUSIVE_WITH_DEFAULT(DeviceParameters, device, ioff_a, vth_v, swing, eta, k_gamma, ok,
                                                failure)
NLOHMANN_DEFINE_TYPE_NON_INTRUSIVE_WITH_DEFAULT(DeviceStudy, kit, corner, section, vdd, temperature,
                                                ngspice_version, run, options, model_digests, circuit_loads, sweeps,
                                                cache_hits, cache_rejected, devices, ok)

DeviceStudy read_device_study(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw InputError("cannot read device study " + path);
    try {
        return nlohmann::json::parse(in).get<DeviceStudy>();
    } catch (const nlohmann::json::exception& error) {
        throw InputError("garbled device study " + path + ": " + error.what());
    }
}

void write_device_study(const DeviceStudy& study, const std::string& path)
{
    write_atomically(path, nlohmann::json(study).dump(1) + "\n");
}

}  // namespace ugli
