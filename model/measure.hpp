// Waveform measurements
#pragma once

#include <functional>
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

// Straight line through (x0, y0) and (x1, y1), at x
double interpolate(double x0, double y0, double x1, double y1, double x);

// Edges and frequency
double midpoint_threshold(const std::vector<double>& time, const std::vector<double>& values,
                          const Window& window);
std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& values,
                              double threshold, bool rising, const Window& window);
double mean_frequency(const std::vector<double>& edges);

// Plateaus of one run: a band:vctrl level held from start, measured from from to to
// The control voltage keeps its schedule text, which a table may repeat.
struct Plateau {
    int band;
    std::string vctrl_text;
    double vctrl;
    double start;
    double from;
    double to;
};

// Rows of "band vctrl start from to", each plateau starting where the last one ends or later
std::vector<Plateau> parse_schedule(const std::string& text);
std::vector<Plateau> read_schedule(const std::string& path);

// Frequency from the whole periods of each polarity inside a window, so an uneven duty cycle cannot bias it
// Spread is the longest less the shortest period over their mean. A window without a full period gives a count of
// 0 and NaN for the rest.
struct WholePeriods {
    double freq;
    int count;
    double shortest;
    double longest;
    double spread;
};

WholePeriods whole_periods(const std::vector<double>& rising, const std::vector<double>& falling,
                           const Window& window);

// Whether the mean of a column's samples inside the plateau's window lies within 2 mV of its level
bool holds_level(const std::vector<double>& time, const std::vector<double>& values, const Plateau& plateau);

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

// Correction after each reference edge against the phase error there
// The error is the reference edge less the nearest feedback edge, and the value must move with its sign (vctrl
// rises when the feedback leads). Edges whose error is within dead of zero are not judged.
struct PhaseSignCheck {
    int errors;
    int cycles;
    int unjudged;
    double least_move;
};

PhaseSignCheck sign_errors_by_phase(const std::vector<double>& reference_edges,
                                    const std::vector<double>& feedback_edges, const std::vector<double>& time,
                                    const std::vector<double>& values, double from, double to, double before,
                                    double after, double dead);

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

// Quadrature between two clocks, from their rising crossings
// Each cycle of the first clock holds exactly one edge of the second, whose phase after the first is in degrees.
struct Quadrature {
    double phase_deg;
    double least_deg;
    double most_deg;
    double period;
    std::size_t cycles;
};

Quadrature quadrature(const std::vector<double>& first_edges, const std::vector<double>& second_edges);

// Mean share of each period spent high, from rising and falling crossings
struct Duty {
    double fraction;
    std::size_t cycles;
};

Duty duty_cycle(const std::vector<double>& rising, const std::vector<double>& falling);

// Time interval error of successive edges after a linear fit of edge time against edge count
struct IntervalError {
    double peak_to_peak;
    double rms;
    double period;
    std::size_t edges;
};

IntervalError interval_error(const std::vector<double>& edges);

// Interval error of edges against those of a reference run that differs only in the stimulus
// The runs may sit a constant fraction of a period apart. Each edge is paired with the reference edge of its count,
// and the reference's own departure from its straight line is taken out, so a drift common to both runs (a start
// still settling) drops out. Unpaired edges are allowed only at the ends of the span.
IntervalError interval_error_against(const std::vector<double>& edges, const std::vector<double>& reference);

// Peak frequency deviation at a tone, fitted to the period-by-period frequency
double tone_deviation(const std::vector<double>& edges, double tone);

// Quadrature cases of the divider path
// Each case gives the swap in use and the order detector's reading with it, then the phases at the rising and at the
// falling crossings and the single-ended duty cycles of I and Q. The controller latches the reading XOR the swap in
// use as its swap, so a case where that decision differs from the swap in use counts as a detector error and as a
// sequence error.
struct QuadratureCase {
    std::string name;
    int swap;
    int order_read;
    double phase_rising_deg;
    double phase_falling_deg;
    double duty_i_pct;
    double duty_q_pct;
};

