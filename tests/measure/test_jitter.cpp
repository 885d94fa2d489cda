// Jitter measurement tests
#include "jitter.hpp"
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
#include <sstream>
#include <string>
#include <vector>

namespace fs = std::filesystem;
using namespace checks;

const double pi = std::acos(-1.0);

namespace {

// Reference crossings with kicks
// Rising crossings every period, falling ones 0.52 of a period later, a slow
// drift that changes over the run, and after each kick the sum of the shifts
// so far. Crossings inside
// a kick's window get a further 3 ps, which the fit must leave out.
struct Ring {
    double period = 1.25e-9;
    double first = 0.61e-9;
    double drift = 0.4e-12;
    double creep = -0.3e-12;
    double fall = 0.52;
    double window_error = 3e-12;
    std::vector<double> phases;
    std::vector<double> shifts;
    std::vector<double> gaps;
    double charge = 1e-15;
    double width = 20e-12;
    double settle = 1.25e-9;
    double lead = 10e-9;
    double end = 40e-9;

    std::vector<valtic::Kick> kicks;
    std::vector<double> rising;
    std::vector<double> falling;

    void build()
    {
        kicks.clear();
        rising.clear();
        falling.clear();
        const int count = int(end / (period / 2)) + 2;
        std::vector<double> ideal;
        for (int i = 0; i < count; ++i) {
            const double u = double(i) / count;
            ideal.push_back(first + (i / 2) * period + (i % 2 ? fall * period : 0) + drift * u * u + creep * u * u * u);
        }

        // Place each kick a given phase after the last rising crossing, shifted so far
        double shift = 0;
        double start = lead;
        for (std::size_t j = 0; j < phases.size(); ++j) {
            const double base = start;
            double rise = 0;
            for (int i = 0; i < count; i += 2)
                if (ideal[i] + shift < base)
                    rise = ideal[i] + shift;
            const double centre = rise + phases[j] * period + (rise + phases[j] * period < base ? period : 0);
            kicks.push_back({"v(a)", "v(b)", centre - width / 2, centre + width / 2, charge, settle});
            shift += shifts[j];
            start = centre + width / 2 + settle + gaps[j];
        }

        // Shift the crossings after each kick, and spoil those inside its window
        for (int i = 0; i < count; ++i) {
            double t = ideal[i];
            for (std::size_t j = 0; j < kicks.size(); ++j) {
                if (t > kicks[j].end)
                    t += shifts[j];
            }
            for (const auto& kick : kicks)
                if (t >= kick.start && t <= kick.end + kick.settle)
                    t += window_error;
            if (t > end)
                break;
            (i % 2 ? falling : rising).push_back(t);
        }
    }
};

Ring standard_ring()
{
    Ring ring;
    ring.phases = {0.30, 0.55, 0.80, 0.05, 0.42};
    ring.shifts = {-1.2e-12, 0.4e-12, -2.5e-12, 0.05e-12, 1.7e-12};
    ring.gaps = {1.0e-9, 1.0e-9, 3.0e-9, 1.0e-9, 2.0e-9};
    ring.build();
    return ring;
}

void test_shifts()
{
    std::cout << "phase shifts of known kicks\n";
    auto ring = standard_ring();
    const auto fit = valtic::kick_shifts(ring.rising, ring.falling, ring.kicks, 2);
    check(fit.shift.size() == 5 && fit.phase.size() == 5, "one shift and phase a kick");
    for (std::size_t j = 0; j < ring.shifts.size(); ++j) {
        check_within(fit.shift.at(j), ring.shifts[j], 1e-16, "shift of kick " + std::to_string(j));
        check_within(fit.phase.at(j), ring.phases[j], 1e-3, "phase of kick " + std::to_string(j));
    }
    check_within(fit.period, ring.period, 1e-3 * ring.period, "period of the kicked ring");
    check(fit.residual_rms < 1e-16, "crossings in the kick windows left out", show(fit.residual_rms, 0));

    // The same kicks with their shifts in the other order
    auto reversed = ring;
    std::reverse(reversed.shifts.begin(), reversed.shifts.end());
    reversed.build();
    const auto back = valtic::kick_shifts(reversed.rising, reversed.falling, reversed.kicks, 2);
    bool all = true;
    for (std::size_t j = 0; j < reversed.shifts.size(); ++j)
        all = all && std::abs(back.shift.at(j) - reversed.shifts[j]) < 1e-16;
    check(all, "shifts follow their kicks in the other order");

    // The settling crossings, if they were kept, would show in the residual
    auto careless_kicks = ring.kicks;
    for (auto& kick : careless_kicks)
        kick.settle = 0;
    const auto careless = valtic::kick_shifts(ring.rising, ring.falling, careless_kicks, 2);
    check(careless.residual_rms > 1e-13, "settling crossings would show in the residual",
          show(careless.residual_rms, 0));

    // A longer pattern still reads the same shifts
    const auto long_pattern = valtic::kick_shifts(ring.rising, ring.falling, ring.kicks, 4);
    check_within(long_pattern.shift.at(2), ring.shifts[2], 1e-16, "shift with a four-crossing pattern");
}

void test_shift_refusals()
{
    std::cout << "refused kick fits\n";
    auto ring = standard_ring();
    check_throws([&] { valtic::kick_shifts(ring.rising, ring.falling, ring.kicks, 3); }, "even", "odd pattern");
    check_throws([&] { valtic::kick_shifts(ring.rising, ring.falling, {}, 2); }, "no kicks", "no kicks");

    auto crowded = ring;
    crowded.kicks[2].start = crowded.kicks[1].end + crowded.kicks[1].settle + 1e-12;
    crowded.kicks[2].end = crowded.kicks[2].start + crowded.width;
    crowded.kicks[2].settle = crowded.kicks[3].start - crowded.kicks[2].end - 1e-12;
    check_throws([&] { valtic::kick_shifts(crowded.rising, crowded.falling, crowded.kicks, 2); }, "no crossing",
                 "kick without a crossing to read");

    auto early = ring;
    early.lead = 2e-9;
    early.build();
    check_throws([&] { valtic::kick_shifts(early.rising, early.falling, early.kicks, 2); }, "unkicked crossings",
                 "too short a lead");

    auto doubled = ring.rising;
    doubled.insert(doubled.begin() + 3, doubled[3] + 0.1e-9);
    check_throws([&] { valtic::kick_shifts(doubled, ring.falling, ring.kicks, 2); }, "alternate",
                 "two rising crossings in a row");
}

void test_offset()
{
    std::cout << "frame offsets\n";
    const double period = 1.25e-9;
    std::vector<double> reference, node, wrapped;
    for (int k = 0; k < 12; ++k) {
        reference.push_back(1e-9 + k * period);
        node.push_back(1e-9 + (k + 0.35) * period);
        wrapped.push_back(1e-9 + (k + (k % 2 ? 0.98 : 1.02)) * period);
    }
    check_within(valtic::frame_offset(reference, node, period, 20e-9), 0.35, 1e-9, "node a third of a cycle late");
    const double around = valtic::frame_offset(reference, wrapped, period, 20e-9);
    check(std::min(around, 1 - around) < 1e-9, "offset averaged on the circle", show(around, 0));
    check_throws([&] { valtic::frame_offset(reference, node, period, 1.1e-9); }, "fewer than two",
                 "no node crossings before the kicks");
}

void test_kick_list()
{
    std::cout << "kick lists\n";
    const std::string header = "node,complement,start_s,end_s,charge_c,settle_s\n";
    std::istringstream good(header + "v(a),v(b),1e-8,1.002e-8,1e-15,1.25e-9\nv(c),-,2e-8,2.002e-8,-2e-15,5e-9\n");
    const auto kicks = valtic::read_kicks(good, "list");
    check(kicks.size() == 2 && kicks[1].complement.empty() && kicks[1].charge == -2e-15, "kick list read");
    auto refused = [&](const std::string& text, const std::string& words, const std::string& name) {
        std::istringstream in(text);
        check_throws([&] { valtic::read_kicks(in, "list"); }, words, name);
    };
    refused("", "empty", "empty list");
    refused("node,start_s\n", "header", "wrong header");
    refused(header, "no kicks", "header alone");
    refused(header + "v(a),v(b),1e-8,1.002e-8,1e-15\n", "garbled", "short row");
    refused(header + "v(a),v(b),1e-8,x,1e-15,1e-9\n", "garbled", "garbled time");
    refused(header + "v(a),v(b),1e-8,0.9e-8,1e-15,1e-9\n", "end after start", "end before start");
    refused(header + "v(a),v(b),1e-8,1.002e-8,1e-15,1e-9\nv(a),v(b),1.05e-8,1.052e-8,1e-15,1e-9\n", "settled",
            "overlapping kicks");
}

// Phase noise tables at two points a decade from 1 kHz to 10 GHz
std::vector<double> decade_points()
{
    std::vector<double> f;
    for (int k = 0; k <= 14; ++k)
        f.push_back(1e3 * std::pow(10.0, k / 2.0));
    return f;
}

void test_integration()
{
    std::cout << "period jitter of known spectra\n";
    const double f0 = 800e6;
    const auto f = decade_points();
    std::vector<double> white, flicker;
    const double a = 1e2;   // L = -120 dBc/Hz at 1 MHz
    const double b = 1e8;   // L = -100 dBc/Hz at 1 MHz
    for (double x : f) {
        white.push_back(a / (x * x));
        flicker.push_back(b / (x * x * x));
    }

    // White frequency noise gives L(f) f^2 / f0^3
    check_within(valtic::period_variance(f, white, f0, 1e4), a / (f0 * f0 * f0), 1e-3 * a / (f0 * f0 * f0),
               "white frequency noise");
    check_within(valtic::period_variance(f, white, 2 * f0, 1e4), a / (8 * f0 * f0 * f0), 1e-3 * a / (8 * f0 * f0 * f0),
               "twice the carrier, an eighth of the variance");
    std::vector<double> short_f(f.begin(), f.begin() + 12), short_white(white.begin(), white.begin() + 12);
    check_within(valtic::period_variance(short_f, short_white, f0, 1e4), a / (f0 * f0 * f0),
               1e-3 * a / (f0 * f0 * f0), "table ending at 316 MHz continues as 1/f^2");

    // Flicker frequency noise adds 2 b ln(10) / f0^4 for each decade of lower limit
    const double decade = 2 * b * std::log(10.0) / std::pow(f0, 4);
    const double from_1k = valtic::period_variance(f, flicker, f0, 1e3);
    const double from_10k = valtic::period_variance(f, flicker, f0, 1e4);
    check_within(from_1k - from_10k, decade, 1e-3 * decade, "flicker grows by a decade of lower limit");
    const double euler = 0.5772156649015329;
    const double asymptote = 2 * b / std::pow(f0, 4) * (std::log(f0 / (pi * 1e4)) + 1.5 - euler - std::log(2.0));
    check_within(from_10k, asymptote, 1e-3 * asymptote, "flicker frequency noise from 10 kHz");

    // Sources add in variance
    std::vector<double> both;
    for (std::size_t k = 0; k < f.size(); ++k)
        both.push_back(white[k] + flicker[k]);
    const double sum = valtic::period_variance(f, white, f0, 1e4) + from_10k;
    check_within(valtic::period_variance(f, both, f0, 1e4), sum, 2e-3 * sum, "variances of two sources add");

    // A zero point is interpolated linearly
    auto gap = white;
    gap[5] = 0;
    check(valtic::period_variance(f, gap, f0, 1e4) < valtic::period_variance(f, white, f0, 1e4),
          "a zero point lowers the variance");

    // Refuse bad spectra
    check_throws([&] { valtic::period_variance(f, white, f0, 100); }, "outside", "lower limit below the table");
    auto backward = f;
    std::swap(backward[3], backward[4]);
    check_throws([&] { valtic::period_variance(backward, white, f0, 1e4); }, "increase", "frequencies out of order");
    auto negative = white;
    negative[2] = -1;
    check_throws([&] { valtic::period_variance(f, negative, f0, 1e4); }, "negative", "negative phase noise");
    check_throws([&] { valtic::period_variance(f, white, 0, 1e4); }, "carrier", "no carrier");
    check_throws([&] { valtic::period_variance({1e3}, {1.0}, f0, 1e3); }, "two or more", "single point");
}

void test_spectrum_table()
{
    std::cout << "spectrum tables\n";
    std::istringstream good("frequency_hz,total,x1\n1e3,1e-3,5e-4\n1e4,1e-5,5e-6\n");
    const auto spectrum = valtic::read_spectrum(good, "table");
    check(spectrum.names == std::vector<std::string>{"total", "x1"} && spectrum.column("x1")[1] == 5e-6,
          "spectrum read");
    check_throws([&] { spectrum.column("x2"); }, "no spectrum column", "missing column");
    auto refused = [&](const std::string& text, const std::string& words, const std::string& name) {
        std::istringstream in(text);
        check_throws([&] { valtic::read_spectrum(in, "table"); }, words, name);
    };
    refused("", "empty", "empty table");
    refused("f,total\n1e3,1\n1e4,1\n", "header", "wrong header");
    refused("frequency_hz,total,total\n1e3,1,1\n1e4,1,1\n", "once", "doubled column");
    refused("frequency_hz,total\n1e3,1\n1e4,1,2\n", "fields", "long row");
    refused("frequency_hz,total\n1e3,1\n1e4,1x\n", "unparsable", "garbled value");
    refused("frequency_hz,total\n1e4,1\n1e3,1\n", "increase", "frequencies out of order");
    refused("frequency_hz,total\n1e3,1\n1e4,-1\n", "negative", "negative value");
    refused("frequency_hz,total\n1e3,1\n", "fewer than two", "one row");
}

// Committed tool cases
// A differential reference a and b as trapezoids through zero, with a
// node pair 0.35 of a cycle later, and the kicks of the standard ring.
const double case_ramp = 0.2e-9;

std::vector<std::pair<double, double>> trapezoid(const std::vector<double>& rising, const std::vector<double>& falling,
                                                 double delay)
{
    std::vector<std::pair<double, double>> corners;
    std::vector<std::pair<double, bool>> edges;
    for (double t : rising)
        edges.push_back({t + delay, true});
    for (double t : falling)
        edges.push_back({t + delay, false});
    std::sort(edges.begin(), edges.end());
    corners.push_back({0.0, edges.front().second ? -0.5 : 0.5});
    for (const auto& [t, up] : edges) {
        corners.push_back({t - case_ramp / 2, up ? -0.5 : 0.5});
        corners.push_back({t + case_ramp / 2, up ? 0.5 : -0.5});
    }
    return corners;
}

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

const double case_a = 1e2;
const double case_b = 1e8;
const double case_f0 = 800e6;

void write_cases(const fs::path& folder)
{
    fs::create_directories(folder);
    auto ring = standard_ring();
    const auto reference = trapezoid(ring.rising, ring.falling, 0.0);
    const auto node = trapezoid(ring.rising, ring.falling, 0.35 * ring.period);

    // Sample at every corner of both pairs
    std::vector<double> times{0.0};
    for (const auto& corner : reference)
        times.push_back(corner.first);
    for (const auto& corner : node)
        times.push_back(corner.first);
    std::sort(times.begin(), times.end());
    times.erase(std::unique(times.begin(), times.end()), times.end());

    std::ofstream wave(folder / "kick_wave.txt");
    wave << "# Written by tests/measure/test_jitter.cpp (make -C model case), do not edit\n";
    wave << " time v(p) v(n) v(a) v(b)\n";
    char row[256];
    for (double t : times) {
        if (t < 0 || t > ring.end - ring.period)
            continue;
        const double r = corner_value(reference, t);
        const double x = corner_value(node, t);
        std::snprintf(row, sizeof row, " %.12e %.9e %.9e %.9e %.9e\n", t, r, -r, x, -x);
        wave << row;
    }

    std::ofstream kicks(folder / "kick_list.csv");
    kicks << "# Written by tests/measure/test_jitter.cpp (make -C model case), do not edit\n";
    kicks << "node,complement,start_s,end_s,charge_c,settle_s\n";
    for (const auto& kick : ring.kicks) {
        std::snprintf(row, sizeof row, "%s,%s,%.12e,%.12e,%.6e,%.6e\n", kick.node.c_str(), kick.complement.c_str(),
                      kick.start, kick.end, kick.charge, kick.settle);
        kicks << row;
    }

    std::ofstream spectrum(folder / "spectrum.csv");
    spectrum << "# Written by tests/measure/test_jitter.cpp (make -C model case), do not edit\n";
    spectrum << "frequency_hz,total,white,flicker\n";
    for (double f : decade_points()) {
        const double w = case_a / (f * f), k = case_b / (f * f * f);
        std::snprintf(row, sizeof row, "%.6e,%.9e,%.9e,%.9e\n", f, w + k, w, k);
        spectrum << row;
    }
}

struct Run {
    int status = -1;
    std::map<std::string, double> figures;
    std::string error;
};

Run run_tool(const std::string& tool, const std::string& arguments, const fs::path& folder)
{
    const fs::path out = folder / "tool.out";
    const fs::path err = folder / "tool.err";
    const std::string command = "'" + tool + "' " + arguments + " > '" + out.string() + "' 2> '" + err.string() + "'";
    Run run;
    const int code = std::system(command.c_str());
    run.status = WIFEXITED(code) ? WEXITSTATUS(code) : -1;
    std::ifstream lines(out);
    for (std::string line; std::getline(lines, line);) {
        const auto equals = line.find(" = ");
        if (equals != std::string::npos)
            run.figures[line.substr(0, equals)] = std::atof(line.c_str() + equals + 3);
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

void test_tool(const std::string& tool, const fs::path& cases, const fs::path& folder)
{
    std::cout << "tool on the committed kick and spectrum cases\n";
    const auto ring = standard_ring();
    const std::string kick_args = "kicks --wave '" + (cases / "kick_wave.txt").string() + "' --kicks '" +
                                  (cases / "kick_list.csv").string() + "' --reference 'v(p)' --complement 'v(n)'" +
                                  " --pattern 2 --csv '" + (folder / "kicks.csv").string() + "' --offsets '" +
                                  (folder / "offsets.csv").string() + "'";
    auto run = run_tool(tool, kick_args, folder);
    check(run.status == 0, "kick case exits cleanly", run.error);
    check_within(run.figures["period_ps"], ring.period * 1e12, 0.05, "kick case period");
    const auto rows = read_csv(folder / "kicks.csv");
    bool shifts = rows.size() == ring.shifts.size() + 1, phases = shifts, isf = shifts;
    for (std::size_t j = 0; shifts && j < ring.shifts.size(); ++j) {
        const auto& row = rows[j + 1];
        shifts = shifts && std::abs(std::atof(row.at(5).c_str()) - ring.shifts[j]) < 1e-15;
        double node_phase = ring.phases[j] - 0.35;
        node_phase -= std::floor(node_phase);
        const double got = std::atof(row.at(7).c_str());
        phases = phases && std::min(std::abs(got - node_phase), 1 - std::abs(got - node_phase)) < 2e-3;
        const double expected = -2 * pi * ring.shifts[j] / ring.period / ring.charge;
        isf = isf && std::abs(std::atof(row.at(8).c_str()) - expected) < 2e-3 * std::abs(expected) + 1e9;
    }
    check(shifts, "kick case shifts");
    check(phases, "kick case phases in the node's own frame");
    check(isf, "kick case sensitivity, an earlier edge counting positive");
    const auto frames = read_csv(folder / "offsets.csv");
    check(frames.size() == 2 && frames[1].at(0) == "v(a)" && std::abs(std::atof(frames[1].at(2).c_str()) - 0.35) < 1e-3,
          "kick case node offset");

    auto refused = [&](const std::string& arguments, const std::string& words, const std::string& name) {
        const auto bad = run_tool(tool, arguments, folder);
        check(bad.status != 0 && bad.error.find(words) != std::string::npos, name, bad.error);
    };
    std::string missing = kick_args;
    missing.replace(missing.find("v(n)"), 4, "v(q)");
    refused(missing, "no column v(q)", "kick case refuses a missing column");
    std::ofstream(folder / "bad_list.csv") << "node,complement,start_s,end_s,charge_c,settle_s\nv(a),v(b),1e-8\n";
    std::string garbled = kick_args;
    garbled.replace(garbled.find((cases / "kick_list.csv").string()), (cases / "kick_list.csv").string().size(),
                    (folder / "bad_list.csv").string());
    refused(garbled, "garbled", "kick case refuses a garbled list");

    // Integrate the spectrum case
    const std::string spectrum_args = "jitter --spectrum '" + (cases / "spectrum.csv").string() +
                                      "' --f0-hz 8e8 --low-hz 1e4 --total total --csv '" +
                                      (folder / "variance.csv").string() + "'";
    run = run_tool(tool, spectrum_args, folder);
    check(run.status == 0, "spectrum case exits cleanly", run.error);
    const auto variance = read_csv(folder / "variance.csv");
    const double white = case_a / std::pow(case_f0, 3);
    check(variance.size() == 4 && variance[2].at(0) == "white" &&
              std::abs(std::atof(variance[2].at(1).c_str()) - white) < 1e-3 * white,
          "spectrum case white variance");
    const double sum = std::atof(variance[2].at(1).c_str()) + std::atof(variance[3].at(1).c_str());
    check_within(run.figures["period_rms_ps"], std::sqrt(sum) * 1e12, 2e-3 * std::sqrt(sum) * 1e12,
               "spectrum case total from its sources");
    refused("jitter --spectrum '" + (cases / "spectrum.csv").string() + "' --f0-hz 8e8 --low-hz 1e4 --total sum --csv '" +
                (folder / "variance.csv").string() + "'",
            "no spectrum column sum", "spectrum case refuses a missing total");
    refused("jitter --spectrum '" + (folder / "none.csv").string() + "' --f0-hz 8e8 --low-hz 1e4 --total total --csv '" +
                (folder / "variance.csv").string() + "'",
            "cannot read", "spectrum case refuses a missing table");
}

// Noise table as names and rows, the comment lines above it left out
struct NoiseTable {
    std::vector<std::string> names;
    std::vector<std::vector<std::string>> rows;
};

NoiseTable read_noise_table(const fs::path& path)
{
    NoiseTable table;
    std::ifstream in(path);
    std::string line;
    while (std::getline(in, line) && !line.empty() && line[0] == '#') {
    }
    std::istringstream header(line);
    for (std::string name; header >> name;)
        table.names.push_back(name);
    while (std::getline(in, line)) {
        std::istringstream fields(line);
        std::vector<std::string> row;
        for (std::string field; fields >> field;)
            row.push_back(field);
        if (!row.empty())
            table.rows.push_back(row);
    }
    return table;
}

// Write the table without some of its vectors, keeping the first rows only
void write_noise_table(const NoiseTable& table, const std::vector<std::string>& dropped, std::size_t rows,
                       const fs::path& path)
{
    std::vector<std::size_t> kept;
    for (std::size_t c = 0; c < table.names.size(); ++c)
        if (std::find(dropped.begin(), dropped.end(), table.names[c]) == dropped.end())
            kept.push_back(c);
    std::ofstream out(path);
    for (std::size_t c : kept)
        out << " " << table.names[c];
    out << "\n";
    for (std::size_t r = 0; r < std::min(rows, table.rows.size()); ++r) {
        for (std::size_t c : kept)
            out << " " << table.rows[r][c];
        out << "\n";
    }
}

// Bench's noise table reader on the committed ngspice table
// The table holds a kit nfet and poly resistor, a plain resistor and a device
// (n1) whose noise has a thermal part and no flicker part. The bench refuses
// n1, so the table reads cleanly only without it.
void test_noise_table(const fs::path& cases, const fs::path& folder)
{
    std::cout << "bench noise table reader on the committed ngspice table\n";
    const fs::path benches = (fs::absolute(cases) / ".." / ".." / ".." / "benches").lexically_normal();
    std::ofstream(folder / "read_noise.py")
        << "import sys\n"
           "from pathlib import Path\n"
           "sys.path.insert(0, sys.argv[1])\n"
           "import jitter\n"
           "frequency, sources = jitter.read_noise(Path(sys.argv[2]))\n"
           "for source in sorted(sources):\n"
           "    print(source, repr(sources[source][0][0]), repr(sources[source][1][0]))\n";
    auto read = [&](const fs::path& table) {
        return run_tool("python3", "'" + (folder / "read_noise.py").string() + "' '" + benches.string() + "' '" +
                                       table.string() + "'",
                        folder);
    };

    // Read the first row of the table by vector name
    const NoiseTable committed = read_noise_table(cases / "noise_table.txt");
    std::map<std::string, double> row;
    for (std::size_t c = 0; c < committed.names.size() && !committed.rows.empty(); ++c)
        row[committed.names[c]] = std::atof(committed.rows[0].at(c).c_str());
    const double nfet = std::pow(row["onoise.m.xm1.msky130_fd_pr__nfet_01v8"], 2);
    const double nfet_flicker = std::pow(row["onoise.m.xm1.msky130_fd_pr__nfet_01v8.1overf"], 2);
    check(row.size() > 20 && nfet > 0 && row.count("onoise_n1") && row.count("onoise_n1_thermal"),
          "noise table case read");

    // Refuse the whole table, whose n1 has no flicker vector
    auto refused = [&](const fs::path& table, const std::string& words, const std::string& name) {
        const auto bad = read(table);
        check(bad.status != 0 && bad.error.find(words) != std::string::npos, name, bad.error);
    };
    refused(cases / "noise_table.txt", "noise vector onoise_n1 has no flicker partner",
            "noise table case refuses a total with a thermal part and no flicker part");

    // Place every vector of the table without n1
    const fs::path paired = folder / "paired_noise.txt";
    write_noise_table(committed, {"onoise_n1", "onoise_n1_thermal"}, committed.rows.size(), paired);
    const auto run = read(paired);
    check(run.status == 0, "noise table case without n1 reads cleanly", run.error);
    std::ifstream out(folder / "tool.out");
    std::map<std::string, std::vector<std::string>> sources;
    for (std::string line; std::getline(out, line);) {
        std::istringstream fields(line);
        std::string source, thermal, flicker;
        if (fields >> source >> thermal >> flicker)
            sources[source] = {thermal, flicker};
    }
    const std::vector<std::string> devices{"r1", "xm1", "xr1"};
    bool placed = sources.size() == devices.size();
    for (const auto& device : devices)
        placed = placed && sources.count(device);
    check(placed, "noise table case places every device");
    if (placed) {
        check_within(std::atof(sources["xm1"][0].c_str()) + std::atof(sources["xm1"][1].c_str()), nfet, 1e-9 * nfet,
                   "noise table case splits the nfet's total");
        check_within(std::atof(sources["xm1"][1].c_str()), nfet_flicker, 1e-9 * nfet_flicker,
                   "noise table case takes the nfet's flicker part");
    }

    // Refuse small garbled tables, two rows each
    auto garbled = [&](const std::vector<std::string>& dropped, const std::string& words, const std::string& name) {
        const fs::path path = folder / "garbled_noise.txt";
        write_noise_table(committed, dropped, 2, path);
        refused(path, words, name);
    };
    garbled({"onoise_n1_thermal"}, "noise vector onoise_n1 has no flicker partner",
            "noise table case refuses a total without any part");
    garbled({"onoise_n1", "onoise_n1_thermal", "onoise_r1_1overf"}, "noise vector onoise_r1 has no flicker partner",
            "noise table case refuses a thermal part without its flicker partner");
    garbled({"onoise_n1", "onoise_n1_thermal", "onoise_r1_thermal"},
            "noise vector onoise_r1 has a flicker part and no thermal partner",
            "noise table case refuses a flicker part without its thermal partner");
    garbled({"onoise_n1", "onoise_n1_thermal", "onoise_r1"},
            "onoise_r1_1overf is a part whose total is not in the table",
            "noise table case refuses a part without its total");

    // Refuse a part of no known kind
    NoiseTable unknown = committed;
    std::replace(unknown.names.begin(), unknown.names.end(), std::string("onoise_r1_thermal"),
                 std::string("onoise_r1_shot"));
    write_noise_table(unknown, {"onoise_n1", "onoise_n1_thermal"}, 2, folder / "garbled_noise.txt");
    refused(folder / "garbled_noise.txt", "onoise_r1_shot is no known part of onoise_r1",
            "noise table case refuses an unknown part");
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc == 3 && std::string(argv[1]) == "--write-cases") {
        write_cases(argv[2]);
        std::cout << "wrote the kick and spectrum cases to " << argv[2] << "\n";
        return 0;
    }
    if (argc != 3) {
        std::cerr << "usage: test_jitter TOOL CASE_FOLDER\n       test_jitter --write-cases FOLDER\n";
        return 2;
    }

    const fs::path folder = checks::temporary_folder("valtic_jitter");

    const std::vector<std::function<void()>> groups{
        test_shifts, test_shift_refusals, test_offset, test_kick_list, test_integration, test_spectrum_table,
        [&] { test_tool(argv[1], argv[2], folder); }, [&] { test_noise_table(argv[2], folder); }};
    return checks::run_groups(groups, folder);
}
