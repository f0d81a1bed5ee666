// Index list tests
#include "bench_support.h"
#include "support.h"

#include "kit/catalogue.h"
#include "kit/index_lists.h"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cstring>
#include <iostream>
#include <sstream>

using namespace ugli;
using namespace test_support;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

const std::string prefix = "sky130_fd_sc_hd__";

// The command line named in the two-cell case's comment
const std::string case_command = "write_index_lists in test_index_lists.cpp from two_cells.lib with "
                                 "einvp_1:A:slew:0.0301 and nand2_1:B:load:0.002";
const std::vector<std::string> case_points = {"einvp_1:A:slew:0.0301", "nand2_1:B:load:0.002"};

std::filesystem::path cases()
{
    return source_dir() / "tests" / "cases" / "index_lists";
}

const Cell nand2 = make_cell("nand2_1", {"A", "B"}, "Y");
const Cell einvp = make_cell("einvp_1", {"A", "TE"}, "Z", "(!TE)");

void require_kit_refused(const std::string& file, const std::vector<Cell>& cells,
                         const std::vector<std::string>& named)
{
    INFO("case " << file);
    std::vector<std::string> expected = named;
    expected.push_back(file);
    require_input_error("index lists: " + file, [&] { read_kit_index_lists(cases() / file, prefix, cells); },
                        expected);
}

void require_committed_refused(const std::filesystem::path& file, std::vector<std::string> named)
{
    named.push_back(file.filename().string());
    require_input_error("index lists: " + file.filename().string(), [&] { read_index_lists(file); }, named);
}

// A variant of the committed case in a scratch folder
std::filesystem::path committed_variant(const Scratch& scratch, const std::string& from, const std::string& to)
{
    const auto path = scratch / "variant.toml";
    write_text(path, replace_once(read_text(cases() / "two_cells.toml"), from, to));
    return path;
}

bool same_bits(const std::vector<double>& left, const std::vector<double>& right)
{
    return left.size() == right.size() &&
           std::memcmp(left.data(), right.data(), left.size() * sizeof(double)) == 0;
}

bool same_bits(const IndexLists& left, const IndexLists& right)
{
    if (left.arcs.size() != right.arcs.size() || left.kit_liberty != right.kit_liberty)
        return false;
    for (std::size_t i = 0; i < left.arcs.size(); ++i) {
        const auto& a = left.arcs[i];
        const auto& b = right.arcs[i];
        if (a.name() != b.name() || !same_bits(a.slews_ns, b.slews_ns) || !same_bits(a.loads_pf, b.loads_pf) ||
            !same_bits(a.added_slews_ns, b.added_slews_ns) || !same_bits(a.added_loads_pf, b.added_loads_pf) ||
            std::memcmp(&a.kit_z_pf, &b.kit_z_pf, sizeof(double)) != 0)
            return false;
    }
    return true;
}

void require_point_refused(const IndexLists& lists, const std::string& point, const std::string& named)
{
    try {
        add_points(lists, {point});
        FAIL("point " << point << " added without error");
    } catch (const InputError& error) {
        std::cout << "index lists: point " << point << " refused: " << error.what() << std::endl;
        CHECK_THAT(error.what(), ContainsSubstring(point));
        CHECK_THAT(error.what(), ContainsSubstring(named));
    }
}

}  // namespace

TEST_CASE("index lists of the two-cell case", "[index_lists]")
{
    const auto lists = read_kit_index_lists(cases() / "two_cells.lib", prefix, {nand2, einvp});
    CHECK(lists.kit_liberty == "tests/cases/index_lists/two_cells.lib");
    REQUIRE(lists.arcs.size() == 3);
    const std::vector<double> slews = {0.01, 0.0230506, 0.0531329};

    SECTION("static arcs")
    {
        for (const std::string pin : {"A", "B"}) {
            const auto& arc = lists.arc("nand2_1", pin);
            INFO("arc " << arc.name());
            CHECK(arc.output == "Y");
            CHECK(arc.slews_ns == slews);
            CHECK(arc.loads_pf == std::vector<double>{0.0005, 0.00131655, 0.00346659});
            CHECK(arc.kit_z_pf == 0);
            CHECK_FALSE(arc.three_state());
            CHECK(arc.added_slews_ns.empty());
            CHECK(arc.added_loads_pf.empty());
            CHECK(arc.external_loads_pf() == arc.loads_pf);
        }
    }
    SECTION("three-state arc without its enable")
    {
        const auto& arc = lists.arc("einvp_1", "A");
        CHECK(arc.name() == "einvp_1 A to Z");
        CHECK(arc.slews_ns == slews);
        CHECK(arc.loads_pf == std::vector<double>{0.0024256, 0.00308298, 0.00460466});
        CHECK(arc.kit_z_pf == 0.001926);
        CHECK(arc.three_state());
        CHECK(arc.external_loads_pf().front() == Approx(0.0024256 - 0.001926).epsilon(1e-12));
        CHECK_THROWS_AS(lists.arc("einvp_1", "TE"), InputError);
    }
}

