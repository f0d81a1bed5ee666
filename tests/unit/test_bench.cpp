// Leakage and capacitance bench tests
#include "bench_support.h"
#include "support.h"

#include "kit/netlist.h"
#include "measure/bench.h"
#include "report/report.h"
#include "ngspice/session.h"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <cstdlib>
#include <iostream>
#include <limits>
#include <map>
#include <regex>
#include <sstream>

using namespace ugli;
using namespace bench_support;
using namespace test_support;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

void print_steps(const std::string& label, const LeakagePoint& point)
{
    double previous = 0;
    for (const auto& step : point.steps) {
        std::cout << "bench: " << label << " gmin " << spice_number(step.gmin) << " power " << step.power_w
                  << " W, sum " << step.imbalance_a << " A against " << step.balance_limit_a << " A";
        if (previous > 0)
            std::cout << ", move " << step.power_w - previous << " W (" << 100 * (step.power_w - previous) / previous
                      << "%)";
        std::cout << (step.converged ? "" : ", not converged") << std::endl;
        previous = step.power_w;
    }
    std::cout << "bench: " << label << " written " << point.power_w << " W, gmin change " << point.gmin_change_w
              << " W, " << (point.ok ? "accepted" : "failed: " + point.failure) << std::endl;
}

// Measure nand3_1 with every input low at a corner and require its written step
void check_nand3_all_low(const std::string& corner)
{
    LoadedCell loaded("bench_r1", "nand3_1", corner);

    const auto point = loaded.leakage.measure_point({{"A", false}, {"B", false}, {"C", false}}, "");
    print_steps("nand3_1 !A&!B&!C at " + corner, point);
    REQUIRE(point.ok);
    REQUIRE(point.steps.size() == 4);
    for (const auto& step : point.steps) {
        CHECK(step.converged);
        CHECK(std::fabs(step.imbalance_a) <= step.balance_limit_a);
    }
    CHECK(point.steps[2].gmin == 1e-17);
    CHECK(point.power_w == point.steps[2].power_w);
    CHECK(point.gmin_change_w == std::fabs(point.steps[3].power_w - point.steps[2].power_w));
    CHECK(gmin_change_accepted(point.power_w, point.steps[3].power_w));
}

SideStateCapacitance side_state(bool enable, double rise_f, double fall_f)
{
    SideStateCapacitance state;
    state.side = {{"TE", enable}};
    state.rise_f = rise_f;
    state.fall_f = fall_f;
    state.ok = true;
    return state;
}

SideStateCapacitance failed_state(bool enable)
{
    SideStateCapacitance state;
    state.side = {{"TE", enable}};
    state.failure = "charge over swing is not positive";
    return state;
}

PinCapacitance pin_of(const std::vector<SideStateCapacitance>& states, SideStateRule rise_rule = SideStateRule::largest,
                      SideStateRule fall_rule = SideStateRule::largest)
{
    PinCapacitance pin;
    pin.pin = "A";
    pin.states = states;
    pick_capacitance(pin, rise_rule, fall_rule);
    return pin;
}

// Exact integral over [from, to] of the straight-line interpolant of x*x between grid
// points: the integral of x*x plus, on each interval [a, b], that of (x - a)(b - x)
double interpolated_square_integral(const std::vector<double>& x, double from, double to)
{
    auto square = [](double at) { return at * at * at / 3; };
    double sum = square(to) - square(from);
    for (std::size_t index = 1; index < x.size(); ++index) {
        const double a = x[index - 1], b = x[index];
        const double low = std::max(a, from), high = std::min(b, to);
        if (high <= low)
            continue;
        auto bow = [&](double at) { return -at * at * at / 3 + (a + b) * at * at / 2 - a * b * at; };
        sum += bow(high) - bow(low);
    }
    return sum;
}

