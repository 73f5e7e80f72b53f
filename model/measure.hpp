// Waveform measurements
#pragma once

#include <limits>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace measure {

// Bad input or a window that cannot give the figure
class MeasureError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Target outside the measured control span of the chosen band
class SpanError : public MeasureError {
public:
    using MeasureError::MeasureError;
};

struct Waveform {
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& time() const { return columns.front(); }
    const std::vector<double>& column(const std::string& name) const;
};

struct Window {
    double from = -std::numeric_limits<double>::infinity();
    double to = std::numeric_limits<double>::infinity();
};

Waveform read_wrdata(const std::string& path);

// Edges and frequency
double midpoint_threshold(const std::vector<double>& time, const std::vector<double>& values,
                          const Window& window);
std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& values,
                              double threshold, bool rising, const Window& window);
double mean_frequency(const std::vector<double>& edges);

// Phase error between reference and feedback
struct PhaseSummary {
    double first_ps;
    double last_ps;
    double max_abs_last_ps;
    std::size_t pairs;
};

std::vector<double> phase_errors(const std::vector<double>& reference_edges,
                                 const std::vector<double>& feedback_edges);
PhaseSummary summarize_phase(const std::vector<double>& errors, std::size_t last);

// Phase error per reference cycle, with a column sampled before each comparison
struct Cycle {
    double reference;
    double error;
    double value;
};

// The column is sampled at each reference edge, less before
std::vector<Cycle> cycle_errors(const std::vector<double>& reference_edges, const std::vector<double>& feedback_edges,
                                const std::vector<double>& time, const std::vector<double>& values, double before);

// Direction of a control voltage's move at each reference edge
struct SignWindow {
    double from;
    double to;
    int sign;
};

struct SignCheck {
    int errors;
    int cycles;
    double least_move;
};

// Compares the value after each edge with the value before it; a zero move counts as an error
SignCheck sign_errors(const std::vector<double>& reference_edges, const std::vector<double>& time,
                      const std::vector<double>& values, const std::vector<SignWindow>& windows, double before,
                      double after);

// Reference spur
struct Spur {
    double carrier_dbv;
    double lower_dbc;
    double upper_dbc;
    double spur_dbc;
};

double hann_amplitude(const std::vector<double>& samples, double sample_period, double frequency);
Spur spur(const std::vector<double>& time, const std::vector<double>& values, double carrier,
          double offset, const Window& window);

// Supply power
double average_power(const std::vector<double>& time, const std::vector<double>& voltage,
                     const std::vector<double>& current, const Window& window);

// Divider frames
struct Frame {
    double start;
    double end;
    int length;
};

std::vector<Frame> frames(const std::vector<double>& clock_edges, const std::vector<double>& feedback_edges);
int ratio_errors(const std::vector<Frame>& frames, int expect);
int ratio_errors(const std::vector<Frame>& frames, int expect, int then, double at);

// Band tables
struct TuningPoint {
    double vctrl;
    double freq;
};

using BandTable = std::map<int, std::vector<TuningPoint>>;

struct BandPick {
    int band;
    double vctrl_lock;
    double kring_hz_per_v;
};

struct GainPoint {
    double freq;
    double kring;
};

struct BandGain {
    GainPoint low;
    GainPoint mid;
    GainPoint high;
};

struct Coverage {
    double low;
    double high;
    double overlap;
};

BandTable read_band_table(const std::string& path);
BandTable parse_band_table(const std::string& text);
BandPick pick_band(const BandTable& table, double target, double preset);
// The middle point is the one nearest vctrl = at, or the median where at is NaN
std::map<int, BandGain> band_gains(const BandTable& table, double at = std::numeric_limits<double>::quiet_NaN());
Coverage coverage(const BandTable& table, double divide);

}  // namespace measure
