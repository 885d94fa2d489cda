// Waveform measurements
#include "measure.hpp"

#include <algorithm>
#include <charconv>
#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace valtic {

namespace {

std::runtime_error failure(const std::string& source, std::size_t line, const std::string& what)
{
    return std::runtime_error(source + ":" + std::to_string(line) + ": " + what);
}

std::string text(double value)
{
    std::ostringstream out;
    out << value;
    return out.str();
}

bool blank(const std::string& line)
{
    return line.find_first_not_of(" \t\r") == std::string::npos;
}

std::vector<std::string> split(const std::string& line)
{
    std::istringstream words(line);
    std::vector<std::string> fields;
    for (std::string word; words >> word;)
        fields.push_back(word);
    return fields;
}

bool parse_number(const std::string& field, double& value)
{
    const char* first = field.data();
    const char* last = first + field.size();
    if (first != last && *first == '+')
        ++first;
    auto [end, error] = std::from_chars(first, last, value);
    return error == std::errc() && end == last && std::isfinite(value);
}

void check_increasing(const std::vector<double>& edges, const std::string& what)
{
    for (std::size_t k = 1; k < edges.size(); ++k)
        if (!(edges[k] > edges[k - 1]))
            throw std::invalid_argument(what + " edges do not increase at " + text(edges[k]) + " s");
}

}  // namespace

const std::vector<double>& Table::time() const
{
    return columns.front();
}

const std::vector<double>& Table::column(const std::string& name) const
{
    auto found = std::find(names.begin(), names.end(), name);
    if (found == names.end()) {
        std::string known;
        for (const auto& each : names)
            known += " " + each;
        throw std::runtime_error("no column " + name + " (columns:" + known + ")");
    }
    return columns[found - names.begin()];
}

Table read_wrdata(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error(path + ": cannot open");
    return read_wrdata(in, path);
}

Table read_wrdata(std::istream& in, const std::string& source)
{
    Table table;
    std::string line;
    std::size_t number = 0;

    // Find the header
    while (std::getline(in, line)) {
        ++number;
        if (blank(line) || line[line.find_first_not_of(" \t")] == '#')
            continue;
        table.names = split(line);
        break;
    }
    if (table.names.empty())
        throw std::runtime_error(source + ": empty file");
    double probe;
    if (parse_number(table.names.front(), probe))
        throw failure(source, number, "no header of column names (set wr_vecnames)");
    for (std::size_t a = 0; a < table.names.size(); ++a)
        for (std::size_t b = a + 1; b < table.names.size(); ++b)
            if (table.names[a] == table.names[b])
                throw failure(source, number, "column " + table.names[a] + " appears twice (set wr_singlescale)");
    table.columns.resize(table.names.size());

    // Read the rows
    const std::size_t width = table.names.size();
    while (std::getline(in, line)) {
        ++number;
        if (blank(line))
            continue;
        auto fields = split(line);
        if (fields.size() != width)
            throw failure(source, number, std::to_string(fields.size()) + " fields, " +
                                              std::to_string(width) + " expected");
        for (std::size_t c = 0; c < width; ++c) {
            double value;
            if (!parse_number(fields[c], value))
                throw failure(source, number, "unparsable number '" + fields[c] + "'");
            table.columns[c].push_back(value);
        }

        // Allow a repeated time point, as ngspice writes at a breakpoint
        auto& t = table.columns.front();
        if (t.size() > 1 && t[t.size() - 1] < t[t.size() - 2])
            throw failure(source, number, "time decreases from " + text(t[t.size() - 2]) + " to " +
                                              text(t.back()));
    }
    if (table.time().empty())
        throw failure(source, number, "no data rows");
    return table;
}