// A value of the binned model card of a device at the given length and width, in the
// subcircuit of that name reached from the corner's section of the combined model library
std::string model_card_value(const Kit& kit, const std::string& section, const std::string& device, double length_m,
                             double width_m, const std::string& parameter)
{
    // List the files the section includes
    const std::string library = read_text(kit.models);
    const std::regex section_start("^\\.lib\\s+" + section + "\\s*$", std::regex::icase | std::regex::multiline);
    std::smatch found;
    if (!std::regex_search(library, found, section_start))
        throw std::runtime_error(kit.models.string() + " has no section " + section);
    const std::string rest = found.suffix().str();
    const std::string body = rest.substr(0, rest.find(".endl"));
    std::vector<std::filesystem::path> files;
    const std::regex include("^\\.include\\s+(\\S+)", std::regex::icase | std::regex::multiline);
    for (std::sregex_iterator match(body.begin(), body.end(), include), end; match != end; ++match)
        files.push_back(kit.models.parent_path() / (*match)[1].str());

    // Find the subcircuit and the bin that holds the device
    const std::regex subcircuit("^\\.subckt\\s+" + device + "\\s", std::regex::icase | std::regex::multiline);
    for (const auto& file : files) {
        const std::string text = read_text(file);
        std::smatch start;
        if (!std::regex_search(text, start, subcircuit))
            continue;
        const std::string after = start.suffix().str();
        const std::string block = after.substr(0, after.find("\n.ends"));
        std::vector<std::map<std::string, std::string>> cards;
        std::istringstream lines(block);
        std::string line;
        const std::regex pair("(\\w+)\\s*=\\s*(\\S+)");
        while (std::getline(lines, line)) {
            if (line.rfind(".model", 0) == 0) {
                cards.emplace_back();
                continue;
            }
            if (cards.empty() || line.rfind("+", 0) != 0)
                continue;
            for (std::sregex_iterator match(line.begin(), line.end(), pair), end; match != end; ++match)
                cards.back().emplace(lower((*match)[1].str()), (*match)[2].str());
        }
        for (const auto& card : cards) {
            auto number = [&](const std::string& key) { return std::stod(card.at(key)); };
            const double slack = 1 + 1e-9;
            if (number("lmin") <= length_m * slack && length_m < number("lmax") && number("wmin") <= width_m * slack &&
                width_m < number("wmax"))
                return card.at(parameter);
        }
        throw std::runtime_error(file.string() + ": no bin of " + device + " holds the device");
    }
    throw std::runtime_error("section " + section + " of " + kit.models.string() + " reaches no " + device);
}

double numeric_card_value(const std::string& text, const std::string& what)
{
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0')
        FAIL(what << " is the expression " << text << ", not a number");
    return value;
}

}  // namespace

TEST_CASE("nand3_1 with every input low is written at gmin 1e-17 at tt_025C_1v80", "[bench][ngspice][r1]")
{
    check_nand3_all_low("tt_025C_1v80");
}

TEST_CASE("miss nand3_1 with every input low is written at gmin 1e-17 at ff_n40C_1v95",
          "[bench][ngspice][r1][!mayfail]")
{
    check_nand3_all_low("ff_n40C_1v95");
}

TEST_CASE("nand3_1 with every input low at ff_n40C_1v95 meets the gmin rule only under the floors from abstol 1e-18",
          "[bench][ngspice][r1]")
{
    LoadedCell loaded("bench_r1_floor", "nand3_1", "ff_n40C_1v95");
    auto& options = loaded.setup.context.options;

    // Leave out the first rung, whose floor the point clears
    REQUIRE(options.ladder.front().abstol == 1e-19);
    options.ladder.erase(options.ladder.begin());

    // Climb the whole ladder; the point left is the last rung's
    const auto point = loaded.leakage.measure_point({{"A", false}, {"B", false}, {"C", false}}, "");
    for (const auto& attempt : point.attempts)
        std::cout << "bench: nand3_1 !A&!B&!C at ff_n40C_1v95 rung not used: " << attempt << std::endl;
    print_steps("nand3_1 !A&!B&!C at ff_n40C_1v95 on the last rung", point);
    CHECK_FALSE(point.ok);
    REQUIRE(point.attempts.size() == options.ladder.size());
    CHECK(point.abstol == options.ladder.back().abstol);

    // The last rung converges and meets the gmin rule, and only its floor refuses the point
    REQUIRE(point.steps.size() == 4);
    for (const auto& step : point.steps) {
        CHECK(step.converged);
        CHECK(std::fabs(step.imbalance_a) <= step.balance_limit_a);
    }
    CHECK(gmin_change_accepted(point.steps[2].power_w, point.steps[3].power_w));
    const double current = point.steps[2].power_w / loaded.setup.vdd();
    std::cout << "bench: nand3_1 !A&!B&!C at ff_n40C_1v95 delivers " << current << " A at gmin 1e-17 against the "
              << "floor of " << options.least_current_over_abstol * options.ladder.front().abstol
              << " A of the rung of abstol " << options.ladder.front().abstol << std::endl;
    CHECK(current < options.least_current_over_abstol * options.ladder.front().abstol);
    CHECK_THAT(point.attempts.back(), ContainsSubstring("under 100 times abstol"));
}

