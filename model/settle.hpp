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

// Settling time constant of a frequency step at t_step from f_initial to
// f_final, from the ring's edges after the step: the slope of
// log |f_final - f(cycle)| against time, anchored at the whole step at t_step,
// over the cycles whose error is at least 5% of the step (the first moving
// cycle always). Leading cycles still within 10% of the old frequency are a
// dead time, and the anchor moves to their end. Errors are floored at 1% of
// the step, so a step that settles within one cycle gives an upper bound.
double settling_tau(const std::vector<double>& edges, double t_step, double f_initial, double f_final);

}  // namespace valtic
