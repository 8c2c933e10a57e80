#include "detector.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

namespace model {

Detector::Detector(const Plant& plant, uint64_t seed)
    : offset_(plant.detector_offset_ps * 1e-12),
      window_(plant.detector_window_ps * 1e-12),
      noise_(plant.detector_noise_ps * 1e-12),
      generator_(seed)
{
}

Decision Detector::decide(double ref_time, const std::deque<FeedbackPulse>& pulses)
{
    const double jitter = noise_ * gauss_(generator_);
    const double sample = ref_time + offset_ - jitter;

    bool high = false;
    double closest = std::numeric_limits<double>::infinity();
    for (const FeedbackPulse& pulse : pulses) {
        if (pulse.rise <= sample && sample < pulse.fall)
            high = true;
        closest = std::min({closest, std::fabs(sample - pulse.rise), std::fabs(sample - pulse.fall)});
    }

    Decision decision{high, false, std::numeric_limits<double>::quiet_NaN()};
    if (closest < window_ / 2) {
        decision.early = coin_(generator_);
        decision.metastable = true;
    }
    if (const auto rise = nearest_rise(pulses, ref_time))
        decision.seen_error = *rise - ref_time + jitter;
    return decision;
}

std::optional<double> nearest_rise(const std::deque<FeedbackPulse>& pulses, double time)
{
    std::optional<double> best;
    for (const FeedbackPulse& pulse : pulses)
        if (!best || std::fabs(pulse.rise - time) < std::fabs(*best - time))
            best = pulse.rise;
    return best;
}

}