TEST_CASE("nand3_1 with every input low at ff_n40C_1v95 is written on the first rung from the gmin 1e-16 check",
          "[bench][ngspice][r1]")
{
    LoadedCell loaded("bench_r1_first_rung", "nand3_1", "ff_n40C_1v95");
    const auto& options = loaded.setup.context.options;

    const auto point = loaded.leakage.measure_point({{"A", false}, {"B", false}, {"C", false}}, "");
    for (const auto& attempt : point.attempts)
        std::cout << "bench: nand3_1 !A&!B&!C at ff_n40C_1v95 rung not used: " << attempt << std::endl;
    print_steps("nand3_1 !A&!B&!C at ff_n40C_1v95 on the first rung", point);
    REQUIRE(point.ok);
    CHECK(point.attempts.empty());
    CHECK(point.reltol == options.ladder.front().reltol);
    CHECK(point.abstol == options.ladder.front().abstol);

    // Steps down to the written gmin converge and balance, and the step to 1e-18 has no accepted solve
    REQUIRE(point.steps.size() == 4);
    for (std::size_t index = 0; index < 3; ++index) {
        CHECK(point.steps[index].converged);
        CHECK(std::fabs(point.steps[index].imbalance_a) <= point.steps[index].balance_limit_a);
    }
    CHECK_FALSE(point.steps[3].converged);
    CHECK(point.compared_gmin == 1e-16);
    CHECK(point.gmin_change_w == std::fabs(point.steps[1].power_w - point.steps[2].power_w));
    CHECK(gmin_change_accepted(point.power_w, point.steps[1].power_w));

    // Measured here before at 0.1275 fW, 6.54e-17 A against the first rung's floor of 1e-17 A
    const double expected = 1.2751e-16;
    const double current = point.power_w / loaded.setup.vdd();
    std::cout << "bench: nand3_1 !A&!B&!C at ff_n40C_1v95 " << point.power_w << " W against " << expected << " W, "
              << current << " A against the floor of "
              << options.least_current_over_abstol * options.ladder.front().abstol << " A" << std::endl;
    CHECK(current >= options.least_current_over_abstol * options.ladder.front().abstol);
    CHECK(std::fabs(point.power_w - expected) <= 0.02 * expected);
}

TEST_CASE("gmin change accepts 1% or 1 fW whichever is larger", "[bench][r1]")
{
    SECTION("1% of a value well above 100 fW")
    {
        const double written = 5e-12;
        CHECK_FALSE(gmin_change_accepted(written, written * 1.0101));
        CHECK_FALSE(gmin_change_accepted(written, written * 0.9899));
        CHECK(gmin_change_accepted(written, written * 1.0099));
        CHECK(gmin_change_accepted(written, written * 0.9901));
    }

    SECTION("1 fW on a value below 100 fW")
    {
        const double written = 40e-15;
        CHECK_FALSE(gmin_change_accepted(written, written + 1.01e-15));
        CHECK_FALSE(gmin_change_accepted(written, written - 1.01e-15));
        CHECK(gmin_change_accepted(written, written + 0.99e-15));
        CHECK(gmin_change_accepted(written, written - 0.99e-15));
    }
}

