// Clock-path tuning tables
#include "tuning.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>

#include "text.hpp"

namespace tuning {

using measure::interpolate;
using measure::MeasureError;
using measure::parse_number;

namespace {

const double nan = std::numeric_limits<double>::quiet_NaN();

// Control voltages closer than this are the same level
const double same_level = 1e-6;

// Whole periods of one column in a window, none where the window gives no crossings
measure::WholePeriods periods_in(const std::vector<double>& time, const std::vector<double>& values, double threshold,
                                 const measure::Window& window)
{
    try {
        return measure::whole_periods(measure::crossings(time, values, threshold, true, window),
                                      measure::crossings(time, values, threshold, false, window), window);
    } catch (const MeasureError&) {
        return measure::whole_periods({}, {}, window);
    }
}

const std::vector<TablePoint>& band_points(const Table& table, int band)
{
    auto found = table.find(band);
    if (found == table.end())
        throw MeasureError("the table has no band " + std::to_string(band));
    return found->second;
}

std::string volts(double value)
{
    return measure::format("%.4g V", value);
}

}  // namespace

Table measure_plateaus(const measure::Waveform& waveform, const std::vector<measure::Plateau>& schedule,
                       const std::string& ring, const std::string& output, const std::string& vctrl,
                       double output_threshold)
{
    const std::vector<double>& time = waveform.time();
    const std::vector<double>& ring_values = waveform.column(ring);
    const std::vector<double>& output_values = waveform.column(output);
    const std::vector<double>& vctrl_values = waveform.column(vctrl);
    Table table;
    for (const measure::Plateau& plateau : schedule) {
        std::string where = "band " + std::to_string(plateau.band) + " at " + volts(plateau.vctrl);
        if (plateau.to > time.back())
            throw MeasureError(where + ": the plateau ends after the data");
        measure::Window window{plateau.from, plateau.to};

        // Check that vctrl sat at its level through the window
        if (!measure::holds_level(time, vctrl_values, plateau))
            throw MeasureError(where + ": vctrl missed its level");

        // Measure the ring and the output
        // A ring without a steady clock in the window is written as 0 with its output, and so is an output
        // whose periods spread by over 1%, since a divider that pulls against its own oscillation can average
        // half the ring.
        measure::WholePeriods ring_periods = periods_in(time, ring_values, 0.0, window);
        measure::WholePeriods output_periods = periods_in(time, output_values, output_threshold, window);
        bool ring_steady = ring_periods.count >= 2 && ring_periods.spread <= 0.01;
        double ratio = output_periods.freq / ring_periods.freq;
        bool divided = ring_steady && output_periods.count >= 1 && output_periods.spread <= 0.01 &&
                       ratio > 0.495 && ratio < 0.505;

        std::vector<TablePoint>& points = table[plateau.band];
        for (const TablePoint& point : points)
            if (std::fabs(point.vctrl - plateau.vctrl) < same_level)
                throw MeasureError(where + ": the schedule repeats the point");
        points.push_back({plateau.vctrl, ring_steady ? ring_periods.freq : 0.0, divided ? output_periods.freq : 0.0});
    }
    for (auto& [band, points] : table)
        std::sort(points.begin(), points.end(),
                  [](const TablePoint& a, const TablePoint& b) { return a.vctrl < b.vctrl; });
    return table;
}

Table parse_table(const std::string& text)
{
    Table table;
    for (const auto& [where, fields] : measure::rows(text)) {
        if (fields.size() != 4)
            throw MeasureError(where + ": expected 'band vctrl ring_hz output_hz'");
        TablePoint point{parse_number(fields[1], where), parse_number(fields[2], where),
                         parse_number(fields[3], where)};
        if (point.ring < 0.0 || point.output < 0.0)
            throw MeasureError(where + ": frequency is negative");
        if (point.ring == 0.0 && point.output != 0.0)
            throw MeasureError(where + ": output without a ring");
        table[measure::parse_whole(fields[0], where, 0, 7)].push_back(point);
    }
    if (table.empty())
        throw MeasureError("empty tuning table");

    // Sort each band by control voltage
    for (auto& [band, points] : table) {
        std::sort(points.begin(), points.end(),
                  [](const TablePoint& a, const TablePoint& b) { return a.vctrl < b.vctrl; });
        for (std::size_t i = 1; i < points.size(); ++i)
            if (points[i].vctrl - points[i - 1].vctrl < same_level)
                throw MeasureError("band " + std::to_string(band) + " repeats a control voltage");
    }
    return table;
}

Table read_table(const std::string& path)
{
    return measure::parse_file(path, parse_table);
}

std::string format_table(const Table& table)
{
    std::string text;
    char line[128];
    for (const auto& [band, points] : table)
        for (const TablePoint& point : points) {
            std::snprintf(line, sizeof line, "%d %.6g %.9e %.9e\n", band, point.vctrl, point.ring, point.output);
            text += line;
        }
    return text;
}

double output_at(const Table& table, int band, double vctrl)
{
    for (const TablePoint& point : band_points(table, band))
        if (std::fabs(point.vctrl - vctrl) < same_level)
            return point.output;
    throw MeasureError("band " + std::to_string(band) + " has no point at " + volts(vctrl));
}

measure::BandSearch search_band(const Table& table, double channel, double preset)
{
    return measure::climb_bands(8, channel, [&](int band) { return output_at(table, band, preset); });
}

Reach reach(const Table& table, int band, double channel, const ControlWindow& window)
{
    const std::vector<TablePoint>& points = band_points(table, band);
    if (std::fabs(points.front().vctrl - window.low) > same_level ||
        std::fabs(points.back().vctrl - window.high) > same_level)
        throw MeasureError("band " + std::to_string(band) + " does not span the window from " + volts(window.low) +
                           " to " + volts(window.high));

    // Find every segment of divided points that brackets the channel
    // A band that crosses the channel more than once keeps the crossing nearest a window end.
    Reach result{false, nan, nan};
    for (std::size_t i = 1; i < points.size(); ++i) {
        const TablePoint& a = points[i - 1];
        const TablePoint& b = points[i];
        if (a.output == 0.0 || b.output == 0.0)
            continue;
        if ((channel - a.output) * (channel - b.output) > 0.0)
            continue;
        double vctrl = (a.output == b.output) ? a.vctrl : interpolate(a.output, a.vctrl, b.output, b.vctrl, channel);
        double margin = std::min(vctrl - window.low, window.high - vctrl);
        if (!result.reached || margin < result.margin)
            result = {true, vctrl, margin};
    }
    return result;
}

std::vector<Channel> channels(const Table& table, const std::vector<int>& ratios, double reference, double preset,
                              const ControlWindow& window)
{
    std::vector<Channel> result = picks(table, ratios, reference, preset);
    for (Channel& channel : result)
        if (channel.search.band >= 0)
            channel.reach = reach(table, channel.search.band, channel.output, window);
    return result;
}

std::vector<Channel> picks(const Table& table, const std::vector<int>& ratios, double reference, double preset)
{
    std::vector<Channel> result;
    for (int ratio : ratios)
        result.push_back({ratio, ratio * reference, search_band(table, ratio * reference, preset), {false, nan, nan}});
    return result;
}

std::vector<OtherReach> other_reach(const std::vector<Channel>& picked, const Table& other, const ControlWindow& window)
{
    std::vector<OtherReach> result;
    for (const Channel& channel : picked) {
        OtherReach entry{channel.ratio, channel.search.band, {false, nan, nan}};
        if (entry.band >= 0)
            entry.reach = reach(other, entry.band, channel.output, window);
        result.push_back(entry);
    }
    return result;
}

double least_margin(const std::vector<Reach>& reaches)
{
    double least = nan;
    for (const Reach& entry : reaches)
        if (entry.reached && !(entry.margin >= least))
            least = entry.margin;
    return least;
}

}  // namespace tuning
