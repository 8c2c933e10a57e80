#include "check.hpp"
#include "synth.hpp"

#include "meas/correction.hpp"

#include <limits>
#include <vector>

using meas::Verdict;

namespace {

constexpr double step = 20e-12;
constexpr double settle = 2e-9;
constexpr double ps = 1e-12;
constexpr double threshold = 0.9;

const std::vector<int> pattern{1, 1, -1, 1, -1, -1, 1, -1, 1};

synth::Loop loop_of(double code_step)
{
    return synth::loop_of(pattern, code_step);
}

struct SampledLoop {
    std::vector<double> time;
    std::vector<double> ref;
    std::vector<double> early;
    std::vector<double> code;
    std::vector<double> ring;

    meas::Signal signal(const char* name, const std::vector<double>& value) const
    {
        return meas::Signal{name, time, value};
    }

    meas::LoopRecord record(double from = -std::numeric_limits<double>::infinity()) const
    {
        const meas::Window window{from, std::numeric_limits<double>::infinity()};
        return meas::LoopRecord{meas::find_edges(signal("v(ref)", ref), window, threshold),
                                signal("v(early)", early), threshold, signal("code", code),
                                signal("v(ring)", ring), threshold};
    }
};

SampledLoop sampled(const synth::Loop& loop)
{
    const synth::LoopTraces traces = synth::loop_traces(loop);
    SampledLoop result;
    result.time = synth::time_grid(traces.stop, step);
    result.ref = synth::sample(traces.ref, result.time);
    result.early = synth::sample(traces.early, result.time);
    result.code = synth::sample(traces.code, result.time);
    result.ring = synth::sample(traces.ring, result.time);
    return result;
}

meas::CorrectionFigures figures_of(const synth::Loop& loop)
{
    const SampledLoop wave = sampled(loop);
    return meas::tally_corrections(meas::loop_decisions(wave.record(), settle));
}

}

// VERDICT
TEST_CASE(correction_verdict_signs)
{
    CHECK(meas::judge(1, -3, 2 * ps) == Verdict::correct);
    CHECK(meas::judge(-1, 3, -2 * ps) == Verdict::correct);
    CHECK(meas::judge(1, 3, 2 * ps) == Verdict::wrong_code);
    CHECK(meas::judge(-1, -3, -2 * ps) == Verdict::wrong_code);
    CHECK(meas::judge(1, -3, -2 * ps) == Verdict::wrong_period);
    CHECK(meas::judge(-1, 3, 2 * ps) == Verdict::wrong_period);
    CHECK(meas::judge(1, -3, 0) == Verdict::wrong_period);
    CHECK(meas::judge(1, 3, -2 * ps) == Verdict::wrong_both);
    CHECK(meas::judge(-1, -3, 2 * ps) == Verdict::wrong_both);
    CHECK(meas::judge(1, 0, -2 * ps) == Verdict::unchanged);
    CHECK(meas::judge(-1, 0, 0) == Verdict::unchanged);
}

// DECISIONS
TEST_CASE(correction_decision_values)
{
    const SampledLoop wave = sampled(loop_of(3));
    const auto decisions = meas::loop_decisions(wave.record(), settle);

    CHECK(decisions.size() == pattern.size());
    if (decisions.size() < 3)
        return;
    CHECK_NEAR(decisions[0].ref_time, synth::loop_ref_start, 1e-15);
    CHECK(decisions[0].early == 1);
    CHECK_NEAR(decisions[0].code_before, 736, 1e-9);
    CHECK_NEAR(decisions[0].code_after, 733, 1e-9);
    CHECK_NEAR(decisions[0].period_before, 1250 * ps, 1e-18);
    CHECK_NEAR(decisions[0].period_after, 1253 * ps, 1e-18);
    CHECK(decisions[2].early == -1);
    CHECK_NEAR(decisions[2].code_before, 730, 1e-9);
    CHECK_NEAR(decisions[2].code_after, 733, 1e-9);
    CHECK_NEAR(decisions[2].period_before, 1256 * ps, 1e-18);
    CHECK_NEAR(decisions[2].period_after, 1253 * ps, 1e-18);
}

TEST_CASE(correction_right_polarity)
{
    const meas::CorrectionFigures figures = figures_of(loop_of(3));
    CHECK(figures.decisions == 9);
    CHECK(figures.unchanged == 0);
    CHECK(figures.wrong_code_steps == 0);
    CHECK(figures.wrong_period_steps == 0);
    CHECK(figures.wrong_corrections == 0);
}

TEST_CASE(correction_code_polarity_swapped)
{
    const meas::CorrectionFigures figures = figures_of(loop_of(-3));
    CHECK(figures.decisions == 9);
    CHECK(figures.wrong_code_steps == 9);
    CHECK(figures.wrong_period_steps == 9);
    CHECK(figures.wrong_corrections == 9);
}

TEST_CASE(correction_ring_polarity_swapped)
{
    synth::Loop loop = loop_of(3);
    loop.ps_per_code = 1;
    const meas::CorrectionFigures figures = figures_of(loop);

    CHECK(figures.wrong_code_steps == 0);
    CHECK(figures.wrong_period_steps == 9);
    CHECK(figures.wrong_corrections == 9);
}

TEST_CASE(correction_single_wrong_step)
{
    synth::Loop loop = loop_of(3);
    loop.code_steps[4] = -loop.code_steps[4];
    const meas::CorrectionFigures figures = figures_of(loop);

    CHECK(figures.wrong_code_steps == 1);
    CHECK(figures.wrong_period_steps == 1);
    CHECK(figures.wrong_corrections == 1);
}

TEST_CASE(correction_zero_step_not_judged)
{
    // the ring period cannot move without a code step, which would read as a wrong period step
    synth::Loop loop = loop_of(3);
    loop.code_steps[3] = 0;
    loop.code_steps[6] = 0;
    const meas::CorrectionFigures figures = figures_of(loop);

    CHECK(figures.decisions == 9);
    CHECK(figures.unchanged == 2);
    CHECK(figures.wrong_period_steps == 0);
    CHECK(figures.wrong_corrections == 0);
}

TEST_CASE(correction_from_skips_decisions)
{
    const SampledLoop wave = sampled(loop_of(3));
    const double from = synth::loop_ref_start + 3 * synth::loop_ref_period;
    const auto decisions = meas::loop_decisions(wave.record(from), settle);

    CHECK(decisions.size() == 6);
    if (!decisions.empty())
        CHECK_NEAR(decisions.front().ref_time, from, 1e-15);
}

TEST_CASE(correction_failures)
{
    const SampledLoop still = sampled(loop_of(0));
    CHECK_THROWS(meas::tally_corrections(meas::loop_decisions(still.record(), settle)));

    const SampledLoop wave = sampled(loop_of(3));
    CHECK_THROWS(meas::loop_decisions(wave.record(), 11.5e-9));

    const double last_rise = synth::loop_ref_start + 9 * synth::loop_ref_period;
    CHECK_THROWS(meas::loop_decisions(wave.record(last_rise - 1e-9), settle));
}
