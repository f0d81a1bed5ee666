// LEF macro areas
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace ugli {

// SIZE w BY h of each named macro in um^2, by full macro name. Throws InputError
// naming the file for a missing file, an absent macro or a garbled SIZE.
std::map<std::string, double> read_lef_areas(const std::filesystem::path& lef,
                                             const std::vector<std::string>& full_names);

}  // namespace ugli
