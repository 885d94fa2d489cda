// Ring oscillator as a phase integrator
#include "ring.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace valtic {

void Supply::ramp(double t, double vdd, double edge)
{
    if (t < knots_.back().first || edge < 0)
        throw std::invalid_argument("supply knots must not go back in time");
    const double from = at(t);
    if (t > knots_.back().first)
        knots_.emplace_back(t, from);
    knots_.emplace_back(t + std::max(edge, 1e-15), vdd);
    ++version_;
}

double Supply::at(double t) const
{
    if (t <= knots_.front().first)
        return knots_.front().second;
    for (std::size_t i = 1; i < knots_.size(); ++i)
        if (t <= knots_[i].first) {
            const auto& [t0, v0] = knots_[i - 1];
            const auto& [t1, v1] = knots_[i];
            return v0 + (v1 - v0) * (t - t0) / (t1 - t0);
        }
    return knots_.back().second;
}

double Supply::hold_until(double t) const
{
    for (std::size_t i = 1; i < knots_.size(); ++i)
        if (t < knots_[i].first)
            return knots_[i].second == knots_[i - 1].second ? knots_[i].first
                                                            : std::min(knots_[i].first, t + slice);
    return Ring::never;
}

Ring::Ring(const Tuning& tuning, RingTiming timing, const Supply& supply)
    : tuning_(tuning), timing_(timing), supply_(supply)
{
    segment_.end = supply_.hold_until(0);
}

double Ring::phase_in(const Segment& s, double t)
{
    const double span = t - s.start;
    if (span <= 0)
        return s.phase;
    return s.phase + s.target * span + (s.frequency - s.target) * s.tau * -std::expm1(-span / s.tau);
}

double Ring::frequency_in(const Segment& s, double t)
{
    return s.target + (s.frequency - s.target) * std::exp(-(t - s.start) / s.tau);
}

double Ring::static_frequency(double t) const
{
    if (!enable_ || stopped_ || t < bias_up_)
        return 0;
    return scale_ * tuning_.frequency(mode_, band_, fine_, supply_.at(t));
}

// End a segment at a supply knot added after the segment began
// A ramp can be added while the ring holds a code, and the segment's end was
// then taken from the knots of before.
Ring::Segment Ring::with_supply(Segment s) const
{
    if (supply_.version() != supply_version_)
        s.end = std::min(s.end, supply_.hold_until(s.start));
    return s;
}

// Start the next segment at the end of this one
Ring::Segment Ring::next_segment(const Segment& from) const
{
    Segment next = from;
    next.start = from.end;
    next.phase = phase_in(from, from.end);
    next.frequency = frequency_in(from, from.end);
    next.end = std::min(supply_.hold_until(next.start), bias_up_ > next.start ? bias_up_ : never);
    const double middle = next.end == never ? next.start : 0.5 * (next.start + next.end);
    next.target = static_frequency(std::max(middle, next.start));
    if (next.start == bias_up_)
        next.tau = timing_.bias_tau;
    return next;
}

void Ring::rebase(double t)
{
    if (t < segment_.start)
        throw std::logic_error("ring time went back");
    segment_ = with_supply(segment_);
    supply_version_ = supply_.version();
    while (segment_.end <= t)
        segment_ = next_segment(segment_);
    segment_.phase = phase_in(segment_, t);
    segment_.frequency = frequency_in(segment_, t);
    segment_.start = t;
}

void Ring::retarget(double tau)
{
    supply_version_ = supply_.version();
    segment_.tau = tau;
    segment_.end = std::min(supply_.hold_until(segment_.start),
                            bias_up_ > segment_.start ? bias_up_ : never);
    segment_.target = static_frequency(segment_.start);
    if (segment_.target == 0)
        segment_.frequency = 0;
}

void Ring::set_inputs(double t, bool enable, int mode, int band, int fine)
{
    rebase(t);
    double tau = t < bias_settled_ ? timing_.bias_tau : timing_.code_tau;
    if (enable && !enable_) {
        bias_up_ = t + timing_.start_delay;
        bias_settled_ = bias_up_ + 3 * timing_.bias_tau;
    }
    if (!enable)
        bias_up_ = never;
    if (enable && mode != mode_) {
        tau = timing_.bias_tau;
        bias_settled_ = t + 3 * timing_.bias_tau;
    }
    enable_ = enable;
    mode_ = mode;
    band_ = band;
    fine_ = fine;
    retarget(tau);
}

void Ring::stop(double t)
{
    rebase(t);
    stopped_ = true;
    retarget(timing_.code_tau);
}

void Ring::preset(double t, int mode, int band, int fine)
{
    rebase(t);
    enable_ = true;
    mode_ = mode;
    band_ = band;
    fine_ = fine;
    bias_up_ = t;
    bias_settled_ = t;
    retarget(timing_.code_tau);
    segment_.frequency = segment_.target;
}

void Ring::set_phase(double t, double phase)
{
    rebase(t);
    segment_.phase = phase;
}

void Ring::set_scale(double t, double scale)
{
    rebase(t);
    scale_ = scale;
    retarget(segment_.tau);
}

double Ring::phase_at(double t)
{
    rebase(t);
    return segment_.phase;
}

double Ring::frequency_at(double t)
{
    rebase(t);
    return segment_.frequency;
}

double Ring::time_of_phase(double level, double horizon) const
{
    Segment s = with_supply(segment_);
    while (s.start < horizon) {
        const double end = std::min(s.end, horizon);
        const bool moving = s.frequency > 0 || s.target > 0;
        if (moving && phase_in(s, end) >= level) {
            // Bracketed Newton on the monotonic phase
            double low = s.start, high = end;
            double t = std::clamp(s.start + (level - s.phase) / std::max(s.frequency, s.target), low, high);
            for (int i = 0; i < 60; ++i) {
                const double error = phase_in(s, t) - level;
                if (error >= 0)
                    high = t;
                else
                    low = t;
                if (high - low < 1e-16)
                    break;
                const double f = frequency_in(s, t);
                double next = f > 0 ? t - error / f : 0.5 * (low + high);
                if (!(next > low && next < high))
                    next = 0.5 * (low + high);
                t = next;
            }
            return high;
        }
        if (s.end >= horizon)
            break;
        s = next_segment(s);
    }
    return never;
}

}  // namespace valtic
