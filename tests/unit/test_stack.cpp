// Stack studies tests
#include "bench_support.h"
#include "support.h"

#include "measure/devices.h"
#include "measure/stack.h"
#include "ngspice/session.h"
#include "report/report.h"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <iostream>
#include <map>
#include <string>
#include <vector>

using namespace ugli;
using namespace bench_support;
using namespace test_support;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

SubthresholdModel lecture_model()
{
    return {0.1, 0.1, 0.066, 0.3, 1.0};
}

const std::string nfet = "sky130_fd_pr__nfet_01v8";
const std::string pfet = "sky130_fd_pr__pfet_01v8_hvt";

TransistorTerminals device(const std::string& name, const std::string& drain, const std::string& gate,
                           const std::string& source, const std::string& model)
{
    const bool n_type = model == nfet;
    return {"m.xdut." + name + ".m" + model, drain, gate, source, n_type ? "VNB" : "VPB", model};
}

// nand3_1's NMOS stack from Y to VGND, and nor4_1's PMOS stack from Y to VPWR, as the netlists connect them
std::vector<TransistorTerminals> nand3_nmos()
{
    return {device("x3", "Y", "A", "a_193_47", nfet), device("x2", "a_193_47", "B", "a_109_47", nfet),
            device("x5", "a_109_47", "C", "VGND", nfet)};
}

std::vector<TransistorTerminals> nor4_pmos()
{
    return {device("x6", "a_109_297", "D", "Y", pfet), device("x1", "a_191_297", "C", "a_109_297", pfet),
            device("x5", "a_297_297", "B", "a_191_297", pfet), device("x2", "VPWR", "A", "a_297_297", pfet)};
}

std::string references_text()
{
    return read_text(source_dir() / "data" / "stack_studies.toml");
}

std::string without_line(const std::string& text, const std::string& start)
{
    std::istringstream lines(text);
    std::string line, kept;
    while (std::getline(lines, line))
        if (line.rfind(start, 0) != 0)
            kept += line + "\n";
    return kept;
}

std::string replace_line(const std::string& text, const std::string& start, const std::string& with)
{
    std::istringstream lines(text);
    std::string line, kept;
    while (std::getline(lines, line))
        kept += (line.rfind(start, 0) == 0 ? with : line) + "\n";
    return kept;
}

// A sweep whose log current is exactly a line
std::vector<double> line_current(const std::vector<double>& bias, double at_zero_a, double decades_per_volt)
{
    std::vector<double> current;
    for (double volts : bias)
        current.push_back(at_zero_a * std::pow(10.0, decades_per_volt * volts));
    return current;
}

std::vector<double> grid(double from, double to, double step)
{
    std::vector<double> values;
    for (int index = 0; from + index * step <= to + 1e-12; ++index)
        values.push_back(from + index * step);
    return values;
}

}  // namespace

TEST_CASE("the lecture's 2-stack factor matches its closed form", "[stack]")
{
    // Two OFF devices under VDD. The lower one has vgs = 0, vds = Vx, vsb = 0 and the upper one
    // vgs = -Vx, vds = VDD - Vx, vsb = Vx. Equal exponents give eta (Vx - VDD) = -Vx (1 + eta + k_gamma),
    // so Vx = eta VDD / (1 + 2 eta + k_gamma) = 0.1 / 1.266 = 0.0789889 V, and the factor is
    // 10^(eta (Vx - VDD) / S) = 10^(0.0789889 - 1) = 10^-0.9210111 = 0.1199469.
    const auto solution = solve_stack(lecture_model(), {false, false});
    std::cout << "stack: 2-stack Vx " << solution.nodes_v.at(0) << " V, factor " << solution.factor << std::endl;
    REQUIRE(solution.nodes_v.size() == 1);
    CHECK(solution.off_devices == 2);
    CHECK(solution.nodes_v[0] == Approx(0.0789889).epsilon(1e-5));
    CHECK(solution.factor == Approx(0.1199469).epsilon(1e-5));

    // With eta's sign swapped in the upper device alone the node would be 0.1 / 1.066 and the factor 0.1241
    CHECK(std::fabs(solution.factor - 0.1241) > 0.003);
}

