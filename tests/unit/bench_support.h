// Bench test support
#pragma once

#include "reduced_section.h"
#include "support.h"

#include "kit/catalogue.h"
#include "kit/index_lists.h"
#include "kit/liberty_header.h"
#include "measure/bench.h"
#include "measure/timing.h"
#include "ngspice/session.h"

#include <fcntl.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <cstdio>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <deque>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace bench_support {

using namespace ugli;

inline const std::string corner_name = "tt_025C_1v80";

// The cells of the catalogue, in a fixed order
inline const std::vector<std::string> catalogue_cells = {"nand3_1", "nor4_1", "a2111oi_0", "einvp_1", "ebufn_2",
                                                         "ebufn_8", "inv_1",   "buf_1",     "nand2_1"};

// Work in a folder for the guard's lifetime. ngspice writes its model check
// report, bsim4v5.out, into the working folder, which is the source tree under ctest.
class WorkingFolder {
public:
    explicit WorkingFolder(const std::filesystem::path& folder) : previous_(std::filesystem::current_path())
    {
        std::filesystem::current_path(folder);
    }

    ~WorkingFolder() { std::filesystem::current_path(previous_); }

    WorkingFolder(const WorkingFolder&) = delete;
    WorkingFolder& operator=(const WorkingFolder&) = delete;

private:
    std::filesystem::path previous_;
};

using test_support::lower;

// Extracted netlists that the bench tests characterise
inline std::filesystem::path extracted_fixtures()
{
    return source_dir() / "tests" / "fixtures" / "extracted";
}

// The model library a test loads. A test whose subject is the session, the solver or a measurement
// loads the reduced section, because the full section's legacy discrete models take most of a load
// and no standard cell uses them
enum class Models { reduced, full };

// Catalogue, corner and context of one cell, at tt_025C_1v80 in the extracted view on the reduced
// section unless named, set up as the characterise command does
struct BenchSetup {
    Catalogue catalogue;
    Cell cell;
    BenchContext context;

    BenchSetup(const std::string& cell_name, const std::filesystem::path& run_dir,
               const std::string& corner = corner_name, const std::string& view = "extracted",
               Models models = Models::reduced)
    {
        catalogue = load_catalogue(source_dir() / "data", "sky130A", default_pdk_root());
        cell = catalogue.cell(cell_name);
        context.view = view;
        context.netlist = view_netlist(catalogue.kit, view, cell_name, extracted_fixtures());
        resolve_ports(catalogue.kit, context.netlist, cell);
        const KitHeader header = read_kit_header(catalogue.kit.liberty);
        context.kit = catalogue.kit;
        context.corner = catalogue.corner(corner);
        if (models == Models::reduced)
            context.kit.models = reduced_section::shared(catalogue.kit.models, context.corner.section);
        context.run_dir = run_dir;
        context.input_slew_ns = header.smallest_slew_ns();
        context.bus_slew_ns = header.largest_slew_ns();
        context.ramp_ratio = header.ramp_full_scale_ratio();
    }

    BenchSetup(const BenchSetup&) = delete;
    BenchSetup& operator=(const BenchSetup&) = delete;

    double vdd() const { return context.corner.vdd; }
};

// The first committed arc of a cell
inline const ArcIndex& first_arc(const IndexLists& lists, const std::string& cell)
{
    for (const auto& arc : lists.arcs)
        if (arc.cell == cell)
            return arc;
    throw std::runtime_error("no arc of " + cell);
}

// A standalone deck with its line `.lib <kit's combined library> SECTION` replaced by the reduced
// section of the same name; a deck without that line throws
inline std::string on_reduced_section(const std::string& deck, const Kit& kit)
{
    std::istringstream lines(deck);
    std::ostringstream copy;
    bool replaced = false;
    for (std::string line; std::getline(lines, line);) {
        const auto words = reduced_section::words_of(line);
        if (!replaced && words.size() == 3 && lower(words[0]) == ".lib" &&
            words[1].find("libs.tech/combined/sky130.lib.spice") != std::string::npos) {
            copy << ".lib " << reduced_section::shared(kit.models, words[2]).string() << " " << words[2] << "\n";
            replaced = true;
            continue;
        }
        copy << line << "\n";
    }
    if (!replaced)
        throw std::runtime_error("the deck loads no section of the kit's combined model library");
    return copy.str();
}

// A cell's fixture and both benches, with the fixture loaded into a session of its own,
// working in a scratch folder
struct LoadedCell {
    test_support::Scratch scratch;
    WorkingFolder working;
    BenchSetup setup;
    Fixture fixture;
    LeakageBench leakage;
    CapacitanceBench capacitance;
    Session session;

