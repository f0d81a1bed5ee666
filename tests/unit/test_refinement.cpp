// Grid refinement tests
#include "bench_support.h"
#include "results_support.h"
#include "support.h"

#include "kit/catalogue.h"
#include "kit/index_lists.h"
#include "kit/refinement.h"
#include "report/report.h"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <iostream>
#include <limits>

using namespace ugli;
using namespace test_support;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

const std::string prefix = "sky130_fd_sc_hd__";
const std::string corner = "tt_025C_1v80";

// The command line named in the refinement case's comment
const std::string case_command = "write_refinement in test_refinement.cpp";

std::filesystem::path cases()
{
    return source_dir() / "tests" / "cases" / "refine";
}

std::filesystem::path index_cases()
{
    return source_dir() / "tests" / "cases" / "index_lists";
}

const Cell nand2 = make_cell("nand2_1", {"A", "B"}, "Y");
const Cell einvp = make_cell("einvp_1", {"A", "TE"}, "Z", "(!TE)");

// 3 by 3 table; index_1 is the slew, index_2 the load, values row by row
const std::vector<double> lookup_slews = {0.1, 0.3, 0.7};
const std::vector<double> lookup_loads = {1.0, 2.0, 5.0};
const std::vector<double> lookup_values = {10, 14, 30,
                                           20, 26, 50,
                                           36, 45, 80};

double lookup(double slew, double load)
{
    return table_lookup(lookup_slews, lookup_loads, lookup_values, slew, load);
}

// Synthetic grid of the decision tests: slews in ns, loads in pF
const std::vector<double> grid_slews = {0.01, 0.1, 1.0};
const std::vector<double> grid_loads = {0.001, 0.01, 0.1};

// Tables linear in slew and load, which the interpolation reproduces exactly, in ps at (ns, pF)
double linear_ps(std::size_t table, double slew, double load)
{
    switch (table) {
    case 0: return 80 + 50 * slew + 500 * load;     // cell_rise
    case 1: return 60 + 40 * slew + 400 * load;     // cell_fall
    case 2: return 10 + 5 * slew + 100 * load;      // rise_transition
    default: return 12 + 6 * slew + 120 * load;     // fall_transition
    }
}

ArcTables linear_tables(const std::vector<double>& slews, const std::vector<double>& loads)
{
    ArcTables tables{slews, loads, {}};
    for (std::size_t table = 0; table < 4; ++table)
        for (double slew : slews)
            for (double load : loads)
                tables.values[table].push_back(linear_ps(table, slew, load) * 1e-12);
    return tables;
}

// The grid, its two midpoint sets and its centres, every one on the linear tables
struct Synthetic {
    ArcTables grid, at_slew_midpoints, at_load_midpoints, at_centres;

    Synthetic(const std::vector<double>& slews = grid_slews, const std::vector<double>& loads = grid_loads)
        : grid(linear_tables(slews, loads)), at_slew_midpoints(linear_tables(midpoints(slews), loads)),
          at_load_midpoints(linear_tables(slews, midpoints(loads))),
          at_centres(linear_tables(midpoints(slews), midpoints(loads)))
    {
    }

    // Set one simulated slew midpoint, given the interpolated value in ps
    void slew_midpoint(std::size_t table, std::size_t interval, std::size_t load,
                       const std::function<double(double)>& simulated_ps)
    {
        const double interpolated = linear_ps(table, at_slew_midpoints.slews_ns[interval], grid.loads_pf[load]);
        at_slew_midpoints.values[table][interval * grid.loads_pf.size() + load] = simulated_ps(interpolated) * 1e-12;
    }

    void load_midpoint(std::size_t table, std::size_t slew, std::size_t interval,
                       const std::function<double(double)>& simulated_ps)
    {
        const double interpolated = linear_ps(table, grid.slews_ns[slew], at_load_midpoints.loads_pf[interval]);
        at_load_midpoints.values[table][slew * (grid.loads_pf.size() - 1) + interval] =
            simulated_ps(interpolated) * 1e-12;
    }

    // Set the simulated centre of the cell between slews slew and slew + 1 and loads load and load + 1
    void centre(std::size_t table, std::size_t slew, std::size_t load, const std::function<double(double)>& simulated_ps)
    {
        const double interpolated = linear_ps(table, at_centres.slews_ns[slew], at_centres.loads_pf[load]);
        at_centres.values[table][slew * (grid.loads_pf.size() - 1) + load] = simulated_ps(interpolated) * 1e-12;
    }

    RefinementDecision decide(std::size_t limit = refined_list_limit) const
    {
        return decide_refinement(grid, at_slew_midpoints, at_load_midpoints, at_centres, limit);
    }
};

MidpointFigure figure_of(const std::string& table, double interpolated_ps, double simulated_ps)
{
    return MidpointFigure{table, 0.1, 0.01, interpolated_ps * 1e-12, simulated_ps * 1e-12};
}

