#include "trace.hpp"

#include "model/controller.hpp"
#include "model/error.hpp"
#include "model/loop.hpp"
#include "model/plant.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <deque>
#include <functional>
#include <map>
#include <memory>
#include <optional>
#include <string>
#include <vector>

using namespace logic;
namespace reg = model::reg;

namespace {

constexpr double reference_mhz = 40;
constexpr double us_per_cycle = 0.025;

// RUN LIMITS
constexpr long lock_limit = 4000;                   // cycles from the enable write
constexpr long hold_cycles = 400;
constexpr double hold_phase_ps = 1000;
constexpr double hold_frequency_ppm = 200;
constexpr long first_write_cycle = 4;               // reset is released at cycle 2

// CONTROLLER FIELDS
constexpr unsigned ctrl_auto_relock = 1u << 3;
constexpr unsigned ctrl_band_override = 1u << 4;
constexpr unsigned reset_bias_wait = 120;
constexpr unsigned guard_address = 12;              // clearance in bits 7:0

constexpr int state_bias_wait = 1;
constexpr int state_band_search = 2;
constexpr int state_acquisition = 3;
constexpr int state_sync = 4;
constexpr int state_tracking = 5;
constexpr int state_ring_check = 6;
constexpr int state_failed = 7;
const char* const state_names[] = {"idle", "bias wait", "band search", "acquisition",
                                   "sync", "tracking", "ring check", "cal_fail"};

const char* state_name(int state)
{
    return state >= 0 && state < 8 ? state_names[state] : "unknown";
}

struct Verdict {
    bool pass;
    std::string seen;
};

Verdict pass(const std::string& seen) { return Verdict{true, seen}; }
Verdict miss(const std::string& seen) { return Verdict{false, seen}; }

// PLANT ARITHMETIC
double frequency_mhz(const model::Plant& plant, int band, double code)
{
    return model::ring_frequency(plant, band, code, plant.vdd_v, plant.temp_c) / 1e6;
}

model::Plant scaled(const model::Plant& plant, double factor)
{
    model::Plant copy = plant;
    for (double& band : copy.band_mhz)
        band *= factor;
    return copy;
}

int nearest_band(const model::Plant& plant, double target_mhz, double code = 512)
{
    int best = 0;
    for (int band = 1; band < model::band_count; ++band)
        if (std::fabs(frequency_mhz(plant, band, code) - target_mhz) <
            std::fabs(frequency_mhz(plant, best, code) - target_mhz))
            best = band;
    return best;
}

int code_for(const model::Plant& plant, int band, double target_mhz)
{
    int best = 0;
    for (int code = 1; code <= model::fine_top; ++code)
        if (std::fabs(frequency_mhz(plant, band, code) - target_mhz) <
            std::fabs(frequency_mhz(plant, band, best) - target_mhz))
            best = code;
    return best;
}

// LOOP RUN
struct Start {
    int divide = 16;
    unsigned start = reg::ctrl_start_search;
    int band = 16;
    int code = 512;
    bool band_override = false;
    bool auto_relock = true;
    unsigned bias_wait = reset_bias_wait;
    uint64_t seed = 1;
    double start_phase = 0;                                 // ring cycles at time 0
    bool noise = true;
    std::optional<double> vdd_v;
    std::optional<double> temp_c;
    std::vector<std::pair<unsigned, uint16_t>> registers;   // written before CTRL
};

unsigned ctrl_word(const Start& start, int divide)
{
    return reg::ctrl_enable | model::n_select_for(divide) << 1 | (start.auto_relock ? ctrl_auto_relock : 0) |
           (start.band_override ? ctrl_band_override : 0) | start.start |
           start.bias_wait << reg::ctrl_bias_wait_shift;
}

// The controller around the model, one reference cycle a step, with its trace
class Run {
public:
    Run(const model::Plant& plant, const Start& start)
        : plant_(std::make_unique<model::Plant>(plant)), start_(start)
    {
        model::LoopSettings settings;
        settings.divide = start.divide;
        settings.start_band = start.band;
        settings.start_code = start.code;
        settings.start_phase = start.start_phase;
        settings.ring_seed = 2 * start.seed + 1;
        settings.detector_seed = 2 * start.seed + 2;
        settings.ring_noise = start.noise;
        settings.detector_noise = start.noise;
        settings.vdd_v = start.vdd_v;
        settings.temp_c = start.temp_c;
        loop_ = std::make_unique<model::Loop>(*plant_, settings);

        write(reg::fine, static_cast<uint16_t>(start.code));
        write(reg::band, static_cast<uint16_t>(start.band));
        for (const auto& [address, data] : start.registers)
            write(address, data);
        write(reg::ctrl, static_cast<uint16_t>(ctrl_word(start, start.divide)));
    }

    void write(unsigned address, uint16_t data) { writes_.emplace_back(address, data); }

