#include "session.hpp"

#include <cmath>
#include <iomanip>
#include <limits>

namespace model {

// PRESETS
int nearest_band(const Plant& plant, double target_hz)
{
    int best = 0;
    for (int band = 0; band < band_count; ++band)
        if (std::fabs(plant.band_mhz[band] * 1e6 - target_hz) <
            std::fabs(plant.band_mhz[best] * 1e6 - target_hz))
            best = band;
    return best;
}

int code_for(const Plant& plant, int band, double target_hz, double vdd_v, double temp_c)
{
    int best = 0;
    double miss = std::numeric_limits<double>::infinity();
    for (int code = 0; code <= fine_top; ++code) {
        const double error = std::fabs(ring_frequency(plant, band, code, vdd_v, temp_c) - target_hz);
        if (error < miss) {
            miss = error;
            best = code;
        }
    }
    return best;
}

// SESSION
Session::Session(const Plant& plant, const LoopSettings& settings, const Program& program,
                 std::ostream* trace)
    : loop_(plant, settings), trace_(trace)
{
    writes_.push_back({reg::fine, static_cast<uint16_t>(program.code)});
    writes_.push_back({reg::band, static_cast<uint16_t>(program.band)});
    if (program.gears)
        for (unsigned gear = 0; gear < 4; ++gear)
            writes_.push_back({reg::gear0 + gear, (*program.gears)[gear]});
    if (program.final_gear)
        writes_.push_back({reg::gear0 + 3, *program.final_gear});
    const unsigned ctrl = reg::ctrl_enable | n_select_for(program.divide) << 1 | program.start |
                          (program.band_override ? reg::ctrl_band_override : 0) |
                          program.bias_wait << reg::ctrl_bias_wait_shift;
    writes_.push_back({reg::ctrl, static_cast<uint16_t>(ctrl)});
}

void Session::write(unsigned address, uint16_t data)
{
    writes_.push_back({address, data});
}

const CycleRecord& Session::step()
{
    if (loop_.cycle() >= first_write_cycle && !writes_.empty()) {
        loop_.controller().write(writes_.front().first, writes_.front().second);
        writes_.pop_front();
    }
    const CycleRecord& record = loop_.step();
    if (!enabled_ && record.lines.ring_en) {
        enabled_ = true;
        enable_time_ = record.ref_time;
    }
    if (enabled_)
        lock_samples_.push_back(LockSample{record.error, record.lines.gear == 3});

    if (trace_)
        *trace_ << std::fixed << std::setprecision(3) << record.cycle << " "
                << record.ref_time * 1e9 << " "
                << (record.slip ? std::numeric_limits<double>::quiet_NaN() : record.error * 1e12)
                << " " << record.decision.early << " " << record.lines.state << " "
                << record.lines.gear << " " << record.lines.band << " " << record.lines.code << " "
                << record.lines.integral / 4.0 << " " << record.lines.lock << " "
                << std::setprecision(6) << record.ring_hz / 1e6 << "\n";
    return record;
}

// Only the last run of cycles is read, so a lock that was held and lost does not count.
bool Session::locked() const
{
    if (lock_samples_.size() < lock_run)
        return false;
    const std::vector<LockSample> last(lock_samples_.end() - lock_run, lock_samples_.end());
    return lock_index(last, lock_run, lock_limit).has_value();
}

std::optional<double> Session::run_to_lock(long cycles)
{
    for (long cycle = 0; cycle < cycles; ++cycle) {
        const CycleRecord& record = step();
        if (enabled_ && locked())
            return record.ref_time - enable_time_;
    }
    return std::nullopt;
}

void write_trace_header(std::ostream& trace)
{
    trace << "# cycle time_ns error_ps early state gear band code integral lock ring_mhz\n";
}

}
