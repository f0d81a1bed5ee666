// Solver ladder tests
#include "bench_support.h"
#include "support.h"

#include "measure/bench.h"
#include "results/results.h"
#include "ngspice/session.h"
#include "report/report.h"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <stdio.h>
#include <sys/wait.h>

#include <algorithm>
#include <cmath>
#include <future>
#include <iostream>
#include <limits>
#include <regex>
#include <sstream>

using namespace ugli;
using namespace bench_support;
using namespace test_support;
using Catch::Matchers::ContainsSubstring;

namespace {

const std::string fast_corner = "ff_n40C_1v95";

// ngspice's default vntol, which the bench's option lines also set
const double node_tolerance_v = 1e-6;

const std::map<std::string, bool> all_high = {{"A", true}, {"B", true}, {"C", true}, {"D", true}};
const std::map<std::string, bool> only_a_low = {{"A", false}, {"B", true}, {"C", true}, {"D", true}};
const std::map<std::string, bool> only_a_high = {{"A", true}, {"B", false}, {"C", false}, {"D", false}};

const std::vector<std::string> nor4_inputs = {"vin_a", "vin_b", "vin_c", "vin_d"};

// Index of the point's rung in the ladder, -1 when it is none of them
int rung_of(const SolverOptions& options, const LeakagePoint& point)
{
    for (std::size_t index = 0; index < options.ladder.size(); ++index)
        if (options.ladder[index].reltol == point.reltol && options.ladder[index].abstol == point.abstol)
            return static_cast<int>(index);
    return -1;
}

// Numbers in a piece of text, in order
std::vector<double> numbers_in(const std::string& text)
{
    static const std::regex number("[-+]?[0-9]*\\.?[0-9]+(?:[eE][-+]?[0-9]+)?");
    std::vector<double> numbers;
    for (std::sregex_iterator match(text.begin(), text.end(), number), end; match != end; ++match)
        numbers.push_back(std::stod(match->str()));
    return numbers;
}

// Text that names exactly the rung's reltol and abstol, in whatever format
bool names_setting(const std::string& text, const SolverSetting& setting)
{
    const auto numbers = numbers_in(text);
    auto same = [](double a, double b) { return std::fabs(a - b) <= 1e-9 * std::fabs(b); };
    return numbers.size() == 2 && same(numbers[0], setting.reltol) && same(numbers[1], setting.abstol);
}

// Cells of one Markdown table row
std::vector<std::string> table_cells(const std::string& row)
{
    std::vector<std::string> cells;
    std::istringstream parts(row);
    std::string cell;
    std::getline(parts, cell, '|');
    while (std::getline(parts, cell, '|')) {
        const auto first = cell.find_first_not_of(' ');
        const auto last = cell.find_last_not_of(' ');
        cells.push_back(first == std::string::npos ? "" : cell.substr(first, last - first + 1));
    }
    return cells;
}

void print_point(const std::string& label, const LeakagePoint& point)
{
    for (const auto& attempt : point.attempts)
        std::cout << "ladder: " << label << " rung not used: " << attempt << std::endl;
    for (const auto& step : point.steps)
        std::cout << "ladder: " << label << " reltol " << point.reltol << " abstol " << point.abstol << " gmin "
                  << spice_number(step.gmin) << " power " << step.power_w << " W, sum " << step.imbalance_a
                  << " A against " << step.balance_limit_a << " A" << (step.converged ? "" : ", not converged")
                  << std::endl;
    for (const auto& [source, current] : point.source_current_a)
        std::cout << "ladder: " << label << " written " << source << " " << current << " A" << std::endl;
    std::cout << "ladder: " << label << " written " << point.power_w << " W, gmin change " << point.gmin_change_w
              << " W, " << (point.ok ? "accepted" : "failed: " + point.failure) << std::endl;
}

// Every solved step balanced, every step down to the written one solved, and the written value holds
// against the next step, or against the one before it where the next has no accepted solve
void require_continued(const LeakagePoint& point, const SolverOptions& options)
{
    REQUIRE(point.steps.size() == options.gmin_steps.size());
    const auto written = std::find(options.gmin_steps.begin(), options.gmin_steps.end(), options.written_gmin);
    REQUIRE(written + 1 < options.gmin_steps.end());
    const auto index = static_cast<std::size_t>(written - options.gmin_steps.begin());
    for (std::size_t step = 0; step < point.steps.size(); ++step) {
        if (step <= index)
            CHECK(point.steps[step].converged);
        if (point.steps[step].converged)
            CHECK(std::fabs(point.steps[step].imbalance_a) <= point.steps[step].balance_limit_a);
    }
    CHECK(point.power_w == point.steps[index].power_w);
    const auto& compared = point.steps[index + 1].converged ? point.steps[index + 1] : point.steps[index - 1];
    CHECK(point.compared_gmin == compared.gmin);
    CHECK(gmin_change_accepted(point.power_w, compared.power_w));
}

// A point measured at ff_n40C_1v95, with the value that make corner gave for it
struct ExpectedPoint {
    std::map<std::string, bool> inputs;
    std::string hold;
    double power_w = 0;
};

// Measure each point on the ladder and require it written near its value
std::vector<LeakagePoint> require_written(LoadedCell& loaded, const std::vector<ExpectedPoint>& expected)
{
    const auto& options = loaded.setup.context.options;
    std::vector<LeakagePoint> points;
    for (const auto& wanted : expected) {
        const std::string label = loaded.setup.cell.name + " " + when_string(loaded.setup.cell, wanted.inputs) +
                                  (wanted.hold.empty() ? "" : " Z at " + wanted.hold) + " at " + fast_corner;
        const auto point = loaded.leakage.measure_point(wanted.inputs, wanted.hold);
        print_point(label, point);
        std::cout << "ladder: " << label << " on rung " << rung_of(options, point) + 1 << " of "
                  << options.ladder.size() << ", change taken from gmin " << point.compared_gmin << ", "
                  << point.power_w << " W against " << wanted.power_w << " W" << std::endl;
        INFO(label);
        REQUIRE(point.ok);
        require_continued(point, options);
        CHECK(std::fabs(point.power_w - wanted.power_w) <= 0.02 * wanted.power_w);
        points.push_back(point);
    }
    return points;
}

// A corner report of one point, and the leakage row of its vector
struct ReportRow {
    std::string report;
    std::string row;
    std::string setting;    // the row's reltol / abstol cell
};

ReportRow report_row(const BenchSetup& setup, const LeakagePoint& point, const std::map<std::string, bool>& inputs)
{
    CornerResults results;
    results.manifest.kit = setup.context.kit.name;
    results.manifest.view = setup.context.view;
    results.manifest.corner = setup.context.corner.name;
    results.manifest.section = setup.context.corner.section;
    results.manifest.vdd = setup.context.corner.vdd;
    results.manifest.temperature = setup.context.corner.temperature;
    results.manifest.op_options = setup.context.options.op_text();
    results.manifest.run = "test_ladder";
    CellResult cell;
    cell.cell = setup.cell.name;
    cell.output = setup.cell.output;
    LeakageVector vector;
    vector.inputs = inputs;
    vector.when = when_string(setup.cell, inputs);
    vector.points.push_back(point);
    vector.power_w = point.power_w;
    vector.ok = point.ok;
    cell.leakage.push_back(vector);
    cell.ok = true;
    results.cells.push_back(cell);

    ReportRow found;
    found.report = corner_report(results, "test_ladder");
    std::istringstream lines(found.report);
    std::string line;
    const std::string start = "| " + vector.when + " | " + setup.cell.output + " free |";
    std::vector<std::string> header;
    // Read the leakage table only; the split's tables follow with rows of the same start
    while (std::getline(lines, line) && line != "## Leakage split") {
        if (line.rfind("| when | point |", 0) == 0)
            header = table_cells(line);
        if (line.rfind(start, 0) == 0)
            found.row = line;
    }

    // Take the cell under the reltol heading
    const auto cells = table_cells(found.row);
    for (std::size_t index = 0; index < header.size() && index < cells.size(); ++index)
        if (header[index].find("reltol") != std::string::npos)
            found.setting = cells[index];
    std::cout << "ladder: report row " << found.row << std::endl;
    return found;
}

// Source currents that ngspice -b printed for a leakage spec
std::map<std::string, double> printed_currents(const LeakageBench& bench, const LeakageSpec& spec,
                                               const std::string& output)
{
    const auto values = printed_values(output);
    std::map<std::string, double> currents;
    for (const auto& [source, level] : bench.source_levels(spec.inputs, spec.hold))
        currents[source] = printed(values, source + "#branch");
    return currents;
}

// Stepping and transient op lines of an ngspice -b run
void print_stepping(const std::string& label, const std::string& output)
{
    std::istringstream lines(output);
    std::string line;
    while (std::getline(lines, line)) {
        const std::string text = lower(line);
        if (text.find("stepping") != std::string::npos || text.find("transient op") != std::string::npos ||
            text.find("iteration") != std::string::npos)
            std::cout << "ladder: " << label << " ngspice: " << line << std::endl;
    }
}

// Currents and node voltages of a session solve against another solve of the same spec
Comparison compare_solves(const LeakageBench& bench, const LeakageSpec& spec, const StepOutcome& session,
                          const StepOutcome& reference)
{
    Comparison comparison;
    for (const auto& [source, current] : session.currents)
        comparison.add(source, current, reference.currents.at(source), spec.setting.reltol, spec.setting.abstol);
    for (const auto& node : bench.free_nodes())
        comparison.add("v(" + node + ")", session.nodes.at(node), reference.nodes.at(node), spec.setting.reltol,
                       node_tolerance_v);
    return comparison;
}

// The same solve as ngspice -b printed it, with the shift taken off the node voltages
StepOutcome printed_outcome(const LeakageBench& bench, const Cell& cell, const LeakageSpec& spec,
                            const std::string& output)
{
    const auto values = printed_values(output);
    StepOutcome outcome;
    outcome.currents = printed_currents(bench, spec, output);
    for (const auto& node : bench.free_nodes())
        outcome.nodes[node] = printed(values, "v(" + node_vector(node, cell) + ")") - spec.shift;
    outcome.ok = true;
    return outcome;
}

// The standalone rung-1 step of a vector, judged by the bench's rules where no card models gate current
struct JudgedStep {
    std::map<std::string, double> currents;
    GminStep step;
    double input_limit_a = 0;
    double largest_input_a = 0;
    std::string failure;
};

JudgedStep judge_printed(const LoadedCell& loaded, const LeakageSpec& spec, const std::string& output,
                         const std::string& label)
{
    const auto& options = loaded.setup.context.options;
    const double vdd = loaded.setup.vdd();
    print_stepping(label, output);
    JudgedStep judged;
    judged.currents = printed_currents(loaded.leakage, spec, output);
    for (const auto& [source, current] : judged.currents)
        std::cout << "ladder: " << label << " printed " << source << " " << current << " A" << std::endl;
    for (const auto& source : nor4_inputs)
        judged.largest_input_a = std::max(judged.largest_input_a, std::fabs(judged.currents.at(source)));

    judged.step.gmin = spec.gmin;
    const StepRules rules{loaded.leakage.node_count(), vdd, nor4_inputs, false, options.input_current_over_gmin};
    judged.input_limit_a = rules.input_limit_over_gmin * spec.gmin * vdd;
    judged.failure = judge_step(judged.step, judged.currents, loaded.leakage.source_levels(spec.inputs, spec.hold),
                                rules);
    std::cout << "ladder: " << label << " " << rules.node_count << " nodes, sum " << judged.step.imbalance_a
              << " A against " << judged.step.balance_limit_a << " A, power " << judged.step.power_w
              << " W, largest input " << judged.largest_input_a << " A against " << judged.input_limit_a
              << " A, judged " << (judged.failure.empty() ? "counted" : judged.failure) << std::endl;
    return judged;
}

// The rung-1 step of !A&B&C&D at gmin 1e-15 from the default node sets, as the ladder starts it
LeakageSpec first_rung_step(const SolverOptions& options)
{
    LeakageSpec spec;
    spec.inputs = only_a_low;
    spec.gmin = options.gmin_steps.front();
    spec.setting = options.ladder.front();
    return spec;
}

// Four balanced supplies carrying 1 pA, with two high inputs that deliver current_a and current_b
struct InputCase {
    std::map<std::string, double> currents;
    std::map<std::string, double> volts;
};

InputCase input_case(double current_a, double current_b)
{
    const double vdd = 1.8;
    InputCase made;
    made.currents = {{"vvpwr", -1e-12},
                     {"vvpb", 0},
                     {"vvgnd", 1e-12 + current_a + current_b},
                     {"vvnb", 0},
                     {"vin_a", -current_a},
                     {"vin_b", -current_b}};
    made.volts = {{"vvpwr", vdd}, {"vvpb", vdd}, {"vvgnd", 0}, {"vvnb", 0}, {"vin_a", vdd}, {"vin_b", vdd}};
    return made;
}

}  // namespace