void print_added(const std::string& what, const RefinementDecision& decision)
{
    std::cout << "refinement: " << what << ": " << decision.added.size() << " added";
    for (const auto& point : decision.added)
        std::cout << ", " << point.axis << " " << point.value << " for " << point.figure.table << " at "
                  << point.figure.error_pct() << "%";
    std::cout << ", " << decision.left.size() << " left" << std::endl;
}

// A miss of the slew midpoint of one table, and the points the decision adds
std::size_t slew_points_added(std::size_t table, const std::function<double(double)>& simulated_ps,
                              const std::string& what)
{
    Synthetic synthetic;
    synthetic.slew_midpoint(table, 1, 2, simulated_ps);
    const auto decision = synthetic.decide();
    print_added(what, decision);
    for (const auto& point : decision.added) {
        CHECK(point.axis == "slew");
        CHECK(point.value == midpoints(grid_slews)[1]);
        CHECK(point.figure.table == nldm_tables[table]);
    }
    return decision.added.size();
}

// Refinement of the two-cell case's arcs, as the case file holds it
Refinement case_refinement()
{
    const auto kit = read_kit_index_lists(index_cases() / "two_cells.lib", prefix, {nand2, einvp});
    const auto& einvp_a = kit.arc("einvp_1", "A");
    const auto& nand_b = kit.arc("nand2_1", "B");

    Refinement refinement;
    refinement.commit = "f98c2f8";
    refinement.local_changes = true;
    refinement.corners = {corner};

    RefinedArc nand_a{corner, "nand2_1", "A", "Y", 1, {}, {}, {}};
    nand_a.missing = MidpointFigure{"cell_fall", 0.01, 0.00238, 31.25e-12, 35.5e-12};
    RefinedArc nand_b_refined{corner, "nand2_1", "B", "Y", 2, {}, {}, {}};
    nand_b_refined.points.push_back(RefinedPoint{"load", midpoints(nand_b.loads_pf)[1], 1,
                                                 MidpointFigure{"rise_transition", 0.0531329,
                                                                midpoints(nand_b.loads_pf)[1], 40e-12, 44.5e-12}});
    RefinedArc einvp_refined{corner, "einvp_1", "A", "Z", 3, {}, {}, {}};
    einvp_refined.points.push_back(RefinedPoint{"slew", midpoints(einvp_a.slews_ns)[1], 1,
                                                MidpointFigure{"cell_fall", midpoints(einvp_a.slews_ns)[1],
                                                               0.0024256, 29.6412e-12, 33.0518e-12}});
    einvp_refined.points.push_back(RefinedPoint{"load", midpoints(einvp_a.loads_pf)[0], 2,
                                                MidpointFigure{"cell_rise", 0.01, midpoints(einvp_a.loads_pf)[0],
                                                               20e-12, 22.5e-12}});
    refinement.arcs = {nand_a, nand_b_refined, einvp_refined};
    return refinement;
}

// A variant of the refinement case in a scratch folder
std::filesystem::path case_variant(const Scratch& scratch, const std::string& from, const std::string& to)
{
    const auto path = scratch / "variant.toml";
    write_text(path, replace_once(read_text(cases() / "two_cells.toml"), from, to));
    return path;
}

void require_refused(const std::filesystem::path& file, std::vector<std::string> named)
{
    named.push_back(file.filename().string());
    require_input_error("refinement: " + file.filename().string(), [&] { read_refinement(file); }, named);
}

RefinedCell refined_cell(const std::string& name, const std::string& commit)
{
    RefinedCell cell;
    cell.source = name + ".json";
    cell.kit = "sky130A";
    cell.corner = corner;
    cell.view = "extracted";
    cell.cell = name;
    cell.commit = commit;
    cell.run = "ugli refine --cell " + name;
    cell.ngspice = "ngspice-45";
    return cell;
}

}  // namespace

TEST_CASE("the table lookup interpolates as OpenSTA does and refuses points outside", "[refinement]")
{
    SECTION("on the grid, the last row and column included")
    {
        for (std::size_t row = 0; row < lookup_slews.size(); ++row)
            for (std::size_t column = 0; column < lookup_loads.size(); ++column)
                CHECK(lookup(lookup_slews[row], lookup_loads[column]) ==
                      Approx(lookup_values[row * 3 + column]).margin(1e-12));
    }
    SECTION("off the grid in both axes")
    {
        // slew 0.2 (dx 0.5), load 1.5 (dy 0.5): (10 + 20 + 14 + 26) / 4 = 17.5
        CHECK(lookup(0.2, 1.5) == Approx(17.5).margin(1e-12));
        // slew 0.15 (dx 0.25), load 1.25 (dy 0.25): 0.5625*10 + 0.1875*20 + 0.1875*14 + 0.0625*26 = 13.625
        CHECK(lookup(0.15, 1.25) == Approx(13.625).margin(1e-12));
    }
    SECTION("in the last interval of each axis")
    {
        // slew 0.6 (dx 0.75), load 4.25 (dy 0.75): 0.0625*26 + 0.1875*45 + 0.1875*50 + 0.5625*80 = 64.4375
        CHECK(lookup(0.6, 4.25) == Approx(64.4375).margin(1e-12));
        // slew 0.5 (dx 0.5) on load 1: (20 + 36) / 2 = 28
        CHECK(lookup(0.5, 1.0) == Approx(28).margin(1e-12));
        // load 3.5 (dy 0.5) on slew 0.1: (14 + 30) / 2 = 22
        CHECK(lookup(0.1, 3.5) == Approx(22).margin(1e-12));
    }
    SECTION("a point outside the table")
    {
        for (const auto& [slew, load] : std::vector<std::pair<double, double>>{
                 {0.099, 2.0}, {0.701, 2.0}, {0.3, 0.999}, {0.3, 5.001}, {std::nan(""), 2.0}}) {
            INFO("slew " << slew << ", load " << load);
            require_input_error("refinement: lookup", [&] { lookup(slew, load); }, {"never extrapolated"});
        }
    }
    SECTION("a table that does not match its indexes")
    {
        CHECK_THROWS_AS(table_lookup(lookup_slews, lookup_loads, {10, 14, 30}, 0.2, 1.5), InputError);
        CHECK_THROWS_AS(table_lookup({0.1, 0.1, 0.7}, lookup_loads, lookup_values, 0.2, 1.5), InputError);
        CHECK_THROWS_AS(table_lookup({0.1}, {1.0}, {10}, 0.1, 1.0), InputError);
    }
}

