// Catalogue tests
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

// A copy of the project's data folder with one corner added to the corner table
std::filesystem::path data_with_corner(const Scratch& scratch, const std::string& corner, const std::string& temperature)
{
    const auto data = scratch / "data";
    std::filesystem::create_directories(data);
    for (const std::string name : {"kits.toml", "cells.toml", "corners.toml"})
        std::filesystem::copy_file(source_dir() / "data" / name, data / name);
    append_text(data / "corners.toml",
                "\n[" + corner + "]\nsection = \"tt\"\nvdd = 1.80\ntemperature = " + temperature + "\n");
    return data;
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
            const auto catalogue = load_catalogue(data_with_corner(scratch, corner, temperature), "sky130A", pdk_root);
            CHECK(catalogue.corner(corner).temperature == std::stod(temperature));
        }
    }
    for (const auto& [corner, temperature] : {std::pair{"beyond_cold", "-40.1"}, std::pair{"beyond_hot", "125.1"}}) {
        SECTION(std::string("refused at ") + temperature + " C")
        {
            const Scratch scratch("catalogue");
            try {
                load_catalogue(data_with_corner(scratch, corner, temperature), "sky130A", pdk_root);
                FAIL("corner " << corner << " at " << temperature << " C loaded");
            } catch (const InputError& error) {
                std::cout << "catalogue: " << error.what() << std::endl;
                CHECK_THAT(error.what(), ContainsSubstring("corner " + std::string(corner)));
                CHECK_THAT(error.what(), ContainsSubstring(temperature));
                CHECK_THAT(error.what(), ContainsSubstring("-40 C to 125 C"));
            }
        }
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
