// Warm reruns of timing points from the cache
#include "bench_support.h"
#include "cache/store.h"
#include "support.h"

#include "results/results.h"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <nlohmann/json.hpp>

#include <iostream>

using namespace ugli;
using namespace bench_support;
using namespace test_support;
using Catch::Matchers::ContainsSubstring;

namespace {

// One timed worker run of a cell and what it wrote
struct TimedRun {
    CommandOutcome outcome;
    CellResult cell;

    int analyses() const { return cell.op_count + cell.tran_count; }
};

// Characterise one cell and its data arcs in a worker of its own
TimedRun run_timed_worker(const Scratch& scratch, const std::string& cell, const std::string& name,
                          const std::filesystem::path& cache, const std::filesystem::path& lists)
{
    const auto results_path = scratch / (name + ".json");
    const std::string command = quoted(UGLI_BINARY) + " characterise --kit sky130A --corner " + corner_name +
                                " --cell " + cell + " --extracted " + quoted(extracted_fixtures()) + " --run-dir " +
                                quoted(scratch / ("run_" + name)) + " --cache " + quoted(cache) + " --out " +
                                quoted(results_path) + " --timing --index-lists " + quoted(lists);
    TimedRun run;
    run.outcome = run_command(command);
    std::cout << "timing warm: " << name << " run of " << cell << ", status " << run.outcome.status << "\n"
              << run.outcome.output << std::flush;
    REQUIRE(run.outcome.status == 0);
    const auto results = read_results(results_path.string());
    REQUIRE(results.cells.size() == 1);
    run.cell = results.cells.front();
    std::cout << "timing warm: " << name << " " << run.cell.circuit_loads << " circuit loads, " << run.analyses()
              << " analyses (" << run.cell.timing_transients << " timing), " << run.cell.cache_hits
              << " cache hits, " << run.cell.timing_resets << " resets before timing points, "
              << run.cell.window_doublings << " window doublings" << std::endl;
    return run;
}

// Cache entries, and those whose stored point is an unfinished window
struct StoredEntries {
    int all = 0;
    int unfinished = 0;
};

StoredEntries stored_entries(const std::filesystem::path& cache)
{
    StoredEntries count;
    const Store store(cache);
    for (const auto& item : std::filesystem::directory_iterator(cache)) {
        if (!item.is_regular_file() || item.path().filename().string().front() == '.')
            continue;
        const Lookup lookup = store.find(item.path().filename().string());
        REQUIRE(lookup.hit());
        ++count.all;
        const auto entry = nlohmann::json::parse(lookup.value);
        if (entry.contains("unfinished")) {
            std::cout << "timing warm: unfinished entry " << item.path().filename().string() << ": "
                      << entry.at("unfinished").get<std::string>() << std::endl;
            ++count.unfinished;
        }
    }
    return count;
}

}  // namespace

TEST_CASE("a warm timed worker repeats its window doublings from the cache and simulates nothing",
          "[timing][cache][ngspice]")
{
    const Scratch scratch("timing_warm");
    const auto cache = scratch / "cache";
    const auto lists = source_dir() / "tests" / "cases" / "timing" / "inv_1_lists.toml";
    REQUIRE(std::filesystem::is_regular_file(lists));

    // Cold: every point simulated in one circuit, the short windows stored as unfinished
    const auto cold = run_timed_worker(scratch, "inv_1", "cold", cache, lists);
    REQUIRE(cold.cell.ok);
    REQUIRE(cold.cell.timing.size() == 1);
    REQUIRE(cold.cell.timing.front().ok);
    CHECK(cold.cell.circuit_loads == 1);
    CHECK(cold.cell.timing_transients > 0);
    CHECK(cold.cell.timing_resets == 0);
    CHECK_THAT(cold.outcome.output, ContainsSubstring(" 0 resets before timing points"));
    REQUIRE(cold.cell.window_doublings > 0);
    const auto stored = stored_entries(cache);
    CHECK(stored.unfinished == cold.cell.window_doublings);

    // A timing point holds two transients in one entry, and an unfinished one at least its rising edge
    CHECK(stored.all < cold.analyses());

    // Warm: every point read back, the doublings too
    const auto warm = run_timed_worker(scratch, "inv_1", "warm", cache, lists);
    CHECK(warm.cell.circuit_loads == 0);
    CHECK(warm.analyses() == 0);
    CHECK(warm.cell.timing_transients == 0);
    CHECK(warm.cell.cache_hits == stored.all);
    CHECK(warm.cell.cache_rejected == 0);
    CHECK(warm.cell.timing_resets == 0);
    CHECK_THAT(warm.outcome.output, ContainsSubstring(" 0 resets before timing points"));
    CHECK(warm.cell.window_doublings == cold.cell.window_doublings);

    // Same timing values
    const nlohmann::json cold_timing = cold.cell.timing;
    const nlohmann::json warm_timing = warm.cell.timing;
    std::cout << "timing warm: cold cell_rise " << cold_timing.at(0).at("cell_rise_s").dump() << ", warm "
              << warm_timing.at(0).at("cell_rise_s").dump() << std::endl;
    CHECK(warm_timing == cold_timing);
}
