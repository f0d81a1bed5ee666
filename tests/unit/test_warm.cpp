// Warm reruns from the cache
#include "bench_support.h"
#include "support.h"

#include "cache/digest.h"
#include "cache/store.h"
#include "measure/bench.h"
#include "measure/manifest.h"
#include "results/results.h"
#include "ngspice/session.h"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <nlohmann/json.hpp>

#include <algorithm>
#include <iostream>
#include <set>

using namespace ugli;
using namespace bench_support;
using namespace test_support;
using Catch::Matchers::ContainsSubstring;

namespace {

// One worker run of a cell and what it wrote
struct WorkerRun {
    CommandOutcome outcome;
    CellResult cell;

    int analyses() const { return cell.op_count + cell.tran_count; }
};

// Characterise one cell in a worker of its own, with the given cache
WorkerRun run_worker(const Scratch& scratch, const std::string& cell, const std::string& name,
                     const std::filesystem::path& cache)
{
    const auto results_path = scratch / (name + ".json");
    const std::string command = quoted(UGLI_BINARY) + " characterise --kit sky130A --corner " + corner_name +
                                " --cell " + cell + " --extracted " + quoted(extracted_fixtures()) + " --run-dir " +
                                quoted(scratch / ("run_" + name)) + " --cache " + quoted(cache) + " --out " +
                                quoted(results_path);
    WorkerRun run;
    run.outcome = run_command(command);
    std::cout << "warm: " << name << " run of " << cell << ", status " << run.outcome.status << "\n"
              << run.outcome.output << std::flush;
    REQUIRE(run.outcome.status == 0);
    const auto results = read_results(results_path.string());
    REQUIRE(results.cells.size() == 1);
    run.cell = results.cells.front();
    std::cout << "warm: " << name << " " << run.cell.circuit_loads << " circuit loads, " << run.analyses()
              << " analyses, " << run.cell.cache_hits << " cache hits, " << run.cell.cache_rejected
              << " refused" << std::endl;
    return run;
}

// Entry files of a cache, sorted by name
std::vector<std::filesystem::path> entries(const std::filesystem::path& cache)
{
    std::vector<std::filesystem::path> files;
    for (const auto& item : std::filesystem::directory_iterator(cache))
        if (item.is_regular_file() && item.path().filename().string().front() != '.')
            files.push_back(item.path());
    std::sort(files.begin(), files.end());
    return files;
}

// Leakage and capacitance of a result, compared exactly through their JSON
void require_same_values(const CellResult& warm, const CellResult& cold)
{
    CHECK(nlohmann::json(warm.leakage) == nlohmann::json(cold.leakage));
    CHECK(nlohmann::json(warm.pins) == nlohmann::json(cold.pins));
}

std::size_t count_of(const std::string& text, const std::string& word)
{
    std::size_t count = 0;
    for (auto position = text.find(word); position != std::string::npos; position = text.find(word, position + 1))
        ++count;
    return count;
}

// A cell's leakage bench on a given fixture, with a cache of its own as the worker sets it up
struct CachedCell {
    LoadedCell& loaded;
    Store store;
    DigestSet digests;
    LeakageBench leakage;

    CachedCell(LoadedCell& cell, const std::filesystem::path& cache, const Fixture& fixture)
        : loaded(cell), store(cache), digests(DigestSet::take(cell.fixture.text(), cell.setup.context.kit.root)),
          leakage(cell.setup.context, cell.setup.cell, fixture)
    {
        auto& context = cell.setup.context;
        context.store = &store;
        context.digests = &digests;
        context.measurement_digest = measurement_digest();
        leakage.prepare();
    }

    ~CachedCell()
    {
        loaded.setup.context.store = nullptr;
        loaded.setup.context.digests = nullptr;
    }

    void commit() { store.commit(digests, digests); }
};

}  // namespace

TEST_CASE("a warm worker loads no circuit, and one missing point costs one load", "[cache][ngspice]")
{
    Scratch scratch("warm_loads");
    const auto cache = scratch / "cache";

    const auto cold = run_worker(scratch, "inv_1", "cold", cache);
    REQUIRE(cold.cell.circuit_loads == 1);
    REQUIRE(cold.analyses() > 0);
    CHECK(cold.cell.cache_hits == 0);
    CHECK(entries(cache).size() == static_cast<std::size_t>(cold.analyses()));

    // Every point stored
    const auto warm = run_worker(scratch, "inv_1", "warm", cache);
    CHECK(warm.cell.circuit_loads == 0);
    CHECK(warm.analyses() == 0);
    CHECK(warm.cell.cache_hits == cold.analyses());
    CHECK(warm.cell.cache_rejected == 0);
    require_same_values(warm.cell, cold.cell);

    // One point missing
    const auto files = entries(cache);
    REQUIRE(files.size() > 1);
    std::filesystem::remove(files[files.size() / 2]);
    const auto missing = run_worker(scratch, "inv_1", "missing", cache);
    CHECK(missing.cell.circuit_loads == 1);
    CHECK(missing.analyses() == 1);
    CHECK(missing.cell.cache_hits == cold.analyses() - 1);
    require_same_values(missing.cell, cold.cell);
}

