// Session tests
#include "bench_support.h"
#include "support.h"

#include "measure/bench.h"
#include "ngspice/session.h"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <future>
#include <iostream>
#include <random>
#include <sstream>
#include <stdexcept>

using namespace ugli;
using namespace bench_support;
using namespace test_support;
using Catch::Matchers::ContainsSubstring;

namespace {

const std::uint32_t sample_seed = 1800025;

// ngspice's default vntol; the bench's option lines leave it unset
const double node_tolerance_v = 1e-6;

std::string describe(const Cell& cell, const LeakageSpec& spec)
{
    std::ostringstream text;
    text << "leakage " << when_string(cell, spec.inputs) << (spec.hold.empty() ? "" : " Z at " + spec.hold)
         << " gmin " << spice_number(spec.gmin) << " reference " << spice_number(spec.shift) << " V";
    return text.str();
}

std::string describe(const CapacitanceSpec& spec)
{
    std::string text = "capacitance " + spec.pin;
    for (const auto& [pin, level] : spec.side)
        text += " " + pin + (level ? "=1" : "=0");
    return text;
}

Comparison compare_leakage(const BenchSetup& setup, const LeakageBench& bench, const LeakageSpec& spec,
                           const StepOutcome& session, const std::string& output)
{
    const auto values = printed_values(output);
    Comparison comparison;
    for (const auto& [source, current] : session.currents)
        comparison.add(source, current, printed(values, source + "#branch"), spec.setting.reltol,
                       spec.setting.abstol);

    // Session node voltages are given before the shift, printed ones after it
    for (const auto& node : bench.free_nodes())
        comparison.add("v(" + node + ")", session.nodes.at(node) + spec.shift,
                       printed(values, "v(" + node_vector(node, setup.cell) + ")"), spec.setting.reltol,
                       node_tolerance_v);
    return comparison;
}

// The standalone capacitance deck also writes the driven source's current, so that both
// runs are integrated by the bench's own integral and only the simulations are compared
std::string with_waveform(const std::string& deck, const CapacitanceSpec& spec, const Fixture& fixture)
{
    const std::string source = fixture.pin_source(spec.pin);
    return replace_once(deck, "\n.endc\n", "\nwrdata waveform.txt " + source + "#branch\n.endc\n");
}

// Columns of wrdata: time, then the vector
std::pair<std::vector<double>, std::vector<double>> read_waveform(const std::filesystem::path& path)
{
    std::istringstream lines(read_text(path));
    std::vector<double> times, values;
    double time = 0, value = 0;
    while (lines >> time >> value) {
        times.push_back(time);
        values.push_back(value);
    }
    if (times.size() < 2 || !lines.eof())
        throw std::runtime_error("garbled waveform " + path.string());
    return {times, values};
}

Comparison compare_capacitance(const BenchSetup& setup, const CapacitanceBench& bench, const CapacitanceSpec& spec,
                               const CapacitanceOutcome& session, const std::filesystem::path& waveform)
{
    const auto options = setup.context.options.tran_options;
    const auto time = bench.timing(spec.pin);
    const auto [times, current] = read_waveform(waveform);
    const double rise = -integrate(times, current, 0.0, time.rise_end_s) / (time.rise_swing * setup.vdd());
    const double fall = integrate(times, current, time.fall_start_s(), time.fall_end_s) / (time.fall_swing * setup.vdd());

    // Each charge is good to the transient's reltol and chgtol
    const double relative = option_value(options, "reltol");
    const double absolute = option_value(options, "chgtol") / setup.vdd();
    Comparison comparison;
    comparison.add("rise", session.rise_f, rise, relative, absolute);
    comparison.add("fall", session.fall_f, fall, relative, absolute);
    return comparison;
}

// Fisher-Yates on the generator's own output, so the order does not depend on the standard library
template <typename T>
void shuffle_with(std::vector<T>& items, std::mt19937& random)
{
    for (std::size_t index = items.size(); index > 1; --index)
        std::swap(items[index - 1], items[random() % index]);
}

// The fixed sample of one cell: two leakage solves, the second at the shifted reference,
// from random start voltages, and one capacitance point
struct Sample {
    std::vector<LeakageSpec> leakage;
    CapacitanceSpec capacitance;
};

Sample draw_sample(const BenchSetup& setup, const LeakageBench& leakage, const CapacitanceBench& capacitance)
{
    const Cell& cell = setup.cell;
    const auto position = std::find(catalogue_cells.begin(), catalogue_cells.end(), cell.name) - catalogue_cells.begin();
    std::mt19937 random(sample_seed + static_cast<std::uint32_t>(position));
    Sample sample;

    // Draw the leakage solves
    const auto vectors = input_vectors(cell);
    const auto& gmin_steps = setup.context.options.gmin_steps;
    for (double reference : {0.0, -1.0}) {
        LeakageSpec spec;
        spec.inputs = vectors[random() % vectors.size()];
        if (cell.is_three_state() && evaluate(cell.three_state, spec.inputs))
            spec.hold = random() % 2 ? "vdd" : "0";
        spec.gmin = gmin_steps[random() % gmin_steps.size()];
        for (const auto& node : leakage.free_nodes())
            spec.nodesets[node] = setup.vdd() * static_cast<double>(random()) / 4294967296.0;
        spec.shift = reference * setup.vdd();
        sample.leakage.push_back(spec);
    }

    // Draw the capacitance point
    std::vector<std::string> pins = cell.inputs;
    if (cell.is_three_state())
        pins.push_back(cell.output);
    sample.capacitance.pin = pins[random() % pins.size()];
    const auto sides = capacitance.side_states(sample.capacitance.pin);
    if (sides.empty())
        throw std::runtime_error(cell.name + " pin " + sample.capacitance.pin + " has no side state");
    sample.capacitance.side = sides[random() % sides.size()];

    // Shuffle the session's order of the leakage solves
    shuffle_with(sample.leakage, random);
    return sample;
}

// Both kinds of point run in one session with one fixture, leakage first, as a worker runs them
void check_equivalence(const std::string& cell_name)
{
    const Scratch scratch("session_" + cell_name);
    const WorkingFolder working(scratch.root());
    BenchSetup setup(cell_name, scratch / "run");
    Fixture fixture(setup.context, setup.cell);
    LeakageBench leakage(setup.context, setup.cell, fixture);
    CapacitanceBench capacitance(setup.context, setup.cell, fixture);
    const Sample sample = draw_sample(setup, leakage, capacitance);

    // Run the standalone decks beside the session
    std::vector<std::string> decks;
    for (const auto& spec : sample.leakage)
        decks.push_back(with_full_digits(leakage.render(spec)));
    decks.push_back(with_waveform(with_full_digits(capacitance.render(sample.capacitance)), sample.capacitance,
                                  fixture));
    auto standalone = std::async(std::launch::async, run_standalone, decks, scratch / "standalone");

    Session session;
    setup.context.session = &session;
    fixture.load(session);
    leakage.prepare();
    std::vector<StepOutcome> outcomes;
    for (const auto& spec : sample.leakage)
        outcomes.push_back(leakage.solve(spec));
    const auto capacitance_outcome = capacitance.solve(sample.capacitance);
    const auto outputs = standalone.get();
    REQUIRE(outputs.size() == sample.leakage.size() + 1);
    CHECK(session.circuit_loads() == 1);

    // Compare point by point
    for (std::size_t index = 0; index < sample.leakage.size(); ++index) {
        const std::string label = setup.cell.name + " " + describe(setup.cell, sample.leakage[index]);
        INFO(label);
        REQUIRE(outcomes[index].ok);
        const auto comparison = compare_leakage(setup, leakage, sample.leakage[index], outcomes[index], outputs[index]);
        std::cout << "session: " << label << ": " << comparison.count() << " values, largest relative difference "
                  << comparison.largest_relative() << ", worst " << comparison.worst() << std::endl;
        CHECK(comparison.agrees());
    }

    const std::string label = setup.cell.name + " " + describe(sample.capacitance);
    INFO(label);
    REQUIRE(capacitance_outcome.ok);
    const auto waveform = scratch / "standalone" / ("point_" + std::to_string(sample.leakage.size())) / "waveform.txt";
    const auto comparison = compare_capacitance(setup, capacitance, sample.capacitance, capacitance_outcome, waveform);
    const auto printed_by_meas = printed_values(outputs.back());
    std::cout << "session: " << label << ": rise " << capacitance_outcome.rise_f << " F fall "
              << capacitance_outcome.fall_f << " F, largest relative difference " << comparison.largest_relative()
              << ", worst " << comparison.worst() << "; the deck's own meas gives rise "
              << printed(printed_by_meas, "rise_capacitance") << " F fall "
              << printed(printed_by_meas, "fall_capacitance") << " F" << std::endl;
    CHECK(comparison.agrees());
}

}  // namespace

