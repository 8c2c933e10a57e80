#include "model_check.hpp"
#include "plants.hpp"

#include "model/controller.hpp"
#include "model/error.hpp"
#include "model/loop.hpp"
#include "model/measure.hpp"
#include "model/scenarios.hpp"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <string>

namespace {

constexpr double ps = 1e-12;
constexpr double ns = 1e-9;

std::map<std::string, double> figures_of(const std::string& text)
{
    std::map<std::string, double> figures;
    std::istringstream in(text);
    for (std::string line; std::getline(in, line);) {
        const size_t equals = line.find(" = ");
        if (line.empty() || line[0] == '#' || equals == std::string::npos)
            continue;
        figures[line.substr(0, equals)] = std::stod(line.substr(equals + 3));
    }
    return figures;
}

std::map<std::string, double> run(const model::Plant& plant, const std::string& scenario,
                                  const std::vector<std::string>& arguments = {})
{
    std::ostringstream out;
    model::run_scenario(plant, scenario,
                        model::Options(arguments, model::scenario_options(scenario)), out);
    return figures_of(out.str());
}

int tool(const std::string& arguments)
{
    const std::string command = check::tool_path() + " " + arguments + " > " +
                                check::scratch_dir() + "/tool_output.txt 2>&1";
    std::system(("mkdir -p " + check::scratch_dir()).c_str());
    return std::system(command.c_str());
}

// The round plant with a fine range of 1 % either side, so a ring 2 % off cannot be pulled
// in and 640 MHz lies below band 31 at code 0 (683.1 MHz)
model::Plant narrow_plant()
{
    std::string text = round_plant_text();
    for (const char* key : {"fine_band0", "fine_band16", "fine_band31"})
        text = replace_line(text, key, std::string(key) + " = 0.99 0.995 1 1.005 1.01");
    std::istringstream in(text);
    return model::parse_plant(in, "narrow plant");
}

// noise-free loop at N = 20 from fine code 512
model::LoopSettings quiet_settings(int band)
{
    model::LoopSettings settings;
    settings.divide = 20;
    settings.start_band = band;
    settings.start_code = 512;
    settings.ring_noise = false;
    settings.detector_noise = false;
    return settings;
}

}

// FREE-RUNNING DIVIDER
TEST_CASE(free_running_feedback_drifts_by_the_period_difference)
{
    const model::Plant plant = round_plant();
    model::Loop loop(plant, quiet_settings(10));

    // 900 MHz: fb every 22.22 ns from 20 ring cycles, 300 ps after the terminal count
    const double feedback_period = 20 / 900e6;
    for (long cycle = 0; cycle < 6; ++cycle) {
        const model::CycleRecord& record = loop.step();
        const long edge = std::lround((record.ref_time - 0.3 * ns) / feedback_period);
        const double expected = edge * feedback_period + 0.3 * ns - record.ref_time;
        CHECK(edge >= 1 || record.slip);
        if (!record.slip)
            CHECK_NEAR(record.error / ps, expected / ps, 1e-3);
        if (cycle == 1)
            CHECK_NEAR(record.error / ps, 22222.222 + 300 - 26000, 1e-3);
    }
}

// OPEN-LOOP RING NOISE
TEST_CASE(free_running_ring_shows_the_plant_phase_noise)
{
    // 800 MHz, L(1 MHz) = -89 dBc/Hz of which -92 dBc/Hz is white
    const model::Plant plant = round_plant();
    model::LoopSettings settings;
    settings.divide = 20;
    settings.start_band = 20;
    settings.start_code = 512;
    settings.detector_noise = false;
    model::Loop loop(plant, settings);
    loop.start_sampling(4);
    for (int cycle = 0; cycle < (1 << 15); ++cycle)
        loop.step();
    std::vector<double> samples = loop.output_samples();
    samples.resize(1 << 17);

    const double carrier = 800e6;
    const model::Spectrum spectrum = model::power_spectrum(samples, 160e6);
    const double white = std::pow(10.0, -9.2);
    const double flicker = std::pow(10.0, -8.9) - white;
    double ratio = 0;
    int bins = 0;
    for (size_t bin = 1; bin < spectrum.density.size(); ++bin) {
        const double offset = bin * spectrum.resolution;
        if (offset < 0.5e6 || offset > 2e6)
            continue;
        const double measured = std::pow(2 * 3.14159265358979 * carrier, 2) * spectrum.density[bin] / 2;
        const double relative = 1e6 / offset;
        ratio += measured / (white * relative * relative + flicker * relative * relative * relative);
        ++bins;
    }
    CHECK_NEAR(ratio / bins, 1, 0.2);
}

