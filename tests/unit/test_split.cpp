// Leakage split tests
#include "bench_support.h"
#include "support.h"

#include "measure/bench.h"
#include "measure/split.h"
#include "ngspice/session.h"
#include "report/report.h"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <iostream>
#include <limits>
#include <map>
#include <sstream>
#include <string>
#include <vector>

using namespace ugli;
using namespace bench_support;
using namespace test_support;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

const double not_a_number = std::numeric_limits<double>::quiet_NaN();

// Two transistors whose parts sum to scale * 5 pW
std::map<std::string, TransistorReading> two_transistors(double scale)
{
    // 1.5 V * 2 pA of channel and -1.5 V * -1 pA of drain junction
    TransistorReading first;
    first.vds = 1.5;
    first.id = 2e-12 * scale;
    first.ibd = -1e-12 * scale;

    // 0.5 V * 1 pA of channel
    TransistorReading second;
    second.vds = 0.5;
    second.id = 1e-12 * scale;
    return {{"m.xdut.x0.mn", first}, {"m.xdut.x1.mp", second}};
}

void print_split(const std::string& label, const LeakageSplit& split)
{
    std::cout << "split: " << label << ": channel " << split.channel_w << " W, junction " << split.junction_w
              << " W, gidl " << split.gidl_w << " W, gate "
              << (split.gate_modelled ? spice_number(split.gate_w) + " W" : std::string("not modelled"))
              << ", sum " << split.sum_w() << " W of " << split.total_w << " W, closure " << 100 * split.closure()
              << "%, " << (split.ok ? "ok" : "failed: " + split.failure) << std::endl;
}

// Every reading parameter, each with its own value
std::map<std::string, double> numbered_values()
{
    std::map<std::string, double> values;
    double value = 1;
    for (const auto& name : reading_parameters())
        values[name] = value++;
    return values;
}

InstanceShow geometry_show(double ad, double as, double pd, double ps)
{
    InstanceShow show;
    show.family = "BSIM4v5";
    show.values = {{"ad", ad}, {"as", as}, {"pd", pd}, {"ps", ps}};
    return show;
}

const std::vector<std::string> geometry_parameters{"ad", "as", "pd", "ps"};

std::vector<std::string> show_lines(const std::string& prefix)
{
    return {prefix + " BSIM4v5: Berkeley Short Channel IGFET Model-4",
            prefix + "     device m.xdut.x0.msky130_fd_pr__nfe",
            prefix + "      model           sky130_fd_pr__nfet_01v8__model.0",
            prefix + "         ad              1.69e-13",
            prefix + "         as             1.0725e-13",
            prefix + "         pd              1.82e-06",
            prefix + "         ps               9.8e-07"};
}

// Text under every heading of the cell's name, "### name" or deeper, up to the next heading
std::string cell_sections(const std::string& report, const std::string& cell)
{
    std::istringstream lines(report);
    std::string line, text;
    bool inside = false;
    while (std::getline(lines, line)) {
        if (line.rfind("#", 0) == 0) {
            const auto level = line.find_first_not_of('#');
            inside = level >= 3 && level != std::string::npos && line.substr(level) == " " + cell;
        } else if (inside) {
            text += line + "\n";
        }
    }
    return text;
}

std::vector<std::string> table_cells(const std::string& row)
{
    std::vector<std::string> cells;
    std::string cell;
    for (std::size_t index = 1; index < row.size(); ++index) {
        if (row[index] == '|') {
            const auto first = cell.find_first_not_of(' ');
            const auto last = cell.find_last_not_of(' ');
            cells.push_back(first == std::string::npos ? "" : cell.substr(first, last - first + 1));
            cell.clear();
        } else {
            cell += row[index];
        }
    }
    return cells;
}

