#pragma once

#include "edges.hpp"

#include <cstddef>
#include <vector>

namespace meas {

struct ClockFigures {
    double frequency;            // Hz
    double period;               // s
    double duty_pct;
    size_t rising_edges;
};

struct RatioFigures {
    double mean;
    size_t minimum;
    size_t maximum;
    size_t periods;
};

struct CountFigures {
    size_t periods;
    size_t errors;               // periods whose count is not the expected one
    size_t minimum;
    size_t maximum;
};

void require_rising(const Edges& edges, size_t count);

double mean_period(const Edges& edges);
double duty_pct(const Edges& edges);
ClockFigures clock_figures(const Edges& edges);
std::vector<size_t> edges_per_period(const Edges& fast, const Edges& slow);
RatioFigures edge_ratio(const Edges& fast, const Edges& slow);
CountFigures edge_count(const Edges& fast, const Edges& slow, size_t expected);

}
