#pragma once

#include "edges.hpp"
#include "wave.hpp"

#include <cstddef>
#include <vector>

namespace meas {

enum class Verdict { correct, unchanged, wrong_code, wrong_period, wrong_both };

struct LoopRecord {
    Edges ref;
    Signal early;
    double early_threshold;      // V
    Signal code;
    Signal ring;
    double ring_threshold;       // V
};

struct Decision {
    double ref_time;             // s, rising REF edge
    int early;                   // +1 early, -1 late
    double code_before;
    double code_after;
    double period_before;        // s
    double period_after;         // s
    Verdict verdict;
};

struct CorrectionFigures {
    size_t decisions;
    size_t unchanged;
    size_t wrong_code_steps;
    size_t wrong_period_steps;
    size_t wrong_corrections;
};

Verdict judge(int early, double code_step, double period_step);
const char* verdict_name(Verdict verdict);

std::vector<Decision> loop_decisions(const LoopRecord& record, double settle);
CorrectionFigures tally_corrections(const std::vector<Decision>& decisions);

}