TEST_CASE("data pins leave out the three-state enable", "[index_lists]")
{
    CHECK(data_pins(nand2) == std::vector<std::string>{"A", "B"});
    CHECK(data_pins(einvp) == std::vector<std::string>{"A"});
    CHECK(data_pins(make_cell("ebufn_2", {"A", "TE_B"}, "Z", "(TE_B)")) == std::vector<std::string>{"A"});
    CHECK_THROWS_AS(data_pins(make_cell("einvp_1", {"A", "TE"}, "Z", "(!EN)")), InputError);
}

TEST_CASE("a missing arc or cell in the kit's Liberty is refused", "[index_lists]")
{
    SECTION("missing arc")
    {
        require_kit_refused("missing_arc.lib", {nand2}, {"nand2_1", "arc B to Y", "no combinational timing group"});
    }
    SECTION("missing cell")
    {
        require_kit_refused("two_cells.lib", {nand2, make_cell("inv_1", {"A"}, "Y")}, {"sky130_fd_sc_hd__inv_1"});
    }
    SECTION("missing output pin")
    {
        require_kit_refused("two_cells.lib", {make_cell("nand2_1", {"A", "B"}, "X")}, {"nand2_1", "no pin X"});
    }
}

TEST_CASE("a garbled list in the kit's Liberty is refused", "[index_lists]")
{
    require_kit_refused("garbled_list.lib", {einvp}, {"einvp_1", "arc A to Z", "cell_rise index_1", "\"abc\""});
}

TEST_CASE("lists that differ between the four tables are refused", "[index_lists]")
{
    require_kit_refused("differing_lists.lib", {nand2},
                        {"nand2_1", "arc B to Y", "fall_transition index_2 differs from cell_rise index_2"});
}

TEST_CASE("a list that is not ascending is refused", "[index_lists]")
{
    require_kit_refused("descending_list.lib", {nand2}, {"nand2_1", "arc A to Y", "index_1 is not ascending"});
}

TEST_CASE("the committed lists round-trip bit for bit", "[index_lists]")
{
    const Scratch scratch("index_lists");
    const auto from_kit =
        add_points(read_kit_index_lists(cases() / "two_cells.lib", prefix, {nand2, einvp}), case_points);

    SECTION("written from the kit's lists")
    {
        const auto out = scratch / "from_kit.toml";
        write_index_lists(from_kit, out, case_command);
        CHECK(read_text(out) == read_text(cases() / "two_cells.toml"));
    }
    SECTION("read back and written again")
    {
        const auto committed = read_index_lists(cases() / "two_cells.toml");
        CHECK(same_bits(committed, from_kit));
        const auto out = scratch / "again.toml";
        write_index_lists(committed, out, case_command);
        CHECK(read_text(out) == read_text(cases() / "two_cells.toml"));
        CHECK(same_bits(read_index_lists(out), from_kit));
    }
}

TEST_CASE("a missing arc in the committed lists is refused by name", "[index_lists]")
{
    const Scratch scratch("index_lists");
    const auto text = read_text(cases() / "two_cells.toml");
    const auto begin = text.find("[[arc]]\ncell = \"nand2_1\"\npin = \"B\"");
    REQUIRE(begin != std::string::npos);
    const auto end = text.find("[[arc]]", begin + 1);
    REQUIRE(end != std::string::npos);
    const auto path = scratch / "without_nand2_1_B.toml";
    write_text(path, text.substr(0, begin) + text.substr(end));

    const auto lists = read_index_lists(path);
    CHECK(lists.arcs.size() == 2);
    try {
        lists.arc("nand2_1", "B");
        FAIL("missing arc found");
    } catch (const InputError& error) {
        std::cout << "index lists: " << error.what() << std::endl;
        CHECK_THAT(error.what(), ContainsSubstring("nand2_1 pin B"));
        CHECK_THAT(error.what(), ContainsSubstring(path.string()));
    }
}