TEST_CASE("gmin change is taken from 1e-16 only where the 1e-18 step has no accepted solve", "[bench][r1]")
{
    auto steps = [](double p15, double p16, double p17, double p18, bool solved18) {
        std::vector<GminStep> made;
        for (const auto& [gmin, power] : {std::pair{1e-15, p15}, {1e-16, p16}, {1e-17, p17}, {1e-18, p18}}) {
            GminStep step;
            step.gmin = gmin;
            step.power_w = power;
            step.converged = true;
            made.push_back(step);
        }
        made[3].converged = solved18;
        if (!solved18)
            made[3].power_w = 0;
        return made;
    };
    auto judge = [](const std::vector<GminStep>& made, const std::string& label) {
        const auto check = check_gmin_change(made, 1e-17);
        std::cout << "bench: gmin check " << label << ": compared gmin " << check.compared_gmin << ", change "
                  << check.change_w << " W, " << (check.failure.empty() ? "accepted" : check.failure) << std::endl;
        return check;
    };
    const double written = 5e-12;
    const double small = 40e-15;

    SECTION("the 1e-18 step decides when it is solved, in both directions")
    {
        for (double sign : {1.0, -1.0}) {
            const auto under =
                judge(steps(6e-12, 5.2e-12, written, written * (1 - sign * 0.0099), true), "1e-18 under 1%");
            CHECK(under.failure.empty());
            CHECK(under.compared_gmin == 1e-18);
            CHECK(under.written_w == written);
            const auto past =
                judge(steps(6e-12, written, written, written * (1 - sign * 0.0101), true), "1e-18 past 1%");
            CHECK_THAT(past.failure, ContainsSubstring("from gmin 1e-18"));
        }
    }

    SECTION("a solved 1e-18 step past the limit is not rescued by the 1e-16 step")
    {
        const auto check = judge(steps(written, written, written, written * 1.02, true), "1e-18 past, 1e-16 equal");
        CHECK_THAT(check.failure, ContainsSubstring("from gmin 1e-18"));
        CHECK(check.compared_gmin == 1e-18);
    }

    SECTION("without a 1e-18 solve the 1e-16 step decides, just past and under 1% in both directions")
    {
        for (double sign : {1.0, -1.0}) {
            const auto under = judge(steps(6e-12, written * (1 + sign * 0.0099), written, 0, false), "1e-16 under 1%");
            CHECK(under.failure.empty());
            CHECK(under.compared_gmin == 1e-16);
            CHECK(under.change_w == Approx(0.0099 * written).epsilon(1e-9));
            const auto past = judge(steps(6e-12, written * (1 + sign * 0.0101), written, 0, false), "1e-16 past 1%");
            CHECK_THAT(past.failure, ContainsSubstring("from gmin 1e-16"));
        }
    }

    SECTION("without a 1e-18 solve the 1e-16 step decides, just past and under 1 fW in both directions")
    {
        for (double sign : {1.0, -1.0}) {
            CHECK(judge(steps(1e-13, small + sign * 0.99e-15, small, 0, false), "1e-16 under 1 fW").failure.empty());
            const auto past = judge(steps(1e-13, small + sign * 1.01e-15, small, 0, false), "1e-16 past 1 fW");
            CHECK_FALSE(past.failure.empty());
        }
    }

    SECTION("missing or garbled steps fail")
    {
        auto no_written = steps(1e-13, 5e-14, small, small, true);
        no_written.erase(no_written.begin() + 2);
        CHECK_THAT(judge(no_written, "no written step").failure, ContainsSubstring("no solved step at the written"));

        auto unsolved_written = steps(1e-13, 5e-14, small, small, true);
        unsolved_written[2].converged = false;
        CHECK_FALSE(judge(unsolved_written, "written step not solved").failure.empty());

        auto ends_at_written = steps(1e-13, 5e-14, small, small, true);
        ends_at_written.pop_back();
        CHECK_THAT(judge(ends_at_written, "no step past the written").failure, ContainsSubstring("do not reach"));

        auto neither = steps(1e-13, 5e-14, small, 0, false);
        neither[1].converged = false;
        CHECK_THAT(judge(neither, "no neighbour solved").failure, ContainsSubstring("no solved step beside"));

        const double not_a_number = std::numeric_limits<double>::quiet_NaN();
        CHECK_FALSE(judge(steps(1e-13, 5e-14, not_a_number, small, true), "written NaN").failure.empty());
        CHECK_FALSE(judge(steps(1e-13, not_a_number, small, 0, false), "1e-16 NaN").failure.empty());
        CHECK_FALSE(judge(steps(1e-13, 5e-14, small, not_a_number, true), "1e-18 NaN").failure.empty());
    }

    SECTION("a written step first in the list has no step above it")
    {
        auto first = steps(1e-13, 5e-14, small, 0, false);
        first.erase(first.begin(), first.begin() + 2);
        CHECK_THAT(judge(first, "written first, 1e-18 not solved").failure, ContainsSubstring("no solved step beside"));
    }
}

TEST_CASE("miss cold start of ebufn_8 disabled with Z at VDD is found not converged",
          "[bench][ngspice][r10][!mayfail]")
{
    const Scratch scratch("bench_cold");
    const WorkingFolder working(scratch.root());
    BenchSetup setup("ebufn_8", scratch / "run");
    Fixture fixture(setup.context, setup.cell);
    LeakageBench leakage(setup.context, setup.cell, fixture);
    LeakageSpec cold;
    cold.inputs = {{"A", true}, {"TE_B", true}};
    cold.hold = "vdd";
    cold.gmin = 1e-17;

    // Solve the rendered point from VDD/2 with no continuation
    Session session;
    session.load(without_control(leakage.render(cold)));
    const auto run = session.run("op");
    std::string reason;
    const bool stepping = stepping_failed(run.output, &reason);

    // Judge it as the bench judges a step
    const auto levels = leakage.source_levels(cold.inputs, cold.hold);
    std::map<std::string, double> currents;
    for (const auto& [source, level] : levels) {
        const auto value = session.vector(source + "#branch");
        REQUIRE(value);
        REQUIRE(value->size() == 1);
        currents[source] = value->front();
    }
    GminStep step;
    step.gmin = cold.gmin;
    StepRules rules;
    rules.node_count = session.voltage_count();
    rules.vdd = setup.vdd();
    rules.input_sources = {"vin_a", "vin_te_b"};
    rules.gate_current_modelled = false;
    const int node_count = rules.node_count;
    const std::string failure = judge_step(step, currents, levels, rules);

    for (const auto& line : run.output)
        std::cout << "bench: ebufn_8 cold start message: " << line << std::endl;
    for (const auto& [source, current] : currents)
        std::cout << "bench: ebufn_8 cold start " << source << " " << current << " A" << std::endl;
    std::cout << "bench: ebufn_8 cold start " << node_count << " nodes, sum " << step.imbalance_a << " A against "
              << step.balance_limit_a << " A, power " << step.power_w << " W, run "
              << (run.ok ? "ok" : run.failure) << ", stepping " << (stepping ? "failed: " + reason : "converged")
              << ", judged " << (failure.empty() ? "counted" : failure) << std::endl;
    CHECK((!run.ok || stepping || !failure.empty()));
}

