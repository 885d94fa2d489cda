// Tuning table of the ring
#pragma once

#include <array>
#include <istream>
#include <map>
#include <string>
#include <tuple>
#include <vector>

namespace valtic {

// A measured point: mode (1 adaptive), band, fine, supply in volts, MHz
struct TuningPoint {
    int mode;
    int band;
    int fine;
    double vdd;
    double mhz;
};

// Read a table with the header "mode,band,fine,vdd,f_mhz". Lines starting
// with '#' ahead of the header are skipped. Every fault throws
// std::runtime_error naming the source and line.
std::vector<TuningPoint> read_tuning(const std::string& path);
std::vector<TuningPoint> read_tuning(std::istream& in, const std::string& source);

// Which bands a table must hold: every band of each mode that it holds, or
// only the bands that it lists (a table of a few points for one code), where
// a band without its two ends is refused when asked for.
enum class Coverage { every_band, listed_bands };

// Static frequency of the ring from the measured points. A table may hold one
// mode alone, and then every band end of that mode must be there.
// f = f(b, 0) + (f(b, 63) - f(b, 0)) * (S + c S (1 - S)), where S(fine) sums
// the weights of the bits that are set and c is the bow of frequency over the
// fine current. The weights come from points with one fine bit alone in a few
// bands, averaged with the fall from code 63 with that bit alone cleared where
// those points are there too, interpolated in band and scaled to sum to one.
// The bow comes from the difference of that rise and fall (none without the
// cleared points).
// The supply enters as a relative slope per volt, from points away from the
// nominal supply, interpolated in band.
class Tuning {
public:
    explicit Tuning(const std::vector<TuningPoint>& points, double scale = 1.0,
                    Coverage coverage = Coverage::every_band);

    double frequency(int mode, int band, int fine, double vdd) const;  // Hz
    double nominal_vdd() const { return nominal_; }
    double weight(int mode, int band, int bit) const;
    double bow(int mode, int band) const;
    double supply_slope(int mode, int band) const;  // per volt
    bool measured_shape(int mode) const { return !shape_bands_[mode].empty(); }
    bool measured_supply(int mode) const { return !slopes_[mode].empty(); }

private:
    double nominal_;
    double scale_;
    std::array<bool, 2> present_{};
    std::array<std::array<bool, 16>, 2> band_present_{};
    std::array<std::array<std::array<double, 2>, 16>, 2> ends_{};
    std::array<std::map<int, std::array<double, 6>>, 2> shape_bands_;
    std::array<std::map<int, double>, 2> slopes_;
    std::array<std::map<int, double>, 2> bow_bands_;
    std::array<std::array<std::array<double, 6>, 16>, 2> weights_{};
    std::array<std::array<double, 16>, 2> bows_{};
    std::array<std::array<double, 16>, 2> slope_by_band_{};

    double nominal_frequency(int mode, int band, int fine) const;
};

}  // namespace valtic
