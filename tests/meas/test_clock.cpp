#include "check.hpp"

#include "meas/clock.hpp"

#include <vector>

namespace {

meas::Edges clock_edges(double first_rise, double period, double high_time, size_t cycles)
{
    meas::Edges edges;
    edges.source = "test clock";
    for (size_t cycle = 0; cycle < cycles; ++cycle) {
        const double rise = first_rise + static_cast<double>(cycle) * period;
        edges.rising.push_back(rise);
        edges.falling.push_back(rise + high_time);
    }
    return edges;
}

meas::Edges rising_at(const std::vector<double>& times)
{
    meas::Edges edges;
    edges.source = "test clock";
    edges.rising = times;
    for (const double time : times)
        edges.falling.push_back(time + 0.1e-9);
    return edges;
}

}

TEST_CASE(clock_period_and_duty)
{
    const meas::ClockFigures clock = meas::clock_figures(clock_edges(3e-9, 1.25e-9, 0.375e-9, 9));

    CHECK_NEAR(clock.period, 1.25e-9, 1e-21);
    CHECK_NEAR(clock.frequency, 800e6, 1e-3);
    CHECK_NEAR(clock.duty_pct, 30, 1e-9);
    CHECK(clock.rising_edges == 9);
}

TEST_CASE(clock_duty_ignores_falling_edge_before_first_rise)
{
    meas::Edges edges = clock_edges(3e-9, 1.25e-9, 0.375e-9, 9);
    edges.falling.insert(edges.falling.begin(), 2.5e-9);

    CHECK_NEAR(meas::duty_pct(edges), 30, 1e-9);
}

TEST_CASE(clock_needs_two_rising_edges)
{
    CHECK_THROWS(meas::mean_period(clock_edges(3e-9, 1.25e-9, 0.375e-9, 1)));
    CHECK_THROWS(meas::duty_pct(clock_edges(3e-9, 1.25e-9, 0.375e-9, 1)));
}

TEST_CASE(clock_duty_without_falling_edge_fails)
{
    meas::Edges edges = clock_edges(3e-9, 1.25e-9, 0.375e-9, 4);
    edges.falling.erase(edges.falling.begin() + 1);
    CHECK_THROWS(meas::duty_pct(edges));
}

TEST_CASE(clock_ratio_counts_fast_edges)
{
    const meas::Edges fast = clock_edges(0.2e-9, 1.5625e-9, 0.78e-9, 200);
    const meas::Edges slow = clock_edges(1e-9, 25e-9, 12.5e-9, 10);
    const meas::RatioFigures ratio = meas::edge_ratio(fast, slow);

    CHECK_NEAR(ratio.mean, 16, 1e-12);
    CHECK(ratio.minimum == 16);
    CHECK(ratio.maximum == 16);
    CHECK(ratio.periods == 9);
}

TEST_CASE(clock_ratio_extremes_in_both_orders)
{
    // 1 ns fast clock; slow periods of 8 and 12 fast edges, then 12 and 8
    const meas::Edges fast = clock_edges(0.5e-9, 1e-9, 0.5e-9, 60);
    const meas::RatioFigures short_first = meas::edge_ratio(fast, rising_at({1e-9, 9e-9, 21e-9, 31e-9}));
    const meas::RatioFigures long_first = meas::edge_ratio(fast, rising_at({1e-9, 13e-9, 21e-9, 31e-9}));

    CHECK(short_first.minimum == 8);
    CHECK(short_first.maximum == 12);
    CHECK_NEAR(short_first.mean, 10, 1e-12);
    CHECK(long_first.minimum == 8);
    CHECK(long_first.maximum == 12);
    CHECK_NEAR(long_first.mean, 10, 1e-12);
}

// COUNT
TEST_CASE(clock_count_per_period)
{
    const meas::Edges fast = clock_edges(0.5e-9, 1.25e-9, 0.625e-9, 150);
    const meas::Edges slow = clock_edges(3.3e-9, 25e-9, 12.5e-9, 6);

    const std::vector<size_t> counts = meas::edges_per_period(fast, slow);
    CHECK(counts == std::vector<size_t>(5, 20));

    const meas::CountFigures exact = meas::edge_count(fast, slow, 20);
    CHECK(exact.periods == 5);
    CHECK(exact.errors == 0);
    CHECK(exact.minimum == 20);
    CHECK(exact.maximum == 20);

    CHECK(meas::edge_count(fast, slow, 40).errors == 5);
    CHECK(meas::edge_count(fast, slow, 10).errors == 5);
}

TEST_CASE(clock_count_extremes_in_both_orders)
{
    // 1 ns fast clock; slow periods of 8, 12 and 10 fast edges, then 12, 8 and 10
    const meas::Edges fast = clock_edges(0.5e-9, 1e-9, 0.5e-9, 60);
    const meas::CountFigures short_first =
        meas::edge_count(fast, rising_at({1e-9, 9e-9, 21e-9, 31e-9}), 10);
    const meas::CountFigures long_first =
        meas::edge_count(fast, rising_at({1e-9, 13e-9, 21e-9, 31e-9}), 10);

    CHECK(short_first.errors == 2);
    CHECK(short_first.minimum == 8);
    CHECK(short_first.maximum == 12);
    CHECK(long_first.errors == 2);
    CHECK(long_first.minimum == 8);
    CHECK(long_first.maximum == 12);
}

TEST_CASE(clock_count_needs_two_slow_edges)
{
    const meas::Edges fast = clock_edges(0.5e-9, 1e-9, 0.5e-9, 60);
    CHECK_THROWS(meas::edge_count(fast, rising_at({10e-9}), 10));
    CHECK_THROWS(meas::edges_per_period(fast, rising_at({})));
}
