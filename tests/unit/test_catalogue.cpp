// Catalogue tests
#include "bench_support.h"
#include "support.h"

#include "kit/catalogue.h"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <stdlib.h>

#include <iostream>
#include <optional>

using namespace ugli;
using namespace test_support;
using Catch::Matchers::ContainsSubstring;

namespace {

const std::filesystem::path kit_lib_folder = default_pdk_root() / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib";

// A copy of the project's catalogue files in a scratch data folder
std::filesystem::path copy_data(const Scratch& scratch)
{
    const auto data = scratch / "data";
    std::filesystem::create_directories(data);
    for (const std::string name : {"kits.toml", "cells.toml", "corners.toml"})
        std::filesystem::copy_file(source_dir() / "data" / name, data / name);
    return data;
}

// A copy of the data folder with one corner added to the corner table
std::filesystem::path data_with_corner(const Scratch& scratch, const std::string& corner, const std::string& vdd,
                                       const std::string& temperature)
{
    const auto data = copy_data(scratch);
    append_text(data / "corners.toml",
                "\n[" + corner + "]\nsection = \"tt\"\nvdd = " + vdd + "\ntemperature = " + temperature + "\n");
    return data;
}

// Replace the line that holds needle, after the table named by after, and give its number; an empty
// replacement removes the line
std::size_t edit_line(const std::filesystem::path& file, const std::string& needle, const std::string& replacement,
                      const std::string& after = "")
{
    std::string text = read_text(file);
    const auto number = line_number(text, needle, after);
    const auto position = text.find(needle, text.find(after));
    const auto start = text.rfind('\n', position);
    const auto begin = start == std::string::npos ? 0 : start + 1;
    const auto end = text.find('\n', position);
    REQUIRE(end != std::string::npos);
    if (replacement.empty())
        text.erase(begin, end + 1 - begin);
    else
        text.replace(begin, end - begin, replacement);
    write_text(file, text);
    return number;
}

// Line number of the last line of a file
std::size_t last_line(const std::filesystem::path& file)
{
    const std::string text = read_text(file);
    return static_cast<std::size_t>(std::count(text.begin(), text.end(), '\n'));
}

std::string refusal(const Catalogue& catalogue, const std::string& corner)
{
    try {
        catalogue.corner(corner);
    } catch (const InputError& error) {
        std::cout << "catalogue: " << error.what() << std::endl;
        return error.what();
    }
    FAIL("corner " << corner << " loaded");
    return "";
}

// Require load_catalogue to refuse the data folder with every named text in its message
void require_refused(const std::filesystem::path& data, const std::vector<std::string>& named)
{
    try {
        load_catalogue(data, "sky130A", default_pdk_root());
        FAIL("catalogue in " << data.string() << " loaded");
    } catch (const InputError& error) {
        std::cout << "catalogue: " << error.what() << std::endl;
        for (const auto& name : named)
            CHECK_THAT(error.what(), ContainsSubstring(name));
    }
}

// A Liberty header with the given nom_voltage and nothing after it
std::string header_with_supply(const std::string& voltage)
{
    return "library (\"ugli_case_supply\") {\n    time_unit : \"1ns\";\n    nom_voltage : " + voltage + ";\n}\n";
}

// Set PDK_ROOT for the guard's lifetime, or unset it
class PdkRootSetting {
public:
    explicit PdkRootSetting(const std::optional<std::string>& value)
    {
        if (const char* old = getenv("PDK_ROOT"))
            previous_ = old;
        if (value)
            setenv("PDK_ROOT", value->c_str(), 1);
        else
            unsetenv("PDK_ROOT");
    }

    ~PdkRootSetting()
    {
        if (previous_)
            setenv("PDK_ROOT", previous_->c_str(), 1);
        else
            unsetenv("PDK_ROOT");
    }

    PdkRootSetting(const PdkRootSetting&) = delete;
    PdkRootSetting& operator=(const PdkRootSetting&) = delete;

private:
    std::optional<std::string> previous_;
};

}  // namespace

