#pragma once

#include "edges.hpp"

#include <cstddef>
#include <optional>
#include <vector>

namespace meas {

struct PhaseSample {
    double ref_time;             // s
    bool slip;
    double error;                // s, FB edge minus REF edge
};

struct LockRun {
    size_t locked_cycles;
    long lock_cycle;             // -1 when no final run
};

struct Settling {
    double cycles;
    double time;                 // s, from the first REF edge
    double overshoot;            // s, magnitude
    double initial_error;        // s
};

std::optional<double> nearest_edge(const std::vector<double>& times, double target);

std::vector<PhaseSample> phase_errors(const Edges& ref, const Edges& fb, double record_start,
                                      double record_end);

size_t count_slips(const std::vector<PhaseSample>& samples);
double final_error(const std::vector<PhaseSample>& samples);
double largest_error(const std::vector<PhaseSample>& samples);

LockRun final_lock_run(const std::vector<PhaseSample>& samples, const std::vector<bool>& lock_high,
                       double limit);
Settling settling(const std::vector<PhaseSample>& samples, double band);

}
