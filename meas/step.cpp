#include "step.hpp"

#include "error.hpp"
#include "text.hpp"

#include <algorithm>

namespace meas {

namespace {

constexpr double pico = 1e-12;

struct Point {
    double time;
    double value;
};

void require_phase(const PhaseSample& sample, const std::string& part)
{
    if (sample.slip)
        throw MeasureError("the " + part + " cycle at " + time_text(sample.ref_time) +
                           " has no FB edge within half a period");
}

double zero_crossing(const Point& before, const Point& after)
{
    if (before.value == after.value)
        return before.time;
    const double fraction = before.value / (before.value - after.value);
    return before.time + fraction * (after.time - before.time);
}

}

// STEP RESPONSE
StepResponse step_response(const std::vector<PhaseSample>& samples, double step_time,
                           size_t baseline_cycles)
{
    const auto later = [&](const PhaseSample& sample) { return sample.ref_time >= step_time; };
    const auto after = std::find_if(samples.begin(), samples.end(), later);
    const auto before = static_cast<size_t>(after - samples.begin());
    if (before < baseline_cycles)
        throw MeasureError(std::to_string(before) + " reference cycles before the step at " +
                           time_text(step_time) + ", " + std::to_string(baseline_cycles) +
                           " needed for the baseline");

    // BASELINE
    double sum = 0;
    double lowest = 0;
    double highest = 0;
    for (size_t index = before - baseline_cycles; index < before; ++index) {
        const PhaseSample& sample = samples[index];
        require_phase(sample, "baseline");
        const bool first = index == before - baseline_cycles;
        lowest = first ? sample.error : std::min(lowest, sample.error);
        highest = first ? sample.error : std::max(highest, sample.error);
        sum += sample.error;
    }
    const double baseline = sum / static_cast<double>(baseline_cycles);

    // RESPONSE
    std::vector<Point> response;
    for (auto sample = after; sample != samples.end(); ++sample)
        response.push_back(Point{sample->ref_time - step_time, sample->error - baseline});
    if (response.empty())
        throw MeasureError("no reference cycle after the step at " + time_text(step_time));

    require_phase(*after, "first response");
    const double step = response.front().value;
    if (step == 0)
        throw MeasureError("the phase does not move at the step");
    const double side = step > 0 ? 1 : -1;

    // CROSSINGS
    size_t first = 1;
    while (first < response.size() && side * response[first].value > 0) {
        require_phase(samples[before + first], "response");
        ++first;
    }
    if (first == response.size())
        throw MeasureError("the response never crosses zero in the " +
                           std::to_string(response.size()) + " cycles after the step");
    require_phase(samples[before + first], "response");

    size_t second = first;
    double undershoot = response[first].value;
    while (second < response.size() && (second == first || side * response[second].value < 0)) {
        require_phase(samples[before + second], "response");
        if (side * response[second].value < side * undershoot)
            undershoot = response[second].value;
        ++second;
    }
    if (second == response.size())
        throw MeasureError("the response does not cross zero a second time in the " +
                           std::to_string(response.size()) + " cycles after the step");
    require_phase(samples[before + second], "response");

    return StepResponse{baseline,
                        highest - lowest,
                        step,
                        zero_crossing(response[first - 1], response[first]),
                        undershoot,
                        zero_crossing(response[second - 1], response[second]),
                        response.size()};
}

// PHASE FILE
std::vector<PhaseSample> read_phases(const std::string& path)
{
    std::vector<PhaseSample> samples;
    read_rows(path, "phase file", [&](const std::vector<std::string>& fields, size_t,
                                       const std::string& context) {
        if (fields.size() != 2)
            throw MeasureError(context + "expected 'time error_ps', found " +
                               std::to_string(fields.size()) + " fields");
        const auto time = parse_number(fields[0]);
        const auto error = parse_number(fields[1]);
        if (!time || !error)
            throw MeasureError(context + "'" + join_words(fields) + "' is not two numbers");
        if (!samples.empty() && *time <= samples.back().ref_time)
            throw MeasureError(context + "time does not increase");
        samples.push_back(PhaseSample{*time, false, *error * pico});
    });

    if (samples.empty())
        throw MeasureError(path + ": file holds no phases");
    return samples;
}

}
