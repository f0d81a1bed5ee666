// Timing measurement and the slowest-state pick
#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "kit/catalogue.h"
#include "measure/timing.h"
#include "support.h"

using namespace ugli;
using Catch::Approx;

namespace {

// Piecewise linear waveform sampled every picosecond
std::vector<double> sampled(const std::vector<double>& time, const std::vector<std::pair<double, double>>& corners)
{
    std::vector<double> values;
    for (double at : time) {
        double value = corners.front().second;
        for (std::size_t index = 1; index < corners.size(); ++index) {
            const auto& [t0, v0] = corners[index - 1];
            const auto& [t1, v1] = corners[index];
            if (at >= t1)
                value = v1;
            else if (at > t0)
                value = v0 + (v1 - v0) * (at - t0) / (t1 - t0);
        }
        values.push_back(value);
    }
    return values;
}

std::vector<double> picoseconds(double stop_ns)
{
    std::vector<double> time;
    for (int step = 0; step <= static_cast<int>(stop_ns * 1000); ++step)
        time.push_back(step * 1e-12);
    return time;
}

Cell cell_of(const std::string& name)
{
    return load_catalogue(source_dir() / "data", "sky130A", default_pdk_root()).cell(name);
}

TimingStateResult state_of(std::map<std::string, bool> side, std::vector<double> rise_delay,
                           std::vector<double> rise_transition, std::vector<double> fall_delay,
                           std::vector<double> fall_transition)
{
    TimingStateResult state;
    state.side = std::move(side);
    state.rise_delay_s = std::move(rise_delay);
    state.rise_transition_s = std::move(rise_transition);
    state.fall_delay_s = std::move(fall_delay);
    state.fall_transition_s = std::move(fall_transition);
    state.ok = true;
    return state;
}

}  // namespace

TEST_CASE("delay and transition on hand-made waveforms", "[timing]")
{
    const double vdd = 1.8;
    const auto time = picoseconds(4);
    const EdgeThresholds thresholds;

    // Input rises from 1 ns to 2 ns, 50% at 1.5 ns; output falls from 1.6 ns to 2.4 ns
    const auto input = sampled(time, {{0, 0}, {1e-9, 0}, {2e-9, vdd}});
    const auto output = sampled(time, {{0, vdd}, {1.6e-9, vdd}, {2.4e-9, 0}});

    SECTION("a known crossing")
    {
        const auto at = crossing(time, output, 0.5 * vdd, false, 0, 4e-9);
        REQUIRE(at);
        CHECK(*at == Approx(2.0e-9).epsilon(1e-9));
        const Edge edge = measure_edge(time, input, output, vdd, true, false, 0, 4e-9, thresholds);
        CHECK(edge.delay_s == Approx(0.5e-9).epsilon(1e-9));
        // 80% at 1.76 ns, 20% at 2.24 ns
        CHECK(edge.transition_s == Approx(0.48e-9).epsilon(1e-9));
    }

    SECTION("the derate scales the transition")
    {
        EdgeThresholds derated = thresholds;
        derated.derate = 0.5;
        CHECK(measure_edge(time, input, output, vdd, true, false, 0, 4e-9, derated).transition_s ==
              Approx(0.96e-9).epsilon(1e-9));
    }

    SECTION("a waveform that never crosses fails")
    {
        const auto stuck = sampled(time, {{0, vdd}, {2e-9, 0.6 * vdd}});
        CHECK_FALSE(crossing(time, stuck, 0.5 * vdd, false, 0, 4e-9));
        CHECK_THROWS_WITH(measure_edge(time, input, stuck, vdd, true, false, 0, 4e-9, thresholds),
                          Catch::Matchers::ContainsSubstring("the output does not fall through 50%"));
    }

    SECTION("an input edge of the wrong sense fails")
    {
        CHECK_THROWS_WITH(measure_edge(time, input, output, vdd, false, false, 0, 4e-9, thresholds),
                          Catch::Matchers::ContainsSubstring("the input does not fall"));
    }

    SECTION("an output edge of the wrong sense fails")
    {
        CHECK_THROWS_WITH(measure_edge(time, input, output, vdd, true, true, 0, 4e-9, thresholds),
                          Catch::Matchers::ContainsSubstring("the output does not rise"));
    }

    SECTION("a crossing outside the window is not taken")
    {
        CHECK_FALSE(crossing(time, output, 0.5 * vdd, false, 0, 1.9e-9));
        CHECK_FALSE(crossing(time, output, 0.5 * vdd, false, 2.1e-9, 4e-9));
    }

    SECTION("a delay can be negative when the output switches before the input's 50% point")
    {
        const auto early = sampled(time, {{0, vdd}, {1.1e-9, vdd}, {1.3e-9, 0}});
        CHECK(measure_edge(time, input, early, vdd, true, false, 0, 4e-9, thresholds).delay_s ==
              Approx(-0.3e-9).epsilon(1e-9));
    }

    SECTION("a time outside the waveform is refused")
    {
        CHECK(value_at(time, output, 2.0e-9) == Approx(0.5 * vdd));
        CHECK_THROWS(value_at(time, output, 5e-9));
    }
}

