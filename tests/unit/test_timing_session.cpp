// Timing points in the session: step halving and the window
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <iostream>

#include "bench_support.h"
#include "kit/index_lists.h"
#include "measure/timing.h"

using namespace ugli;
using namespace bench_support;

namespace {

// The same options with every tolerance halved
std::string halved_options()
{
    return "gmin=1e-15 reltol=5e-5 abstol=5e-16 vntol=5e-8 chgtol=5e-19 itl1=100 sparse";
}

}  // namespace

TEST_CASE("the step-halving limit", "[timing]")
{
    CHECK(step_change_accepted(100.0e-12, 100.49e-12));
    CHECK_FALSE(step_change_accepted(100.0e-12, 100.51e-12));
    CHECK(step_change_accepted(100.49e-12, 100.0e-12));
    CHECK_FALSE(step_change_accepted(100.51e-12, 100.0e-12));

    // Near zero delay the floor of 0.05 ps decides
    CHECK(step_change_accepted(1.00e-12, 1.049e-12));
    CHECK_FALSE(step_change_accepted(1.00e-12, 1.051e-12));
}

TEST_CASE("halving the step and the tolerances moves no sample point by 0.5%", "[timing][ngspice]")
{
    const auto lists = read_index_lists(source_dir() / "data" / "index_lists.toml");
    for (const auto& name : catalogue_cells) {
        TimedCell cell("step_" + name, name);
        const auto& arc = first_arc(lists, name);
        const auto loads = arc.external_loads_pf();
        const auto side = sensitising_states(cell.setup.cell, arc.pin).front();
        const std::size_t last_slew = arc.slews_ns.size() - 1;
        const std::size_t last_load = loads.size() - 1;

        // The table's first corner and a point inside, each from its own window plan
        for (const auto& [row, column] :
             std::vector<std::pair<std::size_t, std::size_t>>{{0, 0}, {last_slew / 2, last_load / 2}}) {
            cell.setup.context.options.tran_options = SolverOptions{}.tran_options;
            auto spec = cell.timing.plan(arc.pin, side, arc.slews_ns[row] * 1e-9, loads[column] * 1e-12, std::nullopt);
            const auto coarse = cell.timing.measure_point(spec);
            REQUIRE(coarse.ok);

            // Halve the step and the tolerances in the window the point settled in
            spec.segment_s = coarse.segment_s;
            spec.step_s /= 2;
            cell.setup.context.options.tran_options = halved_options();
            const auto fine = cell.timing.solve(spec);
            REQUIRE(fine.ok);
            std::cout << name << " " << arc.pin << " slew " << arc.slews_ns[row] << " ns, load " << loads[column]
                      << " pF: rise " << coarse.rise.delay_s * 1e12 << " / " << fine.rise.delay_s * 1e12
                      << " ps, fall " << coarse.fall.delay_s * 1e12 << " / " << fine.fall.delay_s * 1e12
                      << " ps, transitions " << coarse.rise.transition_s * 1e12 << " / "
                      << fine.rise.transition_s * 1e12 << " and " << coarse.fall.transition_s * 1e12 << " / "
                      << fine.fall.transition_s * 1e12 << " ps, " << coarse.cpu_seconds << " s and "
                      << fine.cpu_seconds << " s of CPU in windows of " << spec.segment_s * 1e9 << " ns" << std::endl;
            CHECK(step_change_accepted(coarse.rise.delay_s, fine.rise.delay_s));
            CHECK(step_change_accepted(coarse.fall.delay_s, fine.fall.delay_s));
            CHECK(step_change_accepted(coarse.rise.transition_s, fine.rise.transition_s));
            CHECK(step_change_accepted(coarse.fall.transition_s, fine.fall.transition_s));
        }
    }
}

TEST_CASE("a point whose output never finishes its edge fails after three doublings", "[timing][ngspice]")
{
    TimedCell cell("window", "inv_1");
    const std::map<std::string, bool> alone;

    // A 1 nF load cannot swing within 4 ns, eight times the first window of 0.5 ns
    auto spec = cell.timing.plan("A", alone, 10e-12, 1e-9, std::nullopt);
    spec.segment_s = 0.5e-9;
    const auto outcome = cell.timing.measure_point(spec);
    CHECK_FALSE(outcome.ok);
    CHECK_THAT(outcome.failure, Catch::Matchers::ContainsSubstring("never finished its edge"));
    CHECK_THAT(outcome.failure, Catch::Matchers::ContainsSubstring("after 3 doublings"));
    CHECK(cell.timing.doublings() == 3);
    CHECK(cell.timing.transients() == 4);
    std::cout << "inv_1 at 1 nF: " << outcome.failure << std::endl;

    // The run folder keeps the last window's deck of the failed point
    const auto failed = cell.scratch / "run" / "failed";
    REQUIRE(std::filesystem::is_directory(failed));
    CHECK(std::distance(std::filesystem::directory_iterator(failed), std::filesystem::directory_iterator()) == 1);

    // A point after the failed one still needs no reset, since a window that was too short is no failed analysis
    const auto next = cell.timing.measure_point(cell.timing.plan("A", alone, 10e-12, 1e-15, std::nullopt));
    CHECK(next.ok);
    CHECK(cell.timing.resets() == 0);
}