TEST_CASE("gmin continuation converges on ebufn_8 disabled with Z at VDD", "[bench][ngspice][r10]")
{
    LoadedCell loaded("bench_continuation", "ebufn_8");

    const auto point = loaded.leakage.measure_point({{"A", true}, {"TE_B", true}}, "vdd");
    print_steps("ebufn_8 A&TE_B Z at VDD", point);
    REQUIRE(point.ok);
    REQUIRE(point.steps.size() == 4);
    for (const auto& step : point.steps) {
        CHECK(step.converged);
        CHECK(std::fabs(step.imbalance_a) <= step.balance_limit_a);
    }
    std::cout << "bench: ebufn_8 A&TE_B Z at VDD current in VPB " << point.source_current_a.at("vvpb") << " A"
              << std::endl;
}

TEST_CASE("balance limit and step judgement", "[bench][r10]")
{
    // 40 nodes * 1e-17 S * 1.8 V = 7.2e-16 A, plus 0.1% of 1e-12 A
    const double limit = 7.2e-16 + 1e-15;

    SECTION("the largest current is taken by magnitude, in either place")
    {
        CHECK(balance_limit({{"vvgnd", 0.4e-12}, {"vvpwr", -1e-12}}, 40, 1e-17, 1.8) == Approx(limit).epsilon(1e-12));
        CHECK(balance_limit({{"vvgnd", 1e-12}, {"vvpwr", -0.4e-12}}, 40, 1e-17, 1.8) == Approx(limit).epsilon(1e-12));
    }

    const std::map<std::string, double> volts = {{"vvpwr", 1.8}, {"vvpb", 1.8}, {"vvgnd", 0}, {"vvnb", 0}};
    StepRules rules;
    rules.node_count = 40;
    rules.vdd = 1.8;
    auto judge = [&](double unbalanced, GminStep& step) {
        step.gmin = 1e-17;
        return judge_step(step, {{"vvpwr", -1e-12}, {"vvpb", 0}, {"vvgnd", 1e-12 - unbalanced}, {"vvnb", 0}},
                          volts, rules);
    };

    SECTION("a sum just past the limit fails and one just under counts")
    {
        GminStep past, under;
        CHECK_THAT(judge(1.73e-15, past), ContainsSubstring("do not balance"));
        CHECK(past.balance_limit_a == Approx(limit).epsilon(1e-9));
        CHECK(past.imbalance_a == Approx(-1.73e-15).epsilon(1e-6));
        CHECK(judge(1.71e-15, under).empty());
        CHECK(under.power_w == Approx(1.8e-12).epsilon(1e-9));
    }

    SECTION("power that is not delivered fails")
    {
        GminStep step;
        step.gmin = 1e-17;
        CHECK_THAT(judge_step(step, {{"vvpwr", 1e-12}, {"vvgnd", -1e-12}}, volts, rules),
                   ContainsSubstring("not positive"));
    }

    SECTION("a source without a voltage throws")
    {
        GminStep step;
        step.gmin = 1e-17;
        CHECK_THROWS_WITH(judge_step(step, {{"vvpwr", -1e-12}, {"vz", 1e-12}}, volts, rules),
                          ContainsSubstring("vz"));
    }
}

TEST_CASE("pin capacitance is the largest over side states", "[bench][r3]")
{
    const auto enabled = side_state(true, 2.0e-15, 1.0e-15);
    const auto disabled = side_state(false, 1.5e-15, 1.8e-15);

    SECTION("unequal side states in both orders")
    {
        for (const auto& pin : {pin_of({enabled, disabled}), pin_of({disabled, enabled})}) {
            CHECK(pin.ok);
            CHECK(pin.rise_f == 2.0e-15);
            CHECK(pin.fall_f == 1.8e-15);
            CHECK(pin.rise_min_f == 1.5e-15);
            CHECK(pin.fall_min_f == 1.0e-15);
        }
    }

    SECTION("a failed side state fails the pin, in either place")
    {
        for (const auto& pin : {pin_of({enabled, failed_state(false)}), pin_of({failed_state(false), enabled})}) {
            CHECK_FALSE(pin.ok);
            CHECK_THAT(pin.failure, ContainsSubstring("TE0"));
            CHECK(pin.rise_f == 0);
            CHECK(pin.fall_f == 0);
        }
    }

    SECTION("no side state fails the pin")
    {
        const auto pin = pin_of({});
        CHECK_FALSE(pin.ok);
        CHECK_THAT(pin.failure, ContainsSubstring("no side state"));
    }
}

