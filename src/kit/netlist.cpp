// Subcircuits of the kit netlist
#include "kit/netlist.h"

#include <algorithm>
#include <fstream>
#include <sstream>

#include "deck/template.h"
#include "kit/catalogue.h"

namespace ugli {

std::vector<std::string> Subcircuit::internal_nets() const
{
    std::vector<std::string> nets;
    for (const auto& line : lines) {
        std::istringstream words(line);
        std::string device;
        words >> device;
        if (device.empty())
            continue;
        const char kind = static_cast<char>(std::tolower(static_cast<unsigned char>(device[0])));

        // Count the terminals by device kind; X lines carry four for the kit's MOS subcircuits
        int terminals = 0;
        if (kind == 'x' || kind == 'm')
            terminals = 4;
        else if (kind == 'r' || kind == 'c' || kind == 'd')
            terminals = 2;
        for (int index = 0; index < terminals; ++index) {
            std::string net;
            if (!(words >> net))
                throw InputError("subcircuit " + name + " has a short device line: " + line);
            if (std::find(ports.begin(), ports.end(), net) == ports.end() &&
                std::find(nets.begin(), nets.end(), net) == nets.end())
                nets.push_back(net);
        }
    }
    return nets;
}

Subcircuit read_subcircuit(const std::filesystem::path& netlist, const std::string& name)
{
    std::ifstream in(netlist);
    if (!in)
        throw InputError("missing PDK file " + netlist.string());

    Subcircuit subcircuit;
    subcircuit.name = name;
    bool inside = false;
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream words(line);
        std::string keyword;
        words >> keyword;
        const std::string key = lowercase(keyword);
        if (!inside) {
            std::string found;
            words >> found;
            if (key == ".subckt" && found == name) {
                inside = true;
                subcircuit.text = line + "\n";
                std::string port;
                while (words >> port)
                    subcircuit.ports.push_back(port);
            }
            continue;
        }
        subcircuit.text += line + "\n";
        if (key == ".ends")
            return subcircuit;
        if (keyword.empty() || keyword[0] == '*')
            continue;
        if (keyword[0] == '+' && !subcircuit.lines.empty())
            subcircuit.lines.back() += " " + line.substr(line.find('+') + 1);
        else
            subcircuit.lines.push_back(line);
    }
    if (inside)
        throw InputError("netlist " + netlist.string() + " ends inside subcircuit " + name);
    throw InputError("netlist " + netlist.string() + " has no subcircuit " + name);
}

}  // namespace ugli
