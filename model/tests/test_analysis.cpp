// Loop analysis unit tests
#include "analysis.hpp"

#include <array>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <limits>
#include <sstream>
#include <unistd.h>
#include <vector>

#include "check.hpp"

using namespace loopmodel;

namespace {

const double pi = 3.14159265358979323846;

#define CHECK_RELATIVE(actual, expected, fraction) \
    CHECK_NEAR(actual, expected, std::fabs(expected) * (fraction))

std::string folder;

// Filter of the loop budget, typical ring gain, channel 14
LoopPoint budget_point()
{
    return {40e-6, 9e3, 78e-12, 2e-12, 700e6, 14, 25e6};
}

// Ring and pump noise of a plausible size
NoiseInputs sample_noise()
{
    return {700e6, 0.3, 0.02, 50e-15, 8, 4e-24, 1e-17, 1e-23, 0.0075, -150.0, -120.0};
}

// Solve a complex 3x3 system by Gaussian elimination with pivoting
std::array<std::complex<double>, 3> solve(std::array<std::array<std::complex<double>, 4>, 3> rows)
{
    for (int column = 0; column < 3; ++column) {
        int pivot = column;
        for (int row = column + 1; row < 3; ++row)
            if (std::abs(rows[row][column]) > std::abs(rows[pivot][column]))
                pivot = row;
        std::swap(rows[column], rows[pivot]);
        for (int row = 0; row < 3; ++row) {
            if (row == column)
                continue;
            std::complex<double> factor = rows[row][column] / rows[column][column];
            for (int k = column; k < 4; ++k)
                rows[row][k] -= factor * rows[column][k];
        }
    }
    return {rows[0][3] / rows[0][0], rows[1][3] / rows[1][1], rows[2][3] / rows[2][2]};
}

// Output phase of the whole loop written node by node, one unit source at a time
// Unknowns are vctrl, the node between R and the noise source, and the output phase. The noise
// voltage sits between that node and C1, and the pump's noise current flows into vctrl.
std::complex<double> brute_force_output(const LoopPoint& point, double f, double theta_ring, double theta_ref,
                                        double i_pump, double v_resistor)
{
    std::complex<double> s(0.0, 2.0 * pi * f);
    std::complex<double> gain = point.icp_a / (2.0 * pi) * std::exp(-s / (2.0 * point.fref_hz));
    std::complex<double> oscillator = pi * point.kring_hz_per_v / s;
    double n = point.ratio;
    double g = 1.0 / point.r_ohm;

    // theta = theta_ring + oscillator vctrl
    // gain (theta_ref - theta / n) + i_pump = s C2 vctrl + g (vctrl - vm)
    // g (vctrl - vm) = s C1 (vm + v_resistor)
    std::array<std::array<std::complex<double>, 4>, 3> rows = {{
        {-oscillator, 0.0, 1.0, theta_ring},
        {s * point.c2_f + g, -g, gain / n, gain * theta_ref + i_pump},
        {g, -g - s * point.c1_f, 0.0, s * point.c1_f * v_resistor},
    }};
    return solve(rows)[2];
}

}  // namespace

TEST(crossover_matches_closed_form_far_above_zero)
{
    // Place the zero near 18 kHz and the pole near 180 MHz around fc of 1.43 MHz
    LoopPoint point{40e-6, 9e3, 1e-9, 0.1e-12, 700e6, 14, 25e6};
    double closed_form = point.icp_a * point.r_ohm * point.kring_hz_per_v / (4.0 * pi * point.ratio);
    CHECK_NEAR(closed_form, 1.4324e6, 1e2);
    Crossover result = crossover(point);
    CHECK_RELATIVE(result.fc_hz, closed_form, 0.05);
    CHECK_NEAR(std::abs(open_loop(point, result.fc_hz)), 1.0, 1e-6);
}

TEST(crossover_doubles_with_pump_current)
{
    LoopPoint point{20e-6, 9e3, 1e-9, 0.1e-12, 700e6, 14, 25e6};
    double single = crossover(point).fc_hz;
    point.icp_a = 40e-6;
    double doubled = crossover(point).fc_hz;
    CHECK_RELATIVE(doubled / single, 2.0, 0.03);

    // Twice the ratio halves it
    point.ratio = 28;
    CHECK_RELATIVE(crossover(point).fc_hz / doubled, 0.5, 0.03);
}

TEST(crossover_at_budget_point)
{
    // An independent bisection of the same L(s) gives fc = 1.39830 MHz and pm = 61.96 deg
    Crossover result = crossover(budget_point());
    CHECK_RELATIVE(result.fc_hz, 1.39830e6, 1e-4);
    CHECK_NEAR(result.pm_deg, 61.96, 0.01);
}

