// Waveform measurements
#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <fstream>
#include <iterator>

#include "text.hpp"

namespace measure {

namespace {

const double pi = 3.14159265358979323846;

// Clip the window to the data and check that it is usable
// Edges need no data outside the window, but a resampled or averaged window must lie inside the data.
Window clip(const std::vector<double>& time, const Window& window, bool covered)
{
    if (time.size() < 2)
        throw MeasureError("fewer than 2 time points");
    if (!(window.from < window.to))
        throw MeasureError("window start is not before its end");
    if (covered && std::isfinite(window.from) && window.from < time.front())
        throw MeasureError("window starts before the data");
    if (covered && std::isfinite(window.to) && window.to > time.back())
        throw MeasureError("window ends after the data");
    if (window.to < time.front() || window.from > time.back())
        throw MeasureError("window lies outside the data");
    return {std::max(window.from, time.front()), std::min(window.to, time.back())};
}

// Interpolate a column linearly at a time inside the data
double value_at(const std::vector<double>& time, const std::vector<double>& values, double when)
{
    auto upper = std::upper_bound(time.begin(), time.end(), when);
    if (upper == time.begin())
        return values.front();
    if (upper == time.end())
        return values.back();
    std::size_t i = upper - time.begin();
    return interpolate(time[i - 1], values[i - 1], time[i], values[i], when);
}

double decibels(double ratio)
{
    // Floor the ratio so that a spectrum with an exact zero still prints a number
    return 20.0 * std::log10(std::max(ratio, 1e-20));
}

// Solve a small linear system by Gauss-Jordan elimination with partial pivoting
std::vector<double> solve(std::vector<std::vector<double>> matrix, std::vector<double> right)
{
    std::size_t size = right.size();
    for (std::size_t i = 0; i < size; ++i) {
        std::size_t pivot = i;
        for (std::size_t j = i + 1; j < size; ++j)
            if (std::fabs(matrix[j][i]) > std::fabs(matrix[pivot][i]))
                pivot = j;
        if (matrix[pivot][i] == 0.0)
            throw MeasureError("singular fit");
        std::swap(matrix[i], matrix[pivot]);
        std::swap(right[i], right[pivot]);
        for (std::size_t j = 0; j < size; ++j) {
            if (j == i)
                continue;
            double factor = matrix[j][i] / matrix[i][i];
            for (std::size_t k = i; k < size; ++k)
                matrix[j][k] -= factor * matrix[i][k];
            right[j] -= factor * right[i];
        }
    }
    for (std::size_t i = 0; i < size; ++i)
        right[i] /= matrix[i][i];
    return right;
}

// Points of a column from first to last, the ends interpolated
void span_points(const std::vector<double>& time, const std::vector<double>& values, double first, double last,
                 std::vector<double>& at, std::vector<double>& value)
{
    at.assign(1, first);
    value.assign(1, value_at(time, values, first));
    for (std::size_t i = 0; i < time.size(); ++i)
        if (time[i] > first && time[i] < last) {
            at.push_back(time[i]);
            value.push_back(values[i]);
        }
    at.push_back(last);
    value.push_back(value_at(time, values, last));
}

// First and third harmonics of a column from first to last at a frequency, as A e^(jb) of A cos(kwt + b)
// Each harmonic is integrated exactly over the straight segments between samples. Times run from the span's start,
// so the exponentials keep their precision.
void odd_harmonics(const std::vector<double>& time, const std::vector<double>& values, double first, double last,
                   double freq, std::complex<double> harmonic[2])
{
    std::vector<double> at;
    std::vector<double> value;
    span_points(time, values, first, last, at, value);
    double omega = 2.0 * pi * freq;
    for (int h = 0; h < 2; ++h) {
        std::complex<double> rate(0.0, -(2 * h + 1) * omega);
        std::complex<double> sum = 0.0;
        for (std::size_t i = 1; i < at.size(); ++i) {
            double t0 = at[i - 1] - first;
            double t1 = at[i] - first;
            if (t1 <= t0)
                continue;
            double slope = (value[i] - value[i - 1]) / (t1 - t0);
            std::complex<double> e0 = std::exp(rate * t0);
            std::complex<double> e1 = std::exp(rate * t1);
            sum += (value[i] * e1 - value[i - 1] * e0) / rate - slope * (e1 - e0) / (rate * rate);
        }
        harmonic[h] = 2.0 * sum / (last - first);
    }
}

// Phase of the third harmonic against three times the fundamental's, in (-180, 180] degrees
double third_phase(const std::complex<double> harmonic[2])
{
    double phase = std::remainder(std::arg(harmonic[1]) - 3.0 * std::arg(harmonic[0]), 2.0 * pi);
    if (phase <= -pi)
        phase += 2.0 * pi;
    return phase * 180.0 / pi;
}

// Mean of a column from first to last
double span_mean(const std::vector<double>& time, const std::vector<double>& values, double first, double last)
{
    std::vector<double> at;
    std::vector<double> value;
    span_points(time, values, first, last, at, value);
    double area = 0.0;
    for (std::size_t i = 1; i < at.size(); ++i)
        area += 0.5 * (value[i] + value[i - 1]) * (at[i] - at[i - 1]);
    return area / (last - first);
}

}  // namespace

double interpolate(double x0, double y0, double x1, double y1, double x)
{
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
}

const std::vector<double>& Waveform::column(const std::string& name) const
{
    auto found = std::find(names.begin(), names.end(), name);
    if (found == names.end())
        throw MeasureError("no column '" + name + "'");
    if (std::find(found + 1, names.end(), name) != names.end())
        throw MeasureError("column '" + name + "' appears twice");
    return columns[found - names.begin()];
}

Waveform read_wrdata(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError(path + ": cannot open");

    // Read the header of vector names
    Waveform waveform;
    std::string line;
    std::size_t line_number = 0;
    while (waveform.names.empty() && std::getline(file, line)) {
        ++line_number;
        waveform.names = split(line);
    }
    if (waveform.names.empty())
        throw MeasureError(path + ": empty file");
    if (waveform.names.front() != "time")
        throw MeasureError(path + ": first column is '" + waveform.names.front() + "', not 'time'");
    waveform.columns.resize(waveform.names.size());

    // Read one row per time point
    while (std::getline(file, line)) {
        ++line_number;
        std::vector<std::string> fields = split(line);
        if (fields.empty())
            continue;
        std::string where = path + ":" + std::to_string(line_number);
        if (fields.size() != waveform.names.size())
            throw MeasureError(where + ": " + std::to_string(fields.size()) + " fields, header has " +
                               std::to_string(waveform.names.size()));
        for (std::size_t i = 0; i < fields.size(); ++i)
            waveform.columns[i].push_back(parse_number(fields[i], where));
        const std::vector<double>& time = waveform.columns.front();
        if (time.size() > 1 && !(time.back() > time[time.size() - 2]))
            throw MeasureError(where + ": time does not increase");
    }
    if (waveform.time().size() < 2)
        throw MeasureError(path + ": fewer than 2 data rows");
    return waveform;
}

double midpoint_threshold(const std::vector<double>& time, const std::vector<double>& values,
                          const Window& window)
{
    Window span = clip(time, window, false);
    double low = std::numeric_limits<double>::infinity();
    double high = -low;
    std::size_t count = 0;
    for (std::size_t i = 0; i < time.size(); ++i) {
        if (time[i] < span.from || time[i] > span.to)
            continue;
        low = std::min(low, values[i]);
        high = std::max(high, values[i]);
        ++count;
    }
    if (count < 2)
        throw MeasureError("window holds fewer than 2 time points");
    return 0.5 * (low + high);
}

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& values,
                              double threshold, bool rising, const Window& window)
{
    Window span = clip(time, window, false);
    std::vector<double> edges;
    for (std::size_t i = 1; i < time.size(); ++i) {
        // Take a crossing when the sample pair straddles the threshold in the chosen direction
        bool crossed = rising ? (values[i - 1] < threshold && values[i] >= threshold)
                              : (values[i - 1] > threshold && values[i] <= threshold);
        if (!crossed)
            continue;
        double when = interpolate(values[i - 1], time[i - 1], values[i], time[i], threshold);
        if (when >= span.from && when <= span.to)
            edges.push_back(when);
    }
    return edges;
}

