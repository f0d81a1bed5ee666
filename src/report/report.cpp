// Markdown report of one corner
#include "report/report.h"

#include "kit/catalogue.h"
#include "kit/refinement.h"
#include "report/text.h"

#include <nlohmann/json.hpp>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

namespace ugli {

namespace {

std::string state_label(const std::map<std::string, bool>& side)
{
    std::string label;
    for (const auto& [pin, level] : side)
        label += (label.empty() ? "" : " ") + pin + "=" + (level ? "1" : "0");
    return label.empty() ? "none" : label;
}

std::string picoseconds(double seconds)
{
    return format("%.2f", seconds * 1e12);
}

// The four corners of a table as indices: first and last slew by first and last load
std::vector<std::size_t> table_corners(const TimingArcResult& arc)
{
    const std::size_t columns = arc.external_loads_f.size();
    const std::size_t last_row = arc.slews_s.size() - 1;
    return {0, columns - 1, last_row * columns, last_row * columns + columns - 1};
}

// Whether an arc's index carries a three-state output's own Z beside the external load
bool carries_z(const TimingArcResult& arc)
{
    if (!arc.ok || arc.external_loads_f.empty() || arc.rise_loads_f.empty() || arc.fall_loads_f.empty())
        return false;
    const double external = arc.external_loads_f.front();
    return arc.rise_loads_f.front() != external || arc.fall_loads_f.front() != external;
}

std::string corner_values(const std::vector<double>& values, const std::vector<std::size_t>& corners)
{
    std::string text;
    for (std::size_t index : corners)
        text += (text.empty() ? "" : ", ") + picoseconds(values.at(index));
    return text;
}

// Largest difference between side states at one entry and edge, with its entry
struct Spread {
    double seconds = 0;
    double share = 0;
    std::size_t entry = 0;
    std::string edge;
};

Spread largest_spread(const TimingArcResult& arc)
{
    Spread spread;
    const std::size_t entries = arc.cell_rise_s.size();
    for (std::size_t entry = 0; entry < entries; ++entry)
        for (const bool rise : {true, false}) {
            double least = 0, most = 0;
            bool first = true;
            for (const auto& state : arc.states) {
                const double delay = rise ? state.rise_delay_s.at(entry) : state.fall_delay_s.at(entry);
                least = first ? delay : std::min(least, delay);
                most = first ? delay : std::max(most, delay);
                first = false;
            }
            if (most - least > spread.seconds) {
                spread.seconds = most - least;
                spread.share = most != 0 ? (most - least) / std::fabs(most) : 0;
                spread.entry = entry;
                spread.edge = rise ? "rise" : "fall";
            }
        }
    return spread;
}

std::string hold_name(const std::string& hold, const std::string& output)
{
    return output + (hold == "vdd" ? " at VDD" : hold == "0" ? " at 0" : " free");
}

// Part power as an equivalent supply current in fA
std::string part_current(double watts, double vdd)
{
    return femto(watts / vdd);
}

std::string gate_part(const LeakageSplit& split, double vdd)
{
    return split.gate_modelled ? part_current(split.gate_w, vdd) : std::string("not modelled");
}

std::string closure_text(const LeakagePoint& point)
{
    if (!point.ok)
        return "no operating point";
    // Print a closure under half the last digit as zero, never as -0.0000%
    const double percent = 100 * point.split.closure();
    if (point.split.ok)
        return std::fabs(percent) < 5e-5 ? std::string("0.0000%") : format("%+.4f%%", percent);
    if (point.split.summed)
        return "miss, " + format("%+.3f%%", percent);
    return "miss";
}

std::string junction_header(const std::string& geometry)
{
    if (geometry == "default")
        return "junction (fA, BSIM4's default of 1e-14 A per junction, because the netlist has no diffusion geometry)";
    if (geometry == "mixed")
        return "junction (fA, BSIM4's default of 1e-14 A per junction where a transistor has no diffusion geometry)";
    return "junction (fA)";
}

const CellResult* find_cell(const CornerResults& results, const std::string& name)
{
    for (const auto& cell : results.cells)
        if (cell.cell == name)
            return &cell;
    return nullptr;
}

const LeakageVector* find_vector(const CellResult& cell, const std::map<std::string, bool>& inputs)
{
    for (const auto& vector : cell.leakage)
        if (vector.inputs == inputs)
            return &vector;
    return nullptr;
}

// NMOS stack of nand3_1 from its output to VGND
std::vector<std::string> nand3_stack(const CellResult& cell, const std::string& view)
{
    if (cell.transistors.empty())
        throw std::runtime_error("the " + view + " results of " + cell.cell +
                                 " hold no transistor nets; characterise the cell again");
    return series_stack(cell.transistors, cell.output, "VGND", true);
}

std::string setting_name(const LeakagePoint& point)
{
    if (!point.ok)
        return "none";
    return "reltol " + format("%g", point.reltol) + ", abstol " + format("%g", point.abstol);
}

// The step a point's gmin change is taken from, where it is not the next lower gmin
std::string compared_text(const LeakagePoint& point)
{
    if (point.compared_gmin <= 1e-17)
        return {};
    return " from gmin " + format("%g", point.compared_gmin);
}

}  // namespace

std::string split_miss_row(const Manifest& manifest, const CellResult& cell, const LeakageVector& vector,
                           const LeakagePoint& point)
{
    std::string row = "miss:split/" + manifest.view + "/" + manifest.corner + "/" + cell.cell + "/" + vector.when;
    if (!point.hold.empty())
        row += "/" + cell.output + "=" + (point.hold == "vdd" ? "VDD" : "0");
    return row;
}

std::vector<std::string> split_pending_errors(const CornerResults& results, const std::vector<std::string>& rows)
{
    std::vector<std::string> errors;
    std::set<std::string> missed;
    for (const auto& cell : results.cells)
        for (const auto& vector : cell.leakage)
            for (const auto& point : vector.points) {
                const std::string row = split_miss_row(results.manifest, cell, vector, point);
                if (!point.ok || point.split.ok)
                    continue;
                missed.insert(row);
                if (std::find(rows.begin(), rows.end(), row) == rows.end())
                    errors.push_back(row + " is not listed: " + point.split.failure);
            }

    // A row of this view and corner must still name a miss
    const std::string prefix = "miss:split/" + results.manifest.view + "/" + results.manifest.corner + "/";
    for (const auto& row : rows)
        if (row.compare(0, prefix.size(), prefix) == 0 && !missed.count(row))
            errors.push_back(row + " is listed, but no such point misses");
    return errors;
}

std::vector<std::string> read_pending_rows(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw InputError("cannot read pending list " + path);
    std::vector<std::string> rows;
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream words(line);
        std::string row;
        if ((words >> row) && row.front() != '#')
            rows.push_back(row);
    }
    return rows;
}

