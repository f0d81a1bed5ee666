// Text of the reports
#pragma once

#include <cstdio>
#include <string>
#include <vector>

namespace ugli {

inline std::string format(const char* pattern, double value)
{
    char text[64];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

// Amperes, farads or the like in units of 1e-15
inline std::string femto(double value)
{
    return format("%.4g", value * 1e15);
}

// Items with a separator between each two
inline std::string join(const std::vector<std::string>& items, const std::string& separator)
{
    std::string text;
    for (const auto& item : items)
        text += (text.empty() ? "" : separator) + item;
    return text;
}

}  // namespace ugli