// SAMPLING
TEST_CASE(record_holds_four_samples_a_cycle_from_any_start)
{
    // Sampling starts on a falling edge, which is itself a sample instant
    const model::Plant plant = round_plant();
    model::Loop loop(plant, quiet_settings(20));
    loop.step();
    for (int start = 0; start < 400; ++start) {
        loop.start_sampling(4);
        for (int cycle = 0; cycle < 3; ++cycle)
            loop.step();
        CHECK(loop.output_samples().size() == 12);
    }
}

// CORRECTION SIGN
TEST_CASE(late_feedback_raises_the_code_and_pulls_the_edge_in)
{
    const model::Plant plant = round_plant();
    model::LoopSettings settings = quiet_settings(20);
    settings.placed_error_ps = 200;
    model::Loop loop(plant, settings);

    const unsigned ctrl = model::reg::ctrl_enable | model::n_select_for(20) << 1 |
                          model::reg::ctrl_start_gear0 | 1 << model::reg::ctrl_bias_wait_shift;
    const std::vector<std::pair<unsigned, uint16_t>> writes = {
        {model::reg::fine, 512}, {model::reg::band, 20}, {model::reg::ctrl, ctrl}};
    bool released = false;
    bool synced = false;
    int decisions = 0;
    double last_error = 0;
    for (long cycle = 0; cycle < 60 && decisions < 2; ++cycle) {
        if (cycle >= 4 && cycle - 4 < static_cast<long>(writes.size()))
            loop.controller().write(writes[cycle - 4].first, writes[cycle - 4].second);
        const model::CycleRecord& record = loop.step();
        if (released) {
            ++decisions;
            // fb 200 ps late: a late decision, and the code rises by beta 64 and alpha 16
            if (decisions == 1) {
                CHECK_NEAR(record.error / ps, 200, 1e-6);
                CHECK(!record.decision.early);
                CHECK(record.lines.code == 512 + 16 + 64);
            } else {
                CHECK(record.error < last_error - 100 * ps);
            }
            last_error = record.error;
        }
        if (record.lines.div_sync)
            synced = true;
        else if (synced)
            released = true;
    }
    CHECK(decisions == 2);
}

// SCENARIOS
TEST_CASE(gains_of_the_round_plant)
{
    // steepest: band 31, 690 MHz x 7.5 % over the last 255 codes; D = 1/2 + 4 ns / 25 ns
    const auto figures = run(round_plant(), "gains");
    CHECK_NEAR(figures.at("k_dco_khz_per_lsb"), 690e3 * 0.075 / 255, 1e-3);
    CHECK_NEAR(figures.at("acq_gain"), 690e6 * 0.075 / 255 * 128 / (12 * 40e6), 1e-4);
    CHECK_NEAR(figures.at("loop_delay_cycles"), 0.66, 1e-4);
    CHECK_NEAR(figures.at("gear_ratio_min"), 4 / 1.16, 1e-3);
}

TEST_CASE(step_of_the_round_plant_crosses_back)
{
    const auto figures = run(round_plant(), "step");
    CHECK_NEAR(figures.at("step_ps"), -500, 30);
    CHECK(figures.at("state_gear") == 0);
    CHECK(figures.at("settle_ns") > 25 && figures.at("settle_ns") < 200);
    CHECK(figures.at("undershoot_ps") > 0);
}

TEST_CASE(lock_of_the_round_plant)
{
    // 800 MHz is band 20 at code 512; 480 MHz lies below every band
    const auto figures = run(round_plant(), "lock", {"--divide", "20", "--seeds", "1", "--phases", "2"});
    CHECK(figures.at("lock_cases") == 4);
    CHECK(figures.at("lock_failures") == 0);
    CHECK(figures.at("lock_us") >= figures.at("lock_us_median"));
    CHECK(figures.at("lock_us") > 1 && figures.at("lock_us") < 12);
    CHECK_MODEL_ERROR(run(round_plant(), "lock", {"--divide", "12", "--seeds", "1", "--phases", "1"}));
}

TEST_CASE(lock_that_never_comes_is_a_result)
{
    // Every case runs its 200 cycles, 5 us less the start-up before ring_en
    const auto figures =
        run(narrow_plant(), "lock", {"--divide", "20", "--seeds", "1", "--phases", "2", "--cycles", "200"});
    CHECK(figures.at("lock_cases") == 4);
    CHECK(figures.at("lock_failures") == 4);
    CHECK(figures.at("lock_us") > 4.5 && figures.at("lock_us") <= 5);
    CHECK_NEAR(figures.at("lock_us_median"), figures.at("lock_us"), 1e-9);
}

