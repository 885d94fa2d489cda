// Event-driven model around the Verilated loop logic
#pragma once

#include "ring.hpp"
#include "tuning.hpp"

#include <limits>
#include <memory>
#include <vector>

namespace valtic {

// Supply rise sense: it samples the supply while arm is low, and with arm
// high latches rise once the supply, seen through its filter's lag, stands
// vth above the sample. A clocked sense compares on each falling reference
// edge, a continuous one at every ring edge. rise closes the clock gate
// directly, and the logic takes it at its next edge. The sample leaks down
// at drift volts a second.
struct SenseSettings {
    double vth = 3e-3;       // V
    double delay = 5e-9;     // crossing or falling edge to rise, s
    double lag = 2e-9;       // filter before the comparator, s
    double drift = 0;        // V/s, downward
    bool continuous = true;
    bool direct_gate = true;
};

struct ModelSettings {
    RingTiming ring;
    SenseSettings sense;
    double counter_delay = 0.4e-9;  // clock to output of the j[3] counters, s
    double reference_period = 40e-9;
    double reference_phase = 0;  // time of the first rising reference edge past zero, s
};

// Logic outputs and the ring at one rising reference edge, after the edge
struct EdgeRecord {
    double time;
    double phase;
    int band;
    int fine;
    int ratio;
    bool mode;
    bool en;
    bool clk_en;
    bool lock;
    bool lol;
    bool cal_fail;
    bool load;
};

class Simulator {
public:
    Simulator(const Tuning& tuning, const ModelSettings& settings, double vdd);
    ~Simulator();
    Simulator(const Simulator&) = delete;
    Simulator& operator=(const Simulator&) = delete;

    // Stimulus
    void set_reset(bool asserted);
    void write(int address, int data);  // at the next rising reference edge
    int read(int address);              // at once, through the read port
    void run_edges(int count);          // run through count more rising reference edges
    void run_until(double t);
    Supply& supply() { return supply_; }
    void stop_ring();

    // Scale every frequency of the ring, in steps at the rising reference
    // edges when spread over a time, as a drift of temperature would
    void ramp_frequency_scale(double scale, double duration);
    double frequency_scale() const { return scale_now_; }

    // Supply above which clk_out periods are not judged
    void set_corner_supply(double vdd) { corner_vdd_ = vdd; }

    // Hold the ring at a code, enabled, until the edge at which the logic
    // loads its code, as a transistor bench that presets the codes does.
    void hold_ring(int mode, int band, int fine);
    void set_johnson_phase(double phase);  // oscillator cycles past 0000, now

    // Records
    double now() const { return now_; }
    const std::vector<double>& oscillator_edges() const { return oscillator_edges_; }
    const std::vector<EdgeRecord>& edges() const { return edges_; }
    std::vector<double> reference_times(std::size_t first = 0) const;
    double ring_frequency();
    double ring_phase();

    // Tile clock: pulses while clk_en is low, past the gate's own latency,
    // and the worst excess of a clk_out period's frequency over target
    // (no_period until a period has been judged)
    static constexpr double no_period = -std::numeric_limits<double>::infinity();
    int gated_pulses() const { return gated_pulses_; }
    double clk_out_excess_pct() const { return clk_out_excess_pct_; }
    double clk_out_excess_time() const { return clk_out_excess_time_; }
    long judged_periods() const { return judged_periods_; }
    void reset_clock_figures();

    // Supply rises that set the sense's latch, since the last reset of the figures
    int sense_trips() const { return sense_trips_; }

private:
    struct Logic;
    struct CounterEvent {
        double time;
        bool rising;
        unsigned value;
    };

    const Tuning& tuning_;
    ModelSettings settings_;
    Supply supply_;
    Ring ring_;
    std::unique_ptr<Logic> logic_;

    double now_ = 0;
    double next_reference_;
    bool reference_high_ = false;
    int pending_address_ = -1;
    int pending_data_ = 0;
    bool reset_ = true;
    double johnson_origin_ = 0;
    double next_ring_edge_ = 1;
    int johnson_ = 0;
    std::vector<CounterEvent> counter_events_;
    std::vector<double> oscillator_edges_;
    std::vector<EdgeRecord> edges_;

    bool holding_ = false;
    int hold_mode_ = 1, hold_band_ = 0, hold_fine_ = 0;

    // Frequency scale
    double scale_now_ = 1;
    double scale_from_ = 1, scale_to_ = 1;
    double scale_start_ = 0, scale_end_ = 0;

    // Clock gate and its judge
    bool sync_first_ = false, sync_second_ = false;
    int cycles_since_disable_ = 0;
    int gated_pulses_ = 0;
    double corner_vdd_;
    double judged_ratio_ = 0;
    double last_pulse_ = -1;
    double clk_out_excess_pct_ = no_period;
    double clk_out_excess_time_ = -1;
    long judged_periods_ = 0;

    // Supply sense
    bool sense_armed_ = false;
    bool sense_latched_ = false;
    double sense_sample_ = 0;
    double sense_frozen_at_ = 0;
    double sense_visible_at_ = 0;
    int sense_trips_ = 0;

    void evaluate();
    void sense_compare();
    bool sense_closed() const;
    void sense_follow();
    void apply_outputs();
    void reference_edge(bool rising);
    void ring_edge(double t);
    void counter_event(const CounterEvent& event);
};

}  // namespace valtic
