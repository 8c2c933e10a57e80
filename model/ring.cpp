#include "ring.hpp"

#include "error.hpp"

#include <cmath>

namespace model {

Ring::Ring(const Plant& plant)
    : plant_(plant),
      vdd_v_(plant.vdd_v),
      temp_c_(plant.temp_c),
      tau_(plant.tail_tau_ns * 1e-9),
      tail_fraction_(plant.tail_tau_ns > 0 ? plant.tail_fraction : 0)
{
}

void Ring::start(double time, double phase, int band, int code, double vdd_v, double temp_c)
{
    band_ = band;
    code_ = code;
    vdd_v_ = vdd_v;
    temp_c_ = temp_c;
    time_ = time;
    phase_ = phase;
    remaining_ = 0;
    noise_ = 0;
    settled_ = settled_frequency(band, code);
}

void Ring::set_scale(double scale)
{
    scale_ = scale;
    settled_ = settled_frequency(band_, code_);
}

void Ring::set_linear_gain(int band, int code, double ppm_per_code)
{
    linear_ = true;
    linear_band_ = band;
    linear_code_ = code;
    linear_ppm_ = ppm_per_code;
    settled_ = settled_frequency(band_, code_);
}

double Ring::settled_frequency(int band, int code) const
{
    if (linear_ && band == linear_band_) {
        const double center =
            ring_frequency(plant_, band, linear_code_, vdd_v_, temp_c_) * scale_;
        return center * (1 + linear_ppm_ * 1e-6 * (code - linear_code_));
    }
    return ring_frequency(plant_, band, code, vdd_v_, temp_c_) * scale_;
}

// CHANGES
void Ring::set_code(double time, int band, int code)
{
    advance(time);
    const double settled = settled_frequency(band, code);
    remaining_ += tail_fraction_ * (settled - settled_);
    settled_ = settled;
    band_ = band;
    code_ = code;
}

void Ring::set_environment(double time, double vdd_v, double temp_c)
{
    advance(time);
    vdd_v_ = vdd_v;
    temp_c_ = temp_c;
    settled_ = settled_frequency(band_, code_);
}

void Ring::set_noise(double time, double fractional)
{
    advance(time);
    noise_ = fractional;
}

// CLOSED FORM
double Ring::phase(double time) const
{
    const double elapsed = time - time_;
    const double tail = remaining_ == 0 ? 0 : remaining_ * tau_ * -std::expm1(-elapsed / tau_);
    return phase_ + (1 + noise_) * (settled_ * elapsed - tail);
}

double Ring::frequency(double time) const
{
    const double tail = remaining_ == 0 ? 0 : remaining_ * std::exp(-(time - time_) / tau_);
    return (1 + noise_) * (settled_ - tail);
}

void Ring::advance(double time)
{
    if (time < time_)
        throw ModelError("ring advanced backwards in time");
    const double elapsed = time - time_;
    phase_ = phase(time);
    if (remaining_ != 0)
        remaining_ *= std::exp(-elapsed / tau_);
    time_ = time;
}

// Newton on a monotone phase, started from the present frequency
double Ring::time_of_phase(double target) const
{
    if (target <= phase_)
        return time_;
    double time = time_ + (target - phase_) / frequency(time_);
    for (int iteration = 0; iteration < 60; ++iteration) {
        const double rate = frequency(time);
        if (!(rate > 0))
            throw ModelError("ring frequency is not positive");
        const double step = (phase(time) - target) / rate;
        time -= step;
        if (time < time_)
            time = time_;
        if (std::fabs(step) < 1e-17)
            return time;
    }
    throw ModelError("ring phase solve did not converge");
}

}
