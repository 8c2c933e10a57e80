#include "dco.hpp"

#include "error.hpp"
#include "text.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <string>
#include <utility>

namespace meas {

namespace {

using Code = std::pair<int, int>;           // band, fine
using DcoTable = std::map<Code, double>;

std::string name_row(int band, int fine)
{
    return "band " + std::to_string(band) + " fine " + std::to_string(fine);
}

DcoTable build_table(const std::vector<DcoPoint>& points)
{
    DcoTable table;
    for (const DcoPoint& point : points)
        if (!table.emplace(Code{point.band, point.fine}, point.mhz).second)
            throw MeasureError(name_row(point.band, point.fine) + " is measured twice");
    return table;
}

std::optional<double> lookup(const DcoTable& table, int band, int fine)
{
    const auto found = table.find(Code{band, fine});
    if (found == table.end())
        return std::nullopt;
    return found->second;
}

double required(const DcoTable& table, int band, int fine, const std::string& figure)
{
    const auto frequency = lookup(table, band, fine);
    if (!frequency)
        throw MeasureError("missing row " + name_row(band, fine) + ", needed for " + figure);
    return *frequency;
}

// BAND ORDER
void check_band_order(const DcoTable& table)
{
    for (int band = 0; band < last_band; ++band) {
        const auto faster = lookup(table, band, 0);
        const auto slower = lookup(table, band + 1, 0);
        if (faster && slower && !(*slower < *faster))
            throw MeasureError("band " + std::to_string(band + 1) + " is not slower than band " +
                               std::to_string(band) + " at fine 0 (" + fixed(*slower) +
                               " MHz against " + fixed(*faster) + " MHz)");
    }
}

// OVERLAP
double worst_overlap_pct(const DcoTable& table)
{
    std::optional<double> worst;

    for (int band = 0; band < last_band; ++band) {
        const auto low_edge = lookup(table, band, 0);
        const auto next_low_edge = lookup(table, band + 1, 0);
        const auto next_high_edge = lookup(table, band + 1, last_fine);
        if (!low_edge || !next_low_edge || !next_high_edge)
            continue;

        const double overlap = 100 * (*next_high_edge - *low_edge) / (*low_edge - *next_low_edge);
        worst = std::min(worst.value_or(overlap), overlap);
    }
    if (!worst)
        throw MeasureError("no band b with rows (b, 0), (b+1, 0) and (b+1, 1023), "
                           "needed for overlap_pct");
    return *worst;
}

// FINE STEP
double worst_fine_step_ppm(const DcoTable& table)
{
    std::optional<double> worst;

    for (const auto& [code, frequency] : table) {
        const auto next = lookup(table, code.first, code.second + 1);
        if (!next)
            continue;

        const double step = 1e6 * std::fabs(*next - frequency) / frequency;
        worst = std::max(worst.value_or(step), step);
    }
    if (!worst)
        throw MeasureError("no pair of adjacent fine codes, needed for fine_lsb_ppm");
    return *worst;
}

// FINE RANGE OVER COARSE STEP
double least_fine_range(const DcoTable& table)
{
    std::optional<double> least;

    for (int band = 0; band <= last_band; ++band) {
        const auto bottom = lookup(table, band, 0);
        const auto top = lookup(table, band, last_fine);
        if (!bottom || !top)
            continue;

        const double range = (*top - *bottom) / *bottom;
        least = std::min(least.value_or(range), range);
    }
    if (!least)
        throw MeasureError("no band with rows at fine 0 and 1023, needed for fine_range_ratio");
    return *least;
}

double largest_coarse_step(const DcoTable& table)
{
    std::optional<double> largest;

    for (int band = 0; band < last_band; ++band) {
        const auto faster = lookup(table, band, 0);
        const auto slower = lookup(table, band + 1, 0);
        if (!faster || !slower)
            continue;

        const double step = (*faster - *slower) / *slower;
        largest = std::max(largest.value_or(step), step);
    }
    if (!largest)
        throw MeasureError("no adjacent bands at fine 0, needed for fine_range_ratio");
    return *largest;
}

}

DcoFigures analyze_dco(const std::vector<DcoPoint>& points)
{
    const DcoTable table = build_table(points);
    check_band_order(table);

    DcoFigures figures;
    figures.fmin_mhz = required(table, last_band, 0, "fmin_mhz");
    figures.fmax_mhz = required(table, 0, last_fine, "fmax_mhz");
    figures.overlap_pct = worst_overlap_pct(table);
    figures.fine_lsb_ppm = worst_fine_step_ppm(table);
    figures.fine_range_ratio = least_fine_range(table) / largest_coarse_step(table);
    figures.band0_mhz = lookup(table, 0, middle_fine);
    figures.band31_mhz = lookup(table, last_band, middle_fine);
    return figures;
}

}
