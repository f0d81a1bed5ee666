// Markdown report of one corner
#pragma once

#include <string>

#include "measure/results.h"

namespace ugli {

// The report names the run that made it
std::string corner_report(const CornerResults& results, const std::string& run_name);

}  // namespace ugli
