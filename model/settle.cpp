// Settling measurements on f(k)
#include "settle.hpp"

#include <cmath>
#include <stdexcept>
#include <string>

namespace valtic {

std::size_t settled_from(const std::vector<double>& values, double target, double tolerance)
{
    if (values.empty())
        throw std::invalid_argument("no cycles to judge");
    if (!(target > 0) || !(tolerance > 0))
        throw std::invalid_argument("target and tolerance must be positive");
    std::size_t first = values.size();
    while (first > 0) {
        const double value = values[first - 1];
        if (!std::isfinite(value))
            throw std::invalid_argument("cycle " + std::to_string(first - 1) + " has no finite frequency");
        if (std::abs(value / target - 1) > tolerance)
            break;
        --first;
    }
    for (std::size_t k = 0; k < first; ++k)
        if (!std::isfinite(values[k]))
            throw std::invalid_argument("cycle " + std::to_string(k) + " has no finite frequency");
    return first;
}

double settling_time(const std::vector<double>& frequency, const std::vector<double>& start,
                     double event, double target, double tolerance)
{
    if (frequency.size() != start.size())
        throw std::invalid_argument("frequencies and start times differ in number");
    std::vector<double> judged;
    std::vector<double> times;
    for (std::size_t k = 0; k < frequency.size(); ++k)
        if (start[k] >= event) {
            judged.push_back(frequency[k]);
            times.push_back(start[k]);
        }
    if (judged.empty())
        throw std::invalid_argument("no cycle starts after the event");
    const std::size_t first = settled_from(judged, target, tolerance);
    if (first == judged.size())
        return unsettled;
    return times[first] - event;
}

double settling_tau(const std::vector<double>& edges, double f_final)
{
    if (edges.size() < 4)
        throw std::invalid_argument("fewer than four edges after the step");
    if (!(f_final > 0))
        throw std::invalid_argument("final frequency must be positive");
    std::vector<double> t, error;
    for (std::size_t i = 0; i + 1 < edges.size(); ++i) {
        const double period = edges[i + 1] - edges[i];
        if (!(period > 0))
            throw std::invalid_argument("edges do not increase");
        t.push_back(0.5 * (edges[i] + edges[i + 1]));
        error.push_back(f_final - 1 / period);
    }
    const double first = std::abs(error.front());
    if (first < 1e-3 * f_final)
        throw std::invalid_argument("no frequency step after the first edge");
    double n = 0, sx = 0, sy = 0, sxx = 0, sxy = 0;
    for (std::size_t i = 0; i < t.size(); ++i) {
        const double size = std::abs(error[i]);
        if (size < 0.03 * first)
            break;
        const double x = t[i] - t.front(), y = std::log(size);
        n += 1;
        sx += x;
        sy += y;
        sxx += x * x;
        sxy += x * y;
    }
    if (n < 2)
        throw std::invalid_argument("fewer than two cycles inside the fitted span");
    const double slope = (n * sxy - sx * sy) / (n * sxx - sx * sx);
    if (!(slope < 0))
        throw std::invalid_argument("the frequency does not approach its final value");
    return -1 / slope;
}

}  // namespace valtic
