// Ring measurements for the loop model
#pragma once

#include <string>
#include <vector>

#include "measure.hpp"

namespace ringfit {

// Ring frequency of one plateau, with its schedule's band and control voltage
struct PlateauFrequency {
    int band;
    std::string vctrl_text;
    double freq;
};

// Frequency of every plateau from the whole periods of both crossings inside its window
// A plateau without a full period, whose periods spread by over 1% of their mean, or whose mean control voltage
// misses its level by over 2 mV fails, and the error lists every failing plateau.
std::vector<PlateauFrequency> plateau_frequencies(const std::vector<double>& rising, const std::vector<double>& falling,
                                                  const std::vector<double>& time, const std::vector<double>& vctrl,
                                                  const std::vector<measure::Plateau>& schedule);

// Rows of "band vctrl hz"
std::string format_plateaus(const std::vector<PlateauFrequency>& plateaus);

// Fails where a plateau has fewer than 50 time steps a cycle
void check_steps(const std::vector<PlateauFrequency>& plateaus, double step);

// Charge kick: start of its 30 ps pulse and its charge
struct Kick {
    double time;
    double charge;
};

std::vector<Kick> parse_kicks(const std::string& text);
std::vector<Kick> read_kicks(const std::string& path);

// Phase of one kick in the cycle of the rising crossings, and the phase shift per charge it caused
struct KickResponse {
    double phase;
    double sensitivity;
};

// Fit the crossings around each kick to one train per direction with a common period and a step after the kick
// A kick with fewer than 3 crossings on either side, or whose crossings lie over 50 fs rms off the fit, fails.
std::vector<KickResponse> kick_responses(const std::vector<double>& rising, const std::vector<double>& falling,
                                         const std::vector<Kick>& kicks, double period);

// Kick responses sorted by phase, with the rms and the mean of the periodic, linearly joined ISF
struct Isf {
    std::vector<KickResponse> samples;
    double rms;
    double dc;
};

Isf integrate_isf(const std::vector<KickResponse>& responses);

// ISF between the samples, wrapping around the cycle
double isf_at(const Isf& isf, double phase);

// Levels of the held columns at twelve points of a cycle, with the ISF there
struct HeldLevel {
    double phase;
    double sensitivity;
    std::vector<double> values;
};

// The cycle starts at the last rising crossing over 1.1 periods before the first kick.
std::vector<HeldLevel> cycle_levels(const Isf& isf, const std::vector<double>& rising, double first_kick,
                                    double period, const measure::Waveform& waveform,
                                    const std::vector<std::string>& columns);

// Peak-to-peak swing of a column over the four periods before the first kick
double swing_before(const measure::Waveform& waveform, const std::string& column, double first_kick, double period);

// Text of the ISF files: samples (phase, rad/C), summary (rms, dc, swing, kicks) and levels (phase, rad/C, columns)
std::string format_samples(const Isf& isf);
std::string format_summary(const Isf& isf, double swing, std::size_t kicks);
std::string format_levels(const std::vector<HeldLevel>& levels);

// Noise at one held point, read from the .noise log: squared totals and the parts from the node's own devices
struct HeldNoise {
    double in2_low;
    double in2_high;
    double cap;
    double own_low;
    double own_high;
};

// Joins lines that ngspice's messages on stderr split, then reads every held_noise and held_cap block
std::vector<HeldNoise> parse_noise_log(const std::string& text, std::size_t points);

// Held points as text fields of the levels file, phase and rad/C first
struct HeldRow {
    std::string phase;
    std::string sensitivity;
};

std::vector<HeldRow> read_levels(const std::string& path);
std::string format_held(const std::vector<HeldRow>& rows, const std::vector<HeldNoise>& noise);

// Noise inputs of the phase-noise estimate, from the ISF summary and the held table
struct NoiseSummary {
    double rms;
    double dc;
    double swing;
    int kicks;
};

struct HeldPoint {
    double sensitivity;
    double in2_low;
    double in2_high;
    double cap;
    double shared_low;
    double shared_high;
};

struct RingNoise {
    double f0;
    double qmax;
    double isf_rms;
    double isf_dc_alone;
    double isf_dc;
    double in2_white;
    double in2_flicker;
    double shared_white;
    double shared_flicker;
    std::size_t points;
};

NoiseSummary read_noise_summary(const std::string& path);
std::vector<HeldPoint> read_held(const std::string& path);

// White noise is weighted by the squared ISF and flicker noise is the plain mean. The ISF's dc value is weighted by
// each point's flicker amplitude over their mean, because a flicker source that is on only part of the cycle sees
// that part of the ISF.
RingNoise weigh_noise(const NoiseSummary& summary, const std::vector<HeldPoint>& points, double period);

// Phase noise in dBc/Hz at an offset, from the white and the flicker inputs of a ring of that many nodes
struct PhaseNoise {
    double white_dbc;
    double flicker_dbc;
};

PhaseNoise phase_noise(const RingNoise& noise, int nodes, double offset);

// Records of the loop model's ring noise inputs, with the part shared by every stage as a comment
std::string format_noise(const RingNoise& noise, int nodes);

// Period-by-period frequency fitted to a constant at middle, a drift and a tone
struct ToneFit {
    double amplitude;
    double centre;
    int periods;
    double tone_cycles;
    double fastest;
};

// Each edge list gives its own periods. Fewer than 100 periods or 2 tone cycles fail.
ToneFit fit_tone(const std::vector<std::vector<double>>& edge_lists, double tone, double middle);

// Fails where the fastest period has fewer than 50 time steps
void check_tone_steps(const ToneFit& fit, double step);

}  // namespace ringfit
