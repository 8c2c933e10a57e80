#include "model_check.hpp"
#include "plants.hpp"

#include "model/detector.hpp"
#include "model/divider.hpp"
#include "model/error.hpp"
#include "model/measure.hpp"
#include "model/noise.hpp"
#include "model/ring.hpp"

#include <cmath>
#include <deque>
#include <vector>

namespace {
constexpr double ps = 1e-12;
constexpr double ns = 1e-9;
}

// RING
TEST_CASE(ring_phase_at_fixed_codes)
{
    const model::Plant plant = round_plant();
    model::Ring ring(plant);
    ring.start(0, 5, 10, 512, 1.8, 27);
    CHECK_NEAR(ring.frequency(10 * ns), 900e6, 1e-3);
    CHECK_NEAR(ring.phase(100 * ns), 5 + 90, 1e-9);
    CHECK_NEAR(ring.time_of_phase(5 + 900) / ns, 1000, 1e-6);
}

TEST_CASE(code_step_arrives_partly_at_once_and_the_rest_through_the_tail)
{
    const model::Plant plant = round_plant();
    model::Ring ring(plant);
    ring.start(0, 0, 0, 512, 1.8, 27);
    ring.set_code(10 * ns, 0, 768);
    // 25 MHz step, 10 % of it with 1 us
    const double step = 25e6;
    CHECK_NEAR(ring.frequency(10 * ns), 1000e6 + 0.9 * step, 1e-3);
    CHECK_NEAR(ring.frequency(1010 * ns), 1000e6 + step * (1 - 0.1 * std::exp(-1.0)), 1e-3);

    // closed-form phase against a midpoint sum
    double phase = 0;
    const double dt = 0.01 * ns;
    for (double time = 10 * ns; time < 2010 * ns - dt / 2; time += dt)
        phase += ring.frequency(time + dt / 2) * dt;
    CHECK_NEAR(ring.phase(2010 * ns) - ring.phase(10 * ns), phase, 1e-6);

    // the solved edge lies on the closed form after an advance
    ring.advance(500 * ns);
    const double target = ring.phase(500 * ns) + 1234.5;
    CHECK_NEAR(ring.phase(ring.time_of_phase(target)), target, 1e-9);
}

TEST_CASE(ring_noise_moves_the_frequency)
{
    const model::Plant plant = round_plant();
    model::Ring ring(plant);
    ring.start(0, 0, 0, 512, 1.8, 27);
    ring.set_noise(0, 1e-3);
    CHECK_NEAR(ring.frequency(1 * ns), 1001e6, 1e-3);
}

TEST_CASE(linear_gain_and_scale_replace_the_table)
{
    const model::Plant plant = round_plant();
    model::Ring ring(plant);
    ring.start(0, 0, 4, 400, 1.8, 27);
    ring.set_linear_gain(4, 400, 100);
    ring.set_scale(800e6 / ring.settled_frequency(4, 400));
    CHECK_NEAR(ring.settled_frequency(), 800e6, 1e-3);
    CHECK_NEAR(ring.settled_frequency(4, 410), 800e6 * 1.001, 1e-3);
    CHECK_NEAR(ring.settled_frequency(4, 390), 800e6 * 0.999, 1e-3);
}

// NOISE
TEST_CASE(white_fm_gives_c_dt_a_cycle)
{
    const double white = 1e-15;
    const double interval = 25 * ns;
    model::RingNoise noise(white, 0, 7);
    double sum = 0;
    const int draws = 40000;
    for (int draw = 0; draw < draws; ++draw) {
        const double timing = noise.next(interval) * interval;
        sum += timing * timing;
    }
    CHECK_NEAR(sum / draws / (white * interval), 1, 0.03);
}

