// Model scenarios
#include "scenarios.hpp"

#include "measure.hpp"
#include "settle.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>

namespace valtic {

const std::vector<int> relock_ratios{16, 17, 20, 23, 24, 28, 31, 32};
const char* const sag_return_phase = "supply returns over";

namespace {

constexpr int settle_cycles = 250;  // at a new level before its code is judged stored
constexpr int relock_window = 250;  // least run after a judged relock, 10 us
constexpr double relock_tolerance = 0.005;

std::string mode_name(int mode)
{
    return mode ? "adaptive" : "fallback";
}

std::string format(const char* pattern, double a, double b = 0, double c = 0)
{
    char buffer[200];
    std::snprintf(buffer, sizeof buffer, pattern, a, b, c);
    return buffer;
}

// A simulator that notes the events of a scenario and judges each up to the next
class Session {
public:
    Session(const Conditions& conditions, double vdd)
        : conditions_(conditions), sim_(conditions.tuning, conditions.settings, vdd)
    {
        sim_.set_corner_supply(conditions.vdd);
    }

    Simulator& sim() { return sim_; }
    void run(int cycles) { sim_.run_edges(cycles); }

    // Write at the next reference edge, run through it and give its index
    std::size_t write(int address, int data)
    {
        sim_.write(address, data);
        sim_.run_edges(1);
        return sim_.edges().size() - 1;
    }

    // Change level or mode through CTRL, with the order of clk_en checked after it
    std::size_t select(int mode, int level)
    {
        const std::size_t edge = write(address_ctrl, ctrl_word(true, mode, level));
        changes_.push_back(edge);
        return edge;
    }

    // Open a phase at the last reference edge
    void mark(const std::string& name, int ratio, bool relock, bool ordered)
    {
        close();
        const std::size_t edge = sim_.edges().size() - 1;
        Phase phase;
        phase.name = name;
        phase.edge = edge;
        phase.ratio = ratio;
        phase.relock = relock;
        phases_.push_back(phase);
        if (ordered && (changes_.empty() || changes_.back() != edge))
            changes_.push_back(edge);
    }

    void note_unstored(int ratio) { unstored_.push_back(ratio); }

    Outcome finish(Kind kind, int mode, const std::string& name)
    {
        close();
        Outcome outcome;
        outcome.kind = kind;
        outcome.mode = mode;
        outcome.name = name;
        outcome.setup = setup_;
        outcome.clock = setup_;
        outcome.unstored = unstored_;
        if (!phases_.empty())
            judge_phases();
        for (const auto& phase : phases_)
            outcome.clock.add(phase.clock);
        outcome.phases = phases_;
        outcome.order = order_faults(sim_, changes_);
        return outcome;
    }

private:
    const Conditions conditions_;
    Simulator sim_;
    std::vector<Phase> phases_;
    std::vector<std::size_t> changes_;
    std::vector<int> unstored_;
    ClockFigures setup_;

    void close()
    {
        const ClockFigures figures = ClockFigures::take(sim_);
        (phases_.empty() ? setup_ : phases_.back().clock).add(figures);
    }