struct QuadratureSummary {
    double iq_error_deg;
    int sequence_errors;
    int detector_errors;
    double phase_min_deg;
    double phase_max_deg;
    double duty_min_pct;
    double duty_max_pct;
    std::size_t cases;
};

std::vector<QuadratureCase> parse_quadrature_cases(const std::string& text);
QuadratureSummary summarize_quadrature(const std::vector<QuadratureCase>& cases);

// Band search of the controller
// The search climbs from band 0 to the first band that reaches the target, and keeps the band below where that one
// is strictly nearer. It reads each band's frequency only as it climbs. At a band without a frequency it stops and
// keeps no band (-1), giving the band where it stopped.
struct BandSearch {
    int band;
    int stopped_at;
};

BandSearch climb_bands(int bands, double target, const std::function<double(int)>& band_freq);

// The same search over frequencies indexed by band, failing at a band without one
int search_band(const std::vector<double>& band_freq, double target);

// Band frequencies from "band vctrl freq_hz" lines that hold each band from 0 upward once, at one vctrl
std::vector<double> parse_search_table(const std::string& text);

// Swing of a differential clock over the whole periods between its first and last rising zero crossings in a window
// Peak to peak is the mean over those periods of each one's highest less its lowest sample. The harmonics come from
// the exact integral of the piecewise-linear samples, as amplitudes A1 and A3 of A1 cos(wt + a) + A3 cos(3wt + b),
// and the third's phase is b - 3a, in (-180, 180] degrees, so a flat-topped wave reads near 180 and a pointed one
// near 0. The common mode is the mean of its own column over the same span, or NaN where none is given.
struct ClockSwing {
    double freq;
    int periods;
    double peak_to_peak;
    double fundamental;
    double third_ratio;
    double third_phase_deg;
    double common_mode;
};

ClockSwing clock_swing(const std::vector<double>& time, const std::vector<double>& difference,
                       const std::vector<double>& common, const Window& window);

// Source that gives a node's clock through a resistance, with a capacitance and a load on the node
// The source's first and third harmonics are the node's plus the resistance's drop, from the capacitance's current
// and the load's own (a current column into the load, or none), with amplitudes in volts and the third's phase as in
// ClockSwing. The node's own swing reads its common mode from the common column, if one is given.
struct SourceDrive {
    ClockSwing node;
    double first;
    double third;
    double third_phase_deg;
};

SourceDrive source_drive(const std::vector<double>& time, const std::vector<double>& node,
                         const std::vector<double>& common, const std::vector<double>& current, double resistance,
                         double capacitance, const Window& window);

// Whether a divider divides and keeps dividing over a late window
// The output must give at least three rising edges, every period within 2% of twice the drive's, and the divider's
// own differential output must swing in the window's second half by at least 0.9 of its first half.
struct Division {
    bool divides;
    std::size_t periods;
    double output_freq;
    double early_swing;
    double late_swing;
};

Division judge_division(const std::vector<double>& time, const std::vector<double>& output,
                        const std::vector<double>& divider, double threshold, double drive, const Window& window);

// Swing that the ring delivers against the divider's sensitivity
// Each ring point is "band vctrl ring_hz swing_v", the sensitivity rows "ring_hz swing_v" with the frequency rising.
// The margin is the least of 20 log10(swing / sensitivity) over the points from low to high, the sensitivity taken on
// the straight line between its rows; a point outside the sensitivity's rows fails.
struct RingPoint {
    int band;
    double vctrl;
    double freq;
    double swing;
};

struct SensitivityPoint {
    double freq;
    double swing;
};

struct DriveMargin {
    double margin_db;
    RingPoint worst;
    RingPoint least_swing;
    std::size_t points;
};

std::vector<RingPoint> parse_ring_points(const std::string& text);
std::vector<SensitivityPoint> parse_sensitivity(const std::string& text);
double sensitivity_at(const std::vector<SensitivityPoint>& sensitivity, double freq);
DriveMargin drive_margin(const std::vector<RingPoint>& points, const std::vector<SensitivityPoint>& sensitivity,
                         double low, double high);

}  // namespace measure
