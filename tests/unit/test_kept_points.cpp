// Points kept by a killed worker
#include "bench_support.h"
#include "support.h"

#include "liberty/writer.h"
#include "measure/manifest.h"
#include "results/results.h"

#include <catch2/catch_test_macros.hpp>

#include <nlohmann/json.hpp>

#include <fcntl.h>
#include <signal.h>
#include <sys/wait.h>
#include <unistd.h>

#include <iostream>
#include <string>
#include <vector>

using namespace ugli;
using namespace bench_support;
using namespace test_support;

namespace {

// Entries a killed worker must leave behind
constexpr std::size_t wanted_entries = 4;

// Checks of the cache folder before the worker is given up; at one check a millisecond this is
// far more than a cold inv_1 run needs to store its first entries
constexpr int poll_limit = 300000;

// Entry files in a cache folder, leaving out temporaries, which start with a dot
std::size_t stored_entries(const std::filesystem::path& cache)
{
    std::error_code error;
    std::size_t count = 0;
    for (std::filesystem::directory_iterator item(cache, error), end; !error && item != end; item.increment(error))
        if (item->path().filename().string().front() != '.')
            ++count;
    return count;
}

std::vector<std::string> worker_arguments(const std::filesystem::path& folder, const std::string& name,
                                          const std::filesystem::path& cache)
{
    return {UGLI_BINARY, "characterise", "--kit", "sky130A", "--corner", corner_name, "--cell", "inv_1",
            "--view", "extracted", "--extracted", extracted_fixtures().string(),
            "--run-dir", (folder / ("run_" + name)).string(), "--cache", cache.string(),
            "--out", (folder / (name + ".json")).string()};
}

// Start a worker with its streams in a log file and one thread. Everything is prepared before the
// fork, so the child only opens, redirects and executes.
pid_t start_worker(const std::vector<std::string>& arguments, const std::filesystem::path& log)
{
    std::vector<char*> argument_pointers;
    for (const auto& argument : arguments)
        argument_pointers.push_back(const_cast<char*>(argument.c_str()));
    argument_pointers.push_back(nullptr);

    std::vector<std::string> environment{"OMP_NUM_THREADS=1"};
    for (char** variable = environ; *variable; ++variable)
        if (std::string(*variable).rfind("OMP_NUM_THREADS=", 0) != 0)
            environment.emplace_back(*variable);
    std::vector<char*> environment_pointers;
    for (const auto& variable : environment)
        environment_pointers.push_back(const_cast<char*>(variable.c_str()));
    environment_pointers.push_back(nullptr);
    const std::string log_name = log.string();

    const pid_t pid = fork();
    if (pid == 0) {
        const int output = open(log_name.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
        if (output < 0)
            _exit(126);
        dup2(output, 1);
        dup2(output, 2);
        execve(argument_pointers.front(), argument_pointers.data(), environment_pointers.data());
        _exit(127);
    }
    return pid;
}

struct WorkerRun {
    CommandOutcome outcome;
    CellResult cell;

    int analyses() const { return cell.op_count + cell.tran_count; }
};

// Run a worker to its end and read its result
WorkerRun run_worker(const std::filesystem::path& folder, const std::string& name, const std::filesystem::path& cache)
{
    std::string command = "OMP_NUM_THREADS=1";
    for (const auto& argument : worker_arguments(folder, name, cache))
        command += " " + bench_support::quoted(std::filesystem::path(argument));
    WorkerRun run;
    run.outcome = run_command(command);
    std::cout << "kept: " << name << " run, status " << run.outcome.status << "\n" << run.outcome.output << std::flush;
    REQUIRE(run.outcome.status == 0);
    const auto results = read_results((folder / (name + ".json")).string());
    REQUIRE(results.cells.size() == 1);
    run.cell = results.cells.front();
    std::cout << "kept: " << name << " " << run.analyses() << " analyses, " << run.cell.cache_hits << " cache hits, "
              << run.cell.cache_rejected << " refused" << std::endl;
    return run;
}

// Write the subset library of inv_1 from one result and return it without its leading comment block
std::string library_body(const std::filesystem::path& folder, const std::string& name)
{
    const auto catalogue = load_catalogue(source_dir() / "data", "sky130A", default_pdk_root());
    const auto library = folder / ("lib_" + name) /
                         (library_name(catalogue.kit, catalogue.corner(corner_name), "inv_1") + ".lib");
    const std::string command =
        quoted(UGLI_BINARY) + " liberty --kit sky130A --corner " + corner_name +
        " --view extracted --cells inv_1 --subset inv_1 --results " + quoted(folder / (name + ".json")) +
        " --pending " + quoted(folder / "pending") + " --out " + quoted(library);
    const auto outcome = run_command(command);
    std::cout << "kept: liberty of the " << name << " run, status " << outcome.status << "\n"
              << outcome.output << std::flush;
    REQUIRE(outcome.status == 0);

    const std::string text = read_text(library);
    const auto end = text.find("*/\n");
    REQUIRE(text.rfind("/*", 0) == 0);
    REQUIRE(end != std::string::npos);
    return text.substr(end + 3);
}

}  // namespace

TEST_CASE("a killed worker keeps its points", "[cache][ngspice]")
{
    Scratch scratch("kept_points");
    const auto cache = scratch / "cache";

    // Note the bench sources, because every cache key holds their digest and an edit to them
    // between the runs gives the rerun no hits
    const std::string sources = measurement_digest();

    // Start a cold worker and kill it once it has stored enough entries
    const pid_t pid = start_worker(worker_arguments(scratch.root(), "killed", cache), scratch / "killed.log");
    REQUIRE(pid > 0);
    int polls = 0;
    bool exited = false;
    int status = 0;
    for (; polls < poll_limit; ++polls) {
        if (stored_entries(cache) >= wanted_entries)
            break;
        if (waitpid(pid, &status, WNOHANG) == pid) {
            exited = true;
            break;
        }
        usleep(1000);
    }
    if (!exited) {
        kill(pid, SIGKILL);
        REQUIRE(waitpid(pid, &status, 0) == pid);
    }
    const std::size_t left = stored_entries(cache);
    std::cout << "kept: worker stopped after " << polls << " checks with " << left << " entries stored, "
              << (WIFSIGNALED(status) ? "killed by signal " + std::to_string(WTERMSIG(status))
                                      : "exited with status " + std::to_string(WEXITSTATUS(status)))
              << "\n"
              << read_text(scratch / "killed.log") << std::flush;
    REQUIRE_FALSE(exited);
    REQUIRE(WIFSIGNALED(status));
    CHECK(WTERMSIG(status) == SIGKILL);
    CHECK(left >= wanted_entries);
    CHECK_FALSE(std::filesystem::exists(scratch / "killed.json"));

    // Rerun into the same cache, then run cold into a cache of its own
    const auto rerun = run_worker(scratch.root(), "rerun", cache);
    const auto cold = run_worker(scratch.root(), "cold", scratch / "cold_cache");
    CHECK(rerun.cell.cache_rejected == 0);
    CHECK(rerun.cell.cache_hits == static_cast<int>(left));
    CHECK(rerun.cell.cache_hits + rerun.analyses() == cold.analyses());
    CHECK(cold.cell.cache_hits == 0);
    CHECK(stored_entries(cache) == static_cast<std::size_t>(cold.analyses()));

    // Name an edit of the bench sources during the runs as the cause of missed hits
    const bool sources_kept = measurement_digest() == sources;
    if (!sources_kept)
        std::cout << "kept: the bench sources under src/measure, src/results, src/ngspice or src/deck changed during the runs"
                  << std::endl;
    CHECK(sources_kept);

    // Measured values agree exactly
    CHECK(nlohmann::json(rerun.cell.leakage) == nlohmann::json(cold.cell.leakage));
    CHECK(nlohmann::json(rerun.cell.pins) == nlohmann::json(cold.cell.pins));
    CHECK(rerun.cell.leakage.size() == cold.cell.leakage.size());
    CHECK_FALSE(cold.cell.leakage.empty());
    CHECK_FALSE(cold.cell.pins.empty());

    // Both libraries agree below their leading comments
    write_text(scratch / "pending", "");
    const std::string rerun_library = library_body(scratch.root(), "rerun");
    const std::string cold_library = library_body(scratch.root(), "cold");
    std::cout << "kept: library bodies of " << rerun_library.size() << " and " << cold_library.size()
              << " characters" << std::endl;
    CHECK_FALSE(cold_library.empty());
    CHECK(rerun_library == cold_library);
}
