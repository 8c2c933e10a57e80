#pragma once

#include "controller.hpp"
#include "detector.hpp"
#include "divider.hpp"
#include "noise.hpp"
#include "plant.hpp"
#include "ring.hpp"

#include <cstdint>
#include <deque>
#include <optional>
#include <vector>

namespace model {

struct LoopSettings {
    int divide = 16;
    double reference_period = 25e-9;
    double first_edge = 1e-9;           // first rising reference edge
    int start_band = 16;
    int start_code = 512;
    double start_phase = 0;             // ring cycles at time 0
    std::optional<double> vdd_v;        // default: the plant's corner
    std::optional<double> temp_c;
    uint64_t ring_seed = 1;
    uint64_t detector_seed = 2;
    bool ring_noise = true;
    bool detector_noise = true;
    std::optional<double> divider_delay_ps;     // overrides the plant
    std::optional<double> placed_error_ps;      // reference placed at the first fb edge
    int samples_per_cycle = 0;          // output phase samples for the spectrum
};

struct CycleRecord {
    long cycle;
    double ref_time;                    // s
    bool slip;                          // no fb rise within half a period
    double error;                       // s, fb rise less ref
    Decision decision;
    ControllerLines lines;              // after the falling edge
    double ring_hz;
};

// One reference cycle a call: rising edge, decision, falling edge, with the ring, the
// divider and fb advanced in time order between them
class Loop {
public:
    Loop(const Plant& plant, const LoopSettings& settings);

    const CycleRecord& step();

    void shift_reference(double after, double amount);
    void force_decision(std::optional<bool> early) { forced_early_ = early; }  // a stuck detector
    void set_environment(double vdd_v, double temp_c);

    Controller& controller() { return controller_; }
    Ring& ring() { return ring_; }
    const Plant& plant() const { return plant_; }
    const LoopSettings& settings() const { return settings_; }
    double next_rising_edge() const { return edge_time(base_time(cycle_)); }
    double reference_period() const { return settings_.reference_period; }
    double divider_delay() const { return divider_delay_; }
    long cycle() const { return cycle_; }

    void start_sampling(int samples_per_cycle);
    std::vector<double>& output_samples() { return samples_; }  // s, ring timing error
    double sample_interval() const;

private:
    struct FeedbackEvent {
        double time;
        bool level;
    };
    struct CodeArrival {
        double time;
        int band;
        int code;
    };
    struct Shift {
        double after;
        double amount;
    };

    double base_time(long cycle) const;
    double edge_time(double base) const;
    void advance_to(double time);
    void take_lines(double time);
    void place_reference(double release);

    const Plant& plant_;
    LoopSettings settings_;
    Ring ring_;
    Divider divider_;
    Detector detector_;
    RingNoise noise_;
    Controller controller_;

    double divider_delay_;
    double vdd_v_;
    double temp_c_;
    bool environment_changed_ = false;

    long cycle_ = 0;
    std::vector<Shift> shifts_;
    std::deque<FeedbackEvent> feedback_events_;
    std::deque<FeedbackPulse> pulses_;
    std::deque<CodeArrival> arrivals_;
    int commanded_band_;
    int commanded_code_;
    bool div_sync_ = false;
    int divide_;
    bool placed_ = false;
    std::optional<bool> forced_early_;

    long next_sample_ = 0;
    std::vector<double> samples_;
    CycleRecord record_{};
};

}
