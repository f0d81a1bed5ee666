// Tellegen split of leakage power
#include "measure/split.h"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <stdexcept>

#include "deck/template.h"
#include "measure/stack.h"

namespace ugli {

const std::vector<std::string>& reading_parameters()
{
    static const std::vector<std::string> names{"vds", "vgs", "vbs", "id", "isub", "ibd", "ibs",
                                                "igidl", "igisl", "igs", "igd", "igb", "igcs", "igcd"};
    return names;
}

TransistorReading make_reading(const std::map<std::string, double>& values, const std::string& instance)
{
    auto take = [&](const std::string& name) {
        auto found = values.find(name);
        if (found == values.end())
            throw std::runtime_error("no " + name + " for transistor " + instance);
        if (!std::isfinite(found->second))
            throw std::runtime_error(name + " of transistor " + instance + " is not a number");
        return found->second;
    };
    TransistorReading reading;
    reading.vds = take("vds");
    reading.vgs = take("vgs");
    reading.vbs = take("vbs");
    reading.id = take("id");
    reading.isub = take("isub");
    reading.ibd = take("ibd");
    reading.ibs = take("ibs");
    reading.igidl = take("igidl");
    reading.igisl = take("igisl");
    reading.igs = take("igs");
    reading.igd = take("igd");
    reading.igb = take("igb");
    reading.igcs = take("igcs");
    reading.igcd = take("igcd");
    return reading;
}

TransistorParts transistor_parts(const TransistorReading& r)
{
    const double vbd = r.vbs - r.vds;
    const double vgd = r.vgs - r.vds;
    const double vgb = r.vgs - r.vbs;
    const bool forward = r.vds >= 0;
    TransistorParts parts;

    // Channel and impact ionisation run from the conducting frame's drain
    parts.channel_a = r.id;
    parts.channel_w = std::fabs(r.vds) * r.id + r.isub * (forward ? -vbd : -r.vbs);

    // Junctions, each current from bulk into its diffusion
    parts.junction_w = vbd * r.ibd + r.vbs * r.ibs;

    // GIDL from drain to bulk, GISL from source to bulk
    parts.gidl_w = -vbd * r.igidl - r.vbs * r.igisl;

    // Gate to the overlaps, the channel's two ends and the bulk
    const double to_source = forward ? r.vgs : vgd;
    const double to_drain = forward ? vgd : r.vgs;
    parts.gate_w = r.igs * r.vgs + r.igd * vgd + r.igcs * to_source + r.igcd * to_drain + r.igb * vgb;
    return parts;
}

LeakageSplit split_leakage(const std::map<std::string, TransistorReading>& transistors, double total_w,
                           bool gate_modelled, double limit)
{
    LeakageSplit split;
    split.total_w = total_w;
    split.gate_modelled = gate_modelled;
    if (transistors.empty()) {
        split.failure = "no transistor was read";
        return split;
    }
    if (!(total_w > 0) || !std::isfinite(total_w)) {
        split.failure = "delivered power " + spice_number(total_w) + " W is not a positive number";
        return split;
    }

    // Sum each mechanism over the transistors
    std::string stray_gate;
    for (const auto& [name, reading] : transistors) {
        const auto parts = transistor_parts(reading);
        split.channel_w += parts.channel_w;
        split.junction_w += parts.junction_w;
        split.gidl_w += parts.gidl_w;
        split.gate_w += parts.gate_w;
        if (!gate_modelled && parts.gate_w != 0 && stray_gate.empty())
            stray_gate = name;
    }

    // A card without gate current must read none
    if (!stray_gate.empty()) {
        split.failure = "transistor " + stray_gate + " reads gate current although no card models it";
        return split;
    }
    split.summed = true;
    if (!std::isfinite(split.sum_w())) {
        split.failure = "the parts do not sum to a number";
        return split;
    }
    if (std::fabs(split.sum_w() - total_w) > limit * total_w) {
        std::ostringstream text;
        text << "parts sum to " << spice_number(split.sum_w()) << " W against " << spice_number(total_w)
             << " W delivered (" << spice_number(100 * split.closure()) << "%, limit "
             << spice_number(100 * limit) << "%)";
        split.failure = text.str();
        return split;
    }
    split.ok = true;
    return split;
}

bool n_channel(const TransistorTerminals& transistor)
{
    const std::string model = lowercase(transistor.model);
    if (model.find("nfet") != std::string::npos)
        return true;
    if (model.find("pfet") != std::string::npos)
        return false;
    throw std::runtime_error("transistor " + transistor.path + " of model " + transistor.model +
                             " is neither an nfet nor a pfet");
}

std::vector<std::string> series_stack(const std::vector<TransistorTerminals>& transistors, const std::string& from,
                                      const std::string& rail, bool n_type)
{
    std::vector<std::string> gates;
    for (const auto& transistor : stack_chain(transistors, from, rail, n_type))
        gates.push_back(transistor.gate);
    return gates;
}

namespace {

// First word of a listing line, past the stream name that libngspice puts before every line
bool first_word(std::istringstream& words, std::string& word)
{
    if (!(words >> word))
        return false;
    if (word == "stdout" || word == "stderr")
        return static_cast<bool>(words >> word);
    return true;
}

}  // namespace

std::map<std::string, double> listed_values(const std::vector<std::string>& lines, const std::string& listing,
                                            const std::vector<std::string>& parameters)
{
    std::map<std::string, double> values;
    for (const auto& line : lines) {
        std::istringstream words(line);
        std::string name, value;
        if (!first_word(words, name))
            continue;
        name = lowercase(name);
        if (std::find(parameters.begin(), parameters.end(), name) == parameters.end() || !(words >> value))
            continue;
        char* end = nullptr;
        const double number = std::strtod(value.c_str(), &end);
        if (end == value.c_str() || *end != '\0')
            throw std::runtime_error(listing + " gives " + name + " as '" + value + "'");
        values[name] = number;
    }
    for (const auto& parameter : parameters)
        if (!values.count(parameter))
            throw std::runtime_error(listing + " gives no " + parameter);
    return values;
}

InstanceShow parse_show(const std::vector<std::string>& lines, const std::string& instance,
                        const std::vector<std::string>& parameters)
{
    // The family heads the listing, as in "BSIM4v5: Berkeley Short Channel IGFET Model-4"
    InstanceShow show;
    for (const auto& line : lines) {
        std::istringstream words(line);
        std::string first;
        if (first_word(words, first) && first.size() > 1 && first.back() == ':') {
            show.family = first.substr(0, first.size() - 1);
            break;
        }
    }
    if (show.family.empty())
        throw std::runtime_error("show of " + instance + " names no model family");
    show.values = listed_values(lines, "show of " + instance, parameters);
    return show;
}

JunctionGeometry junction_geometry(const std::vector<InstanceShow>& shows)
{
    if (shows.empty())
        throw std::runtime_error("no transistor to judge the junction geometry by");
    int drawn = 0, bare = 0;
    for (const auto& show : shows) {
        bool all = true, none = true;
        for (const char* name : {"ad", "as", "pd", "ps"}) {
            auto found = show.values.find(name);
            if (found == show.values.end())
                throw std::runtime_error(std::string("junction geometry needs ") + name);
            all = all && found->second > 0;
            none = none && found->second <= 0;
        }
        drawn += all;
        bare += none;
    }
    const int count = static_cast<int>(shows.size());
    return drawn == count ? JunctionGeometry::Drawn : bare == count ? JunctionGeometry::Default
                                                                    : JunctionGeometry::Mixed;
}

std::string junction_geometry_name(JunctionGeometry geometry)
{
    switch (geometry) {
    case JunctionGeometry::Drawn:
        return "drawn";
    case JunctionGeometry::Default:
        return "default";
    case JunctionGeometry::Mixed:
        return "mixed";
    }
    return "mixed";
}

}  // namespace ugli