std::vector<double> crossings(const std::vector<double>& t, const std::vector<double>& v,
                              double threshold, double hysteresis, Edge edge)
{
    if (t.size() != v.size())
        throw std::invalid_argument("time and value differ in length");
    if (!(hysteresis >= 0))
        throw std::invalid_argument("negative hysteresis");

    // Fold a falling edge into a rising one
    const double sign = edge == Edge::rising ? 1.0 : -1.0;
    const double level = sign * threshold;
    const double low = level - hysteresis / 2;
    const double high = level + hysteresis / 2;

    std::vector<double> times;
    bool armed = false;
    bool pending = false;
    double candidate = 0;
    for (std::size_t j = 0; j < t.size(); ++j) {
        const double x = sign * v[j];
        if (x < low) {
            armed = true;
            pending = false;
            continue;
        }
        if (!armed)
            continue;

        // Take the first crossing, confirm it at the upper level
        const double previous = sign * v[j - 1];
        if (!pending && previous < level && x >= level) {
            candidate = t[j - 1] + (level - previous) / (x - previous) * (t[j] - t[j - 1]);
            pending = true;
        }
        if (pending && x >= high) {
            times.push_back(candidate);
            armed = false;
            pending = false;
        }
    }
    return times;
}

double phase(const std::vector<double>& osc_edges, double t)
{
    if (osc_edges.empty() || t < osc_edges.front() || t > osc_edges.back())
        throw std::out_of_range("time " + text(t) + " s lies outside the oscillator's edges");

    auto after = std::upper_bound(osc_edges.begin(), osc_edges.end(), t);
    if (after == osc_edges.end())
        return double(osc_edges.size() - 1);
    const std::size_t i = after - osc_edges.begin() - 1;
    return i + (t - osc_edges[i]) / (osc_edges[i + 1] - osc_edges[i]);
}

std::vector<double> cycle_frequencies(const std::vector<double>& osc_edges,
                                      const std::vector<double>& ref_edges)
{
    check_increasing(osc_edges, "oscillator");
    check_increasing(ref_edges, "reference");
    if (ref_edges.size() < 2)
        throw std::invalid_argument("fewer than two reference edges");

    std::vector<double> frequency;
    for (std::size_t k = 0; k + 1 < ref_edges.size(); ++k)
        frequency.push_back((phase(osc_edges, ref_edges[k + 1]) - phase(osc_edges, ref_edges[k])) /
                            (ref_edges[k + 1] - ref_edges[k]));
    return frequency;
}

double mean_frequency(const std::vector<double>& osc_edges,
                      const std::vector<double>& ref_edges, std::size_t last)
{
    check_increasing(osc_edges, "oscillator");
    check_increasing(ref_edges, "reference");
    if (last == 0)
        throw std::invalid_argument("no reference cycles to average");
    if (ref_edges.size() < last + 1)
        throw std::invalid_argument(std::to_string(ref_edges.size()) + " reference edges, " +
                                    std::to_string(last + 1) + " needed for the last " +
                                    std::to_string(last) + " cycles");

    const double start = ref_edges[ref_edges.size() - 1 - last];
    const double end = ref_edges.back();

    // Refuse a window without an oscillator edge, since its phase would be a guess
    if (std::lower_bound(osc_edges.begin(), osc_edges.end(), start) ==
        std::upper_bound(osc_edges.begin(), osc_edges.end(), end))
        throw std::invalid_argument("no oscillator edge between " + text(start) + " s and " +
                                    text(end) + " s");

    return (phase(osc_edges, end) - phase(osc_edges, start)) / (end - start);
}

double error_pct(double measured, double target)
{
    if (target == 0)
        throw std::invalid_argument("zero target");
    return 100 * (measured - target) / target;
}

DroopResponse droop_response(const std::vector<double>& osc_edges, double step_time, int cycle, int before_cycles)
{
    check_increasing(osc_edges, "oscillator");
    if (cycle < 1 || before_cycles < 1)
        throw std::invalid_argument("the cycle after the step and the cycles before it must be at least 1");

    // Count the edges on each side of the step
    const std::size_t first = std::lower_bound(osc_edges.begin(), osc_edges.end(), step_time) - osc_edges.begin();
    if (first < 2 * std::size_t(before_cycles) + 1)
        throw std::invalid_argument(std::to_string(first) + " oscillator edges before the step at " +
                                    text(step_time) + " s, " + std::to_string(2 * before_cycles + 1) + " needed");
    const std::size_t start = first + cycle - 1;
    if (start + 1 >= osc_edges.size())
        throw std::invalid_argument(std::to_string(osc_edges.size() - first) + " oscillator edges after the step at " +
                                    text(step_time) + " s, " + std::to_string(cycle + 1) + " needed");

    const std::size_t last = first - 1;
    const double before = before_cycles / (osc_edges[last] - osc_edges[last - before_cycles]);
    const double earlier = before_cycles / (osc_edges[last - before_cycles] - osc_edges[last - 2 * before_cycles]);
    const double after = 1 / (osc_edges[start + 1] - osc_edges[start]);
    return DroopResponse{before, after, 100 * (after - before) / before, 100 * (before - earlier) / earlier,
                         osc_edges[start + 1], first};
}