TEST_CASE("nor4_1 with every input high is accepted on a rung at tt_025C_1v80", "[ladder][ngspice]")
{
    LoadedCell loaded("ladder_tt", "nor4_1");
    const auto& options = loaded.setup.context.options;

    const auto point = loaded.leakage.measure_point(all_high, "");
    print_point("nor4_1 A&B&C&D at tt_025C_1v80", point);
    REQUIRE(point.ok);
    require_continued(point, options);

    // Name the rung in the report
    const int rung = rung_of(options, point);
    std::cout << "ladder: nor4_1 A&B&C&D at tt_025C_1v80 on rung " << rung + 1 << " of " << options.ladder.size()
              << ", " << point.attempts.size() << " rungs not used" << std::endl;
    REQUIRE(rung >= 0);
    CHECK(point.attempts.size() == static_cast<std::size_t>(rung));
    const auto report = report_row(loaded.setup, point, all_high);
    REQUIRE_FALSE(report.row.empty());
    INFO("setting cell '" << report.setting << "'");
    CHECK(names_setting(report.setting, options.ladder[rung]));
    CHECK_THAT(report.row, ContainsSubstring("| ok |"));

    // Measured here before at 2.70 pW
    const double expected = 2.70e-12;
    std::cout << "ladder: nor4_1 A&B&C&D at tt_025C_1v80 " << point.power_w * 1e12 << " pW against "
              << expected * 1e12 << " pW, " << 100 * (point.power_w - expected) / expected << "%, VPB "
              << point.source_current_a.at("vvpb") << " A" << std::endl;
    CHECK(std::fabs(point.power_w - expected) <= 0.02 * expected);
}

