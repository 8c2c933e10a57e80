#include "measure.hpp"

#include "error.hpp"
#include "meas/error.hpp"

#include <algorithm>
#include <cmath>
#include <complex>

namespace model {

namespace {

constexpr double pi = 3.14159265358979323846;

void fft(std::vector<std::complex<double>>& data)
{
    const size_t size = data.size();
    for (size_t index = 1, reversed = 0; index < size; ++index) {
        size_t bit = size >> 1;
        for (; reversed & bit; bit >>= 1)
            reversed ^= bit;
        reversed ^= bit;
        if (index < reversed)
            std::swap(data[index], data[reversed]);
    }
    for (size_t length = 2; length <= size; length <<= 1) {
        const double angle = -2 * pi / static_cast<double>(length);
        const std::complex<double> turn(std::cos(angle), std::sin(angle));
        for (size_t start = 0; start < size; start += length) {
            std::complex<double> factor(1, 0);
            for (size_t offset = 0; offset < length / 2; ++offset) {
                const auto even = data[start + offset];
                const auto odd = data[start + offset + length / 2] * factor;
                data[start + offset] = even + odd;
                data[start + offset + length / 2] = even - odd;
                factor *= turn;
            }
        }
    }
}

void require_length(const std::vector<double>& samples)
{
    const size_t size = samples.size();
    if (size < 16 || (size & (size - 1)) != 0)
        throw ModelError("a spectrum needs a power of 2 of at least 16 samples, not " +
                         std::to_string(size));
    for (const double value : samples)
        if (!std::isfinite(value))
            throw ModelError("a spectrum sample is not a number");
}

template <typename Window>
std::vector<std::complex<double>> windowed(const std::vector<double>& samples, Window window,
                                           double& sum, double& square_sum)
{
    double mean = 0;
    for (const double value : samples)
        mean += value;
    mean /= static_cast<double>(samples.size());

    std::vector<std::complex<double>> data(samples.size());
    sum = 0;
    square_sum = 0;
    for (size_t index = 0; index < samples.size(); ++index) {
        const double weight = window(2 * pi * index / static_cast<double>(samples.size()));
        data[index] = (samples[index] - mean) * weight;
        sum += weight;
        square_sum += weight * weight;
    }
    fft(data);
    return data;
}

}

// LOCK
std::optional<size_t> lock_index(const std::vector<LockSample>& samples, size_t run, double limit)
{
    if (run == 0)
        throw ModelError("a lock run needs at least one cycle");
    size_t inside = 0;
    for (size_t index = 0; index < samples.size(); ++index) {
        const LockSample& sample = samples[index];
        const bool good = sample.final_gear && !std::isnan(sample.error) &&
                          std::fabs(sample.error) <= limit;
        inside = good ? inside + 1 : 0;
        if (inside == run)
            return index;
    }
    return std::nullopt;
}

long count_slips(const std::vector<double>& errors, double period)
{
    if (!(period > 0) || !std::isfinite(period))
        throw ModelError("slips need a positive period");
    long slips = 0;
    bool missing = false;
    std::optional<double> last;
    for (const double error : errors) {
        if (std::isnan(error)) {
            slips += !missing;
            missing = true;
            last.reset();
            continue;
        }
        if (!std::isfinite(error) || std::fabs(error) > period / 2 * (1 + 1e-9))
            throw ModelError("a phase error lies beyond half a period");
        if (last && std::fabs(error - *last) > period / 2)
            ++slips;
        missing = false;
        last = error;
    }
    return slips;
}

// WORST OVER CASES
Extreme largest(const std::vector<double>& values)
{
    if (values.empty())
        throw ModelError("no cases to take the worst of");
    size_t best = 0;
    for (size_t index = 0; index < values.size(); ++index) {
        if (std::isnan(values[index]))
            throw ModelError("case " + std::to_string(index) + " has no figure");
        if (values[index] > values[best])
            best = index;
    }
    return Extreme{values[best], best};
}

Extreme largest_magnitude(const std::vector<double>& values)
{
    std::vector<double> magnitudes;
    for (const double value : values)
        magnitudes.push_back(std::fabs(value));
    const Extreme worst = largest(magnitudes);
    return Extreme{values[worst.index], worst.index};
}

double median(std::vector<double> values)
{
    if (values.empty())
        throw ModelError("no cases to take the median of");
    std::sort(values.begin(), values.end());
    const size_t middle = values.size() / 2;
    return values.size() % 2 ? values[middle] : (values[middle - 1] + values[middle]) / 2;
}

double rms_about_mean(const std::vector<double>& values)
{
    if (values.size() < 2)
        throw ModelError("an rms needs at least two values");
    double mean = 0;
    for (const double value : values)
        mean += value;
    mean /= static_cast<double>(values.size());
    double sum = 0;
    for (const double value : values)
        sum += (value - mean) * (value - mean);
    return std::sqrt(sum / static_cast<double>(values.size()));
}

// SPECTRA
Spectrum power_spectrum(const std::vector<double>& samples, double rate)
{
    require_length(samples);
    double sum = 0;
    double square_sum = 0;
    const auto data = windowed(samples, [](double angle) { return 0.5 - 0.5 * std::cos(angle); },
                               sum, square_sum);

    Spectrum spectrum{rate / static_cast<double>(samples.size()), {}};
    for (size_t bin = 0; bin <= samples.size() / 2; ++bin) {
        const double scale = bin == 0 || bin == samples.size() / 2 ? 1 : 2;
        spectrum.density.push_back(scale * std::norm(data[bin]) / (rate * square_sum));
    }
    return spectrum;
}

double integrated_rms(const Spectrum& spectrum, double low, double high)
{
    if (!(low < high))
        throw ModelError("the integration band is empty");
    const double top = spectrum.resolution * static_cast<double>(spectrum.density.size() - 1);
    if (low < spectrum.resolution || high > top)
        throw ModelError("the integration band reaches past the spectrum");
    double power = 0;
    for (size_t bin = 0; bin < spectrum.density.size(); ++bin) {
        const double frequency = spectrum.resolution * static_cast<double>(bin);
        if (frequency >= low && frequency <= high)
            power += spectrum.density[bin] * spectrum.resolution;
    }
    return std::sqrt(power);
}

Tone largest_tone(const std::vector<double>& samples, double rate, double low, double high)
{
    require_length(samples);
    double sum = 0;
    double square_sum = 0;
    const auto flat_top = [](double angle) {
        return 0.21557895 - 0.41663158 * std::cos(angle) + 0.277263158 * std::cos(2 * angle) -
               0.083578947 * std::cos(3 * angle) + 0.006947368 * std::cos(4 * angle);
    };
    const auto data = windowed(samples, flat_top, sum, square_sum);

    const double resolution = rate / static_cast<double>(samples.size());
    const size_t first = static_cast<size_t>(std::ceil(low / resolution));
    const size_t last = std::min(static_cast<size_t>(std::floor(high / resolution)),
                                 samples.size() / 2 - 1);
    if (first == 0 || first > last)
        throw ModelError("the tone search band is empty or reaches DC");
    size_t best = first;
    for (size_t bin = first; bin <= last; ++bin)
        if (std::abs(data[bin]) > std::abs(data[best]))
            best = bin;
    return Tone{resolution * static_cast<double>(best), 2 * std::abs(data[best]) / sum};
}

double sideband_dbc(double timing_amplitude, double carrier)
{
    const double phase_amplitude = 2 * pi * carrier * timing_amplitude;
    return 20 * std::log10(phase_amplitude / 2);
}

// STEP RESPONSE
meas::StepResponse step_response(const std::vector<meas::PhaseSample>& samples, double step_time,
                                 size_t baseline_cycles)
{
    try {
        return meas::step_response(samples, step_time, baseline_cycles);
    } catch (const meas::MeasureError& error) {
        throw ModelError(error.what());
    }
}

}
