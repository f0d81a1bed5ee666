// Junction and channel current tests
#include "bench_support.h"
#include "support.h"

#include "measure/bench.h"
#include "measure/split.h"
#include "ngspice/session.h"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <cmath>
#include <iomanip>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

using namespace ugli;
using namespace bench_support;
using namespace test_support;
using Catch::Approx;

namespace {

const std::vector<std::string> diffusion{"ad", "as", "pd", "ps"};

// vntol of the bench's option line
const double node_tolerance_v = 1e-6;

std::filesystem::path junction_cases()
{
    return source_dir() / "tests" / "cases" / "junction";
}

std::string full_digits(double value)
{
    std::ostringstream text;
    text << std::setprecision(17) << value;
    return text.str();
}

}  // namespace

TEST_CASE("an nfet without diffusion geometry leaks 1e-14 A at its drain junction", "[split][ngspice]")
{
    Scratch scratch("junction_default");
    WorkingFolder working(scratch.root());
    Session session;
    // The model defaults are the subject, so the deck loads the kit's full section
    session.load(replace_once(read_text(junction_cases() / "nfet_junctions.sp"), "$PDK_ROOT",
                              default_pdk_root().string()));

    // Save every quantity of both devices and solve
    const std::string plain_path = "m.x1.msky130_fd_pr__nfet_01v8";
    const std::string drawn_path = "m.x2.msky130_fd_pr__nfet_01v8";
    for (const auto& line : command_lines("save", transistor_vectors({plain_path, drawn_path})))
        session.command(line);
    const auto outcome = session.run("op");
    REQUIRE(outcome.ok);

    const auto plain = read_transistor(session, plain_path);
    const auto drawn = read_transistor(session, drawn_path);
    std::cout << "junction: default diffusion ibd " << plain.ibd << " A, ibs " << plain.ibs << " A, vds " << plain.vds
              << " V" << std::endl;
    std::cout << "junction: drawn diffusion ibd " << drawn.ibd << " A, ibs " << drawn.ibs << " A, vds " << drawn.vds
              << " V" << std::endl;
    std::cout << "junction: drawn over default " << std::fabs(drawn.ibd) / std::fabs(plain.ibd) << std::endl;

    // BSIM4's default saturation current, plus gmin 1e-17 across 1.8 V
    CHECK(plain.vds == Approx(1.8).margin(node_tolerance_v));
    CHECK(std::fabs(plain.ibd) == Approx(1e-14).epsilon(0.01));
    CHECK(std::fabs(drawn.ibd) < 0.1 * std::fabs(plain.ibd));

    // Read the diffusion back as the bench does
    const auto plain_lines = session.query("show " + plain_path + " : ad as pd ps");
    const auto drawn_lines = session.query("show " + drawn_path + " : ad as pd ps");
    for (const auto& line : drawn_lines)
        std::cout << "junction: show " << line << std::endl;
    const auto plain_show = parse_show(plain_lines, plain_path, diffusion);
    const auto drawn_show = parse_show(drawn_lines, drawn_path, diffusion);
    std::cout << "junction: families " << plain_show.family << " and " << drawn_show.family << ", drawn ad "
              << drawn_show.values.at("ad") << " as " << drawn_show.values.at("as") << " pd "
              << drawn_show.values.at("pd") << " ps " << drawn_show.values.at("ps") << std::endl;
    CHECK(plain_show.family.rfind("BSIM4", 0) == 0);
    for (const auto& name : diffusion)
        CHECK(plain_show.values.at(name) == 0);
    CHECK(drawn_show.values.at("ad") == Approx(0.169e-12));
    CHECK(drawn_show.values.at("pd") == Approx(1.82e-6));
    CHECK(junction_geometry({plain_show}) == JunctionGeometry::Default);
    CHECK(junction_geometry({drawn_show}) == JunctionGeometry::Drawn);
    CHECK(junction_geometry({plain_show, drawn_show}) == JunctionGeometry::Mixed);
}