TEST_CASE("a three-state output is written at its largest rise and mean fall over its disabled states", "[bench]")
{
    const auto low = side_state(false, 21.0e-15, 9.0e-15);
    const auto high = side_state(true, 9.0e-15, 25.0e-15);
    const auto largest = SideStateRule::largest;
    const auto mean = SideStateRule::mean;

    SECTION("unequal side states in both orders")
    {
        for (const auto& pin : {pin_of({low, high}, largest, mean), pin_of({high, low}, largest, mean)}) {
            CHECK(pin.ok);
            CHECK(pin.rise_f == 21.0e-15);
            CHECK(pin.fall_f == Approx(17.0e-15).epsilon(1e-12));
            CHECK(pin.rise_min_f == 9.0e-15);
            CHECK(pin.fall_min_f == 9.0e-15);
            CHECK(side_state_spread(pin, true) == Approx(12.0e-15).epsilon(1e-12));
            CHECK(side_state_spread(pin, false) == Approx(16.0e-15).epsilon(1e-12));
        }
    }

    SECTION("the mean rise and largest fall, the other way round")
    {
        for (const auto& pin : {pin_of({low, high}, mean, largest), pin_of({high, low}, mean, largest)}) {
            CHECK(pin.rise_f == Approx(15.0e-15).epsilon(1e-12));
            CHECK(pin.fall_f == 25.0e-15);
        }
    }

    SECTION("a failed side state fails the pin, in either place")
    {
        for (const auto& pin : {pin_of({low, failed_state(true)}, largest, mean), pin_of({failed_state(true), low}, largest, mean)}) {
            CHECK_FALSE(pin.ok);
            CHECK(pin.rise_f == 0);
            CHECK(pin.fall_f == 0);
        }
    }
}

TEST_CASE("ebufn_2 Z is its charge before the output threshold", "[bench][ngspice]")
{
    LoadedCell loaded("bench_ebufn_z", "ebufn_2");
    const auto& context = loaded.setup.context;

    // Windows: an input over the whole swing at the smallest slew, Z up to the threshold at the largest
    const auto input = loaded.capacitance.timing("A");
    const auto z = loaded.capacitance.timing("Z");
    CHECK(input.ramp_s == Approx(context.input_slew_ns * 1e-9 * context.ramp_ratio).epsilon(1e-12));
    CHECK(input.rise_end_s == input.fall_start_s());
    CHECK(input.fall_end_s == input.stop_s);
    CHECK(z.ramp_s == Approx(1.5e-9 / 0.6).epsilon(1e-6));
    CHECK(z.rise_end_s == Approx(z.delay_s + 0.5 * z.ramp_s).epsilon(1e-12));
    CHECK(z.fall_end_s == Approx(z.fall_start_s() + 0.5 * z.ramp_s).epsilon(1e-12));
    CHECK(z.rise_swing == 0.5);
    CHECK(z.fall_swing == 0.5);

    const auto pin = loaded.capacitance.measure("Z");
    REQUIRE(pin.ok);
    REQUIRE(pin.states.size() == 2);
    double fall_sum = 0;
    for (const auto& state : pin.states) {
        std::cout << "bench: ebufn_2 Z with A " << state.side.at("A") << " rise " << state.rise_f << " F fall "
                  << state.fall_f << " F" << std::endl;
        fall_sum += state.fall_f;
    }
    std::cout << "bench: ebufn_2 Z written rise " << pin.rise_f << " F fall " << pin.fall_f << " F" << std::endl;

    // The node behind the data transistor that stays on joins Z early on one edge and late on the
    // other, so the quiet input moves each edge's charge by more than a factor of 2, in opposite senses
    const auto& a_low = pin.states[0].side.at("A") ? pin.states[1] : pin.states[0];
    const auto& a_high = pin.states[0].side.at("A") ? pin.states[0] : pin.states[1];
    CHECK(a_low.rise_f > 2 * a_high.rise_f);
    CHECK(a_high.fall_f > 2 * a_low.fall_f);

    // The rise is written at the heavier state, A low, and the fall at the mean
    CHECK(pin.rise_f == a_low.rise_f);
    CHECK(pin.fall_f == Approx(fall_sum / 2).epsilon(1e-12));
}