TEST_CASE("nor4_1 !A&B&C&D is accepted past the first rung at ff_n40C_1v95", "[ladder][ngspice]")
{
    test_support::Scratch standalone_folder("ladder_ff_standalone");
    LoadedCell loaded("ladder_ff", "nor4_1", fast_corner);
    auto& leakage = loaded.leakage;
    const auto& options = loaded.setup.context.options;
    const double vdd = loaded.setup.vdd();

    // Run the rung-1 step at gmin 1e-15 standalone beside the bench
    const LeakageSpec first = first_rung_step(options);
    auto standalone = std::async(std::launch::async, run_standalone,
                                 std::vector<std::string>{with_full_digits(leakage.render(first))},
                                 standalone_folder.root());

    const auto point = leakage.measure_point(only_a_low, "");
    print_point("nor4_1 !A&B&C&D at ff_n40C_1v95", point);
    const auto outputs = standalone.get();
    REQUIRE(point.ok);
    require_continued(point, options);

    // No input source carries more than the rule allows at the written gmin
    const double input_limit = options.input_current_over_gmin * options.written_gmin * vdd;
    std::cout << "ladder: nor4_1 !A&B&C&D gate current " << (leakage.gate_current_modelled() ? "" : "not ")
              << "modelled, input limit " << input_limit << " A at gmin " << options.written_gmin << std::endl;
    for (const auto& source : nor4_inputs) {
        INFO(source);
        REQUIRE(point.source_current_a.count(source));
        CHECK(std::fabs(point.source_current_a.at(source)) <= input_limit);
    }

    // The first rung is tried and set aside
    const int rung = rung_of(options, point);
    std::cout << "ladder: nor4_1 !A&B&C&D at ff_n40C_1v95 on rung " << rung + 1 << " of " << options.ladder.size()
              << std::endl;
    REQUIRE(rung > 0);
    REQUIRE(point.attempts.size() == static_cast<std::size_t>(rung));
    const auto& attempt = point.attempts.front();
    INFO("first attempt '" << attempt << "'");
    REQUIRE(attempt.find(": ") != std::string::npos);
    CHECK(names_setting(attempt.substr(0, attempt.find(": ")), options.ladder.front()));
    const auto report = report_row(loaded.setup, point, only_a_low);
    INFO("setting cell '" << report.setting << "'");
    CHECK(names_setting(report.setting, options.ladder[rung]));
    CHECK_THAT(report.report, ContainsSubstring("| nor4_1 | !A&B&C&D | Y free | " + attempt + " |"));

    // Measured here before at 9.876 pW
    const double expected = 9.876e-12;
    std::cout << "ladder: nor4_1 !A&B&C&D at ff_n40C_1v95 " << point.power_w * 1e12 << " pW against "
              << expected * 1e12 << " pW, " << 100 * (point.power_w - expected) / expected << "%, VPB "
              << point.source_current_a.at("vvpb") << " A" << std::endl;
    CHECK(std::fabs(point.power_w - expected) <= 0.02 * expected);

    // The standalone rung-1 step fails the rules, its inputs far over the limit
    const auto judged = judge_printed(loaded, first, outputs.front(), "nor4_1 !A&B&C&D rung 1 gmin 1e-15");
    CHECK_FALSE(judged.failure.empty());
    CHECK(judged.largest_input_a > judged.input_limit_a);
}

