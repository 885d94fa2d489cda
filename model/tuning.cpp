// Tuning table of the ring
#include "tuning.hpp"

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

bool parse_int(const std::string& field, int& value)
{
    auto [end, error] = std::from_chars(field.data(), field.data() + field.size(), value);
    return error == std::errc() && end == field.data() + field.size();
}

bool parse_double(const std::string& field, double& value)
{
    auto [end, error] = std::from_chars(field.data(), field.data() + field.size(), value);
    return error == std::errc() && end == field.data() + field.size() && std::isfinite(value);
}

std::vector<std::string> fields(std::string line)
{
    line.erase(std::remove(line.begin(), line.end(), '\r'), line.end());
    std::vector<std::string> parts;
    std::istringstream in(line);
    for (std::string part; std::getline(in, part, ',');)
        parts.push_back(part);
    if (!line.empty() && line.back() == ',')
        parts.push_back("");
    return parts;
}

// Interpolate a value given in some bands to every band, flat beyond the ends
template <typename Value>
Value in_band(const std::map<int, Value>& known, int band)
{
    auto above = known.lower_bound(band);
    if (above == known.end())
        return std::prev(above)->second;
    if (above->first == band || above == known.begin())
        return above->second;
    auto below = std::prev(above);
    const double share = double(band - below->first) / (above->first - below->first);
    Value result = below->second;
    if constexpr (std::is_same_v<Value, double>)
        result = below->second + share * (above->second - below->second);
    else
        for (std::size_t i = 0; i < result.size(); ++i)
            result[i] = below->second[i] + share * (above->second[i] - below->second[i]);
    return result;
}

}  // namespace

std::vector<TuningPoint> read_tuning(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot read tuning table " + path);
    return read_tuning(in, path);
}

std::vector<TuningPoint> read_tuning(std::istream& in, const std::string& source)
{
    std::vector<TuningPoint> points;
    std::size_t number = 0;
    bool header = false;
    for (std::string line; std::getline(in, line);) {
        ++number;
        if (!header) {
            if (!line.empty() && line[0] == '#')
                continue;
            if (fields(line) != std::vector<std::string>{"mode", "band", "fine", "vdd", "f_mhz"})
                throw failure(source, number, "header is not mode,band,fine,vdd,f_mhz");
            header = true;
            continue;
        }
        const auto parts = fields(line);
        TuningPoint point{};
        if (parts.size() != 5 || !parse_int(parts[0], point.mode) || !parse_int(parts[1], point.band) ||
            !parse_int(parts[2], point.fine) || !parse_double(parts[3], point.vdd) ||
            !parse_double(parts[4], point.mhz))
            throw failure(source, number, "unreadable row '" + line + "'");
        if (point.mode < 0 || point.mode > 1 || point.band < 0 || point.band > 15 || point.fine < 0 ||
            point.fine > 63 || point.vdd <= 0 || point.mhz <= 0)
            throw failure(source, number, "value out of range in '" + line + "'");
        points.push_back(point);
    }
    if (!header)
        throw failure(source, number, "no header");
    if (points.empty())
        throw failure(source, number, "no points");
    return points;
}