TEST_CASE("the lecture's other stacks match hand solutions", "[stack]")
{
    const auto model = lecture_model();

    // 100: the ON device at Y passes VDD - Vt = 0.7 V, so Vx (1 + 2 eta + k_gamma) = eta (VDD - Vt),
    // Vx = 0.07 / 1.266 = 0.0552923 V as the lecture prints, and 10^(0.0552923 - 1) = 0.1135775
    const auto top_on = solve_stack(model, {true, false, false});
    CHECK(top_on.nodes_v.at(0) == Approx(0.7));
    CHECK(top_on.nodes_v.at(1) == Approx(0.0552923).epsilon(1e-5));
    CHECK(top_on.factor == Approx(0.1135775).epsilon(1e-5));

    // 101: one OFF device from VDD - Vt to ground, 10^(-eta Vt / S) = 10^-0.3 = 0.5011872
    const auto middle_off = solve_stack(model, {true, false, true});
    CHECK(middle_off.factor == Approx(0.5011872).epsilon(1e-6));
    CHECK(middle_off.nodes_v.at(1) == 0);

    // 010: the middle ON device joins the nodes of a 2-stack
    const auto middle_on = solve_stack(model, {false, true, false});
    CHECK(middle_on.nodes_v.at(0) == Approx(0.0789889).epsilon(1e-5));
    CHECK(middle_on.nodes_v.at(1) == Approx(0.0789889).epsilon(1e-5));

    // 000: Vx = eta Vy / 1.266 and Vy (1.166 + 0.01 / 1.266) = 0.1, so Vy = 0.0851862 V,
    // Vx = 0.00672877 V and the factor 10^(0.00672877 - 1) = 0.1015614
    const auto three = solve_stack(model, {false, false, false});
    CHECK(three.nodes_v.at(0) == Approx(0.0851862).epsilon(1e-5));
    CHECK(three.nodes_v.at(1) == Approx(0.00672877).epsilon(1e-5));
    CHECK(three.factor == Approx(0.1015614).epsilon(1e-5));

    // 011: the one OFF device sees VDD and carries Ioff
    CHECK(solve_stack(model, {false, true, true}).factor == Approx(1.0));
    CHECK_THROWS_WITH(solve_stack(model, {true, true, true}), ContainsSubstring("every device"));
}

TEST_CASE("the lecture's model refuses a parameter outside its range", "[stack]")
{
    auto model = lecture_model();
    model.eta = 0;
    CHECK_THROWS_WITH(solve_stack(model, {false, false}), ContainsSubstring("eta"));
    model = lecture_model();
    model.swing_v = -0.1;
    CHECK_THROWS_WITH(solve_stack(model, {false, false}), ContainsSubstring("swing"));
    model = lecture_model();
    model.vt_v = 1.0;
    CHECK_THROWS_WITH(solve_stack(model, {false, false}), ContainsSubstring("Vt"));
    model = lecture_model();
    model.k_gamma = std::nan("");
    CHECK_THROWS_WITH(solve_stack(model, {false, false}), ContainsSubstring("k_gamma"));
}

TEST_CASE("the references file gives the lecture's model and figures", "[stack]")
{
    const auto references = read_stack_references(references_text(), "stack_studies.toml");
    CHECK(references.lecture.swing_v == 0.1);
    CHECK(references.lecture.eta == 0.1);
    CHECK(references.lecture.k_gamma == Approx(0.066));
    CHECK(references.lecture.vt_v == 0.3);
    CHECK(references.lecture.vdd_v == 1.0);
    CHECK(references.printed_factors.size() == 6);
    CHECK(references.printed_factors.at("000").text == "0.101");
    CHECK(references.printed_nodes.at("100").text == "0.05529");
    CHECK(references.paper_subthreshold_na.size() == 2);
    CHECK(references.paper_subthreshold_na.at("process 1").size() == 5);
}

TEST_CASE("a missing or garbled parameter of the lecture is refused by name", "[stack]")
{
    const std::string text = references_text();
    CHECK_THROWS_WITH(read_stack_references(without_line(text, "eta = 0.1"), "cut.toml"),
                      ContainsSubstring("gives no eta"));
    CHECK_THROWS_WITH(read_stack_references(replace_line(text, "eta = 0.1", "eta = \"0.1x\""), "garbled.toml"),
                      ContainsSubstring("eta as something other than a number"));
    CHECK_THROWS_WITH(read_stack_references(replace_line(text, "swing = 0.1", "swing = 0.1 0.2"), "broken.toml"),
                      ContainsSubstring("garbled"));
    CHECK_THROWS_WITH(read_stack_references(replace_line(text, "vt = 0.3", "vt = 1.3"), "range.toml"),
                      ContainsSubstring("Vt must lie between 0 and VDD"));
    CHECK_THROWS_WITH(read_stack_references(replace_line(text, "\"000\" = { printed", "\"000\" = { printed = \"0.1o1\", where = \"x\" }"),
                                            "figure.toml"),
                      ContainsSubstring("0.1o1"));
    CHECK_THROWS_WITH(load_stack_references((source_dir() / "tests" / "cases" / "stack" / "none.toml").string()),
                      ContainsSubstring("cannot read"));
}

