#pragma once

#include "edges.hpp"

#include <cstddef>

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

void require_rising(const Edges& edges, size_t count);

double mean_period(const Edges& edges);
double duty_pct(const Edges& edges);
ClockFigures clock_figures(const Edges& edges);
RatioFigures edge_ratio(const Edges& fast, const Edges& slow);

}
