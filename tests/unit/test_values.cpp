// Value and manifest check tests
#include "results_support.h"
#include "support.h"

#include "kit/catalogue.h"
#include "measure/manifest.h"
#include "results/results.h"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <functional>
#include <iostream>
#include <limits>
#include <string>
#include <vector>

using namespace ugli;
using namespace test_support;
using Catch::Matchers::ContainsSubstring;

namespace {

const double not_a_number = std::numeric_limits<double>::quiet_NaN();
const double infinity = std::numeric_limits<double>::infinity();

std::filesystem::path cases()
{
    return source_dir() / "tests" / "cases" / "values";
}

std::vector<std::string> sorted(std::vector<std::string> entries)
{
    std::sort(entries.begin(), entries.end());
    return entries;
}

// Require an InputError from reading the file, naming each part
void require_read_fails(const std::filesystem::path& path, const std::vector<std::string>& parts)
{
    try {
        read_results(path.string());
        FAIL("results file read without error: " << path.string());
    } catch (const InputError& error) {
        std::cout << "read_results refused: " << error.what() << std::endl;
        CHECK_THAT(error.what(), ContainsSubstring(path.string()));
        for (const auto& part : parts)
            CHECK_THAT(error.what(), ContainsSubstring(part));
    }
}

// One three-state cell with a leakage vector of two points, a pin with a side state and a 2x2 arc, all finite
CornerResults sample_results()
{
    CornerResults results;
    results.manifest.kit = "sky130A";
    results.manifest.view = "extracted";
    results.manifest.corner = "tt_025C_1v80";
    results.manifest.section = "tt";
    results.manifest.vdd = 1.8;
    results.manifest.temperature = 25;

    CellResult cell;
    cell.cell = "einvp_1";
    cell.output = "Z";
    cell.ok = true;

    LeakageVector vector;
    vector.when = "A&!TE";
    vector.disabled = true;
    vector.power_w = 2.5e-12;
    vector.ok = true;
    for (const std::string hold : {"0", "vdd"}) {
        LeakagePoint point;
        point.hold = hold;
        point.power_w = 2.5e-12;
        point.steps = {{1e-16, 2.5e-12, 1e-15, 1e-14, true}, {1e-17, 2.5e-12, 1e-16, 1e-15, true}};
        point.source_current_a = {{"VPWR", -1.4e-12}};
        point.ok = true;
        vector.points.push_back(point);
    }
    cell.leakage.push_back(vector);

    PinCapacitance pin;
    pin.pin = "A";
    pin.rise_f = 2.0e-15;
    pin.fall_f = 1.25e-15;
    pin.ok = true;
    SideStateCapacitance state;
    state.side = {{"TE", true}};
    state.rise_f = 2.0e-15;
    state.fall_f = 1.25e-15;
    state.ok = true;
    pin.states.push_back(state);
    cell.pins.push_back(pin);

    TimingArcResult arc = results_support::hand_timing_arc();
    TimingStateResult timing_state;
    timing_state.side = {{"TE", true}};
    timing_state.rise_delay_s = arc.cell_rise_s;
    timing_state.fall_delay_s = arc.cell_fall_s;
    timing_state.rise_transition_s = arc.rise_transition_s;
    timing_state.fall_transition_s = arc.fall_transition_s;
    timing_state.ok = true;
    arc.states.push_back(timing_state);
    cell.timing.push_back(arc);

    results.cells.push_back(cell);
    return results;
}

void require_only(const std::vector<std::string>& found, const std::string& entry)
{
    INFO(listing_text(found));
    CHECK(found == std::vector<std::string>{entry});
}

// The sample with the index of einvp_1's three-state output, Z at 3.416 fF rising and 2.712 fF falling
CornerResults three_state_results(double rise_z_f = 3.416e-15, double fall_z_f = 2.712e-15)
{
    auto results = sample_results();
    auto& arc = results.cells[0].timing[0];
    const auto three_state = results_support::three_state_timing_arc(rise_z_f, fall_z_f);
    arc.external_loads_f = three_state.external_loads_f;
    arc.rise_loads_f = three_state.rise_loads_f;
    arc.fall_loads_f = three_state.fall_loads_f;
    return results;
}

// Write the three-state sample as JSON after a change to its arc
std::filesystem::path changed_arc_file(const Scratch& scratch, const std::function<void(nlohmann::json&)>& change)
{
    auto document = nlohmann::json(three_state_results());
    change(document["cells"][0]["timing"][0]);
    const auto path = scratch / "einvp_1.json";
    write_text(path, document.dump(1));
    return path;
}

}  // namespace

