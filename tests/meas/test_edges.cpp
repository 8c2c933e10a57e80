#include "check.hpp"
#include "synth.hpp"

#include "meas/edges.hpp"

#include <vector>

namespace {

constexpr double step = 7e-12;                 // off the edge grid on purpose
constexpr double ramp = 100e-12;

struct Sampled {
    std::vector<double> time;
    std::vector<double> value;

    meas::Signal signal() const { return meas::Signal{"v(x)", time, value}; }
};

Sampled sampled(const synth::Trace& trace, double stop)
{
    Sampled result;
    result.time = synth::time_grid(stop, step);
    result.value = synth::sample(trace, result.time);
    return result;
}

synth::Trace clock_trace()
{
    synth::Trace trace;
    trace.toggles = synth::clock_toggles(1.013e-9, 1.25e-9, 0.375e-9, 6);
    trace.ramp = ramp;
    return trace;
}

}

TEST_CASE(edges_midpoint_threshold)
{
    const Sampled wave = sampled(clock_trace(), 9e-9);
    CHECK_NEAR(meas::midpoint_threshold(wave.signal(), meas::Window{}), 0.9, 1e-12);
}

TEST_CASE(edges_midpoint_of_raised_levels)
{
    synth::Trace trace = clock_trace();
    trace.low = 0.6;
    const Sampled wave = sampled(trace, 9e-9);
    CHECK_NEAR(meas::midpoint_threshold(wave.signal(), meas::Window{}), 1.2, 1e-12);
}

TEST_CASE(edges_threshold_follows_window)
{
    synth::Trace trace = clock_trace();
    trace.high = 1.2;
    Sampled wave = sampled(trace, 9e-9);
    for (size_t index = 0; wave.time[index] < 0.5e-9; ++index)
        wave.value[index] = 3.0;

    CHECK_NEAR(meas::midpoint_threshold(wave.signal(), meas::Window{}), 1.5, 1e-12);
    CHECK_NEAR(meas::midpoint_threshold(wave.signal(), meas::Window{0.9e-9, 9e-9}), 0.6, 1e-12);
}

TEST_CASE(edges_rising_and_falling_interpolated)
{
    const Sampled wave = sampled(clock_trace(), 9e-9);
    const meas::Edges edges = meas::find_edges(wave.signal(), meas::Window{}, 0.9);

    CHECK(edges.rising.size() == 6);
    CHECK(edges.falling.size() == 6);
    for (size_t cycle = 0; cycle < edges.rising.size(); ++cycle) {
        CHECK_NEAR(edges.rising[cycle], 1.013e-9 + static_cast<double>(cycle) * 1.25e-9, 1e-18);
        CHECK_NEAR(edges.falling[cycle], 1.388e-9 + static_cast<double>(cycle) * 1.25e-9, 1e-18);
    }
}

TEST_CASE(edges_window_selects_edges)
{
    const Sampled wave = sampled(clock_trace(), 9e-9);
    const meas::Window window{2.0e-9, 5.0e-9};
    const meas::Edges edges = meas::find_edges(wave.signal(), window, std::nullopt);

    CHECK(edges.rising.size() == 3);
    CHECK(edges.falling.size() == 2);
    CHECK_NEAR(edges.rising.front(), 2.263e-9, 1e-18);
    CHECK_NEAR(edges.falling.front(), 2.638e-9, 1e-18);
}

TEST_CASE(edges_explicit_threshold)
{
    // a quarter-swing threshold meets the rising ramp ramp/4 early and the falling one ramp/4 late
    const Sampled wave = sampled(clock_trace(), 9e-9);
    const meas::Edges edges = meas::find_edges(wave.signal(), meas::Window{}, 0.45);

    CHECK_NEAR(edges.threshold, 0.45, 0);
    CHECK_NEAR(edges.rising.front(), 1.013e-9 - ramp / 4, 1e-18);
    CHECK_NEAR(edges.falling.front(), 1.388e-9 + ramp / 4, 1e-18);
}

TEST_CASE(edges_flat_signal_has_no_midpoint)
{
    synth::Trace trace;
    trace.high = 0.05;
    trace.toggles = {1e-9, 2e-9};
    const Sampled wave = sampled(trace, 3e-9);

    CHECK_THROWS(meas::midpoint_threshold(wave.signal(), meas::Window{}));
    CHECK(meas::find_edges(wave.signal(), meas::Window{}, 0.025).rising.size() == 1);
}

TEST_CASE(edges_window_too_short_fails)
{
    const Sampled wave = sampled(clock_trace(), 9e-9);
    CHECK_THROWS(meas::find_edges(wave.signal(), meas::Window{2.0e-9, 2.001e-9}, std::nullopt));
}

TEST_CASE(edges_level_interpolated)
{
    const std::vector<double> time{0, 1e-9, 2e-9};
    const std::vector<double> value{0, 1.8, 0.6};
    const meas::Signal signal{"v(x)", time, value};

    CHECK_NEAR(meas::level_at(signal, 0.25e-9), 0.45, 1e-12);
    CHECK_NEAR(meas::level_at(signal, 1.5e-9), 1.2, 1e-12);
    CHECK_NEAR(meas::level_at(signal, -1e-9), 0, 0);
    CHECK_NEAR(meas::level_at(signal, 5e-9), 0.6, 0);
}
