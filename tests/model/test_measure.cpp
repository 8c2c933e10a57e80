#include "model_check.hpp"

#include "model/error.hpp"
#include "model/measure.hpp"

#include <cmath>
#include <limits>
#include <random>
#include <vector>

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double ps = 1e-12;
constexpr double ns = 1e-9;
constexpr double slip = std::numeric_limits<double>::quiet_NaN();

std::vector<model::LockSample> lock_samples(const std::vector<double>& errors_ps, int final_from)
{
    std::vector<model::LockSample> samples;
    for (size_t index = 0; index < errors_ps.size(); ++index)
        samples.push_back(model::LockSample{errors_ps[index] * ps, static_cast<int>(index) >= final_from});
    return samples;
}

std::vector<double> tones(const std::vector<std::pair<double, double>>& list, double rate, size_t size)
{
    std::vector<double> samples(size, 0.0);
    for (size_t index = 0; index < size; ++index)
        for (const auto& [frequency, amplitude] : list)
            samples[index] += amplitude * std::sin(2 * pi * frequency * index / rate + 0.3);
    return samples;
}

}

// LOCK
TEST_CASE(lock_needs_a_whole_run_in_the_final_gear)
{
    std::vector<double> errors(40, 50.0);
    CHECK(*model::lock_index(lock_samples(errors, 0), 16, 100 * ps) == 15);
    CHECK(*model::lock_index(lock_samples(errors, 10), 16, 100 * ps) == 25);

    // one cycle over the limit, of either sign, or a slip restarts the run
    for (const double bad : {120.0, -120.0, slip}) {
        std::vector<double> broken = errors;
        broken[20] = bad;
        CHECK(*model::lock_index(lock_samples(broken, 10), 16, 100 * ps) == 36);
    }
    std::vector<double> edge = errors;
    edge[12] = -100;
    CHECK(*model::lock_index(lock_samples(edge, 0), 16, 100 * ps) == 15);

    CHECK(!model::lock_index(lock_samples(std::vector<double>(15, 0.0), 0), 16, 100 * ps));
    CHECK(!model::lock_index(lock_samples(errors, 30), 16, 100 * ps));
}

// SLIPS
namespace {

// Phase errors of an fb edge train that walks by `drift` periods a cycle, read from the
// nearest edge as the loop reads them
std::vector<double> walking_errors(double drift, int cycles, double period)
{
    std::vector<double> errors;
    for (int cycle = 0; cycle < cycles; ++cycle) {
        const double phase = drift * cycle;
        errors.push_back((phase - std::round(phase)) * period);
    }
    return errors;
}

}

TEST_CASE(slips_of_a_walking_edge_in_either_direction)
{
    // 7 % a cycle over 100 cycles passes 6.93 periods, 7 half-period crossings
    const double period = 25 * ns;
    const std::vector<double> fast = walking_errors(0.07, 100, period);
    const std::vector<double> slow(fast.rbegin(), fast.rend());
    CHECK(model::count_slips(fast, period) == 7);
    CHECK(model::count_slips(slow, period) == 7);
    CHECK(model::count_slips(walking_errors(0.14, 100, period), period) == 14);
    CHECK(model::count_slips(walking_errors(-0.14, 100, period), period) == 14);
}

TEST_CASE(slips_near_lock_and_without_edges)
{
    const double period = 25 * ns;
    CHECK(model::count_slips({10 * ps, -40 * ps, 90 * ps, -5 * ps}, period) == 0);
    CHECK(model::count_slips({12.4 * ns, -12.4 * ns, 12.4 * ns}, period) == 2);
    CHECK(model::count_slips({0.0, slip, slip, 0.0}, period) == 1);
    CHECK(model::count_slips({0.0, slip, 0.0, slip}, period) == 2);
    CHECK(model::count_slips({}, period) == 0);
}

TEST_CASE(bad_slip_input_fails)
{
    CHECK_MODEL_ERROR(model::count_slips({0.0, 13 * ns}, 25 * ns));
    CHECK_MODEL_ERROR(model::count_slips({0.0, std::numeric_limits<double>::infinity()}, 25 * ns));
    CHECK_MODEL_ERROR(model::count_slips({0.0}, 0));
    CHECK_MODEL_ERROR(model::count_slips({0.0}, slip));
}

// WORST OVER CASES
TEST_CASE(worst_is_found_in_either_order)
{
    const model::Extreme first = model::largest({7.5, 3.0, 5.0});
    const model::Extreme last = model::largest({3.0, 5.0, 7.5});
    CHECK_NEAR(first.value, 7.5, 0);
    CHECK_NEAR(last.value, 7.5, 0);
    CHECK(first.index == 0 && last.index == 2);

    const model::Extreme negative = model::largest_magnitude({40.0, -90.0, 60.0});
    const model::Extreme positive = model::largest_magnitude({-40.0, 90.0, -60.0});
    CHECK_NEAR(negative.value, -90, 0);
    CHECK_NEAR(positive.value, 90, 0);

    CHECK_NEAR(model::median({4.0, 1.0, 3.0, 2.0}), 2.5, 1e-12);
    CHECK_NEAR(model::median({9.0, 1.0, 5.0}), 5, 1e-12);
    CHECK_MODEL_ERROR(model::largest({}));
    CHECK_MODEL_ERROR(model::largest({1.0, slip}));
    CHECK_MODEL_ERROR(model::median({}));
}

TEST_CASE(rms_about_the_mean)
{
    CHECK_NEAR(model::rms_about_mean({1.0, 3.0, 1.0, 3.0}), 1, 1e-12);
    CHECK_NEAR(model::rms_about_mean({-8.0, -12.0}), 2, 1e-12);
    CHECK_MODEL_ERROR(model::rms_about_mean({1.0}));
}

