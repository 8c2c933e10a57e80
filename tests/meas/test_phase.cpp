#include "check.hpp"

#include "meas/phase.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <vector>

using meas::PhaseSample;

namespace {

constexpr double ref_period = 25e-9;
constexpr double ps = 1e-12;

meas::Edges rising_at(const std::vector<double>& times)
{
    meas::Edges edges;
    edges.source = "test";
    edges.rising = times;
    return edges;
}

std::vector<double> ref_times(size_t cycles)
{
    std::vector<double> times;
    for (size_t cycle = 0; cycle < cycles; ++cycle)
        times.push_back(20e-9 + static_cast<double>(cycle) * ref_period);
    return times;
}

std::vector<double> shifted(const std::vector<double>& times, const std::vector<double>& phases_ps)
{
    std::vector<double> result;
    for (size_t index = 0; index < times.size(); ++index)
        result.push_back(times[index] + phases_ps[index] * ps);
    return result;
}

// phase samples one reference period apart, NaN marks a slip
std::vector<PhaseSample> samples_of(const std::vector<double>& phases_ps)
{
    std::vector<PhaseSample> samples;
    for (size_t cycle = 0; cycle < phases_ps.size(); ++cycle) {
        const double time = static_cast<double>(cycle) * ref_period;
        const bool slip = std::isnan(phases_ps[cycle]);
        samples.push_back(PhaseSample{time, slip, slip ? 0 : phases_ps[cycle] * ps});
    }
    return samples;
}

constexpr double slip = std::numeric_limits<double>::quiet_NaN();

}

// PHASE
TEST_CASE(phase_sign_is_fb_minus_ref)
{
    const auto ref = ref_times(6);
    const auto fb = shifted(ref, {30, 30, 30, 30, 30, 30});

    const auto late = meas::phase_errors(rising_at(ref), rising_at(fb), 0, 200e-9);
    const auto early = meas::phase_errors(rising_at(fb), rising_at(ref), 0, 200e-9);

    CHECK(late.size() == 6);
    CHECK_NEAR(late[3].error, 30 * ps, 1e-18);
    CHECK(early.size() == 6);
    CHECK_NEAR(early[3].error, -30 * ps, 1e-18);
}

TEST_CASE(phase_picks_nearest_fb_edge)
{
    const auto ref = ref_times(4);
    std::vector<double> fb = shifted(ref, {-400, 250, -20, 700});
    fb.push_back(ref[1] - 300 * ps);
    fb.push_back(ref[2] + 30 * ps);
    std::sort(fb.begin(), fb.end());

    const auto samples = meas::phase_errors(rising_at(ref), rising_at(fb), 0, 200e-9);
    CHECK_NEAR(samples[0].error, -400 * ps, 1e-18);
    CHECK_NEAR(samples[1].error, 250 * ps, 1e-18);
    CHECK_NEAR(samples[2].error, -20 * ps, 1e-18);
    CHECK_NEAR(samples[3].error, 700 * ps, 1e-18);
}

TEST_CASE(phase_slip_without_fb_edge)
{
    const auto ref = ref_times(5);
    std::vector<double> fb = shifted(ref, {10, 10, 10, 10, 10});
    fb.erase(fb.begin() + 2);
    fb.push_back(ref[2] + 0.6 * ref_period);
    std::sort(fb.begin(), fb.end());

    const auto samples = meas::phase_errors(rising_at(ref), rising_at(fb), 0, 200e-9);
    CHECK(!samples[1].slip);
    CHECK(samples[2].slip);
    CHECK(!samples[3].slip);
    CHECK(meas::count_slips(samples) == 1);
}

TEST_CASE(phase_skips_ref_edges_near_record_ends)
{
    const auto ref = ref_times(6);
    const auto fb = shifted(ref, {5, 5, 5, 5, 5, 5});
    const double end = ref.back() + 0.4 * ref_period;

    const auto samples = meas::phase_errors(rising_at(ref), rising_at(fb), 10e-9, end);
    CHECK(samples.size() == 4);
    CHECK_NEAR(samples.front().ref_time, ref[1], 0);
    CHECK_NEAR(samples.back().ref_time, ref[4], 0);
}

TEST_CASE(phase_final_and_largest)
{
    CHECK_NEAR(meas::final_error(samples_of({300, -120, 80, -40})), -40 * ps, 1e-18);
    CHECK_NEAR(meas::largest_error(samples_of({-300, 120, 80, -40})), 300 * ps, 1e-18);
    CHECK_NEAR(meas::largest_error(samples_of({80, 120, -300, -40})), 300 * ps, 1e-18);
    CHECK_THROWS(meas::final_error(samples_of({30, 20, slip})));
}