    LoadedCell(const std::string& name, const std::string& cell_name, const std::string& corner = corner_name,
               const std::string& view = "extracted", Models models = Models::reduced)
        : scratch(name), working(scratch.root()), setup(cell_name, scratch / "run", corner, view, models),
          fixture(setup.context, setup.cell), leakage(setup.context, setup.cell, fixture),
          capacitance(setup.context, setup.cell, fixture)
    {
        setup.context.session = &session;
        fixture.load(session);
        leakage.prepare();
    }
};

// A cell's fixture and its timing bench in a session of its own
struct TimedCell {
    test_support::Scratch scratch;
    WorkingFolder working;
    BenchSetup setup;
    Fixture fixture;
    TimingBench timing;
    Session session;

    TimedCell(const std::string& name, const std::string& cell_name)
        : scratch(name), working(scratch.root()), setup(cell_name, scratch / "run"),
          fixture(setup.context, setup.cell), timing(setup.context, setup.cell, fixture)
    {
        setup.context.session = &session;
        fixture.load(session);
    }
};

struct CommandOutcome {
    int status = -1;
    std::string output;
};

// Run a command line with its streams joined; no assertion here, because it may run off the test thread
inline CommandOutcome run_command(const std::string& command)
{
    CommandOutcome outcome;
    FILE* pipe = popen((command + " 2>&1").c_str(), "r");
    if (!pipe)
        return outcome;
    char buffer[4096];
    while (fgets(buffer, sizeof buffer, pipe))
        outcome.output += buffer;
    const int status = pclose(pipe);
    outcome.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    return outcome;
}

inline std::string quoted(const std::filesystem::path& path)
{
    return "'" + path.string() + "'";
}

// Print every value of a standalone deck with full precision; ngspice prints 7 digits otherwise
inline std::string with_full_digits(const std::string& deck)
{
    const std::string control = "\n.control\n";
    const auto position = deck.find(control);
    if (position == std::string::npos)
        throw std::runtime_error("the rendered deck has no control block");
    return deck.substr(0, position + control.size()) + "set numdgt=15\n" + deck.substr(position + control.size());
}

// Drop the control block, so the circuit can be loaded into a session
inline std::string without_control(const std::string& deck)
{
    const auto begin = deck.find("\n.control\n");
    const auto end = deck.find("\n.endc\n");
    if (begin == std::string::npos || end == std::string::npos || end < begin)
        throw std::runtime_error("the rendered deck has no control block");
    return deck.substr(0, begin + 1) + deck.substr(end + 7);
}

// One deck file and the folder it runs in
struct StandaloneJob {
    std::filesystem::path deck;
    std::filesystem::path folder;
};

// Runs each deck with ngspice -b in its folder, two at a time, and returns each run's printed output.
// Each run is held to one thread by a .spiceinit in its folder, since ngspice is an OpenMP build. A
// missing deck or a run that does not exit with status 0 throws.
inline std::vector<std::string> run_decks(const std::vector<StandaloneJob>& jobs)
{
    // Prepare each folder and the child's environment before forking
    const std::string pdk_root = default_pdk_root().string();
    std::vector<std::string> decks;
    for (const auto& job : jobs) {
        if (!std::filesystem::is_regular_file(job.deck))
            throw std::runtime_error("missing deck " + job.deck.string());
        std::filesystem::create_directories(job.folder);
        test_support::write_text(job.folder / ".spiceinit", "set num_threads=1\n");
        decks.push_back(std::filesystem::absolute(job.deck).string());
    }

    // Start a run; the child only changes folder, redirects and executes
    auto start = [&](std::size_t index) {
        const std::string folder = jobs[index].folder.string();
        const pid_t pid = fork();
        if (pid < 0)
            throw std::runtime_error("cannot start ngspice");
        if (pid == 0) {
            if (chdir(folder.c_str()) != 0)
                _exit(126);
            const int output = open("output.txt", O_WRONLY | O_CREAT | O_TRUNC, 0644);
            if (output < 0)
                _exit(126);
            dup2(output, 1);
            dup2(output, 2);
            setenv("OMP_NUM_THREADS", "1", 1);
            setenv("PDK_ROOT", pdk_root.c_str(), 1);
            execlp("ngspice", "ngspice", "-b", decks[index].c_str(), static_cast<char*>(nullptr));
            _exit(127);
        }
        return pid;
    };

    // Keep two runs going until every deck has run
    std::deque<std::pair<pid_t, std::size_t>> running;
    std::vector<std::string> failures;
    std::size_t next = 0;
    while (next < jobs.size() || !running.empty()) {
        while (running.size() < 2 && next < jobs.size()) {
            running.emplace_back(start(next), next);
            ++next;
        }
        const auto [pid, index] = running.front();
        running.pop_front();
        int status = 0;
        if (waitpid(pid, &status, 0) != pid || !WIFEXITED(status) || WEXITSTATUS(status) != 0)
            failures.push_back(jobs[index].folder.string() + " (status " + std::to_string(status) + ")");
    }
    if (!failures.empty())
        throw std::runtime_error("ngspice -b failed in " + failures.front());

    std::vector<std::string> outputs;
    for (const auto& job : jobs)
        outputs.push_back(test_support::read_text(job.folder / "output.txt"));
    return outputs;
}

