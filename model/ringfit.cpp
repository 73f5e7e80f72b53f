// Ring measurements for the loop model
#include "ringfit.hpp"

#include <algorithm>
#include <array>
#include <cctype>
#include <cmath>
#include <map>
#include <sstream>

#include "text.hpp"

namespace ringfit {

using measure::format;
using measure::MeasureError;
using measure::parse_number;
using measure::read_text;
using measure::rows;

namespace {

const double pi = 3.14159265358979323846;

// Solve n linear equations held as rows of n coefficients and the right side
// Gauss-Jordan with the largest pivot, false where a pivot is exactly zero
template <std::size_t n>
bool solve(std::array<std::array<double, n + 1>, n>& a, std::array<double, n>& x)
{
    for (std::size_t i = 0; i < n; ++i) {
        std::size_t pivot = i;
        for (std::size_t j = i + 1; j < n; ++j)
            if (a[j][i] * a[j][i] > a[pivot][i] * a[pivot][i])
                pivot = j;
        if (a[pivot][i] == 0.0)
            return false;
        std::swap(a[i], a[pivot]);
        for (std::size_t j = 0; j < n; ++j) {
            if (j == i)
                continue;
            double factor = a[j][i] / a[i][i];
            for (std::size_t k = i; k <= n; ++k)
                a[j][k] -= factor * a[i][k];
        }
    }
    for (std::size_t i = 0; i < n; ++i)
        x[i] = a[i][n] / a[i][i];
    return true;
}

// Add one observation to the normal equations
template <std::size_t n>
void accumulate(std::array<std::array<double, n + 1>, n>& a, const std::array<double, n>& basis, double value)
{
    for (std::size_t j = 0; j < n; ++j) {
        for (std::size_t k = 0; k < n; ++k)
            a[j][k] += basis[j] * basis[k];
        a[j][n] += basis[j] * value;
    }
}

// Crossing of either direction, kind 0 rising and 1 falling
struct Crossing {
    double time;
    int kind;
};

// Join lines that a message on stderr split in two
// ngspice writes its notes to stderr unbuffered and its printout to stdout in blocks, so a note can land inside a
// printed line. The text before the note belongs in front of the next line that is not a note.
std::vector<std::string> joined_lines(const std::string& text)
{
    std::vector<std::string> lines;
    std::istringstream stream(text);
    std::string line;
    std::string pending;
    while (std::getline(stream, line)) {
        std::size_t note = std::min(line.find("Note: "), line.find("Warning: "));
        if (note == 0)
            continue;
        if (note != std::string::npos) {
            pending += line.substr(0, note);
            continue;
        }
        lines.push_back(pending + line);
        pending.clear();
    }
    if (!pending.empty())
        lines.push_back(pending);
    return lines;
}

// Noise sources of the node itself: stage 0 and the dummy load on p0, each device once
// The kit's models list their parts under the device's own line, and resistors add _thermal and _1overf parts.
bool own_source(const std::string& name)
{
    if (name.find("xring.xms0_") == std::string::npos && name.find("xload_p0") == std::string::npos)
        return false;
    const std::string model = ".msky130_fd_pr__";
    for (std::size_t at = name.find(model); at != std::string::npos; at = name.find(model, at + 1)) {
        std::size_t end = at + model.size();
        while (end < name.size() && (std::islower(static_cast<unsigned char>(name[end])) ||
                                     std::isdigit(static_cast<unsigned char>(name[end])) || name[end] == '_'))
            ++end;
        if (end > at + model.size() && end < name.size() && name[end] == '.')
            return false;
    }
    for (const std::string suffix : {"_thermal", "_1overf"})
        if (name.size() >= suffix.size() && name.compare(name.size() - suffix.size(), suffix.size(), suffix) == 0)
            return false;
    return true;
}

}  // namespace

std::vector<PlateauFrequency> plateau_frequencies(const std::vector<double>& rising, const std::vector<double>& falling,
                                                  const std::vector<double>& time, const std::vector<double>& vctrl,
                                                  const std::vector<measure::Plateau>& schedule)
{
    std::vector<PlateauFrequency> result;
    std::string failures;
    for (const measure::Plateau& plateau : schedule) {
        std::string name = "band " + std::to_string(plateau.band) + " at " + plateau.vctrl_text + " V";

        // Take whole periods of both directions
        measure::WholePeriods periods = measure::whole_periods(rising, falling, {plateau.from, plateau.to});
        if (periods.count < 1) {
            failures += "\n" + name + " has no full period in its window";
            continue;
        }
        if (periods.spread > 0.01) {
            failures += "\n" + name + " has not settled, periods " + format("%.4g", periods.shortest) + " to " +
                        format("%.4g", periods.longest) + " s";
            continue;
        }

        // Check the mean control voltage over the window
        if (!measure::holds_level(time, vctrl, plateau)) {
            failures += "\nvctrl missed " + plateau.vctrl_text + " V for band " + std::to_string(plateau.band);
            continue;
        }
        result.push_back({plateau.band, plateau.vctrl_text, periods.freq});
    }
    if (!failures.empty())
        throw MeasureError(failures.substr(1));
    return result;
}

std::string format_plateaus(const std::vector<PlateauFrequency>& plateaus)
{
    std::string text;
    for (const PlateauFrequency& plateau : plateaus)
        text += std::to_string(plateau.band) + " " + plateau.vctrl_text + " " + format("%.6e", plateau.freq) + "\n";
    return text;
}

void check_steps(const std::vector<PlateauFrequency>& plateaus, double step)
{
    if (!(step > 0.0))
        throw MeasureError("the time step must be positive");
    for (const PlateauFrequency& plateau : plateaus)
        if (plateau.freq * step > 1.0 / 50)
            throw MeasureError("a plateau ran faster than 50 steps a cycle at " + format("%.4g", step) + " s");
}

std::vector<Kick> parse_kicks(const std::string& text)
{
    std::vector<Kick> kicks;
    for (const auto& [where, fields] : rows(text)) {
        if (fields.size() != 2)
            throw MeasureError(where + ": expected 'time charge'");
        Kick kick{parse_number(fields[0], where), parse_number(fields[1], where)};
        if (kick.charge == 0.0)
            throw MeasureError(where + ": the kick has no charge");
        if (!kicks.empty() && !(kick.time > kicks.back().time))
            throw MeasureError(where + ": the kicks are not in time order");
        kicks.push_back(kick);
    }
    return kicks;
}

std::vector<Kick> read_kicks(const std::string& path)
{
    return measure::parse_file(path, parse_kicks);
}

std::vector<KickResponse> kick_responses(const std::vector<double>& rising, const std::vector<double>& falling,
                                         const std::vector<Kick>& kicks, double period)
{
    if (kicks.size() < 8)
        throw MeasureError("too few kicks, " + std::to_string(kicks.size()) + " of at least 8");
    if (!(period > 0.0))
        throw MeasureError("the period must be positive");
    std::vector<Crossing> crossings;
    for (double edge : rising)
        crossings.push_back({edge, 0});
    for (double edge : falling)
        crossings.push_back({edge, 1});

    // Take each kick's centre in the middle of its pulse
    std::vector<double> centre;
    for (const Kick& kick : kicks)
        centre.push_back(kick.time + 15e-12);

    std::vector<KickResponse> responses;
    for (std::size_t i = 0; i < kicks.size(); ++i) {
        // Keep the crossings between the neighbouring kicks, less those the kick is still moving
        double from = (i == 0) ? centre[i] - 4 * period : centre[i - 1] + 1.5 * period;
        double to = (i + 1 == kicks.size()) ? centre[i] + 5 * period : centre[i + 1] - 0.1 * period;
        std::vector<Crossing> used;
        std::array<double, 2> origin{};
        std::array<bool, 2> seen{};
        for (const Crossing& crossing : crossings) {
            double t = crossing.time;
            if (t < from || t > to || (t > centre[i] - 0.1 * period && t < centre[i] + 1.5 * period))
                continue;
            used.push_back(crossing);
            if (!seen[crossing.kind] || t < origin[crossing.kind])
                origin[crossing.kind] = t;
            seen[crossing.kind] = true;
        }

        // Fit crossing = offset of its direction + period * count + step after the kick
        std::array<std::array<double, 5>, 4> normal{};
        int before = 0;
        int after = 0;
        auto basis = [&](const Crossing& crossing) {
            double t = crossing.time;
            return std::array<double, 4>{crossing.kind == 0 ? 1.0 : 0.0, crossing.kind == 1 ? 1.0 : 0.0,
                                         std::floor((t - origin[crossing.kind]) / period + 0.5),
                                         t > centre[i] ? 1.0 : 0.0};
        };
        for (const Crossing& crossing : used) {
            std::array<double, 4> v = basis(crossing);
            (v[3] != 0.0 ? after : before) += 1;
            accumulate<4>(normal, v, crossing.time);
        }
        std::array<double, 4> x{};
        if (before < 3 || after < 3 || !solve<4>(normal, x))
            throw MeasureError("kick " + std::to_string(i + 1) + " has " + std::to_string(before) +
                               " crossings before and " + std::to_string(after) + " after");

        // Check that the crossings around the kick lie on the fitted train
        double residual = 0.0;
        for (const Crossing& crossing : used) {
            std::array<double, 4> v = basis(crossing);
            double off = crossing.time - x[crossing.kind] - x[2] * v[2] - x[3] * v[3];
            residual += off * off;
        }
        double rms = std::sqrt(residual / used.size());
        if (rms > 5e-14)
            throw MeasureError("kick " + std::to_string(i + 1) + " at " + format("%.4g", centre[i]) +
                               " s sits on an unsettled cycle, " + format("%.3g", rms) + " s off the fit");

        // Place the kick in the cycle of the rising crossings
        double phase = (centre[i] - origin[0]) / x[2];
        phase -= std::trunc(phase);
        if (phase < 0)
            phase += 1;
        responses.push_back({phase, -2 * pi * x[3] / x[2] / kicks[i].charge});
    }
    return responses;
}

Isf integrate_isf(const std::vector<KickResponse>& responses)
{
    if (responses.empty())
        throw MeasureError("no kick responses");
    Isf isf{responses, 0.0, 0.0};
    std::stable_sort(isf.samples.begin(), isf.samples.end(),
                     [](const KickResponse& a, const KickResponse& b) { return a.phase < b.phase; });

    // Integrate the trapezoids between neighbours, the last one across the cycle's end
    double square = 0.0;
    std::size_t count = isf.samples.size();
    for (std::size_t i = 0; i < count; ++i) {
        const KickResponse& here = isf.samples[i];
        const KickResponse& next = isf.samples[(i + 1) % count];
        double width = next.phase - here.phase + (i + 1 == count ? 1.0 : 0.0);
        isf.dc += width * (here.sensitivity + next.sensitivity) / 2;
        square += width * (here.sensitivity * here.sensitivity + next.sensitivity * next.sensitivity) / 2;
    }
    isf.rms = std::sqrt(square);
    return isf;
}

double isf_at(const Isf& isf, double phase)
{
    const std::vector<KickResponse>& samples = isf.samples;
    if (samples.empty())
        throw MeasureError("no ISF samples");
    std::size_t i = 0;
    while (i < samples.size() && samples[i].phase < phase)
        ++i;
    const KickResponse& below = (i == 0) ? samples.back() : samples[i - 1];
    const KickResponse& above = (i == samples.size()) ? samples.front() : samples[i];
    double span = above.phase - below.phase;
    if (span <= 0)
        span += 1;
    double offset = phase - below.phase;
    if (offset < 0)
        offset += 1;
    return below.sensitivity + (above.sensitivity - below.sensitivity) * offset / span;
}

std::vector<HeldLevel> cycle_levels(const Isf& isf, const std::vector<double>& rising, double first_kick,
                                    double period, const measure::Waveform& waveform,
                                    const std::vector<std::string>& columns)
{
    // Start the cycle at the last rising crossing well before the first kick's centre
    double centre = first_kick + 15e-12;
    bool found = false;
    double start = 0.0;
    for (double edge : rising)
        if (edge < centre - 1.1 * period) {
            start = edge;
            found = true;
        }
    if (!found)
        throw MeasureError("no full cycle before the first kick");

    std::vector<const std::vector<double>*> values;
    for (const std::string& column : columns)
        values.push_back(&waveform.column(column));
    const std::vector<double>& time = waveform.time();

    // Interpolate every column at twelve points of the cycle
    std::vector<HeldLevel> levels;
    std::size_t row = 0;
    for (int k = 0; k < 12; ++k) {
        double t = start + k * period / 12;
        while (row + 2 < time.size() && time[row + 1] < t)
            ++row;
        double weight = (t - time[row]) / (time[row + 1] - time[row]);
        HeldLevel level{k / 12.0, isf_at(isf, k / 12.0), {}};
        for (const std::vector<double>* column : values)
            level.values.push_back((*column)[row] + weight * ((*column)[row + 1] - (*column)[row]));
        levels.push_back(level);
    }
    return levels;
}

double swing_before(const measure::Waveform& waveform, const std::string& column, double first_kick, double period)
{
    double centre = first_kick + 15e-12;
    const std::vector<double>& time = waveform.time();
    const std::vector<double>& values = waveform.column(column);
    double low = 0.0;
    double high = 0.0;
    bool seen = false;
    for (std::size_t i = 0; i < time.size() && time[i] <= centre - 0.1 * period; ++i) {
        if (time[i] <= centre - 4 * period)
            continue;
        if (!seen || values[i] > high)
            high = values[i];
        if (!seen || values[i] < low)
            low = values[i];
        seen = true;
    }
    if (!seen)
        throw MeasureError("no samples of " + column + " in the four periods before the first kick");
    return high - low;
}

std::string format_samples(const Isf& isf)
{
    std::string text;
    for (const KickResponse& sample : isf.samples)
        text += format("%.5f", sample.phase) + " " + format("%.6e", sample.sensitivity) + "\n";
    return text;
}

std::string format_summary(const Isf& isf, double swing, std::size_t kicks)
{
    return "rms " + format("%.6e", isf.rms) + "\ndc " + format("%.6e", isf.dc) + "\nswing " + format("%.5f", swing) +
           "\nkicks " + std::to_string(kicks) + "\n";
}

std::string format_levels(const std::vector<HeldLevel>& levels)
{
    std::string text;
    for (const HeldLevel& level : levels) {
        text += format("%.5f", level.phase) + " " + format("%.6e", level.sensitivity);
        for (double value : level.values)
            text += " " + format("%.6f", value);
        text += "\n";
    }
    return text;
}

std::vector<HeldNoise> parse_noise_log(const std::string& text, std::size_t points)
{
    const double unset = -1.0;
    std::vector<HeldNoise> noise(points, HeldNoise{unset, unset, unset, 0.0, 0.0});
    int point = -1;
    bool low = true;
    std::size_t line_number = 0;
    for (const std::string& line : joined_lines(text)) {
        ++line_number;
        std::vector<std::string> fields = measure::split(line);
        if (fields.empty())
            continue;
        std::string where = "log line " + std::to_string(line_number) + " (joined)";

        // Start a point's noise block or read its capacitance
        if (fields[0] == "held_noise" || fields[0] == "held_cap") {
            if (fields.size() != 3)
                throw MeasureError(where + ": expected '" + fields[0] + " POINT VALUE'");
            int index = measure::parse_whole(fields[1], where, 0, static_cast<int>(points) - 1);
            double value = parse_number(fields[2], where);
            if (fields[0] == "held_noise") {
                point = index;
                low = value < 1e6;
            } else {
                noise[index].cap = value;
                point = -1;
            }
            continue;
        }
        if (point < 0 || fields[0].rfind("onoise", 0) != 0)
            continue;

        // Take the total and the node's own sources, as squares
        if (fields.size() != 3 || fields[1] != "=")
            throw MeasureError(where + ": unparsed noise line '" + line + "'");
        double value = parse_number(fields[2], where);
        HeldNoise& held = noise[point];
        if (fields[0] == "onoise_spectrum") {
            double& total = low ? held.in2_low : held.in2_high;
            if (total != unset)
                throw MeasureError(where + ": a second total for held point " + std::to_string(point));
            total = value * value;
        } else if ((fields[0][6] == '.' || fields[0][6] == '_') && own_source(fields[0])) {
            (low ? held.own_low : held.own_high) += value * value;
        }
    }

    // Check that every point has both totals and a capacitance
    for (std::size_t k = 0; k < points; ++k)
        if (!(noise[k].in2_low > 0) || noise[k].in2_high == unset || !(noise[k].cap > 0))
            throw MeasureError("held point " + std::to_string(k) + " gave no noise or capacitance");
    return noise;
}

std::vector<HeldRow> read_levels(const std::string& path)
{
    std::vector<HeldRow> levels;
    for (const auto& [where, fields] : rows(read_text(path))) {
        std::string place = path + ": " + where;
        if (fields.size() != 6)
            throw MeasureError(place + ": expected 'phase rad/C p0 n0 p3 n3'");
        for (const std::string& field : fields)
            parse_number(field, place);
        levels.push_back({fields[0], fields[1]});
    }
    if (levels.empty())
        throw MeasureError(path + ": no held levels");
    return levels;
}

std::string format_held(const std::vector<HeldRow>& rows, const std::vector<HeldNoise>& noise)
{
    if (rows.size() != noise.size())
        throw MeasureError("the held levels and the noise differ in count");
    std::string text;
    for (std::size_t k = 0; k < rows.size(); ++k) {
        const HeldNoise& held = noise[k];
        text += rows[k].phase + " " + rows[k].sensitivity;
        for (double value : {held.in2_low, held.in2_high, held.cap, held.in2_low - held.own_low,
                             held.in2_high - held.own_high})
            text += " " + format("%.6e", value);
        text += "\n";
    }
    return text;
}

NoiseSummary read_noise_summary(const std::string& path)
{
    std::map<std::string, double> value;
    for (const auto& [where, fields] : rows(read_text(path))) {
        std::string place = path + ": " + where;
        if (fields.size() != 2)
            throw MeasureError(place + ": expected 'name value'");
        if (value.count(fields[0]))
            throw MeasureError(place + ": " + fields[0] + " given twice");
        value[fields[0]] = parse_number(fields[1], place);
    }
    for (const std::string name : {"rms", "dc", "swing", "kicks"})
        if (!value.count(name))
            throw MeasureError(path + ": no " + name);
    return {value["rms"], value["dc"], value["swing"], static_cast<int>(value["kicks"])};
}

std::vector<HeldPoint> read_held(const std::string& path)
{
    std::vector<HeldPoint> points;
    for (const auto& [where, fields] : rows(read_text(path))) {
        std::string place = path + ": " + where;
        if (fields.size() != 7)
            throw MeasureError(place + ": expected 'phase rad/C in2_low in2_high cap shared_low shared_high'");
        std::array<double, 7> number;
        for (std::size_t i = 0; i < 7; ++i)
            number[i] = parse_number(fields[i], place);
        points.push_back({number[1], number[2], number[3], number[4], number[5], number[6]});
    }
    return points;
}

RingNoise weigh_noise(const NoiseSummary& summary, const std::vector<HeldPoint>& points, double period)
{
    if (points.size() < 8)
        throw MeasureError("fewer than 8 held points");
    if (!(period > 0.0))
        throw MeasureError("the period must be positive");

    // Split each point's noise into flicker, from its fall from 100 kHz to 10 MHz, and white
    const double low = 1e5;
    const double high = 1e7;
    double weight = 0.0;
    double white = 0.0;
    double shared_white = 0.0;
    double flicker = 0.0;
    double shared_flicker = 0.0;
    double cap = 0.0;
    std::vector<double> flicker_at;
    for (const HeldPoint& point : points) {
        double own_flicker = std::max(0.0, (point.in2_low - point.in2_high) / (1 / low - 1 / high));
        double common_flicker = std::max(0.0, (point.shared_low - point.shared_high) / (1 / low - 1 / high));
        double square = point.sensitivity * point.sensitivity;
        weight += square;
        white += square * (point.in2_high - own_flicker / high);
        shared_white += square * (point.shared_high - common_flicker / high);
        flicker += own_flicker;
        shared_flicker += common_flicker;
        cap += point.cap;
        flicker_at.push_back(own_flicker);
    }
    if (!(weight > 0))
        throw MeasureError("the ISF is zero at every held point");
    std::size_t count = points.size();
    RingNoise noise{};
    noise.points = count;
    noise.f0 = 1 / period;
    noise.in2_white = white / weight;
    noise.shared_white = shared_white / weight;
    noise.in2_flicker = flicker / count;
    noise.shared_flicker = shared_flicker / count;
    if (!(noise.in2_flicker > 0) || !(noise.in2_white > 0))
        throw MeasureError("noise current does not fall from 100 kHz to 10 MHz");

    // Scale the ISF by the node's charge swing
    noise.qmax = cap / count * summary.swing;
    double modulated = 0.0;
    for (std::size_t k = 0; k < count; ++k)
        modulated += points[k].sensitivity * noise.qmax * std::sqrt(flicker_at[k] / noise.in2_flicker);
    noise.isf_rms = summary.rms * noise.qmax;
    noise.isf_dc_alone = summary.dc * noise.qmax;
    noise.isf_dc = modulated / count;
    return noise;
}

PhaseNoise phase_noise(const RingNoise& noise, int nodes, double offset)
{
    double scale = 8 * pi * pi * noise.qmax * noise.qmax * offset * offset;
    double white = nodes * noise.isf_rms * noise.isf_rms * noise.in2_white / scale;
    double flicker = nodes * noise.isf_dc * noise.isf_dc * noise.in2_flicker / offset / scale;
    return {10 * std::log10(white), 10 * std::log10(flicker)};
}

std::string format_noise(const RingNoise& noise, int nodes)
{
    return "ring_f0 " + format("%.6e", noise.f0) + "\nring_isf_rms " + format("%.5f", noise.isf_rms) +
           "\nring_isf_dc " + format("%.5f", noise.isf_dc) + "\nring_qmax " + format("%.5e", noise.qmax) +
           "\nring_nodes " + std::to_string(nodes) + "\nring_in2_white " + format("%.5e", noise.in2_white) +
           "\nring_in2_flicker " + format("%.5e", noise.in2_flicker) +
           "\n# of which the replica and bias, shared by every stage: white " + format("%.5e", noise.shared_white) +
           " A2/Hz, flicker " + format("%.5e", noise.shared_flicker) + " A2\n";
}

ToneFit fit_tone(const std::vector<std::vector<double>>& edge_lists, double tone, double middle)
{
    if (!(tone > 0.0))
        throw MeasureError("the tone must be positive");
    std::array<std::array<double, 5>, 4> normal{};
    ToneFit fit{0.0, 0.0, 0, 0.0, 0.0};
    double first = 0.0;
    double final = 0.0;
    for (const std::vector<double>& edges : edge_lists)
        for (std::size_t k = 1; k < edges.size(); ++k) {
            if (!(edges[k] > edges[k - 1]))
                throw MeasureError("edges do not increase");

            // Place each period's frequency at its middle
            double t = (edges[k] + edges[k - 1]) / 2;
            double frequency = 1 / (edges[k] - edges[k - 1]);
            double angle = 2 * pi * tone * t;
            accumulate<4>(normal, {1.0, t - middle, std::sin(angle), std::cos(angle)}, frequency);
            first = fit.periods ? std::min(first, t) : t;
            final = fit.periods ? std::max(final, t) : t;
            fit.fastest = std::max(fit.fastest, frequency);
            ++fit.periods;
        }
    fit.tone_cycles = (final - first) * tone;
    std::array<double, 4> x{};
    if (fit.periods < 100 || fit.tone_cycles < 2 || !solve<4>(normal, x))
        throw MeasureError(std::to_string(fit.periods) + " periods over " + format("%.3g", final - first) +
                           " s are too few for the fit");
    fit.amplitude = std::sqrt(x[2] * x[2] + x[3] * x[3]);
    fit.centre = x[0];
    return fit;
}

void check_tone_steps(const ToneFit& fit, double step)
{
    if (!(step > 0.0))
        throw MeasureError("the time step must be positive");
    if (fit.fastest * step > 1.0 / 50)
        throw MeasureError("the ring ran faster than 50 steps a cycle");
}

}  // namespace ringfit
