// Input errors
#pragma once

#include <stdexcept>

namespace ugli {

// An error in an input that the user named; the message names the input
class InputError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

}  // namespace ugli