// LOCK
TEST_CASE(lock_run_is_final_not_longest)
{
    const auto samples = samples_of({500, 40, 30, 20, 10, 0, -10, 150, 20, -30, 40});
    const std::vector<bool> lock(samples.size(), true);
    const meas::LockRun run = meas::final_lock_run(samples, lock, 100 * ps);

    CHECK(run.locked_cycles == 3);
    CHECK(run.lock_cycle == 8);
}

TEST_CASE(lock_run_needs_lock_high)
{
    const auto samples = samples_of({20, 20, 20, 20, 20, 20});
    const std::vector<bool> lock{false, true, true, false, true, true};
    const meas::LockRun run = meas::final_lock_run(samples, lock, 100 * ps);

    CHECK(run.locked_cycles == 2);
    CHECK(run.lock_cycle == 4);
}

TEST_CASE(lock_run_broken_by_slip)
{
    const auto samples = samples_of({20, 20, slip, 20, 20, 20, 20});
    const std::vector<bool> lock(samples.size(), true);
    const meas::LockRun run = meas::final_lock_run(samples, lock, 100 * ps);

    CHECK(run.locked_cycles == 4);
    CHECK(run.lock_cycle == 3);
}

TEST_CASE(lock_run_limit_is_inclusive_and_two_sided)
{
    const auto samples = samples_of({20, -101, 100, -100, 60});
    const std::vector<bool> lock(samples.size(), true);
    const meas::LockRun run = meas::final_lock_run(samples, lock, 100 * ps);

    CHECK(run.locked_cycles == 3);
    CHECK(run.lock_cycle == 2);
}

TEST_CASE(lock_run_none)
{
    const auto samples = samples_of({20, 20, 250});
    const std::vector<bool> lock(samples.size(), true);
    const meas::LockRun run = meas::final_lock_run(samples, lock, 100 * ps);

    CHECK(run.locked_cycles == 0);
    CHECK(run.lock_cycle == -1);
}

// SETTLING
TEST_CASE(settle_takes_last_entry)
{
    // enters at 2.5 cycles, leaves at cycle 5, enters again at 5 1/3
    const auto samples = samples_of({500, 300, 150, 50, -80, -120, -60, 10, 30, -20});
    const meas::Settling result = meas::settling(samples, 100 * ps);

    CHECK_NEAR(result.cycles, 5 + 1.0 / 3, 1e-9);
    CHECK_NEAR(result.time, (5 + 1.0 / 3) * ref_period, 1e-18);
    CHECK_NEAR(result.overshoot, 120 * ps, 1e-18);
    CHECK_NEAR(result.initial_error, 500 * ps, 1e-18);
}

TEST_CASE(settle_single_entry_and_opposite_sign)
{
    // enters at 2.5 cycles, overshoot on the positive side
    const auto samples = samples_of({-500, -300, -150, -50, 80, 60, -10, 20});
    const meas::Settling result = meas::settling(samples, 100 * ps);

    CHECK_NEAR(result.cycles, 2.5, 1e-9);
    CHECK_NEAR(result.overshoot, 80 * ps, 1e-18);
    CHECK_NEAR(result.initial_error, -500 * ps, 1e-18);
}

TEST_CASE(settle_crossing_through_zero)
{
    // the boundary met is +100 ps, at 200/350 of the cycle
    const auto samples = samples_of({500, 300, -50, 20});
    const meas::Settling result = meas::settling(samples, 100 * ps);

    CHECK_NEAR(result.cycles, 1 + 200.0 / 350, 1e-9);
    CHECK_NEAR(result.overshoot, 50 * ps, 1e-18);
}

TEST_CASE(settle_without_overshoot)
{
    const auto samples = samples_of({500, 300, 150, 50, 20, 5});
    CHECK_NEAR(meas::settling(samples, 100 * ps).overshoot, 0, 0);
}

TEST_CASE(settle_after_slip_stays_on_cycle)
{
    const auto samples = samples_of({500, slip, 50, 20});
    CHECK_NEAR(meas::settling(samples, 100 * ps).cycles, 2, 0);
}

TEST_CASE(settle_fails_when_outside_at_end)
{
    CHECK_THROWS(meas::settling(samples_of({500, 300, 50, 120}), 100 * ps));
    CHECK_THROWS(meas::settling(samples_of({500, 300, 50, slip}), 100 * ps));
    CHECK_THROWS(meas::settling(samples_of({slip, 300, 50, 20}), 100 * ps));
}
