#include "edges.hpp"

#include "error.hpp"
#include "text.hpp"

#include <algorithm>
#include <cmath>

namespace meas {

namespace {

// A dead or flat node has no useful midpoint, and solver noise of a few
// microvolts would read as edges. The swing is in volts, so a current needs
// an explicit threshold.
constexpr double minimum_swing = 0.1;

struct SampleRange {
    size_t first;
    size_t end;
};

SampleRange samples_in(const Signal& signal, const Window& window)
{
    const auto& time = signal.time;
    const auto first = std::lower_bound(time.begin(), time.end(), window.from);
    const auto end = std::upper_bound(first, time.end(), window.to);

    SampleRange range{static_cast<size_t>(first - time.begin()),
                      static_cast<size_t>(end - time.begin())};
    if (range.end < range.first + 2)
        throw MeasureError(signal.name + ": too few points " + describe(window));
    return range;
}

double crossing_time(const Signal& signal, size_t index, double threshold)
{
    const double time_before = signal.time[index - 1];
    const double value_before = signal.value[index - 1];
    const double slope = (threshold - value_before) / (signal.value[index] - value_before);
    return time_before + slope * (signal.time[index] - time_before);
}

}

std::string describe(const Window& window)
{
    const bool bounded_below = std::isfinite(window.from);
    const bool bounded_above = std::isfinite(window.to);
    if (!bounded_below && !bounded_above)
        return "over the whole record";
    if (!bounded_above)
        return "after " + time_text(window.from);
    if (!bounded_below)
        return "before " + time_text(window.to);
    return "from " + time_text(window.from) + " to " + time_text(window.to);
}

double midpoint_threshold(const Signal& signal, const Window& window)
{
    const SampleRange range = samples_in(signal, window);
    const auto begin = signal.value.begin();
    const auto [low, high] = std::minmax_element(begin + range.first, begin + range.end);

    const double swing = *high - *low;
    if (swing < minimum_swing)
        throw MeasureError(signal.name + " swings only " + fixed(swing) + " V " +
                           describe(window) + ", too little for a midpoint threshold");
    return 0.5 * (*low + *high);
}

Edges find_edges(const Signal& signal, const Window& window, double threshold)
{
    const SampleRange range = samples_in(signal, window);
    const size_t begin = range.first > 0 ? range.first - 1 : 0;
    const size_t end = std::min(range.end + 1, signal.time.size());

    Edges edges;
    edges.source = signal.name + " " + describe(window);
    edges.threshold = threshold;

    for (size_t index = begin + 1; index < end; ++index) {
        const bool was_high = signal.value[index - 1] >= threshold;
        const bool is_high = signal.value[index] >= threshold;
        if (was_high == is_high)
            continue;

        const double time = crossing_time(signal, index, threshold);
        if (time < window.from || time > window.to)
            continue;
        (is_high ? edges.rising : edges.falling).push_back(time);
    }
    return edges;
}

Edges find_edges(const Signal& signal, const Window& window, std::optional<double> threshold)
{
    if (threshold)
        return find_edges(signal, window, *threshold);
    return find_edges(signal, window, midpoint_threshold(signal, window));
}

double level_at(const Signal& signal, double time)
{
    const auto& times = signal.time;
    if (time <= times.front())
        return signal.value.front();
    if (time >= times.back())
        return signal.value.back();

    const size_t index = static_cast<size_t>(std::upper_bound(times.begin(), times.end(), time) -
                                             times.begin());
    const double span = times[index] - times[index - 1];
    const double weight = (time - times[index - 1]) / span;
    return signal.value[index - 1] + weight * (signal.value[index] - signal.value[index - 1]);
}

}
