// Loop measurement tool
#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <fstream>
#include <iostream>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

const char* usage =
    "usage: valtic_measure loop --wave FILE --osc COL --ref COL --supply-v COL --supply-i COL\n"
    "                           --target-mhz F --last M [--threshold-osc V] [--threshold-ref V]\n"
    "                           [--hysteresis-osc V] [--hysteresis-ref V]\n"
    "                           [--drawn-current negative|positive] [--fk OUT.csv]\n"
    "       valtic_measure points --log FILE --list FILE --periods P --csv OUT.csv\n"
    "         (a list column 'periods' gives a point its own number of periods)\n"
    "       valtic_measure agree --transistors FILE --model FILE --target-mhz F --cycles K\n"
    "       valtic_measure droop --wave FILE --osc COL [--minus COL] --step-ns T [--cycle 4] [--before 10]\n"
    "                           [--threshold-osc V] [--hysteresis-osc V]\n";

const std::vector<std::string> known = {
    "--wave", "--osc", "--ref", "--supply-v", "--supply-i", "--target-mhz", "--last",
    "--threshold-osc", "--threshold-ref", "--hysteresis-osc", "--hysteresis-ref",
    "--drawn-current", "--fk", "--log", "--list", "--periods", "--csv", "--transistors", "--model",
    "--cycles", "--minus", "--step-ns", "--cycle", "--before"};

std::map<std::string, std::string> parse_options(int argc, char** argv)
{
    std::map<std::string, std::string> options;
    for (int a = 2; a < argc; a += 2) {
        const std::string name = argv[a];
        if (std::find(known.begin(), known.end(), name) == known.end())
            throw std::runtime_error("unknown option " + name);
        if (a + 1 >= argc)
            throw std::runtime_error("option " + name + " needs a value");
        options[name] = argv[a + 1];
    }
    return options;
}

std::string required(const std::map<std::string, std::string>& options, const std::string& name)
{
    auto found = options.find(name);
    if (found == options.end())
        throw std::runtime_error("missing option " + name);
    return found->second;
}