TEST_CASE("nor4_1 vectors with A, B and D high are written at ff_n40C_1v95", "[ladder][ngspice]")
{
    LoadedCell loaded("ladder_ff_nor4", "nor4_1", fast_corner);
    const std::map<std::string, bool> c_low = {{"A", true}, {"B", true}, {"C", false}, {"D", true}};
    const std::map<std::string, bool> d_low = {{"A", true}, {"B", true}, {"C", true}, {"D", false}};

    const auto points =
        require_written(loaded, {{c_low, "", 9.8763e-12}, {d_low, "", 2.3795e-13}, {all_high, "", 9.8763e-12}});

    // No rung solves the step to gmin 1e-18 with every input high, so the check from 1e-16 decides
    REQUIRE(points.size() == 3);
    CHECK_FALSE(points[2].steps.back().converged);
    CHECK(points[2].compared_gmin == 1e-16);
}

TEST_CASE("nand3_1 A&!B&!C is written on the first rung at ff_n40C_1v95", "[ladder][ngspice]")
{
    LoadedCell loaded("ladder_ff_nand3", "nand3_1", fast_corner);
    const auto points = require_written(loaded, {{{{"A", true}, {"B", false}, {"C", false}}, "", 3.1014e-16}});
    REQUIRE(points.size() == 1);
    CHECK(rung_of(loaded.setup.context.options, points.front()) == 0);
}

