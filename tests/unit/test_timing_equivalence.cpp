// Timing points in one session against their standalone decks
#include "bench_support.h"
#include "support.h"

#include "kit/index_lists.h"
#include "measure/bench.h"
#include "measure/timing.h"
#include "ngspice/session.h"

#include <catch2/catch_test_macros.hpp>

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <iostream>
#include <random>
#include <sstream>
#include <variant>

using namespace ugli;
using namespace bench_support;
using namespace test_support;

namespace {

const std::uint32_t sample_seed = 2025061;

// Each of two converged runs of one deck lies within the transient's reltol of the exact waveform, so a
// figure may differ by twice reltol of itself. Each run also gets 0.025 ps, 0.05 ps in all, which is
// the step-halving test's floor, because a crossing is interpolated between time points.
constexpr double floor_s = 0.025e-12;

// One arc and side state of a cell's sample, drawn at this many entries
struct ArcDraw {
    std::string pin;
    std::map<std::string, bool> side;
    int entries = 1;
};

// One point of the session: a timing point or a capacitance point
using Point = std::variant<TimingSpec, CapacitanceSpec>;

std::string side_text(const std::map<std::string, bool>& side)
{
    std::string text;
    for (const auto& [pin, level] : side)
        text += (text.empty() ? "" : " ") + pin + (level ? "=1" : "=0");
    return text.empty() ? "alone" : text;
}

std::string describe(const Cell& cell, const TimingSpec& spec)
{
    std::ostringstream text;
    text << cell.name << " " << spec.pin << " to " << cell.output << " [" << side_text(spec.side) << "] slew "
         << spec.slew_s * 1e12 << " ps, load " << spec.load_f * 1e15 << " fF, window " << spec.segment_s * 1e12
         << " ps";
    return text.str();
}

std::string describe(const Cell& cell, const CapacitanceSpec& spec)
{
    return cell.name + " capacitance " + spec.pin + " [" + side_text(spec.side) + "]";
}

// Fisher-Yates on the generator's own output, so the order does not depend on the standard library
template <typename T>
void shuffle_with(std::vector<T>& items, std::mt19937& random)
{
    for (std::size_t index = items.size(); index > 1; --index)
        std::swap(items[index - 1], items[random() % index]);
}

// Worst figure of a cell against its bound
struct Agreement {
    double reltol = 0;
    double worst_ratio = 0;
    double worst_difference_s = 0;
    double worst_bound_s = 0;
    std::string worst;

