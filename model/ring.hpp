#pragma once

#include "plant.hpp"

namespace model {

// Ring phase in cycles, in closed form between changes. The frequency is
//   f(t) = (F - R exp(-(t - t0) / tau)) (1 + y)
// with F the settled frequency of the codes, R the part of past code steps still to
// arrive, and y the noise held since t0.
class Ring {
public:
    explicit Ring(const Plant& plant);

    void start(double time, double phase, int band, int code, double vdd_v, double temp_c);
    void set_scale(double scale);               // trim of the whole table
    void set_linear_gain(int band, int code, double ppm_per_code);

    void set_code(double time, int band, int code);
    void set_environment(double time, double vdd_v, double temp_c);
    void set_noise(double time, double fractional);

    double phase(double time) const;
    double frequency(double time) const;
    double time_of_phase(double target) const;  // first time the phase reaches target
    void advance(double time);

    double settled_frequency(int band, int code) const;
    double settled_frequency() const { return settled_; }
    int band() const { return band_; }
    int code() const { return code_; }
    double time() const { return time_; }

private:
    const Plant& plant_;
    double scale_ = 1;
    bool linear_ = false;
    int linear_band_ = 0;
    int linear_code_ = 0;
    double linear_ppm_ = 0;

    int band_ = 0;
    int code_ = 0;
    double vdd_v_ = 0;
    double temp_c_ = 0;

    double time_ = 0;
    double phase_ = 0;
    double settled_ = 0;
    double remaining_ = 0;
    double noise_ = 0;
    double tau_ = 0;
    double tail_fraction_ = 0;
};

}
