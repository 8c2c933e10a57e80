#pragma once

#include <string>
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

std::vector<double> clock_toggles(double first_rise, double period, double high_time,
                                  size_t cycles);
std::vector<double> pulses(const std::vector<double>& rises, double high_time);

double level(const Trace& trace, double time);
std::vector<double> time_grid(double stop, double step);
std::vector<double> sample(const Trace& trace, const std::vector<double>& time);

std::string scratch_file(const std::string& name);
std::string case_file(const std::string& name);

void write_text(const std::string& path, const std::string& text);
void write_columns(const std::string& path, const std::vector<double>& time,
                   const std::vector<std::string>& names,
                   const std::vector<std::vector<double>>& columns);
std::string write_traces(const std::string& name, double stop, double step,
                         const std::vector<Trace>& traces);

}