// Entries of every table column whose heading starts with "gate"
std::vector<std::string> gate_column(const std::string& section)
{
    std::istringstream lines(section);
    std::string line;
    std::vector<std::string> entries;
    int column = -1;
    bool rule = false;
    while (std::getline(lines, line)) {
        if (line.rfind("|", 0) != 0) {
            column = -1;
            continue;
        }
        const auto cells = table_cells(line);
        if (column < 0) {
            for (std::size_t index = 0; index < cells.size(); ++index)
                if (lower(cells[index]).rfind("gate", 0) == 0)
                    column = static_cast<int>(index);
            rule = false;
            continue;
        }
        if (!rule) {
            rule = true;
            continue;
        }
        if (column < static_cast<int>(cells.size()))
            entries.push_back(cells[column]);
    }
    return entries;
}

// The gate tunnelling deck of tests/cases/gate_tunnelling
std::filesystem::path tunnelling_cases()
{
    return source_dir() / "tests" / "cases" / "gate_tunnelling";
}

void check_point(const std::string& label, const LeakagePoint& point, bool gate_modelled)
{
    print_split(label, point.split);
    REQUIRE(point.ok);
    CHECK(point.split.gate_modelled == gate_modelled);
    CHECK(point.split.ok);
    CHECK(point.split.total_w == point.power_w);
    CHECK(std::fabs(point.split.sum_w() - point.power_w) <= 0.01 * point.power_w);
}

}  // namespace

TEST_CASE("split closes within 1% and fails just past it on both sides", "[split]")
{
    const double total = 5e-12;
    for (double scale : {1.0099, 0.9901}) {
        const auto split = split_leakage(two_transistors(scale), total, false);
        print_split("scale " + spice_number(scale), split);
        CHECK(split.ok);
        CHECK(split.failure.empty());
        CHECK(split.sum_w() == Approx(scale * total).epsilon(1e-12));
        CHECK(split.closure() == Approx(scale - 1).epsilon(1e-6));
    }
    for (double scale : {1.0101, 0.9899}) {
        const auto split = split_leakage(two_transistors(scale), total, false);
        print_split("scale " + spice_number(scale), split);
        CHECK_FALSE(split.ok);
        CHECK_THAT(split.failure, ContainsSubstring("parts sum to " + spice_number(split.sum_w()) + " W"));
        CHECK_THAT(split.failure, ContainsSubstring(spice_number(total) + " W delivered"));
    }

    // Check each mechanism at scale 1
    const auto exact = split_leakage(two_transistors(1), total, false);
    CHECK(exact.ok);
    CHECK(exact.channel_w == Approx(3.5e-12).epsilon(1e-12));
    CHECK(exact.junction_w == Approx(1.5e-12).epsilon(1e-12));
    CHECK(exact.gidl_w == 0);
    CHECK(exact.gate_w == 0);
}

TEST_CASE("split fails with no transistor or a delivered power that is not a positive number", "[split]")
{
    const auto empty = split_leakage({}, 5e-12, false);
    CHECK_FALSE(empty.ok);
    CHECK_THAT(empty.failure, ContainsSubstring("no transistor was read"));

    for (double total : {0.0, -5e-12, not_a_number, std::numeric_limits<double>::infinity()}) {
        const auto split = split_leakage(two_transistors(1), total, false);
        std::cout << "split: total " << total << " W: " << split.failure << std::endl;
        CHECK_FALSE(split.ok);
        CHECK_THAT(split.failure, ContainsSubstring("is not a positive number"));
    }
}

TEST_CASE("split fails on gate power read while no card models gate current", "[split]")
{
    // 1 fA from gate to bulk across vgb = 1.8 V adds 1.8 fW of gate power
    auto transistors = two_transistors(1);
    transistors["m.xdut.x1.mp"].vgs = 1.8;
    transistors["m.xdut.x1.mp"].igb = 1e-15;
    const double total = 5e-12 + 1.8e-15;

    const auto unmodelled = split_leakage(transistors, total, false);
    print_split("igb 1 fA, gate not modelled", unmodelled);
    CHECK_FALSE(unmodelled.ok);
    CHECK_THAT(unmodelled.failure,
               ContainsSubstring("transistor m.xdut.x1.mp reads gate current although no card models it"));

    const auto modelled = split_leakage(transistors, total, true);
    print_split("igb 1 fA, gate modelled", modelled);
    CHECK(modelled.ok);
    CHECK(modelled.gate_w == Approx(1.8e-15).epsilon(1e-12));
}

