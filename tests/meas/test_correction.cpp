#include "check.hpp"
#include "synth.hpp"

#include "meas/correction.hpp"

#include <limits>
#include <vector>

using meas::Verdict;

namespace {

constexpr double step = 20e-12;
constexpr double settle = 2e-9;
constexpr double limit = 50e-12;
constexpr double ps = 1e-12;
constexpr double threshold = 0.9;

const std::vector<int> pattern{1, 1, -1, 1, -1, -1, 1, -1, 1};

synth::Loop loop_of(double code_step)
{
    return synth::loop_of(pattern, code_step);
}

// phase errors of the given size that agree with EARLY
synth::Loop agreeing_loop(double phase_ps)
{
    synth::Loop loop = loop_of(3);
    for (size_t cycle = 0; cycle < pattern.size(); ++cycle)
        loop.phases_ps[cycle] = -phase_ps * pattern[cycle];
    return loop;
}

struct SampledLoop {
    std::vector<double> time;
    std::vector<double> ref;
    std::vector<double> early;
    std::vector<double> code;
    std::vector<double> ring;
    std::vector<double> fb;
    std::vector<double> gear;

    meas::Signal signal(const char* name, const std::vector<double>& value) const
    {
        return meas::Signal{name, time, value};
    }

    meas::LoopRecord record(double from = -std::numeric_limits<double>::infinity()) const
    {
        const meas::Window window{from, std::numeric_limits<double>::infinity()};
        return meas::LoopRecord{meas::find_edges(signal("v(ref)", ref), window, threshold),
                                signal("v(early)", early),
                                threshold,
                                signal("code", code),
                                signal("v(ring)", ring),
                                threshold,
                                meas::find_edges(signal("v(fb)", fb), meas::Window{}, threshold),
                                signal("gear", gear)};
    }
};

SampledLoop sampled(const synth::LoopTraces& traces)
{
    SampledLoop result;
    result.time = synth::time_grid(traces.stop, step);
    result.ref = synth::sample(traces.ref, result.time);
    result.early = synth::sample(traces.early, result.time);
    result.code = synth::sample(traces.code, result.time);
    result.ring = synth::sample(traces.ring, result.time);
    result.fb = synth::sample(traces.fb, result.time);
    result.gear = synth::sample(traces.gear, result.time);
    return result;
}

SampledLoop sampled(const synth::Loop& loop)
{
    return sampled(synth::loop_traces(loop));
}

std::vector<meas::Decision> decisions_of(const synth::Loop& loop)
{
    return meas::loop_decisions(sampled(loop).record(), settle, limit);
}

meas::CorrectionFigures figures_of(const synth::Loop& loop)
{
    return meas::tally_corrections(decisions_of(loop));
}

bool same(const meas::Judgement& judgement, Verdict phase, Verdict code, Verdict period)
{
    return judgement.phase == phase && judgement.code == code && judgement.period == period;
}

}

// VERDICT
TEST_CASE(correction_verdict_signs)
{
    const Verdict none = Verdict::none;
    const Verdict right = Verdict::right;
    const Verdict wrong = Verdict::wrong;

    CHECK(same(meas::judge(1, -60 * ps, limit, -3, 2 * ps), right, right, right));
    CHECK(same(meas::judge(-1, 60 * ps, limit, 3, -2 * ps), right, right, right));
    CHECK(same(meas::judge(1, 60 * ps, limit, -3, 2 * ps), wrong, right, right));
    CHECK(same(meas::judge(-1, -60 * ps, limit, 3, -2 * ps), wrong, right, right));
    CHECK(same(meas::judge(1, -20 * ps, limit, 3, 2 * ps), none, wrong, right));
    CHECK(same(meas::judge(-1, 20 * ps, limit, -3, -2 * ps), none, wrong, right));
    CHECK(same(meas::judge(1, -20 * ps, limit, -3, -2 * ps), none, right, wrong));
    CHECK(same(meas::judge(-1, 20 * ps, limit, 3, 2 * ps), none, right, wrong));
    CHECK(same(meas::judge(1, -20 * ps, limit, -3, 0), none, right, wrong));
    CHECK(same(meas::judge(1, 60 * ps, limit, 3, -2 * ps), wrong, wrong, wrong));
    CHECK(same(meas::judge(-1, -60 * ps, limit, 0, 2 * ps), wrong, none, none));
    CHECK(same(meas::judge(1, 40 * ps, limit, 0, -2 * ps), none, none, none));
    CHECK(same(meas::judge(-1, 0, limit, 0, 0), none, none, none));
}

