#include "divider.hpp"

#include <cmath>

namespace model {

void Divider::start(double boundary)
{
    running_ = true;
    boundary_ = boundary;
}

void Divider::hold()
{
    running_ = false;
}

// The count restarts at the first ring edge after the release, and the first period
// is half a division, so the first fb edge lands near the next rising reference edge.
void Divider::release(double ring_phase)
{
    divide_ = next_divide_;
    running_ = true;
    boundary_ = std::ceil(ring_phase) + divide_ / 2;
}

void Divider::set_divide(int divide)
{
    next_divide_ = divide;
}

void Divider::pass()
{
    divide_ = next_divide_;
    boundary_ += divide_;
}

}
