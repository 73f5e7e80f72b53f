// Model parameter file
#include "params.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace loopmodel {

const std::vector<std::string> loop_keys = {"vdd", "fref", "window", "preset", "taps", "clamp", "filter",
                                            "ring", "pump", "leak", "pfd_overlap"};
const std::vector<std::string> noise_keys = {"ring_f0", "ring_isf_rms", "ring_isf_dc", "ring_qmax",
                                             "ring_nodes", "ring_in2_white", "ring_in2_flicker", "pump_in2",
                                             "pushing"};

namespace {

// Field counts after the key
const std::map<std::string, std::size_t> field_counts = {
    {"corner", 1},      {"vdd", 1},          {"fref", 1},           {"window", 2},
    {"preset", 1},      {"taps", 2},         {"clamp", 2},        {"filter", 3},         {"ring", 3},
    {"pump", 4},        {"leak", 2},         {"pfd_overlap", 1},    {"pump_charge", 3},
    {"ring_f0", 1},     {"ring_isf_rms", 1}, {"ring_isf_dc", 1},    {"ring_qmax", 1},
    {"ring_nodes", 1},  {"ring_in2_white", 1}, {"ring_in2_flicker", 1}, {"pump_in2", 1},
    {"pushing", 2},
};

const std::set<std::string> repeated_keys = {"ring", "pump", "leak", "pump_charge"};

// What a missing record holds and where it comes from, where its key alone does not say
const std::map<std::string, std::string> key_meanings = {
    {"taps", "vctrl held at the low and high gain taps, from bench pump's static run"},
};

const int bands = 8;
const int trims = 8;

double number(const std::string& word, const std::string& where)
{
    char* end = nullptr;
    double value = std::strtod(word.c_str(), &end);
    if (word.empty() || *end != '\0' || !std::isfinite(value))
        throw ParameterError(where + ": not a number: '" + word + "'");
    return value;
}

int code(const std::string& word, const std::string& where, int limit)
{
    double value = number(word, where);
    if (value != std::floor(value) || value < 0 || value >= limit)
        throw ParameterError(where + ": code '" + word + "' is not 0 to " + std::to_string(limit - 1));
    return static_cast<int>(value);
}

// Sort points by vctrl and refuse repeats
std::vector<std::pair<double, double>> sorted(std::vector<std::pair<double, double>> points,
                                              const std::string& what)
{
    std::sort(points.begin(), points.end());
    for (std::size_t i = 1; i < points.size(); ++i)
        if (points[i].first == points[i - 1].first)
            throw ParameterError(what + ": vctrl " + std::to_string(points[i].first) + " given twice");
    return points;
}

}  // namespace

Curve::Curve(std::vector<std::pair<double, double>> points, Ends ends) : points_(std::move(points)), ends_(ends)
{
    if (points_.empty())
        throw ParameterError("a curve needs at least one point");
    std::sort(points_.begin(), points_.end());
}

std::size_t Curve::segment(double x) const
{
    auto above = std::upper_bound(points_.begin(), points_.end(), x,
                                  [](double value, const std::pair<double, double>& point) { return value < point.first; });
    std::size_t index = static_cast<std::size_t>(above - points_.begin());
    if (index == 0)
        return 0;
    return std::min(index - 1, points_.size() - 2);
}

double Curve::value(double x) const
{
    if (points_.size() == 1)
        return points_.front().second;
    if (ends_ == Ends::hold) {
        if (x <= points_.front().first)
            return points_.front().second;
        if (x >= points_.back().first)
            return points_.back().second;
    }
    std::size_t i = segment(x);
    const auto& [x0, y0] = points_[i];
    const auto& [x1, y1] = points_[i + 1];
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
}

double Curve::slope(double x) const
{
    if (points_.size() == 1)
        return 0.0;
    if (ends_ == Ends::hold && (x < points_.front().first || x > points_.back().first))
        return 0.0;
    std::size_t i = segment(x);
    return (points_[i + 1].second - points_[i].second) / (points_[i + 1].first - points_[i].first);
}

