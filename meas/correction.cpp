#include "correction.hpp"

#include "clock.hpp"
#include "error.hpp"
#include "text.hpp"

#include <algorithm>

namespace meas {

namespace {

// EARLY and CODE are read this long before a REF edge, while both are steady.
constexpr double sample_lead = 1e-9;

double ring_period(const LoopRecord& record, double from, double to)
{
    const Edges edges = find_edges(record.ring, Window{from, to}, record.ring_threshold);
    return mean_period(edges);
}

int sign(double value)
{
    return (value > 0) - (value < 0);
}

bool wrong_code(Verdict verdict)
{
    return verdict == Verdict::wrong_code || verdict == Verdict::wrong_both;
}

bool wrong_period(Verdict verdict)
{
    return verdict == Verdict::wrong_period || verdict == Verdict::wrong_both;
}

}

// VERDICT
Verdict judge(int early, double code_step, double period_step)
{
    if (code_step == 0)
        return Verdict::unchanged;

    // early feedback must lower the code and so lengthen the ring period
    const bool code_bad = sign(code_step) != -early;
    const bool period_bad = sign(period_step) != early;
    if (code_bad && period_bad)
        return Verdict::wrong_both;
    if (code_bad)
        return Verdict::wrong_code;
    if (period_bad)
        return Verdict::wrong_period;
    return Verdict::correct;
}

const char* verdict_name(Verdict verdict)
{
    switch (verdict) {
    case Verdict::correct:
        return "correct";
    case Verdict::unchanged:
        return "unchanged";
    case Verdict::wrong_code:
        return "wrong_code";
    case Verdict::wrong_period:
        return "wrong_period";
    case Verdict::wrong_both:
        return "wrong_both";
    }
    return "unknown";
}

// DECISIONS
std::vector<Decision> loop_decisions(const LoopRecord& record, double settle)
{
    const auto& rising = record.ref.rising;
    const auto& falling = record.ref.falling;
    std::vector<Decision> decisions;

    for (size_t index = 0; index + 1 < rising.size(); ++index) {
        const double rise = rising[index];
        const double next = rising[index + 1];
        const auto fall = std::upper_bound(falling.begin(), falling.end(), rise);
        if (fall == falling.end() || *fall >= next)
            throw MeasureError(record.ref.source + ": no falling edge after the rising edge at " +
                               time_text(rise));

        const double early_level = level_at(record.early, *fall - sample_lead);
        Decision decision;
        decision.ref_time = rise;
        decision.early = early_level > record.early_threshold ? 1 : -1;
        decision.code_before = level_at(record.code, *fall - sample_lead);
        decision.code_after = level_at(record.code, next - sample_lead);
        decision.period_before = ring_period(record, rise + settle, *fall);
        decision.period_after = ring_period(record, *fall + settle, next);
        decision.verdict = judge(decision.early, decision.code_after - decision.code_before,
                                 decision.period_after - decision.period_before);
        decisions.push_back(decision);
    }

    if (decisions.empty())
        throw MeasureError(record.ref.source + ": no rising edge is followed by a falling and a "
                           "rising edge");
    return decisions;
}

CorrectionFigures tally_corrections(const std::vector<Decision>& decisions)
{
    CorrectionFigures figures{decisions.size(), 0, 0, 0, 0};
    for (const Decision& decision : decisions) {
        const Verdict verdict = decision.verdict;
        figures.unchanged += verdict == Verdict::unchanged;
        figures.wrong_code_steps += wrong_code(verdict);
        figures.wrong_period_steps += wrong_period(verdict);
        figures.wrong_corrections += wrong_code(verdict) || wrong_period(verdict);
    }

    if (figures.unchanged == figures.decisions)
        throw MeasureError("the code never steps in " + std::to_string(figures.decisions) +
                           " decisions, so none can be judged");
    return figures;
}

}