TEST_CASE("transistor parts of a forward-mode device match a hand calculation", "[split]")
{
    TransistorReading reading;
    reading.vds = 1.2;
    reading.vgs = 0.3;
    reading.vbs = -0.2;
    reading.id = 3e-12;
    reading.isub = 5e-14;
    reading.ibd = -2e-13;
    reading.ibs = -7e-14;
    reading.igidl = 4e-14;
    reading.igisl = 9e-15;
    reading.igs = 2e-15;
    reading.igd = -6e-15;
    reading.igb = 8e-16;
    reading.igcs = 3e-15;
    reading.igcd = -1e-15;
    const auto parts = transistor_parts(reading);
    std::cout << "split: forward device: channel " << parts.channel_w << " W, junction " << parts.junction_w
              << " W, gidl " << parts.gidl_w << " W, gate " << parts.gate_w << " W" << std::endl;

    // vbd = vbs - vds = -1.4 V, vgd = vgs - vds = -0.9 V, vgb = vgs - vbs = 0.5 V
    // Channel: 1.2 * 3e-12 + isub * vdb = 3.6e-12 + 5e-14 * 1.4 = 3.67e-12 W
    CHECK(parts.channel_a == 3e-12);
    CHECK(parts.channel_w == Approx(3.67e-12).epsilon(1e-12));

    // Junctions: vbd * ibd + vbs * ibs = -1.4 * -2e-13 + -0.2 * -7e-14 = 2.8e-13 + 1.4e-14 = 2.94e-13 W
    CHECK(parts.junction_w == Approx(2.94e-13).epsilon(1e-12));

    // GIDL and GISL: vdb * igidl + vsb * igisl = 1.4 * 4e-14 + 0.2 * 9e-15 = 5.6e-14 + 1.8e-15 = 5.78e-14 W
    CHECK(parts.gidl_w == Approx(5.78e-14).epsilon(1e-12));

    // Gate: igs vgs + igd vgd + igcs vgs + igcd vgd + igb vgb
    //   = 2e-15 * 0.3 + -6e-15 * -0.9 + 3e-15 * 0.3 + -1e-15 * -0.9 + 8e-16 * 0.5
    //   = 6e-16 + 5.4e-15 + 9e-16 + 9e-16 + 4e-16 = 8.2e-15 W
    CHECK(parts.gate_w == Approx(8.2e-15).epsilon(1e-12));
    CHECK(parts.sum_w() == Approx(3.67e-12 + 2.94e-13 + 5.78e-14 + 8.2e-15).epsilon(1e-12));
}