TEST_CASE(noise_run_that_cannot_lock_reports_its_slips)
{
    // Band 31 near its lowest code runs about 684 MHz against 640 MHz, so fb gains about
    // 6.9 % of a period a cycle
    const long cycles = 4096;
    const auto figures = run(narrow_plant(), "noise", {"--cycles", std::to_string(cycles)});
    const double ring_mhz = 690 * (0.99 + 0.005 * figures.at("lock_code") / 256);
    const double expected = cycles * (ring_mhz / 640 - 1);
    CHECK(figures.at("lock_code") < 256);
    CHECK_NEAR(figures.at("slips"), expected, 0.02 * expected);
    CHECK_NEAR(figures.at("quiet_slips"), expected, 0.02 * expected);
    CHECK(figures.at("lock_lost") == 1 && figures.at("quiet_lock_lost") == 1);
    CHECK(figures.at("jitter_ps") > 1000);
}

TEST_CASE(locked_noise_run_has_no_slips)
{
    const auto figures = run(round_plant(), "noise", {"--cycles", "4096"});
    CHECK(figures.at("slips") == 0 && figures.at("quiet_slips") == 0);
    CHECK(figures.at("lock_lost") == 0 && figures.at("quiet_lock_lost") == 0);
}

TEST_CASE(drift_and_band_step_without_lock_finish)
{
    // 480 MHz lies below every band, so the loop never locks before the ramp
    const auto drift = run(round_plant(), "drift", {"--divide", "12", "--ramp-us", "10"});
    CHECK(drift.at("locked_at_start") == 0);
    const auto step = run(round_plant(), "bandstep", {"--divide", "12", "--ramp-limit-us", "10"});
    CHECK(step.at("locked_at_start") == 0);
    CHECK(step.at("lock_dropped") == 1);
    CHECK(step.at("band_step_phase_ps") > 1000 && step.at("band_step_phase_ps") <= 12500);
    CHECK(run(round_plant(), "drift", {"--ramp-us", "10"}).at("locked_at_start") == 1);
}

TEST_CASE(final_bandwidth_follows_its_formula)
{
    // G = beta (K_DCO / f) T_ref 2 / (sqrt(2 pi) sigma), f_BW = G f_ref / (2 pi)
    const auto figures = run(round_plant(), "noise", {"--cycles", "4096"});
    const double sigma = figures.at("detector_sigma_ps") * ps;
    const double gain = figures.at("fine_gain_ppm") * 1e-6;
    const double loop_gain = gain * 25 * ns * 2 / (std::sqrt(2 * 3.14159265358979) * sigma);
    CHECK_NEAR(figures.at("loop_gain_per_cycle"), loop_gain, 2e-4);
    CHECK_NEAR(figures.at("final_bw_mhz"), loop_gain * 40 / (2 * 3.14159265358979), 2e-3);
    CHECK(figures.at("jitter_ps") > 1 && figures.at("jitter_ps") < 30);
    CHECK(figures.at("spur_dbc") < 0);
}

TEST_CASE(band_step_of_the_round_plant)
{
    const auto figures = run(round_plant(), "bandstep");
    CHECK(figures.at("band_steps") >= 1);
    CHECK(figures.at("band_step_phase_ps") > 0 && figures.at("band_step_phase_ps") <= 12500);
}

TEST_CASE(bad_options_fail)
{
    const model::Plant plant = round_plant();
    CHECK_MODEL_ERROR(run(plant, "gains", {"--divide", "16"}));
    CHECK_MODEL_ERROR(run(plant, "lock", {"--divide", "14"}));
    CHECK_MODEL_ERROR(run(plant, "lock", {"--seeds"}));
    CHECK_MODEL_ERROR(run(plant, "step", {"--code", "5x"}));
    CHECK_MODEL_ERROR(run(plant, "wobble"));
}

// COMMAND LINE
TEST_CASE(tool_exits_non_zero_on_bad_input)
{
    const std::string cases = check::cases_dir();
    CHECK(tool(cases + "/plant_tt.txt gains") == 0);
    CHECK(tool(cases + "/plant_missing_key.txt gains") != 0);
    CHECK(tool(cases + "/plant_bad_number.txt gains") != 0);
    CHECK(tool(cases + "/plant_wrong_count.txt gains") != 0);
    CHECK(tool(cases + "/plant_tt.txt wobble") != 0);
    CHECK(tool(cases + "/plant_tt.txt") != 0);
}

TEST_CASE(tool_exits_zero_when_lock_is_lost)
{
    std::system(("mkdir -p " + check::scratch_dir()).c_str());
    std::string text = round_plant_text();
    for (const char* key : {"fine_band0", "fine_band16", "fine_band31"})
        text = replace_line(text, key, std::string(key) + " = 0.99 0.995 1 1.005 1.01");
    const std::string plant = check::scratch_dir() + "/plant_narrow.txt";
    std::ofstream(plant) << text;
    CHECK(tool(plant + " noise --cycles 4096") == 0);
    CHECK(tool(plant + " lock --divide 20 --seeds 1 --phases 1 --cycles 200") == 0);
    CHECK(tool(plant + " noise --divide 12 --cycles 4096") != 0);
}
