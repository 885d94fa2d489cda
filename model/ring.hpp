// Ring oscillator as a phase integrator
#pragma once

#include "tuning.hpp"

#include <limits>
#include <vector>

namespace valtic {

// Settling of the ring's frequency, in seconds
struct RingTiming {
    double code_tau = 1.0e-9;     // after a band or fine change
    double bias_tau = 4.0e-9;     // after the bias starts or the mode changes
    double start_delay = 3.0e-9;  // from en to the first ring edge
};

// Tile supply as straight lines between knots
class Supply {
public:
    explicit Supply(double vdd) : knots_{{0.0, vdd}} {}

    // Move linearly from the present value to vdd over edge seconds from t
    void ramp(double t, double vdd, double edge);
    double at(double t) const;

    // End of the stretch from t over which the model may hold the supply
    // constant: the next knot, or t + slice during a ramp.
    double hold_until(double t) const;

    static constexpr double slice = 50e-12;

    // Count of ramps so far, so that a ring can see knots added after it looked
    unsigned version() const { return version_; }

private:
    std::vector<std::pair<double, double>> knots_;
    unsigned version_ = 0;
};

class Ring {
public:
    Ring(const Tuning& tuning, RingTiming timing, const Supply& supply);

    void set_inputs(double t, bool enable, int mode, int band, int fine);
    void stop(double t);                    // the ring stops for good
    void preset(double t, int mode, int band, int fine);  // running and settled at a code
    void set_phase(double t, double phase);  // place the phase, frequency kept
    void set_scale(double t, double scale);  // every static frequency times scale from t

    double phase_at(double t);      // advance to t and give the phase in cycles
    double frequency_at(double t);  // advance to t and give Hz

    // First time up to horizon at which the phase reaches level, else infinity.
    // The ring's state is left where it was.
    double time_of_phase(double level, double horizon) const;

    double target() const { return segment_.target; }
    double time() const { return segment_.start; }

    static constexpr double never = std::numeric_limits<double>::infinity();

private:
    struct Segment {
        double start = 0;
        double phase = 0;
        double frequency = 0;
        double target = 0;
        double tau = 1e-9;
        double end = 0;
    };

    const Tuning& tuning_;
    RingTiming timing_;
    const Supply& supply_;
    Segment segment_;
    bool enable_ = false;
    bool stopped_ = false;
    int mode_ = 1;
    int band_ = 0;
    int fine_ = 0;
    double scale_ = 1;
    double bias_up_ = never;
    double bias_settled_ = 0;
    unsigned supply_version_ = 0;

    double static_frequency(double t) const;
    Segment with_supply(Segment s) const;
    Segment next_segment(const Segment& from) const;
    void rebase(double t);
    void retarget(double tau);
    static double phase_in(const Segment& segment, double t);
    static double frequency_in(const Segment& segment, double t);
};

}  // namespace valtic