TEST_CASE("transistor parts of a reverse-mode device match a hand calculation", "[split]")
{
    TransistorReading reading;
    reading.vds = -0.8;
    reading.vgs = 0.2;
    reading.vbs = -1.0;
    reading.id = 4e-12;
    reading.isub = 2e-13;
    reading.ibd = -3e-13;
    reading.ibs = -5e-14;
    reading.igidl = 7e-15;
    reading.igisl = 1.1e-14;
    reading.igs = 4e-15;
    reading.igd = 9e-15;
    reading.igb = 5e-16;
    reading.igcs = 6e-15;
    reading.igcd = 2e-15;
    const auto parts = transistor_parts(reading);
    std::cout << "split: reverse device: channel " << parts.channel_w << " W, junction " << parts.junction_w
              << " W, gidl " << parts.gidl_w << " W, gate " << parts.gate_w << " W" << std::endl;

    // vbd = vbs - vds = -0.2 V, vgd = vgs - vds = 1.0 V, vgb = vgs - vbs = 1.2 V
    // The source terminal is the conducting frame's drain, so isub crosses vsb = 1.0 V
    // Channel: |vds| * id + isub * vsb = 0.8 * 4e-12 + 2e-13 * 1.0 = 3.4e-12 W
    CHECK(parts.channel_a == 4e-12);
    CHECK(parts.channel_w == Approx(3.4e-12).epsilon(1e-12));

    // Junctions: vbd * ibd + vbs * ibs = -0.2 * -3e-13 + -1.0 * -5e-14 = 6e-14 + 5e-14 = 1.1e-13 W
    CHECK(parts.junction_w == Approx(1.1e-13).epsilon(1e-12));

    // GIDL and GISL stay with their terminals: 0.2 * 7e-15 + 1.0 * 1.1e-14 = 1.4e-15 + 1.1e-14 = 1.24e-14 W
    CHECK(parts.gidl_w == Approx(1.24e-14).epsilon(1e-12));

    // Gate: igcs leaves at the drain terminal and igcd at the source terminal
    //   igs vgs + igd vgd + igcs vgd + igcd vgs + igb vgb
    //   = 4e-15 * 0.2 + 9e-15 * 1.0 + 6e-15 * 1.0 + 2e-15 * 0.2 + 5e-16 * 1.2
    //   = 8e-16 + 9e-15 + 6e-15 + 4e-16 + 6e-16 = 1.68e-14 W
    CHECK(parts.gate_w == Approx(1.68e-14).epsilon(1e-12));
    CHECK(parts.sum_w() == Approx(3.4e-12 + 1.1e-13 + 1.24e-14 + 1.68e-14).epsilon(1e-12));
}

TEST_CASE("make_reading takes every parameter by name and refuses a missing or NaN value", "[split]")
{
    const auto reading = make_reading(numbered_values(), "m.xdut.x0.mn");
    CHECK(reading.vds == 1);
    CHECK(reading.vgs == 2);
    CHECK(reading.vbs == 3);
    CHECK(reading.id == 4);
    CHECK(reading.isub == 5);
    CHECK(reading.ibd == 6);
    CHECK(reading.ibs == 7);
    CHECK(reading.igidl == 8);
    CHECK(reading.igisl == 9);
    CHECK(reading.igs == 10);
    CHECK(reading.igd == 11);
    CHECK(reading.igb == 12);
    CHECK(reading.igcs == 13);
    CHECK(reading.igcd == 14);

    auto missing = numbered_values();
    missing.erase("igcd");
    CHECK_THROWS_WITH(make_reading(missing, "m.xdut.x0.mn"), ContainsSubstring("no igcd for transistor m.xdut.x0.mn"));

    auto garbled = numbered_values();
    garbled["ibs"] = not_a_number;
    CHECK_THROWS_WITH(make_reading(garbled, "m.xdut.x0.mn"), ContainsSubstring("ibs of transistor m.xdut.x0.mn"));
}

TEST_CASE("parse_show reads the model family and the asked values", "[split]")
{
    for (const std::string prefix : {"stdout", ""}) {
        const auto show = parse_show(show_lines(prefix), "m.xdut.x0.msky130_fd_pr__nfet_01v8", geometry_parameters);
        std::cout << "split: show with prefix '" << prefix << "': family " << show.family << std::endl;
        CHECK(show.family == "BSIM4v5");
        CHECK(show.values.at("ad") == 1.69e-13);
        CHECK(show.values.at("as") == 1.0725e-13);
        CHECK(show.values.at("pd") == 1.82e-06);
        CHECK(show.values.at("ps") == 9.8e-07);
    }
}