TEST_CASE("corner temperatures from -40 C to 125 C are accepted and no further", "[catalogue]")
{
    const auto pdk_root = default_pdk_root();
    for (const auto& [corner, temperature] : {std::pair{"edge_cold", "-40.0"}, std::pair{"edge_hot", "125.0"}}) {
        SECTION(std::string("accepted at ") + temperature + " C")
        {
            const Scratch scratch("catalogue");
            const auto catalogue =
                load_catalogue(data_with_corner(scratch, corner, "1.80", temperature), "sky130A", pdk_root);
            CHECK(catalogue.corner(corner).temperature == std::stod(temperature));
        }
    }
    for (const auto& [corner, temperature] :
         {std::pair{"beyond_cold", "-40.1"}, std::pair{"beyond_hot", "125.1"}, std::pair{"no_number", "nan"}}) {
        SECTION(std::string("refused at ") + temperature + " C")
        {
            const Scratch scratch("catalogue");
            const auto data = data_with_corner(scratch, corner, "1.80", temperature);
            const auto catalogue = load_catalogue(data, "sky130A", pdk_root);
            const std::string message = refusal(catalogue, corner);
            CHECK_THAT(message, ContainsSubstring("corners.toml:" + std::to_string(last_line(data / "corners.toml"))));
            CHECK_THAT(message, ContainsSubstring("corner " + std::string(corner)));
            CHECK_THAT(message, ContainsSubstring(temperature));
            CHECK_THAT(message, ContainsSubstring("-40 C to 125 C"));
            CHECK(catalogue.corner("tt_025C_1v80").vdd == 1.8);
        }
    }
}

TEST_CASE("corner supplies up to the kit's largest nom_voltage are accepted and no further", "[catalogue]")
{
    const auto pdk_root = default_pdk_root();
    for (const std::string vdd : {"1.95", "0.01"}) {
        SECTION("vdd " + vdd + " is accepted")
        {
            const Scratch scratch("catalogue");
            const auto catalogue =
                load_catalogue(data_with_corner(scratch, "edge_supply", vdd, "25.0"), "sky130A", pdk_root);
            CHECK(catalogue.corner("edge_supply").vdd == std::stod(vdd));
            CHECK(catalogue.refused_corners.empty());
        }
    }
    for (const std::string vdd : {"1.9501", "0.0", "-1.8", "inf", "nan"}) {
        SECTION("vdd " + vdd + " is refused")
        {
            const Scratch scratch("catalogue");
            const auto data = data_with_corner(scratch, "bad_supply", vdd, "25.0");
            const auto catalogue = load_catalogue(data, "sky130A", pdk_root);
            const std::string message = refusal(catalogue, "bad_supply");
            const auto vdd_line = last_line(data / "corners.toml") - 1;
            CHECK_THAT(message, ContainsSubstring("corners.toml:" + std::to_string(vdd_line) + ": "));
            CHECK_THAT(message, ContainsSubstring("corner bad_supply has vdd "));
            CHECK_THAT(message, ContainsSubstring(vdd == "0.0" ? "vdd 0 V" : "vdd " + vdd + " V"));
            if (vdd == "1.9501") {
                CHECK_THAT(message, ContainsSubstring("largest supply 1.95 V"));
                CHECK_THAT(message, ContainsSubstring("sky130_fd_sc_hd__ff_100C_1v95.lib"));
            } else {
                CHECK_THAT(message, ContainsSubstring("not a positive finite supply"));
            }
            CHECK(catalogue.corner("tt_025C_1v80").vdd == 1.8);
            CHECK(catalogue.corner("ff_n40C_1v95").vdd == 1.95);
        }
    }
}