TEST_CASE("session and standalone points agree on nand3_1", "[session][ngspice]")
{
    check_equivalence("nand3_1");
}

TEST_CASE("session and standalone points agree on nor4_1", "[session][ngspice]")
{
    check_equivalence("nor4_1");
}

TEST_CASE("session and standalone points agree on a2111oi_0", "[session][ngspice]")
{
    check_equivalence("a2111oi_0");
}

TEST_CASE("session and standalone points agree on einvp_1", "[session][ngspice]")
{
    check_equivalence("einvp_1");
}

TEST_CASE("session and standalone points agree on ebufn_2", "[session][ngspice]")
{
    check_equivalence("ebufn_2");
}

TEST_CASE("session and standalone points agree on ebufn_8", "[session][ngspice]")
{
    check_equivalence("ebufn_8");
}

TEST_CASE("session and standalone points agree on inv_1", "[session][ngspice]")
{
    check_equivalence("inv_1");
}

TEST_CASE("session and standalone points agree on buf_1", "[session][ngspice]")
{
    check_equivalence("buf_1");
}

TEST_CASE("session and standalone points agree on nand2_1", "[session][ngspice]")
{
    check_equivalence("nand2_1");
}

TEST_CASE("session and standalone runs of different vectors disagree", "[session][ngspice]")
{
    const Scratch scratch("session_different");
    const WorkingFolder working(scratch.root());
    BenchSetup setup("nand2_1", scratch / "run");
    Fixture fixture(setup.context, setup.cell);
    LeakageBench leakage(setup.context, setup.cell, fixture);

    // Solve !A&B in the session and compare it with standalone runs of !A&B and of A&!B
    LeakageSpec same;
    same.inputs = {{"A", false}, {"B", true}};
    same.gmin = 1e-15;
    LeakageSpec other = same;
    other.inputs = {{"A", true}, {"B", false}};
    auto standalone = std::async(std::launch::async, run_standalone,
                                 std::vector<std::string>{with_full_digits(leakage.render(same)),
                                                          with_full_digits(leakage.render(other))},
                                 scratch / "standalone");

    Session session;
    setup.context.session = &session;
    fixture.load(session);
    leakage.prepare();
    const auto outcome = leakage.solve(same);
    const auto outputs = standalone.get();
    REQUIRE(outcome.ok);

    const auto agreeing = compare_leakage(setup, leakage, same, outcome, outputs[0]);
    const auto differing = compare_leakage(setup, leakage, same, outcome, outputs[1]);
    std::cout << "session: nand2_1 !A&B against its own deck, worst " << agreeing.worst() << std::endl;
    std::cout << "session: nand2_1 !A&B against the A&!B deck, worst " << differing.worst() << " ("
              << differing.worst_ratio() << " times the bound)" << std::endl;
    CHECK(agreeing.agrees());
    CHECK_FALSE(differing.agrees());
}