Extremes extremes(const std::vector<double>& values)
{
    if (values.empty())
        throw std::invalid_argument("empty set");

    Extremes result{values[0], 0, values[0], 0, values[0], 0};
    for (std::size_t k = 1; k < values.size(); ++k) {
        if (std::abs(values[k]) > std::abs(result.worst))
            result.worst = values[k], result.worst_index = k;
        if (values[k] > result.max)
            result.max = values[k], result.max_index = k;
        if (values[k] < result.min)
            result.min = values[k], result.min_index = k;
    }
    return result;
}

double mean_power(const std::vector<double>& t, const std::vector<double>& v,
                  const std::vector<double>& i, double start, double end, Drawn drawn)
{
    if (t.size() != v.size() || t.size() != i.size())
        throw std::invalid_argument("time, voltage and current differ in length");
    if (t.empty() || !(start < end) || start < t.front() || end > t.back())
        throw std::invalid_argument("power window " + text(start) + " s to " + text(end) +
                                    " s lies outside the table");

    // Integrate v*i by trapezoids, cutting the end segments at the window
    double energy = 0;
    for (std::size_t j = 0; j + 1 < t.size() && t[j] < end; ++j) {
        const double a = std::max(start, t[j]);
        const double b = std::min(end, t[j + 1]);
        if (b <= a)
            continue;
        const double p0 = v[j] * i[j];
        const double p1 = v[j + 1] * i[j + 1];
        const double slope = (p1 - p0) / (t[j + 1] - t[j]);
        energy += (b - a) * (p0 + slope * (a - t[j]) + p0 + slope * (b - t[j])) / 2;
    }

    const double sign = drawn == Drawn::positive ? 1.0 : -1.0;
    return sign * energy / (end - start);
}

namespace {

int millivolts(double volts)
{
    return int(std::lround(volts * 1000));
}

bool whole(const std::string& field, int low, int high, int& value)
{
    double number = 0;
    if (!parse_number(field, number) || number != std::floor(number) || number < low || number > high)
        return false;
    value = int(number);
    return true;
}

bool parse_point(const std::vector<std::string>& fields, std::size_t first, Point& point)
{
    int mode = 0, band = 0, fine = 0;
    double vdd = 0;
    if (!whole(fields[first], 0, 1, mode) || !whole(fields[first + 1], 0, 15, band) ||
        !whole(fields[first + 2], 0, 63, fine) || !parse_number(fields[first + 3], vdd) || !(vdd > 0))
        return false;
    point = Point{mode, band, fine, millivolts(vdd)};
    return true;
}

std::string name(const Point& point)
{
    return "mode " + std::to_string(std::get<0>(point)) + " band " + std::to_string(std::get<1>(point)) +
           " fine " + std::to_string(std::get<2>(point)) + " at " + std::to_string(std::get<3>(point)) + " mV";
}

}  // namespace

std::vector<Point> read_point_list(std::istream& in, const std::string& source, std::map<Point, int>* periods)
{
    std::vector<Point> points;
    std::string line;
    std::size_t number = 0;

    // Read the header, then one point a line, with its periods where the header names them
    if (!std::getline(in, line))
        throw failure(source, 1, "empty point list");
    ++number;
    if (!line.empty() && line.back() == '\r')
        line.pop_back();
    if (line != "mode,band,fine,vdd" && line != "mode,band,fine,vdd,periods")
        throw failure(source, number, "header is not mode,band,fine,vdd with an optional periods");
    const std::size_t columns = line == "mode,band,fine,vdd" ? 4 : 5;
    while (std::getline(in, line)) {
        ++number;
        if (blank(line))
            continue;
        std::string fields_line = line;
        std::replace(fields_line.begin(), fields_line.end(), ',', ' ');
        const auto fields = split(fields_line);
        Point point;
        int count = 0;
        if (fields.size() != columns || !parse_point(fields, 0, point) ||
            (columns == 5 && !whole(fields[4], 1, 1000, count)))
            throw failure(source, number, "not a point: " + line);
        if (std::find(points.begin(), points.end(), point) != points.end())
            throw failure(source, number, "point listed twice: " + name(point));
        points.push_back(point);
        if (columns == 5 && periods)
            (*periods)[point] = count;
    }
    if (points.empty())
        throw failure(source, number, "no points listed");
    return points;
}

