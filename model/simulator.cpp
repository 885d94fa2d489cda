// Event-driven model around the Verilated loop logic
#include "simulator.hpp"

#include "Vvaltic_ctrl.h"
#include "Vvaltic_ctrl___024root.h"
#include "verilated.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace valtic {

namespace {

const unsigned johnson_codes[8] = {0x0, 0x1, 0x3, 0x7, 0xF, 0xE, 0xC, 0x8};

// Refuse a second live simulator, because destroying a Verilated model while
// another one lives hangs Verilator 5.046 on a mutex of its scope table.
int live_simulators = 0;

}  // namespace

struct Simulator::Logic {
    VerilatedContext context;
    std::unique_ptr<Vvaltic_ctrl> top;
    bool applied = false;
    bool en = false, mode = true;
    int band = -1, fine = -1;

    Logic() { top = std::make_unique<Vvaltic_ctrl>(&context, "valtic_ctrl"); }
    auto& rise() { return top->rootp->valtic_ctrl__DOT__rise_gray; }
    auto& fall() { return top->rootp->valtic_ctrl__DOT__fall_gray; }
};

Simulator::Simulator(const Tuning& tuning, const ModelSettings& settings, double vdd)
    : tuning_(tuning), settings_(settings), supply_(vdd), ring_(tuning, settings.ring, supply_),
      corner_vdd_(vdd)
{
    if (live_simulators > 0)
        throw std::logic_error("one simulator at a time: the last one must be destroyed first");
    logic_ = std::make_unique<Logic>();
    ++live_simulators;
    next_reference_ = settings_.reference_phase > 0 ? settings_.reference_phase : settings_.reference_period;
    auto& top = *logic_->top;
    top.clk_ref = 0;
    top.rst_n = 0;
    top.j = 0;
    top.reg_addr = 0;
    top.reg_wdata = 0;
    top.reg_we = 0;
    top.sense_rise = 0;
    sense_sample_ = vdd;
    evaluate();
}

Simulator::~Simulator()
{
    logic_->top->final();
    logic_.reset();
    --live_simulators;
}

void Simulator::evaluate()
{
    logic_->top->eval();
}

// Pass the logic's codes to the ring
void Simulator::apply_outputs()
{
    auto& top = *logic_->top;
    bool en = top.en, mode = top.mode;
    int band = top.band, fine = top.fine;
    if (holding_) {
        en = true;
        mode = hold_mode_;
        band = hold_band_;
        fine = hold_fine_;
    }
    auto& logic = *logic_;
    if (logic.applied && en == logic.en && mode == logic.mode && band == logic.band && fine == logic.fine)
        return;
    logic.applied = true;
    logic.en = en;
    logic.mode = mode;
    logic.band = band;
    logic.fine = fine;
    ring_.set_inputs(now_, en, mode, band, fine);
}

void Simulator::set_reset(bool asserted)
{
    reset_ = asserted;
    auto& top = *logic_->top;
    top.rst_n = !asserted;
    if (asserted) {
        johnson_ = 0;
        top.j = 0;
        counter_events_.clear();
    } else {
        johnson_origin_ = std::floor(ring_.phase_at(now_));
    }
    evaluate();
    apply_outputs();
}

void Simulator::write(int address, int data)
{
    if (pending_address_ >= 0)
        throw std::logic_error("one register write a reference cycle");
    pending_address_ = address;
    pending_data_ = data;
}

int Simulator::read(int address)
{
    auto& top = *logic_->top;
    const auto saved = top.reg_addr;
    top.reg_addr = address;
    evaluate();
    const int data = top.reg_rdata;
    top.reg_addr = saved;
    evaluate();
    return data;
}

void Simulator::hold_ring(int mode, int band, int fine)
{
    holding_ = true;
    hold_mode_ = mode;
    hold_band_ = band;
    hold_fine_ = fine;
    ring_.preset(now_, mode, band, fine);
    logic_->applied = true;
    logic_->en = true;
    logic_->mode = mode;
    logic_->band = band;
    logic_->fine = fine;
}