TEST_CASE("the kit's largest supply comes from the Liberty headers in either file order", "[catalogue]")
{
    SECTION("the kit's own folder")
    {
        const auto limit = kit_supply_limit(kit_lib_folder);
        std::cout << "catalogue: largest supply " << limit.vdd << " V from " << limit.file.string() << std::endl;
        CHECK(limit.vdd == 1.95);
        CHECK(limit.file.filename() == "sky130_fd_sc_hd__ff_100C_1v95.lib");
    }
    for (const auto& [first, second] : {std::pair{"1.2", "1.5"}, std::pair{"1.5", "1.2"}}) {
        SECTION(std::string("a.lib at ") + first + " V, b.lib at " + second + " V")
        {
            const Scratch scratch("catalogue");
            write_text(scratch / "a.lib", header_with_supply(first));
            write_text(scratch / "b.lib", header_with_supply(second));
            write_text(scratch / "notes.txt", header_with_supply("9.9"));
            const auto limit = kit_supply_limit(scratch.root());
            CHECK(limit.vdd == 1.5);
            CHECK(limit.file.filename() == (std::string(first) == "1.5" ? "a.lib" : "b.lib"));
        }
    }
    SECTION("a tie keeps the first file name")
    {
        const Scratch scratch("catalogue");
        write_text(scratch / "b.lib", header_with_supply("1.5"));
        write_text(scratch / "a.lib", header_with_supply("1.5"));
        CHECK(kit_supply_limit(scratch.root()).file.filename() == "a.lib");
    }
    SECTION("read once per process")
    {
        const Scratch scratch("catalogue");
        write_text(scratch / "a.lib", header_with_supply("1.5"));
        CHECK(kit_supply_limit(scratch.root()).vdd == 1.5);
        write_text(scratch / "a.lib", header_with_supply("2.5"));
        CHECK(kit_supply_limit(scratch.root()).vdd == 1.5);
    }
    SECTION("a header without nom_voltage is refused")
    {
        const Scratch scratch("catalogue");
        write_text(scratch / "a.lib", header_with_supply("1.5"));
        write_text(scratch / "b.lib", "library (\"ugli_case_supply\") {\n    time_unit : \"1ns\";\n}\n");
        CHECK_THROWS_WITH(kit_supply_limit(scratch.root()),
                          ContainsSubstring("b.lib") && ContainsSubstring("nom_voltage is missing"));
    }
    SECTION("a garbled or zero nom_voltage is refused")
    {
        const Scratch scratch("catalogue");
        write_text(scratch / "a.lib", header_with_supply("1.5x"));
        CHECK_THROWS_WITH(kit_supply_limit(scratch.root()),
                          ContainsSubstring("a.lib") && ContainsSubstring("nom_voltage is not a number"));
        const Scratch zero("catalogue");
        write_text(zero / "a.lib", header_with_supply("0"));
        CHECK_THROWS_WITH(kit_supply_limit(zero.root()),
                          ContainsSubstring("a.lib") && ContainsSubstring("nom_voltage is not a positive supply"));
    }
    SECTION("a folder without Liberty files is refused")
    {
        const Scratch scratch("catalogue");
        write_text(scratch / "notes.txt", header_with_supply("1.5"));
        CHECK_THROWS_WITH(kit_supply_limit(scratch.root()), ContainsSubstring("holds no *.lib file"));
        CHECK_THROWS_WITH(kit_supply_limit(scratch / "nonexistent"), ContainsSubstring("nonexistent"));
    }
}

