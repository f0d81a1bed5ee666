// Stack studies
#pragma once

#include <map>
#include <string>
#include <vector>

#include "measure/split.h"

namespace ugli {

// The lecture's subthreshold model, I = Ioff 10^((Vgs + eta (Vds - VDD) - k_gamma Vsb) / S)
struct SubthresholdModel {
    double swing_v = 0;    // S, volts per decade
    double eta = 0;        // DIBL coefficient
    double k_gamma = 0;    // body-effect coefficient
    double vt_v = 0;       // threshold, which an ON device at the output's end takes from VDD
    double vdd_v = 0;
};

// Throws naming the source when a parameter is outside the range the solve needs
void check_model(const SubthresholdModel& model, const std::string& source);

// The model solved for one stack
struct StackSolution {
    std::vector<double> nodes_v;   // intermediate nodes from the output's end down, volts from the rail
    double factor = 0;             // stack current over Ioff
    int off_devices = 0;
};

// Solves a stack given from the output's end to the rail, true for an ON device. Following the
// lecture, ON devices at the output's end pass VDD - Vt, ON devices at the rail pass the rail and
// an ON device between OFF devices joins its two nodes; the OFF devices then share one current.
StackSolution solve_stack(const SubthresholdModel& model, const std::vector<bool>& on);

// A figure the lecture prints, with where it is printed
struct PrintedFigure {
    std::string text;     // as printed, for example "0.1199"
    std::string where;
};

// The lecture's model, its worked vectors and the paper's stack-depth figures, as data/stack_studies.toml gives them
struct StackReferences {
    SubthresholdModel lecture;
    std::map<std::string, std::string> lecture_sources;   // parameter -> where the lecture gives it
    std::map<std::string, PrintedFigure> printed_factors; // lecture vector -> factor
    std::map<std::string, PrintedFigure> printed_nodes;   // lecture vector -> node voltage
    std::map<std::string, std::string> notes;             // lecture vector -> what the transcript garbles there
    // The paper's Table 3: per process, the NMOS stack's subthreshold and gate current by depth, in nA
    std::map<std::string, std::vector<double>> paper_subthreshold_na;
    std::map<std::string, std::vector<double>> paper_gate_na;
};

// Reads the references from TOML text; a missing, garbled or unphysical value throws naming the source
StackReferences read_stack_references(const std::string& text, const std::string& source);
StackReferences load_stack_references(const std::string& path);

// One device of a stack in one vector
struct StackDevice {
    TransistorTerminals terminals;
    bool on = false;
};

// The series stack of one channel type from a net down to a rail, in that order; throws when
// the devices between them do not form one chain
std::vector<TransistorTerminals> stack_chain(const std::vector<TransistorTerminals>& transistors,
                                             const std::string& from, const std::string& rail, bool n_type);

// The chain with each device's state for a vector; an NMOS is ON with its gate high, a PMOS
// with its gate low, and a gate that is not an input throws
std::vector<StackDevice> stack_states(const std::vector<TransistorTerminals>& chain, bool n_type,
                                      const std::map<std::string, bool>& inputs);

// Index of the OFF device nearest the rail; throws when every device is ON
std::size_t rail_off_device(const std::vector<StackDevice>& stack);

int off_count(const std::vector<StackDevice>& stack);

// A stack as the bench read it at one operating point
struct MeasuredStack {
    std::vector<StackDevice> devices;   // from the output's end to the rail
    std::size_t picked = 0;             // the OFF device nearest the rail
    double channel_a = 0;               // its channel current
    std::vector<double> nodes_v;        // intermediate nodes from the output's end down, volts from the rail
    std::vector<double> junction_a;     // current the junctions carry into each of those nodes from the well
};

// Reads a stack from the transistor readings of one point. The bulk is taken to sit at the rail,
// as it does in the solve the readings come from. A missing reading throws.
MeasuredStack measure_stack(const std::vector<TransistorTerminals>& chain, bool n_type,
                            const std::map<std::string, bool>& inputs,
                            const std::map<std::string, TransistorReading>& readings);

// One row of the stack-depth table
struct DepthRow {
    bool n_type = true;
    int depth = 0;
    std::string cell;
    std::map<std::string, bool> inputs;
};

// The rows the cells hold: NMOS depth 1 to 3 (inv_1 A low, nand2_1 and nand3_1 all low) and PMOS
// depth 1 to 4 (inv_1 A high, nor4_1 with the devices nearest VPWR high). chains gives each
// cell's stack of that type from its output to the rail.
std::vector<DepthRow> depth_rows(const std::map<std::string, std::vector<TransistorTerminals>>& nmos_chains,
                                 const std::map<std::string, std::vector<TransistorTerminals>>& pmos_chains);

// Throws when the row's vector does not leave exactly its depth of OFF devices in the stack
void check_depth_row(const DepthRow& row, const std::vector<TransistorTerminals>& chain);

// A parameter of the lecture's model fitted to a sweep of one transistor
struct SweepFit {
    std::string parameter;     // swing, eta or k_gamma
    std::string swept;         // vgs, vds or vsb, in the NMOS sense
    double from_v = 0;
    double to_v = 0;
    int points = 0;
    double slope = 0;          // decades of channel current per volt
    double value = 0;          // S in volts per decade, eta or k_gamma
    double decades = 0;        // change of the fitted line across the range
    double worst_residual = 0; // largest distance of a point from the line, in decades
};

// Least-squares line through log10 of the current over the bias range [from_v, to_v]. swing gives
// S for eta (S times the slope) and k_gamma (minus S times the slope). A range with fewer than
// three points, a current that is not a positive number, a change of less than least_decades
// across the range or a slope of the wrong sign throws.
SweepFit fit_sweep(const std::string& parameter, const std::vector<double>& bias_v,
                   const std::vector<double>& current_a, double from_v, double to_v, double swing_v = 0,
                   double least_decades = 0.05);

}  // namespace ugli
