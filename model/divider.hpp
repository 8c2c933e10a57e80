#pragma once

namespace model {

// Divide-by-N counter in ring cycles. The terminal count of each period is a ring phase,
// and fb rises a fixed delay after the ring crosses it.
class Divider {
public:
    explicit Divider(int divide) : divide_(divide), next_divide_(divide) {}

    void start(double boundary);
    void hold();
    void release(double ring_phase);
    void set_divide(int divide);        // taken at the next terminal count
    void pass();

    bool running() const { return running_; }
    double boundary() const { return boundary_; }
    int divide() const { return divide_; }

private:
    int divide_;
    int next_divide_;
    bool running_ = false;
    double boundary_ = 0;
};

}