double Curve::solve(double y) const
{
    if (points_.size() < 2)
        throw ParameterError("a curve of one point cannot be solved");

    // Find the segment whose span holds y, else extend an end segment
    for (std::size_t i = 0; i + 1 < points_.size(); ++i) {
        double y0 = points_[i].second;
        double y1 = points_[i + 1].second;
        if ((y - y0) * (y - y1) <= 0.0 && y0 != y1)
            return points_[i].first + (y - y0) * (points_[i + 1].first - points_[i].first) / (y1 - y0);
    }
    bool rising = points_.back().second > points_.front().second;
    bool below_first = rising ? y < points_.front().second : y > points_.front().second;
    std::size_t i = below_first ? 0 : points_.size() - 2;
    if (ends_ == Ends::hold)
        throw ParameterError("value " + std::to_string(y) + " lies outside a held curve");
    double y0 = points_[i].second;
    double y1 = points_[i + 1].second;
    if (y0 == y1)
        throw ParameterError("flat end segment cannot be extended to " + std::to_string(y));
    return points_[i].first + (y - y0) * (points_[i + 1].first - points_[i].first) / (y1 - y0);
}

void Parameters::require(const std::vector<std::string>& keys) const
{
    for (const std::string& key : keys) {
        if (present.count(key))
            continue;
        auto meaning = key_meanings.find(key);
        throw ParameterError(source + ": missing key " + key +
                             (meaning == key_meanings.end() ? "" : " (" + meaning->second + ")"));
    }
}

