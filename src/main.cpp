// UGLI command line
#include <algorithm>
#include <chrono>
#include <fstream>
#include <iostream>
#include <optional>
#include <set>
#include <sstream>

#include <CLI/CLI.hpp>

#include "cache/digest.h"
#include "cache/sha256.h"
#include "cache/store.h"
#include "io/output.h"
#include "kit/catalogue.h"
#include "kit/index_lists.h"
#include "kit/lef.h"
#include "kit/liberty_header.h"
#include "kit/netlist.h"
#include "kit/refinement.h"
#include "liberty/writer.h"
#include "measure/bench.h"
#include "measure/devices.h"
#include "measure/manifest.h"
#include "measure/timing.h"
#include "ngspice/session.h"
#include "report/report.h"
#include "report/text.h"
#include "results/results.h"

namespace {

using namespace ugli;

std::vector<std::string> split_list(const std::string& text)
{
    std::vector<std::string> items;
    std::stringstream stream(text);
    std::string item;
    while (std::getline(stream, item, ','))
        if (!item.empty())
            items.push_back(item);
    return items;
}

// The cells of a run in the catalogue's order, and the subset name that a run over fewer cells carries
struct Scope {
    std::vector<std::string> cells;
    std::string subset;   // empty for the whole catalogue

    bool whole() const { return subset.empty(); }
};

Scope run_scope(const Catalogue& catalogue, const std::vector<std::string>& cells, const std::string& subset)
{
    Scope scope;
    for (const auto& name : cells) {
        catalogue.cell(name);
        if (std::count(cells.begin(), cells.end(), name) > 1)
            throw InputError("cell " + name + " is listed twice");
    }
    for (const auto& name : catalogue.cell_order)
        if (std::find(cells.begin(), cells.end(), name) != cells.end())
            scope.cells.push_back(name);
    if (scope.cells.size() == catalogue.cell_order.size()) {
        if (!subset.empty())
            throw InputError("--subset " + subset + " names a subset, but the cells are the whole catalogue");
        return scope;
    }

    // Refuse a subset that would pass for the whole library
    scope.subset = join(scope.cells, "-");
    if (subset.empty())
        throw InputError("the cells " + join(scope.cells, ", ") + " are " + std::to_string(scope.cells.size()) +
                         " of the catalogue's " + std::to_string(catalogue.cell_order.size()) +
                         ", so their files must carry the subset's name: give --subset " + scope.subset);
    if (subset != scope.subset)
        throw InputError("--subset " + subset + " does not name the cells " + join(scope.cells, ", ") +
                         " (their subset is " + scope.subset + ")");
    return scope;
}

// A sentence for the report and the library's comment on which cells they hold
std::string scope_sentence(const Catalogue& catalogue, const Scope& scope)
{
    const std::string total = std::to_string(catalogue.cell_order.size());
    if (scope.whole())
        return "It holds every one of the catalogue's " + total + " cells.";
    return "It holds " + std::to_string(scope.cells.size()) + " of the catalogue's " + total + " cells (" +
           join(scope.cells, ", ") + "), the subset " + scope.subset + ", and never stands for the whole library.";
}

// Refuse results of another kit, view or corner, or of other cells than the scope's
void require_scope(const CornerResults& results, const std::string& path, const std::string& kit,
                   const Corner& corner, const std::string& view, const Scope& scope)
{
    const auto disagreements = manifest_disagreements(results.manifest, kit, corner, view);
    if (!disagreements.empty())
        throw InputError("results " + path + " disagree with the corner table's " + corner.name + " in the " +
                         view + " view of kit " + kit + ": " + join(disagreements, "; "));
    std::vector<std::string> held;
    for (const auto& cell : results.cells)
        held.push_back(cell.cell);
    std::vector<std::string> wanted = scope.cells;
    std::sort(held.begin(), held.end());
    std::sort(wanted.begin(), wanted.end());
    if (held != wanted)
        throw InputError("results " + path + " hold the cells " + join(held, ", ") + ", not " +
                         join(wanted, ", "));
}

std::string command_line(int argc, char** argv)
{
    std::string line = "ugli";
    for (int index = 1; index < argc; ++index)
        line += std::string(" ") + argv[index];
    return line;
}

// A worker's output, cache and run folder as absolute paths, after it has moved into the run folder
struct WorkerPaths {
    std::filesystem::path out, cache, run;
};

WorkerPaths enter_run_folder(const std::filesystem::path& run_dir, const std::filesystem::path& cache_dir,
                             const std::filesystem::path& out)
{
    WorkerPaths paths{std::filesystem::absolute(out), std::filesystem::absolute(cache_dir),
                      std::filesystem::absolute(run_dir)};
    std::filesystem::create_directories(paths.run);
    std::filesystem::current_path(paths.run);
    return paths;
}

// The cache and the session of one worker. The digests are taken before the session loads any file, and
// the store keeps the worker's points only when no model file changed under the session.
class WorkerSession {
public:
    // Context is BenchContext or DeviceContext
    template <typename Context>
    WorkerSession(Context& context, std::string deck, std::filesystem::path kit_root,
                  const std::filesystem::path& cache)
        : deck_(std::move(deck)), kit_root_(std::move(kit_root)), before_(DigestSet::take(deck_, kit_root_)),
          store_(cache)
    {
        context.digests = &before_;
        context.store = &store_;
        context.session = &session_;
    }