const std::vector<std::string>& lecture_vectors()
{
    static const std::vector<std::string> vectors{"001", "010", "000", "011", "100", "101"};
    return vectors;
}

std::map<std::string, bool> lecture_inputs(const std::string& bits, const std::vector<std::string>& stack)
{
    if (bits.size() != stack.size())
        throw std::runtime_error("lecture vector " + bits + " has " + std::to_string(bits.size()) +
                                 " bits for a stack of " + std::to_string(stack.size()));
    std::map<std::string, bool> inputs;
    for (std::size_t index = 0; index < bits.size(); ++index) {
        if (bits[index] != '0' && bits[index] != '1')
            throw std::runtime_error("lecture vector " + bits + " is not a bit string");
        inputs[stack[index]] = bits[index] == '1';
    }
    return inputs;
}

namespace {

// The lecture's vectors of nand3_1 in this view and, when given, the other view beside it
std::vector<std::string> lecture_section(std::ostringstream& out, const CornerResults& results,
                                         const CornerResults* other_view)
{
    const double vdd = results.manifest.vdd;
    const std::string view = results.manifest.view;
    out << "### nand3_1 in the lecture's order\n\n";
    const CellResult* cell = find_cell(results, "nand3_1");
    if (!cell) {
        out << "nand3_1 is not in these results, so the lecture's vectors are not given.\n\n";
        return {};
    }
    const auto stack = nand3_stack(*cell, view);

    // The other view's nand3_1 must share the corner and the stack
    const CellResult* other = nullptr;
    std::string other_name;
    if (other_view) {
        other = find_cell(*other_view, "nand3_1");
        other_name = other_view->manifest.view;
        if (!other)
            throw std::runtime_error("the " + other_name + " results hold no nand3_1");
        if (other_name == view)
            throw std::runtime_error("the results to compare are of the same view, " + view);
        if (other_view->manifest.corner != results.manifest.corner)
            throw std::runtime_error("the " + other_name + " results are of corner " + other_view->manifest.corner +
                                     ", not " + results.manifest.corner);
        if (nand3_stack(*other, other_name) != stack)
            throw std::runtime_error("nand3_1's NMOS stack differs between the " + view + " and " + other_name +
                                     " netlists");
    }

    // The lecture's vectors in each view, named by the results' own when
    std::vector<std::string> views{view};
    if (other)
        views.push_back(other_name);
    const std::vector<const CellResult*> cells{cell, other};
    std::vector<std::vector<const LeakageVector*>> rows;
    for (const auto& bits : lecture_vectors()) {
        const auto inputs = lecture_inputs(bits, stack);
        rows.emplace_back();
        std::string when;
        for (std::size_t index = 0; index < views.size(); ++index) {
            rows.back().push_back(find_vector(*cells[index], inputs));
            if (rows.back().back() && when.empty())
                when = rows.back().back()->when;
        }
        const std::string name = (when.empty() ? "" : when + ", ") + "the lecture's " + bits;
        for (std::size_t index = 0; index < views.size(); ++index)
            if (!rows.back()[index] || rows.back()[index]->points.size() != 1)
                throw std::runtime_error("the " + views[index] + " results of nand3_1 hold no single point for " +
                                         name);
    }

    std::string order;
    for (const auto& gate : stack)
        order += (order.empty() ? "" : ", ") + gate;
    out << "The lecture on subthreshold and gate leakage current works the 3-input NAND gate for the vectors 001, "
           "010, 000, 011, 100 and 101. It writes each vector's bits from the top of the NMOS stack, the device at "
           "the output, down to the device at ground. In nand3_1's netlist the NMOS stack runs from "
        << cell->output << " through the devices driven by " << order
        << " to VGND, so the lecture's bits are the inputs " << order << " in that order, and its 001 is "
        << rows.front().front()->when << ".";
    if (other)
        out << " The " << view << " and " << other_name << " views are given side by side. The " << other_name
            << " figures come from `" << other_view->manifest.run << "`.";
    else
        out << " No other view was given to this report, so only the " << view << " view is shown.";
    out << "\n\n";

    // Header, each part of both views side by side
    out << "| lecture | when |";
    for (const char* part : {"total", "channel", "junction", "GIDL", "gate"})
        for (std::size_t index = 0; index < views.size(); ++index) {
            out << " " << part << ", " << views[index] << " (fA";
            if (std::string(part) == "junction" && cells[index]->junction_geometry != "drawn")
                out << ", BSIM4's default of 1e-14 A per junction";
            out << ") |";
        }
    for (const auto& name : views)
        out << " parts against total, " << name << " |";
    out << "\n|---|---|";
    for (std::size_t column = 0; column < 6 * views.size(); ++column)
        out << "---|";
    out << "\n";

    std::vector<std::string> shown;
    for (std::size_t row = 0; row < rows.size(); ++row) {
        std::vector<const LeakagePoint*> points;
        for (const auto* vector : rows[row])
            points.push_back(&vector->points.front());
        shown.push_back(rows[row].front()->when);
        out << "| " << lecture_vectors()[row] << " | " << shown.back() << " |";
        auto cell_text = [&](const LeakagePoint* point, double watts) {
            return point->ok ? part_current(watts, vdd) : std::string("failed");
        };
        for (const auto* point : points)
            out << " " << cell_text(point, point->power_w) << " |";
        for (const auto* point : points)
            out << " " << cell_text(point, point->split.channel_w) << " |";
        for (const auto* point : points)
            out << " " << cell_text(point, point->split.junction_w) << " |";
        for (const auto* point : points)
            out << " " << cell_text(point, point->split.gidl_w) << " |";
        for (const auto* point : points)
            out << " " << (point->ok ? gate_part(point->split, vdd) : std::string("failed")) << " |";
        for (const auto* point : points)
            out << " " << closure_text(*point) << " |";
        out << "\n";
    }
    out << "\n";
    return shown;
}

}  // namespace