    void set_divide(int divide) { write(reg::ctrl, static_cast<uint16_t>(ctrl_word(start_, divide))); }

    const Cycle& step()
    {
        if (loop_->cycle() >= first_write_cycle && !writes_.empty()) {
            loop_->controller().write(writes_.front().first, writes_.front().second);
            writes_.pop_front();
            if (writes_.empty())
                last_write_ = static_cast<long>(trace.size());
        }
        const model::CycleRecord& record = loop_->step();
        Cycle cycle;
        cycle.time_ns = record.ref_time * 1e9;
        cycle.phase_valid = !record.slip;
        cycle.phase_ps = record.slip ? 0 : record.error * 1e12;
        cycle.ring_mhz = record.ring_hz / 1e6;
        cycle.state = record.lines.state;
        cycle.band = record.lines.band;
        cycle.gear = record.lines.gear;
        cycle.fine = record.lines.code;
        cycle.integral = record.lines.integral;
        cycle.window = record.lines.window_cycles;
        cycle.lock = record.lines.lock;
        cycle.loss_of_lock = record.lines.loss_of_lock;
        cycle.cal_fail = record.lines.cal_fail;
        cycle.div_sync = record.lines.div_sync;
        trace.push_back(cycle);
        return trace.back();
    }

    // Index of the first cycle that meets the condition, or -1 after the limit
    long run_until(const std::function<bool(const Cycle&)>& done, long limit)
    {
        for (long count = 0; count < limit; ++count)
            if (done(step()))
                return static_cast<long>(trace.size()) - 1;
        return -1;
    }

    void run(long cycles)
    {
        for (long count = 0; count < cycles; ++count)
            step();
    }

    // Cycle of the last queued write, or -1 while writes are pending
    long writes_done() const { return writes_.empty() ? last_write_ : -1; }

    long run_writes()
    {
        while (!writes_.empty())
            step();
        return last_write_;
    }

    model::Loop& loop() { return *loop_; }
    const model::Plant& plant() const { return *plant_; }

    std::string where() const
    {
        if (trace.empty())
            return "no cycle run";
        const Cycle& last = trace.back();
        return format("%s, band %d, gear %d, code %d", state_name(last.state), last.band, last.gear,
                      last.fine);
    }