TEST_CASE("a solved figure is compared with the lecture's to its printed digits", "[stack]")
{
    CHECK(against_printed(0.1199469, "0.1199") == "agrees to the printed digits");
    CHECK(against_printed(0.1135775, "0.1135") == "agrees to the printed digits");
    CHECK(against_printed(0.11361, "0.1135") != "agrees to the printed digits");
    CHECK(against_printed(0.11341, "0.1135") == "agrees to the printed digits");
    CHECK(against_printed(0.11339, "0.1135") != "agrees to the printed digits");
    CHECK_THROWS(against_printed(0.1, "0.1x"));
}

TEST_CASE("the OFF device nearest the rail is picked in NMOS and PMOS stacks", "[stack]")
{
    // NMOS: an ON device at the rail end, in the middle and at the far end
    const auto nmos = nand3_nmos();
    CHECK(rail_off_device(stack_states(nmos, true, {{"A", false}, {"B", false}, {"C", true}})) == 1);
    CHECK(rail_off_device(stack_states(nmos, true, {{"A", false}, {"B", true}, {"C", false}})) == 2);
    CHECK(rail_off_device(stack_states(nmos, true, {{"A", true}, {"B", false}, {"C", false}})) == 2);
    CHECK_THROWS(rail_off_device(stack_states(nmos, true, {{"A", true}, {"B", true}, {"C", true}})));

    // PMOS is ON with its gate low; A is the device at VPWR
    const auto pmos = nor4_pmos();
    CHECK(rail_off_device(stack_states(pmos, false, {{"A", false}, {"B", true}, {"C", true}, {"D", true}})) == 2);
    CHECK(rail_off_device(stack_states(pmos, false, {{"A", true}, {"B", true}, {"C", false}, {"D", true}})) == 3);
    CHECK(rail_off_device(stack_states(pmos, false, {{"A", true}, {"B", true}, {"C", true}, {"D", false}})) == 3);
    CHECK_THROWS_WITH(stack_states(pmos, false, {{"A", true}}), ContainsSubstring("does not drive"));
}

TEST_CASE("a measured stack takes the picked device's current and each node's junctions", "[stack]")
{
    // Distinct readings: the channel current falls down the stack, the nodes hold 90 and 20 mV
    const auto chain = nand3_nmos();
    std::map<std::string, TransistorReading> readings;
    TransistorReading top, middle, bottom;
    top.vds = 1.71, top.vbs = -0.09, top.id = 9e-15, top.ibs = -0.3e-15, top.ibd = -0.6e-15;
    middle.vds = 0.07, middle.vbs = -0.02, middle.id = 5e-15, middle.ibd = -0.25e-15, middle.ibs = -0.1e-15;
    bottom.vds = 0.02, bottom.vbs = 0, bottom.id = 4e-15, bottom.ibd = -0.05e-15;
    readings[chain[0].path] = top;
    readings[chain[1].path] = middle;
    readings[chain[2].path] = bottom;

    const std::map<std::string, bool> all_low{{"A", false}, {"B", false}, {"C", false}};
    const auto stack = measure_stack(chain, true, all_low, readings);
    CHECK(stack.picked == 2);
    CHECK(stack.channel_a == 4e-15);
    REQUIRE(stack.nodes_v.size() == 2);
    CHECK(stack.nodes_v[0] == Approx(0.09));
    CHECK(stack.nodes_v[1] == Approx(0.02));
    CHECK(stack.junction_a[0] == Approx(-0.3e-15 - 0.25e-15));
    CHECK(stack.junction_a[1] == Approx(-0.1e-15 - 0.05e-15));

    // With C ON the pick moves up to B, whose current is not the largest nor the least
    const auto upper = measure_stack(chain, true, {{"A", false}, {"B", false}, {"C", true}}, readings);
    CHECK(upper.picked == 1);
    CHECK(upper.channel_a == 5e-15);

    // A PMOS reads in the NMOS sense, so a junction current of -1e-16 is 1e-16 into its node
    const auto pmos = nor4_pmos();
    std::map<std::string, TransistorReading> pmos_readings;
    for (std::size_t index = 0; index < pmos.size(); ++index) {
        TransistorReading reading;
        reading.id = (index + 1) * 1e-16;
        reading.ibd = -1e-16;
        reading.ibs = -2e-16;
        reading.vbs = -0.01 * (index + 1);
        reading.vds = 0.5;
        pmos_readings[pmos[index].path] = reading;
    }
    const auto well = measure_stack(pmos, false, {{"A", true}, {"B", true}, {"C", true}, {"D", true}}, pmos_readings);
    CHECK(well.picked == 3);
    CHECK(well.channel_a == 4e-16);
    CHECK(well.junction_a[0] == Approx(3e-16));
    CHECK_THROWS_WITH(measure_stack(chain, true, all_low, {}), ContainsSubstring("no reading"));
}