void Simulator::set_johnson_phase(double phase)
{
    ring_.set_phase(now_, phase);
    next_ring_edge_ = std::floor(phase) + 1;
}

void Simulator::stop_ring()
{
    ring_.stop(now_);
}

void Simulator::ramp_frequency_scale(double scale, double duration)
{
    if (!(scale > 0) || duration < 0)
        throw std::invalid_argument("a frequency scale must be positive and its ramp not negative");
    scale_from_ = scale_now_;
    scale_to_ = scale;
    scale_start_ = now_;
    scale_end_ = now_ + duration;
    if (duration == 0) {
        scale_now_ = scale;
        ring_.set_scale(now_, scale);
    }
}

double Simulator::ring_frequency()
{
    return ring_.frequency_at(now_);
}

double Simulator::ring_phase()
{
    return ring_.phase_at(now_);
}

void Simulator::reset_clock_figures()
{
    gated_pulses_ = 0;
    clk_out_excess_pct_ = no_period;
    clk_out_excess_time_ = -1;
    judged_periods_ = 0;
    sense_trips_ = 0;
}

std::vector<double> Simulator::reference_times(std::size_t first) const
{
    std::vector<double> times;
    for (std::size_t k = first; k < edges_.size(); ++k)
        times.push_back(edges_[k].time);
    return times;
}

void Simulator::run_edges(int count)
{
    const std::size_t goal = edges_.size() + count;
    while (edges_.size() < goal)
        run_until(next_reference_);
}

void Simulator::run_until(double t_end)
{
    for (;;) {
        double t_counter = Ring::never;
        for (const auto& event : counter_events_)
            t_counter = std::min(t_counter, event.time);
        const double horizon = std::min({t_end, next_reference_, t_counter});
        const double t_ring = ring_.time_of_phase(next_ring_edge_, horizon);

        if (t_ring < next_reference_ && t_ring < t_counter && t_ring <= t_end) {
            ring_edge(t_ring);
        } else if (t_counter <= next_reference_ && t_counter <= t_end) {
            auto first = std::min_element(counter_events_.begin(), counter_events_.end(),
                                          [](auto& a, auto& b) { return a.time < b.time; });
            const CounterEvent event = *first;
            counter_events_.erase(first);
            counter_event(event);
        } else if (next_reference_ <= t_end) {
            reference_edge(!reference_high_);
        } else {
            now_ = t_end;
            return;
        }
    }
}

// Advance the Johnson state by one ring cycle and delay the counters' outputs
void Simulator::ring_edge(double t)
{
    now_ = t;
    oscillator_edges_.push_back(t);
    const double level = next_ring_edge_;
    next_ring_edge_ += 1;

    auto& logic = *logic_;
    auto& top = *logic.top;
    if (!reset_) {
        const long index = long(std::floor(level - johnson_origin_ + 0.5));
        johnson_ = int(((index % 8) + 8) % 8);
        const auto rise_before = logic.rise();
        const auto fall_before = logic.fall();
        top.j = johnson_codes[johnson_];
        evaluate();
        if (settings_.counter_delay > 0) {
            if (logic.rise() != rise_before) {
                counter_events_.push_back({t + settings_.counter_delay, true, logic.rise()});
                logic.rise() = rise_before;
            }
            if (logic.fall() != fall_before) {
                counter_events_.push_back({t + settings_.counter_delay, false, logic.fall()});
                logic.fall() = fall_before;
            }
            evaluate();
        }
    }

    // Clock gate, enable retimed by two ring flops
    if (settings_.sense.continuous)
        sense_compare();
    const bool clk_en = top.clk_en && !sense_closed();
    const bool pulse = sync_second_;
    sync_second_ = sync_first_;
    sync_first_ = clk_en;
    cycles_since_disable_ = clk_en ? 0 : cycles_since_disable_ + 1;
    if (pulse && !clk_en && cycles_since_disable_ > 5)
        ++gated_pulses_;

    // Judge each clk_out period against the target, at or below the corner supply.
    // The two pulses that the gate passes after clk_en falls are judged too.
    if (pulse && last_pulse_ >= 0 && judged_ratio_ > 0) {
        const double limit = corner_vdd_ + 1e-6;
        if (supply_.at(last_pulse_) <= limit && supply_.at(t) <= limit) {
            const double excess = 100 * (settings_.reference_period / (judged_ratio_ * (t - last_pulse_)) - 1);
            ++judged_periods_;
            if (excess > clk_out_excess_pct_) {
                clk_out_excess_pct_ = excess;
                clk_out_excess_time_ = t;
            }
        }
    }
    last_pulse_ = pulse ? t : -1;
}