double mean_frequency(const std::vector<double>& edges)
{
    if (edges.size() < 3)
        throw MeasureError("fewer than 3 edges for a frequency");
    return (edges.size() - 1) / (edges.back() - edges.front());
}

std::vector<Plateau> parse_schedule(const std::string& text)
{
    std::vector<Plateau> schedule;
    for (const auto& [where, fields] : rows(text)) {
        if (fields.size() != 5)
            throw MeasureError(where + ": expected 'band vctrl start from to'");
        Plateau plateau{parse_whole(fields[0], where, 0, 7), fields[1], parse_number(fields[1], where),
                        parse_number(fields[2], where), parse_number(fields[3], where), parse_number(fields[4], where)};
        if (!(plateau.start <= plateau.from && plateau.from < plateau.to))
            throw MeasureError(where + ": the plateau's times are not in order");
        if (!schedule.empty() && plateau.start < schedule.back().to)
            throw MeasureError(where + ": the plateau starts before the last one ends");
        schedule.push_back(plateau);
    }
    if (schedule.empty())
        throw MeasureError("empty schedule");
    return schedule;
}

std::vector<Plateau> read_schedule(const std::string& path)
{
    return parse_file(path, parse_schedule);
}

WholePeriods whole_periods(const std::vector<double>& rising, const std::vector<double>& falling,
                           const Window& window)
{
    // Sum the span from the first to the last edge of each polarity
    double total = 0.0;
    double shortest = std::numeric_limits<double>::infinity();
    double longest = 0.0;
    int count = 0;
    for (const std::vector<double>* edges : {&rising, &falling}) {
        bool started = false;
        double first = 0.0;
        double last = 0.0;
        for (double edge : *edges) {
            if (edge < window.from || edge > window.to)
                continue;
            if (!started) {
                first = edge;
                started = true;
            } else {
                if (!(edge > last))
                    throw MeasureError("edges are not in time order");
                shortest = std::min(shortest, edge - last);
                longest = std::max(longest, edge - last);
                ++count;
            }
            last = edge;
        }
        total += last - first;
    }
    const double nan = std::numeric_limits<double>::quiet_NaN();
    if (count == 0)
        return {nan, 0, nan, nan, nan};
    double mean = total / count;
    return {1.0 / mean, count, shortest, longest, (longest - shortest) / mean};
}

bool holds_level(const std::vector<double>& time, const std::vector<double>& values, const Plateau& plateau)
{
    double sum = 0.0;
    int samples = 0;
    for (std::size_t i = 0; i < time.size(); ++i)
        if (time[i] >= plateau.from && time[i] <= plateau.to) {
            sum += values[i];
            ++samples;
        }
    return samples > 0 && std::fabs(sum / samples - plateau.vctrl) <= 2e-3;
}

std::vector<double> phase_errors(const std::vector<double>& reference_edges,
                                 const std::vector<double>& feedback_edges)
{
    if (reference_edges.empty() || feedback_edges.empty())
        throw MeasureError("no edges to pair");
    std::vector<double> errors;
    for (double reference : reference_edges) {
        // Pair with the nearest feedback edge on either side
        auto after = std::lower_bound(feedback_edges.begin(), feedback_edges.end(), reference);
        double nearest;
        if (after == feedback_edges.end())
            nearest = feedback_edges.back();
        else if (after == feedback_edges.begin())
            nearest = *after;
        else
            nearest = (*after - reference < reference - *(after - 1)) ? *after : *(after - 1);
        errors.push_back(reference - nearest);
    }
    return errors;
}

PhaseSummary summarize_phase(const std::vector<double>& errors, std::size_t last)
{
    if (last < 1)
        throw MeasureError("the count of last pairs must be at least 1");
    if (errors.size() < last)
        throw MeasureError(std::to_string(errors.size()) + " pairs, fewer than the last " +
                           std::to_string(last) + " asked for");
    double worst = 0.0;
    for (std::size_t i = errors.size() - last; i < errors.size(); ++i)
        worst = std::max(worst, std::fabs(errors[i]));
    return {errors.front() * 1e12, errors.back() * 1e12, worst * 1e12, errors.size()};
}

