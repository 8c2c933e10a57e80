#pragma once

#include "meas/phase.hpp"
#include "meas/step.hpp"

#include <cstddef>
#include <optional>
#include <vector>

namespace model {

// LOCK
struct LockSample {
    double error;                       // s, NaN for a slip
    bool final_gear;
};

// Index of the cycle that completes the first run of `run` cycles within `limit` in the
// final gear
std::optional<size_t> lock_index(const std::vector<LockSample>& samples, size_t run,
                                 double limit);

// Cycle slips in the phase errors of successive cycles (NaN where no fb rise lies within
// half a period). A run of cycles without a rise counts once, and so does a jump of more
// than half a period between two defined errors, which is the nearest rise changing.
long count_slips(const std::vector<double>& errors, double period);

// WORST OVER CASES
struct Extreme {
    double value;
    size_t index;
};

Extreme largest(const std::vector<double>& values);
Extreme largest_magnitude(const std::vector<double>& values);
double median(std::vector<double> values);
double rms_about_mean(const std::vector<double>& values);

// SPECTRA
// One-sided power spectral density of evenly spaced samples (Hann window), units^2/Hz
struct Spectrum {
    double resolution;                  // Hz
    std::vector<double> density;        // bin k at k * resolution
};

Spectrum power_spectrum(const std::vector<double>& samples, double rate);
double integrated_rms(const Spectrum& spectrum, double low, double high);

// Largest spectral line between two frequencies, read with a flat-top window, so its
// amplitude holds wherever it falls between bins
struct Tone {
    double frequency;                   // Hz
    double amplitude;                   // peak, units of the samples
};

Tone largest_tone(const std::vector<double>& samples, double rate, double low, double high);

// phase modulation of timing amplitude x on a carrier f0, one sideband
double sideband_dbc(double timing_amplitude, double carrier);

// STEP RESPONSE
meas::StepResponse step_response(const std::vector<meas::PhaseSample>& samples, double step_time,
                                 size_t baseline_cycles);

}
