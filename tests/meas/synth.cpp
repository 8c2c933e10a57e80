#include "synth.hpp"

#include "check.hpp"

#include <algorithm>
#include <cstdio>
#include <fstream>
#include <stdexcept>

namespace synth {

namespace {

constexpr double early_delay = 0.3e-9;      // detector output after the rising REF edge
constexpr double code_delay = 1.5e-9;       // controller output after the falling REF edge
constexpr double gear_delay = 5e-9;        // register write after the rising REF edge
constexpr double ring_start = 0.4e-9;
constexpr double agreeing_phase_ps = 30;
constexpr int final_gear = 3;
constexpr double loop_tail = 15e-9;
constexpr double loop_step = 20e-12;

double ref_rise(size_t cycle)
{
    return loop_ref_start + static_cast<double>(cycle) * loop_ref_period;
}

Trace loop_early(const Loop& loop)
{
    Trace early{"v(early)", {}};
    bool high = false;
    for (size_t cycle = 0; cycle < loop.early.size(); ++cycle) {
        const bool wanted = loop.early[cycle] > 0;
        if (wanted != high)
            early.toggles.push_back(ref_rise(cycle) + early_delay);
        high = wanted;
    }
    return early;
}

Staircase loop_code(const Loop& loop)
{
    Staircase code{"code", loop.code_start, {}};
    double value = loop.code_start;
    for (size_t cycle = 0; cycle < loop.code_steps.size(); ++cycle) {
        value += loop.code_steps[cycle];
        code.steps.emplace_back(ref_rise(cycle) + loop_ref_period / 2 + code_delay, value);
    }
    return code;
}

Staircase loop_gear(const Loop& loop)
{
    Staircase gear{"gear", static_cast<double>(loop.gears.front()), {}};
    for (size_t cycle = 1; cycle < loop.gears.size(); ++cycle)
        if (loop.gears[cycle] != loop.gears[cycle - 1])
            gear.steps.emplace_back(ref_rise(cycle) + gear_delay, loop.gears[cycle]);
    return gear;
}

// The last REF edge takes no decision, and its FB edge repeats the last phase.
Trace loop_fb(const Loop& loop, size_t cycles)
{
    std::vector<double> rises;
    for (size_t cycle = 0; cycle < cycles; ++cycle) {
        const double phase = loop.phases_ps[std::min(cycle, loop.phases_ps.size() - 1)];
        rises.push_back(ref_rise(cycle) + phase * 1e-12);
    }
    return Trace{"v(fb)", pulses(rises, loop_ref_period / 2)};
}

// Each ring period is set by the code at its rising edge.
Trace loop_ring(const Loop& loop, const Staircase& code, double stop)
{
    Trace ring{"v(ring)", {}};
    double rise = ring_start;
    while (true) {
        const double code_change = level(code, rise) - loop.code_start;
        const double period = loop_ring_period + loop.ps_per_code * 1e-12 * code_change;
        if (rise + period > stop)
            break;
        ring.toggles.push_back(rise);
        ring.toggles.push_back(rise + period / 2);
        rise += period;
    }
    return ring;
}

}

std::vector<double> clock_toggles(double first_rise, double period, double high_time,
                                  size_t cycles)
{
    std::vector<double> toggles;
    for (size_t cycle = 0; cycle < cycles; ++cycle) {
        const double rise = first_rise + static_cast<double>(cycle) * period;
        toggles.push_back(rise);
        toggles.push_back(rise + high_time);
    }
    return toggles;
}

std::vector<double> pulses(const std::vector<double>& rises, double high_time)
{
    std::vector<double> toggles;
    for (const double rise : rises) {
        toggles.push_back(rise);
        toggles.push_back(rise + high_time);
    }
    return toggles;
}

Loop loop_of(const std::vector<int>& early, double code_step)
{
    Loop loop;
    loop.early = early;
    for (const int decision : early) {
        loop.code_steps.push_back(-code_step * decision);
        loop.phases_ps.push_back(-agreeing_phase_ps * decision);
        loop.gears.push_back(final_gear);
    }
    return loop;
}

LoopTraces loop_traces(const Loop& loop)
{
    const size_t cycles = loop.early.size() + 1;
    const double stop = ref_rise(cycles - 1) + loop_tail;

    LoopTraces traces;
    const double high_time = loop_ref_period / 2;
    traces.ref = Trace{"v(ref)", clock_toggles(loop_ref_start, loop_ref_period, high_time, cycles)};
    traces.early = loop_early(loop);
    traces.code = loop_code(loop);
    traces.ring = loop_ring(loop, traces.code, stop);
    traces.fb = loop_fb(loop, cycles);
    traces.gear = loop_gear(loop);
    traces.stop = stop;
    return traces;
}

double level(const Trace& trace, double time)
{
    const double swing = trace.high - trace.low;
    double value = trace.low;
    double direction = 1;

    for (const double toggle : trace.toggles) {
        const double progress = std::clamp((time - toggle) / trace.ramp + 0.5, 0.0, 1.0);
        value += direction * swing * progress;
        direction = -direction;
    }
    return value;
}

double level(const Staircase& staircase, double time)
{
    double value = staircase.initial;
    double previous = staircase.initial;

    for (const auto& [middle, next] : staircase.steps) {
        const double progress = std::clamp((time - middle) / staircase.ramp + 0.5, 0.0, 1.0);
        value += (next - previous) * progress;
        previous = next;
    }
    return value;
}

std::vector<double> time_grid(double stop, double step)
{
    std::vector<double> time;
    for (size_t index = 0; static_cast<double>(index) * step <= stop; ++index)
        time.push_back(static_cast<double>(index) * step);
    return time;
}

std::vector<double> sample(const Trace& trace, const std::vector<double>& time)
{
    std::vector<double> values;
    for (const double point : time)
        values.push_back(level(trace, point));
    return values;
}

std::vector<double> sample(const Staircase& staircase, const std::vector<double>& time)
{
    std::vector<double> values;
    for (const double point : time)
        values.push_back(level(staircase, point));
    return values;
}

std::string scratch_file(const std::string& name)
{
    return check::scratch_dir() + "/" + name;
}

std::string case_file(const std::string& name)
{
    return check::cases_dir() + "/" + name;
}

void write_text(const std::string& path, const std::string& text)
{
    std::ofstream file(path);
    file << text;
    if (!file)
        throw std::runtime_error("cannot write " + path);
}

// same layout as ngspice wrdata with wr_singlescale and wr_vecnames
void write_columns(const std::string& path, const std::vector<double>& time,
                   const std::vector<std::string>& names,
                   const std::vector<std::vector<double>>& columns)
{
    FILE* file = std::fopen(path.c_str(), "w");
    if (!file)
        throw std::runtime_error("cannot write " + path);

    std::fprintf(file, " %-20s", "time");
    for (const std::string& name : names)
        std::fprintf(file, "%-20s", name.c_str());
    std::fprintf(file, "\n");

    for (size_t row = 0; row < time.size(); ++row) {
        std::fprintf(file, " %.12e", time[row]);
        for (const auto& column : columns)
            std::fprintf(file, "  %.12e", column[row]);
        std::fprintf(file, " \n");
    }
    std::fclose(file);
}

std::string write_traces(const std::string& name, double stop, double step,
                         const std::vector<Trace>& traces,
                         const std::vector<Staircase>& staircases)
{
    const std::vector<double> time = time_grid(stop, step);
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;
    for (const Trace& trace : traces) {
        names.push_back(trace.name);
        columns.push_back(sample(trace, time));
    }
    for (const Staircase& staircase : staircases) {
        names.push_back(staircase.name);
        columns.push_back(sample(staircase, time));
    }

    const std::string path = scratch_file(name);
    write_columns(path, time, names, columns);
    return path;
}

std::string write_loop(const std::string& name, const LoopTraces& loop)
{
    return write_traces(name, loop.stop, loop_step, {loop.ref, loop.early, loop.ring, loop.fb},
                        {loop.code, loop.gear});
}

}
