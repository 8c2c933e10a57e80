#pragma once

#include "phase.hpp"

#include <cstddef>
#include <string>
#include <vector>

namespace meas {

struct StepResponse {
    double baseline;             // s
    double baseline_spread;      // s
    double step;                 // s, first response sample
    double first_crossing;       // s after the step
    double undershoot;           // s, signed
    double second_crossing;      // s after the step
    size_t cycles;
};

StepResponse step_response(const std::vector<PhaseSample>& samples, double step_time,
                           size_t baseline_cycles);

std::vector<PhaseSample> read_phases(const std::string& path);

}