TEST_CASE("one bad corner leaves the other usable", "[catalogue]")
{
    const Scratch scratch("catalogue");
    const auto data = copy_data(scratch);
    const auto vdd_line = edit_line(data / "corners.toml", "vdd = ", "vdd = 0", "[ff_n40C_1v95]");

    SECTION("load_catalogue")
    {
        const auto catalogue = load_catalogue(data, "sky130A", default_pdk_root());
        CHECK(catalogue.corner("tt_025C_1v80").vdd == 1.8);
        CHECK(catalogue.corners.count("ff_n40C_1v95") == 0);
        REQUIRE(catalogue.refused_corners.count("ff_n40C_1v95") == 1);
        const std::string message = refusal(catalogue, "ff_n40C_1v95");
        CHECK_THAT(message, ContainsSubstring("corners.toml:" + std::to_string(vdd_line) +
                                              ": corner ff_n40C_1v95 has vdd 0 V"));
        CHECK_THROWS_WITH(catalogue.corner("nokit_corner"), "unknown corner nokit_corner");
    }
    SECTION("the command line with UGLI_ROOT on the copy")
    {
        const std::string command = "UGLI_ROOT=" + bench_support::quoted(scratch.root()) + " " +
                                    bench_support::quoted(UGLI_BINARY) + " jobs --cells inv_1 --corner ";
        const auto good = bench_support::run_command(command + "tt_025C_1v80");
        std::cout << "catalogue: jobs at tt_025C_1v80, status " << good.status << ": " << good.output << std::flush;
        CHECK(good.status == 0);
        CHECK_THAT(good.output, ContainsSubstring("--corner tt_025C_1v80 --cell inv_1"));
        const auto bad = bench_support::run_command(command + "ff_n40C_1v95");
        std::cout << "catalogue: jobs at ff_n40C_1v95, status " << bad.status << ": " << bad.output << std::flush;
        CHECK(bad.status == 2);
        CHECK_THAT(bad.output, ContainsSubstring("corner ff_n40C_1v95 has vdd 0 V"));
        CHECK_THAT(bad.output, ContainsSubstring("corners.toml:" + std::to_string(vdd_line)));
    }
}

TEST_CASE("a garbled line of each catalogue file gives its file, line and column", "[catalogue]")
{
    for (const auto& [name, key] : {std::pair{std::string("kits.toml"), std::string("library = ")},
                                    std::pair{std::string("corners.toml"), std::string("vdd = 1.80")},
                                    std::pair{std::string("cells.toml"), std::string("output = ")}}) {
        SECTION(name)
        {
            const Scratch scratch("catalogue");
            const auto data = copy_data(scratch);
            const std::string line = line_holding(read_text(data / name), key);
            const auto number = edit_line(data / name, key, line + " 2");
            const auto column = line.size() + 2;
            require_refused(data, {name + ":" + std::to_string(number) + ":" + std::to_string(column) + ": ",
                                   "garbled TOML"});
        }
    }
}

TEST_CASE("an entry error of the kit and cell tables gives its file and line", "[catalogue]")
{
    const Scratch scratch("catalogue");
    const auto data = copy_data(scratch);
    SECTION("a kit without its Liberty")
    {
        const auto table_line = line_number(read_text(data / "kits.toml"), "[sky130A]");
        edit_line(data / "kits.toml", "liberty = ", "");
        require_refused(data, {"kits.toml:" + std::to_string(table_line) + ": kit sky130A has no liberty"});
    }
    SECTION("a kit path that is not a string")
    {
        const auto line = edit_line(data / "kits.toml", "lef = ", "lef = 3");
        require_refused(data, {"kits.toml:" + std::to_string(line) + ": kit sky130A has no lef"});
    }
    SECTION("a kit that is not a table")
    {
        // A key before the first table header belongs to the top level
        write_text(data / "kits.toml", "nokit = 1\n" + read_text(data / "kits.toml"));
        try {
            load_catalogue(data, "nokit", default_pdk_root());
            FAIL("kit nokit loaded");
        } catch (const InputError& error) {
            std::cout << "catalogue: " << error.what() << std::endl;
            CHECK_THAT(error.what(), ContainsSubstring("kits.toml:1: kit nokit is not a table"));
        }
    }
    SECTION("an unknown kit")
    {
        try {
            load_catalogue(data, "nokit", default_pdk_root());
            FAIL("kit nokit loaded");
        } catch (const InputError& error) {
            std::cout << "catalogue: " << error.what() << std::endl;
            CHECK_THAT(error.what(), ContainsSubstring("unknown kit nokit"));
            CHECK_THAT(error.what(), ContainsSubstring("kits.toml"));
        }
    }
    SECTION("a garbled input list")
    {
        const auto line = edit_line(data / "cells.toml", "inputs = ", "inputs = [\"A\", 2, \"C\"]", "[nand3_1]");
        require_refused(data, {"cells.toml:" + std::to_string(line) + ": cell nand3_1 has a garbled input list"});
    }
    SECTION("a cell without an output")
    {
        const auto table_line = line_number(read_text(data / "cells.toml"), "[nor4_1]");
        edit_line(data / "cells.toml", "output = ", "", "[nor4_1]");
        require_refused(data, {"cells.toml:" + std::to_string(table_line) + ": cell nor4_1 has no output"});
    }
    SECTION("a three_state that is not a string")
    {
        const auto line = edit_line(data / "cells.toml", "three_state = ", "three_state = true", "[einvp_1]");
        require_refused(data, {"cells.toml:" + std::to_string(line) + ": cell einvp_1 has no three_state"});
    }
    SECTION("a corner without a section is refused alone")
    {
        const auto line = line_number(read_text(data / "corners.toml"), "[tt_025C_1v80]");
        edit_line(data / "corners.toml", "section = ", "", "[tt_025C_1v80]");
        const auto catalogue = load_catalogue(data, "sky130A", default_pdk_root());
        CHECK_THAT(refusal(catalogue, "tt_025C_1v80"),
                   ContainsSubstring("corners.toml:" + std::to_string(line) + ": corner tt_025C_1v80 has no section"));
        CHECK(catalogue.corner("ff_n40C_1v95").vdd == 1.95);
    }
    SECTION("a corner that is not a table is refused alone")
    {
        const std::string text = read_text(data / "corners.toml");
        write_text(data / "corners.toml", "loose = 1.8\n" + text);
        const auto catalogue = load_catalogue(data, "sky130A", default_pdk_root());
        CHECK_THAT(refusal(catalogue, "loose"), ContainsSubstring("corners.toml:1: corner loose is not a table"));
        CHECK(catalogue.corner("tt_025C_1v80").vdd == 1.8);
    }
}

