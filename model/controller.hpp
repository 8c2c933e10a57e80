#pragma once

#include <cstdint>
#include <functional>
#include <memory>

namespace model {

// REGISTER MAP
namespace reg {
constexpr unsigned ctrl = 0;
constexpr unsigned band = 1;
constexpr unsigned fine = 2;
constexpr unsigned gear0 = 3;
constexpr unsigned status = 7;
constexpr unsigned code = 8;
constexpr unsigned gear_select = 9;
constexpr unsigned acq = 10;

constexpr unsigned ctrl_enable = 0x0001;
constexpr unsigned ctrl_auto_relock = 0x0008;
constexpr unsigned ctrl_band_override = 0x0010;
constexpr unsigned ctrl_start_search = 0 << 5;
constexpr unsigned ctrl_start_acquire = 1 << 5;
constexpr unsigned ctrl_start_gear0 = 2 << 5;
constexpr unsigned ctrl_start_final = 3 << 5;
constexpr unsigned ctrl_bias_wait_shift = 8;
}

unsigned n_select_for(int divide);              // CTRL bits 2:1
int divide_for(unsigned n_select);
uint16_t gear_word(unsigned beta_shift, unsigned alpha_shift, unsigned window,
                   unsigned threshold);

struct ControllerLines {
    bool bias_en;
    bool ring_en;
    int band;
    int code;                           // from the DAC lines
    int divide;
    bool div_sync;
    bool lock;
    bool loss_of_lock;
    bool cal_fail;
    int gear;
    int integral;                       // fine LSB / 4
    int window_cycles;
    int state;
    int band_step;                      // feedback edges per search window
};

// The 36 fine DAC lines as they leave the controller, and its fine code monitor
struct DacLines {
    uint32_t thermometer;
    uint32_t binary;
    int fine;
};

enum class Evaluation { reset, rising_edge, falling_edge, early, feedback };

// The Verilated controller, driven edge by edge
class Controller {
public:
    Controller();
    ~Controller();
    Controller(const Controller&) = delete;
    Controller& operator=(const Controller&) = delete;

    void reset(bool asserted);
    void write(unsigned address, uint16_t data);    // taken at the next rising edge
    uint16_t read(unsigned address);

    void rising_edge();
    void falling_edge();
    void set_early(bool early);
    void set_feedback(bool level);

    ControllerLines lines() const;
    DacLines dac_lines() const;

    // called after every evaluation that an input or clock change starts
    void observe(std::function<void(Evaluation)> observer);

private:
    struct State;
    std::unique_ptr<State> state_;
};

}
