#include "trace.hpp"

#include <cmath>
#include <cstdio>
#include <functional>
#include <stdexcept>

using namespace logic;

namespace {

int failures = 0;

void check(bool condition, const char* name)
{
    if (!condition) {
        ++failures;
        std::printf("FAIL %s\n", name);
    }
}

void throws(const std::function<void()>& action, const char* name)
{
    try {
        action();
    } catch (const std::exception&) {
        return;
    }
    check(false, name);
}

// lock from cycle 3 to 6, again from 8; band 9 then 10 from cycle 7
Trace sample_trace()
{
    Trace trace(10);
    for (int index = 0; index < 10; ++index) {
        Cycle& cycle = trace[index];
        cycle.time_ns = 25.0 * index;
        cycle.lock = (index >= 3 && index < 6) || index >= 8;
        cycle.band = index >= 7 ? 10 : 9;
        cycle.integral = 4 * 500;
        cycle.ring_mhz = index < 5 ? 800.08 : 799.92;
        cycle.phase_valid = true;
        cycle.phase_ps = index % 2 ? 4.0 : -12.0;
    }
    return trace;
}

}

int main()
{
    // KNOWN ANSWERS
    Trace trace = sample_trace();
    check(first_lock(trace) == 3, "first lock at cycle 3");
    check(first_lock(trace, 6) == 8, "lock again at cycle 8");
    check(first_cal_fail(trace) == -1, "no cal_fail");
    check(lock_drops(trace, 0, 10) == 1, "one lock drop");
    check(lock_drops(trace, 6, 10) == 0, "no drop after cycle 6");
    check(band_changes(trace, 0, 10) == 1, "one band change");
    check(std::fabs(frequency_error_ppm(trace, 0, 10, 800.0)) < 1e-6, "no mean frequency error");
    check(std::fabs(frequency_error_ppm(trace, 0, 5, 800.0) - 100) < 1e-6, "100 ppm fast");
    check(std::fabs(frequency_error_ppm(trace, 5, 10, 800.0) + 100) < 1e-6, "100 ppm slow");
    check(worst_phase_ps(trace, 0, 10) == 12.0, "worst phase of either sign");
    check(cycles_within(trace, 0, 10, 5.0) == 5, "five cycles within 5 ps");
    check(!locked_at_rail(trace), "lock clear of the rails");
    check(highest_gear(trace, 0, 10) == 0, "gear 0 throughout");

    trace[4].phase_valid = false;
    check(std::isinf(worst_phase_ps(trace, 0, 10)), "a cycle with no feedback edge is infinitely far");
    check(worst_phase_ps(trace, 5, 10) == 12.0, "the missing edge is outside the range");

    trace[9].integral = 4 * 1023 + 3;
    check(locked_at_rail(trace), "lock at the top rail");
    trace[9].integral = 2;
    check(locked_at_rail(trace), "lock at the bottom rail");
    trace[9].lock = false;
    check(!locked_at_rail(trace), "at the rail with no lock");

    trace[7].gear = 2;
    trace[8].gear = 1;
    check(highest_gear(trace, 0, 10) == 2, "gear 2 seen");
    check(highest_gear(trace, 8, 10) == 1, "gear 1 after gear 2");

    for (int index = 0; index < 10; ++index)
        trace[index].state = index < 2 ? 1 : index < 6 ? 2 : 5;
    check(visits_in_order(trace, {1, 2, 5}), "states in order");
    check(!visits_in_order(trace, {2, 1, 5}), "states out of order");
    check(!visits_in_order(trace, {1, 3, 5}), "a state never visited");

    // DAC LINES
    check(decoded_fine(0, 0) == 0, "code 0");
    check(decoded_fine(0x0000FFFFu, 0) == 512, "code 512");
    check(decoded_fine(0x0000FFFFu, 31) == 543, "code 543");
    check(decoded_fine(0x00007FFFu, 31) == 511, "code 511");
    check(decoded_fine(0x7FFFFFFFu, 31) == 1023, "code 1023");
    check(decoded_fine(0x0001FFFEu, 0) == -1, "a thermometer with a hole");
    check(decoded_fine(0xFFFF0000u, 0) == -1, "a thermometer filled from the top");
    check(decoded_fine(0x0000FFFFu, 32) == -1, "six binary lines");

    // WORST OVER RUNS
    check(worst({4.1, 7.3, 5.0}) == 7.3, "worst in the middle");
    check(worst({7.3, 4.1}) == 7.3 && worst({4.1, 7.3}) == 7.3, "worst in either order");
    check(worst({-3.0, -8.0}) == -3.0, "worst of negative figures");

    // GARBLED INPUT
    throws([] { worst({}); }, "the worst of no run");
    throws([] { worst({1.0, NAN}); }, "a run with no figure");
    throws([&] { highest_gear(trace, 4, 12); }, "a range past the trace");
    throws([&] { frequency_error_ppm(trace, 4, 4, 800.0); }, "a frequency over no cycle");
    throws([&] { frequency_error_ppm(trace, 0, 4, 0.0); }, "a frequency against no target");
    throws([&] { band_changes(trace, 5, 4); }, "a reversed range");

    std::printf("%d failures\n", failures);
    return failures ? 1 : 0;
}
