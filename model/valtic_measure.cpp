// Loop measurement tool
#include "jitter.hpp"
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
    "       valtic_measure kicks --wave FILE --kicks FILE --reference COL --complement COL\n"
    "                            --pattern Q --csv OUT.csv --offsets OUT.csv [--hysteresis V] [--from S]\n"
    "       valtic_measure jitter --spectrum FILE --f0-hz F --low-hz F --total NAME --csv OUT.csv\n"
    "       valtic_measure droop --wave FILE --osc COL [--minus COL] --step-ns T [--cycle 4] [--before 10]\n"
    "                           [--threshold-osc V] [--hysteresis-osc V]\n"
    "       valtic_measure dnl --table FILE --vdd V [--csv OUT.csv]\n"
    "       valtic_measure gate --wave FILE --out COL --en COL --clk-en COL --ring COL --vdd V\n"
    "                           [--cycles 4] [--csv OUT.csv]\n";

const std::vector<std::string> known = {
    "--wave", "--osc", "--ref", "--supply-v", "--supply-i", "--target-mhz", "--last",
    "--threshold-osc", "--threshold-ref", "--hysteresis-osc", "--hysteresis-ref",
    "--drawn-current", "--fk", "--log", "--list", "--periods", "--csv", "--transistors", "--model",
    "--cycles", "--kicks", "--reference", "--complement", "--pattern", "--hysteresis", "--offsets",
    "--spectrum", "--f0-hz", "--low-hz", "--total", "--from",
    "--minus", "--step-ns", "--cycle", "--before", "--table", "--vdd",
    "--out", "--en", "--clk-en", "--ring", "--cycles"};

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

// Differential crossings of two wave columns through zero
std::pair<std::vector<double>, std::vector<double>> differential_crossings(
    const valtic::Table& table, const std::string& plus, const std::string& minus, double hysteresis)
{
    const auto& p = table.column(plus);
    const auto& m = table.column(minus);
    std::vector<double> difference(p.size());
    for (std::size_t j = 0; j < p.size(); ++j)
        difference[j] = p[j] - m[j];
    return {valtic::crossings(table.time(), difference, 0.0, hysteresis, valtic::Edge::rising),
            valtic::crossings(table.time(), difference, 0.0, hysteresis, valtic::Edge::falling)};
}

// Read each kick's phase shift from the reference crossings
int kicks(const std::map<std::string, std::string>& options)
{
    const double pattern = number("--pattern", required(options, "--pattern"));
    if (pattern < 2 || pattern != std::floor(pattern) || pattern > 64)
        throw std::runtime_error("option --pattern must be a whole, even number of crossings");
    double hysteresis = 0.05;
    if (options.count("--hysteresis"))
        hysteresis = number("--hysteresis", options.at("--hysteresis"));

    const std::string kicks_path = required(options, "--kicks");
    std::ifstream kick_file(kicks_path);
    if (!kick_file)
        throw std::runtime_error(kicks_path + ": cannot read");
    const auto kick_list = valtic::read_kicks(kick_file, kicks_path);

    const std::string wave = required(options, "--wave");
    std::cout << "reading " << wave << std::endl;
    const auto table = valtic::read_wrdata(wave);
    auto [rising, falling] = differential_crossings(table, required(options, "--reference"),
                                                    required(options, "--complement"), hysteresis);

    // Leave out the crossings before --from, where the ring may still be starting
    if (options.count("--from")) {
        const double from = number("--from", options.at("--from"));
        rising.erase(rising.begin(), std::lower_bound(rising.begin(), rising.end(), from));
        falling.erase(falling.begin(), std::lower_bound(falling.begin(), falling.end(), from));
    }
    std::cout << "found " << rising.size() << " rising and " << falling.size()
              << " falling reference crossings" << std::endl;
    const auto fit = valtic::kick_shifts(rising, falling, kick_list, int(pattern));

    // Place every kicked node's own frame from its crossings before the first kick
    std::map<std::string, double> offsets;
    std::map<std::string, std::string> partners;
    for (const auto& kick : kick_list) {
        if (kick.complement.empty() || offsets.count(kick.node))
            continue;
        const auto node = differential_crossings(table, kick.node, kick.complement, hysteresis);
        offsets[kick.node] = valtic::frame_offset(rising, node.first, fit.period, kick_list.front().start);
        partners[kick.node] = kick.complement;
    }

    const std::string out_path = required(options, "--csv");
    std::ofstream out(out_path);
    out << "index,node,start_s,end_s,charge_c,shift_s,phase,node_phase,isf_rad_per_c\n";
    const double pi = std::acos(-1.0);
    char row[512];
    for (std::size_t j = 0; j < kick_list.size(); ++j) {
        const auto& kick = kick_list[j];
        double node_phase = fit.phase[j];
        if (offsets.count(kick.node))
            node_phase -= offsets[kick.node];
        node_phase -= std::floor(node_phase);
        const double isf = -2 * pi * fit.shift[j] / fit.period / kick.charge;
        std::snprintf(row, sizeof row, "%zu,%s,%.9e,%.9e,%.6e,%.9e,%.6f,%.6f,%.6e\n", j, kick.node.c_str(),
                      kick.start, kick.end, kick.charge, fit.shift[j], fit.phase[j], node_phase, isf);
        out << row;
    }
    if (!out)
        throw std::runtime_error(out_path + ": cannot write");

    const std::string offsets_path = required(options, "--offsets");
    std::ofstream frames(offsets_path);
    frames << "node,complement,offset\n";
    for (const auto& [node, offset] : offsets) {
        std::snprintf(row, sizeof row, "%s,%s,%.6f\n", node.c_str(), partners[node].c_str(), offset);
        frames << row;
    }
    if (!frames)
        throw std::runtime_error(offsets_path + ": cannot write");
    std::cout << "wrote " << kick_list.size() << " kicks to " << out_path << std::endl;

    std::printf("period_ps = %.6f\n", fit.period * 1e12);
    std::printf("residual_ps = %.6g\n", fit.residual_rms * 1e12);
    std::printf("crossings_used = %zu\n", fit.used);
    return 0;
}

