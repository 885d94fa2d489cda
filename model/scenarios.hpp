// Model scenarios
#pragma once

#include "simulator.hpp"
#include "tuning.hpp"

#include <vector>

namespace valtic {

constexpr int address_ctrl = 0x00;
constexpr int address_status = 0x03;
constexpr int address_level = 0x08;
constexpr int address_code = 0x10;

struct Conditions {
    const Tuning& tuning;
    ModelSettings settings;
    double vdd;
};

int ctrl_word(bool enable, int mode, int level);
int code_word(int band, double fine);

// Reset, release just after the second reference edge, write the levels and
// enable at a level, as a register master would: one write a reference cycle
// from the fourth edge after release
void start_logic(Simulator& sim, int mode, const std::vector<int>& ratios, int level);

// f(k) of the reference cycles from edge first on, with each cycle's start.
// Cycles before the ring's first edge count as 0 Hz.
struct Trace {
    std::vector<double> start;
    std::vector<double> frequency;
};
Trace trace(Simulator& sim, std::size_t first);

// Edge index from which lock holds to the end, or edges().size()
std::size_t locked_from(const Simulator& sim, std::size_t first);

struct ColdStart {
    double coldstart_s;    // unsettled when it never settles
    double longterm_pct;   // signed error of the mean over the long window
    bool locked_window;    // lock held over the whole long window
    double clk_excess_pct;
    int gated_pulses;
};
ColdStart cold_start(const Conditions& conditions, int mode, int ratio, int run_cycles, int long_cycles);

struct Relock {
    double worst_s;
    int from;
    int to;
    double clk_excess_pct;
    int gated_pulses;
    std::vector<double> times;
    std::vector<std::pair<int, int>> changes;  // N before and after
    std::vector<int> unstored;                 // N whose code was not stored
};
// Every ordered pair of levels once. With store_vdd away from the corner
// supply, the codes are stored there, the supply moves back and only the
// changes onto codes stored away are judged. With store_tuning, the codes are
// stored by a ring of that tuning (another temperature), loaded into the
// CODE words of a loop locked at the last level, and only the changes onto
// them are judged.
Relock relock(const Conditions& conditions, int mode, const std::vector<int>& ratios,
              double store_vdd, int run_cycles, const Tuning* store_tuning = nullptr);

}  // namespace valtic