TEST_CASE("ebufn_8 !A&TE_B is written with Z at both rails at ff_n40C_1v95", "[ladder][ngspice]")
{
    LoadedCell loaded("ladder_ff_ebufn8", "ebufn_8", fast_corner);
    const std::map<std::string, bool> disabled = {{"A", false}, {"TE_B", true}};
    require_written(loaded, {{disabled, "0", 8.8899e-11}, {disabled, "vdd", 9.9254e-12}});

    // Some solve failed on Sparse and converged on KLU
    const auto failed = loaded.scratch / "run" / "failed";
    REQUIRE(std::filesystem::is_directory(failed));
    int taken_over = 0;
    for (const auto& entry : std::filesystem::directory_iterator(failed)) {
        const std::string name = entry.path().filename().string();
        const std::string tail = "_sparse.sp";
        if (name.size() <= tail.size() || name.compare(name.size() - tail.size(), tail.size(), tail) != 0)
            continue;
        const std::string klu = name.substr(0, name.size() - tail.size()) + "_klu.sp";
        if (!std::filesystem::exists(failed / klu)) {
            std::cout << "ladder: ebufn_8 solved on KLU after Sparse failed: " << name << std::endl;
            ++taken_over;
        }
    }
    CHECK(taken_over > 0);
}

TEST_CASE("every option line names its linear solver", "[ladder]")
{
    const SolverOptions options;
    REQUIRE(options.matrices.size() == 2);
    CHECK(options.matrices[0] == "sparse");
    CHECK(options.matrices[1] == "klu");
    for (const auto& matrix : options.matrices) {
        const std::string line = options.op_line(1e-17, options.ladder.front(), matrix);
        std::cout << "ladder: operating point options " << line << std::endl;
        CHECK_THAT(line, ContainsSubstring(" " + matrix));
        CHECK_THAT(line, ContainsSubstring("itl1=2000"));
    }
    std::cout << "ladder: transient options " << options.tran_options << std::endl;
    CHECK_THAT(options.tran_options, ContainsSubstring(" sparse"));
    CHECK_THAT(options.op_text(), ContainsSubstring("linear solver sparse then klu"));
}

TEST_CASE("miss the rung-1 point of nor4_1 !A&B&C&D at ff_n40C_1v95 is set aside for its input current",
          "[ladder][ngspice][!mayfail]")
{
    test_support::Scratch standalone_folder("ladder_ff_rung1_standalone");
    LoadedCell loaded("ladder_ff_rung1", "nor4_1", fast_corner);
    const auto& options = loaded.setup.context.options;
    const LeakageSpec first = first_rung_step(options);
    auto standalone = std::async(std::launch::async, run_standalone,
                                 std::vector<std::string>{with_full_digits(loaded.leakage.render(first))},
                                 standalone_folder.root());

    // In the bench
    const auto point = loaded.leakage.continue_point(only_a_low, "", options.ladder.front());
    print_point("nor4_1 !A&B&C&D at ff_n40C_1v95 rung 1", point);
    CHECK_FALSE(point.ok);
    CHECK_THAT(point.failure, ContainsSubstring("input source vin_"));

    // By the rules alone, on the standalone step
    const auto judged = judge_printed(loaded, first, standalone.get().front(), "nor4_1 !A&B&C&D rung 1 gmin 1e-15");
    CHECK_THAT(judged.failure, ContainsSubstring("input source vin_"));
}

