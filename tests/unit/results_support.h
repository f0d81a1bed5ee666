// Hand-made results for tests
#pragma once

#include "results/results.h"

namespace results_support {

// A 2x2 arc from pin A, slews 0.01 and 0.5 ns, loads 0.0005 and 0.01 pF, every entry its own value
inline ugli::TimingArcResult hand_timing_arc()
{
    ugli::TimingArcResult arc;
    arc.pin = "A";
    arc.sense = "negative_unate";
    arc.slews_s = {1e-11, 5e-10};
    arc.loads_f = {5e-16, 1e-14};
    arc.cell_rise_s = {2e-11, 3e-11, 8e-11, 1.2e-10};
    arc.cell_fall_s = {1e-11, 2e-11, 6e-11, 9e-11};
    arc.rise_transition_s = {1e-11, 4e-11, 2e-10, 3e-10};
    arc.fall_transition_s = {1e-11, 3e-11, 2e-10, 3e-10};
    arc.ok = true;
    return arc;
}

}  // namespace results_support
