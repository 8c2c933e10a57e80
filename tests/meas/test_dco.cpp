#include "check.hpp"

#include "meas/dco.hpp"

#include <string>
#include <vector>

using meas::DcoPoint;

namespace {

std::vector<DcoPoint> nominal_table()
{
    return {{0, 0, 700.0},   {0, 1, 700.07},  {0, 512, 735.0}, {0, 1023, 770.0},
            {1, 0, 650.0},   {1, 1023, 715.0}, {31, 0, 450.0},  {31, 512, 470.0}};
}

void set(std::vector<DcoPoint>& table, int band, int fine, double mhz)
{
    for (DcoPoint& point : table)
        if (point.band == band && point.fine == fine) {
            point.mhz = mhz;
            return;
        }
    table.push_back(DcoPoint{band, fine, mhz});
}

std::vector<DcoPoint> without(std::vector<DcoPoint> table, int band, int fine)
{
    std::vector<DcoPoint> kept;
    for (const DcoPoint& point : table)
        if (point.band != band || point.fine != fine)
            kept.push_back(point);
    return kept;
}

std::string error_of(const std::vector<DcoPoint>& table)
{
    try {
        meas::analyze_dco(table);
    } catch (const meas::MeasureError& error) {
        return error.what();
    }
    return "";
}

// three bands at 800, 750 and 700 MHz with the given overlaps of bands 0-1 and 1-2
std::vector<DcoPoint> overlap_table(double first_pct, double second_pct)
{
    std::vector<DcoPoint> table{{0, 0, 800.0}, {0, 1, 800.08}, {0, 1023, 880.0},
                                {1, 0, 750.0}, {2, 0, 700.0},  {31, 0, 450.0}};
    set(table, 1, 1023, 800.0 + 0.5 * first_pct);
    set(table, 2, 1023, 750.0 + 0.5 * second_pct);
    return table;
}

// coarse steps of the given sizes between bands 0-1 and 1-2, fine ranges for bands 0 and 1
std::vector<DcoPoint> range_table(double first_step, double second_step, double first_range,
                                  double second_range)
{
    const double band2 = 600.0;
    const double band1 = band2 * (1 + second_step);
    const double band0 = band1 * (1 + first_step);
    return {{0, 0, band0},
            {0, 1, band0 * 1.0001},
            {0, 1023, band0 * (1 + first_range)},
            {1, 0, band1},
            {1, 1023, band1 * (1 + second_range)},
            {2, 0, band2},
            {2, 1023, band2 * 1.2},
            {31, 0, 300.0}};
}

}

TEST_CASE(dco_nominal_figures)
{
    const meas::DcoFigures figures = meas::analyze_dco(nominal_table());

    CHECK_NEAR(figures.fmin_mhz, 450, 1e-12);
    CHECK_NEAR(figures.fmax_mhz, 770, 1e-12);
    CHECK_NEAR(figures.overlap_pct, 30, 1e-9);
    CHECK_NEAR(figures.fine_lsb_ppm, 100, 1e-6);
    CHECK_NEAR(figures.fine_range_ratio, 1.3, 1e-12);
    CHECK(figures.band0_mhz && *figures.band0_mhz == 735);
    CHECK(figures.band31_mhz && *figures.band31_mhz == 470);
}

TEST_CASE(dco_middle_codes_optional)
{
    const auto table = without(without(nominal_table(), 0, 512), 31, 512);
    const meas::DcoFigures figures = meas::analyze_dco(table);

    CHECK(!figures.band0_mhz);
    CHECK(!figures.band31_mhz);
}

TEST_CASE(dco_overlap_least_in_both_orders)
{
    CHECK_NEAR(meas::analyze_dco(overlap_table(30, 25)).overlap_pct, 25, 1e-9);
    CHECK_NEAR(meas::analyze_dco(overlap_table(25, 30)).overlap_pct, 25, 1e-9);
}

TEST_CASE(dco_fine_lsb_largest_in_both_orders)
{
    auto table = nominal_table();
    set(table, 1, 1, 650.0 * (1 + 150e-6));
    CHECK_NEAR(meas::analyze_dco(table).fine_lsb_ppm, 150, 1e-6);

    set(table, 0, 1, 700.0 * (1 + 150e-6));
    set(table, 1, 1, 650.0 * (1 + 100e-6));
    CHECK_NEAR(meas::analyze_dco(table).fine_lsb_ppm, 150, 1e-6);
}

TEST_CASE(dco_fine_lsb_counts_falling_steps)
{
    auto table = nominal_table();
    set(table, 0, 1, 700.0 * (1 - 150e-6));
    CHECK_NEAR(meas::analyze_dco(table).fine_lsb_ppm, 150, 1e-6);
}

TEST_CASE(dco_fine_range_in_every_order)
{
    const double expected = 0.10 / 0.07;
    CHECK_NEAR(meas::analyze_dco(range_table(0.05, 0.07, 0.10, 0.12)).fine_range_ratio, expected, 1e-9);
    CHECK_NEAR(meas::analyze_dco(range_table(0.07, 0.05, 0.10, 0.12)).fine_range_ratio, expected, 1e-9);
    CHECK_NEAR(meas::analyze_dco(range_table(0.05, 0.07, 0.12, 0.10)).fine_range_ratio, expected, 1e-9);
    CHECK_NEAR(meas::analyze_dco(range_table(0.07, 0.05, 0.12, 0.10)).fine_range_ratio, expected, 1e-9);
}

TEST_CASE(dco_missing_required_rows_fail)
{
    CHECK(error_of(without(nominal_table(), 31, 0)).find("band 31 fine 0") != std::string::npos);
    CHECK(error_of(without(nominal_table(), 0, 1023)).find("band 0 fine 1023") != std::string::npos);
    CHECK(!error_of(without(nominal_table(), 1, 1023)).empty());
    CHECK(!error_of(without(nominal_table(), 0, 1)).empty());
}

TEST_CASE(dco_band_order_fails_naming_band)
{
    auto table = nominal_table();
    set(table, 1, 0, 700.0);
    const std::string message = error_of(table);
    CHECK(message.find("band 1 is not slower than band 0") != std::string::npos);
}

TEST_CASE(dco_duplicate_row_fails)
{
    auto table = nominal_table();
    table.push_back(DcoPoint{1, 0, 651.0});
    CHECK(error_of(table).find("band 1 fine 0") != std::string::npos);
}
