// Linear loop analysis
#include "analysis.hpp"

#include <cmath>
#include <fstream>
#include <vector>

namespace loopmodel {

namespace {

const double pi = 3.14159265358979323846;
const double boltzmann = 1.380649e-23;

// Bisection steps for the crossover and points of the jitter integral
const int crossover_steps = 80;
const int integral_points = 2001;

void require_positive(double value, const std::string& name)
{
    if (!std::isfinite(value) || !(value > 0.0))
        throw AnalysisError(name + " must be positive and finite");
}

void require_finite(double value, const std::string& name)
{
    if (!std::isfinite(value))
        throw AnalysisError(name + " is missing or not finite");
}

void check(const LoopPoint& point)
{
    require_positive(point.icp_a, "pump current");
    require_positive(point.r_ohm, "filter R");
    require_positive(point.c1_f, "filter C1");
    require_positive(point.c2_f, "filter C2");
    require_positive(point.kring_hz_per_v, "ring gain");
    require_positive(point.fref_hz, "reference frequency");
    if (point.ratio < 1)
        throw AnalysisError("ratio must be at least 1");
}

void check(const NoiseInputs& noise)
{
    require_positive(noise.ring_f0_hz, "ring_f0");
    require_positive(noise.isf_rms, "ring_isf_rms");
    require_finite(noise.isf_dc, "ring_isf_dc");
    require_positive(noise.qmax_c, "ring_qmax");
    require_positive(noise.nodes, "ring_nodes");
    require_positive(noise.in2_white, "ring_in2_white");
    require_finite(noise.in2_flicker, "ring_in2_flicker");
    if (noise.in2_flicker < 0.0)
        throw AnalysisError("ring_in2_flicker must not be negative");
    require_positive(noise.pump_in2, "pump_in2");
    require_positive(noise.duty, "pump duty");
    if (noise.duty > 1.0)
        throw AnalysisError("pump duty must not exceed 1");
    require_finite(noise.reference_floor_dbc, "reference floor");
    require_finite(noise.reference_flicker_dbc_1khz, "reference flicker");
}

void check_band(double f_low, double f_high)
{
    require_positive(f_low, "lower integration limit");
    require_positive(f_high, "upper integration limit");
    if (!(f_low < f_high))
        throw AnalysisError("lower integration limit must lie below the upper one");
}

std::complex<double> laplace(double f_hz)
{
    return {0.0, 2.0 * pi * f_hz};
}

double output_frequency(const LoopPoint& point)
{
    return point.ratio * point.fref_hz;
}

double series_capacitance(const LoopPoint& point)
{
    return point.c1_f * point.c2_f / (point.c1_f + point.c2_f);
}

// Assumed crystal reference, floor plus a 1/f part, single-sideband
double reference_phase_noise(const NoiseInputs& noise, double offset_hz)
{
    double floor = std::pow(10.0, noise.reference_floor_dbc / 10.0);
    double flicker = std::pow(10.0, noise.reference_flicker_dbc_1khz / 10.0) * 1e3 / offset_hz;
    return floor + flicker;
}

double picoseconds(double variance_rad2, double frequency_hz)
{
    return std::sqrt(variance_rad2) / (2.0 * pi * frequency_hz) * 1e12;
}

double dbc(double s_phi)
{
    return 10.0 * std::log10(s_phi / 2.0);
}

void write_table(const std::string& path, const LoopPoint& point, const NoiseInputs& noise, double f_low,
                 double f_high, double temp_k)
{
    std::ofstream table(path);
    if (!table)
        throw AnalysisError("cannot write " + path);

    // List ten offsets per decade and the upper limit
    std::vector<double> offsets;
    int steps = static_cast<int>(std::floor(10.0 * std::log10(f_high / f_low) + 1e-9));
    for (int k = 0; k <= steps; ++k)
        offsets.push_back(f_low * std::pow(10.0, k / 10.0));
    if (offsets.back() < f_high * (1.0 - 1e-9))
        offsets.push_back(f_high);

    table << "offset_hz ring_dbc resistor_dbc pump_dbc reference_dbc total_dbc\n";
    table.precision(6);
    for (double offset : offsets) {
        Spectra spectra = output_spectra(point, noise, offset, temp_k);
        table << offset << " " << dbc(spectra.ring) << " " << dbc(spectra.resistor) << " "
              << dbc(spectra.pump) << " " << dbc(spectra.reference) << " " << dbc(spectra.total()) << "\n";
    }
    if (!table)
        throw AnalysisError("cannot write " + path);
}

}  // namespace

// Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))
std::complex<double> filter_impedance(const LoopPoint& point, double f_hz)
{
    check(point);
    std::complex<double> s = laplace(f_hz);
    double zero = point.r_ohm * point.c1_f;
    double pole = point.r_ohm * series_capacitance(point);
    return (1.0 + s * zero) / (s * (point.c1_f + point.c2_f) * (1.0 + s * pole));
}

// L(s) = Icp Z(s) Kring / (2 N s) exp(-s / (2 fref))
// The PFD gives Icp / (2 pi) per radian and the output moves by 2 pi Kring / 2 rad/s per volt,
// because the ring runs at twice the output.
std::complex<double> open_loop(const LoopPoint& point, double f_hz)
{
    std::complex<double> s = laplace(f_hz);
    std::complex<double> sampling = std::exp(-s / (2.0 * point.fref_hz));
    return point.icp_a * filter_impedance(point, f_hz) * point.kring_hz_per_v / (2.0 * point.ratio * s) *
           sampling;
}

Crossover crossover(const LoopPoint& point)
{
    check(point);

    // Bracket the unity gain; |L| falls monotonically with f
    double low = 1.0;
    double high = 100.0 * point.fref_hz;
    if (!(std::abs(open_loop(point, low)) > 1.0) || !(std::abs(open_loop(point, high)) < 1.0))
        throw AnalysisError("open-loop gain does not cross unity between 1 Hz and 100 fref");

    // Bisect in log f
    for (int step = 0; step < crossover_steps; ++step) {
        double middle = std::sqrt(low * high);
        if (std::abs(open_loop(point, middle)) > 1.0)
            low = middle;
        else
            high = middle;
    }
    double fc = std::sqrt(low * high);

    // Read the phase from its terms so that it never wraps
    double omega = 2.0 * pi * fc;
    double phase = -pi + std::atan(omega * point.r_ohm * point.c1_f) -
                   std::atan(omega * point.r_ohm * series_capacitance(point)) - pi * fc / point.fref_hz;
    return {fc, 180.0 + phase * 180.0 / pi};
}

Transfers transfers(const LoopPoint& point, double offset_hz)
{
    check(point);
    require_positive(offset_hz, "offset");
    std::complex<double> s = laplace(offset_hz);
    std::complex<double> loop = open_loop(point, offset_hz);
    std::complex<double> error = 1.0 / (1.0 + loop);
    std::complex<double> closed = loop / (1.0 + loop);

    // Output phase per volt at vctrl
    std::complex<double> oscillator = pi * point.kring_hz_per_v / s;

    // Resistor noise reaches vctrl through the divider of R, C1 and C2, the pump being a current source
    double c_total = point.c1_f + point.c2_f;
    std::complex<double> divider =
        point.c1_f / (c_total * (1.0 + s * point.r_ohm * series_capacitance(point)));

    double n = point.ratio;
    Transfers result;
    result.ring = std::norm(error);
    result.resistor = std::norm(oscillator * divider * error);
    result.pump = std::norm(2.0 * pi / point.icp_a * n * closed);
    result.reference = n * n * std::norm(closed);
    return result;
}

// L(df) = nodes / (8 pi^2 qmax^2 df^2) * (isf_rms^2 in2_white + isf_dc^2 in2_flicker / df)
// Hajimiri and Lee, "A general theory of phase noise in electrical oscillators", sections on white
// and 1/f noise, with in2 single-sided, so that the single-sided S_phi is 2 L.
double ring_phase_noise(const NoiseInputs& noise, double offset_hz)
{
    check(noise);
    require_positive(offset_hz, "offset");
    double scale = noise.nodes / (8.0 * pi * pi * noise.qmax_c * noise.qmax_c * offset_hz * offset_hz);
    double white = noise.isf_rms * noise.isf_rms * noise.in2_white;
    double flicker = noise.isf_dc * noise.isf_dc * noise.in2_flicker / offset_hz;
    return scale * (white + flicker);
}

Spectra output_spectra(const LoopPoint& point, const NoiseInputs& noise, double offset_hz, double temp_k)
{
    check(point);
    check(noise);
    require_positive(temp_k, "temperature");
    Transfers transfer = transfers(point, offset_hz);

    // Scale the ring to the channel and halve its phase in the divider
    // At a fixed offset L grows as f0^2, taking the measured ISF and noise as they are across the window.
    double ring_frequency = 2.0 * output_frequency(point);
    double ring_scale = std::pow(ring_frequency / noise.ring_f0_hz, 2);
    double ring_output = ring_phase_noise(noise, offset_hz) * ring_scale / 4.0;

    Spectra spectra;
    spectra.ring = 2.0 * ring_output * transfer.ring;
    spectra.resistor = 4.0 * boltzmann * temp_k * point.r_ohm * transfer.resistor;
    spectra.pump = noise.pump_in2 * noise.duty * transfer.pump;
    spectra.reference = 2.0 * reference_phase_noise(noise, offset_hz) * transfer.reference;
    return spectra;
}

// Integrate S(f) f over ln f
double integrate_log(const std::function<double(double)>& spectrum, double f_low, double f_high)
{
    check_band(f_low, f_high);
    double step = std::log(f_high / f_low) / (integral_points - 1);
    double sum = 0.0;
    for (int k = 0; k < integral_points; ++k) {
        double f = f_low * std::exp(k * step);
        double weight = (k == 0 || k == integral_points - 1) ? 0.5 : 1.0;
        sum += weight * spectrum(f) * f;
    }
    return sum * step;
}

Jitter integrated_jitter(const LoopPoint& point, const NoiseInputs& noise, double f_low, double f_high,
                         double temp_k, const std::string& noise_table_path_or_empty)
{
    check(point);
    check(noise);
    check_band(f_low, f_high);
    require_positive(temp_k, "temperature");

    // Integrate each source
    auto variance = [&](double Spectra::*source) {
        return integrate_log(
            [&](double f) { return output_spectra(point, noise, f, temp_k).*source; }, f_low, f_high);
    };
    double ring = variance(&Spectra::ring);
    double resistor = variance(&Spectra::resistor);
    double pump = variance(&Spectra::pump);
    double reference = variance(&Spectra::reference);

    // Convert to time at the output
    double fout = output_frequency(point);
    Jitter jitter;
    jitter.total_ps = picoseconds(ring + resistor + pump + reference, fout);
    jitter.ring_ps = picoseconds(ring, fout);
    jitter.resistor_ps = picoseconds(resistor, fout);
    jitter.pump_ps = picoseconds(pump, fout);
    jitter.reference_ps = picoseconds(reference, fout);

    if (!noise_table_path_or_empty.empty())
        write_table(noise_table_path_or_empty, point, noise, f_low, f_high, temp_k);
    return jitter;
}

// Peak-to-peak time error of a ring frequency-modulated by df at fm: df / (pi f0 fm)
double supply_jitter_pp_ps(double pushing_hz_per_v, double ripple_v, double ring_f0_hz, double ripple_hz)
{
    require_finite(pushing_hz_per_v, "pushing");
    if (pushing_hz_per_v == 0.0)
        throw AnalysisError("pushing of exactly zero is not a measurement");
    require_positive(ripple_v, "ripple amplitude");
    require_positive(ring_f0_hz, "ring frequency");
    require_positive(ripple_hz, "ripple frequency");
    double deviation = std::fabs(pushing_hz_per_v) * ripple_v;
    return deviation / (pi * ring_f0_hz * ripple_hz) * 1e12;
}

}  // namespace loopmodel
