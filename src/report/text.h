// Number text of the reports
#pragma once

#include <cstdio>
#include <string>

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

}  // namespace ugli