TEST(phase_margin_matches_hand_formula)
{
    // Zero at 226.72 kHz and pole at 9.0687 MHz from R = 9 kOhm, C1 = 78 pF, C2 = 2 pF
    double zero = 226.716e3;
    double pole = 9.06866e6;
    for (double icp : {20e-6, 40e-6, 60e-6}) {
        LoopPoint point = budget_point();
        point.icp_a = icp;
        Crossover result = crossover(point);
        double fc = result.fc_hz;
        double hand = (std::atan(fc / zero) - std::atan(fc / pole)) * 180.0 / pi - 180.0 * fc / point.fref_hz;
        CHECK_NEAR(result.pm_deg, hand, 0.01);
        std::cout << "  icp " << icp * 1e6 << " uA: fc " << fc / 1e6 << " MHz, pm " << result.pm_deg
                  << " deg" << std::endl;
    }
}

TEST(sampling_lag_lowers_margin)
{
    // A faster reference leaves almost the bare filter phase at the same fc
    LoopPoint slow = budget_point();
    LoopPoint fast = budget_point();
    fast.fref_hz = 25e9;
    fast.ratio = slow.ratio;
    Crossover with_lag = crossover(slow);
    Crossover without = crossover(fast);
    CHECK_NEAR(without.fc_hz, with_lag.fc_hz, 1e-6 * with_lag.fc_hz);
    CHECK_NEAR(without.pm_deg - with_lag.pm_deg, 180.0 * with_lag.fc_hz * (1.0 / 25e6 - 1.0 / 25e9), 0.001);
}

TEST(integrator_matches_known_integrals)
{
    // Integrate 1/f^2, 1/f and a constant over 10 kHz to 12.5 MHz
    double low = 1e4;
    double high = 12.5e6;
    CHECK_RELATIVE(integrate_log([](double f) { return 3e-3 / (f * f); }, low, high), 3e-3 * (1 / low - 1 / high),
                   1e-5);
    CHECK_RELATIVE(integrate_log([](double f) { return 2e-9 / f; }, low, high), 2e-9 * std::log(high / low), 1e-9);
    CHECK_RELATIVE(integrate_log([](double) { return 1e-15; }, low, high), 1e-15 * (high - low), 1e-5);
}

TEST(ring_phase_noise_matches_hand_value)
{
    // 8 * 0.3^2 * 4e-24 / (8 pi^2 (50 fC)^2 (1 MHz)^2) + 8 * 0.02^2 * 1e-17 / (8 pi^2 (50 fC)^2 (1 MHz)^3)
    NoiseInputs noise = sample_noise();
    CHECK_RELATIVE(ring_phase_noise(noise, 1e6), 1.47524e-11, 1e-4);

    // Check the slopes of each part
    noise.in2_flicker = 0.0;
    CHECK_RELATIVE(ring_phase_noise(noise, 1e5) / ring_phase_noise(noise, 1e6), 100.0, 1e-12);
    noise = sample_noise();
    noise.in2_white = 1e-40;
    CHECK_RELATIVE(ring_phase_noise(noise, 1e5) / ring_phase_noise(noise, 1e6), 1000.0, 1e-6);
}

TEST(ring_noise_reaches_output_six_db_lower)
{
    // Far above the bandwidth the loop leaves the ring alone
    LoopPoint point = budget_point();
    NoiseInputs noise = sample_noise();
    noise.ring_f0_hz = 2.0 * point.ratio * point.fref_hz;
    double offset = 200e6;
    Spectra spectra = output_spectra(point, noise, offset, 300.0);
    CHECK_RELATIVE(spectra.ring, 2.0 * ring_phase_noise(noise, offset) / 4.0, 0.01);

    // Half the measured frequency, four times the noise at the channel
    noise.ring_f0_hz /= 2.0;
    CHECK_RELATIVE(output_spectra(point, noise, offset, 300.0).ring / spectra.ring, 4.0, 1e-9);
}

TEST(transfer_limits)
{
    LoopPoint point = budget_point();
    double fc = crossover(point).fc_hz;
    double n = point.ratio;

    // Ring passes far above fc and is suppressed well below
    CHECK_NEAR(transfers(point, 100.0 * fc).ring, 1.0, 0.02);
    CHECK(transfers(point, fc / 100.0).ring < 1e-4);

    // Reference and pump follow N^2 in band and fall away above
    Transfers low = transfers(point, 1e3);
    CHECK_RELATIVE(low.reference, n * n, 1e-3);
    CHECK_RELATIVE(low.pump, std::pow(2.0 * pi * n / point.icp_a, 2), 1e-3);
    CHECK(transfers(point, 100.0 * fc).reference < 1e-3 * n * n);

    // Resistor noise is shaped to a band pass
    double peak = transfers(point, fc).resistor;
    CHECK(transfers(point, fc / 100.0).resistor < 0.01 * peak);
    CHECK(transfers(point, fc * 100.0).resistor < 0.01 * peak);
}