double number(const std::string& name, const std::string& value)
{
    std::size_t used = 0;
    double result = 0;
    try {
        result = std::stod(value, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used == 0 || used != value.size() || !std::isfinite(result))
        throw std::runtime_error("option " + name + " is not a number: " + value);
    return result;
}

// Find rising edges, defaulting the threshold to half the maximum
std::vector<double> rising_edges(const valtic::Table& table, const std::string& name,
                                 const std::map<std::string, std::string>& options,
                                 const std::string& threshold_option,
                                 const std::string& hysteresis_option)
{
    const auto& v = table.column(name);
    const auto [low, high] = std::minmax_element(v.begin(), v.end());

    double threshold = *high / 2;
    if (options.count(threshold_option))
        threshold = number(threshold_option, options.at(threshold_option));
    else if (!(*high > 0))
        throw std::runtime_error("column " + name + " never rises above zero");

    double hysteresis = (*high - *low) / 10;
    if (options.count(hysteresis_option))
        hysteresis = number(hysteresis_option, options.at(hysteresis_option));

    return valtic::crossings(table.time(), v, threshold, hysteresis, valtic::Edge::rising);
}

int loop(const std::map<std::string, std::string>& options)
{
    const std::string wave = required(options, "--wave");
    const double target = number("--target-mhz", required(options, "--target-mhz")) * 1e6;
    const double last_value = number("--last", required(options, "--last"));
    if (last_value < 1 || last_value != std::floor(last_value))
        throw std::runtime_error("option --last must be a whole number of cycles");
    const std::size_t last = std::size_t(last_value);
    if (!(target > 0))
        throw std::runtime_error("option --target-mhz must be positive");

    valtic::Drawn drawn = valtic::Drawn::negative;
    if (options.count("--drawn-current")) {
        const std::string sign = options.at("--drawn-current");
        if (sign == "positive")
            drawn = valtic::Drawn::positive;
        else if (sign != "negative")
            throw std::runtime_error("option --drawn-current takes negative or positive");
    }

    // Read the table
    std::cout << "reading " << wave << std::endl;
    const auto table = valtic::read_wrdata(wave);
    const auto& t = table.time();
    const auto& supply_v = table.column(required(options, "--supply-v"));
    const auto& supply_i = table.column(required(options, "--supply-i"));

    // Find the edges
    const auto osc = rising_edges(table, required(options, "--osc"), options, "--threshold-osc",
                                  "--hysteresis-osc");
    const auto ref = rising_edges(table, required(options, "--ref"), options, "--threshold-ref",
                                  "--hysteresis-ref");
    if (osc.size() < 2)
        throw std::runtime_error("fewer than two oscillator edges");
    std::cout << "found " << osc.size() << " oscillator edges and " << ref.size()
              << " reference edges" << std::endl;

    // Keep the reference edges inside the oscillator's run
    auto first = std::lower_bound(ref.begin(), ref.end(), osc.front());
    auto past = std::upper_bound(first, ref.end(), osc.back());
    const std::vector<double> inside(first, past);
    const std::size_t offset = first - ref.begin();
    std::cout << "kept " << inside.size() << " of " << ref.size()
              << " reference edges inside the oscillator's run" << std::endl;
    if (inside.size() < last + 1)
        throw std::runtime_error(std::to_string(inside.size()) + " reference edges inside the oscillator's run, " +
                                 std::to_string(last + 1) + " needed for the last " +
                                 std::to_string(last) + " cycles");

    // Measure frequency per reference cycle
    const auto frequency = valtic::cycle_frequencies(osc, inside);
    if (options.count("--fk")) {
        const std::string path = options.at("--fk");
        std::ofstream out(path);
        out << "k,t_start_ns,f_mhz\n";
        char row[96];
        for (std::size_t j = 0; j < frequency.size(); ++j) {
            std::snprintf(row, sizeof row, "%zu,%.6f,%.6f\n", offset + j, inside[j] * 1e9,
                          frequency[j] * 1e-6);
            out << row;
        }
        if (!out)
            throw std::runtime_error(path + ": cannot write");
        std::cout << "wrote the cycle frequencies to " << path << std::endl;
    }

    // Average the last cycles
    const double mean = valtic::mean_frequency(osc, inside, last);
    const double start = inside[inside.size() - 1 - last];
    const double power = valtic::mean_power(t, supply_v, supply_i, start, inside.back(), drawn);
    if (power < 0)
        throw std::runtime_error("supply power comes out negative; check --drawn-current");

    std::printf("freq_err_pct = %.6g\n", std::abs(valtic::error_pct(mean, target)));
    std::printf("freq_mean_mhz = %.9g\n", mean * 1e-6);
    std::printf("power_mw = %.6g\n", power * 1e3);
    std::printf("ref_cycles = %zu\n", frequency.size());
    return 0;
}

// Convert the tuning points of a deck's log into a frequency table
int points(const std::map<std::string, std::string>& options)
{
    const double periods = number("--periods", required(options, "--periods"));
    if (periods < 1 || periods != std::floor(periods))
        throw std::runtime_error("option --periods must be a whole number of periods");

    const std::string list_path = required(options, "--list");
    std::ifstream list(list_path);
    if (!list)
        throw std::runtime_error(list_path + ": cannot read");
    std::map<valtic::Point, int> own_periods;
    const auto expected = valtic::read_point_list(list, list_path, &own_periods);

    const std::string log_path = required(options, "--log");
    std::ifstream log(log_path);
    if (!log)
        throw std::runtime_error(log_path + ": cannot read");
    const auto found = valtic::read_points(log, log_path, expected, int(periods), own_periods);

    const std::string out_path = required(options, "--csv");
    std::ofstream out(out_path);
    out << "mode,band,fine,vdd,f_mhz\n";
    char row[96];
    for (const auto& point : expected) {
        const auto [mode, band, fine, millivolts] = point;
        std::snprintf(row, sizeof row, "%d,%d,%d,%.3f,%.6f\n", mode, band, fine, millivolts / 1000.0,
                      found.at(point) * 1e-6);
        out << row;
    }
    if (!out)
        throw std::runtime_error(out_path + ": cannot write");
    std::cout << "wrote " << expected.size() << " tuning points to " << out_path << std::endl;
    return 0;
}

std::map<int, double> cycle_table(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error(path + ": cannot read");
    return valtic::read_cycle_frequencies(in, path);
}

// Compare the model's step response with the transistors'
int agree(const std::map<std::string, std::string>& options)
{
    const double target = number("--target-mhz", required(options, "--target-mhz"));
    const double cycles = number("--cycles", required(options, "--cycles"));
    if (cycles < 1 || cycles != std::floor(cycles) || cycles > 1e6)
        throw std::runtime_error("option --cycles must be a whole number of cycles");

    const auto transistors = cycle_table(required(options, "--transistors"));
    const auto model = cycle_table(required(options, "--model"));
    std::cout << "comparing " << int(cycles) << " reference cycles from the load" << std::endl;
    const auto result = valtic::step_agreement(transistors, model, target, int(cycles));

    std::printf("step_agree_pct = %.6g\n", result.pct);
    std::printf("agree_worst_cycle = %d\n", result.worst_cycle);
    std::printf("agree_worst_mhz = %.6g\n", result.worst_mhz);
    std::printf("agree_step_mhz = %.6g\n", result.step_mhz);
    return 0;
}

int whole_option(const std::map<std::string, std::string>& options, const std::string& name, int fallback)
{
    if (!options.count(name))
        return fallback;
    const double value = number(name, options.at(name));
    if (value < 1 || value > 1e6 || value != std::floor(value))
        throw std::runtime_error("option " + name + " must be a whole number of at least 1");
    return int(value);
}

// Time one cycle after a supply step against the cycles before it
int droop(const std::map<std::string, std::string>& options)
{
    const double step_time = number("--step-ns", required(options, "--step-ns")) * 1e-9;
    const int cycle = whole_option(options, "--cycle", 4);
    const int before = whole_option(options, "--before", 10);
    const std::string wave = required(options, "--wave");
    const auto table = valtic::read_wrdata(wave);
    const std::string osc = required(options, "--osc");

    // Take the difference of two columns where --minus names the second
    std::vector<double> edges;
    if (options.count("--minus")) {
        const auto& plus = table.column(osc);
        const auto& minus = table.column(options.at("--minus"));
        std::vector<double> difference(plus.size());
        for (std::size_t j = 0; j < plus.size(); ++j)
            difference[j] = plus[j] - minus[j];
        const auto [low, high] = std::minmax_element(difference.begin(), difference.end());
        const double threshold =
            options.count("--threshold-osc") ? number("--threshold-osc", options.at("--threshold-osc")) : 0.0;
        const double hysteresis = options.count("--hysteresis-osc")
                                      ? number("--hysteresis-osc", options.at("--hysteresis-osc"))
                                      : (*high - *low) / 10;
        edges = valtic::crossings(table.time(), difference, threshold, hysteresis, valtic::Edge::rising);
    } else {
        edges = rising_edges(table, osc, options, "--threshold-osc", "--hysteresis-osc");
    }
    std::cout << "found " << edges.size() << " oscillator edges in " << wave << std::endl;

    const auto response = valtic::droop_response(edges, step_time, cycle, before);
    std::printf("before_mhz = %.6f\n", response.before * 1e-6);
    std::printf("after_mhz = %.6f\n", response.after * 1e-6);
    std::printf("change_pct = %.6f\n", response.change_pct);
    std::printf("drift_pct = %.6f\n", response.drift_pct);
    std::printf("after_end_ns = %.6f\n", response.after_end * 1e9);
    std::printf("edges_before = %zu\n", response.edges_before);
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    const std::string command = argc < 2 ? "" : argv[1];
    if (command != "loop" && command != "points" && command != "agree" && command != "droop") {
        std::cerr << usage;
        return 2;
    }
    try {
        const auto options = parse_options(argc, argv);
        if (command == "agree")
            return agree(options);
        if (command == "droop")
            return droop(options);
        return command == "loop" ? loop(options) : points(options);
    } catch (const std::exception& error) {
        std::cout.flush();
        std::cerr << "valtic_measure: " << error.what() << "\n";
        return 1;
    }
}
