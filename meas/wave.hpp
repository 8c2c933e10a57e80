#pragma once

#include <string>
#include <vector>

namespace meas {

struct Signal {
    std::string name;
    const std::vector<double>& time;
    const std::vector<double>& value;
};

// time column and the requested signals of an ngspice wrdata file
struct Wave {
    std::string path;
    std::vector<std::string> names;
    std::vector<double> time;
    std::vector<std::vector<double>> columns;

    Signal signal(const std::string& name) const;
    double start() const { return time.front(); }
    double end() const { return time.back(); }
};

Wave read_wave(const std::string& path, const std::vector<std::string>& signals);

}
