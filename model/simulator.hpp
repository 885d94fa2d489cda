// Event-driven model around the Verilated loop logic
#pragma once

#include "ring.hpp"
#include "tuning.hpp"

#include <memory>
#include <vector>

namespace valtic {

struct ModelSettings {
    RingTiming ring;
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
    // and the worst rise of f(k) over target in cycles with clk_out running
    int gated_pulses() const { return gated_pulses_; }
    double clk_out_excess_pct() const { return clk_out_excess_pct_; }
    void reset_clock_figures();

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

    // Clock gate
    bool sync_first_ = false, sync_second_ = false;
    bool gate_open_cycle_ = true;
    int cycles_since_disable_ = 0;
    int gated_pulses_ = 0;
    double clk_out_excess_pct_ = 0;

    void evaluate();
    void apply_outputs();
    void reference_edge(bool rising);
    void ring_edge(double t);
    void counter_event(const CounterEvent& event);
};

}  // namespace valtic