TEST_CASE("a missing PDK root is refused by name", "[catalogue]")
{
    const Scratch scratch("catalogue");
    SECTION("missing folder")
    {
        const auto missing = scratch / "nonexistent";
        try {
            load_catalogue(source_dir() / "data", "sky130A", missing);
            FAIL("catalogue loaded from a missing PDK root");
        } catch (const InputError& error) {
            std::cout << "catalogue: " << error.what() << std::endl;
            CHECK_THAT(error.what(), ContainsSubstring("PDK root " + missing.string() + " does not exist"));
            CHECK_THAT(error.what(), ContainsSubstring("PDK_ROOT"));
        }
    }
    SECTION("a file in place of the folder")
    {
        const auto file = scratch / "pdk";
        write_text(file, "not a folder\n");
        CHECK_THROWS_WITH(load_catalogue(source_dir() / "data", "sky130A", file),
                          ContainsSubstring("PDK root " + file.string() + " is not a folder"));
    }
}

TEST_CASE("PDK_ROOT unset or empty falls back to /opt/pdk", "[catalogue]")
{
    SECTION("unset")
    {
        const PdkRootSetting setting(std::nullopt);
        CHECK(default_pdk_root() == "/opt/pdk");
    }
    SECTION("empty")
    {
        const PdkRootSetting setting{std::string()};
        CHECK(default_pdk_root() == "/opt/pdk");
    }
    SECTION("set")
    {
        const PdkRootSetting setting(std::string("/srv/pdk"));
        CHECK(default_pdk_root() == "/srv/pdk");
    }
}

TEST_CASE("cells keep the order of data/cells.toml", "[catalogue]")
{
    const auto catalogue = load_catalogue(source_dir() / "data", "sky130A", default_pdk_root());

    // Read the table names in file order
    std::vector<std::string> listed;
    std::istringstream lines(read_text(source_dir() / "data" / "cells.toml"));
    std::string line;
    while (std::getline(lines, line))
        if (line.size() > 2 && line.front() == '[' && line.back() == ']')
            listed.push_back(line.substr(1, line.size() - 2));

    CHECK(listed.size() == 9);
    CHECK(catalogue.cell_order == listed);
    CHECK(catalogue.cell_order.size() == catalogue.cells.size());
}