std::vector<Cycle> cycle_errors(const std::vector<double>& reference_edges, const std::vector<double>& feedback_edges,
                                const std::vector<double>& time, const std::vector<double>& values, double before)
{
    if (!(before >= 0.0))
        throw MeasureError("the sampling lead must not be negative");
    if (time.size() < 2 || values.size() != time.size())
        throw MeasureError("sampled column does not match the time points");
    std::vector<double> errors = phase_errors(reference_edges, feedback_edges);
    std::vector<Cycle> result;
    for (std::size_t k = 0; k < errors.size(); ++k) {
        double reference = reference_edges[k];
        double when = reference - before;
        if (when < time.front() || when > time.back())
            throw MeasureError("sample before the reference edge at " + std::to_string(reference) +
                               " s lies outside the data");
        result.push_back({reference, errors[k], value_at(time, values, when)});
    }
    return result;
}

SignCheck sign_errors(const std::vector<double>& reference_edges, const std::vector<double>& time,
                      const std::vector<double>& values, const std::vector<SignWindow>& windows, double before,
                      double after)
{
    if (!(before > 0.0) || !(after > 0.0))
        throw MeasureError("the times before and after each edge must be positive");
    if (windows.empty())
        throw MeasureError("no window of expected sign");
    if (time.size() < 2 || values.size() != time.size())
        throw MeasureError("sampled column does not match the time points");
    SignCheck check{0, 0, std::numeric_limits<double>::infinity()};
    for (const SignWindow& window : windows) {
        if (!(window.from < window.to))
            throw MeasureError("window start is not before its end");
        if (window.sign != 1 && window.sign != -1)
            throw MeasureError("expected sign must be 1 or -1");
        int judged = 0;
        for (double edge : reference_edges) {
            if (edge < window.from || edge > window.to)
                continue;
            if (edge - before < time.front() || edge + after > time.back())
                throw MeasureError("samples around the edge at " + std::to_string(edge) + " s lie outside the data");

            // Take the move in the expected direction, so a wrong sign is negative
            double move = window.sign * (value_at(time, values, edge + after) - value_at(time, values, edge - before));
            if (!(move > 0.0))
                ++check.errors;
            check.least_move = std::min(check.least_move, move);
            ++judged;
        }
        if (judged == 0)
            throw MeasureError("no reference edge in the window from " + std::to_string(window.from) + " to " +
                               std::to_string(window.to) + " s");
        check.cycles += judged;
    }
    return check;
}

PhaseSignCheck sign_errors_by_phase(const std::vector<double>& reference_edges,
                                    const std::vector<double>& feedback_edges, const std::vector<double>& time,
                                    const std::vector<double>& values, double from, double to, double before,
                                    double after, double dead)
{
    if (!(before > 0.0) || !(after > 0.0) || !(dead >= 0.0))
        throw MeasureError("the times before and after each edge must be positive, the dead band not negative");
    if (!(from < to))
        throw MeasureError("window start is not before its end");
    if (time.size() < 2 || values.size() != time.size())
        throw MeasureError("sampled column does not match the time points");
    if (feedback_edges.empty())
        throw MeasureError("no feedback edge");
    PhaseSignCheck check{0, 0, 0, std::numeric_limits<double>::infinity()};
    for (std::size_t k = 0; k < reference_edges.size(); ++k) {
        double edge = reference_edges[k];
        if (edge < from || edge > to)
            continue;
        if (edge - before < time.front() || edge + after > time.back())
            throw MeasureError("samples around the edge at " + std::to_string(edge) + " s lie outside the data");

        // Pair the edge with the nearest feedback edge, which must lie within half a reference period
        double nearest = feedback_edges.front();
        for (double feedback : feedback_edges)
            if (std::fabs(feedback - edge) < std::fabs(nearest - edge))
                nearest = feedback;
        double spacing = k + 1 < reference_edges.size() ? reference_edges[k + 1] - edge : edge - reference_edges[k - 1];
        if (std::fabs(nearest - edge) > 0.5 * spacing)
            throw MeasureError("no feedback edge within half a period of the reference edge at " + std::to_string(edge) +
                               " s");
        double error = edge - nearest;
        if (std::fabs(error) <= dead) {
            ++check.unjudged;
            continue;
        }

        // Take the move in the direction that the error calls for, so a wrong sign is negative
        double move = (error > 0.0 ? 1.0 : -1.0) * (value_at(time, values, edge + after) - value_at(time, values, edge - before));
        if (!(move > 0.0))
            ++check.errors;
        check.least_move = std::min(check.least_move, move);
        ++check.cycles;
    }
    if (check.cycles + check.unjudged == 0)
        throw MeasureError("no reference edge in the window");
    return check;
}

double hann_amplitude(const std::vector<double>& samples, double sample_period, double frequency)
{
    // Run the Goertzel recursion on the windowed samples
    std::size_t count = samples.size();
    double omega = 2.0 * pi * frequency * sample_period;
    double coefficient = 2.0 * std::cos(omega);
    double previous = 0.0;
    double before_previous = 0.0;
    for (std::size_t k = 0; k < count; ++k) {
        double weight = 0.5 * (1.0 - std::cos(2.0 * pi * k / count));
        double state = weight * samples[k] + coefficient * previous - before_previous;
        before_previous = previous;
        previous = state;
    }
    double power = previous * previous + before_previous * before_previous -
                   coefficient * previous * before_previous;

    // Scale to the peak amplitude of a sine, since the Hann weights sum to count / 2
    return 2.0 * std::sqrt(std::max(power, 0.0)) / (0.5 * count);
}