TEST_CASE("values finite results list nothing", "[values]")
{
    const auto results = sample_results();
    CHECK(non_finite_values(results).empty());
    CHECK(impossible_values(results).empty());
}

TEST_CASE("values not finite are listed by cell and place", "[values]")
{
    auto results = sample_results();
    auto& cell = results.cells[0];
    results.manifest.temperature = not_a_number;
    cell.op_cpu_s = infinity;
    cell.leakage[0].points[0].steps[1].power_w = not_a_number;
    cell.leakage[0].points[1].source_current_a["VPWR"] = -infinity;
    cell.leakage[0].points[1].transistors["X0.M1"].id = not_a_number;
    cell.timing[0].cell_rise_s[3] = not_a_number;
    cell.timing[0].states[0].fall_transition_s[0] = -infinity;

    // A failed part is listed too, because the worker refuses every value that is not finite
    cell.pins[0].ok = false;
    cell.pins[0].rise_f = not_a_number;

    const auto found = non_finite_values(results);
    std::cout << "non-finite values:" << listing_text(found) << std::endl;
    CHECK(sorted(found) == sorted({
                               "manifest temperature: nan",
                               "einvp_1 op_cpu_s: inf",
                               "einvp_1 leakage A&!TE point Z at 0 gmin step 1e-17 power_w: nan",
                               "einvp_1 leakage A&!TE point Z at vdd source_current_a VPWR: -inf",
                               "einvp_1 leakage A&!TE point Z at vdd transistors X0.M1 id: nan",
                               "einvp_1 arc A cell_rise_s slew 0.5 ns load 0.01 pF: nan",
                               "einvp_1 arc A side state TE1 fall_transition_s slew 0.01 ns load 0.0005 pF: -inf",
                               "einvp_1 pin A rise_f: nan",
                           }));
}

TEST_CASE("values not finite in a table that does not fill its index", "[values]")
{
    auto results = sample_results();
    results.cells[0].timing[0].cell_fall_s.push_back(not_a_number);
    require_only(non_finite_values(results), "einvp_1 arc A cell_fall_s[4]: nan");
}

TEST_CASE("values NaN written by a worker is named when read", "[values]")
{
    auto results = sample_results();
    results.cells[0].leakage[0].points[0].steps[1].power_w = not_a_number;
    const Scratch scratch("values");
    const auto path = scratch / "einvp_1.json";
    write_results(results, path.string());
    CHECK_THAT(read_text(path), ContainsSubstring("null"));
    require_read_fails(path, {"holds null", "einvp_1 leakage A&!TE point Z at 0 gmin step 1e-17 power_w: null"});
}

TEST_CASE("values null in a results file is named", "[values]")
{
    require_read_fails(cases() / "null_values.json",
                       {"holds null", "NaN", "einvp_1 leakage A&!TE point Z at 0 gmin step 1e-17 power_w: null",
                        "einvp_1 arc A cell_rise_s slew 0.5 ns load 0.01 pF: null"});
}

TEST_CASE("values garbled or missing results file", "[values]")
{
    SECTION("text where a number belongs")
    {
        require_read_fails(cases() / "text_power.json", {"garbled results file"});
    }
    SECTION("missing file")
    {
        const Scratch scratch("values");
        require_read_fails(scratch / "missing.json", {"cannot read results file"});
    }
    SECTION("results file cut short")
    {
        const Scratch scratch("values");
        const auto path = scratch / "short.json";
        write_text(path, read_text(cases() / "null_values.json").substr(0, 200));
        require_read_fails(path, {"garbled results file"});
    }
}

TEST_CASE("values load lists of both edges round trip through a results file", "[values]")
{
    const auto results = three_state_results();
    const Scratch scratch("values");
    const auto path = scratch / "einvp_1.json";
    write_results(results, path.string());

    const auto read = read_results(path.string());
    const auto& written = results.cells[0].timing[0];
    const auto& arc = read.cells.at(0).timing.at(0);
    std::cout << "values: rise index " << arc.rise_loads_f.at(0) << " F, fall index " << arc.fall_loads_f.at(0)
              << " F, external " << arc.external_loads_f.at(0) << " F" << std::endl;
    CHECK(arc.rise_loads_f == written.rise_loads_f);
    CHECK(arc.fall_loads_f == written.fall_loads_f);
    CHECK(arc.external_loads_f == written.external_loads_f);
    CHECK(arc.rise_loads_f != arc.fall_loads_f);
}

