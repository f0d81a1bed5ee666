// Manifest, view and report tests
#include "bench_support.h"
#include "results_support.h"
#include "support.h"

#include "cache/digest.h"
#include "cache/sha256.h"
#include "kit/catalogue.h"
#include "kit/liberty_header.h"
#include "measure/bench.h"
#include "measure/manifest.h"
#include "measure/timing.h"
#include "results/results.h"
#include "report/report.h"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <iostream>
#include <sstream>
#include <string>
#include <vector>

using namespace ugli;
using namespace test_support;
using Catch::Matchers::ContainsSubstring;

namespace {



Catalogue sky130()
{
    return load_catalogue(source_dir() / "data", "sky130A", default_pdk_root());
}

// Require an InputError whose message names the text
template <typename Call>
void require_input_error(Call call, const std::string& named)
{
    try {
        call();
        FAIL("no InputError; expected one naming " << named);
    } catch (const InputError& error) {
        CHECK_THAT(error.what(), ContainsSubstring(named));
    }
}

// A manifest with every field set
Manifest full_manifest()
{
    Manifest manifest;
    manifest.kit = "sky130A";
    manifest.view = "extracted";
    manifest.corner = "tt_025C_1v80";
    manifest.section = "tt";
    manifest.vdd = 1.8;
    manifest.temperature = 25;
    manifest.ngspice_version = "ngspice-45";
    manifest.op_options = "ladder (1e-05 1e-18)";
    manifest.tran_options = "gmin=1e-15";
    manifest.model_digests = {{"$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt", std::string(64, '1')},
                              {"all model files", std::string(64, '2')}};
    manifest.netlist_files = {{"nand3_1", "build/extracted/sky130_fd_sc_hd__nand3_1.spice"}};
    manifest.netlist_digests = {{"nand3_1", std::string(64, '3')}};
    manifest.template_digests = {{"fixture.sp", std::string(64, '4')}};
    manifest.kit_header_digest = std::string(64, '5');
    manifest.bench_digest = std::string(64, '6');
    manifest.measurement_digest = std::string(64, '7');
    manifest.run = "ugli characterise --cell nand3_1";
    return manifest;
}

// Manifest of one cell's worker
Manifest cell_manifest(const std::string& cell, const std::string& digest)
{
    Manifest manifest = full_manifest();
    manifest.netlist_files = {{cell, "build/extracted/sky130_fd_sc_hd__" + cell + ".spice"}};
    manifest.netlist_digests = {{cell, digest}};
    return manifest;
}

// One leakage point solved on a rung
LeakagePoint solved_point(const std::string& hold, double power_w, double reltol, double abstol)
{
    LeakagePoint point;
    point.hold = hold;
    point.power_w = power_w;
    point.gmin_change_w = 1e-16;
    point.reltol = reltol;
    point.abstol = abstol;
    point.ok = true;
    return point;
}

LeakageVector vector_of(const std::map<std::string, bool>& inputs, const std::string& when,
                        std::vector<LeakagePoint> points, bool disabled = false)
{
    LeakageVector vector;
    vector.inputs = inputs;
    vector.when = when;
    vector.disabled = disabled;
    vector.points = std::move(points);
    vector.power_w = vector.points.front().power_w;
    vector.ok = true;
    return vector;
}

// A static nand2_1, one of whose points needed the second rung, and a three-state einvp_1
CornerResults hand_results(const std::string& view)
{
    CornerResults results;
    results.manifest = full_manifest();
    results.manifest.view = view;
    results.manifest.run = "test_manifest";

    CellResult nand2;
    nand2.cell = "nand2_1";
    nand2.output = "Y";
    nand2.leakage.push_back(vector_of({{"A", false}, {"B", false}}, "!A&!B", {solved_point("", 3e-12, 1e-5, 1e-18)}));
    LeakagePoint climbed = solved_point("", 4e-12, 1e-4, 1e-17);
    climbed.attempts = {"reltol 1e-05 abstol 1e-18: not converged"};
    nand2.leakage.push_back(vector_of({{"A", false}, {"B", true}}, "!A&B", {climbed}));
    nand2.op_count = 23;
    nand2.op_cpu_s = 0.01;
    nand2.circuit_loads = 1;
    nand2.ok = true;
    results.cells.push_back(nand2);

    CellResult einvp;
    einvp.cell = "einvp_1";
    einvp.output = "Z";
    einvp.leakage.push_back(vector_of({{"A", false}, {"TE", true}}, "!A&TE", {solved_point("", 5e-12, 1e-5, 1e-18)}));
    LeakagePoint low = solved_point("0", 6e-12, 1e-5, 1e-18);
    low.source_current_a["vz"] = -2e-12;
    LeakagePoint high = solved_point("vdd", 7e-12, 1e-5, 1e-18);
    high.source_current_a["vz"] = 3e-12;
    einvp.leakage.push_back(vector_of({{"A", false}, {"TE", false}}, "!A&!TE", {low, high}, true));
    einvp.op_count = 31;
    einvp.op_cpu_s = 0.02;
    einvp.circuit_loads = 2;
    einvp.ok = true;
    results.cells.push_back(einvp);
    return results;
}

// A side state of an arc that is slower than the arc's own tables at the first entry by the given leads
TimingStateResult slower_state(const std::map<std::string, bool>& side, const TimingArcResult& arc,
                               double rise_lead_s, double fall_lead_s)
{
    TimingStateResult state;
    state.side = side;
    state.rise_delay_s = arc.cell_rise_s;
    state.rise_delay_s[0] += rise_lead_s;
    state.fall_delay_s = arc.cell_fall_s;
    state.fall_delay_s[0] += fall_lead_s;
    state.rise_transition_s = arc.rise_transition_s;
    state.fall_transition_s = arc.fall_transition_s;
    state.ok = true;
    return state;
}

// The hand results with a static arc on nand2_1 and a three-state arc of two side states on einvp_1
CornerResults timed_results(double rise_z_f, double fall_z_f, double rise_lead_s = 5e-12, double fall_lead_s = 2e-12)
{
    auto results = hand_results("extracted");
    results.cells[0].timing = {results_support::hand_timing_arc()};

    // Give einvp_1 two side states, which no three-state cell of the kit has, so every timing table has a row
    auto arc = results_support::three_state_timing_arc(rise_z_f, fall_z_f);
    arc.states = {slower_state({{"S", false}}, arc, 0, 0), slower_state({{"S", true}}, arc, rise_lead_s, fall_lead_s)};
    pick_slowest(arc);
    REQUIRE(arc.ok);
    results.cells[1].timing = {arc};
    return results;
}

// The lines of a report section, from its heading to the next one
std::string section_of(const std::string& report, const std::string& heading)
{
    const auto start = report.find("## " + heading + "\n");
    REQUIRE(start != std::string::npos);
    const auto end = report.find("\n## ", start + 1);
    return report.substr(start, end == std::string::npos ? std::string::npos : end - start);
}

// The table rows of one cell's leakage section
std::string leakage_of(const std::string& report, const std::string& cell)
{
    const auto start = report.find("### " + cell + "\n");
    REQUIRE(start != std::string::npos);
    const auto end = report.find("\n#", start + 1);
    return report.substr(start, end == std::string::npos ? std::string::npos : end - start);
}

// The one table row that begins with the text
std::string row_of(const std::string& text, const std::string& start)
{
    std::istringstream lines(text);
    std::string line, found;
    int count = 0;
    while (std::getline(lines, line))
        if (line.rfind(start, 0) == 0) {
            found = line;
            ++count;
        }
    INFO("rows beginning with " << start);
    REQUIRE(count == 1);
    return found;
}

}  // namespace