    const DigestSet& digests() const { return before_; }
    Session& session() { return session_; }
    void commit() { store_.commit(before_, DigestSet::take(deck_, kit_root_)); }

private:
    std::string deck_;
    std::filesystem::path kit_root_;
    DigestSet before_;
    Store store_;
    Session session_;
};

// The context of a cell's benches: the kit, the corner, the header's thresholds and the measurement digests
BenchContext bench_context(const Catalogue& catalogue, const Corner& corner, const KitHeader& header,
                           const std::string& view, const std::filesystem::path& netlist,
                           const std::filesystem::path& run_path)
{
    BenchContext context;
    context.kit = catalogue.kit;
    context.corner = corner;
    context.view = view;
    context.netlist = netlist;
    context.run_dir = run_path;
    context.input_slew_ns = header.smallest_slew_ns();
    context.bus_slew_ns = header.largest_slew_ns();
    context.ramp_ratio = header.ramp_full_scale_ratio();
    context.thresholds.input = 0.5 * (header.input_threshold_pct_rise + header.input_threshold_pct_fall) / 100;
    context.thresholds.output = 0.5 * (header.output_threshold_pct_rise + header.output_threshold_pct_fall) / 100;
    context.thresholds.slew_lower = header.slew_lower_threshold_pct_rise / 100;
    context.thresholds.slew_upper = header.slew_upper_threshold_pct_rise / 100;
    context.thresholds.derate = header.slew_derate_from_library;
    if (header.input_threshold_pct_rise != header.input_threshold_pct_fall ||
        header.output_threshold_pct_rise != header.output_threshold_pct_fall ||
        header.slew_lower_threshold_pct_rise != header.slew_lower_threshold_pct_fall ||
        header.slew_upper_threshold_pct_rise != header.slew_upper_threshold_pct_fall)
        throw InputError("kit Liberty " + catalogue.kit.liberty.string() +
                         " has other thresholds for rising and falling edges, which the timing bench does not take");
    context.measurement_digest = measurement_digest("leakage");
    context.capacitance_digest = measurement_digest("capacitance");
    context.timing_digest = measurement_digest("timing");
    return context;
}

// Characterise one cell at one corner in this process's own session
int characterise(const std::string& kit_name, const std::string& corner_name, const std::string& cell_name,
                 const std::string& view, const std::filesystem::path& extracted_dir,
                 const std::filesystem::path& run_dir, const std::filesystem::path& cache_dir,
                 const std::filesystem::path& out, const std::filesystem::path& index_lists_path, bool timed,
                 const std::string& run)
{
    auto catalogue = load_catalogue(source_dir() / "data", kit_name, default_pdk_root());
    const Corner& corner = catalogue.corner(corner_name);
    Cell cell = catalogue.cell(cell_name);
    const auto netlist = std::filesystem::absolute(view_netlist(catalogue.kit, view, cell_name, extracted_dir));

    const auto index_lists_file = std::filesystem::absolute(index_lists_path);

    // Work inside the run folder, because ngspice writes its model notes to the current folder
    const auto [out_path, cache_path, run_path] = enter_run_folder(run_dir, cache_dir, out);
    resolve_ports(catalogue.kit, netlist, cell);
    const KitHeader header = read_kit_header(catalogue.kit.liberty);
    std::optional<IndexLists> index_lists;
    if (timed)
        index_lists = read_index_lists(index_lists_file);

    BenchContext context = bench_context(catalogue, corner, header, view, netlist, run_path);

    // Benches, cache and session of the worker
    Fixture fixture(context, cell);
    LeakageBench leakage(context, cell, fixture);
    CapacitanceBench capacitance(context, cell, fixture);
    TimingBench timing(context, cell, fixture);
    WorkerSession worker(context, fixture.text(), catalogue.kit.root, cache_path);
    Session& session = worker.session();
    std::cout << "ugli: " << cell.name << " at " << corner.name << " in the " << view << " view with "
              << session.version() << std::endl;

    CornerResults results;
    results.manifest = make_manifest(catalogue, corner, header, worker.digests(), session.version(), context.options,
                                     ManifestView{view, cell.name, netlist}, run);
    if (timed)
        results.manifest.index_lists_digest = sha256_file(index_lists_file);
    CellResult result;
    result.cell = cell.name;
    result.output = cell.output;

    // One circuit serves every point of the cell, loaded at the first point that the cache does not hold
    leakage.prepare();
    result.gate_current_modelled = leakage.gate_current_modelled();
    result.junction_geometry = junction_geometry_name(leakage.junction_geometry());
    result.model_families = leakage.model_families();
    result.transistors = fixture.terminals();

    // Capacitance of every input, and of a three-state output with its driver off
    std::vector<std::string> pins = cell.inputs;
    if (cell.is_three_state())
        pins.push_back(cell.output);
    for (const auto& pin : pins) {
        auto measured = capacitance.measure(pin);
        std::cout << "ugli: " << cell.name << " capacitance " << pin << " "
                  << (measured.ok ? spice_number(measured.rise_f) + " F rise, " + spice_number(measured.fall_f) +
                                        " F fall"
                                  : "failed: " + measured.failure)
                  << std::endl;
        if (!measured.ok)
            result.failures.push_back("capacitance " + pin + ": " + measured.failure);
        result.pins.push_back(measured);
    }

    // Timing of every data arc on its committed index lists
    if (index_lists) {
        double rise_z_pf = 0, fall_z_pf = 0;
        if (cell.is_three_state()) {
            const PinCapacitance* z = nullptr;
            for (const auto& pin : result.pins)
                if (pin.pin == cell.output)
                    z = &pin;
            if (!z || !z->ok)
                throw std::runtime_error("the timing of " + cell.name + " needs the capacitance of " + cell.output);
            rise_z_pf = z->rise_f * 1e12;
            fall_z_pf = z->fall_f * 1e12;
        }
        for (const auto& pin : data_pins(cell)) {
            const ArcIndex& arc = index_lists->arc(cell.name, pin);
            if (arc.output != cell.output)
                throw InputError("index lists " + index_lists_file.string() + " give " + cell.name + " the output " +
                                 arc.output);
            std::vector<double> slews_s, external_f, rise_loads_f, fall_loads_f, added_slews_s, added_loads_f;
            for (double slew : arc.slews_ns)
                slews_s.push_back(slew * 1e-9);
            for (double load : arc.external_loads_pf())
                external_f.push_back(load * 1e-12);
            for (double slew : arc.added_slews_ns)
                added_slews_s.push_back(slew * 1e-9);
            for (double load : arc.added_loads_pf)
                added_loads_f.push_back(load * 1e-12);

            // Index each edge's tables at the external load plus Z's own value for that edge, because OpenSTA
            // adds rise_capacitance to the net for a rising output and fall_capacitance for a falling one
            for (double load : arc.three_state() ? arc.written_loads_pf(rise_z_pf) : arc.loads_pf)
                rise_loads_f.push_back(load * 1e-12);
            for (double load : arc.three_state() ? arc.written_loads_pf(fall_z_pf) : arc.loads_pf)
                fall_loads_f.push_back(load * 1e-12);

            auto measured = timing.measure(arc.pin, slews_s, external_f);
            measured.rise_loads_f = rise_loads_f;
            measured.fall_loads_f = fall_loads_f;
            measured.added_slews_s = added_slews_s;
            measured.added_loads_f = added_loads_f;
            std::cout << "ugli: " << cell.name << " timing " << arc.pin << " to " << cell.output << ", "
                      << measured.states.size() << " side states, " << slews_s.size() << " by " << external_f.size()
                      << " points, " << (measured.ok ? measured.sense : "failed: " + measured.failure) << std::endl;
            if (!measured.ok)
                result.failures.push_back("timing " + arc.pin + ": " + measured.failure);
            result.timing.push_back(measured);
        }
    }

    // Leakage of every input vector
    for (const auto& inputs : input_vectors(cell)) {
        auto vector = leakage.measure(inputs);
        std::cout << "ugli: " << cell.name << " leakage " << vector.when << " "
                  << (vector.ok ? spice_number(vector.power_w) + " W" : "failed: " + vector.failure) << std::endl;
        if (!vector.ok)
            result.failures.push_back("leakage " + vector.when + ": " + vector.failure);
        result.leakage.push_back(vector);
    }

    // Probe figures
    result.op_count = leakage.operating_points();
    result.tran_count = capacitance.transients() + timing.transients();
    result.timing_transients = timing.transients();
    result.cache_hits = leakage.cache_hits() + capacitance.cache_hits() + timing.cache_hits();
    result.cache_rejected = static_cast<int>(context.rejected.size());
    result.circuit_loads = session.circuit_loads();
    result.timing_resets = timing.resets();
    result.capacitance_resets = capacitance.resets();
    result.leakage_resets = fixture.resets() - timing.resets() - capacitance.resets();
    result.window_doublings = timing.doublings();
    result.op_cpu_s = result.op_count ? leakage.cpu_seconds() / result.op_count : 0;
    result.tran_cpu_s =
        result.tran_count ? (capacitance.cpu_seconds() + timing.cpu_seconds()) / result.tran_count : 0;
    result.timing_cpu_s = result.timing_transients ? timing.cpu_seconds() / result.timing_transients : 0;
    result.ok = result.failures.empty();
    results.cells.push_back(result);
    worker.commit();

    // Write no results that hold a value which is not a number
    const auto not_finite = non_finite_values(results);
    if (!not_finite.empty())
        throw std::runtime_error("no results were written, because of values that are not finite (" +
                                 std::to_string(not_finite.size()) + "):" + listing_text(not_finite));
    write_results(results, out_path.string());
    for (const auto& entry : context.rejected)
        std::cout << "ugli: " << cell.name << " refused cache entry " << entry << "; simulated again" << std::endl;
    std::cout << "ugli: " << cell.name << " " << result.circuit_loads << " circuit loads, "
              << result.op_count + result.tran_count << " analyses run (" << result.op_count
              << " operating points, " << result.tran_count << " transients, " << result.timing_transients
              << " of them timing), " << result.cache_hits << " cache hits, " << result.cache_rejected
              << " cache entries refused, " << result.timing_resets << " resets before timing points, "
              << (result.ok ? "ok" : std::to_string(result.failures.size()) + " failures") << std::endl;
    return 0;
}

// Output of a command; a command that fails or cannot start throws
std::string command_output(const std::string& command)
{
    FILE* pipe = popen((command + " 2>/dev/null").c_str(), "r");
    if (!pipe)
        throw std::runtime_error("cannot run " + command);
    std::string output;
    char buffer[4096];
    while (fgets(buffer, sizeof buffer, pipe))
        output += buffer;
    if (pclose(pipe) != 0)
        throw std::runtime_error("the command " + command + " failed");
    return output;
}

// The project's commit and whether its tree has local changes, untracked files included
std::pair<std::string, bool> source_commit()
{
    const std::string git = "git -C '" + source_dir().string() + "' ";
    std::string commit = command_output(git + "rev-parse --short HEAD");
    while (!commit.empty() && std::isspace(static_cast<unsigned char>(commit.back())))
        commit.pop_back();
    if (commit.empty())
        throw std::runtime_error("git names no commit of " + source_dir().string());
    return {commit, !command_output(git + "status --porcelain").empty()};
}

// Refine the index lists of one cell's data arcs at one corner in this process's own session
int refine(const std::string& kit_name, const std::string& corner_name, const std::string& cell_name,
           const std::string& view, const std::filesystem::path& extracted_dir, const std::filesystem::path& run_dir,
           const std::filesystem::path& cache_dir, const std::filesystem::path& out,
           const std::filesystem::path& index_lists_path, const std::string& run)
{
    const auto started = std::chrono::steady_clock::now();
    auto catalogue = load_catalogue(source_dir() / "data", kit_name, default_pdk_root());
    const Corner& corner = catalogue.corner(corner_name);
    Cell cell = catalogue.cell(cell_name);
    const auto netlist = std::filesystem::absolute(view_netlist(catalogue.kit, view, cell_name, extracted_dir));
    const auto lists = read_index_lists(std::filesystem::absolute(index_lists_path));
    const auto [commit, local_changes] = source_commit();

    // Work inside the run folder, because ngspice writes its model notes to the current folder
    const auto [out_path, cache_path, run_path] = enter_run_folder(run_dir, cache_dir, out);
    resolve_ports(catalogue.kit, netlist, cell);
    const KitHeader header = read_kit_header(catalogue.kit.liberty);
    BenchContext context = bench_context(catalogue, corner, header, view, netlist, run_path);

    // Benches, cache and session of the worker
    Fixture fixture(context, cell);
    TimingBench timing(context, cell, fixture);
    WorkerSession worker(context, fixture.text(), catalogue.kit.root, cache_path);
    Session& session = worker.session();
    std::cout << "ugli: refining " << cell.name << " at " << corner.name << " in the " << view << " view with "
              << session.version() << ", commit " << commit << (local_changes ? " with local changes" : "")
              << std::endl;

    RefinedCell refined;
    refined.kit = catalogue.kit.name;
    refined.corner = corner.name;
    refined.view = view;
    refined.cell = cell.name;
    refined.commit = commit;
    refined.local_changes = local_changes;
    refined.run = run;
    refined.ngspice = session.version();

    // Refine each data arc from the kit's lists
    for (const auto& pin : data_pins(cell)) {
        const ArcIndex arc = without_added_points(lists.arc(cell.name, pin));
        if (arc.output != cell.output)
            throw InputError("index lists " + index_lists_path.string() + " give " + cell.name + " the output " +
                             arc.output);
        const auto simulate = [&](const std::vector<double>& slews_ns, const std::vector<double>& loads_pf) {
            std::vector<double> slews_s, external_f;
            for (double slew : slews_ns)
                slews_s.push_back(slew * 1e-9);
            for (double load : loads_pf) {
                if (!(load - arc.kit_z_pf > 0))
                    throw InputError("arc " + arc.name() + ": the load " + number_text(load) +
                                     " pF less the kit's Z leaves no external load");
                external_f.push_back((load - arc.kit_z_pf) * 1e-12);
            }
            const auto measured = timing.measure(pin, slews_s, external_f);
            if (!measured.ok)
                throw std::runtime_error("the timing of " + arc.name() + " failed: " + measured.failure);
            return ArcTables{slews_ns, loads_pf,
                             {measured.cell_rise_s, measured.cell_fall_s, measured.rise_transition_s,
                              measured.fall_transition_s}};
        };
        const auto progress = [&](const RefinementPass& pass) {
            std::cout << "ugli: " << arc.name() << " pass " << pass.number << " on " << pass.slews_ns.size()
                      << " by " << pass.loads_pf.size() << " points, worst midpoints and centres";
            for (const auto& figure : pass.decision.worst)
                std::cout << " " << figure.table << " " << format("%.2f", figure.error_pct()) << "%";
            for (const auto& point : pass.decision.added)
                std::cout << "; adds " << point.axis << " " << number_text(point.value) << " for "
                          << point.figure.table << " at " << format("%.4g", point.figure.slew_ns) << " ns and "
                          << format("%.4g", point.figure.load_pf) << " pF, "
                          << format("%.2f", point.figure.interpolated_s * 1e12) << " ps interpolated, "
                          << format("%.2f", point.figure.simulated_s * 1e12) << " ps simulated";
            std::cout << std::endl;
        };
        auto result = refine_arc(arc, corner.name, simulate, progress);
        std::cout << "ugli: " << result.name() << " "
                  << (result.settled() ? "settled" : "still misses with full lists") << " after " << result.passes
                  << " passes with " << result.points.size() << " added points" << std::endl;
        refined.arcs.push_back(std::move(result));
    }
    worker.commit();

    refined.transients = timing.transients();
    refined.cache_hits = timing.cache_hits();
    refined.cpu_seconds = timing.cpu_seconds();
    refined.wall_seconds =
        std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    write_refined_cell(refined, out_path);
    std::cout << "ugli: " << cell.name << " refined in " << format("%.1f", refined.wall_seconds) << " s, "
              << refined.transients << " timing transients, " << refined.cache_hits << " cache hits, "
              << timing.resets() << " resets, " << timing.doublings() << " window doublings" << std::endl;
    return 0;
}

// Merge the workers' refinements into the committed file
int refinement(const std::vector<std::string>& shards, const std::filesystem::path& out, const std::string& run)
{
    std::vector<RefinedCell> cells;
    for (const auto& shard : shards)
        cells.push_back(read_refined_cell(shard));
    const auto merged = merge_refined_cells(cells);
    write_refinement(merged, out, run);
    int points = 0, missing = 0;
    for (const auto& arc : merged.arcs) {
        points += static_cast<int>(arc.points.size());
        missing += arc.settled() ? 0 : 1;
    }
    std::cout << "ugli: wrote the refinement of " << merged.arcs.size() << " arcs at " << merged.run_text() << " with "
              << points << " added points and " << missing << " arcs that still miss to " << out.string()
              << std::endl;
    return 0;
}

// Sweep the stack studies' devices at one corner in this process's own session
int devices(const std::string& kit_name, const std::string& corner_name, const std::filesystem::path& run_dir,
            const std::filesystem::path& cache_dir, const std::filesystem::path& out, const std::string& run)
{
    auto catalogue = load_catalogue(source_dir() / "data", kit_name, default_pdk_root());
    const Corner& corner = catalogue.corner(corner_name);
    const auto sizes = stack_device_sizes(catalogue.kit);

    // Work inside the run folder, because ngspice writes its model notes to the current folder
    const auto [out_path, cache_path, run_path] = enter_run_folder(run_dir, cache_dir, out);

    DeviceContext context;
    context.corner = corner;
    context.models_line = ".lib " + catalogue.kit.models.string() + " " + corner.section;
    context.base_dir = catalogue.kit.root;
    context.measurement_digest = measurement_digest();
    context.run_dir = run_path;
    DeviceBench bench(context, sizes);

    WorkerSession worker(context, bench.text(), catalogue.kit.root, cache_path);
    Session& session = worker.session();
    std::cout << "ugli: stack devices at " << corner.name << " with " << session.version() << std::endl;

    DeviceStudy study;
    study.kit = catalogue.kit.name;
    study.corner = corner.name;
    study.section = corner.section;
    study.vdd = corner.vdd;
    study.temperature = corner.temperature;
    study.ngspice_version = session.version();
    study.run = run;
    study.options = context.plan.options;
    study.model_digests = model_digests(worker.digests(), catalogue.kit.root.parent_path());

    // Three sweeps of each device
    study.ok = true;
    for (std::size_t index = 0; index < sizes.size(); ++index) {
        auto parameters = bench.measure(index);
        std::cout << "ugli: " << parameters.device.model << " W " << spice_number(parameters.device.w_um) << " L "
                  << spice_number(parameters.device.l_um) << " "
                  << (parameters.ok ? "S " + spice_number(parameters.swing.value) + " V/decade, eta " +
                                          spice_number(parameters.eta.value) + ", k_gamma " +
                                          spice_number(parameters.k_gamma.value) + ", Ioff " +
                                          spice_number(parameters.ioff_a) + " A"
                                    : "failed: " + parameters.failure)
                  << std::endl;
        study.ok = study.ok && parameters.ok;
        study.devices.push_back(parameters);
    }
    study.circuit_loads = session.circuit_loads();
    study.sweeps = bench.sweeps();
    study.cache_hits = bench.cache_hits();
    study.cache_rejected = static_cast<int>(context.rejected.size());
    worker.commit();

    write_device_study(study, out_path.string());
    for (const auto& entry : context.rejected)
        std::cout << "ugli: stack devices refused cache entry " << entry << "; simulated again" << std::endl;
    std::cout << "ugli: stack devices " << study.circuit_loads << " circuit loads, " << study.sweeps
              << " analyses run (DC sweeps), " << study.cache_hits << " cache hits, " << study.cache_rejected
              << " cache entries refused, " << (study.ok ? "ok" : "failed") << std::endl;
    return 0;
}

// Merge shards of one corner; their manifests must agree
int merge(const std::vector<std::string>& shards, const std::filesystem::path& out, const std::string& run)
{
    CornerResults merged;
    bool first = true;
    for (const auto& path : shards) {
        auto shard = read_results(path);
        if (first) {
            merged.manifest = shard.manifest;
            first = false;
        } else if (!same_inputs(merged.manifest, shard.manifest)) {
            throw InputError("shard " + path + " was made from other inputs than " + shards.front());
        } else {
            merge_netlists(merged.manifest, shard.manifest);
        }
        for (auto& cell : shard.cells) {
            for (const auto& earlier : merged.cells)
                if (earlier.cell == cell.cell)
                    throw InputError("shard " + path + " holds " + cell.cell + " a second time");
            merged.cells.push_back(std::move(cell));
        }
    }
    if (first)
        throw InputError("no shard to merge");
    const auto impossible = impossible_values(merged);
    if (!impossible.empty())
        throw InputError("nothing was merged, because of impossible values (" + std::to_string(impossible.size()) +
                         "):" + listing_text(impossible));
    merged.manifest.run = run;
    write_results(merged, out.string());
    std::cout << "ugli: merged " << shards.size() << " shards into " << out.string() << std::endl;
    return 0;
}

int liberty(const std::string& kit_name, const std::string& corner_name, const std::string& view,
            const std::string& results_path, const std::vector<std::string>& cells, const std::string& subset,
            const std::filesystem::path& pending, const std::filesystem::path& out, const std::string& run)
{
    auto catalogue = load_catalogue(source_dir() / "data", kit_name, default_pdk_root());
    const Corner& corner = catalogue.corner(corner_name);
    const Scope scope = run_scope(catalogue, cells, subset);
    auto results = read_results(results_path);
    require_scope(results, results_path, kit_name, corner, view, scope);

    LibertyInput input;
    input.header = read_kit_header(catalogue.kit.liberty);
    input.kit = catalogue.kit;
    input.corner = corner;
    input.view = view;
    input.subset = scope.subset;

    // A subset's file carries the subset's name too
    const std::string library = library_name(input.kit, corner, scope.subset);
    if (!scope.whole() && out.stem().string() != library)
        throw InputError("the library of the subset " + scope.subset + " must be written as " + library +
                         ".lib, not " + out.filename().string());
    std::vector<std::string> full_names;
    for (const auto& name : scope.cells) {
        input.cells.push_back(catalogue.cell(name));
        full_names.push_back(catalogue.kit.prefix + name);
    }
    input.results = results;
    const auto areas = read_lef_areas(catalogue.kit.lef, full_names);
    for (const auto& name : scope.cells)
        input.areas_um2[name] = areas.at(catalogue.kit.prefix + name);
    input.pending_cells = read_pending_cells(pending, corner.name);
    input.left_out_leakage = read_pending_leakage_classes(pending, corner.name);
    std::string left_out;
    for (const auto& name : input.left_out_leakage)
        left_out += "The leakage groups of the " + name + " cells are left out, as the row leak:" + name + "/" +
                    corner.name + " of " + pending.string() + " says.\n";
    input.comment = "Generated file, written by " + run + "\nfrom the results of " + results.manifest.run +
                    "\nwhich `make corner` runs. Do not edit it. Run the command again.\n" +
                    scope_sentence(catalogue, scope) + "\n" + left_out + manifest_text(results.manifest);

    auto outcome = write_liberty(input, out);
    for (const auto& name : outcome.left_out)
        std::cout << "ugli: left out " << name << ", listed in " << pending.string() << std::endl;
    for (const auto& name : outcome.without_leakage)
        std::cout << "ugli: left out the leakage groups of " << name << ", listed in " << pending.string()
                  << std::endl;
    std::cout << "ugli: wrote " << outcome.written.size() << " cells to " << out.string() << std::endl;
    return 0;
}

int report(const std::string& kit_name, const std::string& corner_name, const std::string& view,
           const std::vector<std::string>& cells, const std::string& subset, const std::string& library,
           const std::string& results_path, const std::string& compare_path, const std::string& devices_path,
           const std::string& signoff_dir, const std::string& checked_path, const std::string& paths_path,
           const std::string& pending, const std::filesystem::path& out, const std::string& run)
{
    auto catalogue = load_catalogue(source_dir() / "data", kit_name, default_pdk_root());
    const Corner& corner = catalogue.corner(corner_name);
    const Scope scope = run_scope(catalogue, cells, subset);
    auto results = read_results(results_path);
    require_scope(results, results_path, kit_name, corner, view, scope);

    // Every point whose split misses must stand on the pending list, and no row may outlive its miss
    const auto errors = split_pending_errors(results, read_pending_rows(pending));
    for (const auto& error : errors)
        std::cerr << "ugli: " << error << std::endl;
    if (!errors.empty())
        throw std::runtime_error(std::to_string(errors.size()) + " leakage split rows of " + pending +
                                 " disagree with the results");
    std::optional<CornerResults> other;
    if (!compare_path.empty())
        other = read_results(compare_path);
    std::optional<DeviceStudy> study;
    if (!devices_path.empty())
        study = read_device_study(devices_path);
    const auto references = load_stack_references((source_dir() / "data" / "stack_studies.toml").string());
    std::optional<KitComparison> kit;
    if (!signoff_dir.empty())
        kit = read_kit_comparison(signoff_dir, results.manifest.corner);
    std::optional<CheckedTiming> checked;
    if (!checked_path.empty())
        checked = read_checked_timing(checked_path, results.manifest.corner);
    std::optional<CheckedPaths> paths;
    if (!paths_path.empty())
        paths = read_checked_paths(paths_path, results.manifest.corner);
    const std::string described = "It describes the library `" + library + "`, written from the same results. " +
                                  scope_sentence(catalogue, scope);
    write_atomically(out, corner_report(results, run, other ? &*other : nullptr, study ? &*study : nullptr,
                                       &references, kit ? &*kit : nullptr, described,
                                       checked ? &*checked : nullptr, paths ? &*paths : nullptr));
    std::cout << "ugli: wrote " << out.string() << std::endl;
    return 0;
}

int jobs(const std::string& kit_name, const std::string& corner_name, const std::vector<std::string>& cells,
         const std::string& view, const std::filesystem::path& build, const std::filesystem::path& cache, bool timed,
         const std::string& index_lists_path)
{
    auto catalogue = load_catalogue(source_dir() / "data", kit_name, default_pdk_root());
    catalogue.corner(corner_name);

    // The plain view's shards go to a folder of their own, as in the Makefile
    if (view != "extracted" && view != "plain")
        throw InputError("unknown netlist view " + view + " (extracted or plain)");
    const std::string view_folder = view == "extracted" ? "" : view;
    for (const auto& cell : cells) {
        catalogue.cell(cell);
        const auto shard = build / "results" / view_folder / corner_name / (cell + ".json");
        std::cout << "ugli characterise --kit " << kit_name << " --corner " << corner_name << " --cell " << cell
                  << " --view " << view << " --extracted " << (build / "extracted").string() << " --run-dir "
                  << (build / "run" / view_folder / corner_name / cell).string() << " --cache "
                  << (cache.empty() ? build / "cache" : cache).string() << " --out " << shard.string()
                  << (timed ? " --timing --index-lists " + index_lists_path : std::string()) << "\n";
    }
    return 0;
}

// Write what the workers of a corner and view read besides their netlists, sources and templates, and
// touch the file only when that changed, so that make runs a worker again exactly when one of them moved
int inputs(const std::string& kit_name, const std::string& corner_name, const std::string& view, bool timed,
           const std::filesystem::path& index_lists_path, const std::filesystem::path& out)
{
    auto catalogue = load_catalogue(source_dir() / "data", kit_name, default_pdk_root());
    const Corner& corner = catalogue.corner(corner_name);
    const Kit& kit = catalogue.kit;
    const auto pdk_root = kit.root.parent_path();
    if (!view.empty() && view != "extracted" && view != "plain")
        throw InputError("unknown netlist view " + view + " (extracted or plain)");

    // Digest the corner's model section and the kit's Liberty header
    const DigestSet models = DigestSet::take(".lib " + kit.models.string() + " " + corner.section + "\n", kit.root);
    const KitHeader header = read_kit_header(kit.liberty);

    std::ostringstream text;
    text << "kit " << kit.name << ", library " << kit.library << "\n"
         << "models " << portable_path(kit.models, pdk_root) << " section " << corner.section << ", SHA-256 "
         << models.combined() << "\n"
         << "cell netlist " << portable_path(kit.netlist, pdk_root) << ", SHA-256 " << sha256_file(kit.netlist) << "\n"
         << "LEF " << portable_path(kit.lef, pdk_root) << ", SHA-256 " << sha256_file(kit.lef) << "\n"
         << "kit Liberty " << portable_path(kit.liberty, pdk_root) << ", header SHA-256 "
         << sha256_hex(header.digest_text) << "\n"
         << "corner " << corner.name << ", section " << corner.section << ", VDD " << spice_number(corner.vdd)
         << " V, temperature " << spice_number(corner.temperature) << " C\n";
    if (!view.empty())
        text << "view " << view << "\n";
    if (timed)
        text << "timing on the index lists " << portable_path(std::filesystem::absolute(index_lists_path), pdk_root)
             << ", SHA-256 " << sha256_file(index_lists_path) << "\n";
    else if (!view.empty())
        text << "timing not characterised\n";

    // Keep the file's time when nothing moved
    std::string earlier;
    if (std::ifstream stream{out, std::ios::binary}) {
        std::ostringstream content;
        content << stream.rdbuf();
        earlier = content.str();
    }
    const std::string what = "ugli: the inputs of " + corner.name + (view.empty() ? "" : " in the " + view + " view");
    if (earlier == text.str()) {
        std::cout << what << " are unchanged" << std::endl;
        return 0;
    }
    write_atomically(out, text.str());
    std::cout << what << (earlier.empty() ? " are recorded in " : " changed; recorded in ") << out.string()
              << std::endl;
    return 0;
}

// Write the index lists of every data arc from the kit's Liberty, with the refinement's points and those given
int index_lists(const std::string& kit_name, const std::string& refinement_path, const std::vector<std::string>& points,
                const std::filesystem::path& out, const std::string& run)
{
    auto catalogue = load_catalogue(source_dir() / "data", kit_name, default_pdk_root());
    std::vector<Cell> cells;
    for (const auto& name : catalogue.cell_order)
        cells.push_back(catalogue.cell(name));
    auto lists = read_kit_index_lists(catalogue.kit.liberty, catalogue.kit.prefix, cells);
    if (!refinement_path.empty())
        lists = add_refinement(lists, read_refinement(refinement_path));
    lists = add_points(lists, points);

    write_index_lists(lists, out, run);
    std::size_t added = 0;
    for (const auto& arc : lists.arcs)
        added += arc.added_slews_ns.size() + arc.added_loads_pf.size();
    std::cout << "ugli: wrote the index lists of " << lists.arcs.size() << " arcs of " << cells.size()
              << " cells from " << lists.kit_liberty << " with " << added << " added points"
              << (refinement_path.empty() ? "" : " (refinement " + refinement_path + ")") << " to " << out.string()
              << std::endl;
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    CLI::App app{"UGLI characterisation bench"};
    app.require_subcommand(1);
    const std::string run = command_line(argc, argv);

    std::string kit = "sky130A", corner, cell, cells_text, results_path, compare_path, devices_path, signoff_dir,
                checked_path, paths_path, pending = "signoff/pending", subset, library;
    std::string view = "extracted", extracted_dir = "build/extracted", inputs_view;
    std::string run_dir, cache_dir = "build/cache", out, build = "build", jobs_cache;
    std::vector<std::string> shards, points;
    std::string index_lists_path = (source_dir() / "data" / "index_lists.toml").string(), refinement_path;
    bool timed = false;

    auto* characterise_command = app.add_subcommand("characterise", "one cell at one corner, in one session");
    characterise_command->add_option("--kit", kit);
    characterise_command->add_option("--corner", corner)->required();
    characterise_command->add_option("--cell", cell)->required();
    characterise_command->add_option("--view", view, "extracted (released) or plain");
    characterise_command->add_option("--extracted", extracted_dir, "folder of signoff extract's CELL.spice");
    characterise_command->add_option("--run-dir", run_dir)->required();
    characterise_command->add_option("--cache", cache_dir);
    characterise_command->add_option("--out", out)->required();
    characterise_command->add_option("--index-lists", index_lists_path, "the committed index lists of the data arcs");
    characterise_command->add_flag("--timing", timed, "also characterise the data arcs' tables");

    auto* devices_command = app.add_subcommand("devices", "sweep the stack studies' devices at one corner");
    devices_command->add_option("--kit", kit);
    devices_command->add_option("--corner", corner)->required();
    devices_command->add_option("--run-dir", run_dir)->required();
    devices_command->add_option("--cache", cache_dir);
    devices_command->add_option("--out", out)->required();

    auto* merge_command = app.add_subcommand("merge", "merge the shards of one corner");
    merge_command->add_option("--out", out)->required();
    merge_command->add_option("shards", shards)->required();

    auto* liberty_command = app.add_subcommand("liberty", "write the corner's Liberty");
    liberty_command->add_option("--kit", kit);
    liberty_command->add_option("--corner", corner, "the corner to write, whose entry the results must match")
        ->required();
    liberty_command->add_option("--view", view, "the netlist view that the results must come from");
    liberty_command->add_option("--results", results_path)->required();
    liberty_command->add_option("--cells", cells_text)->required();
    liberty_command->add_option("--subset", subset, "the cells joined by '-', for fewer cells than the catalogue's");
    liberty_command->add_option("--pending", pending);
    liberty_command->add_option("--out", out)->required();

    auto* report_command = app.add_subcommand("report", "write the corner's Markdown report");
    report_command->add_option("--kit", kit);
    report_command->add_option("--corner", corner, "the corner to report, whose entry the results must match")
        ->required();
    report_command->add_option("--view", view, "the netlist view that the results must come from");
    report_command->add_option("--cells", cells_text)->required();
    report_command->add_option("--subset", subset, "the cells joined by '-', for fewer cells than the catalogue's");
    report_command->add_option("--library", library, "the library written from the same results")->required();
    report_command->add_option("--results", results_path)->required();
    report_command->add_option("--compare", compare_path,
                               "the stack cells in the other netlist view, for the leakage split and the stack studies");
    report_command->add_option("--devices", devices_path, "the stack devices' sweeps of `ugli devices`");
    report_command->add_option("--signoff", signoff_dir,
                               "the output folder of `signoff run`, for the median against the kit's tables");
    report_command->add_option("--check", checked_path,
                               "the JSON figures of `ugli-check corner`, for the errors against fresh runs");
    report_command->add_option("--paths", paths_path, "the JSON figures of `ugli-check paths`, for the timed paths");
    report_command->add_option("--pending", pending);
    report_command->add_option("--out", out)->required();

    auto* jobs_command = app.add_subcommand("jobs", "print one worker command line per cell");
    jobs_command->add_option("--kit", kit);
    jobs_command->add_option("--corner", corner)->required();
    jobs_command->add_option("--cells", cells_text)->required();
    jobs_command->add_option("--build", build);
    jobs_command->add_option("--cache", jobs_cache, "the cache folder (default BUILD/cache)");
    jobs_command->add_option("--view", view, "extracted (released) or plain");
    jobs_command->add_flag("--timing", timed, "the workers also characterise the data arcs' tables");
    jobs_command->add_option("--index-lists", index_lists_path, "the committed index lists of the data arcs");

    auto* inputs_command =
        app.add_subcommand("inputs", "record a corner's inputs for make, touching the file only when they change");
    inputs_command->add_option("--kit", kit);
    inputs_command->add_option("--corner", corner)->required();
    inputs_command->add_option("--view", inputs_view, "the workers' netlist view; none for the stack devices");
    inputs_command->add_flag("--timing", timed, "the workers also characterise the data arcs' tables");
    inputs_command->add_option("--index-lists", index_lists_path, "the committed index lists of the data arcs");
    inputs_command->add_option("--out", out)->required();

    auto* index_command = app.add_subcommand("index-lists", "write the index lists of the data arcs from the kit");
    index_command->add_option("--kit", kit);
    index_command->add_option("--refinement", refinement_path, "the grid refinement whose points are added");
    index_command->add_option("--add", points, "a point to add, CELL:PIN:slew:VALUE or CELL:PIN:load:VALUE");
    index_command->add_option("--out", out)->required();

    auto* refine_command =
        app.add_subcommand("refine", "refine the index lists of one cell's data arcs at one corner, in one session");
    refine_command->add_option("--kit", kit);
    refine_command->add_option("--corner", corner)->required();
    refine_command->add_option("--cell", cell)->required();
    refine_command->add_option("--view", view, "extracted (released) or plain");
    refine_command->add_option("--extracted", extracted_dir, "folder of signoff extract's CELL.spice");
    refine_command->add_option("--run-dir", run_dir)->required();
    refine_command->add_option("--cache", cache_dir);
    refine_command->add_option("--index-lists", index_lists_path, "the committed index lists of the data arcs");
    refine_command->add_option("--out", out)->required();

    auto* refinement_command =
        app.add_subcommand("refinement", "merge the cells' refinements into the committed refinement file");
    refinement_command->add_option("--out", out)->required();
    refinement_command->add_option("results", shards, "the JSON results of ugli refine")->required();

    CLI11_PARSE(app, argc, argv);

    try {
        if (*characterise_command)
            return characterise(kit, corner, cell, view, extracted_dir, run_dir, cache_dir, out, index_lists_path,
                                timed, run);
        if (*devices_command)
            return devices(kit, corner, run_dir, cache_dir, out, run);
        if (*merge_command)
            return merge(shards, out, run);
        if (*liberty_command)
            return liberty(kit, corner, view, results_path, split_list(cells_text), subset, pending, out, run);
        if (*report_command)
            return report(kit, corner, view, split_list(cells_text), subset, library, results_path, compare_path,
                          devices_path, signoff_dir, checked_path, paths_path, pending, out, run);
        if (*jobs_command)
            return jobs(kit, corner, split_list(cells_text), view, build, jobs_cache, timed, index_lists_path);
        if (*inputs_command)
            return inputs(kit, corner, inputs_view, timed, index_lists_path, out);
        if (*index_command)
            return index_lists(kit, refinement_path, points, out, run);
        if (*refine_command)
            return refine(kit, corner, cell, view, extracted_dir, run_dir, cache_dir, out, index_lists_path, run);
        if (*refinement_command)
            return refinement(shards, out, run);
    } catch (const InputError& error) {
        std::cerr << "ugli: " << error.what() << std::endl;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "ugli: " << error.what() << std::endl;
        return 1;
    }
    return 1;
}