TEST(transfers_match_brute_force_loop)
{
    // Compare each transfer at offsets below, at and above the crossover
    LoopPoint point = budget_point();
    for (double f : {3e3, 150e3, 1.4e6, 9e6, 40e6}) {
        Transfers transfer = transfers(point, f);
        CHECK_RELATIVE(transfer.ring, std::norm(brute_force_output(point, f, 1.0, 0.0, 0.0, 0.0)), 1e-9);
        CHECK_RELATIVE(transfer.reference, std::norm(brute_force_output(point, f, 0.0, 1.0, 0.0, 0.0)), 1e-9);
        CHECK_RELATIVE(transfer.pump, std::norm(brute_force_output(point, f, 0.0, 0.0, 1.0, 0.0)), 1e-9);
        CHECK_RELATIVE(transfer.resistor, std::norm(brute_force_output(point, f, 0.0, 0.0, 0.0, 1.0)), 1e-9);
    }
}

TEST(resistor_and_pump_spectra)
{
    // 4kTR at 300 K for 9 kOhm is 1.4911e-16 V^2/Hz
    LoopPoint point = budget_point();
    NoiseInputs noise = sample_noise();
    double f = 500e3;
    Spectra spectra = output_spectra(point, noise, f, 300.0);
    Transfers transfer = transfers(point, f);
    CHECK_RELATIVE(spectra.resistor, 1.4911e-16 * transfer.resistor, 1e-4);
    CHECK_RELATIVE(spectra.pump, 1e-23 * 0.0075 * transfer.pump, 1e-12);

    // Reference at 1 kHz is -120 dBc/Hz plus the floor, doubled to S_phi
    Spectra in_band = output_spectra(point, noise, 1e3, 300.0);
    CHECK_RELATIVE(in_band.reference, 2.0 * (1e-12 + 1e-15) * transfers(point, 1e3).reference, 1e-9);
}

TEST(jitter_matches_white_ring_noise_above_bandwidth)
{
    // White ring noise from 50 to 500 MHz, where the loop does nothing
    // sigma^2 = 2 C (1/f1 - 1/f2) with C = L(f) f^2 / 4 at the output
    LoopPoint point = budget_point();
    NoiseInputs noise = sample_noise();
    noise.in2_flicker = 0.0;
    noise.ring_f0_hz = 2.0 * point.ratio * point.fref_hz;
    double level = ring_phase_noise(noise, 1.0) / 4.0;
    double variance = 2.0 * level * (1.0 / 50e6 - 1.0 / 500e6);
    double expected_ps = std::sqrt(variance) / (2.0 * pi * 350e6) * 1e12;
    Jitter jitter = integrated_jitter(point, noise, 50e6, 500e6, 300.0, "");
    CHECK_RELATIVE(jitter.ring_ps, expected_ps, 0.01);
}

TEST(jitter_sums_in_quadrature)
{
    LoopPoint point = budget_point();
    Jitter jitter = integrated_jitter(point, sample_noise(), 10e3, 12.5e6, 300.0, "");
    double sum = std::pow(jitter.ring_ps, 2) + std::pow(jitter.resistor_ps, 2) + std::pow(jitter.pump_ps, 2) +
                 std::pow(jitter.reference_ps, 2);
    CHECK_RELATIVE(jitter.total_ps, std::sqrt(sum), 1e-9);
    CHECK(jitter.ring_ps > 0 && jitter.resistor_ps > 0 && jitter.pump_ps > 0 && jitter.reference_ps > 0);
    std::cout << "  total " << jitter.total_ps << " ps: ring " << jitter.ring_ps << ", resistor "
              << jitter.resistor_ps << ", pump " << jitter.pump_ps << ", reference " << jitter.reference_ps
              << std::endl;

    // Twice the temperature, twice the resistor's variance
    Jitter hot = integrated_jitter(point, sample_noise(), 10e3, 12.5e6, 600.0, "");
    CHECK_RELATIVE(hot.resistor_ps / jitter.resistor_ps, std::sqrt(2.0), 1e-9);
}