Tuning::Tuning(const std::vector<TuningPoint>& points, double scale, Coverage coverage) : scale_(scale)
{
    // Take the supply that holds the most points as nominal
    std::map<long, int> count;
    for (const auto& point : points)
        ++count[std::lround(point.vdd * 1000)];
    nominal_ = std::max_element(count.begin(), count.end(), [](auto& a, auto& b) {
                   return a.second < b.second;
               })->first / 1000.0;

    std::map<std::tuple<int, int, int>, double> at_nominal;
    for (const auto& point : points)
        if (std::lround(point.vdd * 1000) == std::lround(nominal_ * 1000))
            at_nominal[{point.mode, point.band, point.fine}] = point.mhz * 1e6;

    // Band ends of every mode that the table holds
    for (const auto& point : points) {
        present_[point.mode] = true;
        band_present_[point.mode][point.band] = true;
    }
    for (int mode = 0; mode < 2; ++mode)
        for (int band = 0; band < 16 && present_[mode]; ++band) {
            if (coverage == Coverage::every_band)
                band_present_[mode][band] = true;
            if (!band_present_[mode][band])
                continue;
            for (int end = 0; end < 2; ++end) {
                auto found = at_nominal.find({mode, band, end * 63});
                if (found == at_nominal.end())
                    throw std::runtime_error("tuning table lacks mode " + std::to_string(mode) + " band " +
                                             std::to_string(band) + " fine " + std::to_string(end * 63) +
                                             " at " + std::to_string(nominal_) + " V");
                ends_[mode][band][end] = found->second;
            }
        }

    // Fine bit weights and the bow where every bit was measured alone
    // The fine DAC adds currents, and the frequency bows over the current
    // share S as h(S) = S + c S (1 - S). A bit of weight w then rises by
    // r = w (1 + c (1 - w)) of the span from code 0 and falls by
    // q = w (1 - c (1 - w)) from code 63, so w is the mean of r and q and
    // c comes from their difference, fitted over the bits.
    for (int mode = 0; mode < 2; ++mode)
        for (int band = 0; band < 16; ++band) {
            std::array<double, 6> rise{}, fall{}, step{};
            bool complete = true, complements = true;
            const double span = ends_[mode][band][1] - ends_[mode][band][0];
            for (int bit = 0; bit < 6 && complete; ++bit) {
                auto found = at_nominal.find({mode, band, 1 << bit});
                complete = found != at_nominal.end();
                if (complete)
                    rise[bit] = found->second - ends_[mode][band][0];
                auto cleared = at_nominal.find({mode, band, 63 - (1 << bit)});
                complements = complements && cleared != at_nominal.end();
                if (complements)
                    fall[bit] = ends_[mode][band][1] - cleared->second;
            }
            if (!complete)
                continue;
            if (!(span > 0))
                throw std::runtime_error("fine span of mode " + std::to_string(mode) + " band " +
                                         std::to_string(band) + " does not rise");

            double sum = 0;
            for (int bit = 0; bit < 6; ++bit) {
                step[bit] = complements ? 0.5 * (rise[bit] + fall[bit]) : rise[bit];
                sum += step[bit];
            }
            if (!(sum > 0))
                throw std::runtime_error("fine bits of mode " + std::to_string(mode) + " band " +
                                         std::to_string(band) + " add up to no rise");
            for (auto& each : step)
                each /= sum;
            shape_bands_[mode][band] = step;

            double bow = 0;
            if (complements) {
                double num = 0, den = 0;
                for (int bit = 0; bit < 6; ++bit) {
                    const double d = 2 * step[bit] * (1 - step[bit]);
                    num += (rise[bit] - fall[bit]) / span * d;
                    den += d * d;
                }
                bow = num / den;
            }
            if (!(std::abs(bow) < 1))
                throw std::runtime_error("fine bits of mode " + std::to_string(mode) + " band " +
                                         std::to_string(band) + " bow the span by " + std::to_string(bow) +
                                         ", which no monotonic DAC does");
            bow_bands_[mode][band] = bow;
        }

    // Fall back on the other mode's shape, then on binary weights with no bow
    for (int mode = 0; mode < 2; ++mode) {
        const int source = !shape_bands_[mode].empty() ? mode : 1 - mode;
        const auto& shapes = shape_bands_[source];
        for (int band = 0; band < 16; ++band) {
            for (int bit = 0; bit < 6; ++bit)
                weights_[mode][band][bit] = shapes.empty() ? (1 << bit) / 63.0 : in_band(shapes, band)[bit];
            bows_[mode][band] = shapes.empty() ? 0.0 : in_band(bow_bands_[source], band);
        }
    }

    // Supply slopes from points away from nominal
    std::array<std::map<int, std::vector<double>>, 2> found;
    for (const auto& point : points) {
        const double offset = point.vdd - nominal_;
        if (std::abs(offset) < 0.0005)
            continue;
        if (!present_[point.mode])
            continue;
        const double base = nominal_frequency(point.mode, point.band, point.fine);
        found[point.mode][point.band].push_back((point.mhz * 1e6 / base - 1) / offset);
    }
    for (int mode = 0; mode < 2; ++mode) {
        for (const auto& [band, values] : found[mode]) {
            double sum = 0;
            for (double value : values)
                sum += value;
            slopes_[mode][band] = sum / values.size();
        }
        for (int band = 0; band < 16; ++band)
            slope_by_band_[mode][band] = slopes_[mode].empty() ? 0.0 : in_band(slopes_[mode], band);
    }
}

double Tuning::nominal_frequency(int mode, int band, int fine) const
{
    double share = 0;
    for (int bit = 0; bit < 6; ++bit)
        if ((fine >> bit) & 1)
            share += weights_[mode][band][bit];
    const double bowed = share + bows_[mode][band] * share * (1 - share);
    const auto& end = ends_[mode][band];
    return end[0] + (end[1] - end[0]) * bowed;
}

double Tuning::frequency(int mode, int band, int fine, double vdd) const
{
    if (mode < 0 || mode > 1 || band < 0 || band > 15 || fine < 0 || fine > 63)
        throw std::out_of_range("no such code");
    if (!present_[mode])
        throw std::out_of_range("the tuning table holds no point in mode " + std::to_string(mode));
    if (!band_present_[mode][band])
        throw std::out_of_range("the tuning table holds no point in mode " + std::to_string(mode) + " band " +
                                std::to_string(band));
    const double base = nominal_frequency(mode, band, fine);
    return scale_ * base * std::max(0.0, 1 + slope_by_band_[mode][band] * (vdd - nominal_));
}

double Tuning::weight(int mode, int band, int bit) const
{
    return weights_.at(mode).at(band).at(bit);
}

double Tuning::bow(int mode, int band) const
{
    return bows_.at(mode).at(band);
}

double Tuning::supply_slope(int mode, int band) const
{
    return slope_by_band_.at(mode).at(band);
}

}  // namespace valtic