TEST_CASE("a missing or garbled committed list is refused", "[index_lists]")
{
    const Scratch scratch("index_lists");
    SECTION("garbled list")
    {
        require_committed_refused(committed_variant(scratch, "slews_ns = [0.01, 0.0230506, 0.0301,",
                                                    "slews_ns = [0.01, \"abc\", 0.0301,"),
                                  {"einvp_1 A to Z", "slews_ns"});
    }
    SECTION("missing list")
    {
        require_committed_refused(committed_variant(scratch, "loads_pf = [0.0024256", "load = [0.0024256"),
                                  {"einvp_1 A to Z", "loads_pf"});
    }
    SECTION("descending list")
    {
        require_committed_refused(committed_variant(scratch, "slews_ns = [0.01, 0.0230506, 0.0301,",
                                                    "slews_ns = [0.01, 0.0301, 0.0230506,"),
                                  {"einvp_1 A to Z", "not ascending"});
    }
    SECTION("added point missing from its list")
    {
        require_committed_refused(committed_variant(scratch, "added_slews_ns = [0.0301]", "added_slews_ns = [0.0302]"),
                                  {"einvp_1 A to Z", "0.0302"});
    }
    SECTION("garbled TOML")
    {
        require_committed_refused(committed_variant(scratch, "[[arc]]", "[[arc]"), {"garbled"});
    }
    SECTION("missing file")
    {
        require_committed_refused(scratch / "absent.toml", {"make index-lists"});
    }
}

TEST_CASE("added points go in order and are recorded", "[index_lists]")
{
    const auto lists = read_kit_index_lists(cases() / "two_cells.lib", prefix, {nand2, einvp});

    SECTION("midpoints")
    {
        const auto added = add_points(lists, {"einvp_1:A:slew:0.0380918", "nand2_1:A:load:0.0024", "nand2_1:A:load:0.001"});
        const auto& einvp_a = added.arc("einvp_1", "A");
        CHECK(einvp_a.slews_ns == std::vector<double>{0.01, 0.0230506, 0.0380918, 0.0531329});
        CHECK(einvp_a.added_slews_ns == std::vector<double>{0.0380918});
        CHECK(einvp_a.loads_pf == lists.arc("einvp_1", "A").loads_pf);
        const auto& nand_a = added.arc("nand2_1", "A");
        CHECK(nand_a.loads_pf == std::vector<double>{0.0005, 0.001, 0.00131655, 0.0024, 0.00346659});
        CHECK(nand_a.added_loads_pf == std::vector<double>{0.001, 0.0024});
        CHECK(added.arc("nand2_1", "B").loads_pf == lists.arc("nand2_1", "B").loads_pf);
    }
    SECTION("refused points")
    {
        require_point_refused(lists, "einvp_1:A:slew:1.07537", "outside the list's range");
        require_point_refused(lists, "einvp_1:A:slew:0.005", "outside the list's range");
        require_point_refused(lists, "nand2_1:B:load:0.0005", "outside the list's range");
        require_point_refused(lists, "nand2_1:B:load:0.00131655", "already in the list");
        require_point_refused(lists, "einvp_1:TE:slew:0.02", "names no arc");
        require_point_refused(lists, "nand3_1:B:load:0.0123", "names no arc");
        require_point_refused(lists, "nand2_1:B:cap:0.001", "axis");
        require_point_refused(lists, "nand2_1:B:load:abc", "not a number");
        require_point_refused(lists, "nand2_1:B:0.001", "CELL:PIN");
        require_point_refused(add_points(lists, {"nand2_1:B:load:0.001"}), "nand2_1:B:load:0.001",
                              "already in the list");
    }
}

TEST_CASE("a written Z above the kit's first index keeps the kit's external load", "[index_lists][r16]")
{
    ArcIndex arc;
    arc.cell = "einvp_1";
    arc.pin = "A";
    arc.output = "Z";
    arc.slews_ns = {0.01, 0.0230506};
    arc.loads_pf = {0.0024256, 0.00308298};
    arc.kit_z_pf = 0.001926;
    const double written_z = 0.0028;

    SECTION("written index")
    {
        const auto written = arc.written_loads_pf(written_z);
        REQUIRE(written.size() == 2);
        std::cout << "index lists: einvp_1 first written index " << written.front() * 1e3 << " fF" << std::endl;
        CHECK(written.front() == Approx(0.0032996).epsilon(1e-9));
        CHECK(written[1] == Approx(0.00308298 - 0.001926 + 0.0028).epsilon(1e-9));

        // The kit's capacitance attribute is rounded, so its external load is 0.4996 fF against a 0.5 fF grid
        const double external = written.front() - written_z;
        CHECK(external > 0);
        CHECK(external == Approx(0.0024256 - 0.001926).epsilon(1e-9));
        CHECK(external == Approx(0.0005).margin(1e-6));
        CHECK(arc.external_loads_pf().front() == Approx(external).epsilon(1e-12));
    }
    SECTION("external load that is not positive")
    {
        arc.loads_pf = {0.0019, 0.00308298};
        try {
            arc.external_loads_pf();
            FAIL("a load below the kit's Z passed");
        } catch (const InputError& error) {
            std::cout << "index lists: " << error.what() << std::endl;
            CHECK_THAT(error.what(), ContainsSubstring("einvp_1 A to Z"));
        }
        CHECK_THROWS_AS(arc.written_loads_pf(written_z), InputError);
        arc.loads_pf = {0.001926, 0.00308298};
        CHECK_THROWS_AS(arc.external_loads_pf(), InputError);
    }
    SECTION("static arc")
    {
        ArcIndex plain = arc;
        plain.kit_z_pf = 0;
        CHECK(plain.written_loads_pf(0) == plain.loads_pf);
        CHECK_THROWS(plain.written_loads_pf(written_z));
    }
}