    Trace trace;

private:
    std::unique_ptr<model::Plant> plant_;
    Start start_;
    std::unique_ptr<model::Loop> loop_;
    std::deque<std::pair<unsigned, uint16_t>> writes_;
    long last_write_ = -1;
};

bool locked_or_failed(const Cycle& cycle) { return cycle.lock || cycle.cal_fail; }

// Holds a lock found at lock_cycle for hold_cycles and checks it stays put
// GEAR-0 START
// Preset band and code that put the ring at the given frequency
Start gear0_start(const model::Plant& plant, int divide, double ring_mhz)
{
    Start start;
    start.divide = divide;
    start.start = reg::ctrl_start_gear0;
    start.band = nearest_band(plant, ring_mhz);
    start.code = code_for(plant, start.band, ring_mhz);
    return start;
}

std::optional<std::string> hold_problem(Run& run, long lock_cycle, double target_mhz)
{
    run.run(hold_cycles);
    const long end = static_cast<long>(run.trace.size());
    const int drops = lock_drops(run.trace, lock_cycle, end);
    const long loss = first_loss_of_lock(run.trace, lock_cycle);
    const double phase = worst_phase_ps(run.trace, end - hold_cycles, end);
    const double error = frequency_error_ppm(run.trace, end - hold_cycles, end, target_mhz);
    if (drops > 0 || loss >= 0 || !run.trace.back().lock)
        return format("lock dropped %d times in %ld cycles after lock", drops, hold_cycles);
    if (phase > hold_phase_ps || std::fabs(error) > hold_frequency_ppm)
        return format("held lock at %.0f ps and %.0f ppm worst", phase, error);
    return std::nullopt;
}

// Runs the queued writes, waits for a lock left from before them to clear, runs to lock
// and holds it
std::optional<std::string> lock_problem(Run& run, double target_mhz, long& lock_cycle)
{
    const long from = run.run_writes();
    if (run.trace[from].lock &&
        run.run_until([](const Cycle& cycle) { return !cycle.lock; }, 8) < 0)
        return std::string("lock held through the restart");
    lock_cycle = run.run_until(locked_or_failed, lock_limit);
    if (lock_cycle < 0)
        return format("no lock within %ld cycles (%s)", lock_limit, run.where().c_str());
    if (run.trace[lock_cycle].cal_fail)
        return format("cal_fail %.2f us after the write (%s)", (lock_cycle - from) * us_per_cycle,
                      run.where().c_str());
    return hold_problem(run, lock_cycle, target_mhz);
}

std::string lock_summary(const Run& run, long lock_cycle, long from)
{
    const Cycle& cycle = run.trace[lock_cycle];
    return format("lock %.2f us after the enable, band %d, code %d", (lock_cycle - from) * us_per_cycle,
                  cycle.band, cycle.integral / 4);
}

// CASES
Verdict lock_from_reset(const model::Plant& plant, int divide)
{
    Start start;
    start.divide = divide;
    start.seed = 10 + static_cast<uint64_t>(divide);
    Run run(plant, start);
    long lock_cycle = -1;
    if (const auto problem = lock_problem(run, divide * reference_mhz, lock_cycle))
        return miss(*problem);
    if (locked_at_rail(run.trace))
        return miss("locked with I at a rail");
    if (!visits_in_order(run.trace, {state_bias_wait, state_ring_check, state_band_search, state_acquisition,
                                     state_sync, state_tracking}))
        return miss(lock_summary(run, lock_cycle, run.writes_done()) + ", but not through the whole start-up");
    return pass(lock_summary(run, lock_cycle, run.writes_done()));
}

Verdict unreachable(const model::Plant& plant, double factor, int divide)
{
    Start start;
    start.divide = divide;
    start.seed = 20;
    Run run(scaled(plant, factor), start);
    const long from = run.run_writes();
    const long fail = run.run_until([](const Cycle& cycle) { return cycle.cal_fail; }, lock_limit);
    if (fail < 0)
        return miss(format("no cal_fail within %ld cycles (%s)", lock_limit, run.where().c_str()));
    run.run(hold_cycles);
    const long end = static_cast<long>(run.trace.size());
    const long lock = first_lock(run.trace);
    bool held = true;
    for (long index = fail; index < end; ++index)
        held = held && run.trace[index].cal_fail && run.trace[index].loss_of_lock &&
               run.trace[index].state == state_failed;
    if (lock >= 0)
        return miss(format("lock at cycle %ld before cal_fail", lock - from));
    if (!held)
        return miss("cal_fail or loss_of_lock not held, or the controller left the failed state");
    return pass(format("cal_fail and loss_of_lock %.2f us after the enable, band %d", (fail - from) * us_per_cycle,
                       run.trace[fail].band));
}

// A band is usable when the target lies at a code clear of both rails by the guard's clearance
bool usable(const model::Plant& plant, int band, double target_mhz, int clearance)
{
    return frequency_mhz(plant, band, clearance + 1) <= target_mhz &&
           frequency_mhz(plant, band, model::fine_top - clearance - 1) >= target_mhz;
}

Verdict clear_lock(const model::Plant& plant, int divide, uint64_t seed, const std::string& setup)
{
    const double target = divide * reference_mhz;
    Start start;
    start.divide = divide;
    start.seed = seed;
    Run run(plant, start);
    long lock_cycle = -1;
    const auto problem_found = lock_problem(run, target, lock_cycle);
    if (problem_found)
        return miss(setup + ": " + *problem_found);
    const Cycle& locked = run.trace[lock_cycle];
    const int code = locked.integral / 4;
    const int clearance = run.loop().controller().read(guard_address) & 0xff;
    if (locked_at_rail(run.trace))
        return miss(setup + ": locked with I at a rail");
    if (code <= clearance || code >= model::fine_top - clearance)
        return miss(format("%s: lock in band %d at code %d, inside the rail clearance", setup.c_str(), locked.band, code));
    if (!usable(run.plant(), locked.band, target, clearance))
        return miss(format("%s: lock in band %d, which cannot hold the target", setup.c_str(), locked.band));
    return pass(setup + ", " + lock_summary(run, lock_cycle, run.writes_done()));
}

// DR-3: the target 4.5 % below a band's code-512 frequency
Verdict below_band_centre(const model::Plant& plant, int divide)
{
    const double target = divide * reference_mhz;
    const int band = nearest_band(plant, target / 0.955);
    const model::Plant shifted = scaled(plant, target / 0.955 / frequency_mhz(plant, band, 512));
    return clear_lock(shifted, divide, 30, format("target 4.5 %% below band %d at code 512", band));
}

// DR-3: the target 10 LSB above a band's code 1023
Verdict above_top_code(const model::Plant& plant, int divide)
{
    const double target = divide * reference_mhz;
    const int top = model::fine_top;
    const int band = nearest_band(plant, target, top);
    const double lsb = frequency_mhz(plant, band, top) - frequency_mhz(plant, band, top - 1);
    const model::Plant shifted = scaled(plant, target / (frequency_mhz(plant, band, top) + 10 * lsb));
    return clear_lock(shifted, divide, 31, format("target 10 LSB above band %d at code 1023", band));
}

// The faster band of the adjacent pair with the largest step, and so the least overlap
int widest_pair(const model::Plant& plant)
{
    int widest = 0;
    for (int band = 1; band < model::band_count - 1; ++band)
        if (plant.band_mhz[band] / plant.band_mhz[band + 1] > plant.band_mhz[widest] / plant.band_mhz[widest + 1])
            widest = band;
    return widest;
}

// the target inside the overlap of the widest pair, at a code near a rail of one band
Verdict in_overlap(const model::Plant& plant, int divide, bool slower, int code)
{
    const double target = divide * reference_mhz;
    const int faster = widest_pair(plant);
    const int band = slower ? faster + 1 : faster;
    const int other = slower ? faster : faster + 1;
    const model::Plant shifted = scaled(plant, target / frequency_mhz(plant, band, code));
    return clear_lock(shifted, divide, 32,
                      format("target at code %d of band %d and code %d of band %d", code, band,
                             code_for(shifted, other, target), other));
}

// DR2-1: the target midway between the two most widely spaced bands
Verdict rail_bounce(const model::Plant& plant, int divide)
{
    const double target = divide * reference_mhz;
    const int faster = widest_pair(plant);
    const double middle = std::sqrt(frequency_mhz(plant, faster, 512) * frequency_mhz(plant, faster + 1, 512));
    const model::Plant shifted = scaled(plant, target / middle);
    return clear_lock(shifted, divide, 33,
                      format("target midway between bands %d and %d (codes %d and %d)", faster, faster + 1,
                             code_for(shifted, faster, target), code_for(shifted, faster + 1, target)));
}

// DR-6: with no detector offset and no noise the feedback edge sits on the reference edge.
// The final gear's limit cycle can reach a few ps past the limit, so the run goes on until
// enough cycles had their edge within it.
Verdict close_edges(const model::Plant& plant)
{
    constexpr long wanted = 10000;
    constexpr long limit_cycles = 2 * wanted;
    constexpr double limit_ps = 5;
    model::Plant quiet = plant;
    quiet.detector_offset_ps = 0;
    Start start;
    start.divide = 16;
    start.noise = false;
    start.seed = 40;
    Run run(quiet, start);
    long lock_cycle = -1;
    if (const auto problem = lock_problem(run, 16 * reference_mhz, lock_cycle))
        return miss(*problem);
    const long from = static_cast<long>(run.trace.size());
    long close = 0;
    while (close < wanted && static_cast<long>(run.trace.size()) - from < limit_cycles) {
        const Cycle& cycle = run.step();
        close += cycle.phase_valid && std::fabs(cycle.phase_ps) <= limit_ps;
    }
    const long end = static_cast<long>(run.trace.size());
    const long loss = first_loss_of_lock(run.trace, from);
    const int drops = lock_drops(run.trace, from - 1, end);
    const std::string seen = format("%ld of %ld cycles with the feedback edge within %.0f ps (worst %.1f ps)", close,
                                    end - from, limit_ps, worst_phase_ps(run.trace, from, end));
    if (loss >= 0 || drops > 0)
        return miss(format("%s, loss of lock %ld cycles in, %d lock drops", seen.c_str(), loss - from, drops));
    if (close < wanted)
        return miss(seen + ", so the case did not hold");
    return pass(seen + ", no loss of lock");
}

// DR-7, R-4: N written while running
Verdict divide_writes(const model::Plant& plant)
{
    Start start;
    start.divide = 20;
    start.seed = 50;
    Run run(plant, start);
    std::string seen;
    for (const int divide : {20, 12, 16}) {
        if (divide != 20)
            run.set_divide(divide);
        long lock_cycle = -1;
        const long from = static_cast<long>(run.trace.size());
        if (const auto problem = lock_problem(run, divide * reference_mhz, lock_cycle))
            return miss(format("N = %d: %s", divide, problem->c_str()));
        seen += format("%sN = %d in %.2f us", seen.empty() ? "" : ", ", divide, (lock_cycle - from) * us_per_cycle);
    }
    return pass("locked at " + seen);
}

// a stuck detector after lock
Verdict stuck_detector(const model::Plant& plant, bool early)
{
    constexpr long stuck_cycles = 300;
    Start start;
    start.divide = 16;
    start.seed = early ? 60 : 61;
    Run run(plant, start);
    long lock_cycle = -1;
    if (const auto problem = lock_problem(run, 16 * reference_mhz, lock_cycle))
        return miss("before the fault: " + *problem);

    const long from = static_cast<long>(run.trace.size());
    run.loop().force_decision(early);
    run.run(stuck_cycles);
    const long loss = first_loss_of_lock(run.trace, from);
    if (loss < 0)
        return miss(format("no loss of lock in %ld cycles, lock %s", stuck_cycles, run.trace.back().lock ? "held" : "clear"));
    if (run.trace[loss].lock)
        return miss("loss of lock raised with lock still set");

    run.loop().force_decision(std::nullopt);
    const long released = static_cast<long>(run.trace.size());
    const long relock = run.run_until(locked_or_failed, lock_limit);
    if (relock < 0 || run.trace[relock].cal_fail)
        return miss(format("loss of lock after %ld cycles, then no relock (%s)", loss - from, run.where().c_str()));
    if (const auto problem = hold_problem(run, relock, 16 * reference_mhz))
        return miss("after the relock: " + *problem);
    return pass(format("loss of lock %ld cycles into the fault, relock %.2f us after it cleared", loss - from,
                       (relock - released) * us_per_cycle));
}

// the band held by the override far from the target, so the loop slips cycles
Verdict slipping(const model::Plant& plant, double offset)
{
    constexpr long limit = 3000;
    const double ring = 16 * reference_mhz * (1 + offset);
    Start start = gear0_start(plant, 16, ring);
    start.band_override = true;
    start.seed = 70;
    Run run(plant, start);
    const long from = run.run_writes();
    const long fail = run.run_until([](const Cycle& cycle) { return cycle.cal_fail; }, limit);
    const long lock = first_lock(run.trace);
    const int gear = highest_gear(run.trace, from, static_cast<long>(run.trace.size()));
    const std::string setup = format("ring at %.0f MHz (band %d, code %d)", frequency_mhz(plant, start.band, start.code),
                                     start.band, start.code);
    if (lock >= 0)
        return miss(format("%s: lock at %.2f us", setup.c_str(), (lock - from) * us_per_cycle));
    if (gear > 0)
        return miss(format("%s: reached gear %d", setup.c_str(), gear));
    if (fail < 0)
        return miss(format("%s: no cal_fail within %ld cycles (%s)", setup.c_str(), limit, run.where().c_str()));
    // cal_fail follows the failed state by one edge
    long entered = fail;
    while (entered > from && run.trace[entered - 1].state == state_failed)
        --entered;
    const Cycle& before = run.trace[entered - 1];
    if (before.state != state_tracking)
        return miss(format("%s: cal_fail from %s, not from the gear-0 timeout, band %d at the end", setup.c_str(),
                           state_name(before.state), run.trace[fail].band));
    return pass(format("%s: cal_fail from gear 0 after %.2f us", setup.c_str(), (fail - from) * us_per_cycle));
}

// noisy starts from preset codes, as the lock-time row starts
Verdict noisy_lock(const model::Plant& plant)
{
    constexpr double limit_us = 12;
    constexpr long seeds = 4;
    std::vector<double> times;
    long failures = 0;
    std::string worst_start;
    for (const int divide : {12, 16, 20}) {
        const double target = divide * reference_mhz;
        const int band = nearest_band(plant, target);
        for (const double offset : {-0.02, 0.02, 0.0}) {
            for (long seed = 0; seed < seeds; ++seed) {
                Start start;
                start.divide = divide;
                start.band = band;
                start.bias_wait = 1;
                start.seed = 100 + 10 * static_cast<uint64_t>(seed) + static_cast<uint64_t>(divide);
                start.start_phase = (divide + 1.0) * static_cast<double>(seed) / seeds;
                if (offset != 0) {
                    start.start = reg::ctrl_start_gear0;
                    start.code = code_for(plant, band, target * (1 + offset));
                } else {
                    start.start = reg::ctrl_start_acquire;
                    start.band_override = true;
                }
                Run run(plant, start);
                const long from = run.run_writes();
                const long lock = run.run_until(locked_or_failed, lock_limit);
                if (lock < 0 || run.trace[lock].cal_fail) {
                    ++failures;
                    continue;
                }
                const double time = (lock - from) * us_per_cycle;
                if (times.empty() || time > worst(times))
                    worst_start = format("N = %d, %s, seed %ld, phase %.2f cycles", divide,
                                         offset == 0 ? "acquisition in the preset band"
                                                     : offset < 0 ? "2 % slow" : "2 % fast",
                                         static_cast<long>(start.seed), start.start_phase);
                times.push_back(time);
            }
        }
    }
    if (failures > 0)
        return miss(format("%ld of %zu starts never locked", failures, times.size() + failures));
    const double slowest = worst(times);
    const std::string seen = format("%zu starts, worst %.2f us (%s)", times.size(), slowest, worst_start.c_str());
    return slowest <= limit_us ? pass(seen) : miss(seen);
}

// every DAC line change falls on a falling reference edge and gives a whole code
Verdict dac_lines(const model::Plant& plant)
{
    Start start;
    start.divide = 16;
    start.seed = 80;
    Run run(plant, start);
    model::Controller& controller = run.loop().controller();
    model::DacLines last = controller.dac_lines();
    long changes = 0;
    long off_edge = 0;
    long partial = 0;
    controller.observe([&](model::Evaluation evaluation) {
        const model::DacLines lines = controller.dac_lines();
        if (lines.thermometer != last.thermometer || lines.binary != last.binary) {
            ++changes;
            off_edge += evaluation != model::Evaluation::falling_edge;
        }
        partial += decoded_fine(lines.thermometer, lines.binary) != lines.fine;
        last = lines;
    });
    long lock_cycle = -1;
    const auto problem = lock_problem(run, 16 * reference_mhz, lock_cycle);
    run.loop().force_decision(true);
    run.run(100);
    controller.observe(nullptr);
    const std::string seen = format("%ld line changes, %ld away from the falling edge, %ld evaluations with lines "
                                    "that differ from the fine code", changes, off_edge, partial);
    if (changes == 0 || off_edge > 0 || partial > 0)
        return miss(seen);
    return pass(seen + (problem ? " (the run itself: " + *problem + ")" : std::string()));
}

// a gear window shortened by a write while it counts
Verdict window_shortened(const model::Plant& plant)
{
    constexpr unsigned long_window = 64;
    constexpr unsigned short_window = 16;
    constexpr int written_at = 40;
    const double target = 16 * reference_mhz;
    Start start = gear0_start(plant, 16, target);
    start.bias_wait = 1;
    start.seed = 90;
    // a threshold of 0 never passes, so only the length ends a window
    start.registers = {{reg::gear0, model::gear_word(6, 6, long_window, 0)}};
    Run run(plant, start);
    run.run_writes();
    const long counting = run.run_until(
        [](const Cycle& cycle) { return cycle.state == state_tracking && cycle.window >= written_at; }, 2000);
    if (counting < 0)
        return miss(format("the window never reached %d updates (%s)", written_at, run.where().c_str()));
    run.write(reg::gear0, model::gear_word(6, 6, short_window, 0));
    const long written = static_cast<long>(run.trace.size());
    const long ended = run.run_until([](const Cycle& cycle) { return cycle.window == 0; }, long_window);
    if (ended < 0)
        return miss(format("the window never ended after the write"));
    const std::string seen = format("window of %u shortened to %u at update %d ended %ld updates after the write",
                                    long_window, short_window, run.trace[counting].window, ended - written);
    return ended - written <= 1 ? pass(seen) : miss(seen);
}

// DR-3, R-13: a window needs both detector signs. The first update reads late and every
// later one early, so only the first window may pass.
Verdict one_sided_windows(const model::Plant& plant)
{
    constexpr unsigned window = 8;
    constexpr long run_cycles = 12 * window;
    const double target = 16 * reference_mhz;
    Start start = gear0_start(plant, 16, target);
    start.bias_wait = 1;
    start.seed = 95;
    // the largest threshold, so the ripple of a one-sided window stays under it
    for (unsigned gear = 0; gear < 4; ++gear) {
        const unsigned shift = 6 - 2 * gear;
        start.registers.emplace_back(reg::gear0 + gear, model::gear_word(shift, shift, window, 15));
    }
    Run run(plant, start);
    run.run_writes();
    run.loop().force_decision(false);
    const long first = run.run_until(
        [](const Cycle& cycle) { return cycle.state == state_tracking && cycle.window >= 1; }, 2000);
    if (first < 0)
        return miss(format("tracking never started (%s)", run.where().c_str()));
    run.loop().force_decision(true);
    run.run(run_cycles);
    const long end = static_cast<long>(run.trace.size());
    const int gear = highest_gear(run.trace, first, end);
    const long lock = first_lock(run.trace, first);
    const std::string seen = format("highest gear %d%s in %ld updates", gear, lock >= 0 ? " and lock" : "", run_cycles);
    if (gear != 1 || lock >= 0)
        return miss(seen);
    return pass(seen);
}

// R-2, P-2, DR2-2: supply and temperature ramped after lock, as in the model's drift case
struct Ramp {
    double from_temp_c;
    double to_temp_c;
    double from_vdd_v;
    double to_vdd_v;
    long cycles;
};

struct Drift {
    std::optional<std::string> problem;
    long from = 0;
};

Drift ramp_after_lock(Run& run, const Ramp& ramp, bool stop_after_band_step)
{
    Drift drift;
    long lock_cycle = -1;
    if (const auto problem = lock_problem(run, run.loop().settings().divide * reference_mhz, lock_cycle)) {
        drift.problem = "before the ramp: " + *problem;
        return drift;
    }
    drift.from = static_cast<long>(run.trace.size());
    long settle_left = -1;
    for (long cycle = 0; cycle < ramp.cycles + hold_cycles; ++cycle) {
        const double fraction = std::min(1.0, static_cast<double>(cycle) / static_cast<double>(ramp.cycles));
        run.loop().set_environment(ramp.from_vdd_v + fraction * (ramp.to_vdd_v - ramp.from_vdd_v),
                                   ramp.from_temp_c + fraction * (ramp.to_temp_c - ramp.from_temp_c));
        const Cycle& step = run.step();
        const long size = static_cast<long>(run.trace.size());
        if (stop_after_band_step && settle_left < 0 && size >= 2 && step.band != run.trace[size - 2].band)
            settle_left = hold_cycles;
        if (settle_left >= 0 && settle_left-- == 0)
            break;
    }
    return drift;
}

std::string drift_summary(const Run& run, long from)
{
    const long end = static_cast<long>(run.trace.size());
    long slips = 0;
    for (long index = from; index < end; ++index)
        slips += !run.trace[index].phase_valid;
    const int steps = band_changes(run.trace, from, end);
    return format("%d band step%s, %d lock drops, loss of lock %s, %ld slips, worst phase %.0f ps",
                  steps, steps == 1 ? "" : "s", lock_drops(run.trace, from - 1, end),
                  first_loss_of_lock(run.trace, from) >= 0 ? "raised" : "never", slips,
                  slips ? 12500.0 : worst_phase_ps(run.trace, from, end));
}

bool lock_held(const Run& run, long from)
{
    const long end = static_cast<long>(run.trace.size());
    return lock_drops(run.trace, from - 1, end) == 0 && first_loss_of_lock(run.trace, from) < 0 && run.trace.back().lock;
}

constexpr double drift_ramp_us = 200;

Verdict drift(const model::Plant& plant)
{
    const Ramp ramp{-40, 125, 1.89, 1.71, static_cast<long>(drift_ramp_us / us_per_cycle)};
    Start start;
    start.divide = 20;
    start.seed = 110;
    start.temp_c = ramp.from_temp_c;
    start.vdd_v = ramp.from_vdd_v;
    Run run(plant, start);
    const Drift result = ramp_after_lock(run, ramp, false);
    if (result.problem)
        return miss(*result.problem);
    const std::string seen = format("%.0f us ramp: ", drift_ramp_us) + drift_summary(run, result.from);
    return lock_held(run, result.from) ? pass(seen) : miss(seen);
}

// The temperature keeps rising at the drift ramp's rate, past the range if need be,
// until the band steps in lock
Verdict band_step(const model::Plant& plant)
{
    constexpr long limit_cycles = 40000;
    const double rate = 165 / drift_ramp_us * us_per_cycle;   // degrees a cycle
    const Ramp ramp{plant.temp_c, plant.temp_c + rate * limit_cycles, plant.vdd_v, plant.vdd_v, limit_cycles};
    Start start;
    start.divide = 20;
    start.seed = 120;
    Run run(plant, start);
    const Drift result = ramp_after_lock(run, ramp, true);
    if (result.problem)
        return miss(*result.problem);
    const long end = static_cast<long>(run.trace.size());
    const std::string seen = drift_summary(run, result.from);
    if (band_changes(run.trace, result.from, end) == 0)
        return miss("no band step: " + seen);
    return lock_held(run, result.from) ? pass(seen) : miss(seen);
}

// A start from preset codes has no measured band step, so the loop makes no band step in
// lock. The temperature rises at the drift ramp's rate until I reaches a rail and lock is
// lost, then stays put while the loop relocks through acquisition.
Verdict preset_relock(const model::Plant& plant)
{
    constexpr long limit_cycles = 40000;
    const double rate = 165 / drift_ramp_us * us_per_cycle;
    const double target = 20 * reference_mhz;
    Start start = gear0_start(plant, 20, target);
    start.bias_wait = 1;
    start.seed = 130;
    Run run(plant, start);
    long lock_cycle = -1;
    if (const auto problem = lock_problem(run, target, lock_cycle))
        return miss("before the ramp: " + *problem);

    const long from = static_cast<long>(run.trace.size());
    double temp_c = plant.temp_c;
    long loss = -1;
    for (long cycle = 0; cycle < limit_cycles && loss < 0; ++cycle) {
        temp_c += rate;
        run.loop().set_environment(plant.vdd_v, temp_c);
        if (run.step().loss_of_lock)
            loss = static_cast<long>(run.trace.size()) - 1;
    }
    if (loss < 0)
        return miss(format("no loss of lock within %ld cycles of the ramp (%s)", limit_cycles, run.where().c_str()));
    const Cycle& lost = run.trace[loss - 1];
    const int lost_code = lost.integral / 4;
    const std::string seen = format("loss of lock after %.1f C with I at code %d in band %d", temp_c - plant.temp_c,
                                    lost_code, lost.band);

    const long relock = run.run_until(locked_or_failed, lock_limit);
    const long end = static_cast<long>(run.trace.size());
    long steps_in_lock = 0;
    for (long index = from; index < end; ++index)
        steps_in_lock += run.trace[index - 1].lock && run.trace[index].band != run.trace[index - 1].band;
    if (steps_in_lock > 0)
        return miss(format("%s, but %ld band steps in lock", seen.c_str(), steps_in_lock));
    if (lost_code != 0 && lost_code != model::fine_top)
        return miss(seen + ", away from the rails");
    if (relock < 0 || run.trace[relock].cal_fail)
        return miss(format("%s, then no relock (%s)", seen.c_str(), run.where().c_str()));
    bool acquired = false;
    for (long index = loss; index < relock; ++index)
        acquired = acquired || run.trace[index].state == state_acquisition;
    if (!acquired)
        return miss(seen + ", relock not through acquisition");
    if (const auto problem = hold_problem(run, relock, target))
        return miss(seen + ", after the relock: " + *problem);
    return pass(format("%s, relock %.2f us later in band %d at code %d", seen.c_str(), (relock - loss) * us_per_cycle,
                       run.trace[relock].band, run.trace[relock].integral / 4));
}

// BENCH
struct Case {
    std::string name;
    std::function<Verdict()> check;
};

}