    // Relock and clk_en low time of every phase, each up to the next
    void judge_phases()
    {
        const double period = conditions_.settings.reference_period;
        const Trace fk = trace(sim_, phases_.front().edge);
        const auto& edges = sim_.edges();
        for (std::size_t i = 0; i < phases_.size(); ++i) {
            Phase& phase = phases_[i];
            const std::size_t end = i + 1 < phases_.size() ? phases_[i + 1].edge : edges.size() - 1;
            int low = 0;
            for (std::size_t k = phase.edge; k < end; ++k) {
                low += !edges[k].clk_en;
                phase.lock_held = phase.lock_held && edges[k].lock;
                phase.lol = phase.lol || edges[k].lol;
            }
            phase.clk_en_low_s = low * period;
            if (!phase.relock)
                continue;
            if (end - phase.edge < std::size_t(relock_window))
                throw std::logic_error(phase.name + ": a relock is judged over at least 250 reference cycles");
            std::vector<double> frequency, start;
            for (std::size_t k = 0; k < fk.start.size(); ++k)
                if (fk.start[k] >= edges[phase.edge].time && fk.start[k] < edges[end].time) {
                    frequency.push_back(fk.frequency[k]);
                    start.push_back(fk.start[k]);
                }
            phase.relock_s = settling_time(frequency, start, edges[phase.edge].time, phase.ratio / period,
                                           relock_tolerance);
        }
    }
};

// Lock at every level in turn from a cold start at the first and give the CODE words
std::vector<int> store_codes(Session& session, int mode, const std::vector<int>& ratios)
{
    Simulator& sim = session.sim();
    start_logic(sim, mode, ratios, 0);
    session.run(settle_cycles);
    for (int level = 1; level < int(ratios.size()); ++level) {
        session.select(mode, level);
        session.run(settle_cycles);
    }
    std::vector<int> words;
    for (int level = 0; level < int(ratios.size()); ++level)
        words.push_back(sim.read(address_code + 2 * level + mode));
    return words;
}

// Every ordered pair of levels once, as an Eulerian circuit from start
std::vector<int> every_pair(int levels, int start)
{
    std::vector<std::vector<int>> next(levels);
    for (int from = 0; from < levels; ++from)
        for (int stride = levels - 1; stride >= 1; --stride)
            next[from].push_back((from + stride) % levels);
    std::vector<int> stack{start}, circuit;
    while (!stack.empty()) {
        const int at = stack.back();
        if (next[at].empty()) {
            circuit.push_back(at);
            stack.pop_back();
        } else {
            stack.push_back(next[at].back());
            next[at].pop_back();
        }
    }
    std::reverse(circuit.begin(), circuit.end());
    return circuit;
}

std::string change_name(int from, int to)
{
    return "N " + std::to_string(from) + " to " + std::to_string(to);
}

// Change onto each level in turn from the last, which gets its stale word
// back once the loop has left it
void change_onto_each(Session& session, int mode, const std::vector<int>& ratios, const std::vector<int>& words,
                      int run_cycles)
{
    const int last = int(ratios.size()) - 1;
    for (int level = 0; level <= last; ++level)
        if (!(words[level] & 0x8000))
            session.note_unstored(ratios[level]);
    int current = last;
    for (int level = 0; level <= last; ++level) {
        if (level == last)
            session.write(address_code + 2 * last + mode, words[last]);
        session.select(mode, level);
        session.mark(change_name(ratios[current], ratios[level]), ratios[level], true, true);
        session.run(run_cycles);
        current = level;
    }
}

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

void ClockFigures::add(const ClockFigures& other)
{
    if (other.excess_pct > excess_pct) {
        excess_pct = other.excess_pct;
        excess_time = other.excess_time;
    }
    periods += other.periods;
    gated_pulses += other.gated_pulses;
    supply_rises += other.supply_rises;
}

ClockFigures ClockFigures::take(Simulator& sim)
{
    ClockFigures figures;
    figures.excess_pct = sim.clk_out_excess_pct();
    figures.excess_time = sim.clk_out_excess_time();
    figures.periods = sim.judged_periods();
    figures.gated_pulses = sim.gated_pulses();
    figures.supply_rises = sim.sense_trips();
    sim.reset_clock_figures();
    return figures;
}

std::vector<std::string> order_faults(const Simulator& sim, const std::vector<std::size_t>& changes)
{
    const auto& edges = sim.edges();
    std::vector<std::string> faults;
    for (std::size_t k = 1; k < edges.size(); ++k) {
        const auto& before = edges[k - 1];
        if (before.en && !edges[k].en && (before.clk_en || (k >= 2 && edges[k - 2].clk_en)))
            faults.push_back(format("en fell at %.3f us, less than two reference edges after clk_en",
                                    edges[k].time * 1e6));
        if (edges[k].mode != before.mode && before.clk_en)
            faults.push_back(format("mode changed at %.3f us with clk_en high", edges[k].time * 1e6));
        if (std::abs(edges[k].band - before.band) > 1 && before.clk_en)
            faults.push_back(format("the band moved from %.0f to %.0f at %.3f us with clk_en high", before.band,
                                    edges[k].band, edges[k].time * 1e6));
    }
    // Stop at a change once clk_en has fallen and risen again, because a later
    // code step is tracking, not the load
    for (std::size_t change : changes) {
        bool gated = false;
        for (std::size_t k = change + 1; k < edges.size(); ++k) {
            const auto& before = edges[k - 1];
            if (gated && before.clk_en)
                break;
            gated = gated || !before.clk_en;
            if (edges[k].band == before.band && edges[k].fine == before.fine && edges[k].mode == before.mode)
                continue;
            if (before.clk_en)
                faults.push_back(format("the code changed at %.3f us, %.0f reference edges after the change at "
                                        "%.3f us, with clk_en high",
                                        edges[k].time * 1e6, double(k - change), edges[change].time * 1e6));
            break;
        }
    }
    return faults;
}

const Phase* Outcome::worst_relock() const
{
    const Phase* worst = nullptr;
    for (const auto& phase : phases)
        if (phase.relock && (!worst || phase.relock_s > worst->relock_s))
            worst = &phase;
    return worst;
}

double Outcome::relock_s() const
{
    const Phase* worst = worst_relock();
    return worst ? worst->relock_s : 0;
}

double Outcome::clk_en_low_s() const
{
    double worst = 0;
    for (const auto& phase : phases)
        worst = std::max(worst, phase.clk_en_low_s);
    return worst;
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
    result.clk_en_low_s = unsettled;
    for (std::size_t k = release; k < sim.edges().size(); ++k)
        if (sim.edges()[k].clk_en) {
            result.clk_en_low_s = sim.edges()[k].time - t_release;
            break;
        }

    // Mean over the long window in lock
    if (long_cycles > 0) {
        const std::size_t window = sim.edges().size() - 1;
        sim.run_edges(long_cycles);
        sim.run_until(sim.now() + 10e-9);
        const auto times = sim.reference_times(window);
        result.longterm_pct = error_pct(mean_frequency(sim.oscillator_edges(), times, long_cycles), target);
        result.locked_window = locked_from(sim, window) == window;
    }
    result.clock = ClockFigures::take(sim);
    result.order = order_faults(sim, {});
    return result;
}

Outcome level_changes(const Conditions& conditions, int mode, const std::vector<int>& ratios, int run_cycles)
{
    Session session(conditions, conditions.vdd);
    const auto words = store_codes(session, mode, ratios);
    const auto circuit = every_pair(int(ratios.size()), int(ratios.size()) - 1);
    for (std::size_t i = 0; i < words.size(); ++i)
        if (!(words[i] & 0x8000))
            session.note_unstored(ratios[i]);
    for (std::size_t i = 1; i < circuit.size(); ++i) {
        session.select(mode, circuit[i]);
        session.mark(change_name(ratios[circuit[i - 1]], ratios[circuit[i]]), ratios[circuit[i]], true, true);
        session.run(run_cycles);
    }
    return session.finish(Kind::level_change, mode,
                          mode_name(mode) + ", level changes between every pair of " +
                              std::to_string(ratios.size()) + " levels");
}

Outcome stale_supply(const Conditions& conditions, int mode, const std::vector<int>& ratios, double drop,
                     int run_cycles)
{
    Session session(conditions, conditions.vdd - drop);
    const auto words = store_codes(session, mode, ratios);

    // Move the supply back and let the last level's code follow it
    session.mark(std::string(sag_return_phase) + " 1 us", ratios.back(), false, false);
    session.sim().supply().ramp(session.sim().now(), conditions.vdd, 1e-6);
    session.run(settle_cycles + 25);
    change_onto_each(session, mode, ratios, words, run_cycles);
    return session.finish(Kind::stale_supply, mode,
                          mode_name(mode) + format(", changes onto codes stored %.0f mV low", drop * 1e3));
}

Outcome stale_table(const Conditions& conditions, int mode, const std::vector<int>& ratios, const Tuning& stored,
                    const std::string& label, int run_cycles)
{
    // Store on the other ring first: one Verilated logic runs at a time
    std::vector<int> words;
    {
        Session elsewhere(Conditions{stored, conditions.settings, conditions.vdd}, conditions.vdd);
        words = store_codes(elsewhere, mode, ratios);
    }

    // Lock at the last level here, then write the codes stored there
    Session session(conditions, conditions.vdd);
    const int last = int(ratios.size()) - 1;
    start_logic(session.sim(), mode, ratios, last);
    session.run(settle_cycles);
    for (int level = 0; level < last; ++level)
        session.write(address_code + 2 * level + mode, words[level]);
    change_onto_each(session, mode, ratios, words, run_cycles);
    return session.finish(Kind::stale_temperature, mode, mode_name(mode) + ", changes onto codes stored " + label);
}

Outcome supply_drops(const Conditions& conditions, int mode, int ratio, const std::vector<double>& drops,
                     int hold_cycles, int run_cycles)
{
    Session session(conditions, conditions.vdd);
    Simulator& sim = session.sim();
    start_logic(sim, mode, {ratio}, 0);
    session.run(300);
    for (double drop : drops) {
        const std::string depth = format("%.0f mV", drop * 1e3);
        session.mark(depth + " drop", ratio, false, false);
        sim.supply().ramp(sim.now() + 5e-9, conditions.vdd - drop, 1e-9);
        session.run(hold_cycles);
        session.mark("return from " + depth, ratio, true, false);
        sim.supply().ramp(sim.now() + 5e-9, conditions.vdd, 1e-9);
        session.run(run_cycles);
    }
    return session.finish(Kind::supply_drop, mode,
                          mode_name(mode) + ", N " + std::to_string(ratio) +
                              format(", lasting drops held %.0f us and returned", hold_cycles * 0.04));
}

Outcome slow_drop(const Conditions& conditions, int mode, int ratio, double drop, double fall_s, int hold_cycles,
                  int run_cycles)
{
    Session session(conditions, conditions.vdd);
    Simulator& sim = session.sim();
    start_logic(sim, mode, {ratio}, 0);
    session.run(300);
    const std::string label = format("%.0f mV drop over %.0f us", drop * 1e3, fall_s * 1e6);
    session.mark(label, ratio, false, false);
    sim.supply().ramp(sim.now() + 5e-9, conditions.vdd - drop, fall_s);
    session.run(int(std::ceil(fall_s / conditions.settings.reference_period)) + hold_cycles);
    session.mark("return in 1 ns", ratio, true, false);
    sim.supply().ramp(sim.now() + 5e-9, conditions.vdd, 1e-9);
    session.run(run_cycles);
    return session.finish(Kind::supply_drop, mode, mode_name(mode) + ", N " + std::to_string(ratio) + ", " + label);
}

// Lock on a supply 90 mV low and return it over a ramp, from starts spread
// over the reference cycle and the 64-cycle store window
Outcome supply_returns(const Conditions& conditions, int mode, int ratio, double drop, double ramp_s, int starts,
                       int run_cycles)
{
    const double period = conditions.settings.reference_period;
    Session session(conditions, conditions.vdd - drop);
    Simulator& sim = session.sim();
    start_logic(sim, mode, {ratio}, 0);
    for (int start = 0; start < starts; ++start) {
        if (start > 0) {
            session.write(address_ctrl, ctrl_word(false, mode, 0));
            sim.supply().ramp(sim.now() + 5e-9, conditions.vdd - drop, 1e-9);
            session.run(20);
            session.select(mode, 0);
            session.mark(format("enable %.0f mV low", drop * 1e3), ratio, false, true);
        }
        const int step = 8 / starts;
        session.run(300 + 8 * step * start);
        session.mark(format("supply returns over %g us, start %.0f", ramp_s * 1e6, start), ratio, false, false);
        sim.supply().ramp(sim.now() + step * start * period / 8, conditions.vdd, ramp_s);
        session.run(int(std::ceil(ramp_s / period)) + run_cycles);
    }
    return session.finish(Kind::supply_return, mode,
                          mode_name(mode) + ", N " + std::to_string(ratio) +
                              format(", lock %.0f mV low, return over %g us", drop * 1e3, ramp_s * 1e6));
}

Outcome active_ratio_writes(const Conditions& conditions, int mode, int run_cycles)
{
    Session session(conditions, conditions.vdd);
    store_codes(session, mode, {32, 16});
    session.select(mode, 0);
    session.run(settle_cycles);

    session.write(address_level, 16);
    session.mark("N 32 to 16 while locked", 16, true, true);
    session.run(run_cycles);
    session.write(address_level, 32);
    session.mark("N 16 to 32 while locked", 32, true, true);
    session.run(run_cycles);

    session.select(mode, 1);
    session.mark("level change to N 16", 16, false, true);
    session.run(3);
    session.write(address_level + 1, 24);
    session.mark("N 16 to 24 during a relock", 24, true, true);
    session.run(run_cycles);
    session.select(mode, 0);
    session.mark("level change to N 32", 32, false, true);
    session.run(3);
    session.write(address_level, 20);
    session.mark("N 32 to 20 during a relock", 20, true, true);
    session.run(run_cycles);
    return session.finish(Kind::active_ratio, mode, mode_name(mode) + ", writes to the N in use");
}

Outcome other_ratio_writes(const Conditions& conditions, int mode, int run_cycles)
{
    Session session(conditions, conditions.vdd);
    store_codes(session, mode, {24, 32});
    session.select(mode, 0);
    session.run(settle_cycles);

    session.write(address_level + 1, 16);
    session.mark("LEVEL1 from 32 to 16 at level 0", 24, false, false);
    session.run(20);
    session.select(mode, 1);
    session.mark("change onto level 1, now N 16", 16, true, true);
    session.run(run_cycles);
    session.write(address_level, 32);
    session.mark("LEVEL0 from 24 to 32 at level 1", 16, false, false);
    session.run(20);
    session.select(mode, 0);
    session.mark("change onto level 0, now N 32", 32, true, true);
    session.run(run_cycles);
    return session.finish(Kind::other_ratio, mode, mode_name(mode) + ", writes to another level's N");
}

Outcome mode_changes(const Conditions& conditions, int run_cycles)
{
    // Store codes at N 16 and 32 in both modes, ending at N 16 in fallback mode
    Session session(conditions, conditions.vdd);
    store_codes(session, 1, {16, 32});
    session.select(0, 1);
    session.run(settle_cycles);
    session.select(0, 0);
    session.run(settle_cycles);

    session.select(1, 0);
    session.mark("fallback to adaptive while locked, N 16", 16, true, true);
    session.run(run_cycles);
    session.select(0, 0);
    session.mark("adaptive to fallback while locked, N 16", 16, true, true);
    session.run(run_cycles);

    session.select(0, 1);
    session.mark("level change to N 32", 32, false, true);
    session.run(3);
    session.select(1, 1);
    session.mark("fallback to adaptive during a relock, N 32", 32, true, true);
    session.run(run_cycles);
    session.select(1, 0);
    session.mark("level change to N 16", 16, false, true);
    session.run(3);
    session.select(0, 0);
    session.mark("adaptive to fallback during a relock, N 16", 16, true, true);
    session.run(run_cycles);
    return session.finish(Kind::mode_change, -1, "changes of mode");
}

Outcome disable_enable(const Conditions& conditions, int mode, int ratio, int off_cycles, int run_cycles)
{
    Session session(conditions, conditions.vdd);
    start_logic(session.sim(), mode, {ratio}, 0);
    session.run(300);
    session.write(address_ctrl, ctrl_word(false, mode, 0));
    session.mark("disable", ratio, false, false);
    session.run(off_cycles);
    session.select(mode, 0);
    session.mark("enable again", ratio, true, true);
    session.run(run_cycles);
    return session.finish(Kind::disable, mode,
                          mode_name(mode) + ", N " + std::to_string(ratio) + format(", disabled for %.1f us",
                                                                                    off_cycles * 0.04));
}

Outcome out_of_reach(const Conditions& conditions, int mode, bool top, int run_cycles)
{
    constexpr int drift_cycles = 1000;  // 5% in 40 us, slow enough for the tracking loop
    constexpr int out_cycles = 300;
    const int ratio = top ? 32 : 16;
    const double target = ratio / conditions.settings.reference_period;
    const double end = top ? conditions.tuning.frequency(mode, 15, 63, conditions.vdd)
                           : conditions.tuning.frequency(mode, 0, 0, conditions.vdd);
    const double inside = (top ? 1.02 : 0.98) * target / end;
    const double outside = (top ? 0.97 : 1.03) * target / end;
    const double drift = drift_cycles * conditions.settings.reference_period;

    Session session(conditions, conditions.vdd);
    Simulator& sim = session.sim();
    sim.ramp_frequency_scale(inside, 0);
    start_logic(sim, mode, {ratio}, 0);
    session.run(300);
    session.mark("drift out of reach", ratio, false, false);
    sim.ramp_frequency_scale(outside, drift);
    session.run(drift_cycles);
    session.mark("out of reach", ratio, false, false);
    session.run(out_cycles);
    session.mark("drift back", ratio, false, false);
    sim.ramp_frequency_scale(inside, drift);
    session.run(drift_cycles);
    session.mark("back in reach", ratio, true, false);
    session.run(run_cycles);
    return session.finish(Kind::out_of_reach, mode,
                          mode_name(mode) + ", N " + std::to_string(ratio) + (top ? " above" : " below") +
                              " the range for a while");
}

Outcome fast_floor(const Conditions& conditions, int mode, double excess, int hold_cycles, int run_cycles)
{
    const int ratio = 16;
    const double target = ratio / conditions.settings.reference_period;
    const double floor = conditions.tuning.frequency(mode, 0, 0, conditions.vdd);
    const double inside = 0.98 * target / floor;
    const double fast = (1 + excess) * target / floor;
    const double drift = 1000 * conditions.settings.reference_period;

    Session session(conditions, conditions.vdd);
    Simulator& sim = session.sim();
    sim.ramp_frequency_scale(inside, 0);
    start_logic(sim, mode, {ratio}, 0);
    session.run(300);
    const std::string label = format("lowest code %.1f%% fast", excess * 100);
    session.mark(label, ratio, false, false);
    sim.ramp_frequency_scale(fast, drift);
    session.run(1000 + hold_cycles);
    session.mark("drift back", ratio, false, false);
    sim.ramp_frequency_scale(inside, drift);
    session.run(1000);
    session.mark("back in reach", ratio, true, false);
    session.run(run_cycles);
    return session.finish(Kind::out_of_reach, mode, mode_name(mode) + ", N 16, " + label + " for a while");
}

std::vector<Outcome> transition_scenarios(const Conditions& conditions, const std::vector<int>& modes,
                                          const std::vector<Stored>& stored,
                                          const std::function<void(const Outcome&)>& report)
{
    struct Planned {
        Kind kind;
        int mode;
        std::string name;
        std::function<Outcome()> run;
    };
    std::vector<Planned> plan;
    const bool both = std::count(modes.begin(), modes.end(), 0) && std::count(modes.begin(), modes.end(), 1);
    for (int mode : modes)
        plan.push_back({Kind::level_change, mode, mode_name(mode) + ", level changes",
                        [&, mode] { return level_changes(conditions, mode, relock_ratios, relock_window); }});
    for (int mode : modes)
        plan.push_back({Kind::stale_supply, mode, mode_name(mode) + ", codes stored low",
                        [&, mode] { return stale_supply(conditions, mode, relock_ratios, 0.09, relock_window); }});
    for (const auto& other : stored)
        for (int mode : modes)
            plan.push_back({Kind::stale_temperature, mode, mode_name(mode) + ", codes stored " + other.label,
                            [&, mode] {
                                return stale_table(conditions, mode, relock_ratios, other.tuning, other.label,
                                                   relock_window);
                            }});
    for (int mode : modes)
        for (int ratio : {16, 32})
            plan.push_back({Kind::supply_drop, mode, mode_name(mode) + ", supply drops",
                            [&, mode, ratio] {
                                return supply_drops(conditions, mode, ratio, {0.03, 0.06, 0.09}, 400, 300);
                            }});
    for (int mode : modes)
        for (int ratio : {16, 32}) {
            plan.push_back({Kind::supply_drop, mode, mode_name(mode) + ", lasting drop",
                            [&, mode, ratio] { return supply_drops(conditions, mode, ratio, {0.09}, 2500, 300); }});
            plan.push_back({Kind::supply_drop, mode, mode_name(mode) + ", slow drop",
                            [&, mode, ratio] { return slow_drop(conditions, mode, ratio, 0.09, 20e-6, 100, 300); }});
        }
    for (int mode : modes)
        for (int ratio : {16, 32})
            for (auto [ramp_s, starts] : {std::pair{0.2e-6, 8}, {1e-6, 8}, {5e-6, 4}, {30e-6, 2}})
                plan.push_back({Kind::supply_return, mode, mode_name(mode) + ", supply returns",
                                [&, mode, ratio, ramp_s = ramp_s, starts = starts] {
                                    return supply_returns(conditions, mode, ratio, 0.09, ramp_s, starts, 300);
                                }});
    for (int mode : modes) {
        plan.push_back({Kind::active_ratio, mode, mode_name(mode) + ", writes to the N in use",
                        [&, mode] { return active_ratio_writes(conditions, mode, relock_window); }});
        plan.push_back({Kind::other_ratio, mode, mode_name(mode) + ", writes to another level's N",
                        [&, mode] { return other_ratio_writes(conditions, mode, relock_window); }});
    }
    if (both)
        plan.push_back({Kind::mode_change, -1, "changes of mode",
                        [&] { return mode_changes(conditions, relock_window); }});
    for (int mode : modes)
        plan.push_back({Kind::disable, mode, mode_name(mode) + ", disable and enable",
                        [&, mode] { return disable_enable(conditions, mode, 24, 20, relock_window); }});
    for (int mode : modes)
        plan.push_back({Kind::out_of_reach, mode, mode_name(mode) + ", fast floor",
                        [&, mode] { return fast_floor(conditions, mode, 0.002, 1250, 2 * relock_window); }});
    for (int mode : modes)
        for (bool top : {true, false})
            plan.push_back({Kind::out_of_reach, mode, mode_name(mode) + ", target out of reach",
                            [&, mode, top] { return out_of_reach(conditions, mode, top, 2 * relock_window); }});

    std::vector<Outcome> outcomes;
    for (const auto& each : plan) {
        Outcome outcome;
        try {
            outcome = each.run();
        } catch (const std::exception& error) {
            outcome = Outcome{};
            outcome.kind = each.kind;
            outcome.mode = each.mode;
            outcome.name = each.name;
            outcome.error = error.what();
        }
        report(outcome);
        outcomes.push_back(std::move(outcome));
    }
    return outcomes;
}

}  // namespace valtic