TEST_CASE("values results file without a load list or with one of the wrong length", "[values]")
{
    const Scratch scratch("values");
    SECTION("no rise list")
    {
        const auto path = changed_arc_file(scratch, [](nlohmann::json& arc) { arc.erase("rise_loads_f"); });
        require_read_fails(path, {"load lists", "einvp_1 arc A has no rise_loads_f"});
    }
    SECTION("no fall list")
    {
        const auto path = changed_arc_file(scratch, [](nlohmann::json& arc) { arc.erase("fall_loads_f"); });
        require_read_fails(path, {"load lists", "einvp_1 arc A has no fall_loads_f"});
    }
    SECTION("no external list")
    {
        const auto path = changed_arc_file(scratch, [](nlohmann::json& arc) { arc.erase("external_loads_f"); });
        require_read_fails(path, {"load lists", "einvp_1 arc A has no external_loads_f"});
    }
    SECTION("a rise list one load short")
    {
        const auto path = changed_arc_file(scratch, [](nlohmann::json& arc) { arc["rise_loads_f"].erase(1); });
        require_read_fails(path, {"einvp_1 arc A rise_loads_f length 1, external_loads_f length 2"});
    }
    SECTION("a fall list one load long")
    {
        const auto path = changed_arc_file(scratch, [](nlohmann::json& arc) { arc["fall_loads_f"].push_back(2e-14); });
        require_read_fails(path, {"einvp_1 arc A fall_loads_f length 3, external_loads_f length 2"});
    }
    SECTION("a fall list of text")
    {
        const auto path = changed_arc_file(scratch, [](nlohmann::json& arc) { arc["fall_loads_f"][0] = "3.2 fF"; });
        require_read_fails(path, {"garbled results file"});
    }
}

TEST_CASE("values table entries are named by the loads of their own edge", "[values]")
{
    struct Order {
        std::string name;
        double rise_z_f;
        double fall_z_f;
        std::string rise_load;
        std::string fall_load;
    };
    const std::vector<Order> orders{
        {"rise above fall", 3.416e-15, 2.712e-15, "load 0.00457298 pF", "load 0.00386898 pF"},
        {"fall above rise", 2.712e-15, 3.416e-15, "load 0.00386898 pF", "load 0.00457298 pF"},
    };
    for (const auto& order : orders) {
        INFO(order.name);
        auto results = three_state_results(order.rise_z_f, order.fall_z_f);
        auto& arc = results.cells[0].timing[0];
        arc.cell_rise_s[1] = not_a_number;
        arc.fall_transition_s[1] = -1e-12;
        arc.states[0].rise_transition_s[3] = -2e-12;
        arc.states[0].fall_delay_s[3] = not_a_number;

        const auto found = impossible_values(results);
        std::cout << "values with Z " << order.name << ":" << listing_text(found) << std::endl;
        CHECK(sorted(found) == sorted({
                                   "einvp_1 arc A cell_rise_s slew 0.01 ns " + order.rise_load + ": nan",
                                   "einvp_1 arc A fall_transition_s slew 0.01 ns " + order.fall_load + ": -1e-12",
                                   "einvp_1 arc A side state TE1 rise_transition_s slew 0.5 ns " + order.rise_load +
                                       ": -2e-12",
                                   "einvp_1 arc A side state TE1 fall_delay_s slew 0.5 ns " + order.fall_load +
                                       ": nan",
                               }));
        CHECK(sorted(non_finite_values(results)) ==
              sorted({"einvp_1 arc A cell_rise_s slew 0.01 ns " + order.rise_load + ": nan",
                      "einvp_1 arc A side state TE1 fall_delay_s slew 0.5 ns " + order.fall_load + ": nan"}));
    }
}

