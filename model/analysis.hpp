// Linear loop analysis
#pragma once

#include <complex>
#include <functional>
#include <stdexcept>
#include <string>

namespace loopmodel {

// Missing, non-finite or non-positive input
class AnalysisError : public std::invalid_argument {
public:
    using std::invalid_argument::invalid_argument;
};

// Loop at one lock point
// kring_hz_per_v is the ring's gain (the ring runs at twice the output), ratio is N.
struct LoopPoint {
    double icp_a;
    double r_ohm;
    double c1_f;
    double c2_f;
    double kring_hz_per_v;
    int ratio;
    double fref_hz;
};

struct Crossover {
    double fc_hz;
    double pm_deg;
};

Crossover crossover(const LoopPoint&);

// Noise of the ring, the pump and the reference
// ISF values are normalised to qmax; in2_white is A^2/Hz single-sided and in2_flicker the A^2 of
// in2(f) = in2_flicker / f at one node; pump_in2 is A^2/Hz while a branch conducts and duty the
// fraction of each reference period that a branch conducts; reference levels are dBc/Hz, the floor
// and the 1/f part at 1 kHz offset.
struct NoiseInputs {
    double ring_f0_hz, isf_rms, isf_dc, qmax_c, nodes, in2_white, in2_flicker, pump_in2, duty,
        reference_floor_dbc, reference_flicker_dbc_1khz;
};

// Integrated rms jitter at the output by source
struct Jitter {
    double total_ps, ring_ps, resistor_ps, pump_ps, reference_ps;
};

Jitter integrated_jitter(const LoopPoint&, const NoiseInputs&, double f_low, double f_high, double temp_k,
                         const std::string& noise_table_path_or_empty);

double supply_jitter_pp_ps(double pushing_hz_per_v, double ripple_v, double ring_f0_hz, double ripple_hz);

// Loop pieces
std::complex<double> filter_impedance(const LoopPoint&, double f_hz);
std::complex<double> open_loop(const LoopPoint&, double f_hz);

// Squared transfer magnitudes to the output phase
// ring: output phase per output-referred ring phase; resistor: rad^2/V^2 from the resistor's
// series noise voltage; pump: rad^2/A^2 from a noise current at vctrl; reference: rad^2/rad^2.
struct Transfers {
    double ring, resistor, pump, reference;
};

Transfers transfers(const LoopPoint&, double offset_hz);

// Free-running ring phase noise L(offset) at the ring, single-sideband, as a ratio per Hz
double ring_phase_noise(const NoiseInputs&, double offset_hz);

// Output phase spectra by source, single-sided S_phi in rad^2/Hz (S_phi = 2 L)
struct Spectra {
    double ring, resistor, pump, reference;
    double total() const { return ring + resistor + pump + reference; }
};

Spectra output_spectra(const LoopPoint&, const NoiseInputs&, double offset_hz, double temp_k);

// Integral of a spectrum over frequency, trapezoid in log f
double integrate_log(const std::function<double(double)>& spectrum, double f_low, double f_high);

}  // namespace loopmodel