TEST_CASE("portable paths name the PDK root or the project", "[manifest]")
{
    const Scratch scratch("manifest");
    const auto pdk = scratch / "pdk";

    SECTION("a file under the PDK root")
    {
        CHECK(portable_path(pdk / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice", pdk) ==
              "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice");
        CHECK(portable_path(pdk / "sky130A" / "x" / ".." / "a.spice", pdk) == "$PDK_ROOT/sky130A/a.spice");
        CHECK(portable_path(pdk / "sky130A" / "a.spice", pdk.string() + "/") == "$PDK_ROOT/sky130A/a.spice");
        const auto models = sky130().kit.models;
        std::cout << "portable path of " << models.string() << ": " << portable_path(models, default_pdk_root())
                  << "\n";
        CHECK(portable_path(models, default_pdk_root()) == "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice");
    }

    SECTION("a file in the project")
    {
        CHECK(portable_path(bench_support::extracted_fixtures() / "sky130_fd_sc_hd__nand3_1.spice", pdk) ==
              "tests/fixtures/extracted/sky130_fd_sc_hd__nand3_1.spice");
        CHECK(portable_path(source_dir() / "decks" / "fixture.sp", default_pdk_root()) == "decks/fixture.sp");
    }

    SECTION("a file outside both is refused")
    {
        const auto outside = scratch / "elsewhere" / "a.spice";
        require_input_error([&] { portable_path(outside, pdk); }, outside.string());
        require_input_error([&] { portable_path(pdk / ".." / "elsewhere" / "a.spice", pdk); }, "a.spice");
    }

    SECTION("a root that is only a prefix of the path is not taken")
    {
        const auto twin = scratch / "pdk2" / "a.spice";
        require_input_error([&] { portable_path(twin, pdk); }, twin.string());
        const std::filesystem::path project_twin = source_dir().string() + "2/decks/fixture.sp";
        require_input_error([&] { portable_path(project_twin, pdk); }, project_twin.string());
    }
}

TEST_CASE("view netlists of the plain and extracted views", "[manifest]")
{
    const Catalogue catalogue = sky130();
    const Scratch scratch("view");

    SECTION("plain gives the kit netlist")
    {
        CHECK(view_netlist(catalogue.kit, "plain", "nand3_1", bench_support::extracted_fixtures()) == catalogue.kit.netlist);
        CHECK(view_netlist(catalogue.kit, "plain", "einvp_1", scratch / "absent") == catalogue.kit.netlist);
    }

    SECTION("extracted gives the cell's file in the folder")
    {
        for (const auto& cell : bench_support::catalogue_cells) {
            const auto netlist = view_netlist(catalogue.kit, "extracted", cell, bench_support::extracted_fixtures());
            std::cout << "extracted " << cell << ": " << netlist.string() << "\n";
            CHECK(netlist == bench_support::extracted_fixtures() / ("sky130_fd_sc_hd__" + cell + ".spice"));
            CHECK(std::filesystem::is_regular_file(netlist));
        }
    }

    SECTION("a missing extracted file is refused by its path")
    {
        const auto missing = scratch / "sky130_fd_sc_hd__nand3_1.spice";
        require_input_error([&] { view_netlist(catalogue.kit, "extracted", "nand3_1", scratch.root()); },
                            missing.string());
        const auto absent = scratch / "absent";
        require_input_error([&] { view_netlist(catalogue.kit, "extracted", "nand3_1", absent); }, absent.string());
    }

    SECTION("a folder in place of the extracted file is refused")
    {
        const auto folder = scratch / "sky130_fd_sc_hd__nand3_1.spice";
        std::filesystem::create_directories(folder);
        require_input_error([&] { view_netlist(catalogue.kit, "extracted", "nand3_1", scratch.root()); },
                            folder.string());
    }

    SECTION("an unknown view is refused by its name")
    {
        for (const std::string view : {"layout", "Extracted", "plain "})
            require_input_error([&] { view_netlist(catalogue.kit, view, "nand3_1", bench_support::extracted_fixtures()); }, view);
        require_input_error([&] { view_netlist(catalogue.kit, "", "nand3_1", bench_support::extracted_fixtures()); },
                            "unknown netlist view");
    }
}

TEST_CASE("same inputs ignore the run and the cell netlists", "[manifest]")
{
    const Manifest base = full_manifest();

    SECTION("another run and other netlists are the same inputs, in both orders")
    {
        Manifest other = cell_manifest("nor4_1", std::string(64, '8'));
        other.run = "ugli characterise --cell nor4_1";
        CHECK(same_inputs(base, other));
        CHECK(same_inputs(other, base));
        other.netlist_files.clear();
        other.netlist_digests.clear();
        CHECK(same_inputs(base, other));
        CHECK(same_inputs(other, base));
    }

    SECTION("another view")
    {
        Manifest other = base;
        other.view = "plain";
        CHECK_FALSE(same_inputs(base, other));
        CHECK_FALSE(same_inputs(other, base));
    }

    SECTION("another measurement digest")
    {
        Manifest other = base;
        other.measurement_digest.back() = '8';
        CHECK_FALSE(same_inputs(base, other));
        CHECK_FALSE(same_inputs(other, base));
    }

    SECTION("another model digest under the same name")
    {
        Manifest other = base;
        other.model_digests["$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"].back() = '9';
        CHECK_FALSE(same_inputs(base, other));
        CHECK_FALSE(same_inputs(other, base));
    }

    SECTION("one more model file")
    {
        Manifest other = base;
        other.model_digests["$PDK_ROOT/sky130A/libs.tech/combined/corners/tt.spice"] = std::string(64, '1');
        CHECK_FALSE(same_inputs(base, other));
        CHECK_FALSE(same_inputs(other, base));
    }
}

TEST_CASE("merged netlists of shards", "[manifest]")
{
    const Manifest nand3 = cell_manifest("nand3_1", std::string(64, 'a'));
    const Manifest nor4 = cell_manifest("nor4_1", std::string(64, 'b'));

    SECTION("two cells are united, in both orders")
    {
        for (const auto& [first, second] : {std::pair{nand3, nor4}, std::pair{nor4, nand3}}) {
            Manifest merged = first;
            merge_netlists(merged, second);
            CHECK(merged.netlist_digests ==
                  std::map<std::string, std::string>{{"nand3_1", std::string(64, 'a')}, {"nor4_1", std::string(64, 'b')}});
            CHECK(merged.netlist_files.at("nand3_1") == "build/extracted/sky130_fd_sc_hd__nand3_1.spice");
            CHECK(merged.netlist_files.at("nor4_1") == "build/extracted/sky130_fd_sc_hd__nor4_1.spice");
        }
    }

    SECTION("one cell with the same digest twice is kept once")
    {
        Manifest merged = nand3;
        merge_netlists(merged, nand3);
        CHECK(merged.netlist_digests.size() == 1);
        CHECK(merged.netlist_digests.at("nand3_1") == std::string(64, 'a'));
    }

    SECTION("one cell with two digests is refused, in both orders")
    {
        const Manifest changed = cell_manifest("nand3_1", std::string(64, 'c'));
        Manifest into = nand3;
        require_input_error([&] { merge_netlists(into, changed); }, "nand3_1");
        Manifest back = changed;
        require_input_error([&] { merge_netlists(back, nand3); }, "nand3_1");
    }

    SECTION("a clash behind another cell is refused")
    {
        Manifest from = nor4;
        from.netlist_digests["nand3_1"] = std::string(64, 'c');
        Manifest into = nand3;
        require_input_error([&] { merge_netlists(into, from); }, "nand3_1");
    }
}

TEST_CASE("manifests of two extracted cells differ only in their netlists", "[manifest]")
{
    const Catalogue catalogue = sky130();
    const Corner& corner = catalogue.corner("tt_025C_1v80");
    KitHeader header;
    header.digest_text = "library (sky130_fd_sc_hd__tt_025C_1v80) {\n";
    const SolverOptions options;

    // Take each cell's digests as a worker does, naming nor4_1's folder through a detour
    std::map<std::string, Manifest> manifests;
    for (const std::string cell : {"nand3_1", "nor4_1"}) {
        const auto folder = cell == "nor4_1" ? bench_support::extracted_fixtures() / ".." / "extracted" : bench_support::extracted_fixtures();
        const auto netlist = view_netlist(catalogue.kit, "extracted", cell, folder);
        const std::string deck = "* fixture\n.lib " + catalogue.kit.models.string() + " tt\n.include " +
                                 netlist.string() + "\n.end\n";
        const DigestSet digests = DigestSet::take(deck, catalogue.kit.root);
        manifests[cell] = make_manifest(catalogue, corner, header, digests, "ngspice-test", options,
                                        ManifestView{"extracted", cell, netlist}, "test " + cell);
        std::cout << cell << ": " << manifests[cell].model_digests.size() << " model digests, netlist "
                  << manifests[cell].netlist_files.at(cell) << "\n";

        CHECK(manifests[cell].view == "extracted");
        CHECK(manifests[cell].netlist_files.at(cell) == "tests/fixtures/extracted/sky130_fd_sc_hd__" + cell + ".spice");
        CHECK(manifests[cell].netlist_digests.at(cell) == sha256_file(netlist));
        CHECK(manifests[cell].measurement_digest == measurement_digest());
        CHECK(manifests[cell].model_digests.count("$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt") == 1);
        for (const auto& [name, digest] : manifests[cell].model_digests) {
            CHECK_THAT(name, !ContainsSubstring("tests/fixtures"));
            CHECK((name == "all model files" || name.rfind("$PDK_ROOT/", 0) == 0));
        }
    }

    CHECK(same_inputs(manifests.at("nand3_1"), manifests.at("nor4_1")));
    Manifest merged = manifests.at("nand3_1");
    merge_netlists(merged, manifests.at("nor4_1"));
    CHECK(merged.netlist_digests.size() == 2);
}

TEST_CASE("corner report names points by the cell's output", "[manifest]")
{
    const std::string report = corner_report(hand_results("extracted"), "ugli report");
    std::cout << "report of two hand-made cells: " << report.size() << " characters\n";

    SECTION("a static cell's points are Y free")
    {
        const auto nand2 = leakage_of(report, "nand2_1");
        CHECK_THAT(nand2, ContainsSubstring("| !A&!B | Y free |"));
        CHECK_THAT(nand2, ContainsSubstring("| !A&B | Y free |"));
        CHECK_THAT(nand2, !ContainsSubstring("Z free"));
        CHECK_THAT(nand2, !ContainsSubstring("Z at"));
    }

    SECTION("a disabled three-state output is held at 0 and at VDD")
    {
        const auto einvp = leakage_of(report, "einvp_1");
        CHECK_THAT(einvp, ContainsSubstring("| !A&TE | Z free |"));
        CHECK_THAT(row_of(einvp, "| !A&!TE | Z at 0 | 6 |"), ContainsSubstring("| 2 |"));
        CHECK_THAT(row_of(einvp, "| !A&!TE | Z at VDD | 7 |"), ContainsSubstring("| -3 |"));
        CHECK_THAT(einvp, !ContainsSubstring("Y free"));
    }

    SECTION("the cost table gives each cell's circuit loads")
    {
        const auto cost = section_of(report, "Simulation cost");
        CHECK_THAT(cost, ContainsSubstring("| circuit loads |"));
        CHECK_THAT(cost, ContainsSubstring("| nand2_1 | 1 | 23 |"));
        CHECK_THAT(cost, ContainsSubstring("| einvp_1 | 2 | 31 |"));
    }

    SECTION("each point gives its rung")
    {
        const auto nand2 = leakage_of(report, "nand2_1");
        CHECK_THAT(row_of(nand2, "| !A&!B | Y free |"), ContainsSubstring("| reltol 1e-05, abstol 1e-18 | ok |"));
        CHECK_THAT(row_of(nand2, "| !A&B | Y free |"), ContainsSubstring("| reltol 0.0001, abstol 1e-17 | ok |"));
        const auto einvp = leakage_of(report, "einvp_1");
        CHECK_THAT(row_of(einvp, "| !A&!TE | Z at VDD |"), ContainsSubstring("| reltol 1e-05, abstol 1e-18 | ok |"));
    }

    SECTION("a point past the first rung is listed with its attempt")
    {
        const auto climbed = section_of(report, "Points past the first rung");
        CHECK_THAT(climbed, ContainsSubstring("| nand2_1 | !A&B | Y free | reltol 1e-05 abstol 1e-18: not converged |"));
        CHECK_THAT(climbed, !ContainsSubstring("einvp_1"));
        CHECK_THAT(climbed, !ContainsSubstring("Every point was solved on the first rung"));
    }

    SECTION("the report names the view")
    {
        CHECK_THAT(report, ContainsSubstring("on the extracted netlists of kit sky130A"));
        CHECK_THAT(section_of(report, "Manifest"), ContainsSubstring("| netlist view | extracted |"));
        const std::string plain = corner_report(hand_results("plain"), "ugli report");
        CHECK_THAT(plain, ContainsSubstring("on the plain netlists of kit sky130A"));
        CHECK_THAT(section_of(plain, "Manifest"), ContainsSubstring("| netlist view | plain |"));
    }

    SECTION("the cards' gate current is stated")
    {
        CHECK_THAT(leakage_of(report, "nand2_1"), ContainsSubstring("not modelled by any card"));
        CornerResults modelled = hand_results("extracted");
        modelled.cells.front().gate_current_modelled = true;
        CHECK_THAT(leakage_of(corner_report(modelled, "ugli report"), "nand2_1"),
                   ContainsSubstring("modelled by a card (igcmod or igbmod set)"));
    }
}

TEST_CASE("corner report with every point on the first rung and a failed point", "[manifest]")
{
    CornerResults results = hand_results("extracted");
    results.cells.front().leakage.at(1).points.front() = solved_point("", 4e-12, 1e-5, 1e-18);
    LeakagePoint failed;
    failed.hold = "vdd";
    failed.ok = false;
    failed.failure = "every rung failed";
    failed.attempts = {"reltol 1e-05 abstol 1e-18: iteration limit", "reltol 1e-04 abstol 1e-17: iteration limit",
                       "reltol 1e-03 abstol 1e-16: iteration limit", "reltol 1e-03 abstol 1e-15: iteration limit"};
    const std::string with_failure = [&] {
        CornerResults copy = results;
        copy.cells.back().leakage.at(1).points.at(1) = failed;
        copy.cells.back().leakage.at(1).ok = false;
        copy.cells.back().failures = {"!A&!TE Z at VDD: every rung failed"};
        return corner_report(copy, "ugli report");
    }();
    const std::string clean = corner_report(results, "ugli report");

    CHECK_THAT(section_of(clean, "Points past the first rung"),
               ContainsSubstring("Every point was solved on the first rung."));
    CHECK_THAT(section_of(clean, "Failed points"), ContainsSubstring("No point failed."));

    const auto einvp = leakage_of(with_failure, "einvp_1");
    CHECK_THAT(row_of(einvp, "| !A&!TE | Z at VDD | failed |"), ContainsSubstring("| none | every rung failed |"));
    const auto climbed = section_of(with_failure, "Points past the first rung");
    CHECK_THAT(climbed, ContainsSubstring("| einvp_1 | !A&!TE | Z at VDD | reltol 1e-03 abstol 1e-15: iteration limit |"));
    CHECK_THAT(section_of(with_failure, "Failed points"), ContainsSubstring("- einvp_1: !A&!TE Z at VDD: every rung failed"));

    // A failed vector leaves its cell without a mean
    CHECK_THAT(einvp, ContainsSubstring("No mean leakage is given, because 1 of "));
    CHECK_THAT(einvp, !ContainsSubstring("Mean leakage "));
    CHECK_THAT(leakage_of(clean, "einvp_1"), ContainsSubstring("Mean leakage "));
}

TEST_CASE("corner report gives each edge of a three-state output its own index", "[manifest]")
{
    const std::string lead = "Each edge's tables of a three-state output carry";

    SECTION("Z rise and fall in the three-state table")
    {
        const auto timing = section_of(corner_report(timed_results(3.416e-15, 2.712e-15), "ugli report"), "Timing");
        std::cout << "report: " << line_holding(timing, "| einvp_1 | A to Z | 3.416 |") << std::endl;
        CHECK_THAT(timing, ContainsSubstring("| cell | arc | Z rise (fF) | Z fall (fF) | first rise index (fF) | "
                                             "first fall index (fF) | first external load (fF) |"));
        CHECK_THAT(timing, ContainsSubstring("| einvp_1 | A to Z | 3.416 | 2.712 | 3.916 | 3.212 | 0.4996 |"));
        const auto start = timing.find(lead);
        REQUIRE(start != std::string::npos);
        const auto three_state = timing.substr(start, timing.find("\n### ", start) - start);
        CHECK_THAT(three_state, ContainsSubstring("| einvp_1 |"));
        CHECK_THAT(three_state, !ContainsSubstring("| nand2_1 |"));
    }

    SECTION("a Z of zero on either edge")
    {
        const auto rise_zero = section_of(corner_report(timed_results(0, 2.712e-15), "ugli report"), "Timing");
        CHECK_THAT(rise_zero, ContainsSubstring("| einvp_1 | A to Z | 0 | 2.712 | 0.4996 | 3.212 | 0.4996 |"));
        const auto fall_zero = section_of(corner_report(timed_results(3.416e-15, 0), "ugli report"), "Timing");
        CHECK_THAT(fall_zero, ContainsSubstring("| einvp_1 | A to Z | 3.416 | 0 | 3.916 | 0.4996 | 0.4996 |"));
    }

    SECTION("no three-state arc")
    {
        auto results = timed_results(3.416e-15, 2.712e-15);
        results.cells[1].timing.clear();
        CHECK_THAT(section_of(corner_report(results, "ugli report"), "Timing"), !ContainsSubstring(lead));
    }

    SECTION("the slowest state is given at the external load")
    {
        const auto timing = section_of(corner_report(timed_results(3.416e-15, 2.712e-15), "ugli report"), "Timing");
        CHECK_THAT(timing, ContainsSubstring("| cell | arc | slew (ns) | external load (pF) |"));
        CHECK_THAT(timing, ContainsSubstring("| einvp_1 | A to Z | 0.01 | 0.0004996 | S=1 | S=1 |"));
    }

    SECTION("the spread names the index of its own edge")
    {
        const auto rising = section_of(
            corner_report(timed_results(3.416e-15, 2.712e-15, 5e-12, 2e-12), "ugli report"), "Timing");
        CHECK_THAT(rising, ContainsSubstring("5.00 ps (20.0%), rise at 0.01 ns and 0.003916 pF"));
        const auto falling = section_of(
            corner_report(timed_results(3.416e-15, 2.712e-15, 2e-12, 5e-12), "ugli report"), "Timing");
        CHECK_THAT(falling, ContainsSubstring("5.00 ps (33.3%), fall at 0.01 ns and 0.003212 pF"));
    }
}
