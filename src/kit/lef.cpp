// LEF macro areas
#include "kit/lef.h"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>

#include "kit/catalogue.h"

namespace ugli {

namespace {

bool parse_length(const std::string& text, double& length)
{
    errno = 0;
    char* end = nullptr;
    length = std::strtod(text.c_str(), &end);
    return !text.empty() && errno == 0 && end == text.c_str() + text.size() && std::isfinite(length) && length > 0;
}

}  // namespace

std::map<std::string, double> read_lef_areas(const std::filesystem::path& lef,
                                             const std::vector<std::string>& full_names)
{
    std::ifstream in(lef);
    if (!in)
        throw InputError("cannot read LEF " + lef.string());

    const std::set<std::string> wanted(full_names.begin(), full_names.end());
    std::map<std::string, double> areas;
    std::string macro;
    std::string line;
    int line_number = 0;
    while (std::getline(in, line)) {
        ++line_number;
        std::istringstream words(line);
        std::string keyword;
        if (!(words >> keyword))
            continue;

        // Track the macro being read
        if (keyword == "MACRO") {
            words >> macro;
            continue;
        }
        if (keyword == "END") {
            std::string name;
            if (words >> name && name == macro)
                macro.clear();
            continue;
        }
        if (keyword != "SIZE" || !wanted.count(macro))
            continue;

        // Read SIZE w BY h ;
        std::string width_text, by, height_text, end, extra;
        words >> width_text >> by >> height_text >> end;
        double width = 0, height = 0;
        if (by != "BY" || end != ";" || (words >> extra) || !parse_length(width_text, width) ||
            !parse_length(height_text, height))
            throw InputError("LEF " + lef.string() + " line " + std::to_string(line_number) + ": garbled SIZE of " +
                             macro + ": " + line);
        if (areas.count(macro))
            throw InputError("LEF " + lef.string() + " gives macro " + macro + " more than one SIZE");
        areas[macro] = width * height;
    }

    for (const auto& name : full_names)
        if (!areas.count(name))
            throw InputError("LEF " + lef.string() + " has no SIZE for macro " + name);
    return areas;
}

}  // namespace ugli
