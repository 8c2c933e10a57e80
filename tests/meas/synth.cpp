#include "synth.hpp"

#include "check.hpp"

#include <algorithm>
#include <cstdio>
#include <fstream>
#include <stdexcept>

namespace synth {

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
                         const std::vector<Trace>& traces)
{
    const std::vector<double> time = time_grid(stop, step);
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;
    for (const Trace& trace : traces) {
        names.push_back(trace.name);
        columns.push_back(sample(trace, time));
    }

    const std::string path = scratch_file(name);
    write_columns(path, time, names, columns);
    return path;
}

}