TEST_CASE("nand3_1 top NMOS with only A low carries the channel current of the device alone", "[split][ngspice]")
{
    LoadedCell loaded("junction_channel", "nand3_1");
    const double vdd = loaded.setup.vdd();
    CHECK(loaded.leakage.junction_geometry() == JunctionGeometry::Drawn);

    // Characterise !A&B&C, where X3 is the one OFF NMOS
    const auto vector = loaded.leakage.measure({{"A", false}, {"B", true}, {"C", true}});
    INFO("failure: " << vector.failure);
    REQUIRE(vector.ok);
    REQUIRE(vector.points.size() == 1);
    const auto& point = vector.points.front();
    std::cout << "junction: nand3_1 " << vector.when << " " << point.power_w << " W on reltol " << point.reltol
              << " abstol " << point.abstol << std::endl;
    const std::string top = "m.xdut.x3.msky130_fd_pr__nfet_01v8";
    REQUIRE(point.transistors.count(top) == 1);
    const auto& reading = point.transistors.at(top);
    const double channel = transistor_parts(reading).channel_a;

    // Node voltages from X3's reading: gate A and bulk VNB are at 0 V in this solve.
    // A reading holds the last Newton iterate, so it meets the node voltages only to within vntol.
    const double source_v = -reading.vbs;
    const double drain_v = reading.vds + source_v;
    std::cout << "junction: X3 vds " << full_digits(reading.vds) << " V, vgs " << full_digits(reading.vgs)
              << " V, vbs " << full_digits(reading.vbs) << " V" << std::endl;
    std::cout << "junction: V(Y) " << full_digits(drain_v) << " V, V(a_193_47) " << full_digits(source_v)
              << " V, X3 channel " << channel << " A, ibs " << reading.ibs << " A, ibd " << reading.ibd << " A"
              << std::endl;
    CHECK(reading.vgs == Approx(reading.vbs).margin(node_tolerance_v));
    CHECK(drain_v > 0.9 * vdd);
    CHECK(source_v < 0.1 * vdd);

    // X2 has its drain on a_193_47 and X1 (PMOS, read negated) its drain on Y and source on VPWR
    const auto& middle = point.transistors.at("m.xdut.x2.msky130_fd_pr__nfet_01v8");
    const auto& pull_up = point.transistors.at("m.xdut.x1.msky130_fd_pr__pfet_01v8_hvt");
    std::cout << "junction: V(a_193_47) by X2 " << full_digits(middle.vds - middle.vbs) << " V, V(Y) by X1 "
              << full_digits(vdd - pull_up.vds) << " V" << std::endl;
    CHECK(middle.vds - middle.vbs == Approx(source_v).margin(node_tolerance_v));
    CHECK(vdd - pull_up.vds == Approx(drain_v).margin(node_tolerance_v));

    // Run X3 alone at the same terminal voltages
    std::string deck = on_reduced_section(read_text(junction_cases() / "nfet_off.sp"), loaded.setup.catalogue.kit);
    deck = replace_once(deck, "DRAIN_VOLTS", full_digits(drain_v));
    deck = replace_once(deck, "SOURCE_VOLTS", full_digits(source_v));
    const auto output = run_standalone({with_full_digits(deck)}, loaded.scratch / "alone").front();
    const auto values = printed_values(output);
    const std::string alone = "@m.x3.msky130_fd_pr__nfet_01v8";
    const double source_current = printed(values, "vsource#branch");
    const double alone_id = printed(values, alone + "[id]");
    const double alone_ibs = printed(values, alone + "[ibs]");
    std::cout << "junction: alone vsource#branch " << source_current << " A, id " << alone_id << " A, ibs "
              << alone_ibs << " A, ibd " << printed(values, alone + "[ibd]") << " A, igisl "
              << printed(values, alone + "[igisl]") << " A, vds " << printed(values, alone + "[vds]") << " V, vbs "
              << printed(values, alone + "[vbs]") << " V" << std::endl;

    // The source node takes the channel current and the source junction's current from the bulk.
    // At vbs near -3e-10 V the junction carries about -3e-24 A, some 2e-11 of the channel current.
    const double corrected = source_current - alone_ibs;
    std::cout << "junction: channel " << channel << " A against source current less ibs " << corrected << " A ("
              << 100 * (channel - corrected) / corrected << "%)" << std::endl;
    CHECK(channel > 0);
    CHECK(channel == Approx(corrected).epsilon(0.02));

    // Every other OFF device, by its gate to source voltage, carries far less
    int off = 0;
    for (const auto& [path, other] : point.transistors) {
        if (path == top || std::fabs(other.vgs) > 0.5 * vdd)
            continue;
        ++off;
        const double other_channel = transistor_parts(other).channel_a;
        std::cout << "junction: OFF " << path << " vgs " << other.vgs << " V, vds " << other.vds << " V, channel "
                  << other_channel << " A, X3 over it " << std::fabs(channel) / std::fabs(other_channel) << std::endl;
        CHECK(std::fabs(channel) > 10 * std::fabs(other_channel));
    }
    CHECK(off == 2);
}

TEST_CASE("nand3_1 in the plain view has default junction geometry", "[split][ngspice]")
{
    LoadedCell loaded("junction_plain", "nand3_1", corner_name, "plain");
    const auto geometry = loaded.leakage.junction_geometry();
    std::cout << "junction: nand3_1 plain view " << junction_geometry_name(geometry) << ", families";
    for (const auto& family : loaded.leakage.model_families())
        std::cout << " " << family;
    std::cout << std::endl;
    CHECK(geometry == JunctionGeometry::Default);
}

TEST_CASE("nand3_1 in the extracted view has drawn junction geometry", "[split][ngspice]")
{
    LoadedCell loaded("junction_extracted", "nand3_1");
    const auto geometry = loaded.leakage.junction_geometry();
    std::cout << "junction: nand3_1 extracted view " << junction_geometry_name(geometry) << std::endl;
    CHECK(geometry == JunctionGeometry::Drawn);
}