// Integrate each spectrum column into the variance of one period
int jitter(const std::map<std::string, std::string>& options)
{
    const double f0 = number("--f0-hz", required(options, "--f0-hz"));
    const double low = number("--low-hz", required(options, "--low-hz"));
    const std::string total = required(options, "--total");
    const std::string path = required(options, "--spectrum");
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error(path + ": cannot read");
    const auto spectrum = valtic::read_spectrum(in, path);
    spectrum.column(total);
    std::cout << "integrating " << spectrum.names.size() << " spectra from " << low << " Hz" << std::endl;

    const std::string out_path = required(options, "--csv");
    std::ofstream out(out_path);
    out << "name,variance_s2,rms_ps\n";
    double total_variance = 0;
    char row[512];
    for (std::size_t c = 0; c < spectrum.names.size(); ++c) {
        const double variance = valtic::period_variance(spectrum.frequency, spectrum.columns[c], f0, low);
        if (spectrum.names[c] == total)
            total_variance = variance;
        std::snprintf(row, sizeof row, "%s,%.9e,%.9g\n", spectrum.names[c].c_str(), variance,
                      std::sqrt(variance) * 1e12);
        out << row;
    }
    if (!out)
        throw std::runtime_error(out_path + ": cannot write");
    std::cout << "wrote the period variance of each spectrum to " << out_path << std::endl;
    std::printf("period_rms_ps = %.6g\n", std::sqrt(total_variance) * 1e12);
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

// Differential nonlinearity of the fine DAC from a frequency table
int dnl(const std::map<std::string, std::string>& options)
{
    const double vdd = number("--vdd", required(options, "--vdd"));
    if (!(vdd > 0))
        throw std::runtime_error("option --vdd must be positive");
    const std::string path = required(options, "--table");
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error(path + ": cannot read");
    const auto table = valtic::read_frequency_table(in, path);
    const auto steps = valtic::fine_steps(table, int(std::lround(vdd * 1000)));

    // List every step
    if (options.count("--csv")) {
        const std::string out_path = options.at("--csv");
        std::ofstream out(out_path);
        out << "mode,band,fine,step_mhz,mean_step_mhz,dnl_lsb\n";
        char row[160];
        for (const auto& step : steps) {
            std::snprintf(row, sizeof row, "%d,%d,%d,%.6f,%.6f,%.6f\n", step.mode, step.band, step.code, step.step,
                          step.mean_step, step.dnl);
            out << row;
        }
        if (!out)
            throw std::runtime_error(out_path + ": cannot write");
        std::cout << "wrote " << steps.size() << " fine steps to " << out_path << std::endl;
    }

    // Take the most negative step of each mode, then of both
    const char* names[] = {"fine_dnl_fallback_lsb", "fine_dnl_adaptive_lsb"};
    const valtic::FineStep* mode_worst[2] = {nullptr, nullptr};
    const valtic::FineStep* largest = nullptr;
    int counts[2] = {0, 0};
    for (const auto& step : steps) {
        ++counts[step.mode];
        if (!mode_worst[step.mode] || step.dnl < mode_worst[step.mode]->dnl)
            mode_worst[step.mode] = &step;
        if (!largest || step.dnl > largest->dnl)
            largest = &step;
    }
    for (int mode : {1, 0})
        if (!mode_worst[mode])
            throw std::runtime_error(path + " holds no fine step of mode " + std::to_string(mode) + " at " +
                                     options.at("--vdd") + " V");
    const valtic::FineStep* worst = nullptr;
    for (int mode : {1, 0}) {
        std::cout << "mode " << mode << ": " << counts[mode] << " fine steps, worst from fine "
                  << mode_worst[mode]->code << " in band " << mode_worst[mode]->band << std::endl;
        std::printf("%s = %.5f\n", names[mode], mode_worst[mode]->dnl);
        if (!worst || mode_worst[mode]->dnl < worst->dnl)
            worst = mode_worst[mode];
    }
    std::cout << "worst step: mode " << worst->mode << " band " << worst->band << " fine " << worst->code
              << " to " << worst->code + 1 << std::endl;
    std::printf("fine_dnl_lsb = %.5f\n", worst->dnl);
    std::printf("fine_dnl_max_lsb = %.5f\n", largest->dnl);
    return 0;
}


// Edges of the gated clock against en and clk_en
int gate(const std::map<std::string, std::string>& options)
{
    const double vdd = number("--vdd", required(options, "--vdd"));
    if (!(vdd > 0))
        throw std::runtime_error("option --vdd must be positive");
    const double cycles = options.count("--cycles") ? number("--cycles", options.at("--cycles")) : 4.0;
    if (!(cycles >= 0))
        throw std::runtime_error("option --cycles must not be negative");
    const std::string wave = required(options, "--wave");
    const auto table = valtic::read_wrdata(wave);
    const auto count = valtic::gate_edges(table.time(), table.column(required(options, "--out")),
                                          table.column(required(options, "--en")),
                                          table.column(required(options, "--clk-en")),
                                          table.column(required(options, "--ring")), vdd / 2, vdd / 10, cycles);
    if (count.enabled.empty())
        throw std::runtime_error(wave + ": clk_en never rises with en high");
    std::cout << "found " << count.enabled.size() << " enabled windows in " << wave << std::endl;

    // List every counted edge and window
    if (options.count("--csv")) {
        const std::string out_path = options.at("--csv");
        std::ofstream out(out_path);
        out << "kind,start_ns,end_ns,edges,ring_mhz\n";
        char row[160];
        for (const auto& edge : count.stray) {
            std::snprintf(row, sizeof row, "stray_%s,%.4f,%.4f,1,\n", edge.rising ? "rise" : "fall",
                          edge.time * 1e9, edge.time * 1e9);
            out << row;
        }
        for (const auto& edge : count.cleared) {
            std::snprintf(row, sizeof row, "cleared_fall,%.4f,%.4f,1,\n", edge.time * 1e9, edge.time * 1e9);
            out << row;
        }
        for (const auto& window : count.enabled) {
            std::snprintf(row, sizeof row, "enabled,%.4f,%.4f,%zu,%.3f\n", window.start * 1e9, window.end * 1e9,
                          window.edges, 1e-6 / window.ring_period);
            out << row;
        }
        if (!out)
            throw std::runtime_error(out_path + ": cannot write");
    }

    std::size_t least = count.enabled.front().edges;
    for (const auto& window : count.enabled)
        least = std::min(least, window.edges);
    std::printf("stray_edges = %zu\n", count.stray.size());
    std::printf("cleared_edges = %zu\n", count.cleared.size());
    std::printf("enabled_windows = %zu\n", count.enabled.size());
    std::printf("least_enabled_edges = %zu\n", least);
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    const std::string command = argc < 2 ? "" : argv[1];
    if (command != "loop" && command != "points" && command != "agree" && command != "kicks" &&
        command != "jitter" && command != "droop" && command != "dnl" && command != "gate") {
        std::cerr << usage;
        return 2;
    }
    try {
        const auto options = parse_options(argc, argv);
        if (command == "agree")
            return agree(options);
        if (command == "kicks")
            return kicks(options);
        if (command == "jitter")
            return jitter(options);
        if (command == "droop")
            return droop(options);
        if (command == "dnl")
            return dnl(options);
        if (command == "gate")
            return gate(options);
        return command == "loop" ? loop(options) : points(options);
    } catch (const std::exception& error) {
        std::cout.flush();
        std::cerr << "valtic_measure: " << error.what() << "\n";
        return 1;
    }
}