TEST_CASE("the stack-depth rows hold their depth of OFF devices", "[stack]")
{
    const std::map<std::string, std::vector<TransistorTerminals>> nmos{
        {"inv_1", {device("x0", "Y", "A", "VGND", nfet)}},
        {"nand2_1", {device("x3", "Y", "A", "a_113_47", nfet), device("x2", "a_113_47", "B", "VGND", nfet)}},
        {"nand3_1", nand3_nmos()}};
    const std::map<std::string, std::vector<TransistorTerminals>> pmos{
        {"inv_1", {device("x1", "Y", "A", "VPWR", pfet)}}, {"nor4_1", nor4_pmos()}};
    const auto rows = depth_rows(nmos, pmos);
    REQUIRE(rows.size() == 8);
    CHECK(rows[2].cell == "nand3_1");
    CHECK(rows[2].depth == 3);
    CHECK(rows[3].cell == "inv_1");
    CHECK(rows[3].inputs.at("A"));

    // nor4_1's rows turn off the devices nearest VPWR first: A, then B, C and D
    CHECK(rows[4].inputs == std::map<std::string, bool>{{"A", true}, {"B", false}, {"C", false}, {"D", false}});
    CHECK(rows[5].inputs == std::map<std::string, bool>{{"A", true}, {"B", true}, {"C", false}, {"D", false}});
    CHECK(rows[7].inputs == std::map<std::string, bool>{{"A", true}, {"B", true}, {"C", true}, {"D", true}});

    // Two inputs high on the depth-3 row is refused, and so is one that leaves too many OFF
    DepthRow wrong{false, 3, "nor4_1", {{"A", true}, {"B", true}, {"C", false}, {"D", false}}};
    CHECK_THROWS_WITH(check_depth_row(wrong, nor4_pmos()), ContainsSubstring("leaves 2 OFF devices"));
    wrong.inputs = {{"A", true}, {"B", true}, {"C", true}, {"D", true}};
    CHECK_THROWS_WITH(check_depth_row(wrong, nor4_pmos()), ContainsSubstring("leaves 4 OFF devices"));
    DepthRow nmos_wrong{true, 2, "nand3_1", {{"A", false}, {"B", false}, {"C", false}}};
    CHECK_THROWS_WITH(check_depth_row(nmos_wrong, nand3_nmos()), ContainsSubstring("depth-2 row"));
}