TEST_CASE("a point under 100 times the rung's abstol is not accepted on that rung", "[ladder]")
{
    const SolverOptions options;
    const double factor = options.least_current_over_abstol;
    const double vdd = 1.8;

    SECTION("the ladder holds the five rungs, tightest first")
    {
        REQUIRE(options.ladder.size() == 5);
        CHECK(options.ladder[0].reltol == 1e-5);
        CHECK(options.ladder[0].abstol == 1e-19);
        CHECK(options.ladder[1].reltol == 1e-5);
        CHECK(options.ladder[1].abstol == 1e-18);
        CHECK(options.ladder[2].reltol == 1e-4);
        CHECK(options.ladder[2].abstol == 1e-17);
        CHECK(options.ladder[3].reltol == 1e-3);
        CHECK(options.ladder[3].abstol == 1e-16);
        CHECK(options.ladder[4].reltol == 1e-3);
        CHECK(options.ladder[4].abstol == 1e-15);
        CHECK(factor == 100);
    }

    SECTION("just past and just under the limit on the first and the last rung")
    {
        for (const auto& setting : {options.ladder.front(), options.ladder.back()}) {
            const double least_a = factor * setting.abstol;
            const std::string past = judge_setting(1.01 * least_a * vdd, vdd, setting, factor);
            const std::string under = judge_setting(0.99 * least_a * vdd, vdd, setting, factor);
            std::cout << "ladder: abstol " << setting.abstol << " least " << least_a << " A, 1.01 times "
                      << (past.empty() ? "counts" : past) << ", 0.99 times " << (under.empty() ? "counts" : under)
                      << std::endl;
            CHECK(past.empty());
            CHECK_THAT(under, ContainsSubstring("abstol " + spice_number(setting.abstol)));
        }
    }

    SECTION("the factor is taken from the options")
    {
        const SolverSetting setting = options.ladder[1];
        const double power_w = 50 * setting.abstol * vdd;
        CHECK_FALSE(judge_setting(power_w, vdd, setting, factor).empty());
        CHECK(judge_setting(power_w, vdd, setting, 40).empty());
        CHECK_FALSE(judge_setting(power_w, vdd, setting, 60).empty());
    }

    SECTION("a point under one rung counts on a looser one")
    {
        const double power_w = 0.5 * factor * options.ladder[1].abstol * vdd;
        CHECK_FALSE(judge_setting(power_w, vdd, options.ladder[1], factor).empty());
        CHECK(judge_setting(power_w, vdd, options.ladder[0], factor).empty());
    }
}

TEST_CASE("a garbled power or supply is not accepted on a rung", "[ladder]")
{
    const SolverOptions options;
    const auto& setting = options.ladder.front();
    const double factor = options.least_current_over_abstol;
    const double not_a_number = std::numeric_limits<double>::quiet_NaN();

    const std::string nan_power = judge_setting(not_a_number, 1.8, setting, factor);
    const std::string zero_supply = judge_setting(1e-12, 0, setting, factor);
    std::cout << "ladder: power NaN " << (nan_power.empty() ? "counts" : nan_power) << ", supply 0 V "
              << (zero_supply.empty() ? "counts" : zero_supply) << std::endl;
    CHECK_FALSE(nan_power.empty());
    CHECK_FALSE(zero_supply.empty());
}

