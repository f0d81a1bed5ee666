// Results file
#include "measure/results.h"

#include <filesystem>
#include <fstream>

#include "kit/catalogue.h"

namespace ugli {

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
NLOHMANN_DEFINE_TYPE_NON_INTRUSIVE_WITH_DEFAULT(TimingArcResult, pin, sense, slews_s, loads_f, external_loads_f,
                                                added_slews_s, added_loads_f, states, cell_rise_s, cell_fall_s,
                                                rise_transition_s, fall_transition_s, rise_state, fall_state, ok,
                                                failure)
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
    try {
        return nlohmann::json::parse(in).get<CornerResults>();
    } catch (const nlohmann::json::exception& error) {
        throw InputError("garbled results file " + path + ": " + error.what());
    }
}

void write_results(const CornerResults& results, const std::string& path)
{
    const std::string temporary = path + ".tmp";
    {
        std::ofstream out(temporary);
        out << nlohmann::json(results).dump(1) << "\n";
        if (!out)
            throw std::runtime_error("cannot write " + temporary);
    }
    std::filesystem::rename(temporary, path);
}

}  // namespace ugli