TEST_CASE("values impossible capacitance, transition, leakage and delay", "[values]")
{
    auto results = sample_results();
    auto& cell = results.cells[0];
    SECTION("negative pin capacitance")
    {
        cell.pins[0].rise_f = -2.423022342e-18;
        require_only(impossible_values(results), "einvp_1 pin A rise_f: -2.423022342e-18");
    }
    SECTION("negative side state capacitance")
    {
        cell.pins[0].states[0].fall_f = -1e-16;
        require_only(impossible_values(results), "einvp_1 pin A side state TE1 fall_f: -1e-16");
    }
    SECTION("capacitance that is not finite")
    {
        cell.pins[0].fall_f = infinity;
        require_only(impossible_values(results), "einvp_1 pin A fall_f: inf");
    }
    SECTION("negative arc transition")
    {
        cell.timing[0].rise_transition_s[1] = -1e-12;
        require_only(impossible_values(results),
                     "einvp_1 arc A rise_transition_s slew 0.01 ns load 0.01 pF: -1e-12");
    }
    SECTION("negative state transition")
    {
        cell.timing[0].states[0].fall_transition_s[2] = -3e-12;
        require_only(impossible_values(results),
                     "einvp_1 arc A side state TE1 fall_transition_s slew 0.5 ns load 0.0005 pF: -3e-12");
    }
    SECTION("NaN arc delay")
    {
        cell.timing[0].cell_fall_s[3] = not_a_number;
        require_only(impossible_values(results), "einvp_1 arc A cell_fall_s slew 0.5 ns load 0.01 pF: nan");
    }
    SECTION("NaN state delay")
    {
        cell.timing[0].states[0].rise_delay_s[0] = not_a_number;
        require_only(impossible_values(results),
                     "einvp_1 arc A side state TE1 rise_delay_s slew 0.01 ns load 0.0005 pF: nan");
    }
    SECTION("negative leakage of a vector")
    {
        cell.leakage[0].power_w = -1e-15;
        require_only(impossible_values(results), "einvp_1 leakage A&!TE power_w: -1e-15");
    }
    SECTION("negative leakage of a point")
    {
        cell.leakage[0].points[1].power_w = -2e-15;
        require_only(impossible_values(results), "einvp_1 leakage A&!TE point Z at vdd power_w: -2e-15");
    }
    SECTION("every value in one listing")
    {
        cell.pins[0].rise_f = -1e-18;
        cell.timing[0].cell_rise_s[0] = not_a_number;
        cell.leakage[0].points[0].power_w = -1e-15;
        CHECK(impossible_values(results).size() == 3);
    }
}

TEST_CASE("values capacitance of exactly zero and just below", "[values]")
{
    auto results = sample_results();
    results.cells[0].pins[0].rise_f = 0;
    results.cells[0].pins[0].states[0].rise_f = 0;
    CHECK(impossible_values(results).empty());

    results.cells[0].pins[0].rise_f = -1e-30;
    require_only(impossible_values(results), "einvp_1 pin A rise_f: -1e-30");
}

TEST_CASE("values transition of exactly zero and just below", "[values]")
{
    auto results = sample_results();
    results.cells[0].timing[0].fall_transition_s[0] = 0;
    CHECK(impossible_values(results).empty());

    results.cells[0].timing[0].fall_transition_s[0] = -1e-30;
    require_only(impossible_values(results),
                 "einvp_1 arc A fall_transition_s slew 0.01 ns load 0.0005 pF: -1e-30");
}

TEST_CASE("values negative delay is accepted", "[values]")
{
    auto results = sample_results();
    results.cells[0].timing[0].cell_fall_s[2] = -2.241042701e-11;
    results.cells[0].timing[0].states[0].fall_delay_s[2] = -2.241042701e-11;
    results.cells[0].timing[0].cell_rise_s[0] = -1e-30;
    CHECK(impossible_values(results).empty());
    CHECK(non_finite_values(results).empty());
}

