#include "clock.hpp"

#include "error.hpp"
#include "text.hpp"

#include <algorithm>

namespace meas {

void require_rising(const Edges& edges, size_t count)
{
    if (edges.rising.size() < count)
        throw MeasureError(edges.source + ": " + std::to_string(edges.rising.size()) +
                           " rising edges, at least " + std::to_string(count) + " needed");
}

double mean_period(const Edges& edges)
{
    require_rising(edges, 2);
    const auto& rising = edges.rising;
    return (rising.back() - rising.front()) / static_cast<double>(rising.size() - 1);
}

double duty_pct(const Edges& edges)
{
    require_rising(edges, 2);
    const auto& rising = edges.rising;
    const auto& falling = edges.falling;
    double high_time = 0;

    for (size_t index = 0; index + 1 < rising.size(); ++index) {
        const auto fall = std::upper_bound(falling.begin(), falling.end(), rising[index]);
        if (fall == falling.end() || *fall >= rising[index + 1])
            throw MeasureError(edges.source + ": no falling edge after the rising edge at " +
                               time_text(rising[index]));
        high_time += *fall - rising[index];
    }
    return 100 * high_time / (rising.back() - rising.front());
}

ClockFigures clock_figures(const Edges& edges)
{
    const double period = mean_period(edges);
    return ClockFigures{1 / period, period, duty_pct(edges), edges.rising.size()};
}

RatioFigures edge_ratio(const Edges& fast, const Edges& slow)
{
    require_rising(slow, 2);
    const auto& fast_rising = fast.rising;
    const auto& slow_rising = slow.rising;

    RatioFigures ratio{0, fast_rising.size(), 0, slow_rising.size() - 1};
    size_t total = 0;

    for (size_t index = 0; index < ratio.periods; ++index) {
        const auto first = std::lower_bound(fast_rising.begin(), fast_rising.end(), slow_rising[index]);
        const auto end = std::lower_bound(first, fast_rising.end(), slow_rising[index + 1]);
        const size_t count = static_cast<size_t>(end - first);

        ratio.minimum = std::min(ratio.minimum, count);
        ratio.maximum = std::max(ratio.maximum, count);
        total += count;
    }
    ratio.mean = static_cast<double>(total) / static_cast<double>(ratio.periods);
    return ratio;
}

}
