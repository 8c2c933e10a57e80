#include "clock.hpp"

#include "error.hpp"
#include "text.hpp"

#include <algorithm>
#include <numeric>

namespace meas {

namespace {

RatioFigures summarize(const std::vector<size_t>& counts)
{
    const auto [minimum, maximum] = std::minmax_element(counts.begin(), counts.end());
    const size_t total = std::accumulate(counts.begin(), counts.end(), size_t{0});
    const double mean = static_cast<double>(total) / static_cast<double>(counts.size());
    return RatioFigures{mean, *minimum, *maximum, counts.size()};
}

}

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

std::vector<size_t> edges_per_period(const Edges& fast, const Edges& slow)
{
    require_rising(slow, 2);
    const auto& fast_rising = fast.rising;
    const auto& slow_rising = slow.rising;
    std::vector<size_t> counts;

    for (size_t index = 0; index + 1 < slow_rising.size(); ++index) {
        const auto first = std::lower_bound(fast_rising.begin(), fast_rising.end(), slow_rising[index]);
        const auto end = std::lower_bound(first, fast_rising.end(), slow_rising[index + 1]);
        counts.push_back(static_cast<size_t>(end - first));
    }
    return counts;
}

RatioFigures edge_ratio(const Edges& fast, const Edges& slow)
{
    return summarize(edges_per_period(fast, slow));
}

CountFigures edge_count(const Edges& fast, const Edges& slow, size_t expected)
{
    const std::vector<size_t> counts = edges_per_period(fast, slow);
    const RatioFigures ratio = summarize(counts);
    const auto errors = std::count_if(counts.begin(), counts.end(),
                                      [&](size_t count) { return count != expected; });

    return CountFigures{ratio.periods, static_cast<size_t>(errors), ratio.minimum, ratio.maximum};
}

}