TEST_CASE("a sweep fit recovers a set slope and refuses what it cannot fit", "[stack]")
{
    const auto bias = grid(-0.1, 0.2, 0.02);

    // 12 decades per volt is S = 83.33 mV per decade; eta and k_gamma scale with that S
    const auto swing = fit_sweep("swing", bias, line_current(bias, 1e-13, 12), -0.1, 0.2);
    CHECK(swing.value == Approx(1.0 / 12).epsilon(1e-9));
    CHECK(swing.points == 16);
    CHECK(swing.decades == Approx(3.6).epsilon(1e-9));
    CHECK(swing.worst_residual < 1e-9);
    CHECK(fit_sweep("eta", bias, line_current(bias, 1e-13, 0.6), -0.1, 0.2, 0.1).value == Approx(0.06));
    CHECK(fit_sweep("k_gamma", bias, line_current(bias, 1e-13, -2.0), -0.1, 0.2, 0.1).value == Approx(0.2));

    // Only the range's points count
    auto bent = line_current(bias, 1e-13, 12);
    bent.back() *= 100;
    CHECK(fit_sweep("swing", bias, bent, -0.1, 0.18).value == Approx(1.0 / 12).epsilon(1e-9));

    // The worst residual is the largest, whether the bent point comes first or last
    auto first = line_current(bias, 1e-13, 12);
    auto last = first;
    first.front() *= 1.2;
    last.back() *= 1.1;
    last[3] *= 1.3;
    const double first_worst = fit_sweep("swing", bias, first, -0.1, 0.2).worst_residual;
    const double last_worst = fit_sweep("swing", bias, last, -0.1, 0.2).worst_residual;
    CHECK(first_worst > 0.05);
    CHECK(last_worst > 0.08);
    CHECK(last_worst < 0.15);

    // A flat current, and a change just under and just over the least of 0.05 decades
    CHECK_THROWS_WITH(fit_sweep("swing", bias, std::vector<double>(bias.size(), 1e-13), -0.1, 0.2),
                      ContainsSubstring("cannot be fitted"));
    CHECK_THROWS_WITH(fit_sweep("eta", bias, line_current(bias, 1e-13, 0.049 / 0.3), -0.1, 0.2, 0.1),
                      ContainsSubstring("less than 0.05"));
    CHECK_NOTHROW(fit_sweep("eta", bias, line_current(bias, 1e-13, 0.051 / 0.3), -0.1, 0.2, 0.1));

    // Wrong sense, too few points, a current with no logarithm, a missing swing
    CHECK_THROWS_WITH(fit_sweep("swing", bias, line_current(bias, 1e-13, -12), -0.1, 0.2),
                      ContainsSubstring("falls along the vgs sweep"));
    CHECK_THROWS_WITH(fit_sweep("k_gamma", bias, line_current(bias, 1e-13, 2), -0.1, 0.2, 0.1),
                      ContainsSubstring("rises along the vsb sweep"));
    CHECK_THROWS_WITH(fit_sweep("swing", bias, line_current(bias, 1e-13, 12), 0.0, 0.03),
                      ContainsSubstring("a fit needs three"));
    auto negative = line_current(bias, 1e-13, 12);
    negative[3] = -1e-15;
    CHECK_THROWS_WITH(fit_sweep("swing", bias, negative, -0.1, 0.2), ContainsSubstring("no logarithm"));
    CHECK_THROWS_WITH(fit_sweep("eta", bias, line_current(bias, 1e-13, 1), -0.1, 0.2), ContainsSubstring("needs the swing"));
    CHECK_THROWS(fit_sweep("vth", bias, line_current(bias, 1e-13, 1), -0.1, 0.2));
}

TEST_CASE("the sweeps recover the swing and DIBL set in our own BSIM4 cards", "[stack][ngspice]")
{
    Scratch scratch("stack_cards");
    WorkingFolder working(scratch.root());
    const auto cases = source_dir() / "tests" / "cases" / "stack";

    // The cards' comments work S = 0.083376 V per decade and eta = 0.078424 by hand
    DeviceContext context;
    context.corner = {"card_27C_1v80", "", 1.8, 27.0};
    context.models_line = ".include " + (cases / "bsim4_swing_dibl.lib").string();
    context.base_dir = cases;
    context.run_dir = scratch / "run";
    Session session;
    context.session = &session;
    DeviceBench bench(context, {{"nswing", true, 1, 1, false, "card"}, {"pswing", false, 1, 1, false, "card"}});

    for (std::size_t index = 0; index < bench.devices().size(); ++index) {
        const auto parameters = bench.measure(index);
        INFO(bench.devices()[index].model << ": " << parameters.failure);
        REQUIRE(parameters.ok);
        std::cout << "stack: " << bench.devices()[index].model << " S " << parameters.swing.value << " V/decade ("
                  << 100 * (parameters.swing.value / 0.083376 - 1) << "%), eta " << parameters.eta.value << " ("
                  << 100 * (parameters.eta.value / 0.078424 - 1) << "%), k_gamma " << parameters.k_gamma.value
                  << ", Ioff " << parameters.ioff_a << " A, worst residuals " << parameters.swing.worst_residual
                  << ", " << parameters.eta.worst_residual << ", " << parameters.k_gamma.worst_residual << std::endl;
        CHECK(parameters.swing.value == Approx(0.083376).epsilon(0.05));
        CHECK(parameters.eta.value == Approx(0.078424).epsilon(0.05));

        // k1 alone shifts vth by 0.5 (sqrt(0.820996 + 0.2) - sqrt(0.820996)) = 0.05218 V at vsb = 0.2 V,
        // a chord of 0.2609 V per V, which k_gamma follows as the lecture's model reads it
        CHECK(parameters.k_gamma.value == Approx(0.2609).epsilon(0.05));
        CHECK(parameters.ioff_a > 0);
    }
    CHECK(session.circuit_loads() == 1);
    CHECK(bench.sweeps() == 6);
}

