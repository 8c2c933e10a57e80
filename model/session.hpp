#pragma once

#include "controller.hpp"
#include "loop.hpp"
#include "measure.hpp"
#include "plant.hpp"

#include <array>
#include <cstdint>
#include <deque>
#include <optional>
#include <ostream>
#include <utility>
#include <vector>

namespace model {

// LOCK CRITERION
constexpr size_t lock_run = 16;
constexpr double lock_limit = 100e-12;

int nearest_band(const Plant& plant, double target_hz);
int code_for(const Plant& plant, int band, double target_hz, double vdd_v, double temp_c);

// Register writes that start the controller
struct Program {
    int divide = 20;
    int band = 16;
    int code = 512;
    unsigned start = reg::ctrl_start_gear0;
    bool band_override = false;
    std::optional<std::array<uint16_t, 4>> gears;
    std::optional<uint16_t> final_gear;
    unsigned bias_wait = 1;
};

// The loop with its start-up writes, one a cycle after reset, and the lock criterion
class Session {
public:
    Session(const Plant& plant, const LoopSettings& settings, const Program& program,
            std::ostream* trace = nullptr);

    const CycleRecord& step();
    void write(unsigned address, uint16_t data);    // queued after the start-up writes

    // Runs until the lock criterion holds; returns the lock time from the ring enable
    std::optional<double> run_to_lock(long cycles);
    bool locked() const;                            // the last lock_run cycles

    Loop& loop() { return loop_; }
    double enable_time() const { return enable_time_; }

    static constexpr long first_write_cycle = 4;

private:
    Loop loop_;
    std::ostream* trace_;
    std::deque<std::pair<unsigned, uint16_t>> writes_;
    bool enabled_ = false;
    double enable_time_ = 0;
    std::vector<LockSample> lock_samples_;
};

void write_trace_header(std::ostream& trace);

}