TEST_CASE("a synthetic arc whose midpoints agree gains no point", "[refinement]")
{
    const auto decision = Synthetic().decide();
    print_added("linear tables", decision);
    CHECK(decision.added.empty());
    CHECK(decision.left.empty());
    REQUIRE(decision.worst.size() == 4);
    for (std::size_t table = 0; table < 4; ++table) {
        CHECK(decision.worst[table].table == nldm_tables[table]);
        CHECK(decision.worst[table].error_s() < 1e-20);
    }
}

TEST_CASE("a missing slew or load midpoint gains exactly that point", "[refinement]")
{
    SECTION("slew midpoint")
    {
        // cell_fall at slew 0.55 ns and load 0.1 pF: 122 ps interpolated, 134.2 ps simulated (10%)
        Synthetic synthetic;
        synthetic.slew_midpoint(1, 1, 2, [](double interpolated) { return 1.1 * interpolated; });
        const auto decision = synthetic.decide();
        print_added("slew midpoint 10% slow", decision);
        REQUIRE(decision.added.size() == 1);
        const auto& point = decision.added.front();
        CHECK(point.axis == "slew");
        CHECK(point.value == (0.1 + 1.0) / 2);
        CHECK(point.figure.table == "cell_fall");
        CHECK(point.figure.slew_ns == point.value);
        CHECK(point.figure.load_pf == 0.1);
        CHECK(point.figure.interpolated_s == Approx(122e-12).epsilon(1e-12));
        CHECK(point.figure.simulated_s == Approx(134.2e-12).epsilon(1e-12));
        CHECK(point.figure.error_pct() == Approx(100.0 / 11).epsilon(1e-9));
        CHECK(decision.left.empty());
        CHECK(decision.worst[1].simulated_s == point.figure.simulated_s);
    }
    SECTION("load midpoint")
    {
        // rise_transition at slew 0.01 ns and load 0.0055 pF: 10.6 ps interpolated, 13.6 ps simulated
        Synthetic synthetic;
        synthetic.load_midpoint(2, 0, 0, [](double interpolated) { return interpolated + 3; });
        const auto decision = synthetic.decide();
        print_added("load midpoint 3 ps slow", decision);
        REQUIRE(decision.added.size() == 1);
        const auto& point = decision.added.front();
        CHECK(point.axis == "load");
        CHECK(point.value == (0.001 + 0.01) / 2);
        CHECK(point.figure.table == "rise_transition");
        CHECK(point.figure.slew_ns == 0.01);
        CHECK(point.figure.interpolated_s == Approx(10.6e-12).epsilon(1e-12));
        CHECK(point.figure.simulated_s == Approx(13.6e-12).epsilon(1e-12));
    }
}

TEST_CASE("a midpoint just past 5% or 2 ps gains its point, one just inside does not", "[refinement]")
{
    // cell_rise at slew 0.55 ns and load 0.1 pF is 157.5 ps, where 5% exceeds 2 ps
    SECTION("5% of the simulated value")
    {
        CHECK(slew_points_added(0, [](double v) { return v / 1.0505; }, "table 5.05% slow") == 1);
        CHECK(slew_points_added(0, [](double v) { return v / 1.0495; }, "table 4.95% slow") == 0);
        CHECK(slew_points_added(0, [](double v) { return v / 0.9495; }, "table 5.05% fast") == 1);
        CHECK(slew_points_added(0, [](double v) { return v / 0.9505; }, "table 4.95% fast") == 0);
    }

    // rise_transition at slew 0.55 ns and load 0.1 pF is 22.75 ps, where 2 ps exceeds 5%
    SECTION("2 ps")
    {
        CHECK(slew_points_added(2, [](double v) { return v + 2.05; }, "table 2.05 ps fast") == 1);
        CHECK(slew_points_added(2, [](double v) { return v + 1.95; }, "table 1.95 ps fast") == 0);
        CHECK(slew_points_added(2, [](double v) { return v - 2.05; }, "table 2.05 ps slow") == 1);
        CHECK(slew_points_added(2, [](double v) { return v - 1.95; }, "table 1.95 ps slow") == 0);
    }
}