TEST_CASE("parse_show refuses a missing family or parameter and a garbled value", "[split]")
{
    const std::string instance = "m.xdut.x0.msky130_fd_pr__nfet_01v8";

    auto no_family = show_lines("stdout");
    no_family.erase(no_family.begin());
    CHECK_THROWS_WITH(parse_show(no_family, instance, geometry_parameters), ContainsSubstring("names no model family"));

    auto no_ps = show_lines("stdout");
    no_ps.pop_back();
    CHECK_THROWS_WITH(parse_show(no_ps, instance, geometry_parameters), ContainsSubstring("gives no ps"));

    auto garbled = show_lines("stdout");
    garbled[3] = "stdout          ad              1.2x";
    CHECK_THROWS_WITH(parse_show(garbled, instance, geometry_parameters), ContainsSubstring("gives ad as '1.2x'"));
}

TEST_CASE("junction_geometry tells drawn diffusions from default and mixed ones", "[split]")
{
    const auto drawn = geometry_show(1.69e-13, 1.0725e-13, 1.82e-6, 9.8e-7);
    const auto bare = geometry_show(0, 0, 0, 0);
    const auto partial = geometry_show(1.69e-13, 0, 1.82e-6, 0);

    CHECK(junction_geometry({drawn, drawn}) == JunctionGeometry::Drawn);
    CHECK(junction_geometry({bare, bare}) == JunctionGeometry::Default);
    CHECK(junction_geometry({drawn, bare}) == JunctionGeometry::Mixed);
    CHECK(junction_geometry({bare, drawn}) == JunctionGeometry::Mixed);
    CHECK(junction_geometry({partial}) == JunctionGeometry::Mixed);
    CHECK(junction_geometry_name(JunctionGeometry::Drawn) == "drawn");
    CHECK(junction_geometry_name(JunctionGeometry::Default) == "default");
    CHECK(junction_geometry_name(JunctionGeometry::Mixed) == "mixed");

    auto no_ad = drawn;
    no_ad.values.erase("ad");
    CHECK_THROWS_WITH(junction_geometry({drawn, no_ad}), ContainsSubstring("needs ad"));
    CHECK_THROWS(junction_geometry({}));
}

TEST_CASE("split reads BSIM4 families and refuses PSP", "[split]")
{
    CHECK(split_refuses_family("BSIM4v5").empty());
    const auto refusal = split_refuses_family("PSP103VA");
    std::cout << "split: PSP103VA: " << refusal << std::endl;
    CHECK_THAT(refusal, ContainsSubstring("PSP103VA"));
}

TEST_CASE("inv_1 on the sky130 cards splits with the gate part not modelled", "[split][ngspice]")
{
    // The cards are the subject, so the cell loads the kit's full section
    LoadedCell loaded("split_sky130", "inv_1", corner_name, "extracted", Models::full);
    CHECK_FALSE(loaded.leakage.gate_current_modelled());

    for (bool high : {true, false}) {
        const std::string label = std::string("inv_1 A ") + (high ? "high" : "low");
        const auto vector = loaded.leakage.measure({{"A", high}});
        REQUIRE(vector.ok);
        REQUIRE(vector.points.size() == 1);
        const auto& point = vector.points.front();
        std::cout << "split: " << label << ": " << point.transistors.size() << " transistors read, power "
                  << point.power_w << " W" << std::endl;
        check_point(label, point, false);
        CHECK(point.transistors.size() == 2);
        CHECK(point.split.gate_w == 0);
    }
}

