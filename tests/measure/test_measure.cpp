// Measurement tests
#include "checks.hpp"
#include "measure.hpp"

#include <sys/wait.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <random>
#include <sstream>
#include <string>
#include <vector>

namespace fs = std::filesystem;
using namespace checks;
using valtic::Edge;

const double pi = std::acos(-1.0);

namespace {

// Piecewise-linear waveform from its corners
double corner_value(const std::vector<std::pair<double, double>>& corners, double t)
{
    if (t <= corners.front().first)
        return corners.front().second;
    for (std::size_t j = 1; j < corners.size(); ++j)
        if (t <= corners[j].first) {
            const auto [t0, v0] = corners[j - 1];
            const auto [t1, v1] = corners[j];
            return t1 == t0 ? v1 : v0 + (v1 - v0) * (t - t0) / (t1 - t0);
        }
    return corners.back().second;
}

// Trapezoid clock rising through mid-swing at each given time
std::vector<std::pair<double, double>> clock_corners(const std::vector<double>& rising,
                                                     double high_fraction, double ramp,
                                                     double swing)
{
    std::vector<std::pair<double, double>> corners{{0.0, 0.0}};
    for (std::size_t i = 0; i + 1 < rising.size(); ++i) {
        const double fall = rising[i] + high_fraction * (rising[i + 1] - rising[i]);
        corners.push_back({rising[i] - ramp / 2, 0.0});
        corners.push_back({rising[i] + ramp / 2, swing});
        corners.push_back({fall - ramp / 2, swing});
        corners.push_back({fall + ramp / 2, 0.0});
    }
    return corners;
}

// Reference crossings every 40 ns (25 MHz)
std::vector<double> reference_times(double first, double end)
{
    std::vector<double> times;
    for (double t = first; t < end + 40e-9; t += 40e-9)
        times.push_back(t);
    return times;
}

// Oscillator crossings for a frequency step at crossing n_step
std::vector<double> stepped_times(double first, double f1, double f2, int n_step, double end)
{
    std::vector<double> times;
    for (int i = 0;; ++i) {
        const double t = i <= n_step ? first + i / f1 : first + n_step / f1 + (i - n_step) / f2;
        times.push_back(t);
        if (t > end)
            return times;
    }
}

double stepped_phase(double t, double first, double f1, double f2, int n_step)
{
    const double switch_time = first + n_step / f1;
    return t <= switch_time ? (t - first) * f1 : n_step + (t - switch_time) * f2;
}

void write_table(const fs::path& path, const std::vector<std::string>& names,
                 const std::vector<std::vector<double>>& rows, const std::string& first_line = "")
{
    std::ofstream out(path);
    if (!first_line.empty())
        out << first_line << "\n";
    for (const auto& name : names) {
        char field[64];
        std::snprintf(field, sizeof field, " %-15s", name.c_str());
        out << field;
    }
    out << "\n";
    for (const auto& row : rows) {
        for (double value : row) {
            char field[64];
            std::snprintf(field, sizeof field, "% .8e ", value);
            out << field;
        }
        out << "\n";
    }
}

// Committed loop case: a ring started at 12.3 ns stepping from 776 to 797 MHz
const double case_first = 12.3e-9;
const double case_f1 = 776e6;
const double case_f2 = 797e6;
const int case_step = 50;
const double case_end = 135e-9;

double case_current(double t)
{
    return -(2.0e-3 + 1.0e-3 * t / case_end);
}

void write_case(const fs::path& path)
{
    const auto osc = clock_corners(stepped_times(case_first, case_f1, case_f2, case_step, case_end),
                                   0.5, 0.1e-9, 1.8);
    const auto ref = clock_corners(reference_times(10.25e-9, case_end), 0.5, 0.5e-9, 1.8);

    // Sample at every corner, repeating one breakpoint as ngspice does
    std::vector<double> times{0.0, case_end};
    for (const auto& corner : osc)
        times.push_back(corner.first);
    for (const auto& corner : ref)
        times.push_back(corner.first);
    std::sort(times.begin(), times.end());
    times.erase(std::unique(times.begin(), times.end()), times.end());
    auto breakpoint = std::find_if(times.begin(), times.end(), [](double t) { return t > 49.99e-9; });
    times.insert(breakpoint, *breakpoint);

    std::vector<std::vector<double>> rows;
    for (double t : times)
        if (t >= 0 && t <= case_end)
            rows.push_back({t, corner_value(osc, t), corner_value(ref, t), 1.8, case_current(t)});
    write_table(path, {"time", "v(osc)", "v(ref)", "v(vdd)", "i(vdd)"}, rows,
                "# Written by tests/measure/test_measure.cpp (make -C model case), do not edit");
}

// Run the tool, collecting its figures
struct Run {
    int status = -1;
    std::map<std::string, double> figures;
    std::vector<std::string> stray;
    std::string error;
};

Run run_tool(const std::string& tool, const std::string& arguments, const fs::path& folder)
{
    const fs::path out = folder / "tool.out";
    const fs::path err = folder / "tool.err";
    const std::string command =
        "'" + tool + "' " + arguments + " > '" + out.string() + "' 2> '" + err.string() + "'";
    Run run;
    const int code = std::system(command.c_str());
    run.status = WIFEXITED(code) ? WEXITSTATUS(code) : -1;

    std::ifstream lines(out);
    for (std::string line; std::getline(lines, line);) {
        const auto equals = line.find(" = ");
        if (equals == std::string::npos)
            continue;
        const std::string name = line.substr(0, equals);
        if (name == "freq_err_pct" || name == "freq_mean_mhz" || name == "power_mw" ||
            name == "ref_cycles" || name == "step_agree_pct" || name == "agree_worst_cycle" ||
            name == "agree_worst_mhz" || name == "agree_step_mhz" || name == "before_mhz" || name == "after_mhz" ||
            name == "change_pct" || name == "drift_pct" || name == "after_end_ns" || name == "edges_before" ||
            name.rfind("fine_dnl_", 0) == 0 || name == "stray_edges" || name == "cleared_edges" ||
            name == "enabled_windows" || name == "least_enabled_edges")
            run.figures[name] = std::atof(line.c_str() + equals + 3);
        else
            run.stray.push_back(line);
    }
    std::ifstream errors(err);
    std::getline(errors, run.error, '\0');
    return run;
}

std::vector<std::vector<std::string>> read_csv(const fs::path& path)
{
    std::vector<std::vector<std::string>> rows;
    std::ifstream in(path);
    for (std::string line; std::getline(in, line);) {
        std::vector<std::string> fields;
        std::istringstream parts(line);
        for (std::string field; std::getline(parts, field, ',');)
            fields.push_back(field);
        rows.push_back(fields);
    }
    return rows;
}

void test_sine()
{
    std::cout << "sampled sine at 800 MHz\n";
    const double f = 800e6;
    const double offset = 0.3;
    const double step = 0.0437e-9;
    const auto ref_corners = clock_corners(reference_times(10.25e-9, 300e-9), 0.25, 0.5e-9, 1.8);
    std::vector<double> t, osc, ref;
    for (double time = 0; time <= 300e-9; time += step) {
        t.push_back(time);
        osc.push_back(0.9 + 0.9 * std::sin(2 * pi * (f * time + offset)));
        ref.push_back(corner_value(ref_corners, time));
    }

    // Check edge times and direction
    const auto rising = valtic::crossings(t, osc, 0.9, 0.1, Edge::rising);
    const auto falling = valtic::crossings(t, osc, 0.9, 0.1, Edge::falling);
    check(std::abs(rising.at(0) - (1 - offset) / f) < 1e-12, "first rising edge of the sine",
          show(rising.at(0), (1 - offset) / f));
    check(std::abs(falling.at(0) - (0.5 - offset) / f) < 1e-12, "first falling edge of the sine",
          show(falling.at(0), (0.5 - offset) / f));
    check(rising.size() == 240, "rising edge count of the sine", std::to_string(rising.size()));
    const auto ref_edges = valtic::crossings(t, ref, 0.9, 0.18, Edge::rising);
    check(ref_edges.size() == 8 && near(ref_edges[0], 10.25e-9, 1e-6) && near(ref_edges[7], 290.25e-9, 1e-6),
          "reference rising edges");

    // Check frequency per cycle and the mean
    const auto frequency = valtic::cycle_frequencies(rising, ref_edges);
    double worst = 0;
    for (double value : frequency)
        worst = std::max(worst, std::abs(value / f - 1));
    check(frequency.size() == 7 && worst < 1e-4, "f(k) of the sine", "worst relative " + std::to_string(worst));
    check_near(valtic::mean_frequency(rising, ref_edges, 4), f, 1e-4, "mean of the sine");
    check_near(valtic::phase(rising, rising[5]), 5, 1e-12, "phase at an edge");
}

void test_step()
{
    std::cout << "square wave stepping from 800 to 760 MHz\n";
    const double f1 = 800e6;
    const double f2 = 760e6;
    const int n_step = 100;
    const double first = 0.61e-9;
    const auto osc_corners = clock_corners(stepped_times(first, f1, f2, n_step, 300e-9), 0.5, 0.1e-9, 1.8);
    const auto ref_corners = clock_corners(reference_times(10.25e-9, 300e-9), 0.5, 0.5e-9, 1.8);
    std::vector<double> t, osc, ref;
    for (double time = 0; time <= 300e-9; time += 0.013e-9) {
        t.push_back(time);
        osc.push_back(corner_value(osc_corners, time));
        ref.push_back(corner_value(ref_corners, time));
    }
    const auto osc_edges = valtic::crossings(t, osc, 0.9, 0.18, Edge::rising);
    const auto ref_edges = valtic::crossings(t, ref, 0.9, 0.18, Edge::rising);
    const auto frequency = valtic::cycle_frequencies(osc_edges, ref_edges);

    // Compare each cycle with the stepped phase
    bool all = frequency.size() == ref_edges.size() - 1;
    std::string detail;
    for (std::size_t k = 0; all && k < frequency.size(); ++k) {
        const double expected = (stepped_phase(ref_edges[k + 1], first, f1, f2, n_step) -
                                 stepped_phase(ref_edges[k], first, f1, f2, n_step)) /
                                (ref_edges[k + 1] - ref_edges[k]);
        if (!near(frequency[k], expected, 1e-4)) {
            all = false;
            detail = "cycle " + std::to_string(k) + ": " + show(frequency[k], expected);
        }
    }
    check(all, "f(k) across the step", detail);
    check(near(frequency.at(1), f1, 1e-4) && !near(frequency.at(2), f1, 1e-3) &&
              !near(frequency.at(2), f2, 1e-3) && near(frequency.at(3), f2, 1e-4),
          "step shows in the cycle that holds it",
          show(frequency.at(1), f1) + "; " + show(frequency.at(3), f2));
    check_near(valtic::mean_frequency(osc_edges, ref_edges, 3), f2, 1e-4, "mean after the step");
}

void test_error()
{
    std::cout << "error against the target\n";
    check_near(valtic::error_pct(808e6, 800e6), 1.0, 1e-12, "error above the target is positive");
    check_near(valtic::error_pct(792e6, 800e6), -1.0, 1e-12, "error below the target is negative");
}

void test_hysteresis()
{
    std::cout << "noisy slow edges\n";
    std::mt19937 random(1);
    std::vector<double> t, up, down;
    for (int j = 0; j <= 1000; ++j) {
        const double noise = 0.05 * (2.0 * random() / 4294967295.0 - 1);
        t.push_back(j * 0.1e-9);
        up.push_back(1.8 * j / 1000.0 + noise);
        down.push_back(1.8 - 1.8 * j / 1000.0 + noise);
    }
    const auto rising = valtic::crossings(t, up, 0.9, 0.2, Edge::rising);
    check(rising.size() == 1 && std::abs(rising[0] - 50e-9) < 3e-9, "one rising crossing",
          std::to_string(rising.size()) + " crossings");
    const auto falling = valtic::crossings(t, down, 0.9, 0.2, Edge::falling);
    check(falling.size() == 1 && std::abs(falling[0] - 50e-9) < 3e-9, "one falling crossing",
          std::to_string(falling.size()) + " crossings");
    check(valtic::crossings(t, down, 0.9, 0.2, Edge::rising).empty(), "no rising crossing on a falling edge");
    check(valtic::crossings(t, up, 0.9, 0.0, Edge::rising).size() > 1, "noise gives chatter without hysteresis");
}

void test_extremes()
{
    std::cout << "worst of a set\n";
    const std::vector<double> forward{0.3, -0.9, 0.5, 0.7};
    const std::vector<double> backward(forward.rbegin(), forward.rend());
    const auto a = valtic::extremes(forward);
    const auto b = valtic::extremes(backward);
    check(a.worst == -0.9 && b.worst == -0.9, "same worst in both orders");
    check(a.worst_index == 1 && b.worst_index == 2, "worst index follows the order");
    check(a.max == 0.7 && b.max == 0.7 && forward[a.max_index] == 0.7 && backward[b.max_index] == 0.7,
          "maximum in both orders");
    check(a.min == -0.9 && b.min == -0.9 && a.min_index == 1 && b.min_index == 2, "minimum in both orders");
    check_throws([] { valtic::extremes({}); }, "empty", "empty set refused");
}

void test_power()
{
    std::cout << "average power\n";
    const std::vector<double> t{0, 1e-9, 3e-9, 4e-9, 7e-9, 10e-9};
    std::vector<double> v, drawn_negative, drawn_positive, ramp;
    for (double time : t) {
        v.push_back(1.8);
        drawn_negative.push_back(-1e-3);
        drawn_positive.push_back(1e-3);
        ramp.push_back(-(1e-3 + 1e-3 * time / 10e-9));
    }
    using valtic::Drawn;
    check_near(valtic::mean_power(t, v, drawn_negative, 2.5e-9, 7.5e-9, Drawn::negative), 1.8e-3, 1e-12,
               "constant, ngspice sign");
    check_near(valtic::mean_power(t, v, drawn_positive, 2.5e-9, 7.5e-9, Drawn::positive), 1.8e-3, 1e-12,
               "constant, drawn current positive");
    check_near(valtic::mean_power(t, v, drawn_negative, 2.5e-9, 7.5e-9, Drawn::positive), -1.8e-3, 1e-12,
               "sign follows the caller");
    check_near(valtic::mean_power(t, v, ramp, 2.5e-9, 7.5e-9, Drawn::negative), 1.8 * 1.5e-3, 1e-12,
               "ramp over a window between samples");
    check_near(valtic::mean_power(t, v, ramp, 0, 10e-9, Drawn::negative), 1.8 * 1.5e-3, 1e-12,
               "ramp over the whole table");
    check_throws([&] { valtic::mean_power(t, v, ramp, 5e-9, 11e-9, Drawn::negative); }, "outside",
                 "window past the table refused");
}

void test_bad_input(const fs::path& folder)
{
    std::cout << "bad input\n";
    const std::string header = " time            v(osc)          v(ref)\n";
    auto table_with = [&](const std::string& name, const std::string& body) {
        const fs::path path = folder / name;
        std::ofstream(path) << body;
        return path.string();
    };

    check_throws([&] { valtic::read_wrdata((folder / "absent.txt").string()); }, "cannot open",
                 "missing file");
    const auto empty = table_with("empty.txt", "");
    check_throws([&] { valtic::read_wrdata(empty); }, "empty file", "empty file");
    const auto bare = table_with("bare.txt", header);
    check_throws([&] { valtic::read_wrdata(bare); }, "no data rows", "header without rows");
    const auto nameless = table_with("nameless.txt", " 0.0 1.0 2.0\n 1.0 1.0 2.0\n");
    check_throws([&] { valtic::read_wrdata(nameless); }, "wr_vecnames", "table without names");
    const auto repeated = table_with("repeated.txt", " time v(osc) time v(ref)\n 0 1 0 2\n");
    check_throws([&] { valtic::read_wrdata(repeated); }, "wr_singlescale", "repeated time column");
    const auto garbled = table_with("garbled.txt", header + " 0.0 1.0 2.0\n 1.0e-9 0.5x 2.0\n");
    check_throws([&] { valtic::read_wrdata(garbled); }, ":3: unparsable number '0.5x'", "garbled row");
    const auto short_row = table_with("short.txt", header + " 0.0 1.0 2.0\n 1.0e-9 0.5\n");
    check_throws([&] { valtic::read_wrdata(short_row); }, "2 fields, 3 expected", "wrong field count");
    const auto backward = table_with("backward.txt", header + " 0.0 1 2\n 2e-9 1 2\n 1e-9 1 2\n");
    check_throws([&] { valtic::read_wrdata(backward); }, "time decreases", "decreasing time");

    // Accept a repeated breakpoint and find columns by name
    const auto repeat = table_with("repeat.txt", header + " 0.0 1 2\n 1e-9 1 2\n 1e-9 1 2\n 2e-9 3 4\n");
    try {
        const auto table = valtic::read_wrdata(repeat);
        check(table.time().size() == 4 && table.column("v(ref)").back() == 4, "repeated time point accepted");
        check_throws([&] { table.column("v(out)"); }, "no column v(out)", "missing column");
    } catch (const std::exception& error) {
        check(false, "repeated time point accepted", error.what());
    }

    // Refuse cycles outside the oscillator's edges
    const std::vector<double> osc{1e-9, 2e-9, 3e-9, 4e-9};
    check_throws([&] { valtic::cycle_frequencies(osc, {0.5e-9, 2.5e-9}); }, "outside",
                 "reference edge before the oscillator");
    check_throws([&] { valtic::cycle_frequencies(osc, {2.5e-9, 4.5e-9}); }, "outside",
                 "reference edge after the oscillator");
    check_throws([&] { valtic::mean_frequency(osc, {1.5e-9, 2.5e-9, 3.5e-9}, 3); }, "4 needed",
                 "too few reference edges");
    check_throws([&] { valtic::mean_frequency({1e-9, 4e-9}, {2e-9, 3e-9}, 1); }, "no oscillator edge",
                 "window without an oscillator edge");
}

void test_tool_sine(const std::string& tool, const fs::path& folder)
{
    std::cout << "tool on a written sine table\n";
    const double f = 804e6;
    const auto ref_corners = clock_corners(reference_times(3.25e-9, 205e-9), 0.5, 0.5e-9, 1.8);
    std::vector<std::vector<double>> rows;
    for (double time = 0; time <= 205e-9; time += 0.05e-9)
        rows.push_back({time, 0.9 + 0.9 * std::sin(2 * pi * (f * time + 0.1)), corner_value(ref_corners, time),
                        1.8, -2.5e-3});
    const fs::path wave = folder / "sine.txt";
    write_table(wave, {"time", "v(clk)", "v(ref)", "v(vdd)", "i(vdd)"}, rows);
    const fs::path fk = folder / "sine_fk.csv";
    const std::string columns = " --osc 'v(clk)' --ref 'v(ref)' --supply-v 'v(vdd)' --supply-i 'i(vdd)'";

    auto run = run_tool(tool, "loop --wave '" + wave.string() + "'" + columns +
                                        " --target-mhz 800 --last 4 --fk '" + fk.string() + "'", folder);
    check(run.status == 0, "tool exits cleanly", run.error);
    check(run.figures.size() == 4 && run.stray.empty(), "tool prints exactly its four figures");
    check_near(run.figures["freq_mean_mhz"], 804, 1e-4, "tool mean frequency");
    check_near(run.figures["freq_err_pct"], 0.5, 1e-3, "tool error above the target");
    check_near(run.figures["power_mw"], 4.5, 1e-6, "tool power");
    check(run.figures["ref_cycles"] == 5, "tool reference cycles");
    const auto csv = read_csv(fk);
    check(csv.size() == 6 && csv[0] == std::vector<std::string>{"k", "t_start_ns", "f_mhz"} &&
              csv[1].at(0) == "0" && near(std::atof(csv[1].at(1).c_str()), 3.25, 1e-6) &&
              near(std::atof(csv[5].at(2).c_str()), 804, 1e-4),
          "tool f(k) file");

    // Refuse bad requests
    auto refused = [&](const std::string& arguments, const std::string& words, const std::string& name) {
        const auto bad = run_tool(tool, arguments, folder);
        check(bad.status != 0 && bad.figures.empty() && bad.error.find(words) != std::string::npos, name,
              bad.error);
    };
    const std::string good = "loop --wave '" + wave.string() + "'" + columns + " --target-mhz 800";
    refused(good + " --last 32", "33 needed", "tool refuses too few reference edges");
    refused("loop --wave '" + (folder / "absent.txt").string() + "'" + columns + " --target-mhz 800 --last 4",
            "cannot open", "tool refuses a missing file");
    refused(good + " --last 4 --osc 'v(out)'", "no column v(out)", "tool refuses a missing column");
    refused(good + " --last 4 --drawn-current positive", "negative", "tool refuses a reversed current");
    refused(good + " --last 4 --threshold-osc 2.5", "oscillator edges", "tool refuses a still oscillator");
    refused("loop --wave '" + wave.string() + "' --target-mhz 800 --last 4", "missing option",
            "tool refuses a missing option");
}

void test_tool_case(const std::string& tool, const fs::path& cases, const fs::path& folder)
{
    std::cout << "tool on the committed loop case\n";
    const fs::path wave = cases / "loop_case.txt";
    const fs::path fk = folder / "case_fk.csv";
    auto run = run_tool(tool, "loop --wave '" + wave.string() +
                                        "' --osc 'v(osc)' --ref 'v(ref)' --supply-v 'v(vdd)' --supply-i 'i(vdd)'"
                                        " --target-mhz 800 --last 2 --fk '" + fk.string() + "'", folder);
    check(run.status == 0, "case exits cleanly", run.error);

    // Expect the reference edge at 10.25 ns, before the ring starts, to be left out
    auto phase = [](double t) { return stepped_phase(t, case_first, case_f1, case_f2, case_step); };
    const double mean = (phase(130.25e-9) - phase(50.25e-9)) / 80e-9;
    const double first_cycle = (phase(90.25e-9) - phase(50.25e-9)) / 40e-9;
    const double power = 1.8 * -case_current((50.25e-9 + 130.25e-9) / 2);
    check_near(run.figures["freq_mean_mhz"], mean * 1e-6, 1e-6, "case mean frequency");
    check_near(run.figures["freq_err_pct"], 100 * (800e6 - mean) / 800e6, 1e-4, "case error below the target");
    check_near(run.figures["power_mw"], power * 1e3, 1e-6, "case power over the last cycles");
    check(run.figures["ref_cycles"] == 2, "case reference cycles");
    const auto csv = read_csv(fk);
    check(csv.size() == 3 && csv[1].at(0) == "1" && csv[2].at(0) == "2" &&
              near(std::atof(csv[1].at(1).c_str()), 50.25, 1e-6) &&
              near(std::atof(csv[1].at(2).c_str()), first_cycle * 1e-6, 1e-6) &&
              near(std::atof(csv[2].at(2).c_str()), case_f2 * 1e-6, 1e-6),
          "case f(k) file");
}

void test_points(const std::string& tool, const fs::path& folder)
{
    std::cout << "tuning points\n";
    const std::string list_text = "mode,band,fine,vdd\n1,5,32,1.8\n0,15,63,1.71\n1,0,0,1.89\n";
    std::istringstream list_in(list_text);
    const auto expected = valtic::read_point_list(list_in, "list");
    check(expected.size() == 3 && expected[1] == valtic::Point{0, 15, 63, 1710}, "point list read");

    // Known answers: 4 periods of 800 MHz and of 1250 MHz, lines in either order
    const std::string good = "noise line\ntuning point 0 15 63 1.71 3.2e-09\n"
                             "tuning point 1 5 32 1.8 5e-09\ntuning point 1 0 0 1.89 1.0e-08\n";
    std::istringstream log_in(good);
    const auto found = valtic::read_points(log_in, "log", expected, 4);
    check_near(found.at({1, 5, 32, 1800}), 800e6, 1e-12, "point at 800 MHz");
    check_near(found.at({0, 15, 63, 1710}), 1250e6, 1e-12, "point at 1250 MHz");
    check_near(found.at({1, 0, 0, 1890}), 400e6, 1e-12, "point at 400 MHz");
    std::istringstream log_two(good);
    check_near(valtic::read_points(log_two, "log", expected, 2).at({1, 5, 32, 1800}), 400e6, 1e-12,
               "periods scale the frequency");

    // Refuse garbled, missing, doubled and stray points
    auto refused = [&](const std::string& text, const std::string& words, const std::string& name) {
        std::istringstream in(text);
        check_throws([&] { valtic::read_points(in, "log", expected, 4); }, words, name);
    };
    refused("tuning point 1 5 32 1.8 5e-09\ntuning point 1 0 0 1.89 1e-08\n", "1 points gave no frequency",
            "missing point");
    refused(good + "tuning point 1 5 32 1.8 5e-09\n", "printed twice", "doubled point");
    refused(good + "tuning point 1 5 33 1.8 5e-09\n", "not asked for", "stray point");
    refused("tuning point 1 5 32 1.8 span5\n", "garbled", "garbled span");
    refused("tuning point 1 5 32 1.8\n", "garbled", "short point line");
    refused("tuning point 1 16 32 1.8 5e-09\n", "garbled", "band out of range");
    refused("tuning point 1 5 32 1.8 -5e-09\n", "not positive", "negative span");
    std::istringstream bad_list("mode,band,fine\n1,5,32\n");
    check_throws([&] { valtic::read_point_list(bad_list, "list"); }, "header", "list without supply column");
    std::istringstream doubled_list("mode,band,fine,vdd\n1,5,32,1.8\n1,5,32,1.8\n");
    check_throws([&] { valtic::read_point_list(doubled_list, "list"); }, "twice", "list with a doubled point");

    // A point's own periods: 8 periods in 10 ns is 800 MHz, where the default 4 would give 400
    std::map<valtic::Point, int> own;
    std::istringstream own_list("mode,band,fine,vdd,periods\n1,5,32,1.8,8\n1,0,0,1.89,2\n");
    const auto own_expected = valtic::read_point_list(own_list, "list", &own);
    check(own_expected.size() == 2 && own.size() == 2 && own.at({1, 5, 32, 1800}) == 8, "list with periods read");
    std::istringstream own_log("tuning point 1 0 0 1.89 5e-09\ntuning point 1 5 32 1.8 1e-08\n");
    const auto own_found = valtic::read_points(own_log, "log", own_expected, 4, own);
    check_near(own_found.at({1, 5, 32, 1800}), 800e6, 1e-12, "a point's own periods, more than the default");
    check_near(own_found.at({1, 0, 0, 1890}), 400e6, 1e-12, "a point's own periods, fewer than the default");
    for (const std::string row : {"1,5,32,1.8,0", "1,5,32,1.8,x", "1,5,32,1.8", "1,5,32,1.8,8,1"}) {
        std::istringstream bad("mode,band,fine,vdd,periods\n" + row + "\n");
        check_throws([&] { valtic::read_point_list(bad, "list", &own); }, "not a point", "periods row " + row);
    }

    // Write the table through the tool
    const fs::path list = folder / "points.csv";
    const fs::path log = folder / "points.log";
    const fs::path table = folder / "table.csv";
    std::ofstream(list) << list_text;
    std::ofstream(log) << good;
    const auto run = run_tool(tool, "points --log '" + log.string() + "' --list '" + list.string() +
                                        "' --periods 4 --csv '" + table.string() + "'", folder);
    const auto csv = read_csv(table);
    check(run.status == 0 && csv.size() == 4 &&
              csv[0] == std::vector<std::string>{"mode", "band", "fine", "vdd", "f_mhz"} &&
              csv[2].at(0) == "0" && csv[2].at(3) == "1.710" && near(std::atof(csv[2].at(4).c_str()), 1250, 1e-9),
          "tool writes the point table", run.error);
    std::ofstream(log) << "tuning point 1 5 32 1.8 5e-09\n";
    const auto short_run = run_tool(tool, "points --log '" + log.string() + "' --list '" + list.string() +
                                              "' --periods 4 --csv '" + table.string() + "'", folder);
    check(short_run.status != 0 && short_run.error.find("gave no frequency") != std::string::npos,
          "tool fails on a missing point", short_run.error);
}


// f(k) table text for cycles 0 to count - 1
std::string cycle_text(const std::function<double(int)>& frequency, int count)
{
    std::string text = "k,t_start_ns,f_mhz\n";
    char row[96];
    for (int k = 0; k < count; ++k) {
        std::snprintf(row, sizeof row, "%d,%.3f,%.6f\n", k, 32 + 40.0 * k, frequency(k));
        text += row;
    }
    return text;
}

std::map<int, double> cycles_from(const std::string& text)
{
    std::istringstream in(text);
    return valtic::read_cycle_frequencies(in, "table");
}

void test_agree(const std::string& tool, const fs::path& folder)
{
    std::cout << "step agreement\n";

    // Known answer: a 72 MHz step from below, the model 3.6 MHz high at cycle 3
    const auto settle = [](int k) { return 800 - 72 * std::exp(-k / 5.0); };
    const auto transistors = cycles_from(cycle_text(settle, 48));
    auto model_values = transistors;
    model_values[3] += 3.6;
    model_values[40] += 50;
    auto result = valtic::step_agreement(transistors, model_values, 800, 32);
    check_near(result.pct, 5.0, 1e-6, "agreement of a known step");
    check(result.worst_cycle == 3, "worst cycle of a known step", std::to_string(result.worst_cycle));
    check_near(result.worst_mhz, 3.6, 1e-6, "model minus transistors keeps its sign");
    check_near(result.step_mhz, -72, 1e-6, "step from below is negative");

    // The same step from above gives the same share
    const auto above = cycles_from(cycle_text([](int k) { return 800 + 72 * std::exp(-k / 5.0); }, 32));
    auto above_model = above;
    above_model[3] -= 3.6;
    result = valtic::step_agreement(above, above_model, 800, 32);
    check_near(result.pct, 5.0, 1e-6, "agreement of a step from above");
    check_near(result.worst_mhz, -3.6, 1e-6, "model below the transistors is negative");

    // Unequal differences in both orders
    auto first = transistors;
    first[5] += 2;
    first[9] -= 3;
    result = valtic::step_agreement(transistors, first, 800, 32);
    check(result.worst_cycle == 9 && near(result.worst_mhz, -3, 1e-6), "larger later difference wins",
          show(result.worst_mhz, -3));
    auto second = transistors;
    second[5] -= 3;
    second[9] += 2;
    result = valtic::step_agreement(transistors, second, 800, 32);
    check(result.worst_cycle == 5 && near(result.worst_mhz, -3, 1e-6), "larger earlier difference wins",
          show(result.worst_mhz, -3));

    // Refuse garbled, doubled and missing cycles
    auto refused = [&](const std::string& text, const std::string& words, const std::string& name) {
        check_throws([&] { cycles_from(text); }, words, name);
    };
    refused("", "empty", "empty table");
    refused("k,f_mhz\n0,728\n", "header", "table without start column");
    refused("k,t_start_ns,f_mhz\n0,32,abc\n", "garbled", "garbled frequency");
    refused("k,t_start_ns,f_mhz\n0.5,32,728\n", "garbled", "fractional cycle");
    refused("k,t_start_ns,f_mhz\n0,32\n", "garbled", "short row");
    refused("k,t_start_ns,f_mhz\n0,32,728,1\n", "garbled", "long row");
    refused("k,t_start_ns,f_mhz\n0,32,-728\n", "not positive", "negative frequency");
    refused("k,t_start_ns,f_mhz\n0,32,728\n0,72,730\n", "twice", "doubled cycle");
    refused("k,t_start_ns,f_mhz\n", "no cycles", "table without rows");
    auto gap = transistors;
    gap.erase(7);
    check_throws([&] { valtic::step_agreement(gap, transistors, 800, 32); }, "no cycle 7",
                 "missing transistor cycle");
    const auto short_model = cycles_from(cycle_text(settle, 20));
    check_throws([&] { valtic::step_agreement(transistors, short_model, 800, 32); }, "model gives no cycle 20",
                 "model with too few cycles");
    const auto flat = cycles_from(cycle_text([](int) { return 800.0; }, 32));
    check_throws([&] { valtic::step_agreement(flat, flat, 800, 32); }, "no step", "run without a step");

    // Compare through the tool
    const fs::path ours = folder / "transistors.csv";
    const fs::path theirs = folder / "model.csv";
    std::ofstream(ours) << cycle_text(settle, 48);
    std::ofstream(theirs) << cycle_text([&](int k) { return settle(k) + (k == 3 ? 3.6 : 0.0); }, 32);
    const std::string arguments = "agree --transistors '" + ours.string() + "' --model '" + theirs.string() +
                                  "' --target-mhz 800 --cycles ";
    auto run = run_tool(tool, arguments + "32", folder);
    check(run.status == 0 && run.stray.empty() && near(run.figures["step_agree_pct"], 5.0, 1e-5) &&
              run.figures["agree_worst_cycle"] == 3 && near(run.figures["agree_worst_mhz"], 3.6, 1e-5),
          "tool compares a known step", run.error);
    run = run_tool(tool, arguments + "33", folder);
    check(run.status != 0 && run.error.find("model gives no cycle 32") != std::string::npos,
          "tool fails on too few model cycles", run.error);
    std::ofstream(theirs) << "k,t_start_ns,f_mhz\n0,32,728\n1,72\n";
    run = run_tool(tool, arguments + "1", folder);
    check(run.status != 0 && run.error.find("garbled") != std::string::npos, "tool fails on a garbled row",
          run.error);
    run = run_tool(tool, "agree --transistors '" + (folder / "none.csv").string() + "' --model '" +
                             theirs.string() + "' --target-mhz 800 --cycles 1", folder);
    check(run.status != 0 && run.error.find("cannot read") != std::string::npos, "tool fails on a missing table",
          run.error);
}

// Edges from a list of cycle frequencies, the first edge at start
std::vector<double> edges_of(double start, const std::vector<double>& frequencies)
{
    std::vector<double> edges{start};
    for (double f : frequencies)
        edges.push_back(edges.back() + 1 / f);
    return edges;
}

void test_droop()
{
    std::cout << "cycle after a supply step\n";

    // Ten cycles at 780 MHz, ten at 800, the cycle that holds the step, then
    // one frequency a cycle, so a cycle off by one reads another value
    std::vector<double> frequencies(10, 780e6);
    frequencies.insert(frequencies.end(), 10, 800e6);
    frequencies.push_back(795e6);
    for (double mhz : {790, 780, 770, 760, 750, 740})
        frequencies.push_back(mhz * 1e6);
    const auto edges = edges_of(3e-9, frequencies);
    const double step = edges[20] + 0.4 / 795e6;
    auto response = valtic::droop_response(edges, step, 4, 10);
    check_near(response.before, 800e6, 1e-9, "mean of the ten cycles before the step");
    check_near(response.after, 760e6, 1e-9, "fourth full cycle after the step");
    check_near(response.change_pct, -5.0, 1e-7, "fall of the fourth cycle is negative");
    check_near(response.drift_pct, 100 * (800.0 / 780 - 1), 1e-7, "drift over the cycles before");
    check(response.edges_before == 21, "edges before the step", std::to_string(response.edges_before));
    check_near(response.after_end, edges[25], 1e-12, "end of the fourth cycle");
    check_near(valtic::droop_response(edges, step, 1, 10).after, 790e6, 1e-9, "first full cycle after the step");
    check_near(valtic::droop_response(edges, step, 2, 5).before, 800e6, 1e-9, "five cycles before the step");
    check_near(valtic::droop_response(edges, step, 2, 5).after, 780e6, 1e-9, "second cycle after the step");

    // An edge at the step itself starts the first cycle after it
    check_near(valtic::droop_response(edges, edges[22], 4, 10).after, 750e6, 1e-9, "edge at the step counts as after");

    // A rise keeps its sign, and the reference takes every one of its cycles
    std::vector<double> rising(21, 760e6);
    rising[20] = 740e6;
    rising.insert(rising.end(), {770e6, 780e6, 790e6, 800e6, 810e6});
    const auto up_edges = edges_of(0, rising);
    const auto up = valtic::droop_response(up_edges, up_edges[21] + 0.1 / 770e6, 4, 10);
    check_near(up.before, 10 / (9 / 760e6 + 1 / 740e6), 1e-9, "reference mean holds its last cycle");
    check_near(up.change_pct, 100 * (810e6 / up.before - 1), 1e-9, "rise of the fourth cycle is positive");

    // Refuse too few edges and broken input
    check_throws([&] { valtic::droop_response(edges, edges[19] + 1e-12, 4, 10); }, "before the step",
                 "too few edges before the step");
    check_throws([&] { valtic::droop_response(edges, edges[24], 4, 10); }, "after the step",
                 "too few edges after the step");
    check_throws([&] { valtic::droop_response(edges, step, 0, 10); }, "at least 1", "cycle 0 refused");
    auto shuffled = edges;
    std::swap(shuffled[5], shuffled[6]);
    check_throws([&] { valtic::droop_response(shuffled, step, 4, 10); }, "do not increase", "edges out of order");
}

void test_tool_droop(const std::string& tool, const fs::path& folder)
{
    std::cout << "tool on a differential ring stepping from 800 to 760 MHz\n";
    const double f1 = 800e6, f2 = 760e6, step = 40.3e-9;
    std::vector<std::vector<double>> rows;
    for (double time = 0; time <= 60e-9; time += 0.005e-9) {
        const double phase = time < step ? f1 * time : f1 * step + f2 * (time - step);
        const double swing = 0.4 * std::sin(2 * pi * (phase + 0.2));
        rows.push_back({time, 0.6 + swing, 0.6 - swing});
    }
    const fs::path wave = folder / "droop.txt";
    write_table(wave, {"time", "v(outp)", "v(outn)"}, rows);
    const std::string base = "droop --wave '" + wave.string() + "' --osc 'v(outp)' --minus 'v(outn)'";
    auto run = run_tool(tool, base + " --step-ns 40.3", folder);
    check(run.status == 0 && run.stray.empty(), "tool times a differential step", run.error);
    check_near(run.figures["before_mhz"], 800, 1e-5, "tool mean before the step");
    check_near(run.figures["after_mhz"], 760, 1e-5, "tool fourth cycle after the step");
    check_near(run.figures["change_pct"], -5.0, 2e-4, "tool fall of the fourth cycle");
    check(std::abs(run.figures["drift_pct"]) < 1e-3, "tool drift of a steady ring");

    // The positive side alone crosses its mid-level at the same rate
    run = run_tool(tool, "droop --wave '" + wave.string() + "' --osc 'v(outp)' --threshold-osc 0.6 --step-ns 40.3",
                   folder);
    check(run.status == 0 && near(run.figures["change_pct"], -5.0, 2e-4), "tool on one side", run.error);

    auto refused = [&](const std::string& arguments, const std::string& words, const std::string& name) {
        const auto bad = run_tool(tool, arguments, folder);
        check(bad.status != 0 && bad.figures.empty() && bad.error.find(words) != std::string::npos, name,
              bad.error);
    };
    refused(base, "missing option --step-ns", "tool refuses a missing step time");
    refused(base + " --step-ns 12", "before the step", "tool refuses a step too early");
    refused(base + " --step-ns 58", "after the step", "tool refuses a step too late");
    refused(base + " --step-ns 40.3 --cycle 0", "at least 1", "tool refuses cycle 0");
    refused("droop --wave '" + wave.string() + "' --osc 'v(outp)' --minus 'v(out)' --step-ns 40.3", "no column",
            "tool refuses a missing column");
    std::ofstream(folder / "garbled.txt") << "time v(outp) v(outn)\n0 0.6 0.6\n1e-12 0.6 x\n";
    refused("droop --wave '" + (folder / "garbled.txt").string() + "' --osc 'v(outp)' --minus 'v(outn)' --step-ns 1",
            "unparsable", "tool refuses a garbled table");
}

// Frequency of a binary fine DAC whose bit weights are given in LSB, on the ring's 0.6 power
double dac_mhz(double base_mhz, double share, const std::vector<double>& weights, int code)
{
    double units = 0;
    for (int bit = 0; bit < 6; ++bit)
        if ((code >> bit) & 1)
            units += weights[bit];
    return base_mhz * std::pow(1 + share * units / 63, 0.6);
}

std::string dac_table(const std::map<valtic::Point, double>& points)
{
    std::ostringstream out;
    out << "mode,band,fine,vdd,f_mhz\n";
    for (const auto& [point, mhz] : points) {
        char row[96];
        std::snprintf(row, sizeof row, "%d,%d,%d,%.3f,%.6f\n", std::get<0>(point), std::get<1>(point),
                      std::get<2>(point), std::get<3>(point) / 1000.0, mhz);
        out << row;
    }
    return out.str();
}

void test_fine_steps()
{
    std::cout << "fine DAC steps from a frequency table\n";
    const std::vector<double> binary{1, 2, 4, 8, 16, 32};
    std::map<valtic::Point, double> table;
    for (int code = 0; code < 64; ++code)
        table[{1, 8, code, 1800}] = 2 * code + 600.0;
    for (int code : {0, 31, 32, 63}) {
        table[{0, 8, code, 1800}] = dac_mhz(640, 0.4, binary, code);
        table[{0, 8, code, 1710}] = dac_mhz(600, 0.4, {1, 2, 4, 8, 16, 20}, code);
    }

    // A straight line has no nonlinearity, and every step is listed in order
    auto steps = valtic::fine_steps(table, 1800);
    check(steps.size() == 64 && steps.front().mode == 0 && steps.front().code == 31 && steps[1].mode == 1 &&
              steps[1].code == 0 && steps.back().code == 62,
          "steps in mode, band and code order", std::to_string(steps.size()));
    double largest = 0;
    for (std::size_t j = 1; j < steps.size(); ++j)
        largest = std::max(largest, std::abs(steps[j].dnl));
    check(largest < 1e-12 && near(steps[1].mean_step, 2, 1e-12), "a straight band has no nonlinearity",
          std::to_string(largest));

    // The 0.6 power alone bends the steps by known amounts
    const double mean = (dac_mhz(640, 0.4, binary, 63) - dac_mhz(640, 0.4, binary, 0)) / 63;
    const double expected = (dac_mhz(640, 0.4, binary, 32) - dac_mhz(640, 0.4, binary, 31)) / mean - 1;
    check_near(steps[0].dnl, expected, 1e-9, "carry of a bent band");
    check(std::abs(steps[0].dnl) < 0.08, "bend alone stays within 0.08 LSB", std::to_string(steps[0].dnl));

    // Points at another supply are a table of their own
    steps = valtic::fine_steps(table, 1710);
    check(steps.size() == 1, "supply picks its own points", std::to_string(steps.size()));
    check(steps.at(0).dnl < -0.5, "short top bit gives a negative carry", std::to_string(steps.at(0).dnl));

    // Bits 4 and 5 swapped make the carry into 32 fall
    std::map<valtic::Point, double> swapped;
    for (int code : {0, 15, 16, 31, 32, 63})
        swapped[{1, 0, code, 1800}] = dac_mhz(300, 0.44, {1, 2, 4, 8, 32, 16}, code);
    steps = valtic::fine_steps(swapped, 1800);
    check(steps.size() == 2 && steps[0].code == 15 && steps[1].code == 31, "pairs of a swapped DAC");
    check(steps.size() == 2 && steps[1].dnl < -10 && steps[0].dnl > 10, "swapped bits give a falling carry",
          steps.size() == 2 ? std::to_string(steps[1].dnl) : "");

    // A band with steps needs both ends, rising
    auto short_band = table;
    short_band.erase({0, 8, 63, 1800});
    check_throws([&] { valtic::fine_steps(short_band, 1800); }, "lacks fine 0 or 63", "band without fine 63");
    auto falling = table;
    falling[{0, 8, 63, 1800}] = 100;
    check_throws([&] { valtic::fine_steps(falling, 1800); }, "does not rise", "band that falls");
    std::map<valtic::Point, double> ends{{{1, 3, 0, 1800}, 400.0}, {{1, 3, 63, 1800}, 500.0}};
    check(valtic::fine_steps(ends, 1800).empty(), "band ends alone give no step");
}

void test_frequency_table()
{
    std::cout << "frequency tables\n";
    std::istringstream good("mode,band,fine,vdd,f_mhz\n1,8,31,1.8,700.5\n\n0,0,0,1.71,275\n");
    const auto table = valtic::read_frequency_table(good, "good");
    check(table.size() == 2 && table.at({1, 8, 31, 1800}) == 700.5 && table.at({0, 0, 0, 1710}) == 275,
          "table read");
    auto refused = [](const std::string& text, const std::string& words, const std::string& name) {
        check_throws(
            [&] {
                std::istringstream in(text);
                valtic::read_frequency_table(in, "bad");
            },
            words, name);
    };
    refused("mode,band,fine,vdd\n1,8,31,1.8\n", "header", "wrong header refused");
    refused("mode,band,fine,vdd,f_mhz\n1,8,31,1.8,700\n1,8,31,1.8,701\n", "given twice", "repeated point refused");
    refused("mode,band,fine,vdd,f_mhz\n1,8,64,1.8,700\n", "garbled", "code 64 refused");
    refused("mode,band,fine,vdd,f_mhz\n1,8,3,1.8,-7\n", "garbled", "negative frequency refused");
    refused("mode,band,fine,vdd,f_mhz\n", "no rows", "empty table refused");
}

void test_tool_dnl(const std::string& tool, const fs::path& folder)
{
    std::cout << "tool on a fine DAC with a short top bit in fallback mode\n";
    std::map<valtic::Point, double> table;
    for (int code : {0, 1, 15, 16, 31, 32, 63}) {
        table[{1, 8, code, 1800}] = dac_mhz(650, 0.39, {1, 2, 4, 8, 16, 32}, code);
        table[{0, 8, code, 1800}] = dac_mhz(640, 0.39, {1, 2, 4, 8, 16, 31.4}, code);
    }
    for (int band : {0, 15})
        for (int code = 0; code < 64; code += 63)
            table[{0, band, code, 1800}] = 300.0 + 40 * band + code;
    const fs::path path = folder / "fine.csv";
    std::ofstream(path) << dac_table(table);

    const auto steps = valtic::fine_steps(table, 1800);
    double adaptive = 0, fallback = 0;
    for (const auto& step : steps)
        (step.mode == 1 ? adaptive : fallback) = std::min(step.mode == 1 ? adaptive : fallback, step.dnl);
    const fs::path csv_path = folder / "fine_steps.csv";
    auto run = run_tool(tool, "dnl --table '" + path.string() + "' --vdd 1.8 --csv '" + csv_path.string() + "'",
                        folder);
    check(run.status == 0 && run.stray.empty() && run.figures.size() == 4, "tool prints its four figures",
          run.error);
    check(std::abs(run.figures["fine_dnl_adaptive_lsb"] - adaptive) < 1e-4, "tool adaptive figure",
          show(run.figures["fine_dnl_adaptive_lsb"], adaptive));
    check(std::abs(run.figures["fine_dnl_fallback_lsb"] - fallback) < 1e-4, "tool fallback figure",
          show(run.figures["fine_dnl_fallback_lsb"], fallback));
    check(run.figures["fine_dnl_lsb"] == run.figures["fine_dnl_fallback_lsb"] && fallback < -0.5,
          "worst of both modes is the short bit", std::to_string(run.figures["fine_dnl_lsb"]));
    const auto csv = read_csv(csv_path);
    check(csv.size() == 7 && csv[0].size() == 6 && csv[0][5] == "dnl_lsb", "tool lists every step",
          std::to_string(csv.size()));

    auto refused = [&](const std::string& arguments, const std::string& words, const std::string& name) {
        const auto bad = run_tool(tool, arguments, folder);
        check(bad.status != 0 && bad.figures.empty() && bad.error.find(words) != std::string::npos, name,
              bad.error);
    };
    refused("dnl --table '" + path.string() + "'", "missing option --vdd", "tool refuses a missing supply");
    refused("dnl --table '" + path.string() + "' --vdd 1.71", "no fine step", "tool refuses a supply without steps");
    std::map<valtic::Point, double> one_mode;
    for (const auto& [point, mhz] : table)
        if (std::get<0>(point) == 1)
            one_mode[point] = mhz;
    std::ofstream(folder / "one_mode.csv") << dac_table(one_mode);
    refused("dnl --table '" + (folder / "one_mode.csv").string() + "' --vdd 1.8", "no fine step of mode 0",
            "tool refuses a table of one mode");
    refused("dnl --table '" + (folder / "none.csv").string() + "' --vdd 1.8", "cannot read",
            "tool refuses a missing table");
}


// Gate waveforms
// A 500 MHz ring from 10 ns, gated onto clk_out while a gate span is open.
// Levels switch in 20 ps, sampled every 10 ps.
struct GateWave {
    std::vector<double> t, out, en, clk_en, ring;
};

double square(double time, double from, double period)
{
    if (time < from)
        return 0.0;
    const double phase = std::fmod(time - from, period) / period;
    return phase < 0.5 ? 1.8 : 0.0;
}

GateWave gate_wave(const std::vector<std::pair<double, double>>& en_spans,
                   const std::vector<std::pair<double, double>>& clk_en_spans,
                   const std::vector<std::pair<double, double>>& out_spans, double end)
{
    auto high = [](const std::vector<std::pair<double, double>>& spans, double time) {
        for (const auto& [from, to] : spans)
            if (time >= from && time < to)
                return 1.8;
        return 0.0;
    };
    GateWave wave;
    for (double time = 0; time <= end; time += 10e-12) {
        wave.t.push_back(time);
        wave.en.push_back(high(en_spans, time));
        wave.clk_en.push_back(high(clk_en_spans, time));
        const double ring = square(time, 10e-9, 2e-9);
        wave.ring.push_back(ring);
        wave.out.push_back(high(out_spans, time) > 0 ? ring : 0.0);
    }
    return wave;
}

valtic::GateCount count_gate(const GateWave& wave)
{
    return valtic::gate_edges(wave.t, wave.out, wave.en, wave.clk_en, wave.ring, 0.9, 0.18, 4);
}

void test_gate()
{
    std::cout << "gate edges of a 500 MHz ring\n";

    // Clean episode: en at 12 ns, clk_en from 20 to 39.5 ns, pulses from 22 to 42 ns, en falls at 60 ns
    auto clean = count_gate(gate_wave({{12e-9, 60e-9}}, {{20e-9, 39.5e-9}}, {{22e-9, 42e-9}}, 80e-9));
    check(clean.stray.empty() && clean.cleared.empty(), "no stray edge in a clean episode",
          std::to_string(clean.stray.size()));
    check(clean.enabled.size() == 1 && clean.enabled[0].edges == 18,
          "enabled window holds its 9 pulses", clean.enabled.empty() ? "none" : std::to_string(clean.enabled[0].edges));
    check(clean.enabled.size() == 1 && near(clean.enabled[0].ring_period, 2e-9, 1e-6), "ring period at the window's end");

    // A pulse 3 cycles after clk_en falls is allowed, one after 4 cycles is not
    auto late = count_gate(gate_wave({{12e-9, 60e-9}}, {{20e-9, 40e-9}}, {{22e-9, 42e-9}, {46e-9, 47e-9}}, 80e-9));
    check(late.stray.empty(), "pulse within four ring cycles allowed", std::to_string(late.stray.size()));
    late = count_gate(gate_wave({{12e-9, 60e-9}}, {{20e-9, 40e-9}}, {{22e-9, 42e-9}, {50e-9, 51e-9}}, 80e-9));
    check(late.stray.size() == 2 && late.stray[0].rising && !late.stray[1].rising && near(late.stray[0].time, 50e-9, 1e-3),
          "pulse after four ring cycles counted twice", std::to_string(late.stray.size()));

    // Pulses after en rises again with clk_en low, as in the uncleared synchroniser
    auto passed_on = count_gate(gate_wave({{12e-9, 40e-9}, {50e-9, 80e-9}}, {{20e-9, 40e-9}},
                                          {{22e-9, 40e-9}, {60e-9, 64e-9}}, 80e-9));
    check(passed_on.stray.size() == 4, "two pulses after a new enable counted",
          std::to_string(passed_on.stray.size()));

    // clk_out high as en falls: its fall within one ring period clears it
    auto cleared = count_gate(gate_wave({{12e-9, 40.5e-9}}, {{20e-9, 40.5e-9}}, {{22e-9, 40.8e-9}}, 60e-9));
    check(cleared.stray.empty() && cleared.cleared.size() == 1 && !cleared.cleared[0].rising &&
              near(cleared.cleared[0].time, 40.8e-9, 1e-3),
          "falling edge that clears clk_out kept apart", std::to_string(cleared.stray.size()));

    // The same edge later than one ring period, and a held-high clk_out, are stray
    auto slow = count_gate(gate_wave({{12e-9, 40.5e-9}}, {{20e-9, 40.5e-9}},
                                     {{22e-9, 40.5e-9}, {40.5e-9, 41e-9}}, 60e-9));
    check(slow.stray.empty() && slow.cleared.size() == 1, "clock low in time is no stray edge");
    GateWave held = gate_wave({{12e-9, 40.5e-9}}, {{20e-9, 40.5e-9}}, {{22e-9, 40.5e-9}}, 60e-9);
    for (std::size_t j = 0; j < held.t.size(); ++j)
        if (held.t[j] >= 40e-9 && held.t[j] < 43e-9)
            held.out[j] = 1.8;
    auto stuck = count_gate(held);
    check(stuck.cleared.empty() && stuck.stray.size() == 1 && !stuck.stray[0].rising,
          "clock held high past one ring period is stray", std::to_string(stuck.stray.size()));

    // A dead clk_out gives an enabled window without edges
    auto dead = count_gate(gate_wave({{12e-9, 60e-9}}, {{20e-9, 40e-9}}, {}, 80e-9));
    check(dead.stray.empty() && dead.enabled.size() == 1 && dead.enabled[0].edges == 0, "dead clock shows no edges");

    // clk_en low from the start counts from the start, and a rise with en low opens no window
    auto early = count_gate(gate_wave({{0, 80e-9}}, {{20e-9, 40e-9}}, {{14e-9, 15e-9}, {22e-9, 42e-9}}, 80e-9));
    check(early.stray.size() == 2 && early.enabled.size() == 1, "pulse before the first clk_en counted",
          std::to_string(early.stray.size()));
    auto off = count_gate(gate_wave({{50e-9, 80e-9}}, {{20e-9, 40e-9}}, {}, 80e-9));
    check(off.enabled.empty(), "clk_en with en low opens no window");

    // A fall of clk_en before the ring runs has no period
    check_throws([] { count_gate(gate_wave({{2e-9, 30e-9}}, {{4e-9, 9e-9}}, {}, 30e-9)); }, "fewer than two ring edges",
                 "fall before the ring runs refused");
    GateWave cut = gate_wave({{12e-9, 60e-9}}, {{20e-9, 40e-9}}, {{22e-9, 42e-9}}, 80e-9);
    cut.ring.pop_back();
    check_throws([&] { count_gate(cut); }, "differ in length", "waveforms of different lengths refused");
}

void test_tool_gate(const std::string& tool, const fs::path& folder)
{
    std::cout << "tool on a gated clock with one stray pulse\n";
    const GateWave wave = gate_wave({{12e-9, 40e-9}, {50e-9, 80e-9}}, {{20e-9, 40e-9}, {60e-9, 70e-9}},
                                    {{22e-9, 40e-9}, {54e-9, 56e-9}, {62e-9, 70e-9}}, 80e-9);
    std::vector<std::vector<double>> rows;
    for (std::size_t j = 0; j < wave.t.size(); ++j)
        rows.push_back({wave.t[j], wave.out[j], wave.en[j], wave.clk_en[j], wave.ring[j]});
    const fs::path path = folder / "gate.txt";
    write_table(path, {"time", "v(clk_out)", "v(en)", "v(clk_en)", "v(ring)"}, rows);
    const fs::path csv_path = folder / "gate.csv";
    const std::string base = "gate --wave '" + path.string() + "' --out 'v(clk_out)' --en 'v(en)' --clk-en 'v(clk_en)'";
    auto run = run_tool(tool, base + " --ring 'v(ring)' --vdd 1.8 --csv '" + csv_path.string() + "'", folder);
    check(run.status == 0 && run.stray.empty(), "tool counts gate edges", run.error);
    check(run.figures.size() == 4 && run.figures["stray_edges"] == 2 && run.figures["cleared_edges"] == 0,
          "tool stray edges", std::to_string(run.figures["stray_edges"]));
    check(run.figures["enabled_windows"] == 2 && run.figures["least_enabled_edges"] == 8,
          "tool enabled windows", std::to_string(run.figures["least_enabled_edges"]));
    const auto csv = read_csv(csv_path);
    check(csv.size() == 5 && csv[0].size() == 5 && csv[1][0] == "stray_rise" && csv[3][0] == "enabled",
          "tool lists every counted edge and window", std::to_string(csv.size()));

    auto refused = [&](const std::string& arguments, const std::string& words, const std::string& name) {
        const auto bad = run_tool(tool, arguments, folder);
        check(bad.status != 0 && bad.figures.empty() && bad.error.find(words) != std::string::npos, name,
              bad.error);
    };
    refused(base + " --vdd 1.8", "missing option --ring", "tool refuses a missing ring column option");
    refused(base + " --ring 'v(clk_div)' --vdd 1.8", "no column", "tool refuses a missing column");
    refused(base + " --ring 'v(ring)'", "missing option --vdd", "tool refuses a missing supply");
    std::ofstream(folder / "gate_garbled.txt") << "time v(clk_out) v(en) v(clk_en) v(ring)\n0 0 0 0 0\n1e-12 0 x 0 0\n";
    refused("gate --wave '" + (folder / "gate_garbled.txt").string() +
                "' --out 'v(clk_out)' --en 'v(en)' --clk-en 'v(clk_en)' --ring 'v(ring)' --vdd 1.8",
            "unparsable", "tool refuses a garbled table");
    refused("gate --wave '" + (folder / "none.txt").string() +
                "' --out 'v(clk_out)' --en 'v(en)' --clk-en 'v(clk_en)' --ring 'v(ring)' --vdd 1.8",
            "", "tool refuses a missing table");
    const GateWave never = gate_wave({{12e-9, 40e-9}}, {}, {}, 60e-9);
    rows.clear();
    for (std::size_t j = 0; j < never.t.size(); ++j)
        rows.push_back({never.t[j], never.out[j], never.en[j], never.clk_en[j], never.ring[j]});
    write_table(folder / "gate_never.txt", {"time", "v(clk_out)", "v(en)", "v(clk_en)", "v(ring)"}, rows);
    refused("gate --wave '" + (folder / "gate_never.txt").string() +
                "' --out 'v(clk_out)' --en 'v(en)' --clk-en 'v(clk_en)' --ring 'v(ring)' --vdd 1.8",
            "never rises", "tool refuses a record without an enabled window");
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc == 3 && std::string(argv[1]) == "--write-case") {
        write_case(argv[2]);
        std::cout << "wrote " << argv[2] << "\n";
        return 0;
    }
    if (argc != 3) {
        std::cerr << "usage: test_measure TOOL CASE_FOLDER\n       test_measure --write-case FILE\n";
        return 2;
    }

    const fs::path folder = checks::temporary_folder("valtic_measure");

    const std::vector<std::function<void()>> groups{
        test_sine, test_step, test_error, test_hysteresis, test_extremes, test_power,
        [&] { test_bad_input(folder); },
        [&] { test_tool_sine(argv[1], folder); },
        [&] { test_tool_case(argv[1], argv[2], folder); },
        [&] { test_points(argv[1], folder); },
        [&] { test_agree(argv[1], folder); },
        test_droop,
        [&] { test_tool_droop(argv[1], folder); },
        test_fine_steps,
        test_frequency_table,
        [&] { test_tool_dnl(argv[1], folder); },
        test_gate,
        [&] { test_tool_gate(argv[1], folder); }};
    return checks::run_groups(groups, folder);
}