Spur spur(const std::vector<double>& time, const std::vector<double>& values, double carrier,
          double offset, const Window& window)
{
    if (!(carrier > 0.0) || !(offset > 0.0) || !(offset < carrier))
        throw MeasureError("carrier and offset must be positive, offset below carrier");
    Window span = clip(time, window, true);
    double duration = span.to - span.from;

    // Check the window against the offset period
    // Sidebands one bin from the carrier would sit on the Hann main lobe, so two periods is the minimum.
    double periods = duration * offset;
    if (periods < 2.0 - 1e-6)
        throw MeasureError("window is shorter than 2 offset periods");
    if (std::fabs(periods - std::round(periods)) > 0.01)
        throw MeasureError("window is not a whole number of offset periods");

    // Resample onto a uniform grid
    std::size_t count = static_cast<std::size_t>(std::ceil(duration * carrier * 64.0));
    double step = duration / count;
    std::vector<double> samples(count);
    std::size_t i = 1;
    for (std::size_t k = 0; k < count; ++k) {
        double when = span.from + k * step;
        while (i < time.size() - 1 && time[i] < when)
            ++i;
        samples[k] = interpolate(time[i - 1], values[i - 1], time[i], values[i], when);
    }

    // Compare the sidebands with the carrier
    double carrier_amplitude = hann_amplitude(samples, step, carrier);
    if (!(carrier_amplitude > 0.0))
        throw MeasureError("no carrier");
    double lower = hann_amplitude(samples, step, carrier - offset) / carrier_amplitude;
    double upper = hann_amplitude(samples, step, carrier + offset) / carrier_amplitude;
    Spur result;
    result.carrier_dbv = decibels(carrier_amplitude / std::sqrt(2.0));
    result.lower_dbc = decibels(lower);
    result.upper_dbc = decibels(upper);
    result.spur_dbc = std::max(result.lower_dbc, result.upper_dbc);
    return result;
}

double average_power(const std::vector<double>& time, const std::vector<double>& voltage,
                     const std::vector<double>& current, const Window& window)
{
    Window span = clip(time, window, true);

    // Take delivered power as -V*I, since ngspice counts source current into the + node
    std::vector<double> power(time.size());
    for (std::size_t i = 0; i < time.size(); ++i)
        power[i] = -voltage[i] * current[i];

    // Integrate by trapezoids, with interpolated ends
    std::vector<double> when{span.from};
    std::vector<double> level{value_at(time, power, span.from)};
    for (std::size_t i = 0; i < time.size(); ++i) {
        if (time[i] > span.from && time[i] < span.to) {
            when.push_back(time[i]);
            level.push_back(power[i]);
        }
    }
    when.push_back(span.to);
    level.push_back(value_at(time, power, span.to));
    double energy = 0.0;
    for (std::size_t i = 1; i < when.size(); ++i)
        energy += 0.5 * (level[i] + level[i - 1]) * (when[i] - when[i - 1]);
    return energy / (span.to - span.from);
}

std::vector<Frame> frames(const std::vector<double>& clock_edges, const std::vector<double>& feedback_edges)
{
    if (feedback_edges.size() < 2)
        throw MeasureError("fewer than 2 feedback edges");
    std::vector<Frame> result;
    for (std::size_t i = 1; i < feedback_edges.size(); ++i) {
        // Count clock edges in [previous feedback edge, next feedback edge)
        double start = feedback_edges[i - 1];
        double end = feedback_edges[i];
        auto first = std::lower_bound(clock_edges.begin(), clock_edges.end(), start);
        auto stop = std::lower_bound(clock_edges.begin(), clock_edges.end(), end);
        result.push_back({start, end, static_cast<int>(stop - first)});
    }
    return result;
}

int ratio_errors(const std::vector<Frame>& frames, int expect)
{
    if (frames.size() < 4)
        throw MeasureError("fewer than 4 frames");
    int errors = 0;
    for (const Frame& frame : frames)
        if (frame.length != expect)
            ++errors;
    return errors;
}

int ratio_errors(const std::vector<Frame>& frames, int expect, int then, double at)
{
    if (frames.size() < 4)
        throw MeasureError("fewer than 4 frames");
    int errors = 0;
    bool changed = false;
    for (const Frame& frame : frames) {
        // Allow the old ratio before the change and the new one after it, never the old after the new
        bool old_ratio = frame.length == expect && frame.start < at && !changed;
        bool new_ratio = frame.length == then && frame.end > at;
        if (new_ratio)
            changed = true;
        else if (!old_ratio)
            ++errors;
    }
    if (!changed)
        throw MeasureError("no frame of the new ratio " + std::to_string(then));
    return errors;
}

Quadrature quadrature(const std::vector<double>& first_edges, const std::vector<double>& second_edges)
{
    if (first_edges.size() < 3)
        throw MeasureError("fewer than 3 edges of the first clock for a quadrature");

    // Take the one edge of the second clock inside each cycle of the first
    std::vector<double> phases;
    for (std::size_t k = 1; k < first_edges.size(); ++k) {
        double start = first_edges[k - 1];
        double end = first_edges[k];
        if (!(end > start))
            throw MeasureError("edges of the first clock do not increase");
        auto first = std::lower_bound(second_edges.begin(), second_edges.end(), start);
        auto stop = std::lower_bound(second_edges.begin(), second_edges.end(), end);
        if (stop - first != 1)
            throw MeasureError("cycle " + std::to_string(k) + " of the first clock holds " +
                               std::to_string(stop - first) + " edges of the second, not 1");
        phases.push_back(360.0 * (*first - start) / (end - start));
    }

    // Unwrap against the first cycle, so phases on both sides of 0 deg average correctly
    Quadrature result{0.0, 0.0, 0.0, 0.0, phases.size()};
    for (double& phase : phases) {
        if (phase - phases.front() > 180.0)
            phase -= 360.0;
        else if (phase - phases.front() < -180.0)
            phase += 360.0;
    }
    double sum = 0.0;
    for (double phase : phases)
        sum += phase;
    double mean = sum / phases.size();
    double turn = 360.0 * std::floor(mean / 360.0);
    result.phase_deg = mean - turn;
    result.least_deg = *std::min_element(phases.begin(), phases.end()) - turn;
    result.most_deg = *std::max_element(phases.begin(), phases.end()) - turn;
    result.period = (first_edges.back() - first_edges.front()) / phases.size();
    return result;
}