TEST_CASE("inv_1 on gate tunnelling cards splits with a gate part", "[split][ngspice]")
{
    Scratch scratch("split_tunnel");
    WorkingFolder working(scratch.root());

    // Take the sky130A kit and tt corner with the deck's own cards and netlist
    const Catalogue catalogue = load_catalogue(source_dir() / "data", "sky130A", default_pdk_root());
    Cell cell = catalogue.cell("inv_1");
    BenchContext context;
    context.kit = catalogue.kit;
    context.kit.models = tunnelling_cases() / "models.lib";
    context.corner = catalogue.corner(corner_name);
    context.netlist = tunnelling_cases() / "sky130_fd_sc_hd__inv_1.spice";
    context.run_dir = scratch / "run";
    resolve_ports(context.kit, context.netlist, cell);

    // Load the fixture and read the cards
    Session session;
    context.session = &session;
    Fixture fixture(context, cell);
    LeakageBench leakage(context, cell, fixture);
    fixture.load(session);
    leakage.prepare();
    std::cout << "split: tunnelling inv_1: families";
    for (const auto& family : leakage.model_families())
        std::cout << " " << family;
    std::cout << ", junctions " << junction_geometry_name(leakage.junction_geometry()) << std::endl;
    REQUIRE(leakage.gate_current_modelled());
    CHECK(leakage.model_families() == std::vector<std::string>{"BSIM4v5"});
    CHECK(leakage.junction_geometry() == JunctionGeometry::Drawn);

    // Measure both vectors, with the gate now drawing current from the input source
    const double unmodelled_limit =
        context.options.input_current_over_gmin * context.options.written_gmin * context.corner.vdd;
    for (bool high : {true, false}) {
        const std::string label = std::string("tunnelling inv_1 A ") + (high ? "high" : "low");
        const auto vector = leakage.measure({{"A", high}});
        if (!vector.ok)
            std::cout << "split: " << label << " failed: " << vector.failure << std::endl;
        REQUIRE(vector.ok);
        REQUIRE(vector.points.size() == 1);
        const auto& point = vector.points.front();
        const double input_a = point.source_current_a.at("vin_a");
        std::cout << "split: " << label << ": gate " << point.split.gate_w << " W of " << point.power_w
                  << " W, vin_a " << input_a << " A, rung reltol " << point.reltol << " abstol " << point.abstol
                  << std::endl;
        check_point(label, point, true);
        CHECK(point.split.gate_w > 0);
        CHECK(input_a != 0);
        CHECK(std::fabs(input_a) > unmodelled_limit);
    }
}

TEST_CASE("report prints the gate part in fA or not modelled", "[split]")
{
    CornerResults results;
    results.manifest.kit = "sky130A";
    results.manifest.view = "extracted";
    results.manifest.corner = corner_name;
    results.manifest.section = "tt";
    results.manifest.vdd = 1.8;
    results.manifest.temperature = 25;

    // Build one cell with a modelled gate part and one without
    auto make_cell = [](const std::string& name, bool gate_modelled) {
        LeakagePoint point;
        point.ok = true;
        point.power_w = 5e-12;
        point.steps = {GminStep{1e-15, 5e-12, 0, 1e-15, true}, GminStep{1e-16, 5e-12, 0, 1e-16, true},
                       GminStep{1e-17, 5e-12, 0, 1e-17, true}, GminStep{1e-18, 5e-12, 0, 1e-18, true}};
        point.reltol = 1e-5;
        point.abstol = 1e-18;
        point.split.channel_w = gate_modelled ? 2.2e-12 : 4e-12;
        point.split.junction_w = 1e-12;
        point.split.gate_w = gate_modelled ? 1.8e-12 : 0;
        point.split.total_w = 5e-12;
        point.split.gate_modelled = gate_modelled;
        point.split.ok = true;

        LeakageVector vector;
        vector.inputs = {{"A", true}};
        vector.when = "A";
        vector.points = {point};
        vector.power_w = point.power_w;
        vector.ok = true;

        CellResult cell;
        cell.cell = name;
        cell.output = "Y";
        cell.leakage = {vector};
        cell.gate_current_modelled = gate_modelled;
        cell.junction_geometry = "drawn";
        cell.model_families = {"BSIM4v5"};
        cell.ok = true;
        return cell;
    };
    results.cells = {make_cell("inv_1", true), make_cell("buf_1", false)};

    const std::string report = corner_report(results, "test");
    const std::string modelled = cell_sections(report, "inv_1");
    const std::string unmodelled = cell_sections(report, "buf_1");
    const auto modelled_gate = gate_column(modelled);
    const auto unmodelled_gate = gate_column(unmodelled);
    std::cout << "split: report gate column of inv_1:";
    for (const auto& entry : modelled_gate)
        std::cout << " '" << entry << "'";
    std::cout << ", of buf_1:";
    for (const auto& entry : unmodelled_gate)
        std::cout << " '" << entry << "'";
    std::cout << std::endl;

    // 1.8e-12 W at 1.8 V is 1000 fA
    REQUIRE(modelled_gate.size() == 1);
    CHECK_THAT(modelled_gate.front(), ContainsSubstring("1000"));
    CHECK_THAT(modelled, !ContainsSubstring("not modelled"));
    REQUIRE(unmodelled_gate.size() == 1);
    CHECK_THAT(unmodelled_gate.front(), ContainsSubstring("not modelled"));
    CHECK_THAT(unmodelled, ContainsSubstring("not modelled"));
}