void Simulator::counter_event(const CounterEvent& event)
{
    now_ = event.time;
    if (reset_)
        return;
    (event.rising ? logic_->rise() : logic_->fall()) = event.value;
    evaluate();
}

void Simulator::reference_edge(bool rising)
{
    now_ = next_reference_;
    next_reference_ += 0.5 * settings_.reference_period;
    reference_high_ = rising;
    auto& top = *logic_->top;

    if (!rising) {
        top.clk_ref = 0;
        evaluate();
        if (!settings_.sense.continuous)
            sense_compare();
        return;
    }

    // Step the frequency scale along its ramp
    if (now_ > scale_start_ && scale_now_ != scale_to_) {
        scale_now_ = now_ >= scale_end_ ? scale_to_
                                         : scale_from_ + (scale_to_ - scale_from_) * (now_ - scale_start_) /
                                                             (scale_end_ - scale_start_);
        ring_.set_scale(now_, scale_now_);
    }

    // Show a latched rise once its delay has passed
    if (sense_latched_ && now_ >= sense_visible_at_)
        top.sense_rise = 1;

    if (pending_address_ >= 0) {
        top.reg_addr = pending_address_;
        top.reg_wdata = pending_data_;
        top.reg_we = 1;
        pending_address_ = -1;
    }
    evaluate();
    const bool load = top.rootp->valtic_ctrl__DOT__load;
    top.clk_ref = 1;
    evaluate();
    top.reg_we = 0;
    top.reg_addr = 0;
    top.reg_wdata = 0;
    evaluate();

    if (holding_ && load)
        holding_ = false;
    apply_outputs();
    sense_follow();

    EdgeRecord record{now_, ring_.phase_at(now_), int(top.band), int(top.fine),
                      int(top.rootp->valtic_ctrl__DOT__ratio), bool(top.mode), bool(top.en),
                      bool(top.clk_en), bool(top.lock), bool(top.lol), bool(top.cal_fail), load};

    // Target of the next cycle: the largest N of this edge and the four before
    // it, so that the old target holds for four cycles after a level change
    edges_.push_back(record);
    int ratio = 0;
    for (std::size_t back = 1; back <= 5 && back <= edges_.size(); ++back)
        ratio = std::max(ratio, edges_[edges_.size() - back].ratio);
    judged_ratio_ = ratio;
}

// Latched rise, once its delay has passed, where it closes the gate
bool Simulator::sense_closed() const
{
    return settings_.sense.direct_gate && sense_latched_ && now_ >= sense_visible_at_;
}

// Compare the supply with the sample, which leaks down
void Simulator::sense_compare()
{
    if (!sense_armed_ || sense_latched_)
        return;
    const auto& sense = settings_.sense;
    const double sample = sense_sample_ - sense.drift * (now_ - sense_frozen_at_);
    if (supply_.at(std::max(0.0, now_ - sense.lag)) - sample > sense.vth) {
        sense_latched_ = true;
        sense_visible_at_ = now_ + sense.delay;
        ++sense_trips_;
    }
}

// Track the supply while arm is low, and hold the sample from the edge that raises it
void Simulator::sense_follow()
{
    auto& top = *logic_->top;
    const bool armed = top.sense_arm && top.en;
    if (!armed) {
        sense_sample_ = supply_.at(now_);
        sense_latched_ = false;
        if (top.sense_rise) {
            top.sense_rise = 0;
            evaluate();
        }
    } else if (!sense_armed_) {
        sense_sample_ = supply_.at(now_);
        sense_frozen_at_ = now_;
    }
    sense_armed_ = armed;
}

}  // namespace valtic