Duty duty_cycle(const std::vector<double>& rising, const std::vector<double>& falling)
{
    if (rising.size() < 2)
        throw MeasureError("fewer than 2 rising edges for a duty cycle");

    // Take the one falling edge inside each period
    double sum = 0.0;
    for (std::size_t k = 1; k < rising.size(); ++k) {
        double start = rising[k - 1];
        double end = rising[k];
        if (!(end > start))
            throw MeasureError("rising edges do not increase");
        auto first = std::upper_bound(falling.begin(), falling.end(), start);
        auto stop = std::lower_bound(falling.begin(), falling.end(), end);
        if (stop - first != 1)
            throw MeasureError("period " + std::to_string(k) + " holds " + std::to_string(stop - first) +
                               " falling edges, not 1");
        sum += (*first - start) / (end - start);
    }
    return {sum / (rising.size() - 1), rising.size() - 1};
}

IntervalError interval_error(const std::vector<double>& edges)
{
    if (edges.size() < 4)
        throw MeasureError("fewer than 4 edges for an interval error");

    // Fit edge time against edge count, centred for precision
    double count = edges.size();
    double middle = (count - 1) / 2;
    double mean_time = 0.0;
    for (double edge : edges)
        mean_time += edge;
    mean_time /= count;
    double covariance = 0.0;
    double variance = 0.0;
    for (std::size_t k = 0; k < edges.size(); ++k) {
        covariance += (k - middle) * (edges[k] - mean_time);
        variance += (k - middle) * (k - middle);
    }
    double period = covariance / variance;
    if (!(period > 0.0))
        throw MeasureError("edges do not advance");

    // Check every interval, since a missing or extra edge shifts the count
    for (std::size_t k = 1; k < edges.size(); ++k) {
        double interval = edges[k] - edges[k - 1];
        if (interval < 0.5 * period || interval > 1.5 * period)
            throw MeasureError("interval " + std::to_string(k) + " is " + std::to_string(interval / period) +
                               " periods, an edge is missing or extra");
    }

    double lowest = std::numeric_limits<double>::infinity();
    double highest = -lowest;
    double square = 0.0;
    for (std::size_t k = 0; k < edges.size(); ++k) {
        double residual = edges[k] - mean_time - period * (k - middle);
        lowest = std::min(lowest, residual);
        highest = std::max(highest, residual);
        square += residual * residual;
    }
    return {highest - lowest, std::sqrt(square / count), period, edges.size()};
}

IntervalError interval_error_against(const std::vector<double>& edges, const std::vector<double>& reference)
{
    IntervalError own = interval_error(reference);
    double start = 0.0;
    for (std::size_t k = 0; k < reference.size(); ++k)
        start += reference[k] - own.period * k;
    start /= reference.size();
    if (edges.empty())
        throw MeasureError("no edge to set against the reference run");

    // Find the constant offset between the runs, a fraction of a period, from the edges' phases on the reference line
    // The two runs can start a good part of a period apart, since the ripple moves the start.
    double sine = 0.0;
    double cosine = 0.0;
    for (double edge : edges) {
        double phase = 2 * M_PI * (edge - start) / own.period;
        sine += std::sin(phase);
        cosine += std::cos(phase);
    }
    double offset = std::atan2(sine, cosine) / (2 * M_PI);

    // Pair each edge with the reference edge of its count, allowing unpaired ones only at the ends of the span
    std::vector<double> corrected;
    bool ended = false;
    for (double edge : edges) {
        double count = std::round((edge - start) / own.period - offset);
        if (count < 0 || count >= static_cast<double>(reference.size())) {
            if (!corrected.empty())
                ended = true;
            continue;
        }
        if (ended)
            throw MeasureError("an edge inside the span has no partner in the reference run");
        std::size_t index = static_cast<std::size_t>(count);
        if (std::fabs(edge - reference[index] - offset * own.period) > 0.25 * own.period)
            throw MeasureError("the edge at " + std::to_string(edge) + " s does not follow the reference run");
        double drift = reference[index] - start - own.period * index;
        corrected.push_back(edge - drift);
    }
    if (corrected.size() + 2 < std::min(edges.size(), reference.size()))
        throw MeasureError("only " + std::to_string(corrected.size()) + " of " + std::to_string(edges.size()) +
                           " edges pair with the reference run");
    return interval_error(corrected);
}

double tone_deviation(const std::vector<double>& edges, double tone)
{
    if (!(tone > 0.0))
        throw MeasureError("tone must be positive");
    if (edges.size() < 8)
        throw MeasureError("fewer than 8 edges for a tone fit");
    double middle = 0.5 * (edges.front() + edges.back());
    if ((edges.back() - edges.front()) * tone < 2.0)
        throw MeasureError("edges span fewer than 2 periods of the tone");

    // Fit each period's frequency, placed at its midpoint, to a constant, a drift and the tone
    std::vector<std::vector<double>> normal(4, std::vector<double>(4, 0.0));
    std::vector<double> right(4, 0.0);
    for (std::size_t k = 1; k < edges.size(); ++k) {
        double interval = edges[k] - edges[k - 1];
        if (!(interval > 0.0))
            throw MeasureError("edges do not increase");
        double when = 0.5 * (edges[k] + edges[k - 1]);
        double angle = 2.0 * pi * tone * when;
        double basis[4] = {1.0, when - middle, std::sin(angle), std::cos(angle)};
        for (int i = 0; i < 4; ++i) {
            for (int j = 0; j < 4; ++j)
                normal[i][j] += basis[i] * basis[j];
            right[i] += basis[i] / interval;
        }
    }
    std::vector<double> fit = solve(normal, right);
    return std::hypot(fit[2], fit[3]);
}