TEST_CASE(correction_judgement_flags)
{
    CHECK(!meas::judge(1, 40 * ps, limit, 0, 0).judged());
    CHECK(!meas::judge(1, 40 * ps, limit, 0, 0).wrong());
    CHECK(meas::judge(1, -60 * ps, limit, 0, 0).judged());
    CHECK(!meas::judge(1, -60 * ps, limit, 0, 0).wrong());
    CHECK(meas::judge(1, -20 * ps, limit, 3, 2 * ps).wrong());
    CHECK(meas::judge(1, -20 * ps, limit, -3, -2 * ps).wrong());
    CHECK(meas::judge(1, 60 * ps, limit, 0, 0).wrong());
}

TEST_CASE(correction_phase_limit_is_exclusive)
{
    CHECK(meas::judge(1, 50 * ps, limit, 0, 0).phase == Verdict::none);
    CHECK(meas::judge(1, 50.01 * ps, limit, 0, 0).phase == Verdict::wrong);
    CHECK(meas::judge(-1, -50 * ps, limit, 0, 0).phase == Verdict::none);
    CHECK(meas::judge(-1, -50.01 * ps, limit, 0, 0).phase == Verdict::wrong);
    CHECK(meas::judge(1, 60 * ps, 70 * ps, 0, 0).phase == Verdict::none);
}

// DECISIONS
TEST_CASE(correction_decision_values)
{
    synth::Loop loop = agreeing_loop(80);
    loop.phases_ps[2] = 137;
    loop.gears[2] = 0;
    const auto decisions = decisions_of(loop);

    CHECK(decisions.size() == pattern.size());
    if (decisions.size() < 3)
        return;
    CHECK_NEAR(decisions[0].ref_time, synth::loop_ref_start, 1e-15);
    CHECK(decisions[0].early == 1);
    CHECK(decisions[0].gear == 3);
    CHECK_NEAR(decisions[0].phase_error, -80 * ps, 1e-16);
    CHECK_NEAR(decisions[0].code_before, 736, 1e-9);
    CHECK_NEAR(decisions[0].code_after, 733, 1e-9);
    CHECK_NEAR(decisions[0].period_before, 1250 * ps, 1e-18);
    CHECK_NEAR(decisions[0].period_after, 1253 * ps, 1e-18);
    CHECK(decisions[2].early == -1);
    CHECK(decisions[2].gear == 0);
    CHECK(decisions[3].gear == 3);
    CHECK_NEAR(decisions[2].phase_error, 137 * ps, 1e-16);
    CHECK_NEAR(decisions[2].code_before, 730, 1e-9);
    CHECK_NEAR(decisions[2].code_after, 733, 1e-9);
    CHECK_NEAR(decisions[2].period_before, 1256 * ps, 1e-18);
    CHECK_NEAR(decisions[2].period_after, 1253 * ps, 1e-18);
}

TEST_CASE(correction_right_polarity)
{
    const meas::CorrectionFigures figures = figures_of(agreeing_loop(80));
    CHECK(figures.decisions == 9);
    CHECK(figures.judged == 9);
    CHECK(figures.unjudged == 0);
    CHECK(figures.wrong_phase_signs == 0);
    CHECK(figures.wrong_code_steps == 0);
    CHECK(figures.wrong_period_steps == 0);
    CHECK(figures.wrong_corrections == 0);
}

