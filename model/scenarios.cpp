#include "scenarios.hpp"

#include "controller.hpp"
#include "error.hpp"
#include "loop.hpp"
#include "measure.hpp"
#include "session.hpp"

#include <array>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <deque>
#include <fstream>
#include <functional>
#include <iomanip>
#include <limits>
#include <memory>
#include <optional>
#include <sstream>

namespace model {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double reference_hz = 40e6;
constexpr double reference_period = 1 / reference_hz;
constexpr double ps = 1e-12;
constexpr double ns = 1e-9;
constexpr double us = 1e-6;

// OPTIONS SHARED BY EVERY SCENARIO
const std::vector<std::string> common_options = {"seed", "trace"};

// PRINTING
// Figures of a scenario, and the CPU time from its start
class Figures {
public:
    explicit Figures(std::ostream& out) : out_(out), start_(std::clock()) {}

    void print(const std::string& name, double value, int decimals = 3)
    {
        if (!std::isfinite(value))
            throw ModelError("figure " + name + " is not a number");
        out_ << name << " = " << std::fixed << std::setprecision(decimals) << value << "\n";
    }

    void note(const std::string& text) { out_ << "# " << text << "\n"; }

    void print_cpu(long cycles)
    {
        const double seconds = static_cast<double>(std::clock() - start_) / CLOCKS_PER_SEC;
        print("cpu_us_per_cycle", cycles > 0 ? seconds / static_cast<double>(cycles) * 1e6 : 0, 2);
    }

private:
    std::ostream& out_;
    std::clock_t start_;
};

// The final gear's ripple threshold is set from the corner's noise, so it can be
// given for a run; the reset value holds otherwise.
std::optional<uint16_t> final_gear_option(const Options& options)
{
    if (!options.has("final-threshold"))
        return std::nullopt;
    const long threshold = options.integer("final-threshold", 0);
    if (threshold < 1 || threshold > 15)
        throw ModelError("--final-threshold must lie in 1 to 15");
    return gear_word(0, 0, 32, static_cast<unsigned>(threshold));
}

std::unique_ptr<std::ofstream> open_trace(const Options& options)
{
    if (!options.has("trace"))
        return nullptr;
    auto trace = std::make_unique<std::ofstream>(options.text("trace", ""));
    if (!*trace)
        throw ModelError("cannot write the trace file " + options.text("trace", ""));
    write_trace_header(*trace);
    return trace;
}

uint64_t base_seed(const Options& options)
{
    const long seed = options.integer("seed", 1);
    if (seed < 0)
        throw ModelError("the seed must not be negative");
    return static_cast<uint64_t>(seed);
}

int divide_option(const Options& options, int fallback)
{
    const long divide = options.integer("divide", fallback);
    n_select_for(static_cast<int>(divide));
    return static_cast<int>(divide);
}

// A loop and its program at one preset. Each scenario draws from its own seed stream.
LoopSettings loop_settings(int divide, int band, int code, uint64_t seed, long stream)
{
    LoopSettings settings;
    settings.divide = divide;
    settings.start_band = band;
    settings.start_code = code;
    settings.ring_seed = 1000 * seed + 2 * static_cast<uint64_t>(stream) + 1;
    settings.detector_seed = 1000 * seed + 2 * static_cast<uint64_t>(stream) + 2;
    return settings;
}

Program program_for(int divide, int band, int code, unsigned start)
{
    Program program;
    program.divide = divide;
    program.band = band;
    program.code = code;
    program.start = start;
    return program;
}

// fine gain in ppm per code at a code, from the ring's own table
double fine_gain_ppm(const Ring& ring, int band, int code)
{
    const int low = std::max(code - 8, 0);
    const int high = std::min(code + 8, fine_top);
    const double center = ring.settled_frequency(band, code);
    return (ring.settled_frequency(band, high) - ring.settled_frequency(band, low)) /
           (high - low) / center * 1e6;
}

// LOCK
void lock_scenario(const Plant& plant, const Options& options, std::ostream& out)
{
    Figures figures(out);
    auto trace = open_trace(options);
    const uint64_t seed = base_seed(options);
    const long seeds = options.integer("seeds", 4);
    const long phases = options.integer("phases", 8);
    const double offset = options.number("offset-percent", 2) / 100;
    const long limit = options.integer("cycles", 2000);
    std::vector<int> divides = {12, 16, 20};
    if (options.has("divide"))
        divides = {divide_option(options, 20)};

    const std::string start = options.text("start", "acquire");
    if (start != "acquire" && start != "gear0")
        throw ModelError("--start must be acquire or gear0");
    const bool acquire = start == "acquire";
    figures.note(acquire ? "start: acquisition with the preset band, fine code 512"
                         : "start: gear 0 with the preset band and fine code");

    std::vector<double> times;
    long failures = 0;
    long cycles = 0;
    std::string worst_case;
    double worst = -1;

    for (const int divide : divides) {
        const double target = divide * reference_hz;
        const int band = nearest_band(plant, target);
        for (const int sign : {-1, 1}) {
            // Acquisition centres the fine code, so there the ring's table is trimmed to
            // run the offset away at code 512. A gear-0 start takes the code that does.
            const double wanted = target * (1 + sign * offset);
            const int code = acquire ? 512 : code_for(plant, band, wanted, plant.vdd_v, plant.temp_c);
            const double table = ring_frequency(plant, band, code, plant.vdd_v, plant.temp_c);
            const double scale = acquire ? wanted / table : 1;
            const double error = scale * table / target - 1;
            std::ostringstream preset;
            preset << std::fixed << std::setprecision(2) << "N " << divide << ": band " << band
                   << ", code " << code << ", table scaled by " << (scale - 1) * 100
                   << " %, ring " << std::showpos << error * 100 << " % from the target";
            figures.note(preset.str());
            if (std::fabs(scale - 1) > 0.1)
                throw ModelError("no band runs within 10 % of the target at N = " +
                                 std::to_string(divide));
            if (std::fabs(std::fabs(error) - offset) > 0.001)
                throw ModelError("the preset band cannot start the ring " +
                                 std::to_string(offset * 100) + " % off at N = " +
                                 std::to_string(divide));

            for (long seed_index = 0; seed_index < seeds; ++seed_index) {
                for (long phase = 0; phase < phases; ++phase) {
                    LoopSettings settings = loop_settings(divide, band, code, seed, seed_index);
                    settings.start_phase = (divide + 1.0) * phase / phases;
                    Program program = program_for(
                        divide, band, code, acquire ? reg::ctrl_start_acquire : reg::ctrl_start_gear0);
                    program.band_override = acquire;
                    program.final_gear = final_gear_option(options);
                    Session session(plant, settings, program, trace.get());
                    session.loop().ring().set_scale(scale);
                    const auto time = session.run_to_lock(limit);
                    cycles += session.loop().cycle();

                    std::ostringstream name;
                    name << "N " << divide << ", ring " << std::showpos << sign * offset * 100
                         << std::noshowpos << " %, phase " << phase << ", ring seed "
                         << settings.ring_seed << ", detector seed " << settings.detector_seed;
                    // A case that never locks counts at the length of its run, which its
                    // lock time exceeds.
                    double lock_time = 0;
                    if (time) {
                        lock_time = *time / us;
                    } else {
                        ++failures;
                        lock_time = (session.loop().next_rising_edge() - session.enable_time()) / us;
                        figures.note("no lock: " + name.str());
                    }
                    times.push_back(lock_time);
                    if (lock_time > worst) {
                        worst = lock_time;
                        worst_case = name.str();
                    }
                }
            }
        }
    }

    figures.print("lock_cases", static_cast<double>(times.size()), 0);
    figures.print("lock_failures", static_cast<double>(failures), 0);
    if (failures > 0)
        figures.note(std::to_string(failures) + " cases never locked within " +
                     std::to_string(limit) + " cycles, so lock_us and lock_us_median are "
                     "lower bounds");
    figures.note("worst: " + worst_case);
    figures.print("lock_us", largest(times).value);
    figures.print("lock_us_median", median(times));
    figures.print_cpu(cycles);
}

// NOISE AND SPUR
struct LockedRecord {
    std::vector<double> samples;        // s, ring timing error
    std::vector<double> seen;           // s, detector input with its noise
    std::vector<double> errors;         // s, fb rise less ref, NaN without a rise
    bool locked = false;                // lock criterion held before the record
    double code_sum = 0;
    long final_cycles = 0;
    long cycles = 0;
};

constexpr long lock_search_cycles = 4000;

// A loop that never locks or slips in the record is a result, not an error, so the record
// is taken either way and the caller reports it.
LockedRecord locked_record(const Plant& plant, const Options& options, int divide, bool noisy,
                           uint64_t seed, long record_cycles, int samples_per_cycle,
                           std::ofstream* trace, int& band, int& code)
{
    const double target = divide * reference_hz;
    band = nearest_band(plant, target);
    if (std::fabs(plant.band_mhz[band] * 1e6 / target - 1) > 0.1)
        throw ModelError("no band runs within 10 % of the target at N = " + std::to_string(divide));
    code = code_for(plant, band, target, plant.vdd_v, plant.temp_c);

    LoopSettings settings = loop_settings(divide, band, code, seed, 5);
    settings.ring_noise = noisy;
    settings.detector_noise = noisy;
    Program program = program_for(divide, band, code, reg::ctrl_start_gear0);
    program.final_gear = final_gear_option(options);
    Session session(plant, settings, program, trace);

    LockedRecord record;
    record.locked = session.run_to_lock(lock_search_cycles).has_value();
    session.loop().start_sampling(samples_per_cycle);
    for (long cycle = 0; cycle < record_cycles; ++cycle) {
        const CycleRecord& step = session.step();
        if (!std::isnan(step.decision.seen_error))
            record.seen.push_back(step.decision.seen_error);
        record.errors.push_back(step.error);
        record.code_sum += step.lines.code;
        record.final_cycles += step.lines.gear == 3;
    }
    auto& samples = session.loop().output_samples();
    const size_t wanted = static_cast<size_t>(record_cycles) * samples_per_cycle;
    if (samples.size() < wanted)
        throw ModelError("the record holds fewer samples than its cycles");
    record.samples.assign(samples.begin(), samples.begin() + static_cast<long>(wanted));
    record.cycles = session.loop().cycle();
    return record;
}

void noise_scenario(const Plant& plant, const Options& options, std::ostream& out)
{
    Figures figures(out);
    auto trace = open_trace(options);
    const uint64_t seed = base_seed(options);
    const int divide = divide_option(options, 16);
    const long record_cycles = options.integer("cycles", 1 << 15);
    const int per_cycle = 4;
    const double carrier = divide * reference_hz;
    const double rate = per_cycle * reference_hz;

    int band = 0;
    int code = 0;
    const LockedRecord noisy =
        locked_record(plant, options, divide, true, seed, record_cycles, per_cycle, trace.get(),
                      band, code);
    const LockedRecord quiet =
        locked_record(plant, options, divide, false, seed, record_cycles, per_cycle, nullptr,
                      band, code);

    // LOCK AND SLIPS
    const long slips = count_slips(noisy.errors, reference_period);
    const long quiet_slips = count_slips(quiet.errors, reference_period);
    const bool lost = !noisy.locked || slips > 0;
    const bool quiet_lost = !quiet.locked || quiet_slips > 0;
    for (const auto& [record, name] : {std::pair{&noisy, "noisy"}, std::pair{&quiet, "noise-free"}})
        if (!record->locked)
            figures.note(std::string("the ") + name + " run did not lock within " +
                         std::to_string(lock_search_cycles) + " cycles, so its record starts unlocked");
    if (lost || quiet_lost)
        figures.note("lock was lost, so jitter_ps and spur_dbc include the slips and "
                     "final_bw_mhz is no loop bandwidth");

    // JITTER
    const Spectrum spectrum = power_spectrum(noisy.samples, rate);
    const double jitter = integrated_rms(spectrum, 10e3, 20e6);
    const double sigma = rms_about_mean(noisy.seen);

    // SPUR
    const Tone tone = largest_tone(quiet.samples, rate, 100e3, reference_hz);

    // FINAL-GEAR BANDWIDTH
    Controller registers;
    const unsigned final_word = registers.read(reg::gear0 + 3);
    const double beta = std::pow(2.0, final_word & 7);
    Ring ring(plant);
    ring.start(0, 0, band, code, plant.vdd_v, plant.temp_c);
    const int lock_code = static_cast<int>(std::lround(noisy.code_sum / record_cycles));
    const double gain = fine_gain_ppm(ring, band, lock_code) * 1e-6;
    const double kick = beta * gain * reference_period;
    const double detector_gain = 2 / (std::sqrt(2 * pi) * sigma);
    const double loop_gain = kick * detector_gain;

    figures.print("divide", divide, 0);
    figures.print("lock_band", band, 0);
    figures.print("lock_code", lock_code, 0);
    figures.print("slips", static_cast<double>(slips), 0);
    figures.print("lock_lost", lost, 0);
    figures.print("quiet_slips", static_cast<double>(quiet_slips), 0);
    figures.print("quiet_lock_lost", quiet_lost, 0);
    figures.print("final_gear_fraction", static_cast<double>(noisy.final_cycles) / record_cycles);
    figures.print("jitter_ps", jitter / ps);
    figures.print("detector_sigma_ps", sigma / ps);
    figures.print("spur_dbc", sideband_dbc(tone.amplitude, carrier), 2);
    figures.print("spur_mhz", tone.frequency / 1e6);
    figures.print("fine_gain_ppm", gain * 1e6);
    figures.print("loop_gain_per_cycle", loop_gain, 4);
    figures.print("final_bw_mhz", loop_gain * reference_hz / (2 * pi) / 1e6);
    figures.print("l_1mhz_dbc", plant.ring_l1mhz_dbc, 2);
    figures.print_cpu(noisy.cycles + quiet.cycles);
}

// GAINS
void gains_scenario(const Plant& plant, const Options&, std::ostream& out)
{
    Figures figures(out);

    // K_DCO at the steepest segment of any band
    double steepest = 0;
    for (int band = 0; band < band_count; ++band)
        for (size_t point = 1; point < plant.fine_codes.size(); ++point) {
            const double low = plant.fine_codes[point - 1];
            const double high = plant.fine_codes[point];
            const double slope = (ring_frequency(plant, band, high, plant.vdd_v, plant.temp_c) -
                                  ring_frequency(plant, band, low, plant.vdd_v, plant.temp_c)) /
                                 (high - low);
            steepest = std::max(steepest, slope);
        }

    // PROGRAMMED GEAR TABLE
    Controller controller;
    controller.reset(true);
    controller.rising_edge();
    controller.falling_edge();
    const double acquisition_beta = std::pow(2.0, controller.read(reg::acq) & 15);
    const double acquisition = steepest * acquisition_beta / (12 * reference_hz);
    double ratio = std::numeric_limits<double>::infinity();
    for (unsigned gear = 0; gear < 4; ++gear) {
        const unsigned word = controller.read(reg::gear0 + gear);
        const double beta = std::pow(2.0, word & 7);
        const double alpha = std::pow(2.0, (word >> 3) & 7) / 4;
        ratio = std::min(ratio, beta / alpha);
    }
    const double delay = 0.5 + plant.code_delay_ns * ns / reference_period;

    figures.print("acq_beta", acquisition_beta, 0);
    figures.print("k_dco_khz_per_lsb", steepest / 1e3);
    figures.print("acq_gain", acquisition, 4);
    figures.print("loop_delay_cycles", delay, 4);
    figures.print("gear_ratio_min", ratio / ((2 * delay + 1) / 2), 4);
    figures.note("gains runs no reference cycles");
    figures.print_cpu(0);
}

// STEP
void step_scenario(const Plant& plant, const Options& options, std::ostream& out)
{
    Figures figures(out);
    auto trace = open_trace(options);
    const uint64_t seed = base_seed(options);
    const int divide = 20;
    const double target = divide * reference_hz;
    const long final_decisions = 6;
    const long step_cycles = options.integer("cycles", 40);
    const double step = options.number("step-ps", 500) * ps;

    const int band = static_cast<int>(options.integer("band", nearest_band(plant, target)));
    if (band < 0 || band >= band_count)
        throw ModelError("band out of range");
    const int code = static_cast<int>(
        options.integer("code", code_for(plant, band, target, plant.vdd_v, plant.temp_c)));
    if (code < 0 || code > fine_top)
        throw ModelError("code out of range");

    LoopSettings settings = loop_settings(divide, band, code, seed, 10);
    settings.ring_noise = options.integer("noise", 0) != 0;
    settings.detector_noise = settings.ring_noise;
    settings.placed_error_ps = options.number("start-error-ps", 85);
    if (options.has("divider-delay-ps"))
        settings.divider_delay_ps = options.number("divider-delay-ps", 0);

    // Gear 0 to 2 hold for longer than the run, as in the transistor run
    Program program = program_for(divide, band, code, reg::ctrl_start_final);
    program.gears = std::array<uint16_t, 4>{gear_word(6, 6, 64, 4), gear_word(4, 4, 64, 4),
                                            gear_word(2, 2, 64, 4), gear_word(0, 0, 32, 4)};
    Session session(plant, settings, program, trace.get());

    // The ring runs exactly at the target at the start code
    Ring& ring = session.loop().ring();
    if (options.has("fine-gain-ppm"))
        ring.set_linear_gain(band, code, options.number("fine-gain-ppm", 0));
    ring.set_scale(target / ring.settled_frequency(band, code));
    const double gain = fine_gain_ppm(ring, band, code);

    // RELEASE AND FINAL GEAR
    bool released = false;
    bool synced = false;
    long decisions = 0;
    std::vector<meas::PhaseSample> samples;
    for (long cycle = 0; cycle < 400 && decisions < final_decisions; ++cycle) {
        if (released && decisions == final_decisions - 1)
            session.loop().controller().write(reg::gear_select, 0);
        const CycleRecord& record = session.step();
        if (released) {
            ++decisions;
            samples.push_back(meas::PhaseSample{record.ref_time, record.slip, record.error});
        }
        if (record.lines.div_sync)
            synced = true;
        else if (synced)
            released = true;
    }
    if (decisions < final_decisions)
        throw ModelError("the divider was never released");

    // STEP
    const double select_fall = session.loop().next_rising_edge() - reference_period / 2;
    const double step_time = select_fall + 3 * ns;
    const ControllerLines state = session.loop().controller().lines();
    session.loop().shift_reference(step_time, step);
    for (long cycle = 0; cycle < step_cycles; ++cycle) {
        const CycleRecord& record = session.step();
        samples.push_back(meas::PhaseSample{record.ref_time, record.slip, record.error});
    }

    figures.note("time_ns phase_ps at each reference edge after the release");
    for (const auto& sample : samples) {
        std::ostringstream line;
        line << std::fixed << std::setprecision(3) << (sample.ref_time - step_time) / ns << " "
             << (sample.slip ? NAN : sample.error / ps);
        figures.note(line.str());
    }

    const meas::StepResponse response = model::step_response(samples, step_time, 5);
    figures.print("band", band, 0);
    figures.print("code", code, 0);
    figures.print("fine_gain_ppm", gain);
    figures.print("divider_delay_ps", session.loop().divider_delay() / ps);
    figures.print("state_integral_lsb", state.integral / 4.0, 2);
    figures.print("state_gear", state.gear, 0);
    figures.print("state_window_cycles", state.window_cycles, 0);
    figures.print("baseline_ps", response.baseline / ps);
    figures.print("step_ps", response.step / ps);
    figures.print("settle_ns", response.first_crossing / ns);
    figures.print("undershoot_ps", response.undershoot / ps);
    figures.print("second_crossing_ns", response.second_crossing / ns);
    figures.print_cpu(session.loop().cycle());
}

// DRIFT AND BAND STEP
struct Ramp {
    double from_temp_c = -40;
    double to_temp_c = 125;
    double from_vdd_v = 1.89;
    double to_vdd_v = 1.71;
    double time = 200e-6;
};

struct DriftResult {
    bool locked = false;                // lock criterion held before the ramp
    bool lock_flag = false;             // set when the ramp starts
    long lock_drops = 0;
    long losses = 0;
    long band_steps = 0;
    long slips = 0;
    double worst_error = 0;             // s
    long cycles = 0;
    std::vector<CycleRecord> after_step;
};

// Locks at the start of the ramp, then ramps. With stop_after_band_step, the run ends
// a settling span after the first band step and keeps the records from it, or from the
// start of the ramp when the loop never locked.
DriftResult drift_run(const Plant& plant, const Options& options, const Ramp& ramp,
                      bool stop_after_band_step, std::ofstream* trace)
{
    const uint64_t seed = base_seed(options);
    const int divide = divide_option(options, 20);
    const long settle_cycles = 400;

    // The whole calibration runs, because the in-lock band step uses the band step
    // that band search measures.
    LoopSettings settings = loop_settings(divide, 16, 512, seed, 15);
    settings.vdd_v = ramp.from_vdd_v;
    settings.temp_c = ramp.from_temp_c;
    Program program = program_for(divide, 16, 512, reg::ctrl_start_search);
    program.final_gear = final_gear_option(options);
    Session session(plant, settings, program, trace);
    DriftResult result;
    result.locked = session.run_to_lock(4000).has_value();
    for (long cycle = 0; cycle < settle_cycles; ++cycle)
        session.step();

    result.lock_flag = session.loop().controller().lines().lock;
    const long ramp_cycles = static_cast<long>(std::lround(ramp.time / reference_period));
    bool lock = session.loop().controller().lines().lock;
    bool loss = session.loop().controller().lines().loss_of_lock;
    int band = session.loop().controller().lines().band;
    long settle_left = -1;
    for (long cycle = 0; cycle < ramp_cycles + settle_cycles; ++cycle) {
        const double fraction = std::min(1.0, static_cast<double>(cycle) / ramp_cycles);
        session.loop().set_environment(
            ramp.from_vdd_v + fraction * (ramp.to_vdd_v - ramp.from_vdd_v),
            ramp.from_temp_c + fraction * (ramp.to_temp_c - ramp.from_temp_c));
        const CycleRecord& record = session.step();
        const ControllerLines& lines = record.lines;
        result.lock_drops += lock && !lines.lock;
        result.losses += !loss && lines.loss_of_lock;
        if (lines.band != band) {
            ++result.band_steps;
            if (stop_after_band_step && settle_left < 0)
                settle_left = settle_cycles;
        }
        lock = lines.lock;
        loss = lines.loss_of_lock;
        band = lines.band;
        result.slips += record.slip;
        const double error = record.slip ? reference_period / 2 : std::fabs(record.error);
        result.worst_error = std::max(result.worst_error, error);
        if (stop_after_band_step && (settle_left >= 0 || !result.locked))
            result.after_step.push_back(record);
        if (settle_left >= 0 && settle_left-- == 0)
            break;
    }
    result.cycles = session.loop().cycle();
    return result;
}

Ramp ramp_option(const Options& options)
{
    Ramp ramp;
    ramp.time = options.number("ramp-us", 200) * us;
    if (!(ramp.time > 0))
        throw ModelError("the ramp time must be positive");
    return ramp;
}

void drift_scenario(const Plant& plant, const Options& options, std::ostream& out)
{
    Figures figures(out);
    auto trace = open_trace(options);
    const Ramp ramp = ramp_option(options);
    const DriftResult result = drift_run(plant, options, ramp, false, trace.get());

    if (!result.locked)
        figures.note("the loop did not lock before the ramp");
    figures.print("ramp_us", ramp.time / us, 1);
    figures.print("locked_at_start", result.locked, 0);
    figures.print("lock_flag_at_start", result.lock_flag, 0);
    figures.print("lock_drops", static_cast<double>(result.lock_drops), 0);
    figures.print("loss_of_lock_events", static_cast<double>(result.losses), 0);
    figures.print("band_steps", static_cast<double>(result.band_steps), 0);
    figures.print("slips", static_cast<double>(result.slips), 0);
    figures.print("worst_phase_ps", result.worst_error / ps);
    figures.print_cpu(result.cycles);
}

// The temperature keeps rising at the drift ramp's rate from the corner's own, past the
// range if need be, until the fine code reaches the rail guard and the band moves.
void bandstep_scenario(const Plant& plant, const Options& options, std::ostream& out)
{
    Figures figures(out);
    auto trace = open_trace(options);
    const Ramp drift = ramp_option(options);
    const double rate = (drift.to_temp_c - drift.from_temp_c) / drift.time;
    Ramp ramp;
    ramp.from_temp_c = plant.temp_c;
    ramp.from_vdd_v = plant.vdd_v;
    ramp.to_vdd_v = plant.vdd_v;
    ramp.time = options.number("ramp-limit-us", 1000) * us;
    ramp.to_temp_c = plant.temp_c + rate * ramp.time;
    const int divide = divide_option(options, 20);
    const double target = divide * reference_hz;
    const DriftResult result = drift_run(plant, options, ramp, true, trace.get());

    if (!result.locked)
        figures.note("the loop did not lock before the ramp, so the figures cover the ramp "
                     "from its start");
    figures.print("locked_at_start", result.locked, 0);
    figures.print("band_steps", static_cast<double>(result.band_steps), 0);
    figures.print_cpu(result.cycles);
    if (result.after_step.empty())
        throw ModelError("no in-lock band step happened during the ramp");

    std::vector<double> phases;
    std::vector<double> frequencies;
    bool dropped = false;
    for (const CycleRecord& record : result.after_step) {
        phases.push_back(record.slip ? reference_period / 2 : record.error);
        frequencies.push_back(record.ring_hz / target - 1);
        dropped = dropped || !record.lines.lock;
    }
    dropped = dropped || !result.locked;
    figures.print("band_step_phase_ps", std::fabs(largest_magnitude(phases).value) / ps);
    figures.print("band_step_frequency_ppm", std::fabs(largest_magnitude(frequencies).value) * 1e6, 1);
    figures.print("lock_dropped", dropped, 0);
}

struct Scenario {
    const char* name;
    std::vector<std::string> options;
    std::function<void(const Plant&, const Options&, std::ostream&)> run;
};

const std::vector<Scenario>& scenarios()
{
    static const std::vector<Scenario> list = {
        {"lock",
         {"divide", "seeds", "phases", "offset-percent", "cycles", "final-threshold", "start"},
         lock_scenario},
        {"noise", {"divide", "cycles", "final-threshold"}, noise_scenario},
        {"gains", {}, gains_scenario},
        {"step",
         {"band", "code", "fine-gain-ppm", "divider-delay-ps", "start-error-ps", "step-ps",
          "cycles", "noise"},
         step_scenario},
        {"bandstep", {"divide", "ramp-us", "ramp-limit-us", "final-threshold"}, bandstep_scenario},
        {"drift", {"divide", "ramp-us", "final-threshold"}, drift_scenario},
    };
    return list;
}

const Scenario& find_scenario(const std::string& name)
{
    for (const Scenario& scenario : scenarios())
        if (name == scenario.name)
            return scenario;
    throw ModelError("unknown scenario '" + name + "'");
}

}

