// Reduced model sections against the full ones
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cstdio>
#include <iostream>
#include <sstream>

#include "bench_support.h"
#include "kit/index_lists.h"
#include "kit/liberty_header.h"
#include "measure/timing.h"

using namespace ugli;
using namespace bench_support;

namespace {

// A cell's fixture with its leakage and timing benches, loaded from one model library file
struct SectionCell {
    test_support::Scratch scratch;
    WorkingFolder working;
    BenchSetup setup;
    Fixture fixture;
    LeakageBench leakage;
    TimingBench timing;
    Session session;

    SectionCell(const std::string& name, const std::string& cell_name, const std::string& corner,
                const std::filesystem::path& models)
        : scratch(name), working(scratch.root()), setup(cell_name, scratch / "run", corner, "extracted", Models::full),
          fixture(setup.context, setup.cell), leakage(setup.context, setup.cell, fixture),
          timing(setup.context, setup.cell, fixture)
    {
        setup.context.kit.models = models;
        setup.context.session = &session;
        fixture.load(session);
        leakage.prepare();
    }
};

// A value as the library writes it, in the kit's unit
std::string written(double value, double unit)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.10g", value / unit);
    return text;
}

// Whether a model file defines a subcircuit of that name
bool defines(const std::string& text, const std::string& device)
{
    std::istringstream lines(text);
    for (std::string line; std::getline(lines, line);) {
        const auto words = reduced_section::words_of(line);
        if (words.size() >= 2 && words[0] == ".subckt" && words[1] == device)
            return true;
    }
    return false;
}

// The leakage of the cell's first vector, and the delays and transitions of its first arc at
// the table's first entry in the first sensitising state, each as the library writes it
std::vector<std::pair<std::string, std::string>> point_figures(const std::string& cell_name, const std::string& corner,
                                                               const std::filesystem::path& models)
{
    const auto lists = read_index_lists(source_dir() / "data" / "index_lists.toml");
    SectionCell cell("section_" + cell_name, cell_name, corner, models);
    const KitHeader header = read_kit_header(cell.setup.catalogue.kit.liberty);
    std::vector<std::pair<std::string, std::string>> figures;

    // Leakage of the first vector
    const auto inputs = input_vectors(cell.setup.cell).front();
    const auto vector = cell.leakage.measure(inputs);
    if (!vector.ok)
        throw std::runtime_error(cell_name + " " + vector.when + " failed: " + vector.failure);
    figures.emplace_back("leakage " + vector.when, written(vector.power_w, header.leakage_unit_watts()));

    // First table entry of the first arc
    const auto& arc = first_arc(lists, cell_name);
    const auto side = sensitising_states(cell.setup.cell, arc.pin).front();
    const auto spec = cell.timing.plan(arc.pin, side, arc.slews_ns.front() * 1e-9,
                                       arc.external_loads_pf().front() * 1e-12, std::nullopt);
    const auto point = cell.timing.measure_point(spec);
    if (!point.ok)
        throw std::runtime_error(cell_name + " " + arc.pin + " first entry failed: " + point.failure);
    const double time = header.time_unit_seconds();
    figures.emplace_back(arc.pin + " rise delay", written(point.rise.delay_s, time));
    figures.emplace_back(arc.pin + " fall delay", written(point.fall.delay_s, time));
    figures.emplace_back(arc.pin + " rise transition", written(point.rise.transition_s, time));
    figures.emplace_back(arc.pin + " fall transition", written(point.fall.transition_s, time));
    return figures;
}

// The cells' figures on the reduced section equal those on the full section
void check_cells(const std::string& corner, const std::vector<std::string>& cells)
{
    const auto catalogue = load_catalogue(source_dir() / "data", "sky130A", default_pdk_root());
    const auto& section = catalogue.corner(corner).section;
    const auto reduced = reduced_section::shared(catalogue.kit.models, section);
    for (const auto& name : cells) {
        const auto full = point_figures(name, corner, catalogue.kit.models);
        const auto cut = point_figures(name, corner, reduced);
        REQUIRE(full.size() == cut.size());
        for (std::size_t index = 0; index < full.size(); ++index) {
            std::cout << corner << " " << name << " " << full[index].first << ": full " << full[index].second
                      << ", reduced " << cut[index].second << std::endl;
            CHECK(full[index].first == cut[index].first);
            CHECK(full[index].second == cut[index].second);
        }
    }
}

}  // namespace

