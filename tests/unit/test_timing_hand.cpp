// Timing points against hand decks
#include "bench_support.h"
#include "support.h"

#include "kit/index_lists.h"
#include "measure/bench.h"
#include "measure/timing.h"
#include "ngspice/session.h"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <cmath>
#include <cstdlib>
#include <iostream>
#include <sstream>
#include <tuple>
#include <vector>

using namespace ugli;
using namespace bench_support;
using namespace test_support;
using Catch::Approx;

namespace {

// A SPICE number with an optional n, p or f scale
double spice_value(const std::string& text)
{
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (end == text.c_str())
        throw std::runtime_error("'" + text + "' is no number");
    const std::string scale = lower(end);
    if (scale.empty())
        return value;
    if (scale == "n")
        return value * 1e-9;
    if (scale == "p")
        return value * 1e-12;
    if (scale == "f")
        return value * 1e-15;
    throw std::runtime_error("'" + text + "' has a scale this test does not read");
}

// The first line of the deck that begins with a prefix, which must exist
std::string line_starting(const std::string& deck, const std::string& prefix)
{
    std::istringstream lines(deck);
    std::string line;
    while (std::getline(lines, line))
        if (lower(line).rfind(prefix, 0) == 0)
            return line;
    throw std::runtime_error("the hand deck has no line beginning '" + prefix + "'");
}

// The load of "cload z 0 0.4996f"
double deck_load_f(const std::string& deck)
{
    std::istringstream words(line_starting(deck, "cload z 0 "));
    std::string name, node, ground, value;
    words >> name >> node >> ground >> value;
    return spice_value(value);
}

// The rising ramp of "va a 0 pwl(0 0 100p 0 116.66667p 1.8 ...)", from its second to its third corner
double deck_ramp_s(const std::string& deck)
{
    std::string line = line_starting(deck, "va a 0 pwl(");
    line = line.substr(line.find('(') + 1);
    std::istringstream words(line);
    std::vector<std::string> values;
    std::string word;
    while (words >> word)
        values.push_back(word);
    if (values.size() < 6)
        throw std::runtime_error("the hand deck's pwl has fewer than three corners");
    return spice_value(values[4]) - spice_value(values[2]);
}

// The hand deck with another load, its netlist named by its full path so it can run elsewhere
// The hand deck on the reduced section, runnable in any folder
std::string runnable_copy(const std::string& deck, const Kit& kit)
{
    return on_reduced_section(replace_once(deck, "'../../fixtures/extracted/", "'" + extracted_fixtures().string() + "/"),
                              kit);
}

std::string with_load(const std::string& deck, double load_f)
{
    const std::string load_line = line_starting(deck, "cload z 0 ");
    return replace_once(deck, load_line, "cload z 0 " + spice_number(load_f));
}

struct Figures {
    Edge rise;
    Edge fall;
};

// The hand deck's printed figures, with Z at its rails before each A edge and at the end
Figures hand_figures(const std::string& output, double vdd)
{
    const auto values = printed_values(output);
    const double settled = 0.01 * vdd;
    REQUIRE(std::fabs(printed(values, "z_start")) < settled);
    REQUIRE(std::fabs(printed(values, "z_high") - vdd) < settled);
    REQUIRE(std::fabs(printed(values, "z_end")) < settled);
    Figures figures;
    figures.rise = {printed(values, "rise_delay"), printed(values, "rise_transition")};
    figures.fall = {printed(values, "fall_delay"), printed(values, "fall_transition")};
    return figures;
}

double relative(double value, double reference)
{
    return std::fabs(value - reference) / std::fabs(reference);
}

void print_figures(const std::string& name, const Figures& figures)
{
    std::cout << "timing hand: " << name << ": rise delay " << figures.rise.delay_s * 1e12 << " ps, fall delay "
              << figures.fall.delay_s * 1e12 << " ps, rise transition " << figures.rise.transition_s * 1e12
              << " ps, fall transition " << figures.fall.transition_s * 1e12 << " ps" << std::endl;
}

}  // namespace

