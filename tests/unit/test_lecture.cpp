// Lecture vectors and stack order
#include "support.h"

#include <catch2/matchers/catch_matchers_string.hpp>

#include <iostream>
#include <map>
#include <string>
#include <vector>

#include "results/results.h"
#include "measure/split.h"
#include "report/report.h"

using Catch::Matchers::ContainsSubstring;
using namespace ugli;

namespace {

TransistorTerminals device(const std::string& name, const std::string& drain, const std::string& gate,
                           const std::string& source, const std::string& model)
{
    const bool n_type = model.find("nfet") != std::string::npos;
    return {"m.xdut." + name + ".m" + model, drain, gate, source, n_type ? "VNB" : "VPB", model};
}

const std::string nfet = "sky130_fd_pr__nfet_01v8";
const std::string pfet = "sky130_fd_pr__pfet_01v8_hvt";

// nand3_1 as the extracted netlist connects it: A at the output, C at VGND
std::vector<TransistorTerminals> nand3_devices()
{
    return {device("x0", "VPWR", "B", "Y", pfet),        device("x1", "Y", "A", "VPWR", pfet),
            device("x2", "a_193_47", "B", "a_109_47", nfet), device("x3", "Y", "A", "a_193_47", nfet),
            device("x4", "Y", "C", "VPWR", pfet),        device("x5", "a_109_47", "C", "VGND", nfet)};
}

// A split point with distinct parts, so that a column swap shows
LeakagePoint split_point(double scale)
{
    LeakagePoint point;
    point.ok = true;
    point.power_w = 18e-15 * scale;
    point.split.channel_w = 12.6e-15 * scale;
    point.split.junction_w = 3.6e-15 * scale;
    point.split.gidl_w = 1.8e-15 * scale;
    point.split.total_w = point.power_w;
    point.split.summed = true;
    point.split.ok = true;
    return point;
}

// nand3_1 results of one view with every vector, each scaled by its own factor
CornerResults nand3_results(const std::string& view, double scale, const std::string& corner = "tt_025C_1v80")
{
    CornerResults results;
    results.manifest.view = view;
    results.manifest.corner = corner;
    results.manifest.vdd = 1.8;
    results.manifest.run = "test_lecture " + view;
    CellResult cell;
    cell.cell = "nand3_1";
    cell.output = "Y";
    cell.junction_geometry = view == "plain" ? "default" : "drawn";
    cell.transistors = nand3_devices();
    for (int code = 0; code < 8; ++code) {
        LeakageVector vector;
        vector.inputs = {{"A", code & 4}, {"B", code & 2}, {"C", code & 1}};
        vector.when = std::string(code & 4 ? "" : "!") + "A&" + (code & 2 ? "" : "!") + "B&" + (code & 1 ? "" : "!") + "C";
        vector.points = {split_point(scale * (code + 1))};
        vector.power_w = vector.points.front().power_w;
        vector.ok = true;
        cell.leakage.push_back(vector);
    }
    results.cells.push_back(cell);
    return results;
}

std::string row_of(const std::string& text, const std::string& start)
{
    const auto begin = text.find(start);
    if (begin == std::string::npos)
        return {};
    return text.substr(begin, text.find('\n', begin) - begin);
}

}  // namespace

TEST_CASE("the NMOS stack of nand3_1 runs A, B, C from Y to VGND", "[lecture]")
{
    const auto stack = series_stack(nand3_devices(), "Y", "VGND", true);
    std::cout << "nand3_1 NMOS stack from Y:";
    for (const auto& gate : stack)
        std::cout << " " << gate;
    std::cout << "\n";
    CHECK(stack == std::vector<std::string>{"A", "B", "C"});

    SECTION("the order follows the nets, not the netlist's line order")
    {
        auto devices = nand3_devices();
        std::reverse(devices.begin(), devices.end());
        CHECK(series_stack(devices, "Y", "VGND", true) == std::vector<std::string>{"A", "B", "C"});
    }

    SECTION("a device written source first is followed the same way")
    {
        auto devices = nand3_devices();
        std::swap(devices[3].drain, devices[3].source);
        CHECK(series_stack(devices, "Y", "VGND", true) == std::vector<std::string>{"A", "B", "C"});
    }
}

TEST_CASE("a PMOS stack is walked from the output to VPWR", "[lecture]")
{
    // nor4_1's pull-up: D at Y, then C, B and A at VPWR
    const std::vector<TransistorTerminals> devices{
        device("x1", "a_1", "A", "VPWR", pfet), device("x2", "a_2", "B", "a_1", pfet),
        device("x3", "a_3", "C", "a_2", pfet),  device("x4", "Y", "D", "a_3", pfet),
        device("x5", "Y", "A", "VGND", nfet),   device("x6", "Y", "B", "VGND", nfet)};
    CHECK(series_stack(devices, "Y", "VPWR", false) == std::vector<std::string>{"D", "C", "B", "A"});
}