TEST_CASE("stepping messages decide convergence", "[session]")
{
    std::string reason;

    SECTION("dynamic gmin failed, then source stepping completed")
    {
        const std::vector<std::string> lines = {
            "stderr Note: Starting dynamic gmin stepping", "stderr Warning: Dynamic gmin stepping failed",
            "stderr Note: Starting source stepping", "stderr Note: Source stepping completed"};
        CHECK_FALSE(stepping_failed(lines, &reason));
    }

    SECTION("gmin and source stepping failed, then the transient op finished")
    {
        const std::vector<std::string> lines = {"stderr Note: Starting dynamic gmin stepping",
                                                "stderr Warning: Dynamic gmin stepping failed",
                                                "stderr Note: Starting source stepping",
                                                "stderr Warning: source stepping failed",
                                                "stderr Note: Transient op started",
                                                "stderr Note: Transient op finished successfully"};
        CHECK(stepping_failed(lines, &reason));
        CHECK_THAT(reason, ContainsSubstring("source stepping failed"));
    }

    SECTION("an iteration limit")
    {
        const std::vector<std::string> lines = {"stdout Doing analysis at TEMP = 25.000000 and TNOM = 27.000000",
                                                "stderr Warning: iteration limit reached"};
        CHECK(stepping_failed(lines, &reason));
        CHECK_THAT(reason, ContainsSubstring("iteration limit"));
    }

    SECTION("no stepping messages")
    {
        const std::vector<std::string> lines = {"stdout Doing analysis at TEMP = 25.000000 and TNOM = 27.000000",
                                                "stdout Using SPARSE 1.3 as Direct Linear Solver",
                                                "stdout No. of Data Rows : 1"};
        CHECK_FALSE(stepping_failed(lines, &reason));
        CHECK_FALSE(stepping_failed({}, nullptr));
    }
}

TEST_CASE("memory stays flat over 100 capacitance transients", "[session][ngspice][r9]")
{
    LoadedCell loaded("session_memory", "a2111oi_0");
    auto& capacitance = loaded.capacitance;

    // Cycle through every pin and side state of the heaviest cell
    std::vector<CapacitanceSpec> points;
    for (const auto& pin : loaded.setup.cell.inputs)
        for (const auto& side : capacitance.side_states(pin))
            points.push_back(CapacitanceSpec{pin, side});
    std::size_t next = 0;
    auto solve = [&](int count) {
        for (int index = 0; index < count; ++index) {
            const auto outcome = capacitance.solve(points[next++ % points.size()]);
            REQUIRE(outcome.ok);
        }
    };

    solve(10);
    const double warm = resident_bytes();
    solve(100);
    const double after = resident_bytes();

    // Bound the growth at half of the smallest leak: a plot kept per point that holds only
    // the two saved vectors, time and the source current, over at least stop / step points
    const auto timing = capacitance.timing(loaded.setup.cell.inputs.front());
    const double kept_plot_bytes = 2 * sizeof(double) * timing.stop_s / timing.step_s;
    const double bound = 0.5 * 100 * kept_plot_bytes;
    std::cout << "session: a2111oi_0 resident memory " << warm / 1e6 << " MB after 10 transients, " << after / 1e6
              << " MB after 100 more, growth " << (after - warm) / 1e6 << " MB against " << bound / 1e6
              << " MB, half of 100 kept plots of " << kept_plot_bytes / 1e3 << " kB" << std::endl;
    CHECK(capacitance.transients() == 110);
    CHECK(after - warm < bound);
}