TEST_CASE("a refused cache entry is simulated again and reported", "[cache][ngspice]")
{
    Scratch scratch("warm_refused");
    const auto cache = scratch / "cache";
    const auto cold = run_worker(scratch, "inv_1", "cold", cache);
    const auto files = entries(cache);
    REQUIRE(files.size() >= 5);

    // Garble one entry under a true content line, copy another onto a third key, strip the key line of
    // a fourth, and change one digit in the value of a fifth
    const std::string garbled_key = files[0].filename().string();
    const std::string garbled = "{\"currents\": ";
    write_text(files[0], Store::key_line(garbled_key) + Store::content_line(garbled) + garbled);
    std::filesystem::copy_file(files[1], files[2], std::filesystem::copy_options::overwrite_existing);
    const std::string stripped = read_text(files[3]);
    write_text(files[3], stripped.substr(stripped.find('\n') + 1));
    const auto edited = std::find_if(files.begin() + 4, files.end(), [](const std::filesystem::path& file) {
        return read_text(file).find("e-1") != std::string::npos;
    });
    REQUIRE(edited != files.end());
    const std::string edited_key = edited->filename().string();
    write_text(*edited, replace_once(read_text(*edited), "e-1", "e-0"));
    std::cout << "warm: changed one exponent digit of " << edited_key << std::endl;

    const auto warm = run_worker(scratch, "inv_1", "refused", cache);
    CHECK(warm.cell.cache_rejected == 4);
    CHECK(warm.cell.circuit_loads == 1);
    CHECK(warm.analyses() == 4);
    CHECK(warm.cell.cache_hits == cold.analyses() - 4);
    CHECK(count_of(warm.outcome.output, "refused cache entry") == 4);
    CHECK_THAT(warm.outcome.output, ContainsSubstring(garbled_key + ": its content does not parse"));
    CHECK_THAT(warm.outcome.output, ContainsSubstring(files[2].filename().string() + ": its key line names " +
                                                      files[1].filename().string()));
    CHECK_THAT(warm.outcome.output, ContainsSubstring(files[3].filename().string() + ": it has no key line"));
    CHECK_THAT(warm.outcome.output,
               ContainsSubstring(edited_key + ": its value does not match the digest on its content line"));
    require_same_values(warm.cell, cold.cell);

    // The simulated points replace the refused entries
    const auto again = run_worker(scratch, "inv_1", "again", cache);
    CHECK(again.cell.circuit_loads == 0);
    CHECK(again.analyses() == 0);
    CHECK(again.cell.cache_rejected == 0);
}

TEST_CASE("a stored gmin continuation gives the cold value bit for bit", "[cache][ngspice]")
{
    LoadedCell loaded("warm_chain", "nor4_1");
    const std::map<std::string, bool> all_low = {{"A", false}, {"B", false}, {"C", false}, {"D", false}};
    const auto cache = loaded.scratch / "cache";
    const int loads = loaded.session.circuit_loads();

    // Cold: every step simulated and stored
    LeakageVector cold;
    {
        CachedCell cell(loaded, cache, loaded.fixture);
        cold = cell.leakage.measure(all_low);
        std::cout << "warm: nor4_1 !A&!B&!C&!D cold " << spice_number(cold.power_w) << " W from "
                  << cell.leakage.operating_points() << " operating points" << std::endl;
        REQUIRE(cold.ok);
        REQUIRE(cell.leakage.operating_points() >= 8);
        cell.commit();
    }

    // Warm: the chain of steps read back, nothing simulated or loaded
    const Fixture fixture(loaded.setup.context, loaded.setup.cell);
    CachedCell cell(loaded, cache, fixture);
    const auto warm = cell.leakage.measure(all_low);
    std::cout << "warm: nor4_1 !A&!B&!C&!D warm " << spice_number(warm.power_w) << " W from "
              << cell.leakage.operating_points() << " operating points and " << cell.leakage.cache_hits()
              << " cache hits" << std::endl;
    REQUIRE(warm.ok);
    CHECK(cell.leakage.operating_points() == 0);
    CHECK_FALSE(fixture.loaded());
    CHECK(loaded.session.circuit_loads() == loads);
    CHECK(warm.power_w == cold.power_w);
    CHECK(nlohmann::json(warm) == nlohmann::json(cold));
}

TEST_CASE("a failed solve is stored with its failure and not repeated", "[cache][ngspice]")
{
    // nor4_1 !A&B&C&D at gmin 1e-15 on the first rung does not converge at ff_n40C_1v95
    LoadedCell loaded("warm_failed", "nor4_1", "ff_n40C_1v95");
    LeakageSpec spec;
    spec.inputs = {{"A", false}, {"B", true}, {"C", true}, {"D", true}};
    spec.gmin = loaded.setup.context.options.gmin_steps.front();
    spec.setting = loaded.setup.context.options.ladder.front();
    const auto cache = loaded.scratch / "cache";

    std::string failure;
    {
        CachedCell cell(loaded, cache, loaded.fixture);
        const int before = cell.leakage.operating_points();
        const auto cold = cell.leakage.solve(spec);
        std::cout << "warm: nor4_1 !A&B&C&D first rung gmin 1e-15 cold: " << (cold.ok ? "solved" : cold.failure)
                  << std::endl;
        REQUIRE_FALSE(cold.ok);
        REQUIRE(cell.leakage.operating_points() == before + 1);
        failure = cold.failure;
        cell.commit();
    }

    const Fixture fixture(loaded.setup.context, loaded.setup.cell);
    CachedCell cell(loaded, cache, fixture);
    const auto warm = cell.leakage.solve(spec);
    std::cout << "warm: the same solve warm: " << (warm.ok ? "solved" : warm.failure) << std::endl;
    CHECK_FALSE(warm.ok);
    CHECK(warm.cached);
    CHECK(warm.failure == failure);
    CHECK(cell.leakage.operating_points() == 0);
    CHECK(cell.leakage.cache_hits() == 2);
    CHECK_FALSE(fixture.loaded());
}
