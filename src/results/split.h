// Transistor readings and the leakage split
#pragma once

#include <string>

namespace ugli {

// BSIM4 operating-point quantities of one transistor. ngspice gives them in the NMOS sense,
// so a PMOS reads with both voltages and currents negated and its products are unchanged.
// id and isub are in the conducting frame (drain and source swapped when vds < 0); igcs and
// igcd are too, while the junction, GIDL, igs and igd currents stay with their terminals.
struct TransistorReading {
    double vds = 0, vgs = 0, vbs = 0;
    double id = 0, isub = 0;
    double ibd = 0, ibs = 0;
    double igidl = 0, igisl = 0;
    double igs = 0, igd = 0, igb = 0, igcs = 0, igcd = 0;
};

// Tellegen split of one operating point, summed over the cell's transistors
struct LeakageSplit {
    double channel_w = 0;
    double junction_w = 0;
    double gidl_w = 0;
    double gate_w = 0;
    double total_w = 0;           // power delivered by all DC sources
    bool gate_modelled = false;   // false: the gate part is "not modelled", never zero
    bool summed = false;          // the parts were summed, whether or not they close
    bool ok = false;              // parts sum to the total within the limit
    std::string failure;

    double sum_w() const { return channel_w + junction_w + gidl_w + gate_w; }
    // Share by which the parts miss the total
    double closure() const;

};

// Nets of one transistor as the cell's netlist connects it
struct TransistorTerminals {
    std::string path;     // ngspice path of the inner device
    std::string drain, gate, source, bulk;
    std::string model;    // the kit's device, for example sky130_fd_pr__nfet_01v8
};

}  // namespace ugli
