// Period jitter estimate
#pragma once

#include <istream>
#include <string>
#include <vector>

namespace valtic {

// Charge kicks
// A kick list has the header node,complement,start_s,end_s,charge_c,settle_s
// and one kick a row in time order. node and complement name wave columns,
// complement is "-" for a node without a differential partner, and the
// charge goes into the node. Crossings from start to end + settle are left
// out of the fit, because the ring is still recovering there.
struct Kick {
    std::string node;
    std::string complement;
    double start;
    double end;
    double charge;
    double settle;
};

// Lines starting with '#' ahead of the header are skipped.
std::vector<Kick> read_kicks(std::istream& in, const std::string& source);

// Phase shifts read from the reference crossings
// Crossing i of the reference (rising and falling alternately) is fitted as
// a[i mod pattern] + b u + c u^2 + d u^3 + the shifts of every kick before
// it, with u = i / n, so a slow drift of the ring's frequency is taken out. The shift of a kick is positive when the later edges come late.
// phase is the kick's centre after the last rising crossing before its
// start, in cycles of the fitted period.
struct KickFit {
    double period;
    double residual_rms;
    std::size_t used;
    std::vector<double> shift;
    std::vector<double> phase;
};

KickFit kick_shifts(const std::vector<double>& rising, const std::vector<double>& falling,
                    const std::vector<Kick>& kicks, int pattern);

// Rising crossings of a node after those of the reference, in cycles from 0
// to 1, averaged on the circle over the node's crossings before until
double frame_offset(const std::vector<double>& reference_rising, const std::vector<double>& node_rising,
                    double period, double until);

// Phase noise spectra
// A spectrum table has the header frequency_hz followed by one name a
// column, and one row a frequency, increasing. Each column is a single-
// sideband phase noise L(f) in 1/Hz (not dB), zero or positive.
struct Spectrum {
    std::vector<std::string> names;
    std::vector<double> frequency;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& column(const std::string& name) const;
};

// Lines starting with '#' ahead of the header are skipped.
Spectrum read_spectrum(std::istream& in, const std::string& source);

// Variance of one period, s^2: 8 / (2 pi f0)^2 times the integral from low
// upward of L(f) sin^2(pi f / f0). L is interpolated as a power law between
// the table's points and continued as 1/f^2 above the last. low must lie
// inside the table.
double period_variance(const std::vector<double>& frequency, const std::vector<double>& phase_noise,
                       double f0, double low);

}  // namespace valtic