TEST_CASE("long save and print lists are split into short lines", "[split]")
{
    std::vector<std::string> names;
    for (int index = 0; index < 84; ++index)
        names.push_back(transistor_vector("m.xdut.x" + std::to_string(index / 14) + ".msky130_fd_pr__nfet_01v8",
                                          reading_parameters()[index % 14]));
    const auto lines = command_lines("save", names);
    std::cout << "split: 84 vectors in " << lines.size() << " save lines" << std::endl;
    REQUIRE(lines.size() > 1);

    // Every line is short and starts with the command, and the names keep their order
    std::vector<std::string> joined;
    for (const auto& line : lines) {
        CHECK(line.size() <= 400);
        std::istringstream words(line);
        std::string word;
        words >> word;
        CHECK(word == "save");
        while (words >> word)
            joined.push_back(word);
    }
    CHECK(joined == names);

    // A lone argument longer than a line still gets a line of its own
    const std::string long_name(450, 'v');
    CHECK(command_lines("print", {"a", long_name, "b"}) ==
          std::vector<std::string>{"print a", "print " + long_name, "print b"});
    CHECK(command_lines("save", {}).empty());
}

TEST_CASE("a reverse-mode device's gate current pairs igcs with its drain terminal", "[split][ngspice]")
{
    Scratch scratch("split_reverse");
    WorkingFolder working(scratch.root());
    Session session;
    session.load(read_text(tunnelling_cases() / "reverse_mode.sp"));

    // Solve with every quantity of the device and every source current saved
    const std::string path = "m1";
    std::vector<std::string> names{"vd#branch", "vg#branch", "vs#branch", "vb#branch"};
    const auto quantities = transistor_vectors({path});
    names.insert(names.end(), quantities.begin(), quantities.end());
    for (const auto& line : command_lines("save", names))
        session.command(line);
    REQUIRE(session.run("op").ok);
    const auto reading = read_transistor(session, path);
    const std::map<std::string, double> volts{{"vd", 0.05}, {"vg", 1.8}, {"vs", 0.75}, {"vb", 0}};
    double delivered = 0;
    for (const auto& [source, level] : volts) {
        const auto current = session.vector(source + "#branch");
        REQUIRE(current);
        delivered -= level * current->front();
    }

    // The pairing that the split uses, and the one with igcs and igcd exchanged
    auto swapped = reading;
    std::swap(swapped.igcs, swapped.igcd);
    const double paired = transistor_parts(reading).sum_w();
    const double exchanged = transistor_parts(swapped).sum_w();
    std::cout << "split: reverse mode vds " << reading.vds << " V, igcs " << reading.igcs << " A, igcd "
              << reading.igcd << " A, delivered " << delivered << " W, parts " << paired << " W ("
              << (paired - delivered) / delivered << "), exchanged " << exchanged << " W ("
              << (exchanged - delivered) / delivered << ")" << std::endl;
    REQUIRE(reading.vds < 0);
    REQUIRE(std::fabs(reading.igcs - reading.igcd) > 0.2 * reading.igcs);
    CHECK(std::fabs(paired - delivered) < 1e-5 * delivered);
    CHECK(std::fabs(exchanged - delivered) > 1e-4 * delivered);
}
