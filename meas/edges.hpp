#pragma once

#include "wave.hpp"

#include <limits>
#include <optional>
#include <string>
#include <vector>

namespace meas {

struct Window {
    double from = -std::numeric_limits<double>::infinity();
    double to = std::numeric_limits<double>::infinity();
};

struct Edges {
    std::string source;          // signal and window, for messages
    double threshold = 0;
    std::vector<double> rising;
    std::vector<double> falling;
};

std::string describe(const Window& window);

double midpoint_threshold(const Signal& signal, const Window& window);
Edges find_edges(const Signal& signal, const Window& window, double threshold);
Edges find_edges(const Signal& signal, const Window& window, std::optional<double> threshold);

double level_at(const Signal& signal, double time);

}