std::vector<QuadratureCase> parse_quadrature_cases(const std::string& text)
{
    std::vector<QuadratureCase> cases;
    for (const auto& [where, fields] : rows(text)) {
        if (fields.size() != 7)
            throw MeasureError(where + ": expected 'case swap order_read phase_rising phase_falling duty_i duty_q'");
        QuadratureCase entry{fields[0], 0, 0, 0.0, 0.0, 0.0, 0.0};
        if (fields[1] != "0" && fields[1] != "1")
            throw MeasureError(where + ": the swap is not 0 or 1");
        if (fields[2] != "0" && fields[2] != "1")
            throw MeasureError(where + ": the order reading is not 0 or 1");
        entry.swap = fields[1] == "1";
        entry.order_read = fields[2] == "1";
        entry.phase_rising_deg = parse_number(fields[3], where);
        entry.phase_falling_deg = parse_number(fields[4], where);
        entry.duty_i_pct = parse_number(fields[5], where);
        entry.duty_q_pct = parse_number(fields[6], where);
        for (double phase : {entry.phase_rising_deg, entry.phase_falling_deg})
            if (phase < 0.0 || phase >= 360.0)
                throw MeasureError(where + ": phase outside 0 to 360 deg");
        for (double duty : {entry.duty_i_pct, entry.duty_q_pct})
            if (!(duty > 0.0 && duty < 100.0))
                throw MeasureError(where + ": duty cycle outside 0 to 100%");
        cases.push_back(entry);
    }
    if (cases.empty())
        throw MeasureError("no quadrature case");
    return cases;
}

QuadratureSummary summarize_quadrature(const std::vector<QuadratureCase>& cases)
{
    if (cases.empty())
        throw MeasureError("no quadrature case");
    QuadratureSummary summary{0.0, 0, 0, 360.0, 0.0, 100.0, 0.0, cases.size()};
    for (const QuadratureCase& entry : cases) {
        // Count I leading Q as a Q edge within half a cycle after the I edge, at both crossings
        bool ordered = true;
        for (double phase : {entry.phase_rising_deg, entry.phase_falling_deg}) {
            ordered = ordered && phase > 0.0 && phase < 180.0;
            summary.iq_error_deg = std::max(summary.iq_error_deg, std::fabs(phase - 90.0));
            summary.phase_min_deg = std::min(summary.phase_min_deg, phase);
            summary.phase_max_deg = std::max(summary.phase_max_deg, phase);
        }
        // Check the controller's swap decision
        bool decided = (entry.order_read ^ entry.swap) == entry.swap;
        if (!decided)
            ++summary.detector_errors;
        if (!ordered || !decided)
            ++summary.sequence_errors;
        summary.duty_min_pct = std::min({summary.duty_min_pct, entry.duty_i_pct, entry.duty_q_pct});
        summary.duty_max_pct = std::max({summary.duty_max_pct, entry.duty_i_pct, entry.duty_q_pct});
    }
    return summary;
}

BandSearch climb_bands(int bands, double target, const std::function<double(int)>& band_freq)
{
    if (bands < 1)
        throw MeasureError("no band to search");
    if (!(target > 0.0))
        throw MeasureError("target must be positive");
    double below = 0.0;
    for (int band = 0; band < bands; ++band) {
        double freq = band_freq(band);
        if (!(freq > 0.0))
            return {-1, band};
        if (freq < target) {
            below = freq;
            continue;
        }

        // Keep the band below only where it is strictly nearer
        // The controller compares counts of 256 reference cycles, which this compares as frequencies, so a tie
        // keeps the band that reached the target.
        if (band > 0 && target - below < freq - target)
            return {band - 1, -1};
        return {band, -1};
    }
    return {bands - 1, -1};
}

int search_band(const std::vector<double>& band_freq, double target)
{
    BandSearch search = climb_bands(static_cast<int>(band_freq.size()), target,
                                    [&](int band) { return band_freq[band]; });
    if (search.band < 0)
        throw MeasureError("band " + std::to_string(search.stopped_at) + " has no frequency");
    return search.band;
}

std::vector<double> parse_search_table(const std::string& text)
{
    std::map<int, TuningPoint> points;
    for (const auto& [where, fields] : rows(text)) {
        if (fields.size() != 3)
            throw MeasureError(where + ": expected 'band vctrl freq_hz'");
        int band = parse_whole(fields[0], where, 0, 1000);
        if (points.count(band))
            throw MeasureError(where + ": band " + fields[0] + " appears twice");
        points[band] = {parse_number(fields[1], where), parse_number(fields[2], where)};
    }
    if (points.empty())
        throw MeasureError("empty band list");

    // Check for one control voltage and no missing band
    std::vector<double> freq;
    for (const auto& [band, point] : points) {
        if (band != static_cast<int>(freq.size()))
            throw MeasureError("band " + std::to_string(freq.size()) + " is missing");
        if (point.vctrl != points.begin()->second.vctrl)
            throw MeasureError("band " + std::to_string(band) + " is at another control voltage");
        freq.push_back(point.freq);
    }
    return freq;
}

BandTable parse_band_table(const std::string& text)
{
    BandTable table;
    for (const auto& [where, fields] : rows(text)) {
        if (fields.size() != 3)
            throw MeasureError(where + ": expected 'band vctrl freq_hz'");
        int band = parse_whole(fields[0], where, 0, 1000);
        double freq = parse_number(fields[2], where);
        if (!(freq > 0.0))
            throw MeasureError(where + ": frequency is not positive");
        table[band].push_back({parse_number(fields[1], where), freq});
    }
    if (table.empty())
        throw MeasureError("empty band table");

    // Sort each band by control voltage
    for (auto& [band, points] : table) {
        std::sort(points.begin(), points.end(),
                  [](const TuningPoint& a, const TuningPoint& b) { return a.vctrl < b.vctrl; });
        if (points.size() < 2)
            throw MeasureError("band " + std::to_string(band) + " has fewer than 2 points");
        for (std::size_t i = 1; i < points.size(); ++i)
            if (points[i].vctrl == points[i - 1].vctrl)
                throw MeasureError("band " + std::to_string(band) + " repeats a control voltage");
    }
    return table;
}

BandTable read_band_table(const std::string& path)
{
    return parse_file(path, parse_band_table);
}

