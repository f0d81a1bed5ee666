// Leakage split by mechanism
#pragma once

#include <map>
#include <string>
#include <vector>

#include "results/split.h"

namespace ugli {

// The ngspice instance parameters that make a reading, in the order of TransistorReading
const std::vector<std::string>& reading_parameters();

// Builds a reading from values by parameter name; a missing or non-finite value throws
TransistorReading make_reading(const std::map<std::string, double>& values, const std::string& instance);

// Power of each mechanism in one transistor
struct TransistorParts {
    double channel_w = 0;    // channel current across vds, impact ionisation included
    double junction_w = 0;   // both drain and source junctions, gmin included
    double gidl_w = 0;       // GIDL at the drain and GISL at the source
    double gate_w = 0;       // gate to source, drain, channel and bulk
    double channel_a = 0;    // channel current, drain to source in the conducting frame

    double sum_w() const { return channel_w + junction_w + gidl_w + gate_w; }
};

TransistorParts transistor_parts(const TransistorReading& reading);

// Splits the delivered power over the transistors; the parts must sum to it within limit
LeakageSplit split_leakage(const std::map<std::string, TransistorReading>& transistors, double total_w,
                           bool gate_modelled, double limit = 0.01);

// True for an n-channel device of the kit, by its model name
bool n_channel(const TransistorTerminals& transistor);

// Gate nets of the series stack of one channel type from one net down to a rail, in that order.
// Throws when the devices between them do not form one chain.
std::vector<std::string> series_stack(const std::vector<TransistorTerminals>& transistors, const std::string& from,
                                      const std::string& rail, bool n_type);

// What ngspice's show says of one instance: the model family and each parameter asked for
struct InstanceShow {
    std::string family;                      // for example BSIM4v5
    std::map<std::string, double> values;
};

// Values of the asked parameters in the lines of a show or showmod listing, which names
// the listing in its errors; a missing or garbled value throws
std::map<std::string, double> listed_values(const std::vector<std::string>& lines, const std::string& listing,
                                            const std::vector<std::string>& parameters);

// Reads the lines of `show INSTANCE : p1 p2 ...`; a missing family or parameter throws
InstanceShow parse_show(const std::vector<std::string>& lines, const std::string& instance,
                        const std::vector<std::string>& parameters);

// How the junctions of a cell's transistors are sized
enum class JunctionGeometry { Drawn, Default, Mixed };

// Drawn when every transistor has diffusion area and perimeter, Default when none has;
// BSIM4 then takes 1e-14 A as each junction's saturation current
JunctionGeometry junction_geometry(const std::vector<InstanceShow>& shows);
std::string junction_geometry_name(JunctionGeometry geometry);

}  // namespace ugli
