// Fixture placeholders and failed decks
#include <fstream>

#include "measure/bench.h"

namespace ugli {

std::map<std::string, std::string> fixture_values(const BenchContext& context, const Cell& cell)
{
    std::string ports;
    for (const auto& port : cell.ports)
        ports += (ports.empty() ? "" : " ") + port;

    return {
        {"cell", cell.name},
        {"corner", context.corner.name},
        {"models", context.kit.models.string()},
        {"section", context.corner.section},
        {"netlist", context.kit.netlist.string()},
        {"temperature", spice_number(context.corner.temperature)},
        {"subckt", context.kit.prefix + cell.name},
        {"ports", ports},
    };
}

void keep_failed_deck(const BenchContext& context, const std::string& name, const std::string& deck)
{
    const auto folder = context.run_dir / "failed";
    std::filesystem::create_directories(folder);
    std::ofstream(folder / (name + ".sp")) << deck;
}

}  // namespace ugli
