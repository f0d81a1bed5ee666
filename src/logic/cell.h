// Cells and their input states
#pragma once

#include <map>
#include <string>
#include <vector>

namespace ugli {

struct Cell {
    std::string name;                 // nand3_1
    std::vector<std::string> inputs;  // in the order of the when strings
    std::string output;
    std::string function;             // Liberty syntax, (!((A&B)&C))
    std::string three_state;          // empty for a static cell, (!TE) style otherwise
    std::vector<std::string> ports;   // subcircuit port order, read from the netlist

    bool is_three_state() const { return !three_state.empty(); }
};

// Evaluates a Liberty boolean expression (! ' & * | + ^ and parentheses) on the named inputs
bool evaluate(const std::string& expression, const std::map<std::string, bool>& values);

// Every input vector of a cell, bit 0 being the last input, in binary counting order
std::vector<std::map<std::string, bool>> input_vectors(const Cell& cell);

// Every state of the inputs other than pin, in the order of input_vectors
std::vector<std::map<std::string, bool>> other_input_states(const Cell& cell, const std::string& pin);

// Liberty when string over all inputs, for example "!A&B&!C"
std::string when_string(const Cell& cell, const std::map<std::string, bool>& vector);

}  // namespace ugli
