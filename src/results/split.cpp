// Transistor readings and the leakage split
#include "results/split.h"

namespace ugli {

double LeakageSplit::closure() const
{
    return total_w != 0 ? (sum_w() - total_w) / total_w : 0;
}

}  // namespace ugli