TEST(noise_table_rows)
{
    LoopPoint point = budget_point();
    NoiseInputs noise = sample_noise();
    std::string path = folder + "/noise.txt";
    integrated_jitter(point, noise, 10e3, 12.5e6, 300.0, path);

    // Expect a header and 31 offsets a tenth of a decade apart, then 12.5 MHz
    std::ifstream table(path);
    std::string header;
    std::getline(table, header);
    CHECK(header == "offset_hz ring_dbc resistor_dbc pump_dbc reference_dbc total_dbc");
    std::vector<std::array<double, 6>> rows;
    std::array<double, 6> row;
    while (table >> row[0] >> row[1] >> row[2] >> row[3] >> row[4] >> row[5])
        rows.push_back(row);
    CHECK(rows.size() == 32);
    CHECK_RELATIVE(rows.front()[0], 10e3, 1e-5);
    CHECK_RELATIVE(rows[10][0], 100e3, 1e-5);
    CHECK_RELATIVE(rows.back()[0], 12.5e6, 1e-5);

    // Check one row against the spectra in dBc/Hz
    Spectra spectra = output_spectra(point, noise, rows[10][0], 300.0);
    CHECK_NEAR(rows[10][1], 10.0 * std::log10(spectra.ring / 2.0), 1e-3);
    CHECK_NEAR(rows[10][5], 10.0 * std::log10(spectra.total() / 2.0), 1e-3);
    double sum = 0.0;
    for (int k = 1; k <= 4; ++k)
        sum += std::pow(10.0, rows[20][k] / 10.0);
    CHECK_NEAR(rows[20][5], 10.0 * std::log10(sum), 1e-3);

    // Fail on a folder that does not exist
    CHECK_THROWS(integrated_jitter(point, noise, 10e3, 12.5e6, 300.0, folder + "/missing/noise.txt"), AnalysisError);
}

TEST(supply_jitter_hand_example)
{
    // 189 MHz/V * 20 mV / (pi * 700 MHz * 10 MHz) = 171.89 ps
    CHECK_NEAR(supply_jitter_pp_ps(189e6, 0.02, 700e6, 10e6), 171.89, 0.01);
    CHECK_NEAR(supply_jitter_pp_ps(-189e6, 0.02, 700e6, 10e6), 171.89, 0.01);
    CHECK_NEAR(supply_jitter_pp_ps(90e6, 0.02, 700e6, 10e6), 81.85, 0.01);
    CHECK_NEAR(supply_jitter_pp_ps(189e6, 0.02, 700e6, 20e6), 85.94, 0.01);
}

TEST(bad_inputs_throw)
{
    double nan = std::numeric_limits<double>::quiet_NaN();
    LoopPoint point = budget_point();
    NoiseInputs noise = sample_noise();

    // Loop point
    LoopPoint bad = point;
    bad.icp_a = -40e-6;
    CHECK_THROWS(crossover(bad), AnalysisError);
    bad = point;
    bad.kring_hz_per_v = nan;
    CHECK_THROWS(crossover(bad), AnalysisError);
    bad = point;
    bad.c2_f = 0.0;
    CHECK_THROWS(transfers(bad, 1e6), AnalysisError);
    bad = point;
    bad.ratio = 0;
    CHECK_THROWS(crossover(bad), AnalysisError);

    // Noise
    NoiseInputs noisy = noise;
    noisy.qmax_c = 0.0;
    CHECK_THROWS(ring_phase_noise(noisy, 1e6), AnalysisError);
    CHECK_THROWS(integrated_jitter(point, noisy, 10e3, 12.5e6, 300.0, ""), AnalysisError);
    noisy = noise;
    noisy.in2_white = nan;
    CHECK_THROWS(integrated_jitter(point, noisy, 10e3, 12.5e6, 300.0, ""), AnalysisError);
    noisy = noise;
    noisy.duty = 1.5;
    CHECK_THROWS(integrated_jitter(point, noisy, 10e3, 12.5e6, 300.0, ""), AnalysisError);
    noisy = noise;
    noisy.reference_floor_dbc = nan;
    CHECK_THROWS(integrated_jitter(point, noisy, 10e3, 12.5e6, 300.0, ""), AnalysisError);

    // Limits and temperature
    CHECK_THROWS(integrated_jitter(point, noise, 12.5e6, 10e3, 300.0, ""), AnalysisError);
    CHECK_THROWS(integrated_jitter(point, noise, 0.0, 12.5e6, 300.0, ""), AnalysisError);
    CHECK_THROWS(integrated_jitter(point, noise, 10e3, 12.5e6, 0.0, ""), AnalysisError);
    CHECK_THROWS(ring_phase_noise(noise, -1e6), AnalysisError);

    // Supply jitter
    CHECK_THROWS(supply_jitter_pp_ps(0.0, 0.02, 700e6, 10e6), AnalysisError);
    CHECK_THROWS(supply_jitter_pp_ps(nan, 0.02, 700e6, 10e6), AnalysisError);
    CHECK_THROWS(supply_jitter_pp_ps(189e6, 0.02, 0.0, 10e6), AnalysisError);
    CHECK_THROWS(supply_jitter_pp_ps(189e6, -0.02, 700e6, 10e6), AnalysisError);
}

int main()
{
    return run_tests("test_analysis", folder);
}
