#include "correction.hpp"

#include "clock.hpp"
#include "error.hpp"
#include "phase.hpp"
#include "text.hpp"

#include <algorithm>
#include <cmath>

namespace meas {

namespace {

// EARLY, CODE and GEAR are read this long before a REF edge, while all three are steady.
constexpr double sample_lead = 1e-9;

constexpr int last_gear = 3;
constexpr double gear_tolerance = 0.1;

double ring_period(const LoopRecord& record, double from, double to)
{
    const Edges edges = find_edges(record.ring, Window{from, to}, record.ring_threshold);
    return mean_period(edges);
}

int sign(double value)
{
    return (value > 0) - (value < 0);
}

Verdict verdict_of(bool right)
{
    return right ? Verdict::right : Verdict::wrong;
}

int gear_at(const Signal& gear, double time)
{
    const double level = level_at(gear, time);
    const double whole = std::round(level);
    if (std::fabs(level - whole) > gear_tolerance || whole < 0 || whole > last_gear)
        throw MeasureError(gear.name + " reads " + fixed(level, 3) + " at " + time_text(time) +
                           ", not a gear from 0 to " + std::to_string(last_gear));
    return static_cast<int>(whole);
}

double phase_at(const Edges& fb, double rise, double half_period)
{
    const auto edge = nearest_edge(fb.rising, rise);
    if (!edge || std::fabs(*edge - rise) > half_period)
        throw MeasureError(fb.source + ": no rising edge within half a period of the REF edge at " +
                           time_text(rise));
    return *edge - rise;
}

}

// VERDICT
bool Judgement::judged() const
{
    return phase != Verdict::none || code != Verdict::none || period != Verdict::none;
}

bool Judgement::wrong() const
{
    return phase == Verdict::wrong || code == Verdict::wrong || period == Verdict::wrong;
}

Judgement judge(int early, double phase_error, double phase_limit, double code_step,
                double period_step)
{
    Judgement judgement{Verdict::none, Verdict::none, Verdict::none};

    // early feedback has a negative phase error
    if (std::fabs(phase_error) > phase_limit)
        judgement.phase = verdict_of(sign(phase_error) == -early);

    // The ring period cannot move without a code step, so a still code leaves both untested.
    if (code_step != 0) {
        judgement.code = verdict_of(sign(code_step) == -early);
        judgement.period = verdict_of(sign(period_step) == early);
    }
    return judgement;
}

const char* verdict_name(Verdict verdict)
{
    switch (verdict) {
    case Verdict::none:
        return "none";
    case Verdict::right:
        return "right";
    case Verdict::wrong:
        return "wrong";
    }
    return "unknown";
}

// DECISIONS
std::vector<Decision> loop_decisions(const LoopRecord& record, double settle, double phase_limit)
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

        const double sample_time = *fall - sample_lead;
        Decision decision;
        decision.ref_time = rise;
        decision.early = level_at(record.early, sample_time) > record.early_threshold ? 1 : -1;
        decision.gear = gear_at(record.gear, sample_time);
        decision.phase_error = phase_at(record.fb, rise, (next - rise) / 2);
        decision.code_before = level_at(record.code, sample_time);
        decision.code_after = level_at(record.code, next - sample_lead);
        decision.period_before = ring_period(record, rise + settle, *fall);
        decision.period_after = ring_period(record, *fall + settle, next);
        decision.judgement = judge(decision.early, decision.phase_error, phase_limit,
                                   decision.code_after - decision.code_before,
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
    CorrectionFigures figures{decisions.size(), 0, 0, 0, 0, 0, 0, 0};
    for (const Decision& decision : decisions) {
        const Judgement& judgement = decision.judgement;
        const bool judged = judgement.judged();
        figures.judged += judged;
        figures.unjudged += !judged;
        figures.unjudged_gear0 += !judged && decision.gear == 0;
        figures.wrong_corrections += judgement.wrong();
        figures.wrong_phase_signs += judgement.phase == Verdict::wrong;
        figures.wrong_code_steps += judgement.code == Verdict::wrong;
        figures.wrong_period_steps += judgement.period == Verdict::wrong;
    }

    if (figures.judged == 0)
        throw MeasureError("none of the " + std::to_string(figures.decisions) +
                           " decisions can be judged: the phase error stays within the limit "
                           "and the code never steps");
    return figures;
}

}
