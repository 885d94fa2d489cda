// Settling measurements on f(k)
#pragma once

#include <cstddef>
#include <limits>
#include <vector>

namespace valtic {

constexpr double unsettled = std::numeric_limits<double>::infinity();

// First index from which every value lies within tolerance (a fraction) of
// target, or values.size() when the last value lies outside.
std::size_t settled_from(const std::vector<double>& values, double target, double tolerance);

// Time from event until f(k) stays within tolerance of target to the end,
// where start[k] is the start time of cycle k. A cycle that starts before the
// event is not judged. Gives unsettled when the last cycle lies outside.
double settling_time(const std::vector<double>& frequency, const std::vector<double>& start,
                     double event, double target, double tolerance);

// Settling time constant of a frequency step, from the edges of the cycles
// after the step: the slope of log |f_final - f(cycle)| against time, fitted
// from the first cycle up to the first one whose error falls below 3% of the
// first. The error's size is fitted, so an undershoot counts as settling.
double settling_tau(const std::vector<double>& edges, double f_final);

}  // namespace valtic