TEST_CASE("a stack that branches or breaks is refused", "[lecture]")
{
    SECTION("parallel PMOS at the output branch")
    {
        CHECK_THROWS_WITH(series_stack(nand3_devices(), "Y", "VPWR", false), ContainsSubstring("branches"));
    }

    SECTION("a missing middle device breaks the chain")
    {
        auto devices = nand3_devices();
        devices.erase(devices.begin() + 2);
        CHECK_THROWS_WITH(series_stack(devices, "Y", "VGND", true), ContainsSubstring("no device continues"));
    }

    SECTION("a model that is neither nfet nor pfet")
    {
        auto devices = nand3_devices();
        devices[3].model = "sky130_fd_pr__res_generic_po";
        CHECK_THROWS_WITH(series_stack(devices, "Y", "VGND", true), ContainsSubstring("neither an nfet nor a pfet"));
    }
}

TEST_CASE("lecture bits map onto the stack's gates from the top", "[lecture]")
{
    const std::vector<std::string> stack{"A", "B", "C"};
    CHECK(lecture_inputs("001", stack) == std::map<std::string, bool>{{"A", false}, {"B", false}, {"C", true}});
    CHECK(lecture_inputs("100", stack) == std::map<std::string, bool>{{"A", true}, {"B", false}, {"C", false}});

    // A stack listed the other way round reverses the mapping
    const std::vector<std::string> reversed{"C", "B", "A"};
    CHECK(lecture_inputs("001", reversed) == std::map<std::string, bool>{{"A", true}, {"B", false}, {"C", false}});

    CHECK_THROWS_WITH(lecture_inputs("01", stack), ContainsSubstring("has 2 bits"));
    CHECK_THROWS_WITH(lecture_inputs("0x1", stack), ContainsSubstring("not a bit string"));
    CHECK(lecture_vectors() == std::vector<std::string>{"001", "010", "000", "011", "100", "101"});
}

TEST_CASE("the report puts the lecture's vectors first with both views side by side", "[lecture]")
{
    const auto extracted = nand3_results("extracted", 1);
    const auto plain = nand3_results("plain", 10);
    const std::string report = corner_report(extracted, "test_lecture", &plain);
    std::cout << row_of(report, "| 001 |") << "\n";

    // 001 is !A&!B&C, code 1, scaled by 2: 18e-15 * 2 W over 1.8 V is 20 fA, plain ten times that
    const auto row = row_of(report, "| 001 | !A&!B&C |");
    REQUIRE_FALSE(row.empty());
    CHECK_THAT(row, ContainsSubstring("| 20 | 200 | 14 | 140 | 4 | 40 | 2 | 20 | not modelled | not modelled |"));
    CHECK_THAT(report, ContainsSubstring("its 001 is !A&!B&C"));
    CHECK_THAT(report, ContainsSubstring("junction, plain (fA, BSIM4's default of 1e-14 A per junction)"));

    // The six lecture rows come in the lecture's order, before the other vectors
    const auto lecture = report.find("### nand3_1 in the lecture's order");
    REQUIRE(lecture != std::string::npos);
    std::size_t last = lecture;
    for (const auto& bits : lecture_vectors()) {
        const auto at = report.find("\n| " + bits + " | ", lecture);
        REQUIRE(at != std::string::npos);
        INFO("lecture vector " << bits << ": " << row_of(report.substr(at), "| "));
        CHECK(at > last);
        last = at;
    }
    const auto others = report.find("### Every other vector");
    REQUIRE(others != std::string::npos);
    CHECK(others > last);
    const std::string rest = report.substr(others);
    CHECK_THAT(rest, ContainsSubstring("| A&B&!C | Y free |"));
    CHECK_THAT(rest, ContainsSubstring("| A&B&C | Y free |"));
    CHECK_THAT(rest, !ContainsSubstring("| !A&!B&C | Y free |"));
}

TEST_CASE("the report refuses another view that does not match", "[lecture]")
{
    const auto extracted = nand3_results("extracted", 1);

    SECTION("the same view twice")
    {
        const auto again = nand3_results("extracted", 2);
        CHECK_THROWS_WITH(corner_report(extracted, "test_lecture", &again), ContainsSubstring("same view"));
    }

    SECTION("another corner")
    {
        const auto ff = nand3_results("plain", 2, "ff_n40C_1v95");
        CHECK_THROWS_WITH(corner_report(extracted, "test_lecture", &ff), ContainsSubstring("ff_n40C_1v95"));
    }

    SECTION("another stack order")
    {
        auto swapped = nand3_results("plain", 2);
        auto& devices = swapped.cells.front().transistors;
        std::swap(devices[3].gate, devices[5].gate);
        CHECK_THROWS_WITH(corner_report(extracted, "test_lecture", &swapped), ContainsSubstring("stack differs"));
    }

    SECTION("results without transistor nets")
    {
        auto bare = nand3_results("plain", 2);
        bare.cells.front().transistors.clear();
        CHECK_THROWS_WITH(corner_report(extracted, "test_lecture", &bare), ContainsSubstring("no transistor nets"));
    }

    SECTION("a lecture vector missing from the other view")
    {
        auto short_of_one = nand3_results("plain", 2);
        short_of_one.cells.front().leakage.erase(short_of_one.cells.front().leakage.begin() + 1);
        CHECK_THROWS_WITH(corner_report(extracted, "test_lecture", &short_of_one),
                          ContainsSubstring("no single point for !A&!B&C"));
    }
}