TEST_CASE("a missing centre gains the midpoint of the axis whose sides use more of their bound", "[refinement]")
{
    // cell_fall at the centre of slews 0.1 to 1 ns and loads 0.01 to 0.1 pF: 104 ps interpolated
    const double slew_centre = (0.1 + 1.0) / 2, load_centre = (0.01 + 0.1) / 2;
    SECTION("sides that agree, which count against the slew")
    {
        Synthetic synthetic;
        synthetic.centre(1, 1, 1, [](double v) { return 1.1 * v; });
        const auto decision = synthetic.decide();
        print_added("centre 10% slow, sides exact", decision);
        REQUIRE(decision.added.size() == 1);
        const auto& point = decision.added.front();
        CHECK(point.axis == "slew");
        CHECK(point.value == slew_centre);
        CHECK(point.figure.table == "cell_fall");
        CHECK(point.figure.slew_ns == slew_centre);
        CHECK(point.figure.load_pf == load_centre);
        CHECK(point.figure.interpolated_s == Approx(104e-12).epsilon(1e-12));
        CHECK(point.figure.simulated_s == Approx(114.4e-12).epsilon(1e-12));
        CHECK(decision.worst[1].load_pf == load_centre);
    }
    SECTION("unequal sides in both orders, each inside its bound")
    {
        for (const bool slew_worse : {true, false}) {
            Synthetic synthetic;
            synthetic.centre(1, 1, 1, [](double v) { return 1.06 * v; });
            // a slew midpoint on the cell's upper load side and a load midpoint on its lower slew side
            synthetic.slew_midpoint(1, 1, 2, [&](double v) { return (slew_worse ? 1.04 : 1.02) * v; });
            synthetic.load_midpoint(1, 1, 1, [&](double v) { return (slew_worse ? 1.02 : 1.04) * v; });
            const auto decision = synthetic.decide();
            print_added(slew_worse ? "centre 6% slow, slew side 4%, load side 2%"
                                   : "centre 6% slow, slew side 2%, load side 4%",
                        decision);
            REQUIRE(decision.added.size() == 1);
            CHECK(decision.added.front().axis == (slew_worse ? "slew" : "load"));
            CHECK(decision.added.front().value == (slew_worse ? slew_centre : load_centre));
            CHECK(decision.added.front().figure.slew_ns == slew_centre);
            CHECK(decision.added.front().figure.load_pf == load_centre);
        }
    }
    SECTION("just past and just inside 5%")
    {
        for (const double share : {0.0505, 0.0495}) {
            Synthetic synthetic;
            synthetic.centre(1, 0, 1, [&](double v) { return v / (1 - share); });
            const auto decision = synthetic.decide();
            print_added(share > 0.05 ? "centre 5.05% fast" : "centre 4.95% fast", decision);
            CHECK(decision.added.size() == (share > 0.05 ? 1U : 0U));
        }
    }
    SECTION("centres at other points are refused")
    {
        Synthetic synthetic;
        synthetic.at_centres = linear_tables(midpoints(grid_slews), grid_loads);
        CHECK_THROWS_AS(synthetic.decide(), std::logic_error);
        synthetic.at_centres = linear_tables(midpoints(grid_slews), midpoints(grid_loads));
        synthetic.at_centres.values[2].pop_back();
        CHECK_THROWS_AS(synthetic.decide(), std::logic_error);
    }
}

TEST_CASE("the worst midpoint is the one that uses the most of its bound", "[refinement]")
{
    // 4% of 100 ps uses 0.8 of its 5 ps bound; 1.5 ps of 10 ps is 15% but uses 0.75 of its 2 ps bound
    const auto large = figure_of("cell_rise", 104, 100);
    const auto small = figure_of("rise_transition", 11.5, 10);
    CHECK(large.bound_share() == Approx(0.8).epsilon(1e-9));
    CHECK(small.bound_share() == Approx(0.75).epsilon(1e-9));
    CHECK(small.error_pct() > large.error_pct());
    CHECK(worst_figure({large, small}).table == "cell_rise");
    CHECK(worst_figure({small, large}).table == "cell_rise");

    const auto worse = figure_of("cell_fall", 112, 100);
    CHECK(worst_figure({large, worse}).table == "cell_fall");
    CHECK(worst_figure({worse, large}).table == "cell_fall");
    CHECK_THROWS(worst_figure({}));
}

