// Model scenarios
#include "scenarios.hpp"

#include "measure.hpp"
#include "settle.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace valtic {

namespace {

constexpr int settle_cycles = 250;  // at a new level before its code is judged stored

}  // namespace

int ctrl_word(bool enable, int mode, int level)
{
    return int(enable) | (mode << 1) | (level << 2);
}

int code_word(int band, double fine)
{
    const int fixed = std::clamp(int(std::lround(fine * 16)), 0, 1023);
    return 0x8000 | (band << 10) | fixed;
}

void start_logic(Simulator& sim, int mode, const std::vector<int>& ratios, int level)
{
    sim.set_reset(true);
    sim.run_edges(2);
    sim.set_reset(false);
    sim.run_edges(3);
    for (std::size_t i = 0; i < ratios.size(); ++i) {
        sim.write(address_level + int(i), ratios[i]);
        sim.run_edges(1);
    }
    sim.write(address_ctrl, ctrl_word(true, mode, level));
    sim.run_edges(1);
}

Trace trace(Simulator& sim, std::size_t first)
{
    // Run on past the last reference edge so that its phase is known
    sim.run_until(sim.now() + 10e-9);
    const auto& osc = sim.oscillator_edges();
    const auto& edges = sim.edges();
    Trace result;
    std::vector<double> inside;
    for (std::size_t k = first; k < edges.size(); ++k) {
        if (osc.empty() || edges[k].time < osc.front()) {
            if (k + 1 < edges.size()) {
                result.start.push_back(edges[k].time);
                result.frequency.push_back(0);
            }
            continue;
        }
        inside.push_back(edges[k].time);
    }
    if (inside.size() >= 2) {
        const auto f = cycle_frequencies(osc, inside);
        for (std::size_t k = 0; k < f.size(); ++k) {
            result.start.push_back(inside[k]);
            result.frequency.push_back(f[k]);
        }
    }
    return result;
}

std::size_t locked_from(const Simulator& sim, std::size_t first)
{
    const auto& edges = sim.edges();
    std::size_t from = edges.size();
    while (from > first && edges[from - 1].lock)
        --from;
    return from;
}

ColdStart cold_start(const Conditions& conditions, int mode, int ratio, int run_cycles, int long_cycles)
{
    Simulator sim(conditions.tuning, conditions.settings, conditions.vdd);
    start_logic(sim, mode, {ratio}, 0);
    const std::size_t release = 1;
    sim.run_edges(run_cycles);

    ColdStart result{};
    const double t_release = sim.edges()[release].time;
    const double target = ratio / conditions.settings.reference_period;
    const std::size_t lock = locked_from(sim, release);
    const Trace early = trace(sim, release);
    const double settle = settling_time(early.frequency, early.start, t_release, target, 0.01);
    if (lock == sim.edges().size() || settle == unsettled)
        result.coldstart_s = unsettled;
    else
        result.coldstart_s = std::max(sim.edges()[lock].time - t_release, settle);

    // Mean over the long window in lock
    if (long_cycles > 0) {
        const std::size_t window = sim.edges().size() - 1;
        sim.run_edges(long_cycles);
        sim.run_until(sim.now() + 10e-9);
        const auto times = sim.reference_times(window);
        result.longterm_pct = error_pct(mean_frequency(sim.oscillator_edges(), times, long_cycles), target);
        result.locked_window = locked_from(sim, window) == window;
    }
    result.clk_excess_pct = sim.clk_out_excess_pct();
    result.gated_pulses = sim.gated_pulses();
    return result;
}

// Run the logic at every level in turn and give the CODE words it stored
std::vector<int> store_codes(Simulator& sim, int mode, const std::vector<int>& ratios)
{
    const int levels = int(ratios.size());
    start_logic(sim, mode, ratios, 0);
    sim.run_edges(settle_cycles);
    for (int level = 1; level < levels; ++level) {
        sim.write(address_ctrl, ctrl_word(true, mode, level));
        sim.run_edges(settle_cycles);
    }
    std::vector<int> words;
    for (int level = 0; level < levels; ++level)
        words.push_back(sim.read(address_code + 2 * level + mode));
    return words;
}

Relock relock(const Conditions& conditions, int mode, const std::vector<int>& ratios,
              double store_vdd, int run_cycles, const Tuning* store_tuning)
{
    const bool away = std::abs(store_vdd - conditions.vdd) > 1e-6 || store_tuning != nullptr;
    const int levels = int(ratios.size());
    int current = levels - 1;

    // Store a code at every level, on another ring when one is given. One
    // Verilated logic runs at a time, so that ring is gone before this one.
    std::vector<int> words;
    if (store_tuning) {
        Simulator elsewhere(*store_tuning, conditions.settings, conditions.vdd);
        words = store_codes(elsewhere, mode, ratios);
    }
    Simulator sim(conditions.tuning, conditions.settings, store_tuning ? conditions.vdd : store_vdd);
    if (store_tuning) {
        // Lock at the last level here, then load the codes stored elsewhere
        start_logic(sim, mode, ratios, current);
        sim.run_edges(settle_cycles);
        for (int level = 0; level < current; ++level) {
            sim.write(address_code + 2 * level + mode, words[level]);
            sim.run_edges(1);
        }
    } else {
        words = store_codes(sim, mode, ratios);
    }

    // Note the levels whose code was not stored; a change onto one searches
    std::vector<int> unstored;
    for (int level = 0; level < levels; ++level)
        if (!(words[level] & 0x8000))
            unstored.push_back(ratios[level]);

    // Move the supply back slowly and let the last level's code follow it
    std::vector<std::pair<int, int>> changes;
    if (away) {
        if (!store_tuning) {
            sim.supply().ramp(sim.now(), conditions.vdd, 1e-6);
            sim.run_edges(settle_cycles + 25);
        }
        for (int step = 0; step < levels - 1; ++step)
            changes.emplace_back(step == 0 ? current : step - 1, step);
    } else {
        // Every ordered pair once: strides 1 to levels-1 from the current level
        int from = current;
        for (int stride = 1; stride < levels; ++stride)
            for (int i = 0; i < levels; ++i) {
                const int to = (from + stride) % levels;
                changes.emplace_back(from, to);
                from = to;
            }
    }
    sim.reset_clock_figures();

    Relock result{0, -1, -1, 0, 0, {}, {}, unstored};
    for (const auto& [from, to] : changes) {
        if (from != current)
            throw std::logic_error("level sequence broken");
        sim.write(address_ctrl, ctrl_word(true, mode, to));
        sim.run_edges(1);
        const std::size_t change = sim.edges().size() - 1;
        sim.run_edges(run_cycles);
        const Trace after = trace(sim, change);
        const double target = ratios[to] / conditions.settings.reference_period;
        const double time = settling_time(after.frequency, after.start, sim.edges()[change].time, target, 0.005);
        result.times.push_back(time);
        result.changes.emplace_back(ratios[from], ratios[to]);
        if (result.from < 0 || time > result.worst_s) {
            result.worst_s = time;
            result.from = ratios[from];
            result.to = ratios[to];
        }
        current = to;
    }
    result.clk_excess_pct = sim.clk_out_excess_pct();
    result.gated_pulses = sim.gated_pulses();
    return result;
}

}  // namespace valtic