TEST_CASE("ebufn_8 A to Z at the first index entry equals a hand deck at the index less Z", "[timing][ngspice][r4]")
{
    const Scratch scratch("timing_hand");
    const WorkingFolder working(scratch.root());
    BenchSetup setup("ebufn_8", scratch / "run");
    Fixture fixture(setup.context, setup.cell);
    TimingBench timing(setup.context, setup.cell, fixture);
    CapacitanceBench capacitance(setup.context, setup.cell, fixture);

    // The committed first entry
    const auto lists = read_index_lists(source_dir() / "data" / "index_lists.toml");
    const ArcIndex& arc = lists.arc("ebufn_8", "A");
    REQUIRE(arc.three_state());
    const double slew_s = arc.slews_ns.front() * 1e-9;
    const double external_f = arc.external_loads_pf().front() * 1e-12;
    std::cout << "timing hand: ebufn_8 A to Z first entry: slew " << slew_s * 1e12 << " ps, kit index "
              << arc.loads_pf.front() * 1e3 << " fF less the kit's Z " << arc.kit_z_pf * 1e3 << " fF leaves "
              << external_f * 1e15 << " fF outside the cell" << std::endl;

    // Hold the hand deck to the same entry
    const auto hand_path = source_dir() / "tests" / "cases" / "timing" / "ebufn_8_hand.sp";
    const std::string hand = read_text(hand_path);
    CHECK(deck_load_f(hand) == Approx(external_f).epsilon(1e-9));
    CHECK(deck_ramp_s(hand) == Approx(timing.ramp_s(slew_s)).epsilon(1e-6));

    // Measure Z with the driver off and the point at the external load
    Session session;
    setup.context.session = &session;
    fixture.load(session);
    const auto z = capacitance.measure("Z");
    INFO(z.failure);
    REQUIRE(z.ok);
    const double rise_z_pf = z.rise_f * 1e12;
    const double fall_z_pf = z.fall_f * 1e12;
    const double rise_index_f = arc.written_loads_pf(rise_z_pf).front() * 1e-12;
    const double fall_index_f = arc.written_loads_pf(fall_z_pf).front() * 1e-12;
    const auto point = timing.measure_point(timing.plan("A", {{"TE_B", false}}, slew_s, external_f, std::nullopt));
    INFO(point.failure);
    REQUIRE(point.ok);
    std::cout << "timing hand: written Z " << rise_z_pf * 1e3 << " fF rise and " << fall_z_pf * 1e3
              << " fF fall, so the written first index is " << external_f * 1e15 << " + Z = "
              << rise_index_f * 1e15 << " fF on the rise tables and " << fall_index_f * 1e15
              << " fF on the fall tables, " << timing.transients() << " timing transients, " << timing.resets()
              << " resets" << std::endl;
    CHECK(rise_index_f == Approx(external_f + rise_z_pf * 1e-12).epsilon(1e-12));
    CHECK(fall_index_f == Approx(external_f + fall_z_pf * 1e-12).epsilon(1e-12));
    const Figures bench{point.rise, point.fall};
    print_figures("bench at " + spice_number(external_f) + " F outside the cell", bench);

    // Run the hand deck and copies that load Z with the whole written index of each edge
    const std::string runnable = runnable_copy(hand, setup.catalogue.kit);
    const auto outputs = run_standalone(
        {runnable, with_load(runnable, rise_index_f), with_load(runnable, fall_index_f)}, scratch / "hand");
    const Figures by_hand = hand_figures(outputs[0], setup.vdd());
    const Figures twice_rise = hand_figures(outputs[1], setup.vdd());
    const Figures twice_fall = hand_figures(outputs[2], setup.vdd());
    print_figures("hand deck at 0.4996 fF", by_hand);
    print_figures("hand deck at the whole rise index of " + spice_number(rise_index_f) + " F", twice_rise);
    print_figures("hand deck at the whole fall index of " + spice_number(fall_index_f) + " F", twice_fall);
    const Figures twice{twice_rise.rise, twice_fall.fall};

    // Compare each figure with the hand deck
    const std::vector<std::tuple<std::string, double, double, double>> figures = {
        {"rise delay", bench.rise.delay_s, by_hand.rise.delay_s, twice.rise.delay_s},
        {"fall delay", bench.fall.delay_s, by_hand.fall.delay_s, twice.fall.delay_s},
        {"rise transition", bench.rise.transition_s, by_hand.rise.transition_s, twice.rise.transition_s},
        {"fall transition", bench.fall.transition_s, by_hand.fall.transition_s, twice.fall.transition_s},
    };
    for (const auto& [name, measured, reference, counted_twice] : figures) {
        std::cout << "timing hand: " << name << " bench " << measured * 1e12 << " ps, hand " << reference * 1e12
                  << " ps (" << 100 * relative(measured, reference) << "%), Z counted twice "
                  << counted_twice * 1e12 << " ps (" << 100 * relative(counted_twice, reference) << "%)"
                  << std::endl;
        INFO(name);
        CHECK(relative(measured, reference) < 0.01);
    }

    // Require Z counted twice to move both delays by more than 5%
    CHECK(relative(twice.rise.delay_s, by_hand.rise.delay_s) > 0.05);
    CHECK(relative(twice.fall.delay_s, by_hand.fall.delay_s) > 0.05);
}

