#pragma once

#include <stdexcept>

namespace model {

// a run or an input that cannot be used
class ModelError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

}