    void add(const std::string& name, double session, double standalone)
    {
        const double bound = 2 * (reltol * std::max(std::fabs(session), std::fabs(standalone)) + floor_s);
        const double difference = std::fabs(session - standalone);
        std::cout << "timing equivalence:   " << name << " session " << session * 1e12 << " ps, standalone "
                  << standalone * 1e12 << " ps, difference " << difference * 1e12 << " ps, bound " << bound * 1e12
                  << " ps" << std::endl;
        if (worst.empty() || difference / bound > worst_ratio) {
            worst_ratio = difference / bound;
            worst_difference_s = difference;
            worst_bound_s = bound;
            worst = name;
        }
    }
};

void check_cell(const std::string& cell_name, const std::vector<ArcDraw>& draws,
                const CapacitanceSpec& capacitance_spec)
{
    const Scratch scratch("timing_equivalence_" + cell_name);
    const WorkingFolder working(scratch.root());
    BenchSetup setup(cell_name, scratch / "run");
    Fixture fixture(setup.context, setup.cell);
    TimingBench timing(setup.context, setup.cell, fixture);
    CapacitanceBench capacitance(setup.context, setup.cell, fixture);
    const auto lists = read_index_lists(source_dir() / "data" / "index_lists.toml");
    const auto position =
        std::find(catalogue_cells.begin(), catalogue_cells.end(), cell_name) - catalogue_cells.begin();
    std::mt19937 random(sample_seed + static_cast<std::uint32_t>(position));

    // Draw the table entries of each arc and state
    std::vector<TimingSpec> specs;
    for (const auto& draw : draws) {
        const ArcIndex& arc = lists.arc(cell_name, draw.pin);
        const auto loads = arc.external_loads_pf();
        for (int entry = 0; entry < draw.entries; ++entry) {
            const double slew_ns = arc.slews_ns[random() % arc.slews_ns.size()];
            const double load_pf = loads[random() % loads.size()];
            specs.push_back(timing.plan(draw.pin, draw.side, slew_ns * 1e-9, load_pf * 1e-12, std::nullopt));
        }
    }

    // Shuffle the timing points and place the capacitance point between two of them
    REQUIRE(specs.size() >= 2);
    shuffle_with(specs, random);
    std::vector<Point> points(specs.begin(), specs.end());
    points.insert(points.begin() + 1 + static_cast<std::ptrdiff_t>(random() % (specs.size() - 1)), capacitance_spec);

    // Run every point in one session with no reset
    Session session;
    setup.context.session = &session;
    fixture.load(session);
    std::vector<TimingSpec> settled;
    std::vector<TimingOutcome> outcomes;
    for (const auto& point : points) {
        if (const auto* capacitance_point = std::get_if<CapacitanceSpec>(&point)) {
            const auto outcome = capacitance.solve(*capacitance_point);
            std::cout << "timing equivalence: " << describe(setup.cell, *capacitance_point) << ": "
                      << (outcome.ok ? "rise " + spice_number(outcome.rise_f) + " F, fall " +
                                           spice_number(outcome.fall_f) + " F"
                                     : "failed: " + outcome.failure)
                      << ", " << fixture.resets() << " resets so far" << std::endl;
            REQUIRE(outcome.ok);
            continue;
        }

        // Double a window that was too short, as measure_point does
        auto spec = std::get<TimingSpec>(point);
        auto outcome = timing.solve(spec);
        for (int doubling = 0; !outcome.ok && !outcome.finished && doubling < window_doublings; ++doubling) {
            std::cout << "timing equivalence: " << describe(setup.cell, spec) << ": " << outcome.failure
                      << ", doubling the window" << std::endl;
            spec.segment_s *= 2;
            outcome = timing.solve(spec);
        }
        std::cout << "timing equivalence: " << describe(setup.cell, spec) << ": "
                  << (outcome.ok ? "solved in " + std::to_string(outcome.cpu_seconds) + " s of CPU"
                                 : "failed: " + outcome.failure)
                  << ", " << fixture.resets() << " resets so far" << std::endl;
        INFO(describe(setup.cell, spec));
        REQUIRE(outcome.ok);
        settled.push_back(spec);
        outcomes.push_back(outcome);
    }
    std::cout << "timing equivalence: " << cell_name << " session: " << timing.transients() << " timing and "
              << capacitance.transients() << " capacitance transients, " << timing.resets()
              << " resets before timing points, " << capacitance.resets() << " before capacitance points, "
              << fixture.resets() << " in all, " << session.circuit_loads() << " circuit load" << std::endl;
    CHECK(timing.resets() == 0);
    CHECK(capacitance.resets() == 0);
    CHECK(fixture.resets() == 0);
    CHECK(session.circuit_loads() == 1);

    // Run each settled point's deck standalone
    std::vector<StandaloneJob> jobs;
    for (std::size_t index = 0; index < settled.size(); ++index) {
        const auto folder = scratch / ("point_" + std::to_string(index));
        std::filesystem::create_directories(folder);
        write_text(folder / "deck.sp", with_full_digits(timing.render(settled[index])));
        jobs.push_back({folder / "deck.sp", folder});
    }
    std::cout << "timing equivalence: " << cell_name << " running " << jobs.size() << " standalone decks"
              << std::endl;
    const auto outputs = run_decks(jobs);

    // Compare point by point
    Agreement agreement;
    agreement.reltol = option_value(setup.context.options.tran_options, "reltol");
    std::cout << "timing equivalence: bound of each figure 2 * (" << agreement.reltol << " * figure + "
              << floor_s * 1e12 << " ps)" << std::endl;
    for (std::size_t index = 0; index < settled.size(); ++index) {
        const std::string label = describe(setup.cell, settled[index]);
        INFO(label);
        std::cout << "timing equivalence: " << label << std::endl;
        const auto values = printed_values(outputs[index]);
        agreement.add(label + " cell_rise", outcomes[index].rise.delay_s, printed(values, "cell_rise"));
        agreement.add(label + " cell_fall", outcomes[index].fall.delay_s, printed(values, "cell_fall"));
        agreement.add(label + " rise_transition", outcomes[index].rise.transition_s,
                      printed(values, "rise_transition"));
        agreement.add(label + " fall_transition", outcomes[index].fall.transition_s,
                      printed(values, "fall_transition"));
    }
    std::cout << "timing equivalence: " << cell_name << " worst of " << 4 * settled.size() << " figures: "
              << agreement.worst << ", difference " << agreement.worst_difference_s * 1e12 << " ps against "
              << agreement.worst_bound_s * 1e12 << " ps, " << agreement.worst_ratio << " of its bound" << std::endl;
    CHECK(agreement.worst_ratio <= 1.0);
}

// Two distinct side states of an arc, drawn with the seed
std::pair<std::map<std::string, bool>, std::map<std::string, bool>> two_states(const Cell& cell,
                                                                               const std::string& pin)
{
    auto states = sensitising_states(cell, pin);
    REQUIRE(states.size() >= 2);
    std::mt19937 random(sample_seed);
    shuffle_with(states, random);
    return {states[0], states[1]};
}

}  // namespace

TEST_CASE("a2111oi_0 B1 timing points in two side states equal their standalone decks",
          "[timing][session][ngspice]")
{
    const auto cell = load_catalogue(source_dir() / "data", "sky130A", default_pdk_root()).cell("a2111oi_0");
    const auto [first, second] = two_states(cell, "B1");
    CapacitanceSpec capacitance{"C1", {{"A1", true}, {"A2", false}, {"B1", false}, {"D1", false}}};
    check_cell("a2111oi_0", {{"B1", first, 1}, {"B1", second, 1}}, capacitance);
}

TEST_CASE("ebufn_8 A timing points with the driver enabled equal their standalone decks",
          "[timing][session][ngspice]")
{
    // Z driven with the driver off holds the output through 1 ohm, the state furthest from a timing point
    CapacitanceSpec capacitance{"Z", {{"A", true}, {"TE_B", true}}};
    check_cell("ebufn_8", {{"A", {{"TE_B", false}}, 2}}, capacitance);
}

TEST_CASE("nand3_1 C timing points equal their standalone decks", "[timing][session][ngspice]")
{
    CapacitanceSpec capacitance{"B", {{"A", false}, {"C", true}}};
    check_cell("nand3_1", {{"C", {{"A", true}, {"B", true}}, 2}}, capacitance);
}
