// Command line tests on bad input
#include "bench_support.h"
#include "results_support.h"
#include "support.h"

#include "results/results.h"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <stdio.h>
#include <sys/wait.h>

#include <algorithm>
#include <cmath>
#include <functional>
#include <iostream>

using namespace ugli;
using namespace bench_support;
using namespace test_support;
using Catch::Matchers::ContainsSubstring;

namespace {

const std::filesystem::path kit_root = default_pdk_root() / "sky130A";
const std::string netlist = "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";
const std::string kit_liberty = "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";

std::filesystem::path cases()
{
    return source_dir() / "tests" / "cases" / "bench";
}

struct Outcome {
    int status = -1;
    std::string output;
};

// Run the built binary with its output and error streams joined
Outcome run(const std::string& environment, const std::string& arguments)
{
    const std::string command = environment + " " + quoted(UGLI_BINARY) + " " + arguments + " 2>&1";
    std::cout << "cli: " << command << std::endl;
    Outcome outcome;
    FILE* pipe = popen(command.c_str(), "r");
    REQUIRE(pipe != nullptr);
    char buffer[4096];
    while (fgets(buffer, sizeof buffer, pipe))
        outcome.output += buffer;
    const int status = pclose(pipe);
    outcome.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    std::cout << "cli: status " << outcome.status << ", " << outcome.output << std::flush;
    return outcome;
}

// Every file under a folder with its content
std::map<std::string, std::string> snapshot(const std::filesystem::path& folder)
{
    std::map<std::string, std::string> files;
    for (const auto& entry : std::filesystem::recursive_directory_iterator(folder))
        if (entry.is_regular_file())
            files[std::filesystem::relative(entry.path(), folder).string()] = read_text(entry.path());
    return files;
}

// A kit tree of symbolic links into the installed kit, with one file left out or replaced
void link_kit(const std::filesystem::path& target, const std::string& changed,
              const std::filesystem::path& replacement = {})
{
    const std::filesystem::path changed_path(changed);
    std::filesystem::path source = kit_root;
    std::filesystem::path copy = target;
    std::filesystem::create_directories(copy);
    for (auto part = changed_path.begin(); part != changed_path.end(); ++part) {
        for (const auto& entry : std::filesystem::directory_iterator(source))
            if (entry.path().filename() != *part)
                std::filesystem::create_symlink(entry.path(), copy / entry.path().filename());
        source /= *part;
        copy /= *part;
        if (std::next(part) != changed_path.end())
            std::filesystem::create_directory(copy);
    }
    if (!replacement.empty())
        std::filesystem::create_symlink(replacement, copy);
}

// A results file of inv_1 alone, with made-up values that only need to be usable
void write_inv_results(const std::filesystem::path& path)
{
    CornerResults results;
    results.manifest.kit = "sky130A";
    results.manifest.view = "extracted";
    results.manifest.corner = corner_name;
    results.manifest.section = "tt";
    results.manifest.vdd = 1.8;
    results.manifest.temperature = 25;
    results.manifest.run = "test_cli";
    CellResult cell;
    cell.cell = "inv_1";
    for (bool level : {false, true}) {
        LeakageVector vector;
        vector.inputs = {{"A", level}};
        vector.when = level ? "A" : "!A";
        vector.power_w = level ? 2e-12 : 1e-12;
        vector.ok = true;
        cell.leakage.push_back(vector);
    }
    PinCapacitance pin;
    pin.pin = "A";
    pin.rise_f = pin.rise_min_f = 2e-15;
    pin.fall_f = pin.fall_min_f = 2e-15;
    pin.ok = true;
    cell.pins.push_back(pin);
    cell.ok = true;
    results.cells.push_back(cell);
    write_results(results, path.string());
}

// A cache with one entry, earlier results and an earlier library, which no failed run may touch
class Workspace {
public:
    Workspace() : scratch_("cli")
    {
        std::filesystem::create_directories(kept() / "cache");
        std::filesystem::create_directories(kept() / "results");
        std::filesystem::create_directories(kept() / "lib");
        write_text(kept() / "cache" / "entry", "{\"currents\": {}, \"nodes\": {}}\n");
        write_text(earlier_results(), "earlier results\n");
        write_text(earlier_library(), "library (\"earlier\") {\n}\n");
        write_text(pending(), "# No pending rows\n");
        write_inv_results(inv_results());
        before_ = snapshot(kept());
    }

    std::filesystem::path kept() const { return scratch_ / "kept"; }
    std::filesystem::path earlier_results() const { return kept() / "results" / "cell.json"; }
    std::filesystem::path earlier_library() const { return kept() / "lib" / "earlier.lib"; }
    std::filesystem::path pending() const { return scratch_ / "pending"; }
    std::filesystem::path inv_results() const { return scratch_ / "inv_1.json"; }
    std::filesystem::path pdk() const { return scratch_ / "pdk"; }
    std::filesystem::path root() const { return scratch_.root(); }

