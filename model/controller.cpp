#include "controller.hpp"

#include "error.hpp"

#include "Vcontroller.h"
#include "verilated.h"

#include <bitset>
#include <optional>

namespace model {

namespace {

struct Write {
    unsigned address;
    uint16_t data;
};

}

struct Controller::State {
    VerilatedContext context;
    std::unique_ptr<Vcontroller> top;
    std::optional<Write> pending;
    std::function<void(Evaluation)> observer;

    void evaluated(Evaluation evaluation)
    {
        if (observer)
            observer(evaluation);
    }

    State() : top(std::make_unique<Vcontroller>(&context, "controller")) {}
};

Controller::Controller() : state_(std::make_unique<State>())
{
    Vcontroller& top = *state_->top;
    top.ref_clk = 0;
    top.rst_n = 0;
    top.reg_write = 0;
    top.reg_addr = 0;
    top.reg_wdata = 0;
    top.early = 0;
    top.fb = 0;
    top.eval();
}

Controller::~Controller()
{
    state_->top->final();
}

void Controller::reset(bool asserted)
{
    state_->top->rst_n = asserted ? 0 : 1;
    state_->top->eval();
    state_->evaluated(Evaluation::reset);
}

void Controller::write(unsigned address, uint16_t data)
{
    if (state_->pending)
        throw ModelError("two register writes in one reference cycle");
    state_->pending = Write{address, data};
}

uint16_t Controller::read(unsigned address)
{
    Vcontroller& top = *state_->top;
    top.reg_addr = static_cast<uint8_t>(address);
    top.eval();
    return top.reg_rdata;
}

// BUS AND CLOCK
void Controller::rising_edge()
{
    Vcontroller& top = *state_->top;
    if (state_->pending) {
        top.reg_addr = static_cast<uint8_t>(state_->pending->address);
        top.reg_wdata = state_->pending->data;
        top.reg_write = 1;
        top.eval();
    }
    top.ref_clk = 1;
    top.eval();
    top.reg_write = 0;
    top.eval();
    state_->pending.reset();
    state_->evaluated(Evaluation::rising_edge);
}

void Controller::falling_edge()
{
    state_->top->ref_clk = 0;
    state_->top->eval();
    state_->evaluated(Evaluation::falling_edge);
}

void Controller::set_early(bool early)
{
    state_->top->early = early ? 1 : 0;
    state_->top->eval();
    state_->evaluated(Evaluation::early);
}

void Controller::set_feedback(bool level)
{
    state_->top->fb = level ? 1 : 0;
    state_->top->eval();
    state_->evaluated(Evaluation::feedback);
}

void Controller::observe(std::function<void(Evaluation)> observer)
{
    state_->observer = std::move(observer);
}

// OUTPUTS
ControllerLines Controller::lines() const
{
    const Vcontroller& top = *state_->top;
    ControllerLines lines{};
    lines.bias_en = top.bias_en;
    lines.ring_en = top.ring_en;
    lines.band = top.band;
    lines.code = 32 * static_cast<int>(std::bitset<31>(top.fine_therm).count()) + top.fine_bin;
    lines.divide = divide_for(top.n_sel);
    lines.div_sync = top.div_sync;
    lines.lock = top.lock;
    lines.loss_of_lock = top.loss_of_lock;
    lines.cal_fail = top.cal_fail;
    lines.gear = top.gear;
    lines.integral = top.integral;
    lines.window_cycles = top.window_cycles;
    lines.state = top.state;
    lines.band_step = top.band_step;
    return lines;
}

DacLines Controller::dac_lines() const
{
    const Vcontroller& top = *state_->top;
    return DacLines{top.fine_therm, top.fine_bin, top.fine};
}

// FIELDS
unsigned n_select_for(int divide)
{
    switch (divide) {
    case 12: return 0;
    case 16: return 1;
    case 20: return 2;
    default: throw ModelError("N must be 12, 16 or 20, not " + std::to_string(divide));
    }
}

int divide_for(unsigned n_select)
{
    return n_select == 0 ? 12 : n_select == 1 ? 16 : 20;
}

uint16_t gear_word(unsigned beta_shift, unsigned alpha_shift, unsigned window, unsigned threshold)
{
    return static_cast<uint16_t>(threshold << 12 | (window - 1) << 6 | alpha_shift << 3 | beta_shift);
}

}