TEST_CASE("the kit's stack devices are read from the netlist at one size per stack", "[stack]")
{
    const auto catalogue = load_catalogue(source_dir() / "data", "sky130A", default_pdk_root());
    const auto sizes = stack_device_sizes(catalogue.kit);
    REQUIRE(sizes.size() == 2);
    CHECK(sizes[0].model == nfet);
    CHECK(sizes[0].n_type);
    CHECK(sizes[0].w_um == Approx(0.65));
    CHECK(sizes[0].l_um == Approx(0.15));
    CHECK(sizes[1].model == pfet);
    CHECK(!sizes[1].n_type);
    CHECK(sizes[1].w_um == Approx(1.0));
}

TEST_CASE("nand3_1's stack nodes and junctions balance each device's channel current", "[stack][ngspice]")
{
    // Current into each intermediate node from the device above, less the device below, plus the
    // junctions' current into it, must be zero; GIDL and gate current at these nodes are far smaller
    LoadedCell loaded("stack_nand3", "nand3_1");
    const std::map<std::string, bool> all_low{{"A", false}, {"B", false}, {"C", false}};
    const auto vector = loaded.leakage.measure(all_low);
    INFO(vector.failure);
    REQUIRE(vector.ok);
    const auto& point = vector.points.front();
    const auto chain = stack_chain(loaded.fixture.terminals(), "Y", "VGND", true);
    const auto stack = measure_stack(chain, true, all_low, point.transistors);
    for (std::size_t node = 0; node < stack.nodes_v.size(); ++node) {
        const double above = point.transistors.at(chain[node].path).id;
        const double below = point.transistors.at(chain[node + 1].path).id;
        std::cout << "stack: nand3_1 node " << node << " at " << stack.nodes_v[node] << " V, " << above
                  << " A in, " << below << " A out, junctions " << stack.junction_a[node] << " A" << std::endl;
        CHECK(above + stack.junction_a[node] == Approx(below).epsilon(0.01));
        CHECK(stack.nodes_v[node] > 0);
    }
    CHECK(stack.channel_a == point.transistors.at(chain.back().path).id);
}

TEST_CASE("nor4_1's PMOS stack gains the well's current at every node", "[stack][ngspice]")
{
    LoadedCell loaded("stack_nor4", "nor4_1");
    const std::map<std::string, bool> all_high{{"A", true}, {"B", true}, {"C", true}, {"D", true}};
    const auto vector = loaded.leakage.measure(all_high);
    INFO(vector.failure);
    REQUIRE(vector.ok);
    const auto& point = vector.points.front();
    const auto chain = stack_chain(loaded.fixture.terminals(), "Y", "VPWR", false);
    REQUIRE(chain.size() == 4);
    const auto stack = measure_stack(chain, false, all_high, point.transistors);
    CHECK(stack.picked == 3);

    // Channel current flows from VPWR down to Y, so the device below takes the one above and the node's junctions
    for (std::size_t node = 0; node < stack.nodes_v.size(); ++node) {
        const double toward_y = point.transistors.at(chain[node].path).id;
        const double toward_rail = point.transistors.at(chain[node + 1].path).id;
        std::cout << "stack: nor4_1 node " << node << " at " << stack.nodes_v[node] << " V below VPWR, "
                  << toward_rail << " A in, " << toward_y << " A out, junctions " << stack.junction_a[node] << " A"
                  << std::endl;
        CHECK(stack.junction_a[node] > 0);
        CHECK(toward_rail + stack.junction_a[node] == Approx(toward_y).epsilon(0.01));
    }
    CHECK(stack.channel_a < point.transistors.at(chain.front().path).id);
}

