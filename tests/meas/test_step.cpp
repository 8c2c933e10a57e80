#include "check.hpp"
#include "synth.hpp"

#include "meas/step.hpp"

#include <cmath>
#include <limits>
#include <vector>

using meas::PhaseSample;

namespace {

constexpr double ref_period = 25e-9;
constexpr double ps = 1e-12;
constexpr double ns = 1e-9;
constexpr double slip = std::numeric_limits<double>::quiet_NaN();

// The step falls a quarter period after the REF edge of the last baseline cycle.
double step_time(size_t baseline_cycles)
{
    return (static_cast<double>(baseline_cycles) - 0.75) * ref_period;
}

// phases one reference period apart from time 0, NaN marks a slip
std::vector<PhaseSample> samples_of(const std::vector<double>& before_ps,
                                    const std::vector<double>& after_ps)
{
    std::vector<double> phases = before_ps;
    phases.insert(phases.end(), after_ps.begin(), after_ps.end());

    std::vector<PhaseSample> samples;
    for (size_t cycle = 0; cycle < phases.size(); ++cycle) {
        const double time = static_cast<double>(cycle) * ref_period;
        const bool slipped = std::isnan(phases[cycle]);
        samples.push_back(PhaseSample{time, slipped, slipped ? 0 : phases[cycle] * ps});
    }
    return samples;
}

meas::StepResponse response_of(const std::vector<double>& before_ps,
                               const std::vector<double>& after_ps, size_t baseline_cycles = 5)
{
    return meas::step_response(samples_of(before_ps, after_ps), step_time(before_ps.size()),
                               baseline_cycles);
}

// damped cosine of 14 cycles, decaying by e in 6 cycles, from -500 ps
std::vector<double> damped_cosine(double sign, double offset)
{
    std::vector<double> phases;
    for (int cycle = 0; cycle < 20; ++cycle)
        phases.push_back(offset - sign * 500 * std::exp(-cycle / 6.0) *
                                      std::cos(2 * M_PI * cycle / 14));
    return phases;
}

const std::vector<double> baseline_phases{12, 8, 15, 9, 11};

}

// KNOWN ANSWER
TEST_CASE(step_damped_cosine)
{
    const meas::StepResponse response = response_of(baseline_phases, damped_cosine(1, 11));

    CHECK_NEAR(response.baseline, 11 * ps, 1e-18);
    CHECK_NEAR(response.baseline_spread, 7 * ps, 1e-18);
    CHECK_NEAR(response.step, -500 * ps, 1e-18);
    CHECK_NEAR(response.first_crossing, 107.289262 * ns, 1e-15);
    CHECK_NEAR(response.undershoot, 165.723962 * ps, 1e-18);
    CHECK_NEAR(response.second_crossing, 282.289262 * ns, 1e-15);
    CHECK(response.cycles == 20);
}

TEST_CASE(step_positive_step_mirrors)
{
    const meas::StepResponse response = response_of(baseline_phases, damped_cosine(-1, 11));

    CHECK_NEAR(response.step, 500 * ps, 1e-18);
    CHECK_NEAR(response.first_crossing, 107.289262 * ns, 1e-15);
    CHECK_NEAR(response.undershoot, -165.723962 * ps, 1e-18);
    CHECK_NEAR(response.second_crossing, 282.289262 * ns, 1e-15);
}

TEST_CASE(step_crossings_interpolated)
{
    // crossings a quarter and two fifths of a cycle after the 3rd and 6th response samples
    const meas::StepResponse response =
        response_of({0, 0, 0, 0, 0}, {-400, -200, -30, 90, 120, 40, -60, 20});

    CHECK_NEAR(response.first_crossing, (0.75 + 2.25) * ref_period, 1e-15);
    CHECK_NEAR(response.second_crossing, (0.75 + 5.4) * ref_period, 1e-15);
    CHECK_NEAR(response.undershoot, 120 * ps, 1e-18);
}

TEST_CASE(step_exact_zero_sample)
{
    const meas::StepResponse response =
        response_of({0, 0, 0, 0, 0}, {-400, -100, 0, 50, 0, -10});

    CHECK_NEAR(response.first_crossing, (0.75 + 2) * ref_period, 1e-15);
    CHECK_NEAR(response.second_crossing, (0.75 + 4) * ref_period, 1e-15);
    CHECK_NEAR(response.undershoot, 50 * ps, 1e-18);
}

// WORST OF SEVERAL
TEST_CASE(step_undershoot_in_both_orders)
{
    for (const auto& order : {std::vector<double>{80, 150}, std::vector<double>{150, 80}}) {
        std::vector<double> after{-500, -200};
        after.insert(after.end(), order.begin(), order.end());
        after.insert(after.end(), {60, -50, 20});

        const meas::StepResponse response = response_of({0, 0, 0, 0, 0}, after);
        CHECK_NEAR(response.undershoot, 150 * ps, 1e-18);
    }
}

