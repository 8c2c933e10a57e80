#include "trace.hpp"

#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <limits>
#include <stdexcept>

namespace logic {

namespace {

long first_where(const Trace& trace, long from, bool Cycle::*flag)
{
    for (long index = std::max(from, 0L); index < static_cast<long>(trace.size()); ++index)
        if (trace[index].*flag)
            return index;
    return -1;
}

void check_range(const Trace& trace, long from, long to)
{
    if (from < 0 || to < from || to > static_cast<long>(trace.size()))
        throw std::out_of_range(format("cycles %ld to %ld outside a trace of %zu", from, to, trace.size()));
}

}

// TRACE READINGS
long first_lock(const Trace& trace, long from)
{
    return first_where(trace, from, &Cycle::lock);
}

long first_cal_fail(const Trace& trace, long from)
{
    return first_where(trace, from, &Cycle::cal_fail);
}

long first_loss_of_lock(const Trace& trace, long from)
{
    return first_where(trace, from, &Cycle::loss_of_lock);
}

int lock_drops(const Trace& trace, long from, long to)
{
    check_range(trace, from, to);
    int drops = 0;
    for (long index = from + 1; index < to; ++index)
        if (trace[index - 1].lock && !trace[index].lock)
            ++drops;
    return drops;
}

int band_changes(const Trace& trace, long from, long to)
{
    check_range(trace, from, to);
    int changes = 0;
    for (long index = from + 1; index < to; ++index)
        if (trace[index].band != trace[index - 1].band)
            ++changes;
    return changes;
}

bool locked_at_rail(const Trace& trace)
{
    for (const Cycle& cycle : trace) {
        const int code = cycle.integral / 4;
        if (cycle.lock && (code <= 0 || code >= last_code))
            return true;
    }
    return false;
}

double frequency_error_ppm(const Trace& trace, long from, long to, double target_mhz)
{
    check_range(trace, from, to);
    if (to == from || !(target_mhz > 0))
        throw std::invalid_argument("no cycle or no target for a frequency error");
    double sum = 0;
    for (long index = from; index < to; ++index)
        sum += trace[index].ring_mhz;
    return (sum / static_cast<double>(to - from) / target_mhz - 1) * 1e6;
}

// A cycle with no feedback edge near its reference edge counts as infinitely far.
double worst_phase_ps(const Trace& trace, long from, long to)
{
    check_range(trace, from, to);
    double largest = 0;
    for (long index = from; index < to; ++index) {
        if (!trace[index].phase_valid)
            return std::numeric_limits<double>::infinity();
        largest = std::max(largest, std::fabs(trace[index].phase_ps));
    }
    return largest;
}

long cycles_within(const Trace& trace, long from, long to, double limit_ps)
{
    check_range(trace, from, to);
    long count = 0;
    for (long index = from; index < to; ++index)
        if (trace[index].phase_valid && std::fabs(trace[index].phase_ps) <= limit_ps)
            ++count;
    return count;
}

int highest_gear(const Trace& trace, long from, long to)
{
    check_range(trace, from, to);
    int highest = -1;
    for (long index = from; index < to; ++index)
        highest = std::max(highest, trace[index].gear);
    return highest;
}

bool visits_in_order(const Trace& trace, const std::vector<int>& states)
{
    size_t next = 0;
    for (const Cycle& cycle : trace)
        if (next < states.size() && cycle.state == states[next])
            ++next;
    return next == states.size();
}

// DAC LINES
// Line k of the thermometer is high when the five MSBs exceed k, so only 2^k - 1 is valid.
int decoded_fine(uint32_t thermometer, uint32_t binary)
{
    if (binary >= 32)
        return -1;
    for (int msbs = 0; msbs <= 31; ++msbs)
        if (thermometer == (1u << msbs) - 1u)
            return msbs * 32 + static_cast<int>(binary);
    return -1;
}

// WORST OVER RUNS
double worst(const std::vector<double>& values)
{
    if (values.empty())
        throw std::invalid_argument("no run to take the worst of");
    double largest = -std::numeric_limits<double>::infinity();
    for (double value : values) {
        if (std::isnan(value))
            throw std::invalid_argument("a run gave no figure");
        largest = std::max(largest, value);
    }
    return largest;
}

std::string format(const char* pattern, ...)
{
    char text[512];
    va_list arguments;
    va_start(arguments, pattern);
    std::vsnprintf(text, sizeof text, pattern, arguments);
    va_end(arguments);
    return text;
}

}
