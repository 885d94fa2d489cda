// Period jitter estimate
#include "jitter.hpp"

#include <algorithm>
#include <charconv>
#include <cmath>
#include <sstream>
#include <stdexcept>

namespace valtic {

namespace {

const double pi = std::acos(-1.0);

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

bool parse_number(const std::string& field, double& value)
{
    const char* first = field.data();
    const char* last = first + field.size();
    if (first != last && *first == '+')
        ++first;
    auto [end, error] = std::from_chars(first, last, value);
    return error == std::errc() && end == last && std::isfinite(value);
}

std::vector<std::string> split_csv(std::string line)
{
    if (!line.empty() && line.back() == '\r')
        line.pop_back();
    std::vector<std::string> fields;
    std::istringstream parts(line);
    for (std::string field; std::getline(parts, field, ',');)
        fields.push_back(field);
    if (!line.empty() && line.back() == ',')
        fields.push_back("");
    return fields;
}

bool blank(const std::string& line)
{
    return line.find_first_not_of(" \t\r") == std::string::npos;
}

double fraction(double x)
{
    return x - std::floor(x);
}

// Least squares by Householder QR, refusing a rank-deficient system
std::vector<double> least_squares(std::vector<std::vector<double>> a, std::vector<double> y,
                                  const std::vector<std::string>& unknowns)
{
    const std::size_t rows = a.size();
    const std::size_t cols = unknowns.size();
    if (rows < cols)
        throw std::invalid_argument(std::to_string(rows) + " crossings for " + std::to_string(cols) + " unknowns");

    double largest = 0;
    for (std::size_t k = 0; k < cols; ++k) {
        double norm = 0;
        for (std::size_t r = k; r < rows; ++r)
            norm += a[r][k] * a[r][k];
        norm = std::sqrt(norm);
        largest = std::max(largest, norm);
        if (!(norm > 1e-9 * largest) || norm == 0)
            throw std::invalid_argument("the crossings do not fix " + unknowns[k]);
        const double alpha = a[k][k] > 0 ? -norm : norm;
        std::vector<double> v(rows - k);
        for (std::size_t r = k; r < rows; ++r)
            v[r - k] = a[r][k];
        v[0] -= alpha;
        double vnorm = 0;
        for (double x : v)
            vnorm += x * x;
        if (vnorm == 0)
            continue;

        // Reflect the remaining columns and the data
        for (std::size_t c = k; c < cols; ++c) {
            double dot = 0;
            for (std::size_t r = k; r < rows; ++r)
                dot += v[r - k] * a[r][c];
            const double scale = 2 * dot / vnorm;
            for (std::size_t r = k; r < rows; ++r)
                a[r][c] -= scale * v[r - k];
        }
        double dot = 0;
        for (std::size_t r = k; r < rows; ++r)
            dot += v[r - k] * y[r];
        const double scale = 2 * dot / vnorm;
        for (std::size_t r = k; r < rows; ++r)
            y[r] -= scale * v[r - k];
    }

    // Back-substitute
    std::vector<double> x(cols);
    for (std::size_t k = cols; k-- > 0;) {
        double sum = y[k];
        for (std::size_t c = k + 1; c < cols; ++c)
            sum -= a[k][c] * x[c];
        x[k] = sum / a[k][k];
    }
    return x;
}

// Read up to the header, past comment lines
bool header_line(std::istream& in, std::string& line, std::size_t& number)
{
    while (std::getline(in, line)) {
        ++number;
        if (line.empty() || line[0] != '#')
            return true;
    }
    return false;
}

}  // namespace

std::vector<Kick> read_kicks(std::istream& in, const std::string& source)
{
    std::string line;
    std::size_t number = 0;
    if (!header_line(in, line, number))
        throw std::runtime_error(source + ": empty kick list");
    if (split_csv(line) != std::vector<std::string>{"node", "complement", "start_s", "end_s", "charge_c", "settle_s"})
        throw failure(source, number, "header is not node,complement,start_s,end_s,charge_c,settle_s");

    std::vector<Kick> kicks;
    while (std::getline(in, line)) {
        ++number;
        if (blank(line))
            continue;
        const auto fields = split_csv(line);
        Kick kick;
        if (fields.size() != 6 || fields[0].empty() || fields[1].empty() ||
            !parse_number(fields[2], kick.start) || !parse_number(fields[3], kick.end) ||
            !parse_number(fields[4], kick.charge) || !parse_number(fields[5], kick.settle))
            throw failure(source, number, "garbled kick '" + line + "'");
        kick.node = fields[0];
        kick.complement = fields[1] == "-" ? "" : fields[1];
        if (!(kick.end > kick.start) || kick.charge == 0 || kick.settle < 0)
            throw failure(source, number, "a kick needs end after start, a charge and a settle of zero or more");
        if (!kicks.empty() && kick.start < kicks.back().end + kicks.back().settle)
            throw failure(source, number, "kick starts before the one above it has settled");
        kicks.push_back(kick);
    }
    if (kicks.empty())
        throw failure(source, number, "no kicks");
    return kicks;
}

KickFit kick_shifts(const std::vector<double>& rising, const std::vector<double>& falling,
                    const std::vector<Kick>& kicks, int pattern)
{
    if (pattern < 2 || pattern % 2 != 0)
        throw std::invalid_argument("the pattern must be an even number of crossings");
    if (kicks.empty())
        throw std::invalid_argument("no kicks");

    // Merge the crossings and check that they alternate
    std::vector<std::pair<double, bool>> merged;
    for (double t : rising)
        merged.push_back({t, true});
    for (double t : falling)
        merged.push_back({t, false});
    std::sort(merged.begin(), merged.end());
    for (std::size_t i = 1; i < merged.size(); ++i)
        if (merged[i].second == merged[i - 1].second)
            throw std::invalid_argument("reference crossings do not alternate at " + text(merged[i].first) + " s");
    const std::size_t n = merged.size();

    // Keep the crossings outside every kick's window
    std::vector<std::size_t> used;
    std::vector<int> before(n, 0);
    for (std::size_t i = 0; i < n; ++i) {
        const double t = merged[i].first;
        bool inside = false;
        int count = 0;
        for (const auto& kick : kicks) {
            if (t >= kick.start && t <= kick.end + kick.settle)
                inside = true;
            if (t > kick.end)
                ++count;
        }
        before[i] = count;
        if (!inside)
            used.push_back(i);
    }

    // Refuse a kick without a crossing to read it from, or too short a lead
    std::size_t lead = 0;
    for (std::size_t i : used)
        lead += before[i] == 0;
    if (lead < std::size_t(2 * pattern))
        throw std::invalid_argument("the reference has " + std::to_string(lead) + " unkicked crossings before the first kick, " +
                                    std::to_string(2 * pattern) + " needed");
    for (std::size_t j = 0; j < kicks.size(); ++j) {
        const bool read = std::any_of(used.begin(), used.end(), [&](std::size_t i) { return before[i] == int(j + 1); });
        if (!read)
            throw std::invalid_argument("kick " + std::to_string(j) + " at " + text(kicks[j].start) +
                                        " s has no crossing between its settling and the next kick");
    }

    // Fit pattern offsets, a slope, a slow drift and a step for each kick, in ns
    std::vector<std::string> unknowns;
    for (int q = 0; q < pattern; ++q)
        unknowns.push_back("pattern offset " + std::to_string(q));
    unknowns.push_back("the period");
    unknowns.push_back("the drift");
    unknowns.push_back("the drift's change");
    for (std::size_t j = 0; j < kicks.size(); ++j)
        unknowns.push_back("the shift of kick " + std::to_string(j));
    const double origin = merged.front().first;
    std::vector<std::vector<double>> a;
    std::vector<double> y;
    for (std::size_t i : used) {
        std::vector<double> row(unknowns.size(), 0.0);
        const double u = double(i) / double(n);
        row[i % pattern] = 1;
        row[pattern] = u;
        row[pattern + 1] = u * u;
        row[pattern + 2] = u * u * u;
        for (int j = 0; j < before[i]; ++j)
            row[pattern + 3 + j] = 1;
        a.push_back(row);
        y.push_back((merged[i].first - origin) * 1e9);
    }
    const auto x = least_squares(a, y, unknowns);

    KickFit fit;
    fit.used = used.size();
    fit.period = 2 * (x[pattern] + x[pattern + 1] + 0.75 * x[pattern + 2]) / double(n) * 1e-9;
    if (!(fit.period > 0))
        throw std::invalid_argument("the fitted period is not positive");
    double squares = 0;
    for (std::size_t r = 0; r < a.size(); ++r) {
        double model = 0;
        for (std::size_t c = 0; c < x.size(); ++c)
            model += a[r][c] * x[c];
        squares += (y[r] - model) * (y[r] - model);
    }
    fit.residual_rms = std::sqrt(squares / double(a.size())) * 1e-9;

    // Read each kick's shift, and its phase after the fitted rising crossing before it
    for (std::size_t j = 0; j < kicks.size(); ++j)
        fit.shift.push_back(x[pattern + 3 + j] * 1e-9);
    auto fitted = [&](std::size_t i) {
        const double u = double(i) / double(n);
        double t = x[i % pattern] + x[pattern] * u + x[pattern + 1] * u * u + x[pattern + 2] * u * u * u;
        for (int j = 0; j < before[i]; ++j)
            t += x[pattern + 3 + j];
        return origin + t * 1e-9;
    };
    for (std::size_t j = 0; j < kicks.size(); ++j) {
        double last = -1;
        for (std::size_t i = 0; i < n && merged[i].first < kicks[j].start; ++i)
            if (merged[i].second && before[i] == int(j))
                last = fitted(i);
        if (last < 0)
            throw std::invalid_argument("kick " + std::to_string(j) + " has no rising crossing since the kick before");
        const double centre = (kicks[j].start + kicks[j].end) / 2;
        fit.phase.push_back(fraction((centre - last) / fit.period));
    }
    return fit;
}

double frame_offset(const std::vector<double>& reference_rising, const std::vector<double>& node_rising,
                    double period, double until)
{
    if (!(period > 0))
        throw std::invalid_argument("the period must be positive");
    double sine = 0, cosine = 0;
    std::size_t count = 0;
    for (double t : node_rising) {
        if (t > until)
            break;
        auto after = std::upper_bound(reference_rising.begin(), reference_rising.end(), t);
        if (after == reference_rising.begin())
            continue;
        const double angle = 2 * pi * (t - *(after - 1)) / period;
        sine += std::sin(angle);
        cosine += std::cos(angle);
        ++count;
    }
    if (count < 2)
        throw std::invalid_argument("fewer than two node crossings after a reference crossing before " + text(until) + " s");
    return fraction(std::atan2(sine, cosine) / (2 * pi));
}

const std::vector<double>& Spectrum::column(const std::string& name) const
{
    auto found = std::find(names.begin(), names.end(), name);
    if (found == names.end())
        throw std::runtime_error("no spectrum column " + name);
    return columns[found - names.begin()];
}

Spectrum read_spectrum(std::istream& in, const std::string& source)
{
    std::string line;
    std::size_t number = 0;
    if (!header_line(in, line, number))
        throw std::runtime_error(source + ": empty spectrum");
    const auto header = split_csv(line);
    if (header.size() < 2 || header[0] != "frequency_hz")
        throw failure(source, number, "header is not frequency_hz followed by column names");
    Spectrum spectrum;
    for (std::size_t c = 1; c < header.size(); ++c) {
        if (header[c].empty() || std::count(header.begin() + 1, header.end(), header[c]) != 1)
            throw failure(source, number, "column names must be given once each");
        spectrum.names.push_back(header[c]);
    }
    spectrum.columns.resize(spectrum.names.size());

    while (std::getline(in, line)) {
        ++number;
        if (blank(line))
            continue;
        const auto fields = split_csv(line);
        if (fields.size() != header.size())
            throw failure(source, number, std::to_string(fields.size()) + " fields, " +
                                              std::to_string(header.size()) + " expected");
        std::vector<double> values;
        for (const auto& field : fields) {
            double value;
            if (!parse_number(field, value))
                throw failure(source, number, "unparsable number '" + field + "'");
            values.push_back(value);
        }
        if (!(values[0] > 0) || (!spectrum.frequency.empty() && !(values[0] > spectrum.frequency.back())))
            throw failure(source, number, "frequencies must be positive and increase");
        spectrum.frequency.push_back(values[0]);
        for (std::size_t c = 1; c < values.size(); ++c) {
            if (values[c] < 0)
                throw failure(source, number, "negative phase noise in column " + spectrum.names[c - 1]);
            spectrum.columns[c - 1].push_back(values[c]);
        }
    }
    if (spectrum.frequency.size() < 2)
        throw failure(source, number, "fewer than two frequencies");
    return spectrum;
}

double period_variance(const std::vector<double>& frequency, const std::vector<double>& phase_noise,
                       double f0, double low)
{
    const std::size_t n = frequency.size();
    if (n < 2 || phase_noise.size() != n)
        throw std::invalid_argument("a spectrum needs two or more points and one value for each");
    for (std::size_t k = 0; k < n; ++k) {
        if (!(frequency[k] > 0) || (k && !(frequency[k] > frequency[k - 1])))
            throw std::invalid_argument("spectrum frequencies must be positive and increase");
        if (!(phase_noise[k] >= 0) || !std::isfinite(phase_noise[k]))
            throw std::invalid_argument("spectrum values must be finite and not negative");
    }
    if (!(f0 > 0))
        throw std::invalid_argument("the carrier frequency must be positive");
    if (!(low >= frequency.front()) || !(low < frequency.back()))
        throw std::invalid_argument("the lower limit " + text(low) + " Hz lies outside the spectrum");

    // Interpolate as a power law, linearly where a point is zero
    auto spectrum = [&](double f) {
        if (f >= frequency.back())
            return phase_noise.back() * (frequency.back() / f) * (frequency.back() / f);
        auto upper = std::upper_bound(frequency.begin(), frequency.end(), f);
        const std::size_t k = std::max<std::size_t>(1, upper - frequency.begin());
        const double f1 = frequency[k - 1], f2 = frequency[k];
        const double l1 = phase_noise[k - 1], l2 = phase_noise[k];
        if (l1 <= 0 || l2 <= 0)
            return l1 + (l2 - l1) * (f - f1) / (f2 - f1);
        return l1 * std::pow(l2 / l1, std::log(f / f1) / std::log(f2 / f1));
    };
    auto integrand = [&](double f) {
        const double s = std::sin(pi * f / f0);
        return spectrum(f) * s * s;
    };

    // Integrate below f0/4 in log steps, then in steps of f0/256 up to 64 f0
    double integral = 0;
    const double knee = std::max(low, f0 / 4);
    if (low < knee) {
        const int steps = 2 * int(std::ceil(100 * std::log10(knee / low)));
        const double h = std::log(knee / low) / steps;
        for (int k = 0; k <= steps; ++k) {
            const double f = low * std::exp(k * h);
            const double weight = (k == 0 || k == steps) ? 1 : (k % 2 ? 4 : 2);
            integral += weight * integrand(f) * f * h / 3;
        }
    }
    const double top = std::max(64 * f0, 2 * knee);
    const int steps = 2 * int(std::ceil(128 * (top - knee) / f0));
    const double h = (top - knee) / steps;
    for (int k = 0; k <= steps; ++k) {
        const double weight = (k == 0 || k == steps) ? 1 : (k % 2 ? 4 : 2);
        integral += weight * integrand(knee + k * h) * h / 3;
    }

    // Continue as 1/f^2 with sin^2 at its mean of one half
    integral += spectrum(top) * top / 2;

    const double w0 = 2 * pi * f0;
    return 8 * integral / (w0 * w0);
}

}  // namespace valtic