TEST_CASE("einvp_1 pin A is written at its enabled side state", "[bench][ngspice][r3]")
{
    LoadedCell loaded("bench_einvp", "einvp_1");

    const auto pin = loaded.capacitance.measure("A");
    REQUIRE(pin.ok);
    REQUIRE(pin.states.size() == 2);
    const SideStateCapacitance* enabled = nullptr;
    const SideStateCapacitance* disabled = nullptr;
    for (const auto& state : pin.states) {
        std::cout << "bench: einvp_1 A with TE " << state.side.at("TE") << " rise " << state.rise_f << " F fall "
                  << state.fall_f << " F" << std::endl;
        (state.side.at("TE") ? enabled : disabled) = &state;
    }
    REQUIRE(enabled);
    REQUIRE(disabled);
    std::cout << "bench: einvp_1 A written rise " << pin.rise_f << " F fall " << pin.fall_f << " F" << std::endl;

    // An enabled driver adds its channel charge, far beyond the transient's tolerance
    CHECK(enabled->rise_f > 1.1 * disabled->rise_f);
    CHECK(enabled->fall_f > 1.1 * disabled->fall_f);
    CHECK(pin.rise_f == enabled->rise_f);
    CHECK(pin.fall_f == enabled->fall_f);
    CHECK(pin.rise_min_f == disabled->rise_f);
    CHECK(pin.fall_min_f == disabled->fall_f);
}

TEST_CASE("charge integral on a non-uniform grid", "[bench]")
{
    const std::vector<double> x = {0.0, 0.1, 0.25, 0.45, 0.7, 1.0};
    std::vector<double> y;
    for (double at : x)
        y.push_back(at * at);

    SECTION("window ends off the grid, the last interval included")
    {
        CHECK(integrate(x, y, 0.05, 0.85) == Approx(interpolated_square_integral(x, 0.05, 0.85)).epsilon(1e-12));
        CHECK(integrate(x, y, 0.3, 1.0) == Approx(interpolated_square_integral(x, 0.3, 1.0)).epsilon(1e-12));
        CHECK(integrate(x, y, 0.72, 0.98) == Approx(interpolated_square_integral(x, 0.72, 0.98)).epsilon(1e-12));
    }

    SECTION("the whole waveform and grid-point ends")
    {
        CHECK(integrate(x, y, 0.0, 1.0) == Approx(interpolated_square_integral(x, 0.0, 1.0)).epsilon(1e-12));
        CHECK(integrate(x, y, 0.1, 0.45) == Approx(interpolated_square_integral(x, 0.1, 0.45)).epsilon(1e-12));
    }

    SECTION("within the trapezoid error of the exact integral of x*x")
    {
        // Each interval of width h adds h^3 / 6 for a second derivative of 2
        double error = 0;
        for (std::size_t index = 1; index < x.size(); ++index)
            error += std::pow(x[index] - x[index - 1], 3) / 6;
        const double exact = 1.0 / 3;
        CHECK(std::fabs(integrate(x, y, 0.0, 1.0) - exact) <= error * (1 + 1e-12));
        CHECK(integrate(x, y, 0.0, 1.0) > exact);
    }

    SECTION("a window outside the waveform throws")
    {
        CHECK_THROWS_WITH(integrate(x, y, -0.1, 0.5), ContainsSubstring("outside"));
        CHECK_THROWS_WITH(integrate(x, y, 0.5, 1.1), ContainsSubstring("outside"));
        CHECK_THROWS(integrate(x, y, 0.5, 0.5));
        CHECK_THROWS(integrate(x, y, 0.6, 0.5));
    }

    SECTION("unequal or short vectors throw")
    {
        CHECK_THROWS_WITH(integrate(x, std::vector<double>(y.begin(), y.end() - 1), 0.1, 0.5),
                          ContainsSubstring("equal"));
        CHECK_THROWS(integrate({0.0}, {0.0}, 0.0, 0.0));
    }
}