BandPick pick_band(const BandTable& table, double target, double preset)
{
    // Pick the band nearest the target at the preset
    // Outside a band's span the end segment is extended.
    int best_band = -1;
    double best_distance = std::numeric_limits<double>::infinity();
    for (const auto& [band, points] : table) {
        std::size_t i = 1;
        while (i < points.size() - 1 && points[i].vctrl < preset)
            ++i;
        double freq = interpolate(points[i - 1].vctrl, points[i - 1].freq, points[i].vctrl, points[i].freq, preset);
        double distance = std::fabs(freq - target);
        if (distance < best_distance) {
            best_distance = distance;
            best_band = band;
        }
    }

    // Find the control voltage that gives the target in that band
    // Where the curve crosses the target more than once, the crossing nearest the preset wins.
    const std::vector<TuningPoint>& points = table.at(best_band);
    bool found = false;
    BandPick pick{best_band, 0.0, 0.0};
    for (std::size_t i = 1; i < points.size(); ++i) {
        const TuningPoint& a = points[i - 1];
        const TuningPoint& b = points[i];
        if ((target - a.freq) * (target - b.freq) > 0.0 || a.freq == b.freq)
            continue;
        double vctrl = interpolate(a.freq, a.vctrl, b.freq, b.vctrl, target);
        if (!found || std::fabs(vctrl - preset) < std::fabs(pick.vctrl_lock - preset)) {
            pick.vctrl_lock = vctrl;
            pick.kring_hz_per_v = std::fabs((b.freq - a.freq) / (b.vctrl - a.vctrl));
            found = true;
        }
    }
    if (!found)
        throw SpanError("target lies outside the measured span of band " + std::to_string(best_band));
    return pick;
}

std::map<int, BandGain> band_gains(const BandTable& table, double at)
{
    std::map<int, BandGain> gains;
    for (const auto& [band, points] : table) {
        if (points.size() < 3)
            throw MeasureError("band " + std::to_string(band) + " has fewer than 3 points");
        auto slope = [&](std::size_t a, std::size_t b) {
            return std::fabs((points[b].freq - points[a].freq) / (points[b].vctrl - points[a].vctrl));
        };

        // Use one-sided slopes at the ends and a central one at the middle point
        std::size_t last = points.size() - 1;
        std::size_t median = last / 2;
        if (!std::isnan(at)) {
            median = 1;
            for (std::size_t index = 1; index < last; ++index)
                if (std::fabs(points[index].vctrl - at) < std::fabs(points[median].vctrl - at))
                    median = index;
        }
        gains[band] = {{points[0].freq, slope(0, 1)},
                       {points[median].freq, slope(median - 1, median + 1)},
                       {points[last].freq, slope(last - 1, last)}};
    }
    return gains;
}

Coverage coverage(const BandTable& table, double divide)
{
    const double centre = 350e6;
    const double range_low = 300e6;
    const double range_high = 400e6;
    if (!(divide > 0.0))
        throw MeasureError("divide must be positive");

    // Find each band's output span
    std::map<int, std::pair<double, double>> spans;
    for (const auto& [band, points] : table) {
        auto [lowest, highest] = std::minmax_element(points.begin(), points.end(),
            [](const TuningPoint& a, const TuningPoint& b) { return a.freq < b.freq; });
        spans[band] = {lowest->freq / divide, highest->freq / divide};
    }

    // Grow the covered range from the centre through every span that touches it
    Coverage result{centre, centre, std::numeric_limits<double>::infinity()};
    bool grew = true;
    bool reached = false;
    while (grew) {
        grew = false;
        for (const auto& [band, span] : spans) {
            if (span.first > result.high || span.second < result.low)
                continue;
            reached = true;
            if (span.first < result.low || span.second > result.high) {
                result.low = std::min(result.low, span.first);
                result.high = std::max(result.high, span.second);
                grew = true;
            }
        }
    }
    if (!reached)
        throw MeasureError("no band reaches the centre frequency");

    // Take the least overlap of adjacent bands that both reach into the range
    for (auto current = spans.begin(); current != spans.end(); ++current) {
        auto next = std::next(current);
        if (next == spans.end())
            break;
        if (next->first != current->first + 1)
            continue;
        const auto& a = current->second;
        const auto& b = next->second;
        bool inside_a = a.second >= range_low && a.first <= range_high;
        bool inside_b = b.second >= range_low && b.first <= range_high;
        if (!inside_a || !inside_b)
            continue;
        double overlap = std::min(a.second, b.second) - std::max(a.first, b.first);
        result.overlap = std::min(result.overlap, overlap);
    }
    if (!std::isfinite(result.overlap))
        throw MeasureError("no pair of adjacent bands reaches into the range");
    return result;
}

ClockSwing clock_swing(const std::vector<double>& time, const std::vector<double>& difference,
                       const std::vector<double>& common, const Window& window)
{
    // Take the whole periods between rising zero crossings
    clip(time, window, false);
    std::vector<double> rising = crossings(time, difference, 0.0, true, window);
    if (rising.size() < 2)
        throw MeasureError("no whole period of the clock in the window");
    double first = rising.front();
    double last = rising.back();
    ClockSwing result{};
    result.periods = static_cast<int>(rising.size()) - 1;
    result.freq = result.periods / (last - first);

    // Average each period's peak to peak
    double total = 0.0;
    for (std::size_t k = 0; k + 1 < rising.size(); ++k) {
        double highest = value_at(time, difference, rising[k]);
        double lowest = highest;
        for (std::size_t i = 0; i < time.size(); ++i)
            if (time[i] > rising[k] && time[i] < rising[k + 1]) {
                highest = std::max(highest, difference[i]);
                lowest = std::min(lowest, difference[i]);
            }
        total += highest - lowest;
    }
    result.peak_to_peak = total / result.periods;

    // Take the first and third harmonics over the span
    std::complex<double> harmonic[2];
    odd_harmonics(time, difference, first, last, result.freq, harmonic);
    result.fundamental = std::abs(harmonic[0]);
    if (!(result.fundamental > 0.0))
        throw MeasureError("the clock has no fundamental");
    result.third_ratio = std::abs(harmonic[1]) / result.fundamental;
    result.third_phase_deg = third_phase(harmonic);

    // Average the common mode over the same span
    result.common_mode = std::numeric_limits<double>::quiet_NaN();
    if (!common.empty())
        result.common_mode = span_mean(time, common, first, last);
    return result;
}

