// Markdown report of one corner
#include "report/report.h"

#include <cmath>
#include <cstdio>
#include <sstream>

namespace ugli {

namespace {

std::string format(const char* pattern, double value)
{
    char text[64];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

std::string femto(double value)
{
    return format("%.4g", value * 1e15);
}

std::string hold_name(const std::string& hold, const std::string& output)
{
    return output + (hold == "vdd" ? " at VDD" : hold == "0" ? " at 0" : " free");
}

std::string setting_name(const LeakagePoint& point)
{
    if (!point.ok)
        return "none";
    return "reltol " + format("%g", point.reltol) + ", abstol " + format("%g", point.abstol);
}

}  // namespace

std::string corner_report(const CornerResults& results, const std::string& run_name)
{
    const Manifest& manifest = results.manifest;
    std::ostringstream out;
    out << "# Leakage and pin capacitance at " << manifest.corner << "\n\n";
    out << "This report was written by `" << run_name << "` from the results of `" << manifest.run << "`. "
        << "The corner is section " << manifest.section << " at " << format("%.2f", manifest.vdd) << " V and "
        << format("%.0f", manifest.temperature) << " C, simulated with " << manifest.ngspice_version
        << " on the " << manifest.view << " netlists of kit " << manifest.kit << ".\n\n";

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
    out << "Each worker loads one circuit, the cell's fixture, into its own session. CPU seconds are the worker's "
           "process time around each `bg_run`. Cached points are not counted.\n\n";
    out << "| cell | circuit loads | operating points | s per operating point | transients | s per transient | cache hits |\n";
    out << "|---|---|---|---|---|---|---|\n";
    for (const auto& cell : results.cells)
        out << "| " << cell.cell << " | " << cell.circuit_loads << " | " << cell.op_count << " | "
            << (cell.op_count ? format("%.4f", cell.op_cpu_s) : std::string("none run")) << " | " << cell.tran_count
            << " | " << (cell.tran_count ? format("%.4f", cell.tran_cpu_s) : std::string("none run")) << " | "
            << cell.cache_hits << " |\n";
    out << "\n";

    // Leakage per vector
    out << "## Leakage\n\n";
    out << "Each value is the power delivered by all DC sources at gmin 1e-17. The change is the move to gmin 1e-18, "
           "accepted below 1% or 1 fW. A disabled three-state output is held at 0 and at VDD, the Liberty value is "
           "the larger, and the current into the output is given for both. Each point is solved on the first rung "
           "of the solver ladder whose point passes every rule, and the rung's reltol and abstol are given. A rung "
           "counts only for a point whose delivered current is at least 100 times its abstol. The ladder is listed "
           "under Manifest.\n\n";
    for (const auto& cell : results.cells) {
        out << "### " << cell.cell << "\n\n";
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
                    << (point.ok ? format("%.3g", point.gmin_change_w * 1e15) : std::string("")) << " | "
                    << (held ? into_output + " | " : std::string()) << setting_name(point) << " | "
                    << (point.ok ? "ok" : point.failure) << " |\n";
            }
        }
        out << "\n";
    }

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

    // Capacitance per pin
    out << "## Pin capacitance\n\n";
    out << "Charge over swing, driven by the library's ramp at the smallest index slew, in every side state. "
           "The written rise and fall values are the largest over side states, and the spread is the largest less the least.\n\n";
    out << "| cell | pin | side states | rise (fF) | fall (fF) | rise spread (fF) | fall spread (fF) | status |\n";
    out << "|---|---|---|---|---|---|---|---|\n";
    for (const auto& cell : results.cells)
        for (const auto& pin : cell.pins)
            out << "| " << cell.cell << " | " << pin.pin << " | " << pin.states.size() << " | "
                << femto(pin.rise_f) << " | " << femto(pin.fall_f) << " | " << femto(pin.rise_f - pin.rise_min_f)
                << " | " << femto(pin.fall_f - pin.fall_min_f) << " | " << (pin.ok ? "ok" : pin.failure) << " |\n";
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
    out << "| bench sources | " << manifest.bench_digest.substr(0, 16) << " |\n";
    out << "| measurement sources | " << manifest.measurement_digest.substr(0, 16) << " |\n";
    return out.str();
}

}  // namespace ugli