TEST_CASE("nand3_1 leakage equals a hand sum of the printed source currents", "[bench][ngspice]")
{
    LoadedCell loaded("bench_hand_leakage", "nand3_1");
    auto& leakage = loaded.leakage;
    const SolverSetting setting = loaded.setup.context.options.ladder.front();

    // Continue A&B&C down to the written gmin
    const std::map<std::string, bool> inputs = {{"A", true}, {"B", true}, {"C", true}};
    std::map<std::string, double> nodes, start;
    StepResult written;
    for (double gmin : {1e-15, 1e-16, 1e-17}) {
        start = nodes;
        written = leakage.step(inputs, "", gmin, setting, start);
        REQUIRE(written.ok);
        nodes = written.nodes;
    }

    // Run the written step standalone from the same start
    LeakageSpec spec;
    spec.inputs = inputs;
    spec.gmin = 1e-17;
    spec.setting = setting;
    spec.nodesets = start;
    const auto output = run_standalone({with_full_digits(leakage.render(spec))}, loaded.scratch / "standalone").front();
    const auto values = printed_values(output);

    // Supplies at 1.8 V, grounds at 0 and every input high
    const double vdd = 1.8;
    const std::map<std::string, double> volts = {{"vvpwr", vdd}, {"vvpb", vdd}, {"vvgnd", 0}, {"vvnb", 0},
                                                 {"vin_a", vdd}, {"vin_b", vdd}, {"vin_c", vdd}};
    double hand = 0;
    for (const auto& [source, level] : volts) {
        const double current = printed(values, source + "#branch");
        std::cout << "bench: nand3_1 A&B&C printed " << source << " " << current << " A at " << level << " V"
                  << std::endl;
        hand -= level * current;
    }
    std::cout << "bench: nand3_1 A&B&C hand sum " << hand << " W, bench step " << written.step.power_w << " W"
              << std::endl;
    CHECK(hand > 0);
    CHECK(written.step.power_w == Approx(hand).epsilon(0.02));
}

TEST_CASE("inv_1 pin A capacitance is near its gate oxide and wiring capacitance", "[bench][ngspice]")
{
    LoadedCell loaded("bench_hand_capacitance", "inv_1");
    const auto& setup = loaded.setup;

    // Devices of the extracted inv_1, at the models' scale of 1 um, and its wiring capacitors on A
    const auto subcircuit = read_subcircuit(setup.context.netlist, setup.context.kit.prefix + "inv_1");
    std::string devices;
    double wiring = 0;
    for (const auto& line : subcircuit.lines) {
        devices += line + "\n";
        std::istringstream words(line);
        std::string name, first, second;
        double value = 0;
        if (line[0] == 'C' && words >> name >> first >> second >> value && (first == "A" || second == "A"))
            wiring += value;
    }
    REQUIRE_THAT(devices, ContainsSubstring("sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15"));
    REQUIRE_THAT(devices, ContainsSubstring("sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15"));
    REQUIRE(wiring > 0);
    const double length = 0.15e-6, n_width = 0.65e-6, p_width = 1.0e-6;

    // toxe and epsrox are plain numbers in the binned cards of continuous/models_fet.spice,
    // which the tt section of sky130.lib.spice includes
    const auto& kit = setup.catalogue.kit;
    const std::string section = setup.context.corner.section;
    const double n_toxe = numeric_card_value(
        model_card_value(kit, section, "sky130_fd_pr__nfet_01v8", length, n_width, "toxe"), "nfet_01v8 toxe");
    const double p_toxe = numeric_card_value(
        model_card_value(kit, section, "sky130_fd_pr__pfet_01v8_hvt", length, p_width, "toxe"), "pfet_01v8_hvt toxe");
    const double n_epsrox = numeric_card_value(
        model_card_value(kit, section, "sky130_fd_pr__nfet_01v8", length, n_width, "epsrox"), "nfet_01v8 epsrox");
    const double p_epsrox = numeric_card_value(
        model_card_value(kit, section, "sky130_fd_pr__pfet_01v8_hvt", length, p_width, "epsrox"),
        "pfet_01v8_hvt epsrox");
    const double epsilon_0 = 8.854e-12;
    const double oxide =
        n_epsrox * epsilon_0 / n_toxe * n_width * length + p_epsrox * epsilon_0 / p_toxe * p_width * length;
    const double hand = oxide + wiring;

    const auto pin = loaded.capacitance.measure("A");
    REQUIRE(pin.ok);

    // Channel charge appears only above threshold while overlap and fringe add, so the
    // ratio is near but not at 1; the bounds catch a factor of 2 either way
    const double rise_ratio = pin.rise_f / hand;
    const double fall_ratio = pin.fall_f / hand;
    std::cout << "bench: inv_1 toxe " << n_toxe << " m (nfet_01v8), " << p_toxe << " m (pfet_01v8_hvt), Cox W L "
              << oxide << " F, wiring on A " << wiring << " F, hand sum " << hand << " F, measured rise " << pin.rise_f << " F fall " << pin.fall_f << " F, ratios "
              << rise_ratio << " and " << fall_ratio << std::endl;
    CHECK(rise_ratio > 0.6);
    CHECK(rise_ratio < 1.4);
    CHECK(fall_ratio > 0.6);
    CHECK(fall_ratio < 1.4);
}
