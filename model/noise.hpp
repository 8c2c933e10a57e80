#pragma once

#include <cstdint>
#include <random>
#include <vector>

namespace model {

// Fractional frequency noise of the ring, drawn once per interval and held over it.
// White FM gives each interval a timing variance of c dt. Flicker FM is a sum of
// first-order processes with equal variances and corners spaced evenly in log f, whose
// spectra add up to h / f between the lowest and the highest corner.
class RingNoise {
public:
    RingNoise(double white_constant, double flicker_coefficient, uint64_t seed);

    double next(double interval);       // y over the next interval (s)
    void disable();

    static constexpr double lowest_corner_hz = 1e3;
    static constexpr double highest_corner_hz = 1e7;    // held over a reference cycle
    static constexpr int corners_per_decade = 2;

private:
    double white_;
    std::vector<double> rates_;         // 2 pi f_k
    std::vector<double> states_;
    double state_variance_;
    bool enabled_ = true;
    std::mt19937_64 generator_;
    std::normal_distribution<double> gauss_{0.0, 1.0};
};

}
