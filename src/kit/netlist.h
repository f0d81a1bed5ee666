// Subcircuits of the kit netlist
#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace ugli {

struct Subcircuit {
    std::string name;
    std::vector<std::string> ports;
    std::vector<std::string> lines;     // device lines, continuations joined
    std::string text;                   // from .subckt to .ends, as in the file

    // Nets of the devices that are not ports, in first-seen order
    std::vector<std::string> internal_nets() const;
};

// Throws InputError naming the netlist when the file or the subcircuit is missing
Subcircuit read_subcircuit(const std::filesystem::path& netlist, const std::string& name);

}  // namespace ugli