TEST_CASE("the slowest side state is written with its own transition", "[timing]")
{
    TimingArcResult arc;
    arc.pin = "B1";
    arc.slews_s = {10e-12};
    arc.external_loads_f = {1e-15, 2e-15};

    // State 0 is slower at the first entry, state 1 at the second; each slower state has the faster edge
    const auto first = state_of({{"A1", false}}, {50e-12, 60e-12}, {30e-12, 40e-12}, {20e-12, 31e-12},
                                {10e-12, 18e-12});
    const auto second = state_of({{"A1", true}}, {45e-12, 70e-12}, {35e-12, 38e-12}, {25e-12, 30e-12},
                                 {12e-12, 16e-12});

    SECTION("in one order")
    {
        arc.states = {first, second};
        pick_slowest(arc);
        REQUIRE(arc.ok);
        CHECK(arc.cell_rise_s == std::vector<double>{50e-12, 70e-12});
        CHECK(arc.rise_transition_s == std::vector<double>{30e-12, 38e-12});
        CHECK(arc.rise_state == std::vector<int>{0, 1});
        CHECK(arc.cell_fall_s == std::vector<double>{25e-12, 31e-12});
        CHECK(arc.fall_transition_s == std::vector<double>{12e-12, 18e-12});
        CHECK(arc.fall_state == std::vector<int>{1, 0});
    }

    SECTION("in the other order")
    {
        arc.states = {second, first};
        pick_slowest(arc);
        REQUIRE(arc.ok);
        CHECK(arc.cell_rise_s == std::vector<double>{50e-12, 70e-12});
        CHECK(arc.rise_transition_s == std::vector<double>{30e-12, 38e-12});
        CHECK(arc.rise_state == std::vector<int>{1, 0});
        CHECK(arc.cell_fall_s == std::vector<double>{25e-12, 31e-12});
        CHECK(arc.fall_transition_s == std::vector<double>{12e-12, 18e-12});
    }

    SECTION("a failed state fails the arc and writes nothing")
    {
        auto failed = second;
        failed.ok = false;
        failed.failure = "the output never finished its edge";
        arc.states = {first, failed};
        pick_slowest(arc);
        CHECK_FALSE(arc.ok);
        CHECK(arc.failure.find("never finished") != std::string::npos);
        CHECK(arc.cell_rise_s.empty());
    }

    SECTION("a state that does not fill the table fails the arc")
    {
        auto short_state = second;
        short_state.rise_delay_s.pop_back();
        arc.states = {first, short_state};
        pick_slowest(arc);
        CHECK_FALSE(arc.ok);
    }

    SECTION("an arc without states fails")
    {
        arc.states.clear();
        pick_slowest(arc);
        CHECK_FALSE(arc.ok);
    }
}

TEST_CASE("side states that sensitise each arc", "[timing]")
{
    SECTION("a2111oi_0 B1, C1 and D1 each have three A1 and A2 states, A1 and A2 one")
    {
        const Cell cell = cell_of("a2111oi_0");
        for (const std::string pin : {"B1", "C1", "D1"}) {
            const auto states = sensitising_states(cell, pin);
            REQUIRE(states.size() == 3);
            for (const auto& side : states)
                CHECK_FALSE((side.at("A1") && side.at("A2")));
        }
        CHECK(sensitising_states(cell, "A1").size() == 1);
        CHECK(sensitising_states(cell, "A2").size() == 1);
        CHECK(arc_sense(cell, "B1") == "negative_unate");
    }

    SECTION("a three-state data arc is timed with its driver enabled")
    {
        const auto einvp = sensitising_states(cell_of("einvp_1"), "A");
        REQUIRE(einvp.size() == 1);
        CHECK(einvp.front().at("TE"));
        CHECK(arc_sense(cell_of("einvp_1"), "A") == "negative_unate");
        const auto ebufn = sensitising_states(cell_of("ebufn_2"), "A");
        REQUIRE(ebufn.size() == 1);
        CHECK_FALSE(ebufn.front().at("TE_B"));
        CHECK(arc_sense(cell_of("ebufn_8"), "A") == "positive_unate");
    }

    SECTION("nand3_1 and nor4_1 have one state per input")
    {
        const auto nand = sensitising_states(cell_of("nand3_1"), "B");
        REQUIRE(nand.size() == 1);
        CHECK((nand.front().at("A") && nand.front().at("C")));
        const auto nor = sensitising_states(cell_of("nor4_1"), "D");
        REQUIRE(nor.size() == 1);
        CHECK_FALSE((nor.front().at("A") || nor.front().at("B") || nor.front().at("C")));
        CHECK(arc_sense(cell_of("buf_1"), "A") == "positive_unate");
    }

    SECTION("an unknown pin is refused")
    {
        CHECK_THROWS_AS(sensitising_states(cell_of("inv_1"), "B"), InputError);
    }
}