    std::string characterise(const std::string& kit, const std::string& cell,
                             const std::filesystem::path& extracted = ugli::source_dir() / "tests" / "fixtures" /
                                                                      "extracted") const
    {
        return "characterise --kit " + kit + " --corner " + corner_name + " --cell " + cell + " --extracted " +
               quoted(extracted) + " --run-dir " + quoted(scratch_ / "run") + " --cache " + quoted(kept() / "cache") +
               " --out " + quoted(earlier_results());
    }

    // A library of a subset of the catalogue, in the folder given, under the subset's own name
    std::string liberty(const std::string& kit, const std::filesystem::path& results, const std::string& cells,
                        const std::filesystem::path& folder) const
    {
        std::string subset = cells;
        std::replace(subset.begin(), subset.end(), ',', '-');
        return "liberty --kit " + kit + " --corner " + corner_name + " --results " + quoted(results) + " --cells " +
               cells + " --subset " + subset + " --pending " + quoted(pending()) + " --out " +
               quoted(folder / subset_library(subset));
    }

    std::string liberty(const std::string& kit, const std::filesystem::path& results, const std::string& cells) const
    {
        return liberty(kit, results, cells, earlier_library().parent_path());
    }

    static std::string subset_library(const std::string& subset)
    {
        return "ugli_sky130_fd_sc_hd__" + corner_name + "__subset_" + subset + ".lib";
    }

    // Require a failure that names the input and leaves every kept file as it was
    void require_refused(const std::string& environment, const std::string& arguments,
                         const std::string& named) const
    {
        const auto outcome = run(environment, arguments);
        CHECK(outcome.status != 0);
        CHECK_THAT(outcome.output, ContainsSubstring(named));
        CHECK(snapshot(kept()) == before_);
    }

private:
    Scratch scratch_;
    std::map<std::string, std::string> before_;
};

}  // namespace

TEST_CASE("the kit name nokit is refused", "[cli]")
{
    const Workspace workspace;
    workspace.require_refused("", workspace.characterise("nokit", "inv_1"), "nokit");
    workspace.require_refused("", workspace.liberty("nokit", workspace.inv_results(), "inv_1"), "nokit");
}

TEST_CASE("an unknown cell is refused", "[cli]")
{
    const Workspace workspace;
    workspace.require_refused("", workspace.characterise("sky130A", "nocell"), "nocell");
    workspace.require_refused("", workspace.liberty("sky130A", workspace.inv_results(), "inv_1,nocell"), "nocell");
}

TEST_CASE("a missing PDK root stops a worker and the Liberty writer with its name", "[cli]")
{
    const Workspace workspace;
    const auto missing = workspace.root() / "nonexistent";
    const std::string environment = "PDK_ROOT=" + quoted(missing);
    const std::string named = "PDK root " + missing.string() + " does not exist";
    workspace.require_refused(environment, workspace.characterise("sky130A", "inv_1"), named);
    workspace.require_refused(environment, workspace.liberty("sky130A", workspace.inv_results(), "inv_1"), named);
}

TEST_CASE("a missing kit netlist is refused", "[cli]")
{
    const Workspace workspace;
    link_kit(workspace.pdk() / "sky130A", netlist);
    REQUIRE(std::filesystem::exists(workspace.pdk() / "sky130A" / kit_liberty));
    REQUIRE_FALSE(std::filesystem::exists(workspace.pdk() / "sky130A" / netlist));
    const std::string environment = "PDK_ROOT=" + quoted(workspace.pdk());
    workspace.require_refused(environment, workspace.characterise("sky130A", "inv_1"), "sky130_fd_sc_hd.spice");
    workspace.require_refused(environment, workspace.liberty("sky130A", workspace.inv_results(), "inv_1"),
                              "sky130_fd_sc_hd.spice");
}

TEST_CASE("a missing extracted netlist is refused", "[cli]")
{
    const Workspace workspace;
    const auto empty = workspace.root() / "extracted";
    std::filesystem::create_directories(empty);
    workspace.require_refused("", workspace.characterise("sky130A", "inv_1", empty),
                              (empty / "sky130_fd_sc_hd__inv_1.spice").string());
}

TEST_CASE("an extracted netlist without the cell's subcircuit is refused", "[cli]")
{
    const Workspace workspace;
    const auto folder = workspace.root() / "extracted";
    std::filesystem::create_directories(folder);
    const auto fixtures = ugli::source_dir() / "tests" / "fixtures" / "extracted";
    const auto wrong = folder / "sky130_fd_sc_hd__inv_1.spice";
    write_text(wrong, read_text(fixtures / "sky130_fd_sc_hd__buf_1.spice"));
    workspace.require_refused("", workspace.characterise("sky130A", "inv_1", folder), wrong.string());
    workspace.require_refused("", workspace.characterise("sky130A", "inv_1", folder), "no subcircuit sky130_fd_sc_hd__inv_1");
}

TEST_CASE("an unknown netlist view is refused", "[cli]")
{
    const Workspace workspace;
    workspace.require_refused("", workspace.characterise("sky130A", "inv_1") + " --view layout", "layout");
}