// SPECTRA
TEST_CASE(jitter_of_a_tone_inside_and_outside_the_band)
{
    const double rate = 160e6;
    const auto inside = tones({{1e6, 10 * ps}}, rate, 1 << 15);
    const model::Spectrum spectrum = model::power_spectrum(inside, rate);
    CHECK_NEAR(model::integrated_rms(spectrum, 10e3, 20e6) / ps, 10 / std::sqrt(2.0), 0.05);

    const auto outside = tones({{1e6, 10 * ps}, {40e6, 30 * ps}}, rate, 1 << 15);
    CHECK_NEAR(model::integrated_rms(model::power_spectrum(outside, rate), 10e3, 20e6) / ps,
               10 / std::sqrt(2.0), 0.05);
}

TEST_CASE(jitter_of_white_noise)
{
    std::mt19937_64 generator(5);
    std::normal_distribution<double> gauss(0, 3 * ps);
    std::vector<double> samples;
    for (int index = 0; index < (1 << 16); ++index)
        samples.push_back(gauss(generator));
    const double rate = 40e6;
    // half the band holds half the power
    const model::Spectrum spectrum = model::power_spectrum(samples, rate);
    CHECK_NEAR(model::integrated_rms(spectrum, 10e3, 10e6) / ps, 3 / std::sqrt(2.0), 0.05);
}

TEST_CASE(bad_spectrum_input_fails)
{
    CHECK_MODEL_ERROR(model::power_spectrum(std::vector<double>(1000, 0.0), 1e6));
    CHECK_MODEL_ERROR(model::power_spectrum(std::vector<double>(8, 0.0), 1e6));
    std::vector<double> samples(1024, 0.0);
    samples[3] = slip;
    CHECK_MODEL_ERROR(model::power_spectrum(samples, 1e6));
    const model::Spectrum spectrum = model::power_spectrum(std::vector<double>(1024, 0.0), 1e6);
    CHECK_MODEL_ERROR(model::integrated_rms(spectrum, 1e3, 600e3));
    CHECK_MODEL_ERROR(model::integrated_rms(spectrum, 5e3, 4e3));
}

TEST_CASE(largest_tone_in_either_order)
{
    const double rate = 160e6;
    const size_t size = 1 << 15;
    // 4.7 MHz falls between bins, so the flat-top window must still read it whole
    const model::Tone low = model::largest_tone(tones({{4.7e6, 2 * ps}, {40e6, 1 * ps}}, rate, size),
                                                rate, 100e3, 40e6);
    const model::Tone high = model::largest_tone(tones({{4.7e6, 1 * ps}, {40e6, 2 * ps}}, rate, size),
                                                 rate, 100e3, 40e6);
    CHECK_NEAR(low.frequency / 1e6, 4.7, 0.01);
    CHECK_NEAR(low.amplitude / ps, 2, 0.01);
    CHECK_NEAR(high.frequency / 1e6, 40, 0.01);
    CHECK_NEAR(high.amplitude / ps, 2, 0.01);
    CHECK_MODEL_ERROR(model::largest_tone(tones({{1e6, 1 * ps}}, rate, size), rate, 0, 40e6));
}

TEST_CASE(sideband_level_of_a_timing_tone)
{
    // 2.4 ps peak at 640 MHz is 9.65 mrad, -46.3 dBc a sideband
    CHECK_NEAR(model::sideband_dbc(2.4 * ps, 640e6), -46.32, 0.01);
    CHECK_NEAR(model::sideband_dbc(4.8 * ps, 640e6) - model::sideband_dbc(2.4 * ps, 640e6), 6.02, 0.01);
}

// STEP RESPONSE
TEST_CASE(step_response_crossings_and_undershoot)
{
    const double period = 25 * ns;
    const std::vector<double> before = {10, 12, 8, 10, 10};
    const std::vector<double> after = {-490, -290, -90, 110, 60, 10, -40};
    for (const double sign : {1.0, -1.0}) {
        std::vector<meas::PhaseSample> samples;
        size_t cycle = 0;
        for (const double error : before)
            samples.push_back(meas::PhaseSample{cycle++ * period, false, sign * error * ps});
        for (const double error : after)
            samples.push_back(meas::PhaseSample{cycle++ * period, false, sign * error * ps});
        const double step_time = 4.25 * period;
        const meas::StepResponse response = model::step_response(samples, step_time, 5);

        // baseline 10 ps; the response crosses zero 0.5 and 5.2 cycles after the third sample
        CHECK_NEAR(response.baseline / ps, sign * 10, 1e-9);
        CHECK_NEAR(response.step / ps, sign * -500, 1e-9);
        CHECK_NEAR(response.first_crossing / ns, (0.75 + 2.5) * 25, 1e-9);
        CHECK_NEAR(response.undershoot / ps, sign * 100, 1e-9);
        CHECK_NEAR(response.second_crossing / ns, (0.75 + 5) * 25, 1e-9);
    }
}

TEST_CASE(step_response_without_crossing_fails)
{
    std::vector<meas::PhaseSample> samples;
    for (int cycle = 0; cycle < 12; ++cycle)
        samples.push_back(meas::PhaseSample{cycle * 25 * ns, false, (cycle < 5 ? 0 : -300) * ps});
    CHECK_MODEL_ERROR(model::step_response(samples, 4.25 * 25 * ns, 5));
    CHECK_MODEL_ERROR(model::step_response(samples, 2.25 * 25 * ns, 5));
}