TEST_CASE(correction_code_polarity_swapped)
{
    const meas::CorrectionFigures figures = figures_of(loop_of(-3));
    CHECK(figures.decisions == 9);
    CHECK(figures.judged == 9);
    CHECK(figures.wrong_phase_signs == 0);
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

TEST_CASE(correction_detector_inverted)
{
    // code and ring follow EARLY, but EARLY disagrees with the phase it saw
    synth::Loop loop = agreeing_loop(80);
    for (double& phase : loop.phases_ps)
        phase = -phase;
    const meas::CorrectionFigures figures = figures_of(loop);

    CHECK(figures.judged == 9);
    CHECK(figures.wrong_phase_signs == 9);
    CHECK(figures.wrong_code_steps == 0);
    CHECK(figures.wrong_period_steps == 0);
    CHECK(figures.wrong_corrections == 9);
}

TEST_CASE(correction_detector_inverted_runs_away)
{
    // EARLY changes once and every later correction drives the feedback further ahead
    std::vector<int> early(10, -1);
    early[0] = 1;
    synth::Loop loop = synth::loop_of(early, 3);
    for (size_t cycle = 0; cycle < early.size(); ++cycle)
        loop.phases_ps[cycle] = -1676 - (5588.0 - 1676) * static_cast<double>(cycle) / 9;
    const auto decisions = decisions_of(loop);
    const meas::CorrectionFigures figures = meas::tally_corrections(decisions);

    CHECK_NEAR(decisions.back().phase_error, -5588 * ps, 1e-16);
    CHECK(figures.decisions == 10);
    CHECK(figures.wrong_phase_signs == 9);
    CHECK(figures.wrong_code_steps == 0);
    CHECK(figures.wrong_period_steps == 0);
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

TEST_CASE(correction_still_code_within_limit_unjudged)
{
    synth::Loop loop = loop_of(3);
    loop.code_steps[3] = 0;
    loop.code_steps[6] = 0;
    loop.phases_ps[3] = 40;
    loop.phases_ps[6] = -40;
    loop.gears[6] = 0;
    const meas::CorrectionFigures figures = figures_of(loop);

    CHECK(figures.decisions == 9);
    CHECK(figures.judged == 7);
    CHECK(figures.unjudged == 2);
    CHECK(figures.unjudged_gear0 == 1);
    CHECK(figures.wrong_phase_signs == 0);
    CHECK(figures.wrong_period_steps == 0);
    CHECK(figures.wrong_corrections == 0);
}

TEST_CASE(correction_still_code_judged_by_phase)
{
    // decision 3 is early and decision 5 late, so a wrong phase sign shows on each side
    synth::Loop loop = loop_of(3);
    loop.code_steps[3] = 0;
    loop.code_steps[5] = 0;
    loop.phases_ps[3] = 51;
    loop.phases_ps[5] = -51;
    const meas::CorrectionFigures wrong = figures_of(loop);
    CHECK(wrong.judged == 9);
    CHECK(wrong.unjudged == 0);
    CHECK(wrong.wrong_phase_signs == 2);
    CHECK(wrong.wrong_corrections == 2);

    loop.phases_ps[3] = 49;
    loop.phases_ps[5] = -49;
    const meas::CorrectionFigures within = figures_of(loop);
    CHECK(within.judged == 7);
    CHECK(within.unjudged == 2);
    CHECK(within.wrong_phase_signs == 0);
    CHECK(within.wrong_corrections == 0);
}

TEST_CASE(correction_from_skips_decisions)
{
    const SampledLoop wave = sampled(loop_of(3));
    const double from = synth::loop_ref_start + 3 * synth::loop_ref_period;
    const auto decisions = meas::loop_decisions(wave.record(from), settle, limit);

    CHECK(decisions.size() == 6);
    if (!decisions.empty())
        CHECK_NEAR(decisions.front().ref_time, from, 1e-15);
}

TEST_CASE(correction_failures)
{
    const SampledLoop still = sampled(loop_of(0));
    CHECK_THROWS(meas::tally_corrections(meas::loop_decisions(still.record(), settle, limit)));

    const SampledLoop wave = sampled(loop_of(3));
    CHECK_THROWS(meas::loop_decisions(wave.record(), 11.5e-9, limit));

    const double last_rise = synth::loop_ref_start + 9 * synth::loop_ref_period;
    CHECK_THROWS(meas::loop_decisions(wave.record(last_rise - 1e-9), settle, limit));
}

TEST_CASE(correction_gear_between_levels_fails)
{
    synth::LoopTraces traces = synth::loop_traces(loop_of(3));
    traces.gear.initial = 1.5;
    CHECK_THROWS(meas::loop_decisions(sampled(traces).record(), settle, limit));

    traces.gear.initial = 4;
    CHECK_THROWS(meas::loop_decisions(sampled(traces).record(), settle, limit));

    traces.gear.initial = 2.02;
    const auto decisions = meas::loop_decisions(sampled(traces).record(), settle, limit);
    CHECK(decisions.front().gear == 2);
}

TEST_CASE(correction_missing_fb_edge_fails)
{
    synth::LoopTraces traces = synth::loop_traces(loop_of(3));
    traces.fb.toggles.erase(traces.fb.toggles.begin() + 8, traces.fb.toggles.begin() + 10);
    CHECK_THROWS(meas::loop_decisions(sampled(traces).record(), settle, limit));
}