std::map<Point, double> read_points(std::istream& log, const std::string& source,
                                    const std::vector<Point>& expected, int periods,
                                    const std::map<Point, int>& own_periods)
{
    if (periods < 1)
        throw std::invalid_argument("periods must be at least 1");
    for (const auto& [point, count] : own_periods)
        if (count < 1)
            throw std::invalid_argument("periods of " + name(point) + " must be at least 1");
    std::map<Point, double> found;
    std::string line;
    std::size_t number = 0;

    // Take every line that starts as a point line
    while (std::getline(log, line)) {
        ++number;
        const auto fields = split(line);
        if (fields.size() < 2 || fields[0] != "tuning" || fields[1] != "point")
            continue;
        Point point;
        double span = 0;
        if (fields.size() != 7 || !parse_point(fields, 2, point) || !parse_number(fields[6], span))
            throw failure(source, number, "garbled point line: " + line);
        if (!(span > 0))
            throw failure(source, number, "span is not positive: " + line);
        if (std::find(expected.begin(), expected.end(), point) == expected.end())
            throw failure(source, number, "point not asked for: " + name(point));
        if (found.count(point))
            throw failure(source, number, "point printed twice: " + name(point));
        const auto own = own_periods.find(point);
        found[point] = (own == own_periods.end() ? periods : own->second) / span;
    }

    // Every expected point must be there
    std::string missing;
    std::size_t count = 0;
    for (const auto& point : expected)
        if (!found.count(point)) {
            if (count++ < 4)
                missing += (missing.empty() ? "" : ", ") + name(point);
        }
    if (count)
        throw std::runtime_error(source + ": " + std::to_string(count) + " points gave no frequency (" +
                                 missing + (count > 4 ? ", ..." : "") + ")");
    return found;
}

}  // namespace valtic


namespace valtic {

std::map<int, double> read_cycle_frequencies(std::istream& in, const std::string& source)
{
    std::map<int, double> found;
    std::string line;
    std::size_t number = 0;

    // Check the header, then read one cycle a line
    if (!std::getline(in, line))
        throw failure(source, 1, "empty f(k) table");
    ++number;
    if (line.find("k,t_start_ns,f_mhz") != 0)
        throw failure(source, number, "header is not k,t_start_ns,f_mhz");
    while (std::getline(in, line)) {
        ++number;
        if (blank(line))
            continue;
        std::string fields_line = line;
        std::replace(fields_line.begin(), fields_line.end(), ',', ' ');
        const auto fields = split(fields_line);
        double cycle = 0, start = 0, frequency = 0;
        if (fields.size() != 3 || std::count(line.begin(), line.end(), ',') != 2 ||
            !parse_number(fields[0], cycle) || cycle != std::floor(cycle) || std::abs(cycle) > 1e6 ||
            !parse_number(fields[1], start) || !parse_number(fields[2], frequency))
            throw failure(source, number, "garbled row: " + line);
        if (!(frequency > 0))
            throw failure(source, number, "frequency is not positive: " + line);
        if (found.count(int(cycle)))
            throw failure(source, number, "cycle " + std::to_string(int(cycle)) + " appears twice");
        found[int(cycle)] = frequency;
    }
    if (found.empty())
        throw failure(source, number, "no cycles");
    return found;
}

Agreement step_agreement(const std::map<int, double>& transistors, const std::map<int, double>& model,
                         double target_mhz, int cycles)
{
    if (cycles < 1)
        throw std::invalid_argument("at least one cycle must be compared");
    if (!(target_mhz > 0))
        throw std::invalid_argument("target must be positive");

    // Take the difference in every compared cycle
    std::vector<double> difference;
    for (int k = 0; k < cycles; ++k) {
        const auto ours = transistors.find(k);
        const auto theirs = model.find(k);
        if (ours == transistors.end())
            throw std::runtime_error("transistors give no cycle " + std::to_string(k) + " of " +
                                     std::to_string(cycles));
        if (theirs == model.end())
            throw std::runtime_error("model gives no cycle " + std::to_string(k) + " of " +
                                     std::to_string(cycles));
        difference.push_back(theirs->second - ours->second);
    }

    // Scale the worst by the step that the transistors start with
    const double step = transistors.at(0) - target_mhz;
    if (std::abs(step) < 1e-6 * target_mhz)
        throw std::runtime_error("the transistors start at the target, so there is no step");
    const auto worst = extremes(difference);
    return Agreement{100 * std::abs(worst.worst) / std::abs(step), int(worst.worst_index), worst.worst, step};
}

}  // namespace valtic

