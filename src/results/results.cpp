// Results file
#include "results/results.h"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <optional>
#include <map>

#include "base/error.h"
#include "io/output.h"
#include "kit/catalogue.h"

namespace ugli {

namespace {

std::string number_text(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.10g", value);
    return text;
}

// The shortest text that reads back as exactly the value, so two values that differ never print alike
std::string exact_number(double value)
{
    char text[32];
    for (int digits = 1; digits <= 17; ++digits) {
        std::snprintf(text, sizeof text, "%.*g", digits, value);
        if (std::strtod(text, nullptr) == value)
            break;
    }
    return text;
}

std::string indexed(const std::string& key, std::size_t index)
{
    return key + "[" + std::to_string(index) + "]";
}

// Label of a part by its name, or by its position when the name is empty
std::string named(const std::string& label, const std::string& name, const std::string& key, std::size_t index)
{
    return name.empty() ? indexed(key, index) : label + " " + name;
}

std::string point_label(const std::string& output, const std::string& hold)
{
    return "point " + (output.empty() ? std::string("output") : output) + (hold.empty() ? " free" : " at " + hold);
}

// Name a table entry by its slew in ns and load in pF, or by its position when the index does not fill the table
std::string entry_label(const std::string& table, const std::vector<double>& slews, const std::vector<double>& loads,
                        std::size_t index, std::size_t size)
{
    if (loads.empty() || size != slews.size() * loads.size())
        return indexed(table, index);
    return table + " slew " + number_text(slews[index / loads.size()] * 1e9) + " ns load " +
           number_text(loads[index % loads.size()] * 1e12) + " pF";
}

// The index_2 field of each table, by the output edge the table belongs to
const std::map<std::string, std::string> table_loads{
    {"cell_rise_s", "rise_loads_f"}, {"rise_transition_s", "rise_loads_f"}, {"rise_delay_s", "rise_loads_f"},
    {"cell_fall_s", "fall_loads_f"}, {"fall_transition_s", "fall_loads_f"}, {"fall_delay_s", "fall_loads_f"}};

// Where the walk through a results document stands
struct Place {
    std::string text;
    std::string key;                      // the field that holds the value walked
    std::string output;                   // the output pin of the cell walked
    const nlohmann::json* arc = nullptr;  // the timing arc walked
};

std::string joined(const std::string& place, const std::string& label)
{
    return place.empty() ? label : place + " " + label;
}

std::string text_field(const nlohmann::json& object, const char* field)
{
    if (!object.is_object() || !object.contains(field) || !object.at(field).is_string())
        return "";
    return object.at(field).get<std::string>();
}

// Numbers of an array, or nothing when an element is not a number
std::optional<std::vector<double>> number_field(const nlohmann::json& object, const char* field)
{
    if (!object.is_object() || !object.contains(field) || !object.at(field).is_array())
        return std::nullopt;
    std::vector<double> numbers;
    for (const auto& element : object.at(field)) {
        if (!element.is_number())
            return std::nullopt;
        numbers.push_back(element.get<double>());
    }
    return numbers;
}

// Label an element of the array under key by the field that names it
std::string element_label(const std::string& key, const nlohmann::json& element, std::size_t index,
                          std::size_t size, const Place& place)
{
    if (key == "cells") {
        const std::string cell = text_field(element, "cell");
        return cell.empty() ? indexed(key, index) : cell;
    }
    if (key == "leakage")
        return named("leakage", text_field(element, "when"), key, index);
    if (key == "pins")
        return named("pin", text_field(element, "pin"), key, index);
    if (key == "timing")
        return named("arc", text_field(element, "pin"), key, index);
    if (key == "points" && element.is_object() && element.contains("hold") && element.at("hold").is_string())
        return point_label(place.output, element.at("hold").get<std::string>());
    if (key == "steps" && element.is_object() && element.contains("gmin") && element.at("gmin").is_number())
        return "gmin step " + number_text(element.at("gmin").get<double>());
    if (key == "states" && element.is_object() && element.contains("side") && element.at("side").is_object()) {
        std::map<std::string, bool> side;
        for (auto level = element.at("side").begin(); level != element.at("side").end(); ++level) {
            if (!level.value().is_boolean())
                return indexed(key, index);
            side[level.key()] = level.value().get<bool>();
        }
        return "side state " + side_label(side);
    }
    const auto table = table_loads.find(key);
    if (table != table_loads.end() && place.arc) {
        const auto slews = number_field(*place.arc, "slews_s");
        const auto loads = number_field(*place.arc, table->second.c_str());
        if (slews && loads)
            return entry_label(key, *slews, *loads, index, size);
    }
    return indexed(key, index);
}

// List every null and every number that is not finite under place
void list_values(const nlohmann::json& value, const Place& place, std::vector<std::string>& found)
{
    if (value.is_null()) {
        found.push_back(place.text + ": null");
        return;
    }
    if (value.is_number_float()) {
        const double number = value.get<double>();
        if (!std::isfinite(number))
            found.push_back(place.text + ": " + number_text(number));
        return;
    }

    // Name an array's elements by their own fields rather than by the array
    if (value.is_array()) {
        for (std::size_t index = 0; index < value.size(); ++index) {
            const auto& element = value[index];
            Place inner = place;
            inner.text = joined(place.text, element_label(place.key, element, index, value.size(), place));
            inner.key.clear();
            if (place.key == "cells")
                inner.output = text_field(element, "output");
            if (place.key == "timing")
                inner.arc = &element;
            list_values(element, inner, found);
        }
        return;
    }

    if (value.is_object())
        for (auto item = value.begin(); item != value.end(); ++item) {
            Place inner = place;
            inner.key = item.key();
            if (!item.value().is_array())
                inner.text = joined(place.text, item.key());
            list_values(item.value(), inner, found);
        }
}

// List every arc that lacks a load list, or whose written lists do not hold one load per external load
std::vector<std::string> load_list_problems(const nlohmann::json& document)
{
    std::vector<std::string> found;
    if (!document.is_object() || !document.contains("cells") || !document.at("cells").is_array())
        return found;
    for (const auto& cell : document.at("cells")) {
        if (!cell.is_object() || !cell.contains("timing") || !cell.at("timing").is_array())
            continue;
        const auto& timing = cell.at("timing");
        for (std::size_t index = 0; index < timing.size(); ++index) {
            const auto& arc = timing[index];
            const std::string place =
                joined(text_field(cell, "cell"), named("arc", text_field(arc, "pin"), "timing", index));
            for (const char* field : {"external_loads_f", "rise_loads_f", "fall_loads_f"})
                if (!arc.is_object() || !arc.contains(field))
                    found.push_back(place + " has no " + field);

            // Leave a list that is not numbers to the conversion, which calls the file garbled
            const auto external = number_field(arc, "external_loads_f");
            for (const char* field : {"rise_loads_f", "fall_loads_f"}) {
                const auto loads = number_field(arc, field);
                if (external && loads && loads->size() != external->size())
                    found.push_back(place + " " + field + " length " + std::to_string(loads->size()) +
                                    ", external_loads_f length " + std::to_string(external->size()));
            }
        }
    }
    return found;
}

void require_finite(std::vector<std::string>& found, const std::string& place, double value)
{
    if (!std::isfinite(value))
        found.push_back(place + ": " + number_text(value));
}

void require_not_negative(std::vector<std::string>& found, const std::string& place, double value)
{
    if (!std::isfinite(value) || value < 0)
        found.push_back(place + ": " + number_text(value));
}

void check_table(std::vector<std::string>& found, const std::string& place, const std::string& table,
                 const TimingArcResult& arc, const std::vector<double>& values, bool delay)
{
    const auto& loads = table_loads.at(table) == "rise_loads_f" ? arc.rise_loads_f : arc.fall_loads_f;
    for (std::size_t index = 0; index < values.size(); ++index) {
        const std::string entry = place + " " + entry_label(table, arc.slews_s, loads, index, values.size());
        // A negative delay is physical and is written: a slow input ramp into a fast, lightly loaded cell
        // takes the output through its 50% point before the input reaches its own
        if (delay)
            require_finite(found, entry, values[index]);
        else
            require_not_negative(found, entry, values[index]);
    }
}

}  // namespace

double CellResult::mean_leakage_w() const
{
    if (leakage.empty())
        return 0;
    double sum = 0;
    for (const auto& vector : leakage)
        sum += vector.power_w;
    return sum / static_cast<double>(leakage.size());
}

NLOHMANN_DEFINE_TYPE_NON_INTRUSIVE_WITH_DEFAULT(TransistorReading, vds, vgs, vbs, id, isub, ibd, ibs, igidl, igisl,
                                                igs, igd, igb, igcs, igcd)
NLOHMANN_DEFINE_TYPE_NON_INTRUSIVE_WITH_DEFAULT(LeakageSplit, channel_w, junction_w, gidl_w, gate_w, total_w,
                                                gate_modelled, summed, ok, failure)
NLOHMANN_DEFINE_TYPE_NON_INTRUSIVE_WITH_DEFAULT(TransistorTerminals, path, drain, gate, source, bulk, model)
NLOHMANN_DEFINE_TYPE_NON_INTRUSIVE_WITH_DEFAULT(GminStep, gmin, power_w, imbalance_a, balance_limit_a, converged)
NLOHMANN_DEFINE_TYPE_NON_INTRUSIVE_WITH_DEFAULT(LeakagePoint, hold, steps, source_current_a, power_w,
                                                gmin_change_w, compared_gmin, reltol, abstol, attempts,
                                                transistors, split, ok,
                                                failure)
NLOHMANN_DEFINE_TYPE_NON_INTRUSIVE_WITH_DEFAULT(LeakageVector, inputs, when, disabled, points, power_w, ok, failure)
NLOHMANN_DEFINE_TYPE_NON_INTRUSIVE_WITH_DEFAULT(SideStateCapacitance, side, rise_f, fall_f, ok, failure)
NLOHMANN_DEFINE_TYPE_NON_INTRUSIVE_WITH_DEFAULT(PinCapacitance, pin, states, rise_f, fall_f, rise_min_f, fall_min_f,
                                                ok, failure)
NLOHMANN_DEFINE_TYPE_NON_INTRUSIVE_WITH_DEFAULT(TimingStateResult, side, output_follows, rise_delay_s,
                                                rise_transition_s, fall_delay_s, fall_transition_s, ok, failure)
NLOHMANN_DEFINE_TYPE_NON_INTRUSIVE_WITH_DEFAULT(TimingArcResult, pin, sense, slews_s, rise_loads_f, fall_loads_f,
                                                external_loads_f, added_slews_s, added_loads_f, states, cell_rise_s,
                                                cell_fall_s, rise_transition_s, fall_transition_s, rise_state,
                                                fall_state, ok, failure)
NLOHMANN_DEFINE_TYPE_NON_INTRUSIVE_WITH_DEFAULT(CellResult, cell, output, leakage, pins, timing, op_cpu_s,
                                                tran_cpu_s, op_count, tran_count, cache_hits, cache_rejected,
                                                circuit_loads, timing_transients, timing_resets,
                                                capacitance_resets, leakage_resets, window_doublings, timing_cpu_s,
                                                gate_current_modelled, junction_geometry, model_families,
                                                transistors, ok, failures)
NLOHMANN_DEFINE_TYPE_NON_INTRUSIVE_WITH_DEFAULT(Manifest, kit, view, corner, section, vdd, temperature,
                                                ngspice_version, op_options, tran_options, model_digests,
                                                netlist_files, netlist_digests, template_digests, kit_header_digest,
                                                index_lists_digest, bench_digest, measurement_digest, run)
NLOHMANN_DEFINE_TYPE_NON_INTRUSIVE_WITH_DEFAULT(CornerResults, manifest, cells)

CornerResults read_results(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw InputError("cannot read results file " + path);
    nlohmann::json document;
    try {
        document = nlohmann::json::parse(in);
    } catch (const nlohmann::json::exception& error) {
        throw InputError("garbled results file " + path + ": " + error.what());
    }

    // Name each null here, because the conversion below reports only a type error without its place
    std::vector<std::string> nulls;
    list_values(document, {}, nulls);
    if (!nulls.empty())
        throw InputError("results file " + path + " holds null, which is how NaN is written to JSON, at:" +
                         listing_text(nulls));

    // Refuse an arc whose load lists are missing or of another length than its external loads, because a
    // missing list would read back as empty
    const auto lists = load_list_problems(document);
    if (!lists.empty())
        throw InputError("results file " + path + " has arcs whose load lists are missing or do not match their "
                         "external loads, at:" + listing_text(lists));

    try {
        return document.get<CornerResults>();
    } catch (const nlohmann::json::exception& error) {
        throw InputError("garbled results file " + path + ": " + error.what());
    }
}

void write_results(const CornerResults& results, const std::string& path)
{
    write_atomically(path, nlohmann::json(results).dump(1) + "\n");
}

std::vector<std::string> manifest_disagreements(const Manifest& manifest, const std::string& kit,
                                                const Corner& corner, const std::string& view)
{
    std::vector<std::string> found;
    auto compare = [&found](const std::string& field, const std::string& results, const std::string& asked) {
        if (results != asked)
            found.push_back("the results have " + field + " " + (results.empty() ? "(empty)" : results) + ", not " +
                            (asked.empty() ? "(empty)" : asked));
    };
    compare("kit", manifest.kit, kit);
    compare("view", manifest.view, view);
    compare("corner", manifest.corner, corner.name);
    compare("section", manifest.section, corner.section);
    if (manifest.vdd != corner.vdd)
        compare("supply", exact_number(manifest.vdd) + " V", exact_number(corner.vdd) + " V");
    if (manifest.temperature != corner.temperature)
        compare("temperature", exact_number(manifest.temperature) + " C", exact_number(corner.temperature) + " C");
    return found;
}

std::vector<std::string> non_finite_values(const CornerResults& results)
{
    std::vector<std::string> found;
    list_values(nlohmann::json(results), {}, found);
    return found;
}

std::vector<std::string> impossible_values(const CornerResults& results)
{
    std::vector<std::string> found;
    for (const auto& cell : results.cells) {
        // Check leakage of each vector and its points
        for (std::size_t index = 0; index < cell.leakage.size(); ++index) {
            const auto& vector = cell.leakage[index];
            if (!vector.ok)
                continue;
            const std::string place = cell.cell + " " + named("leakage", vector.when, "leakage", index);
            require_not_negative(found, place + " power_w", vector.power_w);
            for (const auto& point : vector.points)
                if (point.ok)
                    require_not_negative(found, place + " " + point_label(cell.output, point.hold) + " power_w",
                                         point.power_w);
        }

        // Check capacitance of each pin and side state
        for (std::size_t index = 0; index < cell.pins.size(); ++index) {
            const auto& pin = cell.pins[index];
            if (!pin.ok)
                continue;
            const std::string place = cell.cell + " " + named("pin", pin.pin, "pins", index);
            require_not_negative(found, place + " rise_f", pin.rise_f);
            require_not_negative(found, place + " fall_f", pin.fall_f);
            for (const auto& state : pin.states) {
                if (!state.ok)
                    continue;
                const std::string side = place + " side state " + side_label(state.side);
                require_not_negative(found, side + " rise_f", state.rise_f);
                require_not_negative(found, side + " fall_f", state.fall_f);
            }
        }

        // Check each arc's tables and its states' tables
        for (std::size_t index = 0; index < cell.timing.size(); ++index) {
            const auto& arc = cell.timing[index];
            if (!arc.ok)
                continue;
            const std::string place = cell.cell + " " + named("arc", arc.pin, "timing", index);
            check_table(found, place, "cell_rise_s", arc, arc.cell_rise_s, true);
            check_table(found, place, "cell_fall_s", arc, arc.cell_fall_s, true);
            check_table(found, place, "rise_transition_s", arc, arc.rise_transition_s, false);
            check_table(found, place, "fall_transition_s", arc, arc.fall_transition_s, false);
            for (const auto& state : arc.states) {
                if (!state.ok)
                    continue;
                const std::string side = place + " side state " + side_label(state.side);
                check_table(found, side, "rise_delay_s", arc, state.rise_delay_s, true);
                check_table(found, side, "fall_delay_s", arc, state.fall_delay_s, true);
                check_table(found, side, "rise_transition_s", arc, state.rise_transition_s, false);
                check_table(found, side, "fall_transition_s", arc, state.fall_transition_s, false);
            }
        }
    }
    return found;
}

std::string listing_text(const std::vector<std::string>& entries, std::size_t shown)
{
    std::string text;
    for (std::size_t index = 0; index < entries.size() && index < shown; ++index)
        text += "\n  " + entries[index];
    if (entries.size() > shown)
        text += "\n  and " + std::to_string(entries.size() - shown) + " more";
    return text;
}

std::string side_label(const std::map<std::string, bool>& side)
{
    std::string label;
    for (const auto& [pin, level] : side)
        label += (label.empty() ? "" : "_") + pin + (level ? "1" : "0");
    return label.empty() ? "alone" : label;
}

}  // namespace ugli