TEST_CASE("values of failed parts are passed over", "[values]")
{
    auto results = sample_results();
    auto& cell = results.cells[0];
    SECTION("failed pin")
    {
        cell.pins[0].rise_f = -1e-15;
        cell.pins[0].ok = false;
        CHECK(impossible_values(results).empty());
    }
    SECTION("failed side state of a passing pin")
    {
        cell.pins[0].states[0].rise_f = not_a_number;
        cell.pins[0].states[0].ok = false;
        CHECK(impossible_values(results).empty());
    }
    SECTION("failed arc")
    {
        cell.timing[0].cell_rise_s[1] = not_a_number;
        cell.timing[0].rise_transition_s[1] = -1e-12;
        cell.timing[0].ok = false;
        CHECK(impossible_values(results).empty());
    }
    SECTION("failed state of a passing arc")
    {
        cell.timing[0].states[0].rise_delay_s[1] = not_a_number;
        cell.timing[0].states[0].ok = false;
        CHECK(impossible_values(results).empty());
    }
    SECTION("failed vector")
    {
        cell.leakage[0].power_w = -1e-15;
        cell.leakage[0].points[0].power_w = -1e-15;
        cell.leakage[0].ok = false;
        CHECK(impossible_values(results).empty());
    }
    SECTION("failed point of a passing vector")
    {
        cell.leakage[0].points[1].power_w = not_a_number;
        cell.leakage[0].points[1].ok = false;
        CHECK(impossible_values(results).empty());
    }
    SECTION("failed cell with a passing pin")
    {
        // A failed cell is still written without its leakage when its class is left out
        cell.ok = false;
        cell.pins[0].rise_f = -1e-15;
        require_only(impossible_values(results), "einvp_1 pin A rise_f: -1e-15");
    }
}

TEST_CASE("values listing text stops after its count", "[values]")
{
    std::vector<std::string> entries;
    for (int index = 1; index <= 50; ++index)
        entries.push_back("entry " + std::to_string(index));
    const std::string fifty = listing_text(entries);
    CHECK_THAT(fifty, ContainsSubstring("\n  entry 50"));
    CHECK(fifty.find("more") == std::string::npos);

    entries.push_back("entry 51");
    const std::string fifty_one = listing_text(entries);
    CHECK_THAT(fifty_one, ContainsSubstring("\n  entry 50\n  and 1 more"));
    CHECK(fifty_one.find("entry 51") == std::string::npos);
    CHECK(listing_text({}).empty());
}

TEST_CASE("values manifest disagreements name both values", "[values]")
{
    const Corner corner{"tt_025C_1v80", "tt", 1.8, 25};
    const Manifest manifest = sample_results().manifest;
    CHECK(manifest_disagreements(manifest, "sky130A", corner, "extracted").empty());

    SECTION("kit")
    {
        require_only(manifest_disagreements(manifest, "nokit", corner, "extracted"),
                     "the results have kit sky130A, not nokit");
    }
    SECTION("view")
    {
        require_only(manifest_disagreements(manifest, "sky130A", corner, "plain"),
                     "the results have view extracted, not plain");
    }
    SECTION("corner name")
    {
        require_only(manifest_disagreements(manifest, "sky130A", {"ff_n40C_1v95", "tt", 1.8, 25}, "extracted"),
                     "the results have corner tt_025C_1v80, not ff_n40C_1v95");
    }
    SECTION("section")
    {
        require_only(manifest_disagreements(manifest, "sky130A", {"tt_025C_1v80", "ff", 1.8, 25}, "extracted"),
                     "the results have section tt, not ff");
    }
    SECTION("supply")
    {
        require_only(manifest_disagreements(manifest, "sky130A", {"tt_025C_1v80", "tt", 1.7, 25}, "extracted"),
                     "the results have supply 1.8 V, not 1.7 V");
    }
    SECTION("supply in its last digit")
    {
        require_only(
            manifest_disagreements(manifest, "sky130A", {"tt_025C_1v80", "tt", 1.8000000000000003, 25}, "extracted"),
            "the results have supply 1.8 V, not 1.8000000000000003 V");
    }
    SECTION("temperature")
    {
        require_only(manifest_disagreements(manifest, "sky130A", {"tt_025C_1v80", "tt", 1.8, 27}, "extracted"),
                     "the results have temperature 25 C, not 27 C");
    }
    SECTION("supply that is not a number")
    {
        auto garbled = manifest;
        garbled.vdd = not_a_number;
        require_only(manifest_disagreements(garbled, "sky130A", corner, "extracted"),
                     "the results have supply nan V, not 1.8 V");
    }
    SECTION("empty view")
    {
        auto old = manifest;
        old.view.clear();
        require_only(manifest_disagreements(old, "sky130A", corner, "extracted"),
                     "the results have view (empty), not extracted");
    }
    SECTION("every field at once")
    {
        CHECK(manifest_disagreements(manifest, "nokit", {"ff_n40C_1v95", "ff", 1.95, -40}, "plain").size() == 6);
    }
}