namespace valtic {

std::map<Point, double> read_frequency_table(std::istream& in, const std::string& source)
{
    std::map<Point, double> table;
    std::string line;
    std::size_t number = 0;

    // Read the header, then one point and its frequency a line
    if (!std::getline(in, line))
        throw failure(source, 1, "empty frequency table");
    ++number;
    if (!line.empty() && line.back() == '\r')
        line.pop_back();
    if (line != "mode,band,fine,vdd,f_mhz")
        throw failure(source, number, "header is not mode,band,fine,vdd,f_mhz");
    while (std::getline(in, line)) {
        ++number;
        if (blank(line))
            continue;
        std::string fields_line = line;
        std::replace(fields_line.begin(), fields_line.end(), ',', ' ');
        const auto fields = split(fields_line);
        Point point;
        double frequency = 0;
        if (fields.size() != 5 || !parse_point(fields, 0, point) || !parse_number(fields[4], frequency) ||
            !(frequency > 0))
            throw failure(source, number, "garbled row: " + line);
        if (table.count(point))
            throw failure(source, number, "point given twice: " + name(point));
        table[point] = frequency;
    }
    if (table.empty())
        throw failure(source, number, "no rows");
    return table;
}

std::vector<FineStep> fine_steps(const std::map<Point, double>& table, int millivolts)
{
    std::vector<FineStep> steps;
    for (int mode : {0, 1})
        for (int band = 0; band < 16; ++band) {
            // Collect the band's codes at the supply
            std::map<int, double> codes;
            for (int fine = 0; fine < 64; ++fine) {
                const auto found = table.find(Point{mode, band, fine, millivolts});
                if (found != table.end())
                    codes[fine] = found->second;
            }
            std::vector<int> starts;
            for (const auto& [fine, frequency] : codes)
                if (fine < 63 && codes.count(fine + 1))
                    starts.push_back(fine);
            if (starts.empty())
                continue;

            // Scale each step by the band's mean step
            const std::string where = "mode " + std::to_string(mode) + " band " + std::to_string(band);
            if (!codes.count(0) || !codes.count(63))
                throw std::runtime_error(where + " has fine steps but lacks fine 0 or 63");
            const double mean_step = (codes[63] - codes[0]) / 63;
            if (!(mean_step > 0))
                throw std::runtime_error(where + " does not rise from fine 0 to 63");
            for (int fine : starts) {
                const double step = codes[fine + 1] - codes[fine];
                steps.push_back(FineStep{mode, band, fine, step, mean_step, step / mean_step - 1});
            }
        }
    return steps;
}

}  // namespace valtic