TEST_CASE("a full list gains no point and leaves its miss, and the worst misses take the last room",
          "[refinement]")
{
    SECTION("13 slews")
    {
        std::vector<double> slews;
        for (int k = 1; k <= 13; ++k)
            slews.push_back(0.1 * k);
        Synthetic synthetic(slews);
        synthetic.slew_midpoint(1, 4, 0, [](double v) { return 1.2 * v; });
        const auto decision = synthetic.decide();
        print_added("13 slews, one slew midpoint 20% slow", decision);
        CHECK(decision.added.empty());
        REQUIRE(decision.left.size() == 1);
        CHECK(decision.left.front().table == "cell_fall");
        CHECK(decision.left.front().slew_ns == Approx(0.55));
        CHECK(decision.left.front().error_pct() == Approx(100 * 0.2 / 1.2).epsilon(1e-9));
    }
    SECTION("12 slews with two misses, the worse first and then last")
    {
        std::vector<double> slews;
        for (int k = 1; k <= 12; ++k)
            slews.push_back(0.1 * k);
        for (const bool worse_first : {true, false}) {
            Synthetic synthetic(slews);
            synthetic.slew_midpoint(0, 2, 1, [&](double v) { return (worse_first ? 1.3 : 1.1) * v; });
            synthetic.slew_midpoint(0, 8, 1, [&](double v) { return (worse_first ? 1.1 : 1.3) * v; });
            const auto decision = synthetic.decide();
            print_added(worse_first ? "12 slews, the lower miss worse" : "12 slews, the upper miss worse", decision);
            REQUIRE(decision.added.size() == 1);
            REQUIRE(decision.left.size() == 1);
            const double worse_slew = midpoints(slews)[worse_first ? 2 : 8];
            const double other_slew = midpoints(slews)[worse_first ? 8 : 2];
            CHECK(decision.added.front().value == worse_slew);
            CHECK(decision.left.front().slew_ns == other_slew);
        }
    }
}

TEST_CASE("an arc with a step refines its slews to 13 points and still misses", "[refinement]")
{
    ArcIndex kit;
    kit.cell = "nand3_1";
    kit.pin = "A";
    kit.output = "Y";
    kit.slews_ns = {0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5};
    kit.loads_pf = {0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494};

    // cell_rise steps from 100 ps to 200 ps at 0.5 ns, which no list of midpoints can follow
    int calls = 0;
    const auto simulate = [&](const std::vector<double>& slews, const std::vector<double>& loads) {
        ++calls;
        auto tables = linear_tables(slews, loads);
        for (std::size_t row = 0; row < slews.size(); ++row)
            for (std::size_t column = 0; column < loads.size(); ++column)
                tables.values[0][row * loads.size() + column] = slews[row] < 0.5 ? 100e-12 : 200e-12;
        return tables;
    };
    const auto arc = refine_arc(kit, corner, simulate, [](const RefinementPass& pass) {
        std::cout << "refinement: step pass " << pass.number << " on " << pass.slews_ns.size() << " slews, "
                  << pass.decision.added.size() << " added, " << pass.decision.left.size() << " left" << std::endl;
    });
    CHECK(arc.passes == 7);
    CHECK(calls == 28);
    REQUIRE(arc.points.size() == 6);
    for (std::size_t index = 0; index < arc.points.size(); ++index) {
        CHECK(arc.points[index].axis == "slew");
        CHECK(arc.points[index].pass == static_cast<int>(index) + 1);
        CHECK(arc.points[index].figure.table == "cell_rise");
        CHECK(arc.points[index].value > 0.282311);
        CHECK(arc.points[index].value < 0.650743);
    }
    CHECK(arc.added("load").empty());
    CHECK(arc.history.back().slews_ns.size() == 13);
    REQUIRE_FALSE(arc.settled());
    CHECK(arc.missing->table == "cell_rise");
    std::cout << "refinement: step still misses by " << arc.missing->error_pct() << "% at "
              << arc.missing->slew_ns << " ns" << std::endl;
    CHECK(arc.missing->error_pct() > 20);
}

TEST_CASE("an arc with a curved table settles with points at its midpoints", "[refinement]")
{
    ArcIndex kit;
    kit.cell = "inv_1";
    kit.pin = "A";
    kit.output = "Y";
    kit.slews_ns = {0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5};
    kit.loads_pf = {0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494};

    // cell_fall grows with the square of the slew and rise_transition with the square of the load
    const auto simulate = [](const std::vector<double>& slews, const std::vector<double>& loads) {
        auto tables = linear_tables(slews, loads);
        for (std::size_t row = 0; row < slews.size(); ++row)
            for (std::size_t column = 0; column < loads.size(); ++column) {
                const std::size_t entry = row * loads.size() + column;
                tables.values[1][entry] = (20 + 100 * slews[row] * slews[row]) * 1e-12;
                tables.values[2][entry] = (5 + 20000 * loads[column] * loads[column]) * 1e-12;
            }
        return tables;
    };
    const auto arc = refine_arc(kit, corner, simulate);
    std::cout << "refinement: curved tables settled after " << arc.passes << " passes with "
              << arc.added("slew").size() << " slews and " << arc.added("load").size() << " loads added" << std::endl;
    CHECK(arc.settled());
    CHECK(arc.passes >= 2);
    CHECK_FALSE(arc.added("slew").empty());
    CHECK_FALSE(arc.added("load").empty());

    // Each point splits an interval of the lists of its own pass
    for (const auto& point : arc.points) {
        const auto& pass = arc.history[static_cast<std::size_t>(point.pass - 1)];
        const auto centres = midpoints(point.axis == "slew" ? pass.slews_ns : pass.loads_pf);
        CHECK(std::find(centres.begin(), centres.end(), point.value) != centres.end());
        CHECK(point.figure.misses());
    }
    CHECK(arc.history.back().decision.added.empty());
    CHECK(arc.history.back().decision.left.empty());
    for (const auto& figure : arc.history.back().decision.worst)
        CHECK_FALSE(figure.misses());
}

