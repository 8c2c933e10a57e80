#pragma once

#include <optional>
#include <vector>

namespace meas {

constexpr int last_band = 31;
constexpr int last_fine = 1023;
constexpr int middle_fine = 512;

struct DcoPoint {
    int band;
    int fine;
    double mhz;
};

struct DcoFigures {
    double fmin_mhz;
    double fmax_mhz;
    double overlap_pct;
    double fine_lsb_ppm;
    double fine_range_ratio;
    std::optional<double> band0_mhz;
    std::optional<double> band31_mhz;
};

DcoFigures analyze_dco(const std::vector<DcoPoint>& points);

}
