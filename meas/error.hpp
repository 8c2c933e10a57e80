#pragma once

#include <stdexcept>

namespace meas {

// measurement cannot be made
class MeasureError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// bad command line
class UsageError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

}