KitComparison read_kit_comparison(const std::string& signoff_dir, const std::string& corner)
{
    KitComparison kit;
    kit.source = signoff_dir;

    // The figure and the item from report.json
    const std::string report_path = signoff_dir + "/report.json";
    std::ifstream report_file(report_path);
    if (!report_file)
        throw InputError("cannot read the sign-off report " + report_path);
    try {
        const auto report = nlohmann::json::parse(report_file);
        const std::string figure = "kit_median_error_" + corner + "_extracted_pct";
        kit.median_pct = report.at("figures").at(figure).get<double>();
        bool found = false;
        for (const auto& item : report.at("checks").at("reference").at("items"))
            if (item.at("name").get<std::string>() == corner + "/extracted") {
                kit.status = item.at("status").get<std::string>();
                kit.text = item.at("text").get<std::string>();
                found = true;
            }
        if (!found)
            throw InputError("no reference item " + corner + "/extracted");
    } catch (const nlohmann::json::exception& error) {
        throw InputError("sign-off report " + report_path + " lacks the kit median of " + corner + ": " + error.what());
    }

    // Every compared entry from the CSV
    const std::string csv_path = signoff_dir + "/models/reference." + corner + ".csv";
    std::ifstream csv(csv_path);
    if (!csv)
        throw InputError("cannot read " + csv_path);
    // Read lines with either ending, since the command writes CRLF
    std::string line;
    auto next_line = [&]() {
        if (!std::getline(csv, line))
            return false;
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        return true;
    };
    if (!next_line() || line != "cell,arc,timing_type,table,index,own_ps,kit_ps")
        throw InputError(csv_path + " does not begin with the expected heading");
    int number = 1;
    while (next_line()) {
        ++number;
        std::vector<std::string> fields;
        std::stringstream stream(line);
        std::string field;
        while (std::getline(stream, field, ','))
            fields.push_back(field);
        KitComparison::Entry entry;
        try {
            if (fields.size() != 7)
                throw std::invalid_argument("fields");
            std::size_t used = 0;
            entry.own_ps = std::stod(fields[5], &used);
            if (used != fields[5].size())
                throw std::invalid_argument("own");
            entry.kit_ps = std::stod(fields[6], &used);
            if (used != fields[6].size() || !(entry.kit_ps != 0))
                throw std::invalid_argument("kit");
        } catch (const std::exception&) {
            throw InputError(csv_path + " line " + std::to_string(number) + " is garbled: " + line);
        }
        entry.cell = fields[0];
        entry.arc = fields[1];
        entry.table = fields[3];
        kit.entries.push_back(entry);
    }
    if (kit.entries.empty())
        throw InputError(csv_path + " holds no entry");
    return kit;
}

