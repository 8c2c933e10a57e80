#pragma once

#include <string>
#include <utility>
#include <vector>

namespace synth {

// logic trace given by its midpoint crossings, with linear ramps
struct Trace {
    std::string name;
    std::vector<double> toggles;     // alternating crossings, the first one rising
    double low = 0;
    double high = 1.8;
    double ramp = 100e-12;           // 0 to 100 % transition
};

// analog level that steps with linear ramps, such as a code written as a voltage
struct Staircase {
    std::string name;
    double initial = 0;
    std::vector<std::pair<double, double>> steps;    // ramp midpoint, new level
    double ramp = 100e-12;
};

// bang-bang loop that moves its code on the falling REF edge, one decision per REF cycle
struct Loop {
    std::vector<int> early;                 // +1 early, -1 late
    std::vector<double> code_steps;         // code change after each decision
    std::vector<double> phases_ps;          // FB edge minus REF edge at each decision
    std::vector<int> gears;                 // gear at each decision
    double code_start = 736;
    double ps_per_code = -1;                // ring period change per code, a higher code is faster
};

struct LoopTraces {
    Trace ref;
    Trace early;
    Staircase code;
    Trace ring;
    Trace fb;
    Staircase gear;
    double stop;
};

constexpr double loop_ref_start = 20e-9;
constexpr double loop_ref_period = 25e-9;
constexpr double loop_ring_period = 1.25e-9;

std::vector<double> clock_toggles(double first_rise, double period, double high_time,
                                  size_t cycles);
std::vector<double> pulses(const std::vector<double>& rises, double high_time);

// code steps against EARLY, phase errors of 30 ps that agree with it, gear 3 throughout
Loop loop_of(const std::vector<int>& early, double code_step);
LoopTraces loop_traces(const Loop& loop);

double level(const Trace& trace, double time);
double level(const Staircase& staircase, double time);
std::vector<double> time_grid(double stop, double step);
std::vector<double> sample(const Trace& trace, const std::vector<double>& time);
std::vector<double> sample(const Staircase& staircase, const std::vector<double>& time);

std::string scratch_file(const std::string& name);
std::string case_file(const std::string& name);

void write_text(const std::string& path, const std::string& text);
void write_columns(const std::string& path, const std::vector<double>& time,
                   const std::vector<std::string>& names,
                   const std::vector<std::vector<double>>& columns);
std::string write_traces(const std::string& name, double stop, double step,
                         const std::vector<Trace>& traces,
                         const std::vector<Staircase>& staircases = {});
std::string write_loop(const std::string& name, const LoopTraces& loop);

}
