#pragma once

#include <cstdint>
#include <string>
#include <vector>

namespace logic {

constexpr int last_code = 1023;

// One reference cycle as the bench saw it at the rising edge
struct Cycle {
    double time_ns = 0;
    double phase_ps = 0;          // feedback edge less reference edge at the detector
    bool phase_valid = false;     // no feedback edge near the reference edge
    double ring_mhz = 0;
    int state = 0;
    int band = 0;
    int gear = 0;
    int fine = 0;
    int integral = 0;             // quarter LSB
    int window = 0;               // updates into the gear window
    bool lock = false;
    bool loss_of_lock = false;
    bool cal_fail = false;
    bool div_sync = false;
};

using Trace = std::vector<Cycle>;

// TRACE READINGS
long first_lock(const Trace& trace, long from = 0);
long first_cal_fail(const Trace& trace, long from = 0);
long first_loss_of_lock(const Trace& trace, long from = 0);
int lock_drops(const Trace& trace, long from, long to);
int band_changes(const Trace& trace, long from, long to);
bool locked_at_rail(const Trace& trace);
double frequency_error_ppm(const Trace& trace, long from, long to, double target_mhz);
double worst_phase_ps(const Trace& trace, long from, long to);
long cycles_within(const Trace& trace, long from, long to, double limit_ps);
int highest_gear(const Trace& trace, long from, long to);
bool visits_in_order(const Trace& trace, const std::vector<int>& states);

// DAC LINES
int decoded_fine(uint32_t thermometer, uint32_t binary);

// WORST OVER RUNS
double worst(const std::vector<double>& values);

std::string format(const char* pattern, ...) __attribute__((format(printf, 1, 2)));

}