double median_error_pct(const std::vector<KitComparison::Entry>& entries)
{
    if (entries.empty())
        throw std::runtime_error("a median of no entries");
    std::vector<double> errors;
    for (const auto& entry : entries)
        errors.push_back(std::fabs(entry.own_ps - entry.kit_ps) / std::fabs(entry.kit_ps));
    std::sort(errors.begin(), errors.end());
    const std::size_t middle = errors.size() / 2;
    const double median = errors.size() % 2 ? errors[middle] : 0.5 * (errors[middle - 1] + errors[middle]);
    return 100 * median;
}

double side_state_spread(const PinCapacitance& pin, bool rising)
{
    bool first = true;
    double largest = 0, least = 0;
    for (const auto& state : pin.states) {
        if (!state.ok)
            continue;
        const double value = rising ? state.rise_f : state.fall_f;
        largest = first ? value : std::max(largest, value);
        least = first ? value : std::min(least, value);
        first = false;
    }
    return largest - least;
}

std::string corner_report(const CornerResults& results, const std::string& run_name,
                          const CornerResults* other_view, const DeviceStudy* devices,
                          const StackReferences* references, const KitComparison* kit,
                          const std::string& described, const CheckedTiming* checked, const CheckedPaths* paths)
{
    const Manifest& manifest = results.manifest;
    std::ostringstream out;
    out << "# Leakage, pin capacitance and timing at " << manifest.corner << "\n\n";
    out << "This report was written by `" << run_name << "` from the results of `" << manifest.run << "`. "
        << "The corner is section " << manifest.section << " at " << format("%.2f", manifest.vdd) << " V and "
        << format("%.0f", manifest.temperature) << " C, simulated with " << manifest.ngspice_version
        << " on the " << manifest.view << " netlists of kit " << manifest.kit << "."
        << (described.empty() ? "" : " " + described) << "\n\n";

    // Failed points first, so that nothing is missed
    int failed = 0;
    for (const auto& cell : results.cells)
        failed += static_cast<int>(cell.failures.size());
    out << "## Failed points\n\n";
    if (failed == 0) {
        out << "No point failed.\n\n";
    } else {
        for (const auto& cell : results.cells)
            for (const auto& failure : cell.failures)
                out << "- " << cell.cell << ": " << failure << "\n";
        out << "\n";
    }

    // Cost of the timed probe
    out << "## Simulation cost\n\n";
    out << "Each worker looks every point up in the cache before it simulates, and loads its one circuit, the "
           "cell's fixture, into its own session at the first point that the cache does not hold. A worker whose "
           "points were all stored loads no circuit and runs no analysis. The analyses run are the operating points "
           "and transients simulated, and the cache hits are the points read back instead. A refused entry did not "
           "parse or named another key, and its point was simulated again. CPU seconds are the worker's process "
           "time around each `bg_run`.\n\n";
    out << "| cell | circuit loads | analyses run | operating points | s per operating point | transients | "
           "s per transient | cache hits | entries refused |\n";
    out << "|---|---|---|---|---|---|---|---|---|\n";
    int loads = 0, analyses = 0, hits = 0, refused = 0;
    for (const auto& cell : results.cells) {
        out << "| " << cell.cell << " | " << cell.circuit_loads << " | " << cell.op_count + cell.tran_count << " | "
            << cell.op_count << " | " << (cell.op_count ? format("%.4f", cell.op_cpu_s) : std::string("none run"))
            << " | " << cell.tran_count << " | "
            << (cell.tran_count ? format("%.4f", cell.tran_cpu_s) : std::string("none run")) << " | "
            << cell.cache_hits << " | " << cell.cache_rejected << " |\n";
        loads += cell.circuit_loads;
        analyses += cell.op_count + cell.tran_count;
        hits += cell.cache_hits;
        refused += cell.cache_rejected;
    }
    out << "| all cells | " << loads << " | " << analyses << " | | | | | " << hits << " | " << refused << " |\n";
    out << "\n";

    // Leakage per vector
    out << "## Leakage\n\n";
    out << "Each value is the power delivered by all DC sources at gmin 1e-17. The change is the move to gmin 1e-18, "
           "accepted below 1% or 1 fW. Where the step to 1e-18 has no accepted solve, the change is the move from "
           "gmin 1e-16 under the same limit, and the table names that step. A disabled three-state output is held "
           "at 0 and at VDD, the Liberty value is "
           "the larger, and the current into the output is given for both. Each point is solved on the first rung "
           "of the solver ladder whose point passes every rule, and the rung's reltol and abstol are given. A rung "
           "counts only for a point whose delivered current is at least 100 times its abstol. The ladder is listed "
           "under Manifest.\n\n";
    for (const auto& cell : results.cells) {
        out << "### " << cell.cell << "\n\n";
        // A failed vector has no value, so no mean is given over it
        const auto failed = std::count_if(cell.leakage.begin(), cell.leakage.end(),
                                          [](const LeakageVector& vector) { return !vector.ok; });
        if (failed)
            out << "No mean leakage is given, because " << failed << " of " << cell.leakage.size()
                << " vectors failed.\n\n";
        else
            out << "Mean leakage " << format("%.4g", cell.mean_leakage_w() * 1e12) << " pW over "
                << cell.leakage.size() << " vectors.\n\n";
        out << "Gate current is " << (cell.gate_current_modelled ? "modelled by a card (igcmod or igbmod set)" :
                                         "not modelled by any card (igcmod = igbmod = 0)")
            << ".\n\n";
        // The current into a held output, for three-state cells only
        bool held = false;
        for (const auto& vector : cell.leakage)
            held = held || vector.disabled;
        out << "| when | point | leakage (pW) | gmin change (fW) | "
            << (held ? "current into " + cell.output + " (pA) | " : std::string()) << "reltol / abstol | status |\n";
        out << (held ? "|---|---|---|---|---|---|---|\n" : "|---|---|---|---|---|---|\n");
        for (const auto& vector : cell.leakage) {
            for (const auto& point : vector.points) {
                std::string into_output;
                auto found = point.source_current_a.find("vz");
                if (!point.hold.empty() && found != point.source_current_a.end())
                    into_output = format("%.4g", -found->second * 1e12);
                out << "| " << vector.when << " | " << hold_name(point.hold, cell.output) << " | "
                    << (point.ok ? format("%.5g", point.power_w * 1e12) : std::string("failed")) << " | "
                    << (point.ok ? format("%.3g", point.gmin_change_w * 1e15) + compared_text(point) : std::string(""))
                    << " | "
                    << (held ? into_output + " | " : std::string()) << setting_name(point) << " | "
                    << (point.ok ? "ok" : point.failure) << " |\n";
            }
        }
        out << "\n";
    }

    // Split of every vector by mechanism
    out << "## Leakage split\n\n";
    out << "Each vector's delivered power is split over the cell's transistors by Tellegen's theorem. At gmin 1e-17, "
           "in the solve with the ground rail at 0 V, the bench reads every transistor's BSIM4 operating point and "
           "forms four parts: the channel part (the channel current across vds, which is the subthreshold current "
           "of an OFF device, with the impact-ionisation current), the junction part (both diffusion junctions, "
           "each with its gmin conductance), the GIDL part (GIDL at the drain and GISL at the source) and the "
           "gate-tunnelling part. Each part is given as an equivalent supply current, its power over VDD. The parts "
           "must sum to the delivered power within 1%. A vector whose parts do not is listed below with its sum, "
           "and its total is still written. The gate part reads \"not modelled\" where no card sets igcmod or "
           "igbmod. Because the split is of power, a junction that sinks much current at a small bias, such as one "
           "at a stack's intermediate node, holds a small part, and the channel current that feeds it is counted in "
           "the channel part of the device above.\n\n";
    bool missed = false;
    for (const auto& cell : results.cells)
        for (const auto& vector : cell.leakage)
            for (const auto& point : vector.points)
                if (point.ok && !point.split.ok) {
                    if (!missed)
                        out << "| cell | when | point | parts sum (fA) | total (fA) | reason |\n|---|---|---|---|---|---|\n";
                    missed = true;
                    out << "| " << cell.cell << " | " << vector.when << " | " << hold_name(point.hold, cell.output)
                        << " | " << part_current(point.split.sum_w(), manifest.vdd) << " | "
                        << part_current(point.power_w, manifest.vdd) << " | " << point.split.failure << " |\n";
                }
    out << (missed ? "\n" : "The parts of every vector sum to its delivered power within 1%.\n\n");

    const auto lecture_shown = lecture_section(out, results, other_view);
    out << "### Every other vector\n\n";
    out << "These vectors are given in the " << manifest.view << " view.\n\n";
    for (const auto& cell : results.cells) {
        out << "#### " << cell.cell << "\n\n";
        out << "| when | point | total (fA) | channel (fA) | " << junction_header(cell.junction_geometry)
            << " | GIDL (fA) | gate (fA) | parts against total |\n";
        out << "|---|---|---|---|---|---|---|---|\n";
        for (const auto& vector : cell.leakage) {
            if (cell.cell == "nand3_1" &&
                std::find(lecture_shown.begin(), lecture_shown.end(), vector.when) != lecture_shown.end())
                continue;
            for (const auto& point : vector.points) {
                out << "| " << vector.when << " | " << hold_name(point.hold, cell.output) << " | ";
                if (!point.ok) {
                    out << "failed | | | | | " << closure_text(point) << " |\n";
                    continue;
                }
                out << part_current(point.power_w, manifest.vdd) << " | "
                    << part_current(point.split.channel_w, manifest.vdd) << " | "
                    << part_current(point.split.junction_w, manifest.vdd) << " | "
                    << part_current(point.split.gidl_w, manifest.vdd) << " | " << gate_part(point.split, manifest.vdd)
                    << " | " << closure_text(point) << " |\n";
            }
        }
        out << "\n";
    }

    // Stack studies of the reference documents
    if (references)
        out << stack_studies(results, other_view, devices, references);
    else
        out << "## Stack studies\n\nThe references of the stack studies were not given to this report, so the "
               "studies are not given.\n\n";

    // Points that needed a looser rung
    out << "## Points past the first rung\n\n";
    bool climbed = false;
    for (const auto& cell : results.cells)
        for (const auto& vector : cell.leakage)
            for (const auto& point : vector.points)
                for (const auto& attempt : point.attempts) {
                    if (!climbed)
                        out << "| cell | when | point | rung not used |\n|---|---|---|---|\n";
                    climbed = true;
                    out << "| " << cell.cell << " | " << vector.when << " | " << hold_name(point.hold, cell.output)
                        << " | " << attempt << " |\n";
                }
    out << (climbed ? "\n" : "Every point was solved on the first rung.\n\n");

    // Timing of the data arcs
    bool timed = false;
    for (const auto& cell : results.cells)
        timed = timed || !cell.timing.empty();
    out << "## Timing\n\n";
    if (!timed) {
        out << "No data arc was timed at this corner.\n\n";
    } else {
        out << "Each data arc is simulated on its committed index lists (index lists "
            << manifest.index_lists_digest.substr(0, 16) << "), in every side state in which the output follows "
               "the pin with the driver enabled. The pin is driven by the library's ramp, whose 0 to 100% time is "
               "the index slew over 0.6, and each edge of the pin is a transient of its own from the operating "
               "point. Delays run from the input's 50% point to the output's, and transitions from 20% to 80%. Each "
               "entry is the slowest state's delay with that state's own transition. A three-state output is loaded "
               "with the kit's index less the kit's Z capacitance, and the tables of each output edge are indexed at "
               "that load plus Z's written capacitance for the same edge. The corners below are the first and last "
               "slew by the first and last load, in that order.\n\n";
        std::optional<Refinement> refinement;
        out << "| cell | arc | sense | side states | index | added points | cell_rise at the corners (ps) | "
               "cell_fall at the corners (ps) | largest spread between states | status |\n";
        out << "|---|---|---|---|---|---|---|---|---|---|\n";
        for (const auto& cell : results.cells)
            for (const auto& arc : cell.timing) {
                const std::string name = arc.pin + " to " + cell.output;
                std::string added;
                for (double slew : arc.added_slews_s)
                    added += (added.empty() ? "" : ", ") + std::string("slew ") + format("%.6g", slew * 1e9) + " ns";
                for (double load : arc.added_loads_f)
                    added += (added.empty() ? "" : ", ") + std::string("load ") + format("%.6g", load * 1e12) + " pF";

                // Take the added points from the committed refinement, which names the run that made them
                if (!added.empty() && !refinement)
                    refinement = read_refinement(source_dir() / "data" / "refinement.toml");
                for (double slew : arc.added_slews_s)
                    if (!refinement->holds(cell.cell, arc.pin, "slew", slew * 1e9))
                        throw InputError(cell.cell + " " + name + " has the added slew " + format("%.9g", slew * 1e9) +
                                         " ns, which " + shown_path(refinement->source) + " does not hold");
                for (double load : arc.added_loads_f)
                    if (!refinement->holds(cell.cell, arc.pin, "load", load * 1e12))
                        throw InputError(cell.cell + " " + name + " has the added load " + format("%.9g", load * 1e12) +
                                         " pF, which " + shown_path(refinement->source) + " does not hold");
                out << "| " << cell.cell << " | " << name << " | " << arc.sense << " | " << arc.states.size()
                    << " | " << arc.slews_s.size() << " by " << arc.external_loads_f.size() << " | "
                    << (added.empty() ? "none" : added) << " | ";
                if (!arc.ok) {
                    out << " | | | " << arc.failure << " |\n";
                    continue;
                }
                const auto corners = table_corners(arc);
                out << corner_values(arc.cell_rise_s, corners) << " | " << corner_values(arc.cell_fall_s, corners)
                    << " | ";
                if (arc.states.size() < 2) {
                    out << "one state";
                } else {
                    const Spread spread = largest_spread(arc);
                    const std::size_t columns = arc.external_loads_f.size();
                    const auto& loads = spread.edge == "rise" ? arc.rise_loads_f : arc.fall_loads_f;
                    out << picoseconds(spread.seconds) << " ps (" << format("%.1f", 100 * spread.share) << "%), "
                        << spread.edge << " at " << format("%.4g", arc.slews_s[spread.entry / columns] * 1e9)
                        << " ns and " << format("%.4g", loads[spread.entry % columns] * 1e12) << " pF";
                }
                out << " | ok |\n";
            }
        out << "\n";
        if (refinement)
            out << "The added points are those of `data/refinement.toml`, which `make refine` made at "
                << refinement->run_text() << ".\n\n";

        // Slowest states of the arcs with more than one
        bool several = false;
        for (const auto& cell : results.cells)
            for (const auto& arc : cell.timing)
                several = several || (arc.ok && arc.states.size() > 1);
        if (several) {
            out << "The slowest side state at each corner of the arcs with more than one state:\n\n";
            out << "| cell | arc | slew (ns) | external load (pF) | slowest for the output's rise | slowest for its "
                   "fall |\n";
            out << "|---|---|---|---|---|---|\n";
            for (const auto& cell : results.cells)
                for (const auto& arc : cell.timing) {
                    if (!arc.ok || arc.states.size() < 2)
                        continue;
                    const std::size_t columns = arc.external_loads_f.size();
                    for (std::size_t entry : table_corners(arc))
                        out << "| " << cell.cell << " | " << arc.pin << " to " << cell.output << " | "
                            << format("%.4g", arc.slews_s[entry / columns] * 1e9) << " | "
                            << format("%.4g", arc.external_loads_f[entry % columns] * 1e12) << " | "
                            << state_label(arc.states[arc.rise_state[entry]].side) << " | "
                            << state_label(arc.states[arc.fall_state[entry]].side) << " |\n";
                }
            out << "\n";
        }

        // Three-state loads
        bool three_state = false;
        for (const auto& cell : results.cells)
            for (const auto& arc : cell.timing)
                three_state = three_state || carries_z(arc);
        if (three_state) {
            out << "Each edge's tables of a three-state output carry the kit's grid less the kit's Z capacitance "
                   "plus Z's own capacitance for that edge (rise_capacitance for cell_rise and rise_transition, "
                   "fall_capacitance for the fall tables), so the external load is the kit's and OpenSTA, which adds "
                   "the driver's own Z edge by edge, reads each table at the load the circuit has:\n\n";
            out << "| cell | arc | Z rise (fF) | Z fall (fF) | first rise index (fF) | first fall index (fF) | "
                   "first external load (fF) |\n";
            out << "|---|---|---|---|---|---|---|\n";
            for (const auto& cell : results.cells)
                for (const auto& arc : cell.timing) {
                    if (!carries_z(arc))
                        continue;
                    const double external = arc.external_loads_f.front();
                    out << "| " << cell.cell << " | " << arc.pin << " to " << cell.output << " | "
                        << femto(arc.rise_loads_f.front() - external) << " | "
                        << femto(arc.fall_loads_f.front() - external) << " | " << femto(arc.rise_loads_f.front())
                        << " | " << femto(arc.fall_loads_f.front()) << " | " << femto(external) << " |\n";
                }
            out << "\n";
        }

        // Median against the kit's tables
        out << "### Against the kit's tables\n\n";
        if (!kit) {
            out << "This report was written without the sign-off's reference comparison, so it gives no median "
                   "against the kit's tables. `make kit-median` runs the comparison and writes the report with it.\n\n";
        } else {
            out << "`signoff run` compares the delay and transition entries with the kit's tables of the same arcs, "
                   "and its reference check bounds the median error at 10% on extracted "
                   "netlists. Its report in `" << kit->source << "` gives " << format("%.3f", kit->median_pct)
                << "% over " << kit->entries.size() << " entries (" << kit->status << ": " << kit->text
                << "). The medians per arc below are the bench's, taken from the same entries as |own - kit| / kit, "
                   "and over all entries they give " << format("%.3f", median_error_pct(kit->entries)) << "%.\n\n";
            out << "| cell | arc | entries | median error | cell_rise | cell_fall | rise_transition | fall_transition |\n";
            out << "|---|---|---|---|---|---|---|---|\n";
            std::map<std::pair<std::string, std::string>, std::vector<KitComparison::Entry>> arcs;
            for (const auto& entry : kit->entries)
                arcs[{entry.cell, entry.arc}].push_back(entry);
            for (const auto& [name, entries] : arcs) {
                out << "| " << name.first << " | " << name.second << " | " << entries.size() << " | "
                    << format("%.1f", median_error_pct(entries)) << "%";
                for (const auto& table : nldm_tables) {
                    std::vector<KitComparison::Entry> chosen;
                    for (const auto& entry : entries)
                        if (entry.table == table)
                            chosen.push_back(entry);
                    out << " | " << (chosen.empty() ? std::string("none") : format("%.1f", median_error_pct(chosen)) + "%");
                }
                out << " |\n";
            }
            out << "\n";
        }

        out << fresh_runs_section(checked, paths);

        // Timing cost and resets
        out << "A timing point sets its elements with `alter` alone. Only a point that changes a parameter (the "
               "leakage node sets) or follows a failed analysis resets the circuit. A window doubling is a "
               "transient run again with twice the window, because the output had not settled within 1% of VDD.\n\n";
        out << "| cell | timing transients | s per timing transient | window doublings | resets before timing "
               "points | before capacitance points | before leakage points |\n";
        out << "|---|---|---|---|---|---|---|\n";
        for (const auto& cell : results.cells)
            out << "| " << cell.cell << " | " << cell.timing_transients << " | "
                << (cell.timing_transients ? format("%.4f", cell.timing_cpu_s) : std::string("none run")) << " | "
                << cell.window_doublings << " | " << cell.timing_resets << " | " << cell.capacitance_resets << " | "
                << cell.leakage_resets << " |\n";
        out << "\n";
    }

    // Capacitance per pin
    out << "## Pin capacitance\n\n";
    out << "An input's value is its charge over the whole swing on the library's ramp at the smallest index slew, and the "
           "largest over its side states is written. A three-state output's value is its charge with the driver off until "
           "the ramp at the largest index slew crosses the output threshold, over that share of the swing, and the largest "
           "rising and the mean falling value over its disabled states are written. The spread is the largest state less "
           "the least.\n\n";
    out << "| cell | pin | side states | rise (fF) | fall (fF) | rise spread (fF) | fall spread (fF) | status |\n";
    out << "|---|---|---|---|---|---|---|---|\n";
    for (const auto& cell : results.cells)
        for (const auto& pin : cell.pins)
            out << "| " << cell.cell << " | " << pin.pin << " | " << pin.states.size() << " | "
                << femto(pin.rise_f) << " | " << femto(pin.fall_f) << " | " << femto(side_state_spread(pin, true))
                << " | " << femto(side_state_spread(pin, false)) << " | " << (pin.ok ? "ok" : pin.failure) << " |\n";
    out << "\n";

    // Manifest
    out << "## Manifest\n\n";
    out << "| input | value |\n|---|---|\n";
    out << "| netlist view | " << manifest.view << " |\n";
    out << "| ngspice | " << manifest.ngspice_version << " |\n";
    out << "| operating point options (solver ladder) | " << manifest.op_options << " |\n";
    out << "| transient options | " << manifest.tran_options << " |\n";
    for (const auto& [path, digest] : manifest.model_digests)
        out << "| " << path << " | " << digest.substr(0, 16) << " |\n";
    for (const auto& [cell, digest] : manifest.netlist_digests) {
        auto file = manifest.netlist_files.find(cell);
        out << "| " << (file == manifest.netlist_files.end() ? cell : file->second) << " | " << digest.substr(0, 16)
            << " |\n";
    }
    out << "| kit Liberty header | " << manifest.kit_header_digest.substr(0, 16) << " |\n";
    if (!manifest.index_lists_digest.empty())
        out << "| index lists | " << manifest.index_lists_digest.substr(0, 16) << " |\n";
    out << "| bench sources | " << manifest.bench_digest.substr(0, 16) << " |\n";
    if (other_view) {
        const Manifest& other = other_view->manifest;
        out << "| " << other.view << " view of the stack cells | `" << other.run << "` |\n";
        for (const auto& [cell, digest] : other.netlist_digests) {
            auto file = other.netlist_files.find(cell);
            out << "| " << (file == other.netlist_files.end() ? cell : file->second) << " (" << other.view
                << ") | " << digest.substr(0, 16) << " |\n";
        }
    }
    out << "| measurement sources | " << manifest.measurement_digest.substr(0, 16) << " |\n";
    return out.str();
}

}  // namespace ugli