TEST_CASE(flicker_fm_spectrum_follows_h_over_f)
{
    const double flicker = 1e-13;
    const double interval = 25 * ns;
    model::RingNoise noise(0, flicker, 9);
    std::vector<double> samples;
    for (int draw = 0; draw < (1 << 17); ++draw)
        samples.push_back(noise.next(interval));
    const model::Spectrum spectrum = model::power_spectrum(samples, 1 / interval);

    // S_y(f) f over 20 to 200 kHz and over 0.5 to 2 MHz
    for (const double low : {20e3, 500e3}) {
        const double high = low == 20e3 ? 200e3 : 2e6;
        double sum = 0;
        int bins = 0;
        for (size_t bin = 1; bin < spectrum.density.size(); ++bin) {
            const double frequency = bin * spectrum.resolution;
            if (frequency >= low && frequency <= high) {
                sum += spectrum.density[bin] * frequency;
                ++bins;
            }
        }
        CHECK_NEAR(sum / bins / flicker, 1, 0.25);
    }
}

// DIVIDER
TEST_CASE(divider_restarts_half_a_division_after_the_next_ring_edge)
{
    model::Divider divider(20);
    divider.start(20);
    divider.hold();
    CHECK(!divider.running());
    divider.release(103.25);
    CHECK(divider.running());
    CHECK_NEAR(divider.boundary(), 114, 1e-12);
    divider.set_divide(12);
    CHECK_NEAR(divider.boundary(), 114, 1e-12);
    divider.pass();
    CHECK_NEAR(divider.boundary(), 126, 1e-12);
    CHECK(divider.divide() == 12);
}

// DETECTOR
TEST_CASE(detector_decides_from_the_fb_level)
{
    model::Plant plant = round_plant();
    plant.detector_noise_ps = 0;
    plant.detector_window_ps = 0;
    plant.detector_offset_ps = -10;
    model::Detector detector(plant, 3);
    const double ref = 1000 * ns;
    const double fb_period = 25 * ns;

    // early below the offset, late above it
    const auto pulse = [&](double rise, double duty) {
        return std::deque<model::FeedbackPulse>{{rise - fb_period, rise - fb_period + duty * fb_period},
                                               {rise, rise + duty * fb_period}};
    };
    CHECK(detector.decide(ref, pulse(ref - 11 * ps, 0.5)).early);
    CHECK(!detector.decide(ref, pulse(ref - 9 * ps, 0.5)).early);
    CHECK(!detector.decide(ref, pulse(ref + 200 * ps, 0.5)).early);
    CHECK_NEAR(detector.decide(ref, pulse(ref + 200 * ps, 0.5)).seen_error / ps, 200, 1e-6);

    // fb 10 ns early is still early at 50 % duty, and reads late at 30 %
    CHECK(detector.decide(ref, pulse(ref - 10 * ns, 0.5)).early);
    CHECK(!detector.decide(ref, pulse(ref - 10 * ns, 0.3)).early);
}

TEST_CASE(detector_resolves_at_random_inside_its_window)
{
    model::Plant plant = round_plant();
    plant.detector_noise_ps = 0;
    plant.detector_window_ps = 4;
    plant.detector_offset_ps = 0;
    model::Detector detector(plant, 5);
    const double ref = 1000 * ns;
    const std::deque<model::FeedbackPulse> near_flip{{ref - 1 * ps, ref + 12 * ns}};
    const std::deque<model::FeedbackPulse> outside{{ref - 3 * ps, ref + 12 * ns}};
    int early = 0;
    for (int draw = 0; draw < 1000; ++draw) {
        const model::Decision decision = detector.decide(ref, near_flip);
        CHECK(decision.metastable);
        early += decision.early;
    }
    CHECK(early > 400 && early < 600);
    CHECK(!detector.decide(ref, outside).metastable);
    CHECK(detector.decide(ref, outside).early);
}

TEST_CASE(detector_noise_spreads_the_seen_error)
{
    model::Plant plant = round_plant();
    plant.detector_noise_ps = 3;
    plant.detector_window_ps = 0;
    model::Detector detector(plant, 11);
    const double ref = 1000 * ns;
    const std::deque<model::FeedbackPulse> pulses{{ref + 20 * ps, ref + 12 * ns}};
    std::vector<double> seen;
    for (int draw = 0; draw < 20000; ++draw)
        seen.push_back(detector.decide(ref, pulses).seen_error);
    CHECK_NEAR(model::rms_about_mean(seen) / ps, 3, 0.1);
}