namespace valtic {

namespace {

// Level of a waveform at a time, linear between samples
double level_at(const std::vector<double>& t, const std::vector<double>& v, double time)
{
    const auto after = std::upper_bound(t.begin(), t.end(), time);
    if (after == t.begin())
        return v.front();
    if (after == t.end())
        return v.back();
    const std::size_t j = std::size_t(after - t.begin());
    const double span = t[j] - t[j - 1];
    return span > 0 ? v[j - 1] + (v[j] - v[j - 1]) * (time - t[j - 1]) / span : v[j];
}

// Low spans of a level: (start, end) from each fall, or the record's start, to the next rise
std::vector<std::pair<double, double>> low_spans(const std::vector<double>& rises, const std::vector<double>& falls,
                                                 bool low_at_start, double start, double end)
{
    std::vector<std::pair<double, double>> spans;
    std::vector<double> froms = falls;
    if (low_at_start)
        froms.insert(froms.begin(), start);
    for (double from : froms) {
        const auto rise = std::upper_bound(rises.begin(), rises.end(), from);
        spans.emplace_back(from, rise == rises.end() ? end : *rise);
    }
    return spans;
}

double ring_period(const std::vector<double>& ring_edges, double time)
{
    const auto after = std::lower_bound(ring_edges.begin(), ring_edges.end(), time);
    const std::size_t count = std::size_t(after - ring_edges.begin());
    if (count < 2)
        throw std::runtime_error("fewer than two ring edges before " + std::to_string(time * 1e9) + " ns");
    const std::size_t periods = std::min<std::size_t>(4, count - 1);
    return (ring_edges[count - 1] - ring_edges[count - 1 - periods]) / double(periods);
}

bool inside(const std::vector<std::pair<double, double>>& spans, double time)
{
    for (const auto& [from, to] : spans)
        if (time > from && time <= to)
            return true;
    return false;
}

}  // namespace

GateCount gate_edges(const std::vector<double>& t, const std::vector<double>& out, const std::vector<double>& en,
                     const std::vector<double>& clk_en, const std::vector<double>& ring, double threshold,
                     double hysteresis, double cycles)
{
    if (t.size() < 2 || out.size() != t.size() || en.size() != t.size() || clk_en.size() != t.size() ||
        ring.size() != t.size())
        throw std::invalid_argument("the gate waveforms differ in length or hold fewer than two samples");
    if (!(cycles >= 0))
        throw std::invalid_argument("negative number of ring periods");
    const double start = t.front();
    const double end = t.back();

    // Edges of every level
    const auto en_rises = crossings(t, en, threshold, hysteresis, Edge::rising);
    const auto en_falls = crossings(t, en, threshold, hysteresis, Edge::falling);
    const auto clk_en_rises = crossings(t, clk_en, threshold, hysteresis, Edge::rising);
    const auto clk_en_falls = crossings(t, clk_en, threshold, hysteresis, Edge::falling);
    const auto ring_edges = crossings(t, ring, threshold, hysteresis, Edge::rising);
    std::vector<GateEdge> edges;
    for (double time : crossings(t, out, threshold, hysteresis, Edge::rising))
        edges.push_back(GateEdge{time, true});
    for (double time : crossings(t, out, threshold, hysteresis, Edge::falling))
        edges.push_back(GateEdge{time, false});
    std::sort(edges.begin(), edges.end(), [](const GateEdge& a, const GateEdge& b) { return a.time < b.time; });

    // Windows where clk_out must hold
    const auto en_low = low_spans(en_rises, en_falls, en.front() < threshold, start, end);
    auto quiet = low_spans(clk_en_rises, clk_en_falls, clk_en.front() < threshold, start, end);
    for (auto& span : quiet)
        if (span.first > start || clk_en.front() >= threshold)
            span.first += cycles * ring_period(ring_edges, span.first);

    // Set apart the edge that clears a high clk_out at each fall of en
    std::vector<double> clears;
    for (double fall : en_falls) {
        if (level_at(t, out, fall) <= threshold)
            continue;
        const auto next = std::find_if(edges.begin(), edges.end(), [&](const GateEdge& e) { return e.time > fall; });
        if (next != edges.end() && !next->rising && next->time <= fall + ring_period(ring_edges, fall))
            clears.push_back(next->time);
    }

    GateCount count;
    for (const auto& edge : edges) {
        if (std::find(clears.begin(), clears.end(), edge.time) != clears.end())
            count.cleared.push_back(edge);
        else if (inside(en_low, edge.time) || inside(quiet, edge.time))
            count.stray.push_back(edge);
    }

    // Count the edges of each enabled window
    for (double rise : clk_en_rises) {
        if (level_at(t, en, rise) <= threshold)
            continue;
        double to = end;
        const auto clk_en_fall = std::upper_bound(clk_en_falls.begin(), clk_en_falls.end(), rise);
        if (clk_en_fall != clk_en_falls.end())
            to = std::min(to, *clk_en_fall);
        const auto en_fall = std::upper_bound(en_falls.begin(), en_falls.end(), rise);
        if (en_fall != en_falls.end())
            to = std::min(to, *en_fall);
        const auto inside_window = std::count_if(edges.begin(), edges.end(),
                                                 [&](const GateEdge& e) { return e.time > rise && e.time <= to; });
        count.enabled.push_back(GateWindow{rise, to, std::size_t(inside_window), ring_period(ring_edges, to)});
    }
    return count;
}

}  // namespace valtic