TEST_CASE("the committed data/index_lists.toml holds every data arc of the catalogue", "[index_lists]")
{
    const auto committed = source_dir() / "data" / "index_lists.toml";
    const auto lists = read_index_lists(committed);
    const auto catalogue = load_catalogue(source_dir() / "data", "sky130A", default_pdk_root());
    CHECK(lists.kit_liberty == portable_path(catalogue.kit.liberty, default_pdk_root()));

    SECTION("arcs, list sizes and kit Z")
    {
        std::size_t expected = 0;
        for (const auto& name : catalogue.cell_order) {
            const Cell& cell = catalogue.cell(name);
            for (const auto& pin : data_pins(cell)) {
                ++expected;
                const auto& arc = lists.arc(name, pin);
                INFO("arc " << arc.name());
                CHECK(arc.output == cell.output);
                CHECK(arc.slews_ns.size() - arc.added_slews_ns.size() == 7);
                CHECK(arc.loads_pf.size() - arc.added_loads_pf.size() == 7);
                CHECK(arc.three_state() == cell.is_three_state());
                if (cell.is_three_state())
                    CHECK(arc.external_loads_pf().front() == Approx(0.0005).epsilon(1e-3));
            }
        }
        std::cout << "index lists: " << lists.arcs.size() << " arcs in " << committed.string() << std::endl;
        CHECK(expected == 19);
        CHECK(lists.arcs.size() == expected);
        CHECK(lists.arc("einvp_1", "A").kit_z_pf == 0.001926);
    }
}

TEST_CASE("ugli index-lists names every added point in its command line", "[index_lists][cli]")
{
    const Scratch scratch("index_lists");
    const auto out = scratch / "index_lists.toml";
    const std::string command = bench_support::quoted(UGLI_BINARY) + " index-lists --kit sky130A --out " +
                                bench_support::quoted(out);
    const std::string points = " --add einvp_1:A:slew:1.07537 --add nand3_1:B:load:0.0123";

    SECTION("written")
    {
        std::cout << "index lists: " << command + points << std::endl;
        const auto outcome = bench_support::run_command(command + points);
        INFO(outcome.output);
        REQUIRE(outcome.status == 0);
        const auto text = read_text(out);
        CHECK(text.rfind("# Generated file, written by ugli index-lists --kit sky130A --out " + out.string() + points +
                             "\n",
                         0) == 0);
        CHECK_THAT(text, ContainsSubstring("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/"
                                           "sky130_fd_sc_hd__tt_025C_1v80.lib"));
        const auto lists = read_index_lists(out);
        CHECK(lists.arc("einvp_1", "A").added_slews_ns == std::vector<double>{1.07537});
        CHECK(lists.arc("nand3_1", "B").added_loads_pf == std::vector<double>{0.0123});
        CHECK(lists.arc("nand3_1", "B").loads_pf.size() == 8);
    }
    SECTION("refused point")
    {
        const auto outcome = bench_support::run_command(command + " --add einvp_1:A:slew:2.5");
        INFO(outcome.output);
        CHECK(outcome.status == 2);
        CHECK_THAT(outcome.output, ContainsSubstring("einvp_1:A:slew:2.5"));
        CHECK_FALSE(std::filesystem::exists(out));
    }
    SECTION("the kit name nokit")
    {
        const auto outcome = bench_support::run_command(bench_support::quoted(UGLI_BINARY) +
                                                        " index-lists --kit nokit --out " + bench_support::quoted(out));
        CHECK(outcome.status == 2);
        CHECK_THAT(outcome.output, ContainsSubstring("nokit"));
        CHECK_FALSE(std::filesystem::exists(out));
    }
}