TEST_CASE("the kit's lists of a committed arc leave out its added points", "[refinement]")
{
    const auto committed = read_index_lists(index_cases() / "two_cells.toml");
    const auto kit = read_kit_index_lists(index_cases() / "two_cells.lib", prefix, {nand2, einvp});
    for (const auto& arc : committed.arcs) {
        const auto stripped = without_added_points(arc);
        INFO("arc " << arc.name());
        CHECK(stripped.slews_ns == kit.arc(arc.cell, arc.pin).slews_ns);
        CHECK(stripped.loads_pf == kit.arc(arc.cell, arc.pin).loads_pf);
        CHECK(stripped.added_slews_ns.empty());
        CHECK(stripped.added_loads_pf.empty());
    }
}

TEST_CASE("the refinement file round-trips and adds its points to the lists", "[refinement]")
{
    const Scratch scratch("refinement");
    const auto refinement = case_refinement();

    SECTION("written")
    {
        write_refinement(refinement, scratch / "two_cells.toml", case_command);
        CHECK(read_text(scratch / "two_cells.toml") == read_text(cases() / "two_cells.toml"));
    }
    SECTION("read back")
    {
        const auto read = read_refinement(cases() / "two_cells.toml");
        CHECK(read.commit == "f98c2f8");
        CHECK(read.local_changes);
        CHECK(read.corners == std::vector<std::string>{corner});
        CHECK(read.run_text() == "commit f98c2f8 with local changes, at tt_025C_1v80");
        REQUIRE(read.arcs.size() == 3);
        const auto* einvp_a = read.find("einvp_1", "A", corner);
        REQUIRE(einvp_a);
        CHECK(einvp_a->passes == 3);
        CHECK(einvp_a->added("slew") == refinement.arcs[2].added("slew"));
        CHECK(einvp_a->added("load") == refinement.arcs[2].added("load"));
        CHECK(einvp_a->points.front().figure.interpolated_s == Approx(29.6412e-12).epsilon(1e-9));
        CHECK(einvp_a->points.front().figure.simulated_s == Approx(33.0518e-12).epsilon(1e-9));
        const auto* nand_a = read.find("nand2_1", "A", corner);
        REQUIRE(nand_a);
        CHECK_FALSE(nand_a->settled());
        CHECK(nand_a->missing->error_pct() == Approx(100 * 4.25 / 35.5).epsilon(1e-6));
        CHECK(read.holds("nand2_1", "B", "load", refinement.arcs[1].points.front().value * (1 + 1e-12)));
        CHECK_FALSE(read.holds("nand2_1", "A", "load", refinement.arcs[1].points.front().value));
    }
    SECTION("added to the kit's lists")
    {
        const auto kit = read_kit_index_lists(index_cases() / "two_cells.lib", prefix, {nand2, einvp});
        const auto lists = add_refinement(kit, read_refinement(cases() / "two_cells.toml"));
        const auto& einvp_a = lists.arc("einvp_1", "A");
        CHECK(einvp_a.added_slews_ns == refinement.arcs[2].added("slew"));
        CHECK(einvp_a.added_loads_pf == refinement.arcs[2].added("load"));
        CHECK(einvp_a.slews_ns.size() == 4);
        CHECK(einvp_a.loads_pf.size() == 4);
        CHECK(lists.arc("nand2_1", "B").added_loads_pf == refinement.arcs[1].added("load"));
        CHECK(lists.arc("nand2_1", "A").slews_ns == kit.arc("nand2_1", "A").slews_ns);
        CHECK_THAT(lists.refinement, ContainsSubstring("two_cells.toml (commit f98c2f8 with local changes, at "
                                                       "tt_025C_1v80)"));

        // The lists' header names the refinement
        write_index_lists(lists, scratch / "index_lists.toml", "ugli index-lists");
        CHECK_THAT(read_text(scratch / "index_lists.toml"),
                   ContainsSubstring("# The added points are those of the grid refinement in "));
        CHECK(read_index_lists(scratch / "index_lists.toml").arc("einvp_1", "A").slews_ns == einvp_a.slews_ns);
    }
}