TEST_CASE(step_undershoot_right_after_crossing)
{
    const meas::StepResponse response = response_of({0, 0, 0, 0, 0}, {-500, 200, 100, -50});
    CHECK_NEAR(response.undershoot, 200 * ps, 1e-18);
    CHECK_NEAR(response.first_crossing, (0.75 + 5.0 / 7) * ref_period, 1e-15);
}

TEST_CASE(step_undershoot_stops_at_second_crossing)
{
    const meas::StepResponse response =
        response_of({0, 0, 0, 0, 0}, {-500, -200, 80, 150, 60, -50, 300, -20, 10});
    CHECK_NEAR(response.undershoot, 150 * ps, 1e-18);
    CHECK_NEAR(response.second_crossing, (0.75 + 4 + 60.0 / 110) * ref_period, 1e-15);
}

TEST_CASE(step_baseline_spread_in_both_orders)
{
    const std::vector<double> after{-500, 100, -10};
    const meas::StepResponse rising = response_of({-4, 0, 3, 6, 10}, after);
    const meas::StepResponse falling = response_of({10, 6, 3, 0, -4}, after);

    CHECK_NEAR(rising.baseline, 3 * ps, 1e-18);
    CHECK_NEAR(rising.baseline_spread, 14 * ps, 1e-18);
    CHECK_NEAR(falling.baseline_spread, 14 * ps, 1e-18);
}

TEST_CASE(step_baseline_takes_last_cycles)
{
    // the restart's offset lies before the last five cycles and must not enter the baseline
    const std::vector<double> before{900, -600, 300, 12, 8, 15, 9, 11};
    const meas::StepResponse response = response_of(before, damped_cosine(1, 11));
    CHECK_NEAR(response.baseline, 11 * ps, 1e-18);
    CHECK_NEAR(response.baseline_spread, 7 * ps, 1e-18);
    CHECK_NEAR(response.first_crossing, 107.289262 * ns, 1e-15);

    const meas::StepResponse three = response_of(before, damped_cosine(1, 11), 3);
    CHECK_NEAR(three.baseline, 35.0 / 3 * ps, 1e-18);
    CHECK_NEAR(three.baseline_spread, 6 * ps, 1e-18);
    CHECK_NEAR(three.step, (-500 + 11 - 35.0 / 3) * ps, 1e-18);
}

// FAILURES
TEST_CASE(step_failures)
{
    const std::vector<double> good{-500, -200, 80, 150, 60, -50, 20};

    CHECK_THROWS(response_of({0, 0, 0, 0}, good));
    CHECK_THROWS(response_of({0, 0, 0, 0, 0}, {}));
    CHECK_THROWS(response_of({0, 0, 0, 0, 0}, {0, -100, 100, -100}));
    CHECK_THROWS(response_of({0, 0, 0, 0, 0}, {-500, -300, -200, -100, -20}));
    CHECK_THROWS(response_of({0, 0, 0, 0, 0}, {-500, -200, 80, 150, 60, 10}));
    CHECK_THROWS(response_of({0, 0, slip, 0, 0}, good));
    CHECK_THROWS(response_of({0, 0, 0, 0, 0}, {slip, -200, 80, 150, 60, -50, 20}));
    CHECK_THROWS(response_of({0, 0, 0, 0, 0}, {-500, slip, 80, 150, 60, -50, 20}));
    CHECK_THROWS(response_of({0, 0, 0, 0, 0}, {-500, -200, 80, slip, 60, -50, 20}));
    CHECK_THROWS(response_of({0, 0, 0, 0, 0}, {-500, -200, 80, 150, 60, slip, 20}));

    // a slip after the second crossing is past the figures
    const meas::StepResponse late = response_of({0, 0, 0, 0, 0}, {-500, 100, -10, slip});
    CHECK(late.cycles == 4);
}

// PHASE FILE
TEST_CASE(step_phase_file)
{
    const std::string path = synth::scratch_file("step_phases.txt");
    synth::write_text(path, "# time error\n\n0 12\n2.5e-8 8   # second\n5e-8 -3.5\n");

    const std::vector<PhaseSample> samples = meas::read_phases(path);
    CHECK(samples.size() == 3);
    if (samples.size() != 3)
        return;
    CHECK_NEAR(samples[1].ref_time, 25e-9, 0);
    CHECK_NEAR(samples[1].error, 8 * ps, 1e-24);
    CHECK_NEAR(samples[2].error, -3.5 * ps, 1e-24);
    CHECK(!samples[2].slip);
}

TEST_CASE(step_phase_file_failures)
{
    const std::string path = synth::scratch_file("step_phases_bad.txt");
    for (const char* text : {"0 12\n2.5e-8 8 1\n", "0 12\n2.5e-8\n", "0 12\n2.5e-8 slip\n",
                             "0 12\n2.5e-8 nan\n", "0 12\n0 8\n", "0 12\n-1e-9 8\n",
                             "# nothing\n\n", ""}) {
        synth::write_text(path, text);
        CHECK_THROWS(meas::read_phases(path));
    }
    CHECK_THROWS(meas::read_phases(synth::case_file("no_such_phases.txt")));
}
