// Model scenarios
#pragma once

#include "simulator.hpp"
#include "tuning.hpp"

#include <functional>
#include <string>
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

// Tile clock over a stretch of a run
struct ClockFigures {
    double excess_pct = Simulator::no_period;  // worst clk_out period over target
    double excess_time = -1;
    long periods = 0;  // clk_out periods judged
    int gated_pulses = 0;
    int supply_rises = 0;  // rises of the supply that the logic took

    void add(const ClockFigures& other);
    static ClockFigures take(Simulator& sim);  // read and restart the simulator's figures
};

// Faults in the order of clk_en against en, mode and the codes: en must fall
// at least two reference edges after clk_en, mode and any band move of more
// than one step must come with clk_en already low, and so must the first
// change of band, fine or mode after each edge in changes (a register write
// that changes the level, the mode or the N in use) unless clk_en has fallen
// and risen again before it.
std::vector<std::string> order_faults(const Simulator& sim, const std::vector<std::size_t>& changes);

struct ColdStart {
    double coldstart_s;    // unsettled when it never settles
    double longterm_pct;   // signed error of the mean over the long window
    bool locked_window;    // lock held over the whole long window
    double clk_en_low_s;   // from release until clk_en first rises
    ClockFigures clock;
    std::vector<std::string> order;
};
ColdStart cold_start(const Conditions& conditions, int mode, int ratio, int run_cycles, int long_cycles);

// One event of a transition scenario, judged up to the next event
struct Phase {
    std::string name;
    std::size_t edge;         // reference edge that took the event
    int ratio;                // N in use after it
    bool relock;              // settling to 0.5% of the target judged from the edge
    double relock_s = 0;      // unsettled when f(k) never stays within 0.5%
    double clk_en_low_s = 0;  // reference cycles with clk_en low in the phase
    bool lock_held = true;    // lock high at every edge of the phase
    bool lol = false;         // lol high at any edge of it
    ClockFigures clock;
};

enum class Kind {
    level_change,
    stale_supply,
    stale_temperature,
    supply_drop,
    supply_return,
    active_ratio,
    other_ratio,
    mode_change,
    disable,
    out_of_reach
};

struct Outcome {
    Kind kind = Kind::level_change;
    int mode = -1;  // -1 where the scenario changes it
    std::string name;
    std::vector<Phase> phases;
    ClockFigures setup;  // from reset to the first event
    ClockFigures clock;  // the whole run
    std::vector<std::string> order;
    std::vector<int> unstored;  // N whose code was not stored before a change onto it
    std::string error;          // set when the scenario could not run

    const Phase* worst_relock() const;  // the slowest judged relock, or none
    double relock_s() const;            // 0 without a judged relock
    double clk_en_low_s() const;        // worst over the phases
};

// Level changes between every ordered pair of levels, on codes stored at the corner
Outcome level_changes(const Conditions& conditions, int mode, const std::vector<int>& ratios, int run_cycles);

// Codes stored with the supply drop below the corner's, which then returns
// over 1 us, and a change onto each of them
Outcome stale_supply(const Conditions& conditions, int mode, const std::vector<int>& ratios, double drop,
                     int run_cycles);

// Codes stored by the ring of another table (another temperature), written
// into the CODE words of a loop locked at the last level, and a change onto each
Outcome stale_table(const Conditions& conditions, int mode, const std::vector<int>& ratios, const Tuning& stored,
                    const std::string& label, int run_cycles);

// Lasting supply drops with a 1 ns edge, each held and then returned
Outcome supply_drops(const Conditions& conditions, int mode, int ratio, const std::vector<double>& drops,
                     int hold_cycles, int run_cycles);

// A drop that falls over fall_s, too slowly for the droop hold, held and then
// returned with a 1 ns edge
Outcome slow_drop(const Conditions& conditions, int mode, int ratio, double drop, double fall_s, int hold_cycles,
                  int run_cycles);

// Writes to the N of the level in use, locked and during a relock
Outcome active_ratio_writes(const Conditions& conditions, int mode, int run_cycles);

// A write to another level's N, then a change onto that level
Outcome other_ratio_writes(const Conditions& conditions, int mode, int run_cycles);

// Changes of mode, locked and during a relock, in both directions
Outcome mode_changes(const Conditions& conditions, int run_cycles);

// Disable, then enable again on the stored codes
Outcome disable_enable(const Conditions& conditions, int mode, int ratio, int off_cycles, int run_cycles);

// The ring drifts until the target lies 3% beyond the end of its range
// (top: above the highest code, else below the lowest), stays there and
// drifts back to 2% inside it
Outcome out_of_reach(const Conditions& conditions, int mode, bool top, int run_cycles);

// The ring drifts until its lowest code runs fast by excess at N = 16, stays
// there and drifts back to 2% inside its range
Outcome fast_floor(const Conditions& conditions, int mode, double excess, int hold_cycles, int run_cycles);

// Every transition scenario above in the given modes, reported one by one
struct Stored {
    const Tuning& tuning;
    std::string label;
};
std::vector<Outcome> transition_scenarios(const Conditions& conditions, const std::vector<int>& modes,
                                          const std::vector<Stored>& stored,
                                          const std::function<void(const Outcome&)>& report);

// Levels of the relock scenarios, odd N among them
extern const std::vector<int> relock_ratios;

// The start of the name of each phase in which a loop locked on a low supply
// sees it return with clk_en high
extern const char* const sag_return_phase;

}  // namespace valtic