TEST_CASE("nor4_1 A to Y rising starts from the operating point like its hand deck", "[timing][ngspice]")
{
    TimedCell cell("timing_hand_nor4", "nor4_1");
    const double vdd = cell.setup.vdd();

    // The bench's point at the first entry of the kit's grid
    const auto point = cell.timing.measure_point(
        cell.timing.plan("A", {{"B", false}, {"C", false}, {"D", false}}, 10e-12, 0.5e-15, std::nullopt));
    INFO(point.failure);
    REQUIRE(point.ok);
    print_figures("nor4_1 bench", {point.rise, point.fall});

    // Run both hand decks on the reduced section
    std::vector<std::string> decks;
    for (const std::string name : {"nor4_1_hand.sp", "nor4_1_hold.sp"}) {
        const std::string deck = read_text(source_dir() / "tests" / "cases" / "timing" / name);
        decks.push_back(on_reduced_section(
            replace_once(deck, "'../../fixtures/extracted/", "'" + extracted_fixtures().string() + "/"),
            cell.setup.catalogue.kit));
    }
    const auto outputs = run_standalone(decks, cell.scratch / "hand");
    const auto steady = printed_values(outputs[0]);
    const auto held = printed_values(outputs[1]);
    REQUIRE(std::fabs(printed(steady, "y_start")) < 0.01 * vdd);
    REQUIRE(std::fabs(printed(steady, "y_end") - vdd) < 0.01 * vdd);
    REQUIRE(std::fabs(printed(held, "y_start") - vdd) < 0.01 * vdd);
    REQUIRE(std::fabs(printed(held, "y_low")) < 0.01 * vdd);
    REQUIRE(std::fabs(printed(held, "y_end") - vdd) < 0.01 * vdd);
    const double steady_rise = printed(steady, "rise_delay");
    const double held_rise = printed(held, "rise_delay");
    std::cout << "timing hand: nor4_1 rise delay from the operating point " << steady_rise * 1e12
              << " ps, after a 1 ns hold " << held_rise * 1e12 << " ps; rise transition "
              << printed(steady, "rise_transition") * 1e12 << " ps and " << printed(held, "rise_transition") * 1e12
              << " ps; fall delay " << printed(held, "fall_delay") * 1e12 << " ps" << std::endl;

    // Hold the rising edge to the run from the operating point, and the falling one to the first edge
    CHECK(relative(point.rise.delay_s, steady_rise) < 0.01);
    CHECK(relative(point.rise.transition_s, printed(steady, "rise_transition")) < 0.01);
    CHECK(relative(point.fall.delay_s, printed(held, "fall_delay")) < 0.01);
    CHECK(relative(point.fall.transition_s, printed(held, "fall_transition")) < 0.01);

    // Require the short hold to move the rising delay by more than 5%, so that this case tells them apart
    CHECK(relative(held_rise, steady_rise) > 0.05);
}