TEST_CASE("jobs prints one worker line per cell in the view's own folders", "[cli]")
{
    const Workspace workspace;
    const auto released = run("", "jobs --corner tt_025C_1v80 --cells inv_1,nand2_1");
    REQUIRE(released.status == 0);
    CHECK_THAT(released.output, ContainsSubstring("--cell inv_1 --view extracted --extracted build/extracted "
                                                  "--run-dir build/run/tt_025C_1v80/inv_1 "));
    CHECK_THAT(released.output, ContainsSubstring("--out build/results/tt_025C_1v80/nand2_1.json"));
    CHECK(std::count(released.output.begin(), released.output.end(), '\n') == 2);

    const auto plain = run("", "jobs --corner tt_025C_1v80 --cells inv_1 --view plain");
    REQUIRE(plain.status == 0);
    CHECK_THAT(plain.output, ContainsSubstring("--run-dir build/run/plain/tt_025C_1v80/inv_1 "));
    CHECK_THAT(plain.output, ContainsSubstring("--out build/results/plain/tt_025C_1v80/inv_1.json"));

    workspace.require_refused("", "jobs --corner tt_025C_1v80 --cells inv_1 --view layout", "layout");
}

TEST_CASE("a garbled kit Liberty header is refused", "[cli]")
{
    const Workspace workspace;
    link_kit(workspace.pdk() / "sky130A", kit_liberty, cases() / "garbled_kit_header.lib");
    REQUIRE(std::filesystem::exists(workspace.pdk() / "sky130A" / netlist));
    const std::string environment = "PDK_ROOT=" + quoted(workspace.pdk());
    workspace.require_refused(environment, workspace.characterise("sky130A", "inv_1"),
                              "sky130_fd_sc_hd__tt_025C_1v80.lib");
    workspace.require_refused(environment, workspace.liberty("sky130A", workspace.inv_results(), "inv_1"),
                              "sky130_fd_sc_hd__tt_025C_1v80.lib");
}

TEST_CASE("liberty refuses results that lack a cell or are garbled", "[cli]")
{
    const Workspace workspace;

    // The same results write a library of inv_1 alone
    const auto fresh = workspace.root() / Workspace::subset_library("inv_1");
    const auto written = run("", workspace.liberty("sky130A", workspace.inv_results(), "inv_1", workspace.root()));
    REQUIRE(written.status == 0);
    CHECK_THAT(read_text(fresh), ContainsSubstring("cell (\"sky130_fd_sc_hd__inv_1\")"));

    workspace.require_refused("", workspace.liberty("sky130A", workspace.inv_results(), "inv_1,nand2_1"),
                              "nand2_1");
    workspace.require_refused("", workspace.liberty("sky130A", cases() / "garbled_results.json", "inv_1"),
                              "garbled_results.json");
}

TEST_CASE("merge refuses a negative capacitance, a negative transition and a NaN delay", "[cli]")
{
    const Workspace workspace;
    CornerResults clean = read_results(workspace.inv_results().string());
    clean.cells.front().timing.push_back(results_support::hand_timing_arc());

    // Each shard holds one impossible value, and the clean one merges
    struct Case {
        std::string name;
        std::function<void(CellResult&)> damage;
        std::string named;
    };
    const std::vector<Case> cases{
        {"negative capacitance", [](CellResult& cell) { cell.pins.front().rise_f = -2.423e-15; },
         "-2.423e-15"},
        {"negative transition", [](CellResult& cell) { cell.timing.front().fall_transition_s[3] = -4e-11; },
         "fall_transition_s slew 0.5 ns load 0.01 pF"},
        {"NaN delay", [](CellResult& cell) { cell.timing.front().cell_rise_s[1] = std::nan(""); },
         "cell_rise_s slew 0.01 ns load 0.01 pF"},
    };
    const auto merged = workspace.root() / "merged.json";
    const auto clean_shard = workspace.root() / "clean.json";
    write_results(clean, clean_shard.string());
    const auto accepted = run("", "merge --out " + quoted(merged) + " " + quoted(clean_shard));
    REQUIRE(accepted.status == 0);
    std::filesystem::remove(merged);

    for (const auto& item : cases) {
        std::cout << "cli: merge with a " << item.name << std::endl;
        CornerResults damaged = clean;
        item.damage(damaged.cells.front());
        const auto shard = workspace.root() / (item.name + ".json");
        write_results(damaged, shard.string());
        workspace.require_refused("", "merge --out " + quoted(merged) + " " + quoted(shard), item.named);
        const auto outcome = run("", "merge --out " + quoted(merged) + " " + quoted(shard));
        CHECK_THAT(outcome.output, ContainsSubstring("inv_1"));
        CHECK_FALSE(std::filesystem::exists(merged));
    }
}

TEST_CASE("a library that cannot be written gives the operating system's reason", "[cli]")
{
    const Workspace workspace;
    const auto file = workspace.root() / "lib";
    write_text(file, "a file where the library's folder belongs\n");
    workspace.require_refused("", workspace.liberty("sky130A", workspace.inv_results(), "inv_1", file),
                              "Not a directory");
    CHECK(read_text(file) == "a file where the library's folder belongs\n");
}
