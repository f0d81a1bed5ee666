// Hand-made results for tests
#pragma once

#include "kit/index_lists.h"
#include "results/results.h"

namespace results_support {

// A 2x2 arc from pin A of a static output, slews 0.01 and 0.5 ns, loads 0.0005 and 0.01 pF on every table,
// every entry its own value
inline ugli::TimingArcResult hand_timing_arc()
{
    ugli::TimingArcResult arc;
    arc.pin = "A";
    arc.sense = "negative_unate";
    arc.slews_s = {1e-11, 5e-10};
    arc.external_loads_f = {5e-16, 1e-14};
    arc.rise_loads_f = arc.external_loads_f;
    arc.fall_loads_f = arc.external_loads_f;
    arc.cell_rise_s = {2e-11, 3e-11, 8e-11, 1.2e-10};
    arc.cell_fall_s = {1e-11, 2e-11, 6e-11, 9e-11};
    arc.rise_transition_s = {1e-11, 4e-11, 2e-10, 3e-10};
    arc.fall_transition_s = {1e-11, 3e-11, 2e-10, 3e-10};
    arc.ok = true;
    return arc;
}

// The same arc on the three-state output of einvp_1, loaded outside the cell with 0.4996 and 1.15698 fF
// (the kit's index less the kit's Z), each edge's tables indexed at that load plus Z's own value for the edge
inline ugli::TimingArcResult three_state_timing_arc(double rise_z_f, double fall_z_f)
{
    ugli::ArcIndex index;
    index.cell = "einvp_1";
    index.pin = "A";
    index.output = "Z";
    index.slews_ns = {0.01, 0.5};
    index.loads_pf = {0.0024256, 0.00308298};
    index.kit_z_pf = 0.001926;

    auto arc = hand_timing_arc();
    arc.external_loads_f.clear();
    arc.rise_loads_f.clear();
    arc.fall_loads_f.clear();
    for (double load : index.external_loads_pf())
        arc.external_loads_f.push_back(load * 1e-12);
    for (double load : index.written_loads_pf(rise_z_f * 1e12))
        arc.rise_loads_f.push_back(load * 1e-12);
    for (double load : index.written_loads_pf(fall_z_f * 1e12))
        arc.fall_loads_f.push_back(load * 1e-12);
    return arc;
}

}  // namespace results_support
