#pragma once

#include "edges.hpp"
#include "wave.hpp"

#include <cstddef>
#include <vector>

namespace meas {

enum class Verdict { none, right, wrong };

struct LoopRecord {
    Edges ref;
    Signal early;
    double early_threshold;      // V
    Signal code;
    Signal ring;
    double ring_threshold;       // V
    Edges fb;
    Signal gear;
};

struct Judgement {
    Verdict phase;
    Verdict code;
    Verdict period;

    bool judged() const;
    bool wrong() const;
};

struct Decision {
    double ref_time;             // s, rising REF edge
    int early;                   // +1 early, -1 late
    int gear;
    double phase_error;          // s, FB edge minus REF edge
    double code_before;
    double code_after;
    double period_before;        // s
    double period_after;         // s
    Judgement judgement;
};

struct CorrectionFigures {
    size_t decisions;
    size_t judged;
    size_t unjudged;
    size_t unjudged_gear0;
    size_t wrong_corrections;
    size_t wrong_phase_signs;
    size_t wrong_code_steps;
    size_t wrong_period_steps;
};

Judgement judge(int early, double phase_error, double phase_limit, double code_step,
                double period_step);
const char* verdict_name(Verdict verdict);

std::vector<Decision> loop_decisions(const LoopRecord& record, double settle, double phase_limit);
CorrectionFigures tally_corrections(const std::vector<Decision>& decisions);

}
