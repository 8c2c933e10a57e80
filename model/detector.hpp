#pragma once

#include "plant.hpp"

#include <cstdint>
#include <deque>
#include <optional>
#include <random>

namespace model {

struct FeedbackPulse {
    double rise;                        // s
    double fall;                        // s
};

struct Decision {
    bool early;
    bool metastable;
    double seen_error;                  // s, fb rise less ref with the detector's noise
};

// Bang-bang decision from the fb waveform at the reference edge. The latch samples fb
// at ref + offset, moved by its noise, so with a bad duty a late fb can read as early.
class Detector {
public:
    Detector(const Plant& plant, uint64_t seed);

    Decision decide(double ref_time, const std::deque<FeedbackPulse>& pulses);
    void disable_noise() { noise_ = 0; }

private:
    double offset_;
    double window_;
    double noise_;
    std::mt19937_64 generator_;
    std::normal_distribution<double> gauss_{0.0, 1.0};
    std::bernoulli_distribution coin_{0.5};
};

std::optional<double> nearest_rise(const std::deque<FeedbackPulse>& pulses, double time);

}
