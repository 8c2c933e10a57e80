#include "loop.hpp"

#include "error.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

namespace model {

namespace {
constexpr double never = std::numeric_limits<double>::infinity();
constexpr size_t kept_pulses = 8;

// The reference edges and the decision instant fall on sample instants, and rounding puts
// the two a few attoseconds apart in either order. A sample within 1 fs of such a stop is
// taken after it, so a record holds four samples a cycle whatever cycle it starts on.
constexpr double sample_tolerance = 1e-15;
}

Loop::Loop(const Plant& plant, const LoopSettings& settings)
    : plant_(plant),
      settings_(settings),
      ring_(plant),
      divider_(settings.divide),
      detector_(plant, settings.detector_seed),
      noise_(white_fm_constant(plant), flicker_fm_coefficient(plant), settings.ring_seed),
      divider_delay_(settings.divider_delay_ps.value_or(plant.divider_delay_ps) * 1e-12),
      vdd_v_(settings.vdd_v.value_or(plant.vdd_v)),
      temp_c_(settings.temp_c.value_or(plant.temp_c)),
      commanded_band_(settings.start_band),
      commanded_code_(settings.start_code),
      divide_(settings.divide)
{
    if (divider_delay_ < 0)
        throw ModelError("the divider delay must not be negative");
    if (!settings.ring_noise)
        noise_.disable();
    if (!settings.detector_noise)
        detector_.disable_noise();

    // The ring runs from time 0 at the preset codes, as after the bias wait, and the
    // divider counts freely until the controller restarts it.
    ring_.start(0, settings.start_phase, settings.start_band, settings.start_code, vdd_v_, temp_c_);
    const double count = settings.start_phase / settings.divide;
    divider_.start((std::floor(count) + 1) * settings.divide);
    controller_.reset(true);
}

// REFERENCE EDGES
double Loop::base_time(long cycle) const
{
    return settings_.first_edge + static_cast<double>(cycle) * settings_.reference_period;
}

double Loop::edge_time(double base) const
{
    double time = base;
    for (const Shift& shift : shifts_)
        if (time > shift.after)
            time += shift.amount;
    return time;
}

void Loop::shift_reference(double after, double amount)
{
    shifts_.push_back(Shift{after, amount});
}

void Loop::set_environment(double vdd_v, double temp_c)
{
    vdd_v_ = vdd_v;
    temp_c_ = temp_c;
    environment_changed_ = true;
}

void Loop::start_sampling(int samples_per_cycle)
{
    settings_.samples_per_cycle = samples_per_cycle;
    samples_.clear();
    const double start = ring_.time() - settings_.first_edge - sample_tolerance;
    next_sample_ = static_cast<long>(std::ceil(start / sample_interval()));
}

double Loop::sample_interval() const
{
    return settings_.reference_period / settings_.samples_per_cycle;
}

// EVENTS BETWEEN EDGES
// Every change of the ring's frequency is an event, so the next terminal count is
// solved on a closed form that holds up to the earliest other event.
void Loop::advance_to(double time)
{
    for (;;) {
        const double arrival = arrivals_.empty() ? never : arrivals_.front().time;
        const double feedback = feedback_events_.empty() ? never : feedback_events_.front().time;
        double sample = settings_.samples_per_cycle > 0
                            ? settings_.first_edge + next_sample_ * sample_interval()
                            : never;
        if (sample > time - sample_tolerance)
            sample = never;
        const double crossing = divider_.running() ? ring_.time_of_phase(divider_.boundary()) : never;
        const double next = std::min({arrival, feedback, sample, crossing});
        if (next >= time)
            break;

        if (crossing == next) {
            ring_.advance(crossing);
            const double period = divider_.divide() / ring_.frequency(crossing);
            const double rise = crossing + divider_delay_;
            const double fall = rise + plant_.fb_duty * period;
            pulses_.push_back(FeedbackPulse{rise, fall});
            if (pulses_.size() > kept_pulses)
                pulses_.pop_front();
            feedback_events_.push_back(FeedbackEvent{rise, true});
            feedback_events_.push_back(FeedbackEvent{fall, false});
            std::sort(feedback_events_.begin(), feedback_events_.end(),
                      [](const FeedbackEvent& a, const FeedbackEvent& b) { return a.time < b.time; });
            divider_.pass();
        } else if (arrival == next) {
            const CodeArrival change = arrivals_.front();
            arrivals_.pop_front();
            ring_.set_code(change.time, change.band, change.code);
        } else if (feedback == next) {
            ring_.advance(feedback);
            controller_.set_feedback(feedback_events_.front().level);
            feedback_events_.pop_front();
        } else {
            const double at = std::max(sample, ring_.time());
            ring_.advance(at);
            const double ideal = settings_.reference_period / divide_;
            samples_.push_back(at - ring_.phase(at) * ideal);
            ++next_sample_;
        }
    }
    ring_.advance(time);
}

// CONTROLLER OUTPUTS
void Loop::take_lines(double time)
{
    const ControllerLines lines = controller_.lines();

    if (lines.ring_en && (lines.band != commanded_band_ || lines.code != commanded_code_)) {
        commanded_band_ = lines.band;
        commanded_code_ = lines.code;
        arrivals_.push_back(CodeArrival{time + plant_.code_delay_ns * 1e-9, lines.band, lines.code});
    }

    if (lines.divide != divide_) {
        divide_ = lines.divide;
        divider_.set_divide(lines.divide);
    }

    if (lines.div_sync && !div_sync_)
        divider_.hold();
    if (!lines.div_sync && div_sync_) {
        divider_.release(ring_.phase(time));
        if (settings_.placed_error_ps && !placed_)
            place_reference(time);
    }
    div_sync_ = lines.div_sync;
}

// The reference edges after the release move so that the first fb edge lands the
// placed error after its reference edge, as the transistor run is placed.
void Loop::place_reference(double release)
{
    const double feedback = ring_.time_of_phase(divider_.boundary()) + divider_delay_;
    const double next = edge_time(base_time(cycle_ + 1));
    shifts_.push_back(Shift{release, feedback - *settings_.placed_error_ps * 1e-12 - next});
    placed_ = true;
}

// ONE REFERENCE CYCLE
const CycleRecord& Loop::step()
{
    const double period = settings_.reference_period;
    const double rise = edge_time(base_time(cycle_));
    if (rise < ring_.time())
        throw ModelError("a reference shift moved an edge into the past");
    advance_to(rise);

    if (environment_changed_) {
        ring_.set_environment(rise, vdd_v_, temp_c_);
        environment_changed_ = false;
    }
    ring_.set_noise(rise, noise_.next(period));

    if (cycle_ == 2)
        controller_.reset(false);
    controller_.rising_edge();
    take_lines(rise);

    // The decision is given to the controller a quarter period after the edge, when
    // every fb edge near the sampling instant is known.
    advance_to(rise + period / 4);
    const Decision decision = detector_.decide(rise, pulses_);
    controller_.set_early(forced_early_.value_or(decision.early));

    const double fall = edge_time(base_time(cycle_) + period / 2);
    advance_to(fall);
    controller_.falling_edge();
    take_lines(fall);

    record_.cycle = cycle_;
    record_.ref_time = rise;
    record_.decision = decision;
    record_.lines = controller_.lines();
    record_.ring_hz = ring_.frequency(rise);
    const auto feedback = nearest_rise(pulses_, rise);
    record_.slip = !feedback || std::fabs(*feedback - rise) > period / 2;
    record_.error = record_.slip ? std::numeric_limits<double>::quiet_NaN() : *feedback - rise;
    ++cycle_;
    return record_;
}

}