TEST_CASE("an input source over 10 gmin VDD fails a step where no card models gate current", "[ladder]")
{
    const SolverOptions options;
    StepRules rules;
    rules.node_count = 40;
    rules.vdd = 1.8;
    rules.input_sources = {"vin_a", "vin_b"};
    rules.gate_current_modelled = false;
    rules.input_limit_over_gmin = options.input_current_over_gmin;

    auto judge = [&](double gmin, double current_a, double current_b, const StepRules& with) {
        const auto made = input_case(current_a, current_b);
        GminStep step;
        step.gmin = gmin;
        const std::string failure = judge_step(step, made.currents, made.volts, with);
        std::cout << "ladder: gmin " << gmin << " vin_a " << current_a << " A vin_b " << current_b << " A, "
                  << (with.gate_current_modelled ? "gate current modelled" : "no gate current") << ": "
                  << (failure.empty() ? "counts" : failure) << std::endl;
        return failure;
    };

    for (double gmin : {1e-15, 1e-17}) {
        const double limit = options.input_current_over_gmin * gmin * rules.vdd;

        SECTION("just past the limit on either input fails, at gmin " + spice_number(gmin))
        {
            CHECK_THAT(judge(gmin, 1.01 * limit, 0.3 * limit, rules), ContainsSubstring("input source vin_a"));
            CHECK_THAT(judge(gmin, 0.3 * limit, 1.01 * limit, rules), ContainsSubstring("input source vin_b"));
            CHECK_THAT(judge(gmin, -1.01 * limit, 0.3 * limit, rules), ContainsSubstring("input source vin_a"));
            CHECK_THAT(judge(gmin, 0.3 * limit, -1.01 * limit, rules), ContainsSubstring("input source vin_b"));
        }

        SECTION("just under the limit on both inputs counts, at gmin " + spice_number(gmin))
        {
            CHECK(judge(gmin, 0.99 * limit, 0.3 * limit, rules).empty());
            CHECK(judge(gmin, 0.3 * limit, 0.99 * limit, rules).empty());
            CHECK(judge(gmin, -0.99 * limit, -0.99 * limit, rules).empty());
        }

        SECTION("the same currents count where a card models gate current, at gmin " + spice_number(gmin))
        {
            StepRules modelled = rules;
            modelled.gate_current_modelled = true;
            CHECK(judge(gmin, 1.01 * limit, 0.3 * limit, modelled).empty());
            CHECK(judge(gmin, 0.3 * limit, 1.01 * limit, modelled).empty());
        }
    }

    SECTION("a missing input source current throws")
    {
        StepRules three = rules;
        three.input_sources.push_back("vin_c");
        const auto made = input_case(1e-17, 1e-17);
        GminStep step;
        step.gmin = 1e-15;
        CHECK_THROWS_WITH(judge_step(step, made.currents, made.volts, three), ContainsSubstring("vin_c"));
    }
}

TEST_CASE("gate current switches are read from showmod lines", "[ladder]")
{
    auto lines = [](const std::string& igcmod, const std::string& igbmod) {
        std::vector<std::string> made = {"stdout  BSIM4v5 models (Berkeley Short Channel IGFET Model-4)",
                                         "stdout       model xdut.x0:nshort_model."};
        if (!igcmod.empty())
            made.push_back("stdout      igcmod                     " + igcmod);
        if (!igbmod.empty())
            made.push_back("stdout      igbmod                     " + igbmod);
        return made;
    };
    const std::string instance = "m.xdut.x0.msky130_fd_pr__nfet_01v8";

    SECTION("both switches off")
    {
        CHECK_FALSE(gate_current_in_card(lines("0", "0"), instance));
    }

    SECTION("either switch on")
    {
        CHECK(gate_current_in_card(lines("1", "0"), instance));
        CHECK(gate_current_in_card(lines("0", "1"), instance));
    }

    SECTION("a missing switch throws")
    {
        CHECK_THROWS_WITH(gate_current_in_card(lines("0", ""), instance), ContainsSubstring("igbmod"));
        CHECK_THROWS_WITH(gate_current_in_card(lines("", "0"), instance), ContainsSubstring("igcmod"));
        CHECK_THROWS(gate_current_in_card({}, instance));
    }

    SECTION("a garbled value throws")
    {
        CHECK_THROWS_WITH(gate_current_in_card(lines("0x", "0"), instance), ContainsSubstring("0x"));
        CHECK_THROWS_WITH(gate_current_in_card(lines("0", "abc"), instance), ContainsSubstring("abc"));
    }
}

TEST_CASE("after a rejected step the next vector solves as it did before it", "[ladder][ngspice]")
{
    LoadedCell loaded("ladder_after_session", "nor4_1", fast_corner);
    auto& leakage = loaded.leakage;
    const LeakageSpec rejected = first_rung_step(loaded.setup.context.options);
    LeakageSpec next = rejected;
    next.inputs = only_a_high;

    // Solve the next vector, the rejected step, then the next vector again
    const auto before = leakage.solve(next);
    const auto first = leakage.solve(rejected);
    const auto after = leakage.solve(next);
    std::cout << "ladder: nor4_1 !A&B&C&D rung 1 gmin 1e-15 in the session: "
              << (first.ok ? "solved" : first.failure) << std::endl;
    REQUIRE(before.ok);
    REQUIRE_FALSE(first.ok);
    REQUIRE(after.ok);
    CHECK(loaded.session.circuit_loads() == 1);

    const auto comparison = compare_solves(leakage, next, after, before);
    std::cout << "ladder: nor4_1 A&!B&!C&!D after the rejected step against before it: " << comparison.count()
              << " values, worst " << comparison.worst() << " (" << comparison.worst_ratio() << " times the bound)"
              << std::endl;
    CHECK(comparison.agrees());
}

