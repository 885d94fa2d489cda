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

double settling_tau(const std::vector<double>& edges, double t_step, double f_initial, double f_final)
{
    if (edges.size() < 2)
        throw std::invalid_argument("fewer than two edges after the step");
    if (!(f_final > 0) || !(f_initial >= 0))
        throw std::invalid_argument("frequencies must be positive");
    const double step = std::abs(f_final - f_initial);
    if (step < 1e-3 * f_final)
        throw std::invalid_argument("no frequency step");
    if (!(edges.front() >= t_step))
        throw std::invalid_argument("an edge comes before the step");

    // Anchor the fit at the step, where the error is the whole step, and move
    // the anchor past leading cycles that have not yet moved, as a dead time
    double n = 1, sx = 0, sy = std::log(step), sxx = 0, sxy = 0;
    bool moving = false;
    for (std::size_t i = 0; i + 1 < edges.size(); ++i) {
        const double period = edges[i + 1] - edges[i];
        if (!(period > 0))
            throw std::invalid_argument("edges do not increase");
        const double size = std::max(std::abs(f_final - 1 / period), 0.01 * step);
        if (!moving && size >= 0.9 * step) {
            const double anchor = edges[i + 1] - t_step;
            sx = anchor;
            sxx = anchor * anchor;
            sxy = anchor * sy;
            continue;
        }
        if (moving && size < 0.05 * step)
            break;
        moving = true;
        const double x = 0.5 * (edges[i] + edges[i + 1]) - t_step, y = std::log(size);
        n += 1;
        sx += x;
        sy += y;
        sxx += x * x;
        sxy += x * y;
    }
    const double slope = (n * sxy - sx * sy) / (n * sxx - sx * sx);
    if (!(slope < 0))
        throw std::invalid_argument("the frequency does not approach its final value");
    return -1 / slope;
}

}  // namespace valtic
