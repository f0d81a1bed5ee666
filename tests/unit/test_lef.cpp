// LEF area tests
#include "support.h"

#include "kit/catalogue.h"
#include "kit/lef.h"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <string>
#include <vector>

using namespace ugli;
using namespace test_support;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

std::filesystem::path cases()
{
    return source_dir() / "tests" / "cases" / "liberty";
}

std::filesystem::path kit_lef()
{
    return default_pdk_root() / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef";
}

// Write a variant of the small LEF and return its path
std::filesystem::path lef_variant(const Scratch& scratch, const std::string& from, const std::string& to)
{
    const auto path = scratch / "variant.lef";
    write_text(path, replace_once(read_text(cases() / "small.lef"), from, to));
    return path;
}

void require_lef_fails(const std::filesystem::path& lef, const std::vector<std::string>& names,
                       const std::string& detail)
{
    try {
        read_lef_areas(lef, names);
        FAIL("LEF read without error");
    } catch (const InputError& error) {
        CHECK_THAT(error.what(), ContainsSubstring(lef.string()));
        CHECK_THAT(error.what(), ContainsSubstring(detail));
    }
}

}  // namespace

TEST_CASE("lef areas of kit macros", "[lef]")
{
    const auto areas = read_lef_areas(kit_lef(), {"sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__nand3_2"});

    REQUIRE(areas.size() == 2);
    CHECK(areas.at("sky130_fd_sc_hd__nand3_1") == Approx(1.84 * 2.72).epsilon(1e-12));
    CHECK(areas.at("sky130_fd_sc_hd__nand3_2") == Approx(10.0096).epsilon(1e-12));
}

TEST_CASE("lef areas of the small case", "[lef]")
{
    const auto both = read_lef_areas(cases() / "small.lef", {"case_wide", "case_narrow"});
    CHECK(both.size() == 2);
    CHECK(both.at("case_narrow") == Approx(1.0).epsilon(1e-12));
    CHECK(both.at("case_wide") == Approx(2.5).epsilon(1e-12));

    const auto one = read_lef_areas(cases() / "small.lef", {"case_wide"});
    CHECK(one.size() == 1);

    // A garbled SIZE of a macro that was not asked for is not read
    CHECK(read_lef_areas(cases() / "garbled.lef", {"case_narrow"}).size() == 1);
}

TEST_CASE("lef absent macro, garbled SIZE and missing file", "[lef]")
{
    require_lef_fails(cases() / "small.lef", {"case_narrow", "case_absent"}, "case_absent");
    require_lef_fails(kit_lef(), {"sky130_fd_sc_hd__nand3_9"}, "sky130_fd_sc_hd__nand3_9");
    require_lef_fails(cases() / "garbled.lef", {"case_wide"}, "garbled SIZE of case_wide");
    require_lef_fails(cases() / "missing.lef", {"case_wide"}, "cannot read");

    // Reject a zero width, a missing semicolon and a second SIZE
    const Scratch scratch("lef");
    require_lef_fails(lef_variant(scratch, "SIZE 0.500 BY 2.000", "SIZE 0.000 BY 2.000"), {"case_narrow"},
                      "garbled SIZE");
    require_lef_fails(lef_variant(scratch, "SIZE 0.500 BY 2.000 ;", "SIZE 0.500 BY 2.000"), {"case_narrow"},
                      "garbled SIZE");
    require_lef_fails(
        lef_variant(scratch, "SIZE 0.500 BY 2.000 ;", "SIZE 0.500 BY 2.000 ;\n  SIZE 0.600 BY 2.000 ;"),
        {"case_narrow"}, "more than one SIZE");
}