Division judge_division(const std::vector<double>& time, const std::vector<double>& output,
                        const std::vector<double>& divider, double threshold, double drive, const Window& window)
{
    if (!(drive > 0.0))
        throw MeasureError("the drive frequency must be positive");
    Window span = clip(time, window, true);
    Division result{};

    // Check the output's periods against twice the drive's
    std::vector<double> edges = crossings(time, output, threshold, true, span);
    result.periods = edges.empty() ? 0 : edges.size() - 1;
    bool steady = edges.size() >= 3;
    for (std::size_t k = 1; k < edges.size(); ++k)
        steady = steady && std::fabs((edges[k] - edges[k - 1]) * drive / 2.0 - 1.0) <= 0.02;
    result.output_freq = edges.size() >= 3 ? mean_frequency(edges) : 0.0;

    // Compare the divider's swing in the two halves of the window
    double middle = 0.5 * (span.from + span.to);
    double swing[2];
    for (int half = 0; half < 2; ++half) {
        double from = half == 0 ? span.from : middle;
        double to = half == 0 ? middle : span.to;
        double highest = -std::numeric_limits<double>::infinity();
        double lowest = std::numeric_limits<double>::infinity();
        for (std::size_t i = 0; i < time.size(); ++i)
            if (time[i] >= from && time[i] <= to) {
                highest = std::max(highest, divider[i]);
                lowest = std::min(lowest, divider[i]);
            }
        if (!(highest >= lowest))
            throw MeasureError("no samples in a half of the window");
        swing[half] = highest - lowest;
    }
    result.early_swing = swing[0];
    result.late_swing = swing[1];
    result.divides = steady && result.early_swing > 0.0 && result.late_swing >= 0.9 * result.early_swing;
    return result;
}

SourceDrive source_drive(const std::vector<double>& time, const std::vector<double>& node,
                         const std::vector<double>& common, const std::vector<double>& current, double resistance,
                         double capacitance, const Window& window)
{
    if (!(resistance > 0.0) || !(capacitance >= 0.0))
        throw MeasureError("the source needs a positive resistance and a capacitance of at least zero");
    SourceDrive result{};
    result.node = clock_swing(time, node, common, window);
    std::vector<double> rising = crossings(time, node, 0.0, true, window);
    double first = rising.front();
    double last = rising.back();

    // Add the drop across the resistance, from the capacitance's current and the load's own
    std::complex<double> voltage[2];
    odd_harmonics(time, node, first, last, result.node.freq, voltage);
    std::complex<double> load[2] = {0.0, 0.0};
    if (!current.empty())
        odd_harmonics(time, current, first, last, result.node.freq, load);
    std::complex<double> source[2];
    for (int h = 0; h < 2; ++h) {
        std::complex<double> admittance(0.0, (2 * h + 1) * 2.0 * pi * result.node.freq * capacitance);
        source[h] = voltage[h] * (1.0 + resistance * admittance) + resistance * load[h];
    }
    result.first = std::abs(source[0]);
    result.third = std::abs(source[1]);
    result.third_phase_deg = third_phase(source);
    return result;
}

std::vector<RingPoint> parse_ring_points(const std::string& text)
{
    std::vector<RingPoint> points;
    for (const auto& [where, fields] : rows(text)) {
        if (fields.size() < 4)
            throw MeasureError(where + ": expected 'band vctrl ring_hz swing_v'");
        for (const std::string& field : fields)
            parse_number(field, where);
        RingPoint point{parse_whole(fields[0], where, 0, 7), parse_number(fields[1], where),
                        parse_number(fields[2], where), parse_number(fields[3], where)};
        if (!(point.freq > 0.0) || !(point.swing > 0.0))
            throw MeasureError(where + ": no ring at band " + fields[0] + ", vctrl " + fields[1]);
        points.push_back(point);
    }
    if (points.empty())
        throw MeasureError("no ring points");
    return points;
}

std::vector<SensitivityPoint> parse_sensitivity(const std::string& text)
{
    std::vector<SensitivityPoint> points;
    for (const auto& [where, fields] : rows(text)) {
        if (fields.size() != 2)
            throw MeasureError(where + ": expected 'ring_hz swing_v'");
        SensitivityPoint point{parse_number(fields[0], where), parse_number(fields[1], where)};
        if (!(point.swing > 0.0))
            throw MeasureError(where + ": the sensitivity must be positive");
        if (!points.empty() && !(point.freq > points.back().freq))
            throw MeasureError(where + ": the frequencies must rise");
        points.push_back(point);
    }
    if (points.size() < 2)
        throw MeasureError("fewer than 2 sensitivity rows");
    return points;
}

double sensitivity_at(const std::vector<SensitivityPoint>& sensitivity, double freq)
{
    if (sensitivity.size() < 2)
        throw MeasureError("fewer than 2 sensitivity rows");
    if (freq < sensitivity.front().freq || freq > sensitivity.back().freq)
        throw MeasureError("no sensitivity at " + format("%.6g", freq) + " Hz");
    std::size_t k = 1;
    while (k + 1 < sensitivity.size() && sensitivity[k].freq < freq)
        ++k;
    return interpolate(sensitivity[k - 1].freq, sensitivity[k - 1].swing, sensitivity[k].freq, sensitivity[k].swing,
                       freq);
}

DriveMargin drive_margin(const std::vector<RingPoint>& points, const std::vector<SensitivityPoint>& sensitivity,
                         double low, double high)
{
    DriveMargin result{};
    result.margin_db = std::numeric_limits<double>::infinity();
    double least = std::numeric_limits<double>::infinity();
    for (const RingPoint& point : points) {
        if (point.freq < low || point.freq > high)
            continue;
        double margin = 20.0 * std::log10(point.swing / sensitivity_at(sensitivity, point.freq));
        if (margin < result.margin_db) {
            result.margin_db = margin;
            result.worst = point;
        }
        if (point.swing < least) {
            least = point.swing;
            result.least_swing = point;
        }
        ++result.points;
    }
    if (result.points == 0)
        throw MeasureError("no ring point from " + format("%.6g", low) + " to " + format("%.6g", high) + " Hz");
    return result;
}

}  // namespace measure