namespace {

// Every vector of a cell with one point whose transistors all read distinct currents
CellResult fabricated_cell(const std::string& name, const std::vector<std::string>& inputs,
                           const std::vector<TransistorTerminals>& transistors, const std::string& geometry)
{
    CellResult cell;
    cell.cell = name;
    cell.output = "Y";
    cell.transistors = transistors;
    cell.junction_geometry = geometry;
    const int count = 1 << inputs.size();
    for (int code = 0; code < count; ++code) {
        LeakageVector vector;
        for (std::size_t index = 0; index < inputs.size(); ++index) {
            const bool high = code & (1 << (inputs.size() - 1 - index));
            vector.inputs[inputs[index]] = high;
            vector.when += (index ? "&" : "") + std::string(high ? "" : "!") + inputs[index];
        }
        LeakagePoint point;
        point.ok = true;
        point.power_w = 1.8e-14 * (code + 1);
        point.split = {0.9 * point.power_w, 0.1 * point.power_w, 0, 0, point.power_w, false, true, true, ""};
        for (std::size_t index = 0; index < transistors.size(); ++index) {
            TransistorReading reading;
            reading.id = 1e-15 * (index + 1) * (code + 1);
            reading.vds = 0.5;
            reading.vbs = -0.01 * (index + 1);
            reading.ibd = -1e-17;
            reading.ibs = -2e-17;
            point.transistors[transistors[index].path] = reading;
        }
        vector.points = {point};
        vector.power_w = point.power_w;
        vector.ok = true;
        cell.leakage.push_back(vector);
    }
    return cell;
}

// The four stack cells of one view, as their netlists connect them
CornerResults stack_results(const std::string& view)
{
    CornerResults results;
    results.manifest.view = view;
    results.manifest.corner = "tt_025C_1v80";
    results.manifest.vdd = 1.8;
    results.manifest.ngspice_version = "ngspice-45";
    results.manifest.run = "test_stack " + view;
    results.manifest.model_digests["all model files"] = "models";
    const std::string geometry = view == "plain" ? "default" : "drawn";
    results.cells.push_back(fabricated_cell(
        "inv_1", {"A"}, {device("x0", "VGND", "A", "Y", nfet), device("x1", "VPWR", "A", "Y", pfet)}, geometry));
    results.cells.push_back(fabricated_cell(
        "nand2_1", {"A", "B"},
        {device("x0", "Y", "A", "VPWR", pfet), device("x1", "VPWR", "B", "Y", pfet),
         device("x2", "VGND", "B", "a_113_47", nfet), device("x3", "a_113_47", "A", "Y", nfet)},
        geometry));
    auto nand3 = nand3_nmos();
    nand3.push_back(device("x0", "VPWR", "B", "Y", pfet));
    nand3.push_back(device("x1", "Y", "A", "VPWR", pfet));
    nand3.push_back(device("x4", "Y", "C", "VPWR", pfet));
    results.cells.push_back(fabricated_cell("nand3_1", {"A", "B", "C"}, nand3, geometry));
    auto nor4 = nor4_pmos();
    for (const auto& [name, gate] : std::vector<std::pair<std::string, std::string>>{
             {"x0", "B"}, {"x3", "C"}, {"x4", "D"}, {"x7", "A"}})
        nor4.push_back(device(name, "Y", gate, "VGND", nfet));
    results.cells.push_back(fabricated_cell("nor4_1", {"A", "B", "C", "D"}, nor4, geometry));
    return results;
}

// Scale the channel current of nand3_1's device at VGND in one vector
void scale_rail_device(CornerResults& results, const std::string& when, double factor)
{
    for (auto& cell : results.cells)
        if (cell.cell == "nand3_1")
            for (auto& vector : cell.leakage)
                if (vector.when == when)
                    vector.points.front().transistors.at(nand3_nmos().back().path).id *= factor;
}

DeviceStudy device_study()
{
    DeviceStudy study;
    study.corner = "tt_025C_1v80";
    study.vdd = 1.8;
    study.run = "test_stack devices";
    study.model_digests["all model files"] = "models";
    DeviceParameters parameters;
    parameters.device = {nfet, true, 0.65, 0.15, true, "nand3_1's NMOS stack"};
    parameters.ioff_a = 1.1e-13;
    parameters.vth_v = 0.77;
    parameters.swing.value = 0.0886;
    parameters.eta.value = 0.052;
    parameters.k_gamma.value = 0.235;
    parameters.ok = true;
    study.devices.push_back(parameters);
    return study;
}

}  // namespace

