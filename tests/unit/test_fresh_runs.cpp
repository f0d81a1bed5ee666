// The checker's figures in the corner report

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <iostream>

#include "base/error.h"
#include "report/fresh_runs.h"
#include "support.h"

using namespace ugli;
using Catch::Matchers::ContainsSubstring;
using test_support::read_text;
using test_support::replace_once;
using test_support::Scratch;
using test_support::write_text;

namespace {

const std::filesystem::path cases = std::filesystem::path(UGLI_SOURCE_DIR) / "tests" / "cases" / "fresh_runs";

CheckedTable row(const std::string& cell, double error_ps, double limit_ps, double relative)
{
    CheckedTable table;
    table.kind = "entries";
    table.cell = cell;
    table.error_ps = error_ps;
    table.limit_ps = limit_ps;
    table.relative = relative;
    return table;
}

// A copy of a case with one text replaced
std::string variant(Scratch& scratch, const std::string& name, const std::string& from, const std::string& to)
{
    const auto path = scratch / name;
    write_text(path, replace_once(read_text(cases / name), from, to));
    return path.string();
}

}  // namespace

TEST_CASE("the checker's figures are read with every table and path")
{
    const auto timing = read_checked_timing((cases / "check.json").string(), "tt_025C_1v80");
    REQUIRE(timing.tables.size() == 4);
    CHECK_FALSE(timing.passed);
    CHECK(timing.tables[1].table == "fall_transition");
    CHECK(timing.tables[1].failed == 1);
    CHECK(timing.tables[3].external_ff == 2.679);

    const auto paths = read_checked_paths((cases / "paths.json").string(), "tt_025C_1v80");
    REQUIRE(paths.paths.size() == 2);
    CHECK(paths.paths[0].cells.size() == 4);
    CHECK_FALSE(paths.paths[0].listed_miss);
    CHECK(paths.paths[1].listed_miss);
    CHECK(paths.paths[0].ngspice_ps == 248.0);
}

TEST_CASE("the checker's figures of another corner, a missing file or a garbled figure are refused")
{
    Scratch scratch("fresh_runs");
    CHECK_THROWS_WITH(read_checked_timing((cases / "check.json").string(), "ff_n40C_1v95"),
                      ContainsSubstring("not of ff_n40C_1v95"));
    CHECK_THROWS_WITH(read_checked_paths((cases / "paths.json").string(), "ff_n40C_1v95"),
                      ContainsSubstring("not of ff_n40C_1v95"));
    CHECK_THROWS_AS(read_checked_timing((scratch / "none.json").string(), "tt_025C_1v80"), InputError);
    CHECK_THROWS_WITH(read_checked_timing(variant(scratch, "check.json", "\"tables\": [", "\"tables\": [,"),
                                          "tt_025C_1v80"),
                      ContainsSubstring("is not JSON"));
    CHECK_THROWS_WITH(read_checked_timing(variant(scratch, "check.json", "\"written_ps\": 812.3,", ""), "tt_025C_1v80"),
                      ContainsSubstring("lacks a figure"));
    CHECK_THROWS_WITH(read_checked_timing(variant(scratch, "check.json", "\"checker_ps\": 810.1", "\"checker_ps\": null"),
                                          "tt_025C_1v80"),
                      ContainsSubstring("lacks a figure"));
    CHECK_THROWS_WITH(read_checked_timing(variant(scratch, "check.json", "\"failed\": 1", "\"failed\": 50"),
                                          "tt_025C_1v80"),
                      ContainsSubstring("cannot be"));
    CHECK_THROWS_WITH(read_checked_timing(variant(scratch, "check.json", "\"kind\": \"unseen\"", "\"kind\": \"other\""),
                                          "tt_025C_1v80"),
                      ContainsSubstring("kind other"));
    CHECK_THROWS_WITH(read_checked_paths(variant(scratch, "paths.json", "\"sta_ps\": 251.2,", ""), "tt_025C_1v80"),
                      ContainsSubstring("lacks a figure"));
    CHECK_THROWS_WITH(read_checked_paths(variant(scratch, "paths.json", ", \"listed_miss\": true", ""), "tt_025C_1v80"),
                      ContainsSubstring("lacks a figure"));
}

TEST_CASE("the worst table is the one with the largest error over its limit, in either order")
{
    // 2.5 ps over 2 ps is 1.25 of the limit, 10 ps over 15.5 ps is 0.65 though its error is larger
    const CheckedTable small = row("inv_1", 2.5, 2.0, 0.38);
    const CheckedTable large = row("nand2_1", 10.0, 15.5, -0.03);
    CHECK(worst_table({&small, &large}) == &small);
    CHECK(worst_table({&large, &small}) == &small);

    // A negative error counts by its size: -3 ps over 2 ps outranks +2.5 ps over 2 ps
    const CheckedTable negative = row("buf_1", -3.0, 2.0, -0.4);
    CHECK(worst_table({&small, &negative}) == &negative);
    CHECK(worst_table({&negative, &small}) == &negative);

    // Equal shares of the limit go to the larger relative error, whatever its sign
    const CheckedTable first = row("inv_1", 1.0, 2.0, 0.01);
    const CheckedTable second = row("buf_1", 1.0, 2.0, -0.02);
    CHECK(worst_table({&first, &second}) == &second);
    CHECK(worst_table({&second, &first}) == &second);
    CHECK(worst_table({}) == nullptr);
}

TEST_CASE("the report's section gives each cell's worst entries and every timed path")
{
    const auto timing = read_checked_timing((cases / "check.json").string(), "tt_025C_1v80");
    const auto paths = read_checked_paths((cases / "paths.json").string(), "tt_025C_1v80");
    const std::string text = fresh_runs_section(&timing, &paths);
    std::cout << text;

    // inv_1: 98 entries with one failed, the fall transition at 1.25 of its limit, and 6 unseen entries
    CHECK_THAT(text, ContainsSubstring("| inv_1 | 98 | 1 | fall_transition A-Y at 10 ps and 0.5 fF: 9 ps written, "
                                       "6.5 ps simulated (+38.46%, 1.25 of the limit) | 6 | 0 | cell_fall A-Y"));
    CHECK_THAT(text, ContainsSubstring("| einvp_1 | 56 | 0 | cell_fall A-Z"));
    CHECK_THAT(text, ContainsSubstring("| 0 | 0 | none checked |\n"));
    CHECK_THAT(text, ContainsSubstring("The worst grid entry of tt_025C_1v80 is inv_1 fall_transition"));
    CHECK_THAT(text, ContainsSubstring("The worst unseen point of tt_025C_1v80 is inv_1 cell_fall A-Y at 1075 ps"));
    CHECK_THAT(text, ContainsSubstring("and it failed."));
    CHECK_THAT(text, ContainsSubstring("| chain_a | inv_1, nand2_1, nor4_1, a2111oi_0 | a rise | chain_a_y fall | "
                                       "53.13 | 251.2 | 248 | +1.29% | pass |"));
    CHECK_THAT(text, ContainsSubstring("| bus_high | inv_1, buf_1, einvp_1, inv_1 | start_e rise | bus_y fall | "
                                       "53.13 | 635.3 | 498.8 | +27.38% | listed miss |"));

    const std::string bare = fresh_runs_section(nullptr, nullptr);
    CHECK_THAT(bare, ContainsSubstring("without the checker's figures"));
    CHECK_THAT(bare, ContainsSubstring("without the timed paths"));
}