TEST_CASE("miss after a rejected step the next vector equals its standalone deck", "[ladder][ngspice][!mayfail]")
{
    test_support::Scratch standalone_folder("ladder_after_standalone");
    LoadedCell loaded("ladder_after", "nor4_1", fast_corner);
    auto& leakage = loaded.leakage;
    const LeakageSpec rejected = first_rung_step(loaded.setup.context.options);
    LeakageSpec next = rejected;
    next.inputs = only_a_high;
    auto standalone = std::async(std::launch::async, run_standalone,
                                 std::vector<std::string>{with_full_digits(leakage.render(next))},
                                 standalone_folder.root());

    // Solve the rejected step, then the next vector in the same circuit
    const auto first = leakage.solve(rejected);
    std::cout << "ladder: nor4_1 !A&B&C&D rung 1 gmin 1e-15 in the session: "
              << (first.ok ? "solved" : first.failure) << std::endl;
    const auto second = leakage.solve(next);
    const auto output = standalone.get().front();
    REQUIRE_FALSE(first.ok);
    REQUIRE(second.ok);

    // Compare currents and node voltages with the standalone run
    const auto comparison =
        compare_solves(leakage, next, second, printed_outcome(leakage, loaded.setup.cell, next, output));
    std::cout << "ladder: nor4_1 A&!B&!C&!D after the rejected step against its standalone deck: "
              << comparison.count() << " values, worst " << comparison.worst() << " (" << comparison.worst_ratio()
              << " times the bound)" << std::endl;
    CHECK(comparison.agrees());
}

TEST_CASE("inv_1 is characterised with one circuit load", "[ladder][ngspice]")
{
    // Start the worker beside the in-process session
    test_support::Scratch worker("ladder_worker");
    const auto results_path = worker / "results" / "inv_1.json";
    const std::string command = quoted(UGLI_BINARY) + " characterise --kit sky130A --corner " + corner_name +
                                " --cell inv_1 --extracted " + quoted(extracted_fixtures()) + " --run-dir " +
                                quoted(worker / "run") + " --cache " + quoted(worker / "cache") + " --out " +
                                quoted(results_path);
    std::cout << "ladder: " << command << std::endl;
    auto run = std::async(std::launch::async, run_command, command);

    LoadedCell loaded("ladder_loads", "inv_1");

    // Every leakage vector and every pin in one session
    for (const auto& inputs : input_vectors(loaded.setup.cell)) {
        const auto vector = loaded.leakage.measure(inputs);
        std::cout << "ladder: inv_1 leakage " << vector.when << " "
                  << (vector.ok ? spice_number(vector.power_w) + " W" : "failed: " + vector.failure) << std::endl;
        CHECK(vector.ok);
    }
    for (const auto& pin : loaded.setup.cell.inputs) {
        const auto measured = loaded.capacitance.measure(pin);
        std::cout << "ladder: inv_1 capacitance " << pin << " "
                  << (measured.ok ? spice_number(measured.rise_f) + " F rise, " + spice_number(measured.fall_f) +
                                        " F fall"
                                  : "failed: " + measured.failure)
                  << std::endl;
        CHECK(measured.ok);
    }
    std::cout << "ladder: inv_1 in-process " << loaded.session.circuit_loads() << " circuit loads, "
              << loaded.leakage.operating_points() << " operating points, " << loaded.capacitance.transients()
              << " transients" << std::endl;
    REQUIRE(loaded.session.circuit_loads() == 1);

    // The worker's own figures
    const auto outcome = run.get();
    std::cout << "ladder: worker status " << outcome.status << ", " << outcome.output << std::flush;
    REQUIRE(outcome.status == 0);
    const auto results = read_results(results_path.string());
    REQUIRE(results.cells.size() == 1);
    const auto& cell = results.cells.front();
    std::cout << "ladder: worker inv_1 " << cell.circuit_loads << " circuit loads, " << cell.op_count
              << " operating points, " << cell.tran_count << " transients, " << cell.cache_hits << " cache hits"
              << std::endl;
    CHECK(cell.circuit_loads == 1);
    CHECK(cell.op_count > 0);
    CHECK(cell.tran_count > 0);
}

