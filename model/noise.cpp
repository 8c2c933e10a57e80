#include "noise.hpp"

#include <cmath>

namespace model {

namespace {
constexpr double pi = 3.14159265358979323846;
}

RingNoise::RingNoise(double white_constant, double flicker_coefficient, uint64_t seed)
    : white_(white_constant), generator_(seed)
{
    // One-sided S_y of a pole at rate L with variance s^2 is 4 L s^2 / (L^2 + w^2); poles r
    // apart in frequency sum to s^2 / (f ln r), so s^2 = h ln r.
    const double ratio = std::pow(10.0, 1.0 / corners_per_decade);
    state_variance_ = flicker_coefficient * std::log(ratio);
    for (double corner = lowest_corner_hz; corner <= highest_corner_hz * 1.0001; corner *= ratio)
        rates_.push_back(2 * pi * corner);

    // stationary start
    for (size_t pole = 0; pole < rates_.size(); ++pole)
        states_.push_back(std::sqrt(state_variance_) * gauss_(generator_));
}

double RingNoise::next(double interval)
{
    const double white = gauss_(generator_);
    double flicker = 0;
    for (size_t pole = 0; pole < rates_.size(); ++pole) {
        const double decay = std::exp(-rates_[pole] * interval);
        states_[pole] = decay * states_[pole] +
                        std::sqrt(state_variance_ * (1 - decay * decay)) * gauss_(generator_);
        flicker += states_[pole];
    }
    if (!enabled_)
        return 0;
    return std::sqrt(white_ / interval) * white + flicker;
}

void RingNoise::disable()
{
    enabled_ = false;
}

}
