// Model parameter file
#pragma once

#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

namespace loopmodel {

class ParameterError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Piecewise-linear curve over vctrl
// Beyond its ends the curve either keeps the slope of its end segment or holds the end value.
class Curve {
public:
    enum class Ends { slope, hold };

    Curve() = default;
    Curve(std::vector<std::pair<double, double>> points, Ends ends);

    double value(double x) const;
    double slope(double x) const;
    bool empty() const { return points_.empty(); }
    double first_x() const { return points_.front().first; }
    double last_x() const { return points_.back().first; }

    // Solve value(x) = y on the segment containing it, the curve being monotonic
    double solve(double y) const;

private:
    std::size_t segment(double x) const;

    std::vector<std::pair<double, double>> points_;
    Ends ends_ = Ends::slope;
};

struct Parameters {
    std::string corner;
    double vdd = 0.0;
    double fref = 0.0;
    double window_low = 0.0, window_high = 0.0;
    double preset = 0.0;
    double tap_low = 0.0, tap_high = 0.0;
    double clamp_low = 0.0, clamp_high = 0.0;
    double r = 0.0, c1 = 0.0, c2 = 0.0;
    double pfd_overlap = 0.0;

    // Ring frequency per band, pump currents per trim, leakage
    std::map<int, Curve> ring;
    std::map<int, Curve> pump_up;
    std::map<int, Curve> pump_down;
    Curve leak;

    // Net charge on vctrl per reference cycle for coincident reference and feedback edges, per trim
    std::map<int, Curve> pump_charge;

    // Noise and supply pushing
    double ring_f0 = 0.0;
    double ring_isf_rms = 0.0;
    double ring_isf_dc = 0.0;
    double ring_qmax = 0.0;
    double ring_nodes = 0.0;
    double ring_in2_white = 0.0;
    double ring_in2_flicker = 0.0;
    double pump_in2 = 0.0;
    double pushing_hz_per_v = 0.0;
    double pushing_f0 = 0.0;

    std::set<std::string> present;
    std::string source;

    void require(const std::vector<std::string>& keys) const;
};

// Keys that the loop itself needs
extern const std::vector<std::string> loop_keys;
extern const std::vector<std::string> noise_keys;

Parameters parse_parameters(const std::string& text, const std::string& source);
Parameters read_parameters(const std::string& path);

}  // namespace loopmodel
