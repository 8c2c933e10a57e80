#include "phase.hpp"

#include "clock.hpp"
#include "error.hpp"
#include "text.hpp"

#include <algorithm>
#include <cmath>
#include <optional>

namespace meas {

namespace {

bool inside(const PhaseSample& sample, double band)
{
    return !sample.slip && std::fabs(sample.error) <= band;
}

double entry_fraction(const PhaseSample& outside, const PhaseSample& entered, double band)
{
    const double boundary = std::copysign(band, outside.error);
    return (outside.error - boundary) / (outside.error - entered.error);
}

double overshoot(const std::vector<PhaseSample>& samples)
{
    const double side = samples.front().error < 0 ? 1.0 : -1.0;
    double peak = 0;
    for (const PhaseSample& sample : samples)
        if (!sample.slip)
            peak = std::max(peak, side * sample.error);
    return peak;
}

}

// PHASE PER REFERENCE CYCLE
std::optional<double> nearest_edge(const std::vector<double>& times, double target)
{
    const auto after = std::lower_bound(times.begin(), times.end(), target);
    std::optional<double> best;

    if (after != times.end())
        best = *after;
    if (after != times.begin()) {
        const double before = *(after - 1);
        if (!best || target - before <= *best - target)
            best = before;
    }
    return best;
}

std::vector<PhaseSample> phase_errors(const Edges& ref, const Edges& fb, double record_start,
                                      double record_end)
{
    const double half_period = mean_period(ref) / 2;
    std::vector<PhaseSample> samples;

    for (const double ref_time : ref.rising) {
        // An FB edge can hide past either end of the record, so such REF edges are left out.
        if (ref_time - half_period < record_start || ref_time + half_period > record_end)
            continue;

        const auto fb_time = nearest_edge(fb.rising, ref_time);
        if (!fb_time || std::fabs(*fb_time - ref_time) > half_period)
            samples.push_back(PhaseSample{ref_time, true, 0});
        else
            samples.push_back(PhaseSample{ref_time, false, *fb_time - ref_time});
    }

    if (samples.empty())
        throw MeasureError(ref.source + ": no rising edge lies half a period inside the record");
    return samples;
}

size_t count_slips(const std::vector<PhaseSample>& samples)
{
    return static_cast<size_t>(std::count_if(samples.begin(), samples.end(),
                                             [](const PhaseSample& sample) { return sample.slip; }));
}

double final_error(const std::vector<PhaseSample>& samples)
{
    if (samples.empty())
        throw MeasureError("no reference cycles");
    if (samples.back().slip)
        throw MeasureError("the last REF edge (" + time_text(samples.back().ref_time) +
                           ") has no FB edge within half a period");
    return samples.back().error;
}

double largest_error(const std::vector<PhaseSample>& samples)
{
    double largest = 0;
    for (const PhaseSample& sample : samples)
        if (!sample.slip)
            largest = std::max(largest, std::fabs(sample.error));
    return largest;
}

// FINAL LOCKED RUN
LockRun final_lock_run(const std::vector<PhaseSample>& samples, const std::vector<bool>& lock_high,
                       double limit)
{
    size_t run = 0;
    for (size_t index = samples.size(); index-- > 0;) {
        const PhaseSample& sample = samples[index];
        if (!lock_high[index] || sample.slip || std::fabs(sample.error) > limit)
            break;
        ++run;
    }

    const long first = run ? static_cast<long>(samples.size() - run) : -1;
    return LockRun{run, first};
}

// SETTLING
Settling settling(const std::vector<PhaseSample>& samples, double band)
{
    if (samples.empty())
        throw MeasureError("no reference cycles to settle");

    const PhaseSample& first = samples.front();
    if (first.slip)
        throw MeasureError("the first REF edge (" + time_text(first.ref_time) +
                           ") has no FB edge within half a period");
    if (!inside(samples.back(), band))
        throw MeasureError("phase is still outside the band at the end of the record");

    size_t entry = samples.size() - 1;
    while (entry > 0 && inside(samples[entry - 1], band))
        --entry;

    Settling result{static_cast<double>(entry), samples[entry].ref_time - first.ref_time,
                    overshoot(samples), first.error};

    // After a slip there is no phase to interpolate from, so the entry stays on its cycle.
    if (entry > 0 && !samples[entry - 1].slip) {
        const PhaseSample& before = samples[entry - 1];
        const double fraction = entry_fraction(before, samples[entry], band);
        result.cycles = static_cast<double>(entry - 1) + fraction;
        result.time = before.ref_time + fraction * (samples[entry].ref_time - before.ref_time) -
                      first.ref_time;
    }
    return result;
}

}