TEST_CASE("a vector whose parts miss is listed with its sum", "[lecture]")
{
    auto results = nand3_results("extracted", 1);
    auto& point = results.cells.front().leakage[7].points.front();
    point.split.channel_w *= 1.5;
    point.split.ok = false;
    point.split.failure = "parts sum to more than delivered";
    const std::string report = corner_report(results, "test_lecture");

    // A&B&C, code 7, scaled by 8: total 80 fA, parts 1.5 * 56 + 16 + 8 = 108 fA
    const auto row = row_of(report, "| nand3_1 | A&B&C | Y free |");
    std::cout << row << "\n";
    CHECK_THAT(row, ContainsSubstring("| 108 | 80 | parts sum to more than delivered |"));
    CHECK_THAT(row_of(report, "| A&B&C | Y free | 80 |"), ContainsSubstring("miss, +35.000%"));
    CHECK_THAT(report, ContainsSubstring("No other view was given to this report"));
}

TEST_CASE("a split miss must stand on the pending list, and a row must name a miss", "[lecture]")
{
    auto results = nand3_results("extracted", 1);
    auto& vector = results.cells.front().leakage[7];
    vector.points.front().split.ok = false;
    vector.points.front().split.failure = "parts sum to 1.1e-13 W against 1.44e-13 W delivered";
    const std::string row = "miss:split/extracted/tt_025C_1v80/nand3_1/A&B&C";
    CHECK(split_miss_row(results.manifest, results.cells.front(), vector, vector.points.front()) == row);

    SECTION("listed, it agrees")
    {
        CHECK(split_pending_errors(results, {"brief:ring", row}).empty());
    }

    SECTION("unlisted, it is named with its reason")
    {
        const auto errors = split_pending_errors(results, {"brief:ring"});
        REQUIRE(errors.size() == 1);
        CHECK_THAT(errors.front(), ContainsSubstring(row + " is not listed: parts sum to 1.1e-13 W"));
    }

    SECTION("a row whose point now closes is stale")
    {
        vector.points.front().split.ok = true;
        const auto errors = split_pending_errors(results, {row});
        REQUIRE(errors.size() == 1);
        CHECK_THAT(errors.front(), ContainsSubstring("no such point misses"));
    }

    SECTION("a row of another corner or view is left to its own run")
    {
        CHECK(split_pending_errors(results, {row, "miss:split/extracted/ff_n40C_1v95/nand3_1/A&B&C",
                                             "miss:split/plain/tt_025C_1v80/nand3_1/!A&!B&!C"})
                  .empty());
    }

    SECTION("a failed operating point has no split to list")
    {
        vector.points.front().ok = false;
        CHECK(split_pending_errors(results, {}).empty());
    }
}

TEST_CASE("a held three-state point's row names the output and the rail", "[lecture]")
{
    Manifest manifest;
    manifest.view = "extracted";
    manifest.corner = "tt_025C_1v80";
    CellResult cell;
    cell.cell = "einvp_1";
    cell.output = "Z";
    LeakageVector vector;
    vector.when = "!A&!TE";
    LeakagePoint low, high;
    low.hold = "0";
    high.hold = "vdd";
    CHECK(split_miss_row(manifest, cell, vector, low) == "miss:split/extracted/tt_025C_1v80/einvp_1/!A&!TE/Z=0");
    CHECK(split_miss_row(manifest, cell, vector, high) == "miss:split/extracted/tt_025C_1v80/einvp_1/!A&!TE/Z=VDD");
}

TEST_CASE("a missing pending list is refused", "[lecture]")
{
    CHECK_THROWS_WITH(read_pending_rows("/nonexistent/signoff/pending"), ContainsSubstring("cannot read pending list"));

    test_support::Scratch scratch("lecture_pending");
    test_support::write_text(scratch / "pending", "# comment\nbrief:ring   not built\n\nmiss:split/x  reason\n");
    CHECK(read_pending_rows((scratch / "pending").string()) == std::vector<std::string>{"brief:ring", "miss:split/x"});
}