// OPTIONS
Options::Options(const std::vector<std::string>& arguments, const std::vector<std::string>& known)
{
    for (size_t index = 0; index < arguments.size(); index += 2) {
        const std::string& word = arguments[index];
        if (word.rfind("--", 0) != 0)
            throw ModelError("expected an option, found '" + word + "'");
        const std::string name = word.substr(2);
        if (std::find(known.begin(), known.end(), name) == known.end())
            throw ModelError("unknown option '" + word + "'");
        if (index + 1 >= arguments.size())
            throw ModelError("option '" + word + "' needs a value");
        values_[name] = arguments[index + 1];
    }
}

double Options::number(const std::string& name, double fallback) const
{
    const auto found = values_.find(name);
    if (found == values_.end())
        return fallback;
    char* end = nullptr;
    const double value = std::strtod(found->second.c_str(), &end);
    if (found->second.empty() || *end != '\0' || !std::isfinite(value))
        throw ModelError("--" + name + ": '" + found->second + "' is not a number");
    return value;
}

long Options::integer(const std::string& name, long fallback) const
{
    const auto found = values_.find(name);
    if (found == values_.end())
        return fallback;
    char* end = nullptr;
    const long value = std::strtol(found->second.c_str(), &end, 10);
    if (found->second.empty() || *end != '\0')
        throw ModelError("--" + name + ": '" + found->second + "' is not an integer");
    return value;
}

std::string Options::text(const std::string& name, const std::string& fallback) const
{
    const auto found = values_.find(name);
    return found == values_.end() ? fallback : found->second;
}

std::vector<std::string> scenario_names()
{
    std::vector<std::string> names;
    for (const Scenario& scenario : scenarios())
        names.push_back(scenario.name);
    return names;
}

std::vector<std::string> scenario_options(const std::string& scenario)
{
    std::vector<std::string> options = find_scenario(scenario).options;
    options.insert(options.end(), common_options.begin(), common_options.end());
    return options;
}

void run_scenario(const Plant& plant, const std::string& scenario, const Options& options,
                  std::ostream& out)
{
    out << "# plant " << plant.corner;
    if (!plant.generated_by.empty())
        out << ", " << plant.generated_by;
    out << "\n# seed " << options.integer("seed", 1) << "\n";
    find_scenario(scenario).run(plant, options, out);
}

}