TEST_CASE("the reduced tt section gives every cell's figure of the full section", "[section][ngspice]")
{
    check_cells("tt_025C_1v80", catalogue_cells);
}

// The unit tests load only these cells at ff_n40C_1v95, and a full load costs seconds a cell
TEST_CASE("the reduced ff section gives the full section's figure of each cell the tests load there",
          "[section][ngspice]")
{
    check_cells("ff_n40C_1v95", {"nand3_1", "nor4_1", "ebufn_8"});
}

TEST_CASE("a reduced section without the cell's device fails", "[section][ngspice]")
{
    const auto catalogue = load_catalogue(source_dir() / "data", "sky130A", default_pdk_root());
    test_support::Scratch folder("section_without");
    const auto cut = reduced_section::render(catalogue.kit.models, "tt", folder / "models",
                                             {"sky130_fd_pr__pfet_01v8_hvt"});
    const std::string text = test_support::read_text(folder / "models" / "models_fet_tt.spice");
    CHECK(defines(text, "sky130_fd_pr__nfet_01v8"));
    CHECK_FALSE(defines(text, "sky130_fd_pr__pfet_01v8_hvt"));
    std::cout << "inv_1 on " << cut << std::endl;
    std::string failure;
    try {
        point_figures("inv_1", "tt_025C_1v80", cut);
    } catch (const std::exception& error) {
        failure = error.what();
    }
    std::cout << "inv_1 without its PMOS: " << failure << std::endl;
    CHECK_THAT(failure, Catch::Matchers::ContainsSubstring("unknown subckt") &&
                            Catch::Matchers::ContainsSubstring("sky130_fd_pr__pfet_01v8_hvt"));
}

TEST_CASE("a reduced section is refused where the library lacks what it needs", "[section]")
{
    test_support::Scratch folder("section_refused");
    const auto catalogue = load_catalogue(source_dir() / "data", "sky130A", default_pdk_root());

    // No such section
    CHECK_THROWS_WITH(reduced_section::render(catalogue.kit.models, "nokit", folder / "a"),
                      Catch::Matchers::ContainsSubstring("has no closed section nokit"));

    // A device name that the FET models do not define
    CHECK_THROWS_WITH(reduced_section::render(catalogue.kit.models, "tt", folder / "b", {"sky130_fd_pr__nofet"}),
                      Catch::Matchers::ContainsSubstring("defines no subcircuit sky130_fd_pr__nofet"));

    // A section that reaches no FET models, and one that is never closed
    const auto library = folder / "small.lib.spice";
    test_support::write_text(library, ".lib tt\n.param corner_factor=1\n.include parameters_fet_tt.spice\n"
                                      ".include models_global.spice\n.endl tt\n.lib ss\n.param x=1\n");
    test_support::write_text(folder / "parameters_fet_tt.spice", "* parameters\n");
    test_support::write_text(folder / "models_global.spice", "* global\n");
    CHECK_THROWS_WITH(reduced_section::render(library, "tt", folder / "c"),
                      Catch::Matchers::ContainsSubstring("reaches no models_fet.spice"));
    CHECK_THROWS_WITH(reduced_section::render(library, "ss", folder / "d"),
                      Catch::Matchers::ContainsSubstring("has no closed section ss"));

    // A kept file that is missing
    test_support::write_text(library, ".lib tt\n.include parameters_fet_tt.spice\n.include models_global.spice\n"
                                      ".include models_fet.spice\n.endl tt\n");
    CHECK_THROWS_WITH(reduced_section::render(library, "tt", folder / "e"),
                      Catch::Matchers::ContainsSubstring("includes the missing file"));

    // The complete section keeps its parameters and the three kept kinds of file, and nothing else
    test_support::write_text(folder / "models_fet.spice", "* fets\n");
    test_support::write_text(library, ".lib tt\n.param corner_factor=1\n.include parameters_fet_tt.spice\n"
                                      ".include models_global.spice\n.include models_fet.spice\n"
                                      ".include models_bjt.spice\n.include ../corners/tt.spice\n.endl tt\n");
    const std::string text = test_support::read_text(reduced_section::render(library, "tt", folder / "f"));
    std::cout << text;
    CHECK(text.find(".param corner_factor=1") != std::string::npos);
    CHECK(text.find((folder / "models_fet.spice").string()) != std::string::npos);
    CHECK(text.find("models_bjt") == std::string::npos);
    CHECK(text.find("corners") == std::string::npos);
    CHECK(text.find(".endl tt") != std::string::npos);
}