TEST_CASE("a missing or garbled refinement file is refused by name", "[refinement]")
{
    const Scratch scratch("refinement");
    SECTION("missing file")
    {
        require_refused(scratch / "absent.toml", {"make refine"});
    }
    SECTION("garbled TOML")
    {
        require_refused(case_variant(scratch, "[[arc.point]]", "[[arc.point]"), {"garbled"});
    }
    SECTION("no commit")
    {
        require_refused(case_variant(scratch, "commit = \"f98c2f8\"", "comit = \"f98c2f8\""), {"commit"});
    }
    SECTION("a figure that is not a number")
    {
        require_refused(case_variant(scratch, "simulated_ps = 33.0518", "simulated_ps = \"fast\""),
                        {"einvp_1 A to Z", "simulated_ps"});
    }
    SECTION("an added list that its points deny")
    {
        require_refused(case_variant(scratch, "added_loads_pf = [0.00239157]", "added_loads_pf = []"),
                        {"nand2_1 B to Y", "added_loads_pf"});
    }
    SECTION("a settled flag that the missing figure denies")
    {
        require_refused(case_variant(scratch, "passes = 1\nsettled = false", "passes = 1\nsettled = true"),
                        {"nand2_1 A to Y", "settled"});
    }
    SECTION("a table that is not an NLDM table")
    {
        require_refused(case_variant(scratch, "table = \"rise_transition\"", "table = \"rise_power\""),
                        {"nand2_1 B to Y", "rise_power"});
    }
    SECTION("a point of a later pass than the arc ran")
    {
        require_refused(case_variant(scratch, "pass = 2", "pass = 4"), {"einvp_1 A to Z", "pass 4"});
    }
}

TEST_CASE("a refinement that does not fit the lists is refused by name", "[refinement]")
{
    const Scratch scratch("refinement");
    const auto kit = read_kit_index_lists(index_cases() / "two_cells.lib", prefix, {nand2, einvp});
    const auto refused = [&](const Refinement& refinement, const std::string& named) {
        require_input_error("refinement: adding", [&] { add_refinement(kit, refinement); }, {"two_cells.toml", named});
    };
    auto refinement = read_refinement(cases() / "two_cells.toml");

    SECTION("an arc of the lists is missing")
    {
        refinement.arcs.erase(refinement.arcs.begin());
        refused(refinement, "nand2_1 A to Y at tt_025C_1v80");
    }
    SECTION("an arc that the lists lack")
    {
        refinement.arcs.back().cell = "nand3_1";
        refused(refinement, "nand3_1 A to Z");
    }
    SECTION("a point outside its list")
    {
        refinement.arcs.back().points.front().value = 0.2;
        refused(refinement, "outside the list's range");
    }
    SECTION("a corner without the arcs")
    {
        refinement.corners.push_back("ff_n40C_1v95");
        refused(refinement, "at ff_n40C_1v95");
    }
}

TEST_CASE("the workers' results round-trip and merge from one commit alone", "[refinement]")
{
    const Scratch scratch("refinement");
    auto inv = refined_cell("inv_1", "f98c2f8");
    const auto arc = refine_arc(
        ArcIndex{"inv_1", "A", "Y", {0.01, 0.1, 1.0}, {0.001, 0.01, 0.1}, 0, {}, {}}, corner,
        [](const std::vector<double>& slews, const std::vector<double>& loads) {
            auto tables = linear_tables(slews, loads);
            for (std::size_t row = 0; row < slews.size(); ++row)
                tables.values[1][row * loads.size()] = (20 + 100 * slews[row] * slews[row]) * 1e-12;
            return tables;
        });
    inv.arcs.push_back(arc);
    inv.transients = 120;
    write_refined_cell(inv, scratch / "inv_1.json");

    SECTION("round trip")
    {
        const auto read = read_refined_cell(scratch / "inv_1.json");
        CHECK(read.commit == "f98c2f8");
        CHECK(read.transients == 120);
        REQUIRE(read.arcs.size() == 1);
        CHECK(read.arcs.front().passes == arc.passes);
        CHECK(read.arcs.front().added("slew") == arc.added("slew"));
        CHECK(read.arcs.front().points.front().figure.simulated_s == arc.points.front().figure.simulated_s);
        CHECK(read.arcs.front().settled() == arc.settled());
    }
    SECTION("merged")
    {
        const auto merged = merge_refined_cells({read_refined_cell(scratch / "inv_1.json"), refined_cell("buf_1", "f98c2f8")});
        CHECK(merged.commit == "f98c2f8");
        CHECK(merged.corners == std::vector<std::string>{corner});
        CHECK(merged.arcs.size() == 1);
        CHECK(merged.arcs.front().history.empty());
    }
    SECTION("another commit, a cell twice, a garbled or missing result")
    {
        CHECK_THROWS_AS(merge_refined_cells({inv, refined_cell("buf_1", "0744c66")}), InputError);
        CHECK_THROWS_AS(merge_refined_cells({inv, refined_cell("inv_1", "f98c2f8")}), InputError);
        CHECK_THROWS_AS(merge_refined_cells({}), InputError);
        write_text(scratch / "garbled.json", replace_once(read_text(scratch / "inv_1.json"), "\"commit\"", "\"comit\""));
        for (const std::string name : {"garbled.json", "absent.json"})
            require_input_error("refinement: " + name, [&] { read_refined_cell(scratch / name); }, {name});
    }
}