TEST_CASE("the stack studies section gives the lecture, the ratios and the depth table in both views", "[stack]")
{
    const auto references = read_stack_references(references_text(), "stack_studies.toml");
    const auto extracted = stack_results("extracted");
    const auto plain = stack_results("plain");
    const auto study = device_study();
    const std::string text = stack_studies(extracted, &plain, &study, &references);
    std::cout << text << std::endl;

    CHECK_THAT(text, ContainsSubstring("### The lecture's model with its own parameters"));
    CHECK_THAT(text, ContainsSubstring("| 001 | 2 | 0.07899 | 0 | none | 0.1199 | 0.1199 (the slide at 14:31) | agrees"));
    CHECK_THAT(text, ContainsSubstring("### sky130's own parameters"));
    CHECK_THAT(text, ContainsSubstring("### nand3_1 against the lecture"));
    CHECK_THAT(text, ContainsSubstring("### The paper's stack-depth table"));
    CHECK_THAT(text, ContainsSubstring("#### extracted view"));
    CHECK_THAT(text, ContainsSubstring("#### plain view"));
    CHECK_THAT(text, ContainsSubstring("| PMOS | 3 | nor4_1 A&B&C&!D |"));
    CHECK_THAT(text, ContainsSubstring("The two views' ratios lie within 20% of each other for every vector."));

    // 000's ratio is C's current over A's in 011: 3e-15 * 1 over 1e-15 * 4
    CHECK_THAT(text, ContainsSubstring("| 000 | !A&!B&!C | C | 0.75 | 0.75 |"));
}

TEST_CASE("views whose ratios lie more than 20% apart get a sentence with the cause", "[stack]")
{
    const auto references = read_stack_references(references_text(), "stack_studies.toml");
    const auto extracted = stack_results("extracted");
    const auto study = device_study();

    // 19% apart is within the 20%, 21% is past it
    auto inside = stack_results("plain");
    scale_rail_device(inside, "!A&!B&!C", 0.81);
    const std::string near = stack_studies(extracted, &inside, &study, &references);
    CHECK_THAT(near, !ContainsSubstring("For 000"));
    CHECK_THAT(near, ContainsSubstring("lie within 20%"));

    auto past = stack_results("plain");
    scale_rail_device(past, "!A&!B&!C", 0.79);
    const std::string far = stack_studies(extracted, &past, &study, &references);
    CHECK_THAT(far, ContainsSubstring("For 000 (!A&!B&!C) the plain view's ratio is 0.5925 against 0.75"));
    CHECK_THAT(far, ContainsSubstring("BSIM4 gives each junction 1e-14 A"));

    // The same miss the other way round
    auto high = stack_results("plain");
    scale_rail_device(high, "!A&!B&!C", 1.21);
    CHECK_THAT(stack_studies(extracted, &high, &study, &references), ContainsSubstring("For 000"));
}

TEST_CASE("the stack studies refuse sweeps and views that do not belong to the results", "[stack]")
{
    const auto references = read_stack_references(references_text(), "stack_studies.toml");
    const auto extracted = stack_results("extracted");
    const auto plain = stack_results("plain");

    auto other_corner = device_study();
    other_corner.corner = "ff_n40C_1v95";
    CHECK_THROWS_WITH(stack_studies(extracted, &plain, &other_corner, &references), ContainsSubstring("corner"));
    auto other_models = device_study();
    other_models.model_digests["all model files"] = "other";
    CHECK_THROWS_WITH(stack_studies(extracted, &plain, &other_models, &references),
                      ContainsSubstring("other model files"));
    const auto study = device_study();
    CHECK_THROWS_WITH(stack_studies(extracted, &extracted, &study, &references), ContainsSubstring("same view"));
    CHECK_THROWS(stack_studies(extracted, &plain, &study, nullptr));

    // Without the other view or the sweeps the section says what it lacks
    const std::string alone = stack_studies(extracted, nullptr, nullptr, &references);
    CHECK_THAT(alone, ContainsSubstring("no other view was given"));
    CHECK_THAT(alone, ContainsSubstring("No device sweeps were given"));
}