// Runs each deck's text in a folder of its own under parent, as run_decks does
inline std::vector<std::string> run_standalone(const std::vector<std::string>& decks,
                                               const std::filesystem::path& parent)
{
    std::vector<StandaloneJob> jobs;
    for (std::size_t index = 0; index < decks.size(); ++index) {
        const auto folder = parent / ("point_" + std::to_string(index));
        std::filesystem::create_directories(folder);
        test_support::write_text(folder / "deck.sp", decks[index]);
        jobs.push_back({folder / "deck.sp", folder});
    }
    return run_decks(jobs);
}

// A number from an option line such as "gmin=1e-15 reltol=1e-4"
inline double option_value(const std::string& line, const std::string& name)
{
    std::istringstream words(line);
    std::string word;
    while (words >> word)
        if (word.rfind(name + "=", 0) == 0)
            return std::stod(word.substr(name.size() + 1));
    throw std::runtime_error("option line '" + line + "' sets no " + name);
}

// Values that ngspice printed as "name = value", names lowered
inline std::map<std::string, double> printed_values(const std::string& output)
{
    std::map<std::string, double> values;
    std::istringstream lines(output);
    std::string line;
    while (std::getline(lines, line)) {
        const auto equals = line.find('=');
        if (equals == std::string::npos)
            continue;
        std::string name = line.substr(0, equals);
        while (!name.empty() && std::isspace(static_cast<unsigned char>(name.back())))
            name.pop_back();
        if (name.empty() || name.find_first_of(" \t") != std::string::npos)
            continue;
        const std::string text = line.substr(equals + 1);
        char* end = nullptr;
        const double value = std::strtod(text.c_str(), &end);
        if (end == text.c_str())
            continue;
        values[lower(name)] = value;
    }
    return values;
}

inline double printed(const std::map<std::string, double>& values, const std::string& name)
{
    const auto found = values.find(lower(name));
    if (found == values.end())
        throw std::runtime_error("ngspice printed no value for " + name);
    return found->second;
}

// Vector name of a free node, as the leakage bench saves and prints it
inline std::string node_vector(const std::string& node, const Cell& cell)
{
    return node == cell.output ? lower(node) : "xdut." + lower(node);
}

// Differences of one point between two runs, each over its bound.
// Each of two converged solves of the same circuit lies within one solver tolerance,
// reltol * |x| + abstol, of the exact solution, so they differ by at most twice that.
class Comparison {
public:
    void add(const std::string& name, double value, double reference, double relative, double absolute)
    {
        const double bound = 2 * (relative * std::max(std::fabs(value), std::fabs(reference)) + absolute);
        const double difference = std::fabs(value - reference);
        ++count_;
        if (difference / bound > worst_ratio_ || count_ == 1) {
            worst_ratio_ = difference / bound;
            std::ostringstream text;
            text << name << " " << value << " against " << reference << ", difference " << difference
                 << " bound " << bound;
            worst_ = text.str();
        }
        if (std::fabs(reference) > absolute)
            largest_relative_ = std::max(largest_relative_, difference / std::fabs(reference));
    }

    bool agrees() const { return count_ > 0 && worst_ratio_ <= 1.0; }
    int count() const { return count_; }
    double worst_ratio() const { return worst_ratio_; }
    const std::string& worst() const { return worst_; }
    double largest_relative() const { return largest_relative_; }

private:
    int count_ = 0;
    double worst_ratio_ = 0;
    double largest_relative_ = 0;
    std::string worst_;
};

// Resident memory of this process in bytes
inline double resident_bytes()
{
    std::ifstream status("/proc/self/status");
    std::string line;
    while (std::getline(status, line))
        if (line.rfind("VmRSS:", 0) == 0)
            return 1024.0 * std::stod(line.substr(6));
    throw std::runtime_error("no VmRSS in /proc/self/status");
}

}  // namespace bench_support