TEST_CASE("ugli index-lists fails on a missing or garbled refinement file and names it", "[refinement][cli]")
{
    const Scratch scratch("refinement");
    const auto out = scratch / "index_lists.toml";
    const auto run = [&](const std::filesystem::path& refinement) {
        const std::string command = bench_support::quoted(UGLI_BINARY) + " index-lists --kit sky130A --refinement " +
                                    bench_support::quoted(refinement) + " --out " + bench_support::quoted(out);
        std::cout << "refinement: " << command << std::endl;
        const auto outcome = bench_support::run_command(command);
        std::cout << outcome.output;
        CHECK(outcome.status == 2);
        CHECK_THAT(outcome.output, ContainsSubstring(refinement.filename().string()));
        CHECK_FALSE(std::filesystem::exists(out));
    };

    SECTION("missing")
    {
        run(scratch / "absent_refinement.toml");
    }
    SECTION("garbled")
    {
        write_text(scratch / "garbled_refinement.toml",
                   replace_once(read_text(cases() / "two_cells.toml"), "[[arc]]", "[[arc"));
        run(scratch / "garbled_refinement.toml");
    }
    SECTION("without the catalogue's arcs")
    {
        write_text(scratch / "two_cells_refinement.toml", read_text(cases() / "two_cells.toml"));
        run(scratch / "two_cells_refinement.toml");
    }
}

TEST_CASE("the committed index lists are the kit's with the points of data/refinement.toml", "[refinement]")
{
    const auto committed = source_dir() / "data" / "index_lists.toml";
    const auto text = read_text(committed);
    const auto first_line = text.substr(0, text.find('\n'));
    const std::string written_by = "# Generated file, written by ";
    REQUIRE(first_line == written_by + "ugli index-lists --kit sky130A --refinement data/refinement.toml --out "
                                       "data/index_lists.toml");

    const auto catalogue = load_catalogue(source_dir() / "data", "sky130A", default_pdk_root());
    std::vector<Cell> cells;
    for (const auto& name : catalogue.cell_order)
        cells.push_back(catalogue.cell(name));
    const auto refinement = read_refinement(source_dir() / "data" / "refinement.toml");
    const auto lists = add_refinement(read_kit_index_lists(catalogue.kit.liberty, catalogue.kit.prefix, cells),
                                      refinement);
    std::cout << "refinement: data/refinement.toml of " << refinement.run_text() << ", " << refinement.arcs.size()
              << " arcs" << std::endl;
    const Scratch scratch("refinement");
    write_index_lists(lists, scratch / "index_lists.toml", first_line.substr(written_by.size()));
    CHECK(read_text(scratch / "index_lists.toml") == text);
    for (const auto& arc : refinement.arcs) {
        INFO("arc " << arc.name());
        CHECK(arc.settled());
        CHECK(lists.arc(arc.cell, arc.pin).slews_ns.size() <= refined_list_limit);
        CHECK(lists.arc(arc.cell, arc.pin).loads_pf.size() <= refined_list_limit);
    }
}

TEST_CASE("the corner report names the refinement run of the added points", "[refinement][report]")
{
    const auto refinement = read_refinement(source_dir() / "data" / "refinement.toml");
    // The first refined arc of a cell other than nand3_1, whose stack section needs its transistor nets
    const RefinedArc* refined = nullptr;
    for (const auto& arc : refinement.arcs)
        if (!refined && !arc.points.empty() && arc.cell != "nand3_1")
            refined = &arc;
    REQUIRE(refined);
    const auto& point = refined->points.front();

    // One timed arc with the refinement's first point
    CornerResults results;
    results.manifest.corner = refined->corner;
    CellResult cell;
    cell.cell = refined->cell;
    cell.output = refined->output;
    cell.ok = true;
    auto arc = results_support::hand_timing_arc();
    arc.pin = refined->pin;
    (point.axis == "slew" ? arc.added_slews_s : arc.added_loads_f).push_back(point.value *
                                                                             (point.axis == "slew" ? 1e-9 : 1e-12));
    cell.timing.push_back(arc);
    results.cells.push_back(cell);

    SECTION("a point of the refinement")
    {
        const auto report = corner_report(results, "ugli report");
        std::cout << "refinement: " << line_holding(report, "The added points are those of") << std::endl;
        CHECK_THAT(report, ContainsSubstring("The added points are those of `data/refinement.toml`, which `make "
                                             "refine` made at " + refinement.run_text() + "."));
    }
    SECTION("a point that the refinement lacks")
    {
        results.cells.front().timing.front().added_slews_s.push_back(0.3e-9);
        require_input_error("refinement: report", [&] { corner_report(results, "ugli report"); },
                            {"data/refinement.toml", "0.3 ns"});
    }
    SECTION("no added point")
    {
        results.cells.front().timing.front().added_slews_s.clear();
        results.cells.front().timing.front().added_loads_f.clear();
        CHECK_THAT(corner_report(results, "ugli report"), !ContainsSubstring("data/refinement.toml"));
    }
}
