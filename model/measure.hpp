// Waveform measurements
#pragma once

#include <cstddef>
#include <istream>
#include <map>
#include <string>
#include <tuple>
#include <vector>

namespace valtic {

// Waveform table
struct Table {
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& time() const;
    const std::vector<double>& column(const std::string& name) const;
};

// Read an ngspice wrdata table written with wr_singlescale and wr_vecnames.
// Lines starting with '#' ahead of the header are skipped. Every fault
// throws std::runtime_error naming the source and line.
Table read_wrdata(const std::string& path);
Table read_wrdata(std::istream& in, const std::string& source);

// Edges
enum class Edge { rising, falling };

// A rising edge is armed once v falls below threshold - hysteresis/2 and
// counts once v reaches threshold + hysteresis/2. Its time is the first
// interpolated threshold crossing after arming.
std::vector<double> crossings(const std::vector<double>& t, const std::vector<double>& v,
                              double threshold, double hysteresis, Edge edge);

// Frequency
double phase(const std::vector<double>& osc_edges, double t);
std::vector<double> cycle_frequencies(const std::vector<double>& osc_edges,
                                      const std::vector<double>& ref_edges);
double mean_frequency(const std::vector<double>& osc_edges,
                      const std::vector<double>& ref_edges, std::size_t last);
double error_pct(double measured, double target);

// Response to a supply step
// A cycle runs from one oscillator edge to the next. The first full cycle
// after the step starts at the first edge at or after it, and cycle n is the
// nth from there. The reference is the mean of the given number of cycles
// that end at the last edge before the step, and the drift compares it with
// the mean of as many cycles just before those. Too few edges on either side
// throws.
struct DroopResponse {
    double before;      // Hz
    double after;       // Hz, cycle n
    double change_pct;  // 100 (after - before) / before
    double drift_pct;   // 100 (before - earlier) / earlier
    double after_end;   // s, end of cycle n
    std::size_t edges_before;
};

DroopResponse droop_response(const std::vector<double>& osc_edges, double step_time, int cycle, int before_cycles);

// Worst of a set
struct Extremes {
    double worst;
    std::size_t worst_index;
    double max;
    std::size_t max_index;
    double min;
    std::size_t min_index;
};

Extremes extremes(const std::vector<double>& values);

// Power
// The table's sign of the current drawn from the supply. ngspice gives a
// supply source's branch current as negative while it delivers power.
enum class Drawn { positive, negative };

double mean_power(const std::vector<double>& t, const std::vector<double>& v,
                  const std::vector<double>& i, double start, double end, Drawn drawn);

// Tuning points
// A point is (mode, band, fine, supply in mV). The deck prints one line a
// point, "tuning point MODE BAND FINE VDD SPAN", where SPAN is the time of
// the point's number of periods in seconds: its own where the list gives one
// (a fifth column, periods), else the given number. Every expected point must
// appear exactly once with a positive span; anything else throws.
using Point = std::tuple<int, int, int, int>;

std::vector<Point> read_point_list(std::istream& in, const std::string& source,
                                   std::map<Point, int>* periods = nullptr);
std::map<Point, double> read_points(std::istream& log, const std::string& source,
                                    const std::vector<Point>& expected, int periods,
                                    const std::map<Point, int>& own_periods = {});

}  // namespace valtic

namespace valtic {

// Step response agreement
// An f(k) table has the header k,t_start_ns,f_mhz and one row a reference
// cycle, k = 0 at the load edge. Rows may come in any order, and every fault
// (garbled row, repeated k, no rows) throws naming the source and line.
std::map<int, double> read_cycle_frequencies(std::istream& in, const std::string& source);

struct Agreement {
    double pct;        // 100 worst |model - transistors| / |f(0) - target|
    int worst_cycle;
    double worst_mhz;  // model minus transistors at the worst cycle
    double step_mhz;   // transistors' f(0) minus the target
};

// Compare cycles 0 to cycles - 1, which both tables must hold.
Agreement step_agreement(const std::map<int, double>& transistors, const std::map<int, double>& model,
                         double target_mhz, int cycles);

}  // namespace valtic

namespace valtic {

// Fine DAC nonlinearity
// A frequency table has the header mode,band,fine,vdd,f_mhz, as the points
// command writes it. A point given twice, a garbled row or no rows throws,
// naming the source and line.
std::map<Point, double> read_frequency_table(std::istream& in, const std::string& source);

// The step from code to code + 1 in one band, in LSB of that band: its rise
// over the band's mean step (f(63) - f(0)) / 63, less one.
struct FineStep {
    int mode;
    int band;
    int code;
    double step;
    double mean_step;
    double dnl;
};

// Every step whose two codes the table holds at the given supply (mV), in
// mode, band and code order. A band with a step must hold fine 0 and 63 at
// that supply and rise from one to the other, or it throws.
std::vector<FineStep> fine_steps(const std::map<Point, double>& table, int millivolts);

}  // namespace valtic

namespace valtic {

// Clock gate
// clk_out must not move while en is low, nor from a number of ring periods
// after each fall of clk_en until clk_en rises again (from the start of the
// record where clk_en starts low). Every level is read at one threshold with
// hysteresis, and an edge of clk_out is a crossing of either sense. The ring
// period at a fall is the mean of the last periods (at most four) of the ring
// clock before it, and a fall with fewer than two ring edges before it
// throws. Where clk_out is above the threshold as en falls, its first edge
// after that fall clears it: when that edge falls within one ring period it is
// kept apart and not counted. An enabled window runs from each rise of clk_en
// with en high to the next fall of either, or the end of the record, and
// carries the ring period at its end.
struct GateEdge {
    double time;
    bool rising;
};

struct GateWindow {
    double start;
    double end;
    std::size_t edges;
    double ring_period;
};

struct GateCount {
    std::vector<GateEdge> stray;
    std::vector<GateEdge> cleared;
    std::vector<GateWindow> enabled;
};

GateCount gate_edges(const std::vector<double>& t, const std::vector<double>& out, const std::vector<double>& en,
                     const std::vector<double>& clk_en, const std::vector<double>& ring, double threshold,
                     double hysteresis, double cycles);

}  // namespace valtic