int main(int argc, char** argv)
{
    if (argc < 2) {
        std::fprintf(stderr, "usage: bg_logic PLANT...\n");
        return 2;
    }
    std::map<std::string, model::Plant> plants;
    std::vector<std::string> corners;
    try {
        for (int index = 1; index < argc; ++index) {
            model::Plant plant = model::read_plant(argv[index]);
            if (plants.count(plant.corner))
                throw model::ModelError("two plant files for corner " + plant.corner);
            corners.push_back(plant.corner);
            plants.emplace(plant.corner, plant);
        }
        for (const char* corner : {"tt", "ss"})
            if (!plants.count(corner))
                throw model::ModelError(std::string("no plant file for corner ") + corner);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "bg_logic: %s\n", error.what());
        return 2;
    }
    const model::Plant& tt = plants.at("tt");
    const model::Plant& ss = plants.at("ss");

    std::vector<Case> cases;
    for (const std::string& corner : corners) {
        const model::Plant& plant = plants.at(corner);
        for (const int divide : {12, 16, 20})
            cases.push_back({format("lock_n%d_%s", divide, corner.c_str()), [&plant, divide] { return lock_from_reset(plant, divide); }});
    }
    cases.push_back({"unreachable_fast_tt", [&] { return unreachable(tt, 2.2, 12); }});
    cases.push_back({"unreachable_slow_tt", [&] { return unreachable(tt, 0.55, 20); }});
    for (const auto* plant : {&tt, &ss}) {
        const std::string corner = plant->corner;
        cases.push_back({"below_band_centre_" + corner, [plant] { return below_band_centre(*plant, 16); }});
        cases.push_back({"above_top_code_" + corner, [plant] { return above_top_code(*plant, 16); }});
    }
    cases.push_back({"close_edges_tt", [&] { return close_edges(tt); }});
    cases.push_back({"divide_writes_tt", [&] { return divide_writes(tt); }});
    cases.push_back({"stuck_early_tt", [&] { return stuck_detector(tt, true); }});
    cases.push_back({"stuck_late_tt", [&] { return stuck_detector(tt, false); }});
    for (const int percent : {15, 25, 30})
        cases.push_back({format("slipping_%dpct_tt", percent), [&tt, percent] { return slipping(tt, percent / 100.0); }});
    for (const std::string& corner : corners) {
        const model::Plant& plant = plants.at(corner);
        cases.push_back({"noisy_lock_" + corner, [&plant] { return noisy_lock(plant); }});
    }
    for (const auto* plant : {&tt, &ss}) {
        cases.push_back({"overlap_code940_" + plant->corner, [plant] { return in_overlap(*plant, 20, true, 940); }});
        cases.push_back({"overlap_code88_" + plant->corner, [plant] { return in_overlap(*plant, 20, false, 88); }});
    }
    cases.push_back({"dac_lines_tt", [&] { return dac_lines(tt); }});
    cases.push_back({"window_shortened_tt", [&] { return window_shortened(tt); }});
    cases.push_back({"one_sided_windows_tt", [&] { return one_sided_windows(tt); }});
    for (const std::string& corner : corners) {
        const model::Plant& plant = plants.at(corner);
        cases.push_back({"drift_" + corner, [&plant] { return drift(plant); }});
    }
    cases.push_back({"band_step_tt", [&] { return band_step(tt); }});
    cases.push_back({"band_step_ss", [&] { return band_step(ss); }});
    cases.push_back({"preset_relock_tt", [&] { return preset_relock(tt); }});
    cases.push_back({"preset_relock_ss", [&] { return preset_relock(ss); }});
    cases.push_back({"rail_bounce_tt", [&] { return rail_bounce(tt, 20); }});
    cases.push_back({"rail_bounce_ss", [&] { return rail_bounce(ss, 20); }});

    int failures = 0;
    for (const Case& entry : cases) {
        Verdict verdict;
        try {
            verdict = entry.check();
        } catch (const std::exception& error) {
            verdict = miss(std::string("could not run: ") + error.what());
        }
        failures += !verdict.pass;
        std::printf("case %s: %s (%s)\n", entry.name.c_str(), verdict.pass ? "pass" : "MISS", verdict.seen.c_str());
        std::fflush(stdout);
    }
    std::printf("failures = %d\n", failures);
    std::printf("cases = %zu\n", cases.size());
    return failures ? 1 : 0;
}