Parameters parse_parameters(const std::string& text, const std::string& source)
{
    Parameters parameters;
    parameters.source = source;
    std::map<int, std::vector<std::pair<double, double>>> ring;
    std::map<int, std::vector<std::pair<double, double>>> up;
    std::map<int, std::vector<std::pair<double, double>>> down;
    std::vector<std::pair<double, double>> leak;
    std::map<int, std::vector<std::pair<double, double>>> charge;

    std::istringstream lines(text);
    std::string line;
    int line_number = 0;
    while (std::getline(lines, line)) {
        ++line_number;
        std::string where = source + ":" + std::to_string(line_number);

        // Split the record, dropping its comment
        std::size_t hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        std::istringstream words(line);
        std::vector<std::string> fields;
        for (std::string word; words >> word;)
            fields.push_back(word);
        if (fields.empty())
            continue;

        const std::string key = fields.front();
        auto count = field_counts.find(key);
        if (count == field_counts.end())
            throw ParameterError(where + ": unknown key " + key);
        if (fields.size() - 1 != count->second)
            throw ParameterError(where + ": " + key + " takes " + std::to_string(count->second) + " fields, not " +
                                 std::to_string(fields.size() - 1));
        if (parameters.present.count(key) && !repeated_keys.count(key))
            throw ParameterError(where + ": " + key + " given twice");
        parameters.present.insert(key);

        auto field = [&](std::size_t i) { return number(fields[i], where); };
        if (key == "corner") {
            parameters.corner = fields[1];
        } else if (key == "vdd") {
            parameters.vdd = field(1);
        } else if (key == "fref") {
            parameters.fref = field(1);
        } else if (key == "window") {
            parameters.window_low = field(1);
            parameters.window_high = field(2);
        } else if (key == "preset") {
            parameters.preset = field(1);
        } else if (key == "taps") {
            parameters.tap_low = field(1);
            parameters.tap_high = field(2);
        } else if (key == "clamp") {
            parameters.clamp_low = field(1);
            parameters.clamp_high = field(2);
        } else if (key == "filter") {
            parameters.r = field(1);
            parameters.c1 = field(2);
            parameters.c2 = field(3);
        } else if (key == "ring") {
            ring[code(fields[1], where, bands)].emplace_back(field(2), field(3));
        } else if (key == "pump") {
            int trim = code(fields[1], where, trims);
            up[trim].emplace_back(field(2), field(3));
            down[trim].emplace_back(field(2), field(4));
        } else if (key == "leak") {
            leak.emplace_back(field(1), field(2));
        } else if (key == "pfd_overlap") {
            parameters.pfd_overlap = field(1);
        } else if (key == "pump_charge") {
            charge[code(fields[1], where, trims)].emplace_back(field(2), field(3));
        } else if (key == "ring_f0") {
            parameters.ring_f0 = field(1);
        } else if (key == "ring_isf_rms") {
            parameters.ring_isf_rms = field(1);
        } else if (key == "ring_isf_dc") {
            parameters.ring_isf_dc = field(1);
        } else if (key == "ring_qmax") {
            parameters.ring_qmax = field(1);
        } else if (key == "ring_nodes") {
            parameters.ring_nodes = field(1);
        } else if (key == "ring_in2_white") {
            parameters.ring_in2_white = field(1);
        } else if (key == "ring_in2_flicker") {
            parameters.ring_in2_flicker = field(1);
        } else if (key == "pump_in2") {
            parameters.pump_in2 = field(1);
        } else if (key == "pushing") {
            parameters.pushing_hz_per_v = field(1);
            parameters.pushing_f0 = field(2);
        }
    }

    // Check the scalars that must be positive
    auto positive = [&](const char* key, double value) {
        if (parameters.present.count(key) && !(value > 0.0))
            throw ParameterError(source + ": " + key + " must be positive");
    };
    positive("vdd", parameters.vdd);
    positive("fref", parameters.fref);
    positive("pfd_overlap", parameters.pfd_overlap);
    if (parameters.present.count("filter")) {
        positive("filter", parameters.r);
        positive("filter", parameters.c1);
        positive("filter", parameters.c2);
    }
    if (parameters.present.count("window") && !(parameters.window_low < parameters.window_high))
        throw ParameterError(source + ": window low must be below window high");
    if (parameters.present.count("taps") && !(parameters.tap_low < parameters.tap_high))
        throw ParameterError(source + ": taps low must be below taps high");
    if (parameters.present.count("clamp") && !(parameters.clamp_low < parameters.clamp_high))
        throw ParameterError(source + ": clamp low must be below clamp high");

    // Build the ring curves, every band with at least four points
    if (!ring.empty()) {
        for (int band = 0; band < bands; ++band) {
            std::string what = source + ": ring band " + std::to_string(band);
            if (ring[band].size() < 4)
                throw ParameterError(what + " has " + std::to_string(ring[band].size()) + " points, fewer than 4");
            for (const auto& point : ring[band])
                if (!(point.second > 0.0))
                    throw ParameterError(what + ": frequency must be positive");
            parameters.ring[band] = Curve(sorted(ring[band], what), Curve::Ends::slope);
        }
    }

    // Build the pump curves, every trim present
    if (!up.empty()) {
        for (int trim = 0; trim < trims; ++trim) {
            std::string what = source + ": pump trim " + std::to_string(trim);
            if (up[trim].empty())
                throw ParameterError(what + " has no points");
            for (std::size_t i = 0; i < up[trim].size(); ++i)
                if (!(up[trim][i].second > 0.0) || !(down[trim][i].second > 0.0))
                    throw ParameterError(what + ": currents must be positive");
            parameters.pump_up[trim] = Curve(sorted(up[trim], what), Curve::Ends::hold);
            parameters.pump_down[trim] = Curve(sorted(down[trim], what), Curve::Ends::hold);
        }
    }

    if (!leak.empty())
        parameters.leak = Curve(sorted(leak, source + ": leak"), Curve::Ends::hold);

    // Build the charge curves of the trims measured, which may be only the one in use
    for (auto& [trim, points] : charge)
        parameters.pump_charge[trim] = Curve(sorted(points, source + ": pump_charge trim " + std::to_string(trim)),
                                             Curve::Ends::hold);
    return parameters;
}

Parameters read_parameters(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw ParameterError("cannot read " + path);
    std::ostringstream text;
    text << file.rdbuf();
    return parse_parameters(text.str(), path);
}

}  // namespace loopmodel
