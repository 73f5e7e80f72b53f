// Waveform measurements
#include "measure.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iterator>
#include <sstream>

namespace measure {

namespace {

const double pi = 3.14159265358979323846;

std::vector<std::string> split(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> fields;
    std::string field;
    while (stream >> field)
        fields.push_back(field);
    return fields;
}

double parse_number(const std::string& text, const std::string& where)
{
    errno = 0;
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw MeasureError(where + ": not a number: '" + text + "'");
    return value;
}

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

double interpolate(double x0, double y0, double x1, double y1, double x)
{
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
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

}  // namespace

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

BandTable parse_band_table(const std::string& text)
{
    BandTable table;
    std::istringstream stream(text);
    std::string line;
    std::size_t line_number = 0;
    while (std::getline(stream, line)) {
        ++line_number;
        std::string where = "line " + std::to_string(line_number);

        // Drop comments and blank lines
        std::size_t hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        std::vector<std::string> fields = split(line);
        if (fields.empty())
            continue;
        if (fields.size() != 3)
            throw MeasureError(where + ": expected 'band vctrl freq_hz'");

        // Read the band as a whole number
        double band = parse_number(fields[0], where);
        if (band != std::floor(band) || band < 0 || band > 1000)
            throw MeasureError(where + ": band is not a whole number");
        double freq = parse_number(fields[2], where);
        if (!(freq > 0.0))
            throw MeasureError(where + ": frequency is not positive");
        table[static_cast<int>(band)].push_back({parse_number(fields[1], where), freq});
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
    std::ifstream file(path);
    if (!file)
        throw MeasureError(path + ": cannot open");
    std::ostringstream text;
    text << file.rdbuf();
    try {
        return parse_band_table(text.str());
    } catch (const MeasureError& error) {
        throw MeasureError(path + ": " + error.what());
    }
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

}  // namespace measure
