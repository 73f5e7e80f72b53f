// Measurement unit tests
#include "measure.hpp"

#include <cmath>
#include <complex>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iostream>
#include <random>
#include <sstream>

#include "command.hpp"
#include "text.hpp"

using namespace measure;

namespace {

const double pi = 3.14159265358979323846;

// Sample a signal on a uniform grid
Waveform sampled(double duration, double step, const std::vector<std::string>& names,
                 const std::function<std::vector<double>(double)>& signal)
{
    Waveform waveform;
    waveform.names = names;
    waveform.columns.resize(names.size());
    std::size_t count = static_cast<std::size_t>(std::llround(duration / step));
    for (std::size_t k = 0; k <= count; ++k) {
        double time = k * step;
        std::vector<double> values = signal(time);
        waveform.columns[0].push_back(time);
        for (std::size_t i = 0; i < values.size(); ++i)
            waveform.columns[i + 1].push_back(values[i]);
    }
    return waveform;
}

// Square wave between 0 and 1.8 V with 20 ps edges, rising at delay + k * period
double square(double time, double period, double delay)
{
    double phase = std::fmod(time - delay + 100 * period, period);
    double edge = 20e-12;
    if (phase < edge)
        return 1.8 * phase / edge;
    if (phase < period / 2)
        return 1.8;
    if (phase < period / 2 + edge)
        return 1.8 * (1.0 - (phase - period / 2) / edge);
    return 0.0;
}

std::string write_waveform(const std::string& name, const Waveform& waveform)
{
    std::ostringstream text;
    text.precision(15);
    for (const std::string& column : waveform.names)
        text << " " << column;
    text << "\n";
    for (std::size_t k = 0; k < waveform.time().size(); ++k) {
        for (const auto& column : waveform.columns)
            text << " " << column[k];
        text << "\n";
    }
    return write_file(name, text.str());
}

// Edge times

TEST(rising_edges_of_delayed_sine)
{
    double freq = 100e6;
    double delay = 1.234e-9;
    Waveform waveform = sampled(100e-9, 25e-12, {"time", "v(a)"}, [&](double t) {
        return std::vector<double>{0.9 + 0.8 * std::sin(2 * pi * freq * (t - delay))};
    });
    std::vector<double> edges = crossings(waveform.time(), waveform.column("v(a)"), 0.9, true, {});
    CHECK(edges.size() == 10);
    for (std::size_t k = 0; k < edges.size(); ++k)
        CHECK_NEAR(edges[k], delay + k / freq, 0.1e-12);
}

TEST(falling_edges_of_delayed_sine)
{
    double freq = 100e6;
    double delay = 1.234e-9;
    Waveform waveform = sampled(100e-9, 25e-12, {"time", "v(a)"}, [&](double t) {
        return std::vector<double>{0.9 + 0.8 * std::sin(2 * pi * freq * (t - delay))};
    });
    std::vector<double> edges = crossings(waveform.time(), waveform.column("v(a)"), 0.9, false, {});
    CHECK(edges.size() == 10);
    for (std::size_t k = 0; k < edges.size(); ++k)
        CHECK_NEAR(edges[k], delay + (k + 0.5) / freq, 0.1e-12);
}

TEST(threshold_moves_ramp_crossing)
{
    // Ramp 0 to 1.8 V over 100 ps from 1 ns, sampled coarsely
    Waveform waveform;
    waveform.names = {"time", "v(a)"};
    waveform.columns = {{0, 1e-9, 1.1e-9, 2e-9}, {0, 0, 1.8, 1.8}};
    CHECK_NEAR(crossings(waveform.time(), waveform.column("v(a)"), 0.45, true, {})[0], 1.025e-9, 1e-16);
    CHECK_NEAR(crossings(waveform.time(), waveform.column("v(a)"), 1.35, true, {})[0], 1.075e-9, 1e-16);
    CHECK(crossings(waveform.time(), waveform.column("v(a)"), 0.9, false, {}).empty());
}

TEST(midpoint_threshold_of_offset_sine)
{
    Waveform waveform = sampled(100e-9, 10e-12, {"time", "v(a)"}, [](double t) {
        return std::vector<double>{0.7 + 0.5 * std::sin(2 * pi * 50e6 * t)};
    });
    CHECK_NEAR(midpoint_threshold(waveform.time(), waveform.column("v(a)"), {}), 0.7, 1e-6);
}

TEST(window_bounds_edges)
{
    Waveform waveform = sampled(100e-9, 10e-12, {"time", "v(a)"}, [](double t) {
        return std::vector<double>{square(t, 10e-9, 0.5e-9)};
    });
    std::vector<double> edges = crossings(waveform.time(), waveform.column("v(a)"), 0.9, true, {20e-9, 50e-9});
    CHECK(edges.size() == 3);
    CHECK_NEAR(edges[0], 20.51e-9, 1e-15);
    CHECK_NEAR(edges[2], 40.51e-9, 1e-15);
}

// Frequency

TEST(mean_frequency_of_square_wave)
{
    double period = 1.0 / 350e6;
    Waveform waveform = sampled(200e-9, 5e-12, {"time", "v(a)"}, [&](double t) {
        return std::vector<double>{square(t, period, 0.3e-9)};
    });
    std::vector<double> edges = crossings(waveform.time(), waveform.column("v(a)"), 0.9, true, {});
    CHECK_NEAR(mean_frequency(edges), 350e6, 350e6 * 1e-5);
}

TEST(frequency_needs_three_edges)
{
    CHECK_THROWS(mean_frequency({1e-9, 2e-9}), MeasureError);
    CHECK_NEAR(mean_frequency({1e-9, 2e-9, 3e-9}), 1e9, 1e-3);
}

// Phase error

TEST(phase_sign_follows_feedback_lead)
{
    double period = 40e-9;
    Waveform waveform = sampled(400e-9, 5e-12, {"time", "v(ref)", "v(early)", "v(late)"}, [&](double t) {
        return std::vector<double>{square(t, period, 2e-9), square(t, period, 2e-9 - 50e-12),
                                   square(t, period, 2e-9 + 30e-12)};
    });
    std::vector<double> reference = crossings(waveform.time(), waveform.column("v(ref)"), 0.9, true, {});
    std::vector<double> early = crossings(waveform.time(), waveform.column("v(early)"), 0.9, true, {});
    std::vector<double> late = crossings(waveform.time(), waveform.column("v(late)"), 0.9, true, {});
    PhaseSummary lead = summarize_phase(phase_errors(reference, early), 10);
    PhaseSummary lag = summarize_phase(phase_errors(reference, late), 10);
    CHECK(lead.pairs == 10);
    CHECK_NEAR(lead.first_ps, 50.0, 0.01);
    CHECK_NEAR(lead.last_ps, 50.0, 0.01);
    CHECK_NEAR(lag.first_ps, -30.0, 0.01);
    CHECK_NEAR(lag.max_abs_last_ps, 30.0, 0.01);
}

TEST(phase_pairs_nearest_edge)
{
    std::vector<double> reference{100e-9, 140e-9, 180e-9};

    // Pair with the later edge when it is nearer, then with the earlier one
    CHECK_NEAR(phase_errors(reference, {75e-9, 115e-9, 155e-9, 195e-9})[1], -15e-9, 1e-18);
    CHECK_NEAR(phase_errors(reference, {85e-9, 125e-9, 165e-9, 205e-9})[1], 15e-9, 1e-18);
}

TEST(phase_worst_of_last_pairs_both_orders)
{
    // Keep an early large error outside the last three pairs
    std::vector<std::vector<double>> cases{{900e-12, 1e-12, -7e-12, 5e-12},
                                           {900e-12, 1e-12, 5e-12, -7e-12},
                                           {900e-12, 7e-12, -5e-12, 1e-12},
                                           {900e-12, -5e-12, 7e-12, 1e-12}};
    for (const auto& errors : cases) {
        PhaseSummary summary = summarize_phase(errors, 3);
        CHECK_NEAR(summary.max_abs_last_ps, 7.0, 1e-9);
        CHECK_NEAR(summary.first_ps, 900.0, 1e-9);
        CHECK_NEAR(summary.last_ps, errors.back() * 1e12, 1e-9);
        CHECK(summary.pairs == 4);
    }
}

TEST(phase_needs_enough_pairs)
{
    CHECK_THROWS(summarize_phase({1e-12, 2e-12}, 3), MeasureError);
    CHECK_THROWS(phase_errors({1e-9}, {}), MeasureError);
    CHECK_THROWS(phase_errors({}, {1e-9}), MeasureError);
}

// Phase error per cycle

TEST(cycle_errors_both_signs_and_samples)
{
    // Feedback leads by 2 ns, then lags by 0.5 ns; the sampled column is a ramp of 1 V per microsecond
    std::vector<double> reference{40e-9, 80e-9, 120e-9};
    std::vector<double> feedback{38e-9, 78e-9, 120.5e-9};
    std::vector<double> time{0.0, 200e-9};
    std::vector<double> ramp{0.0, 0.2};
    std::vector<Cycle> cycles = cycle_errors(reference, feedback, time, ramp, 1e-9);
    CHECK(cycles.size() == 3);
    CHECK_NEAR(cycles[0].error, 2e-9, 1e-18);
    CHECK_NEAR(cycles[2].error, -0.5e-9, 1e-18);
    CHECK_NEAR(cycles[1].reference, 80e-9, 1e-18);
    CHECK_NEAR(cycles[0].value, 0.039, 1e-12);
    CHECK_NEAR(cycles[2].value, 0.119, 1e-12);
    CHECK_NEAR(cycle_errors(reference, feedback, time, ramp, 0.0)[1].value, 0.08, 1e-12);
}

TEST(cycle_errors_reject_bad_input)
{
    std::vector<double> time{0.0, 200e-9};
    std::vector<double> ramp{0.0, 0.2};
    CHECK_THROWS(cycle_errors({40e-9}, {38e-9}, time, ramp, -1e-9), MeasureError);
    CHECK_THROWS(cycle_errors({40e-9}, {38e-9}, time, ramp, 41e-9), MeasureError);
    CHECK_THROWS(cycle_errors({40e-9}, {}, time, ramp, 1e-9), MeasureError);
    CHECK_THROWS(cycle_errors({40e-9}, {38e-9}, time, {0.0}, 1e-9), MeasureError);
}

// Correction sign

// Control voltage that steps by each move 1 ns after the reference edge at 40 ns * (k + 1)
Waveform stepped_control(const std::vector<double>& moves)
{
    Waveform waveform;
    waveform.names = {"time", "v(vctrl)"};
    waveform.columns.resize(2);
    double level = 0.6;
    waveform.columns[0].push_back(0.0);
    waveform.columns[1].push_back(level);
    for (std::size_t k = 0; k < moves.size(); ++k) {
        double edge = 40e-9 * (k + 1);
        waveform.columns[0].push_back(edge + 1e-9);
        waveform.columns[1].push_back(level);
        level += moves[k];
        waveform.columns[0].push_back(edge + 1.5e-9);
        waveform.columns[1].push_back(level);
    }
    waveform.columns[0].push_back(40e-9 * (moves.size() + 1));
    waveform.columns[1].push_back(level);
    return waveform;
}

TEST(sign_errors_count_wrong_moves)
{
    // Three rises then three falls, judged against windows of the right and the swapped sign
    Waveform waveform = stepped_control({4e-3, 3e-3, 5e-3, -4e-3, -2e-3, -6e-3});
    std::vector<double> edges{40e-9, 80e-9, 120e-9, 160e-9, 200e-9, 240e-9};
    const std::vector<double>& time = waveform.time();
    const std::vector<double>& vctrl = waveform.column("v(vctrl)");
    SignCheck right = sign_errors(edges, time, vctrl, {{30e-9, 130e-9, 1}, {150e-9, 250e-9, -1}}, 2e-9, 5e-9);
    CHECK(right.errors == 0);
    CHECK(right.cycles == 6);
    CHECK_NEAR(right.least_move, 2e-3, 1e-12);
    SignCheck swapped = sign_errors(edges, time, vctrl, {{30e-9, 130e-9, -1}, {150e-9, 250e-9, 1}}, 2e-9, 5e-9);
    CHECK(swapped.errors == 6);
    CHECK_NEAR(swapped.least_move, -6e-3, 1e-12);

    // One wrong move among rises, a zero move, and a move that comes after the sampling window
    Waveform mixed = stepped_control({4e-3, -1e-3, 0.0});
    SignCheck check = sign_errors({40e-9, 80e-9, 120e-9}, mixed.time(), mixed.column("v(vctrl)"),
                                  {{30e-9, 130e-9, 1}}, 2e-9, 5e-9);
    CHECK(check.errors == 2);
    CHECK_NEAR(check.least_move, -1e-3, 1e-12);
    check = sign_errors({40e-9}, mixed.time(), mixed.column("v(vctrl)"), {{30e-9, 50e-9, 1}}, 2e-9, 0.5e-9);
    CHECK(check.errors == 1);
}

TEST(sign_errors_by_phase_follow_the_error)
{
    // Three rises then three falls, with feedback edges that lead, lead, lag, lag, lead and sit 2 ps off
    Waveform waveform = stepped_control({4e-3, 3e-3, -5e-3, -4e-3, 2e-3, -6e-3});
    std::vector<double> reference{40e-9, 80e-9, 120e-9, 160e-9, 200e-9, 240e-9};
    std::vector<double> feedback{39.5e-9, 79.9e-9, 120.3e-9, 160.02e-9, 199.976e-9, 239.998e-9};
    const std::vector<double>& time = waveform.time();
    const std::vector<double>& vctrl = waveform.column("v(vctrl)");
    PhaseSignCheck check = sign_errors_by_phase(reference, feedback, time, vctrl, 30e-9, 250e-9, 2e-9, 5e-9, 5e-12);
    CHECK(check.errors == 0);
    CHECK(check.cycles == 5);
    CHECK(check.unjudged == 1);
    CHECK_NEAR(check.least_move, 2e-3, 1e-12);

    // The same moves against swapped errors are all wrong, and the order of the feedback list does not matter
    std::vector<double> swapped;
    for (std::size_t k = 0; k < reference.size(); ++k)
        swapped.push_back(2 * reference[k] - feedback[k]);
    std::vector<double> backward(swapped.rbegin(), swapped.rend());
    for (const std::vector<double>& edges : {swapped, backward}) {
        PhaseSignCheck wrong = sign_errors_by_phase(reference, edges, time, vctrl, 30e-9, 250e-9, 2e-9, 5e-9, 5e-12);
        CHECK(wrong.errors == 5);
        CHECK_NEAR(wrong.least_move, -5e-3, 1e-12);
    }

    // A feedback edge half a period away, no edge in the window, or a dead band below zero fails
    CHECK_THROWS(sign_errors_by_phase(reference, {61e-9}, time, vctrl, 30e-9, 50e-9, 2e-9, 5e-9, 5e-12), MeasureError);
    CHECK_THROWS(sign_errors_by_phase(reference, feedback, time, vctrl, 41e-9, 79e-9, 2e-9, 5e-9, 5e-12), MeasureError);
    CHECK_THROWS(sign_errors_by_phase(reference, feedback, time, vctrl, 30e-9, 250e-9, 2e-9, 5e-9, -1e-12), MeasureError);
    CHECK_THROWS(sign_errors_by_phase(reference, {}, time, vctrl, 30e-9, 250e-9, 2e-9, 5e-9, 5e-12), MeasureError);
}

TEST(sign_errors_least_move_both_orders)
{
    for (const auto& moves : {std::vector<double>{5e-3, 2e-3}, std::vector<double>{2e-3, 5e-3}}) {
        Waveform waveform = stepped_control(moves);
        SignCheck check = sign_errors({40e-9, 80e-9}, waveform.time(), waveform.column("v(vctrl)"),
                                      {{0.0, 100e-9, 1}}, 2e-9, 5e-9);
        CHECK(check.errors == 0);
        CHECK_NEAR(check.least_move, 2e-3, 1e-12);
    }
}

TEST(sign_errors_reject_bad_input)
{
    Waveform waveform = stepped_control({4e-3, -4e-3});
    const std::vector<double>& time = waveform.time();
    const std::vector<double>& vctrl = waveform.column("v(vctrl)");
    std::vector<double> edges{40e-9, 80e-9};
    CHECK_THROWS(sign_errors(edges, time, vctrl, {{100e-9, 110e-9, 1}}, 2e-9, 5e-9), MeasureError);
    CHECK_THROWS(sign_errors(edges, time, vctrl, {}, 2e-9, 5e-9), MeasureError);
    CHECK_THROWS(sign_errors(edges, time, vctrl, {{30e-9, 50e-9, 1}}, 0.0, 5e-9), MeasureError);
    CHECK_THROWS(sign_errors(edges, time, vctrl, {{30e-9, 50e-9, 1}}, 2e-9, -5e-9), MeasureError);
    CHECK_THROWS(sign_errors(edges, time, vctrl, {{30e-9, 50e-9, 0}}, 2e-9, 5e-9), MeasureError);
    CHECK_THROWS(sign_errors(edges, time, vctrl, {{50e-9, 30e-9, 1}}, 2e-9, 5e-9), MeasureError);
    CHECK_THROWS(sign_errors(edges, time, vctrl, {{70e-9, 90e-9, -1}}, 2e-9, 50e-9), MeasureError);
    CHECK_THROWS(sign_errors({1e-9}, time, vctrl, {{0.0, 10e-9, 1}}, 2e-9, 5e-9), MeasureError);
}

// Reference spur

// Samples on an uneven grid, like a simulator's own steps
Waveform uneven(double duration, const std::function<double(double)>& signal)
{
    std::mt19937 generator(7);
    std::uniform_real_distribution<double> step(8e-12, 24e-12);
    Waveform waveform;
    waveform.names = {"time", "v(out)"};
    waveform.columns.resize(2);
    for (double time = 0.0; time < duration; time += step(generator)) {
        waveform.columns[0].push_back(time);
        waveform.columns[1].push_back(signal(time));
    }
    waveform.columns[0].push_back(duration);
    waveform.columns[1].push_back(signal(duration));
    return waveform;
}

TEST(spur_of_phase_modulated_carrier)
{
    // Phase modulation index 0.02 puts both sidebands near -40 dBc
    double carrier = 350e6;
    double offset = 25e6;
    double index = 0.02;
    double amplitude = 0.6;
    Waveform waveform = uneven(200e-9, [&](double t) {
        return 0.9 + amplitude * std::cos(2 * pi * carrier * t + index * std::sin(2 * pi * offset * t));
    });
    Spur result = spur(waveform.time(), waveform.column("v(out)"), carrier, offset, {20e-9, 180e-9});
    double sideband = 20 * std::log10(std::cyl_bessel_j(1.0, index) / std::cyl_bessel_j(0.0, index));
    CHECK_NEAR(sideband, -40.0, 0.01);
    CHECK_NEAR(result.lower_dbc, sideband, 0.05);
    CHECK_NEAR(result.upper_dbc, sideband, 0.05);
    CHECK_NEAR(result.spur_dbc, sideband, 0.05);
    CHECK_NEAR(result.carrier_dbv, 20 * std::log10(amplitude * std::cyl_bessel_j(0.0, index) / std::sqrt(2.0)), 0.01);
}

TEST(spur_takes_larger_sideband_both_orders)
{
    double carrier = 350e6;
    double offset = 25e6;
    double strong = std::pow(10.0, -40.0 / 20);
    double weak = std::pow(10.0, -46.0 / 20);
    for (bool lower_strong : {true, false}) {
        double lower = lower_strong ? strong : weak;
        double upper = lower_strong ? weak : strong;
        Waveform waveform = uneven(160e-9, [&](double t) {
            return std::cos(2 * pi * carrier * t) + lower * std::cos(2 * pi * (carrier - offset) * t + 1.0) +
                   upper * std::sin(2 * pi * (carrier + offset) * t);
        });
        Spur result = spur(waveform.time(), waveform.column("v(out)"), carrier, offset, {});
        CHECK_NEAR(result.lower_dbc, lower_strong ? -40.0 : -46.0, 0.05);
        CHECK_NEAR(result.upper_dbc, lower_strong ? -46.0 : -40.0, 0.05);
        CHECK_NEAR(result.spur_dbc, -40.0, 0.05);
        CHECK_NEAR(result.carrier_dbv, 20 * std::log10(1 / std::sqrt(2.0)), 0.01);
    }
}

TEST(spur_rejects_short_or_uneven_window)
{
    Waveform waveform = uneven(200e-9, [](double t) { return std::cos(2 * pi * 350e6 * t); });
    const std::vector<double>& time = waveform.time();
    const std::vector<double>& values = waveform.column("v(out)");
    CHECK_THROWS(spur(time, values, 350e6, 25e6, {0.0, 40e-9}), MeasureError);
    CHECK_THROWS(spur(time, values, 350e6, 25e6, {0.0, 130e-9}), MeasureError);
    CHECK_THROWS(spur(time, values, 350e6, 25e6, {0.0, 240e-9}), MeasureError);
    spur(time, values, 350e6, 25e6, {0.0, 80e-9});
}

// Supply power

TEST(power_of_constant_supply)
{
    Waveform waveform = sampled(10e-9, 0.1e-9, {"time", "v(vdd)", "i(vsupply)"}, [](double) {
        return std::vector<double>{1.8, -2.5e-3};
    });
    double power = average_power(waveform.time(), waveform.column("v(vdd)"), waveform.column("i(vsupply)"), {});
    CHECK_NEAR(power, 4.5e-3, 1e-12);

    // Current out of the + node flips the sign
    for (double& current : waveform.columns[2])
        current = -current;
    power = average_power(waveform.time(), waveform.column("v(vdd)"), waveform.column("i(vsupply)"), {});
    CHECK_NEAR(power, -4.5e-3, 1e-12);
}

TEST(power_averages_over_window)
{
    // Current grows linearly, so the mean over [2 ns, 6 ns] is its value at 4 ns
    Waveform waveform;
    waveform.names = {"time", "v(vdd)", "i(vsupply)"};
    waveform.columns = {{0, 1e-9, 3e-9, 7e-9, 10e-9}, {1.8, 1.8, 1.8, 1.8, 1.8}, {0, -1e-3, -3e-3, -7e-3, -10e-3}};
    double power = average_power(waveform.time(), waveform.column("v(vdd)"), waveform.column("i(vsupply)"),
                                 {2e-9, 6e-9});
    CHECK_NEAR(power, 1.8 * 4e-3, 1e-12);
    CHECK_THROWS(average_power(waveform.time(), waveform.column("v(vdd)"), waveform.column("i(vsupply)"),
                               {2e-9, 11e-9}),
                 MeasureError);
}

// Divider frames

std::vector<double> clock_edges(std::size_t count, double period)
{
    std::vector<double> edges;
    for (std::size_t k = 0; k < count; ++k)
        edges.push_back(k * period);
    return edges;
}

// Feedback rises a little after the clock edge that ends each frame
std::vector<double> feedback_edges(const std::vector<int>& lengths, double period)
{
    std::vector<double> edges{20e-12};
    int count = 0;
    for (int length : lengths) {
        count += length;
        edges.push_back(count * period + 20e-12);
    }
    return edges;
}

TEST(frames_count_clock_edges)
{
    double period = 1.0 / 700e6;
    std::vector<int> lengths{14, 14, 15, 13, 16, 12};
    std::vector<Frame> result = frames(clock_edges(200, period), feedback_edges(lengths, period));
    CHECK(result.size() == lengths.size());
    for (std::size_t i = 0; i < lengths.size(); ++i)
        CHECK(result[i].length == lengths[i]);
    CHECK_NEAR(result[2].start, 28 * period + 20e-12, 1e-18);
    CHECK_NEAR(result[2].end, 43 * period + 20e-12, 1e-18);
}

TEST(frames_include_start_and_exclude_end)
{
    std::vector<Frame> result = frames({0, 1, 2, 3, 4, 5, 6, 7, 8}, {2, 5, 8});
    CHECK(result.size() == 2);
    CHECK(result[0].length == 3);
    CHECK(result[1].length == 3);
    CHECK_THROWS(frames({0, 1, 2}, {1}), MeasureError);
}

TEST(frames_from_waveform)
{
    // Divide a 700 MHz clock by 14, then by 15 from 190 ns
    double period = 1.0 / 700e6;
    std::vector<int> lengths;
    for (int count = 0; count * period < 380e-9;) {
        int length = count * period < 190e-9 ? 14 : 15;
        lengths.push_back(length);
        count += length;
    }
    std::vector<double> rises = feedback_edges(lengths, period);
    Waveform waveform = sampled(400e-9, 20e-12, {"time", "v(clk)", "v(fb)"}, [&](double t) {
        double feedback = 0.0;
        for (double rise : rises)
            feedback = std::max(feedback, square(t, 1.0, rise) * (t >= rise && t < rise + 2e-9));
        return std::vector<double>{square(t, period, 0.0), feedback};
    });
    std::vector<double> clock = crossings(waveform.time(), waveform.column("v(clk)"), 0.9, true, {});
    std::vector<double> feedback = crossings(waveform.time(), waveform.column("v(fb)"), 0.9, true, {});
    std::vector<Frame> result = frames(clock, feedback);
    CHECK(result.size() == lengths.size());
    for (std::size_t i = 0; i < result.size(); ++i)
        CHECK(result[i].length == lengths[i]);
    CHECK(ratio_errors(result, 14, 15, 195e-9) == 0);
    CHECK(ratio_errors(result, 14) == 9);
}

std::vector<Frame> frames_of(const std::vector<int>& lengths)
{
    return frames(clock_edges(400, 1.0), feedback_edges(lengths, 1.0));
}

TEST(ratio_errors_at_one_ratio)
{
    CHECK(ratio_errors(frames_of({14, 14, 14, 14}), 14) == 0);
    CHECK(ratio_errors(frames_of({14, 15, 14, 13, 14}), 14) == 2);
    CHECK(ratio_errors(frames_of({14, 15, 14, 13, 14}), 15) == 4);
    CHECK_THROWS(ratio_errors(frames_of({14, 14, 14}), 14), MeasureError);
}

TEST(ratio_errors_across_change)
{
    // Frames start at 0, 14, 28, 42 and so on, with the change at 40
    CHECK(ratio_errors(frames_of({14, 14, 14, 16, 16, 16}), 14, 16, 40) == 0);

    // The frame that straddles the change may take either ratio
    CHECK(ratio_errors(frames_of({14, 14, 16, 16, 16}), 14, 16, 40) == 0);

    // Flag the old ratio after the change and a new ratio before it
    CHECK(ratio_errors(frames_of({14, 14, 14, 14, 16, 16}), 14, 16, 40) == 1);
    CHECK(ratio_errors(frames_of({16, 14, 14, 16, 16}), 14, 16, 40) == 1);

    // Flag an old-ratio frame after the first new one
    CHECK(ratio_errors(frames_of({14, 14, 16, 14, 16, 16}), 14, 16, 40) == 1);

    // Flag any other length
    CHECK(ratio_errors(frames_of({14, 14, 13, 16, 16, 16}), 14, 16, 40) == 1);
    CHECK(ratio_errors(frames_of({14, 14, 14, 16, 17, 16}), 14, 16, 40) == 1);
}

TEST(ratio_change_needs_new_frame)
{
    CHECK_THROWS(ratio_errors(frames_of({14, 14, 14, 14, 14}), 14, 16, 40), MeasureError);
    CHECK_THROWS(ratio_errors(frames_of({14, 14, 16}), 14, 16, 20), MeasureError);
}

// Band tables

const char* two_bands =
    "# band vctrl freq_hz\n"
    "3 0.45 800e6\n"
    "3 1.05 500e6   # slow end\n"
    "\n"
    "3 0.75 650e6\n"
    "4 0.45 900e6\n"
    "4 0.75 750e6\n"
    "4 1.05 600e6\n";

TEST(band_table_sorts_and_skips_comments)
{
    BandTable table = parse_band_table(two_bands);
    CHECK(table.size() == 2);
    CHECK(table.at(3).size() == 3);
    CHECK_NEAR(table.at(3)[1].vctrl, 0.75, 1e-12);
    CHECK_NEAR(table.at(3)[2].freq, 500e6, 1e-3);
}

TEST(band_table_rejects_garbled_lines)
{
    CHECK_THROWS(parse_band_table("3 0.45\n3 0.6 1e9\n"), MeasureError);
    CHECK_THROWS(parse_band_table("3 0.45 abc\n3 0.6 1e9\n"), MeasureError);
    CHECK_THROWS(parse_band_table("3.5 0.45 1e9\n3.5 0.6 1e9\n"), MeasureError);
    CHECK_THROWS(parse_band_table("3 0.45 1e9\n"), MeasureError);
    CHECK_THROWS(parse_band_table("# nothing\n"), MeasureError);
    CHECK_THROWS(parse_band_table(""), MeasureError);
}

TEST(pickband_nearest_band_both_orders)
{
    // At 0.6 V band 3 runs at 725 MHz and band 4 at 825 MHz
    BandPick pick = pick_band(parse_band_table(two_bands), 760e6, 0.6);
    CHECK(pick.band == 3);
    CHECK_NEAR(pick.vctrl_lock, 0.53, 1e-12);
    CHECK_NEAR(pick.kring_hz_per_v, 500e6, 1e-3);
    pick = pick_band(parse_band_table(two_bands), 790e6, 0.6);
    CHECK(pick.band == 4);
    CHECK_NEAR(pick.vctrl_lock, 0.67, 1e-12);
    CHECK_NEAR(pick.kring_hz_per_v, 500e6, 1e-3);
}

TEST(pickband_slope_of_locking_segment)
{
    BandTable table = parse_band_table("0 0.4 900e6\n0 0.6 700e6\n0 0.8 600e6\n");
    BandPick pick = pick_band(table, 650e6, 0.6);
    CHECK(pick.band == 0);
    CHECK_NEAR(pick.vctrl_lock, 0.7, 1e-12);
    CHECK_NEAR(pick.kring_hz_per_v, 500e6, 1e-3);
    pick = pick_band(table, 800e6, 0.6);
    CHECK_NEAR(pick.vctrl_lock, 0.5, 1e-12);
    CHECK_NEAR(pick.kring_hz_per_v, 1000e6, 1e-3);
}

TEST(pickband_target_outside_span)
{
    CHECK_THROWS(pick_band(parse_band_table(two_bands), 950e6, 0.6), SpanError);
    CHECK_THROWS(pick_band(parse_band_table(two_bands), 450e6, 0.6), SpanError);
}

TEST(kring_at_ends_and_median)
{
    // Quadratic tuning curve f = 1 GHz - 400 MHz/V^2 * v^2
    std::ostringstream text;
    for (double vctrl : {0.4, 0.6, 0.8, 1.0, 1.2})
        text << "2 " << vctrl << " " << 1e9 - 400e6 * vctrl * vctrl << "\n";
    BandGain gain = band_gains(parse_band_table(text.str())).at(2);
    CHECK_NEAR(gain.low.freq, 1e9 - 400e6 * 0.16, 1e-3);
    CHECK_NEAR(gain.mid.freq, 1e9 - 400e6 * 0.64, 1e-3);
    CHECK_NEAR(gain.high.freq, 1e9 - 400e6 * 1.44, 1e-3);
    CHECK_NEAR(gain.low.kring, 800e6 * 0.5, 1e-2);
    CHECK_NEAR(gain.mid.kring, 800e6 * 0.8, 1e-2);
    CHECK_NEAR(gain.high.kring, 800e6 * 1.1, 1e-2);
    CHECK_THROWS(band_gains(parse_band_table("1 0.4 1e9\n1 0.6 9e8\n")), MeasureError);
}

TEST(kring_at_a_named_point)
{
    // The same curve; the middle point is the one nearest 0.65 V, not the median
    std::ostringstream text;
    for (double vctrl : {0.4, 0.6, 0.8, 1.0, 1.2})
        text << "2 " << vctrl << " " << 1e9 - 400e6 * vctrl * vctrl << "\n";
    BandGain gain = band_gains(parse_band_table(text.str()), 0.65).at(2);
    CHECK_NEAR(gain.mid.freq, 1e9 - 400e6 * 0.36, 1e-3);
    CHECK_NEAR(gain.mid.kring, 800e6 * 0.6, 1e-2);
    gain = band_gains(parse_band_table(text.str()), 0.95).at(2);
    CHECK_NEAR(gain.mid.kring, 800e6 * 1.0, 1e-2);
}

TEST(coverage_least_overlap_both_orders)
{
    // Ring spans in MHz, divided by two: band 0 300-360, band 1 340-390, band 2 380-420
    const char* narrow_first = "0 0.4 720e6\n0 1 600e6\n1 0.4 780e6\n1 1 680e6\n2 0.4 840e6\n2 1 760e6\n";
    Coverage result = coverage(parse_band_table(narrow_first), 2.0);
    CHECK_NEAR(result.low, 300e6, 1e-3);
    CHECK_NEAR(result.high, 420e6, 1e-3);
    CHECK_NEAR(result.overlap, 10e6, 1e-3);

    // Band 0 290-350, band 1 340-380, band 2 360-420
    const char* narrow_last = "0 0.4 700e6\n0 1 580e6\n1 0.4 760e6\n1 1 680e6\n2 0.4 840e6\n2 1 720e6\n";
    result = coverage(parse_band_table(narrow_last), 2.0);
    CHECK_NEAR(result.low, 290e6, 1e-3);
    CHECK_NEAR(result.high, 420e6, 1e-3);
    CHECK_NEAR(result.overlap, 10e6, 1e-3);
}

TEST(coverage_stops_at_gap)
{
    // Band 0 280-330, band 1 340-380, band 2 370-410, so the gap is negative overlap
    const char* table = "0 0.4 660e6\n0 1 560e6\n1 0.4 760e6\n1 1 680e6\n2 0.4 820e6\n2 1 740e6\n";
    Coverage result = coverage(parse_band_table(table), 2.0);
    CHECK_NEAR(result.low, 340e6, 1e-3);
    CHECK_NEAR(result.high, 410e6, 1e-3);
    CHECK_NEAR(result.overlap, -10e6, 1e-3);

    // Nothing reaches 350 MHz
    CHECK_THROWS(coverage(parse_band_table("0 0.4 660e6\n0 1 560e6\n"), 2.0), MeasureError);
}

TEST(coverage_overlap_only_near_range)
{
    // Output spans in MHz: 200-240, 250-290, 280-360, 340-420 and 430-480
    // Only bands 2 and 3 both reach into the range, so the gaps and overlaps outside it are left out.
    const char* table = "0 0.4 480e6\n0 1 400e6\n1 0.4 580e6\n1 1 500e6\n2 0.4 720e6\n2 1 560e6\n"
                        "3 0.4 840e6\n3 1 680e6\n4 0.4 960e6\n4 1 860e6\n";
    Coverage result = coverage(parse_band_table(table), 2.0);
    CHECK_NEAR(result.low, 250e6, 1e-3);
    CHECK_NEAR(result.high, 420e6, 1e-3);
    CHECK_NEAR(result.overlap, 20e6, 1e-3);
}

// Quadrature, duty cycle and interval error

// Pulse between 0 and 1.8 V with 20 ps edges, high for a share of each period from delay + k * period
double pulse(double time, double period, double delay, double share)
{
    double phase = std::fmod(time - delay + 100 * period, period);
    double edge = 20e-12;
    double high = share * period;
    if (phase < edge)
        return 1.8 * phase / edge;
    if (phase < high)
        return 1.8;
    if (phase < high + edge)
        return 1.8 * (1.0 - (phase - high) / edge);
    return 0.0;
}

// Edges every period from delay, each moved by the next of the offsets in turn
std::vector<double> edge_train(double period, double delay, std::size_t count, const std::vector<double>& offsets)
{
    std::vector<double> edges;
    for (std::size_t k = 0; k < count; ++k)
        edges.push_back(delay + k * period + (offsets.empty() ? 0.0 : offsets[k % offsets.size()]));
    return edges;
}

TEST(quadrature_of_sampled_clocks_both_orders)
{
    // Q rises 92.5 deg after I at 350 MHz
    double period = 1.0 / 350e6;
    Waveform waveform = sampled(60e-9, 5e-12, {"time", "v(i)", "v(q)"}, [&](double t) {
        return std::vector<double>{square(t, period, 0.3e-9), square(t, period, 0.3e-9 + period * 92.5 / 360)};
    });
    std::vector<double> i = crossings(waveform.time(), waveform.column("v(i)"), 0.9, true, {});
    std::vector<double> q = crossings(waveform.time(), waveform.column("v(q)"), 0.9, true, {});
    std::vector<double> q_falling = crossings(waveform.time(), waveform.column("v(q)"), 0.9, false, {});
    Quadrature result = quadrature(i, q);
    CHECK_NEAR(result.phase_deg, 92.5, 0.01);
    CHECK_NEAR(result.least_deg, 92.5, 0.01);
    CHECK_NEAR(result.most_deg, 92.5, 0.01);
    CHECK_NEAR(result.period, period, 1e-15);
    CHECK(result.cycles == i.size() - 1);

    // Read I after Q, and a falling Q edge half a cycle later
    CHECK_NEAR(quadrature(q, i).phase_deg, 267.5, 0.01);
    CHECK_NEAR(quadrature(i, q_falling).phase_deg, 272.5, 0.01);
}

TEST(quadrature_mean_least_most_both_orders)
{
    double period = 2.5e-9;
    std::vector<double> i = edge_train(period, 1e-9, 5, {});
    for (const std::vector<double>& extra : {std::vector<double>{0, 1, 2, 3}, std::vector<double>{3, 2, 1, 0}}) {
        std::vector<double> offsets;
        for (double degrees : extra)
            offsets.push_back(degrees / 360 * period);
        Quadrature result = quadrature(i, edge_train(period, 1e-9 + period / 4, 4, offsets));
        CHECK_NEAR(result.phase_deg, 91.5, 1e-9);
        CHECK_NEAR(result.least_deg, 90.0, 1e-9);
        CHECK_NEAR(result.most_deg, 93.0, 1e-9);
        CHECK(result.cycles == 4);
    }
}

TEST(quadrature_averages_across_zero)
{
    // Q rises 0.4 deg after the I edges of even cycles and 0.2 deg before those that end odd cycles
    double period = 2.5e-9;
    std::vector<double> i = edge_train(period, 1e-9, 7, {});
    std::vector<double> q;
    for (std::size_t k = 0; k < 6; k += 2) {
        q.push_back(i[k] + 0.4 / 360 * period);
        q.push_back(i[k + 2] - 0.2 / 360 * period);
    }
    Quadrature result = quadrature(i, q);
    CHECK_NEAR(result.phase_deg, 0.1, 1e-9);
    CHECK_NEAR(result.least_deg, -0.2, 1e-9);
    CHECK_NEAR(result.most_deg, 0.4, 1e-9);
}

TEST(quadrature_rejects_missing_or_extra_edges)
{
    double period = 2.5e-9;
    std::vector<double> i = edge_train(period, 1e-9, 6, {});
    std::vector<double> q = edge_train(period, 1e-9 + period / 4, 5, {});
    CHECK_NEAR(quadrature(i, q).phase_deg, 90.0, 1e-9);
    std::vector<double> missing = q;
    missing.erase(missing.begin() + 2);
    CHECK_THROWS(quadrature(i, missing), MeasureError);
    CHECK_THROWS(quadrature(i, edge_train(period / 2, 1e-9 + period / 8, 10, {})), MeasureError);
    CHECK_THROWS(quadrature(i, {}), MeasureError);
    CHECK_THROWS(quadrature({1e-9, 3.5e-9}, q), MeasureError);
    CHECK_THROWS(quadrature({1e-9, 3.5e-9, 3.5e-9, 6e-9}, q), MeasureError);
}

TEST(duty_of_pulse_and_its_inverse)
{
    double period = 1.0 / 400e6;
    Waveform waveform = sampled(40e-9, 5e-12, {"time", "v(a)", "v(b)"}, [&](double t) {
        double level = pulse(t, period, 0.2e-9, 0.4);
        return std::vector<double>{level, 1.8 - level};
    });
    for (const auto& [name, share] : {std::pair<std::string, double>{"v(a)", 0.4}, {"v(b)", 0.6}}) {
        const std::vector<double>& values = waveform.column(name);
        Duty result = duty_cycle(crossings(waveform.time(), values, 0.9, true, {}),
                                 crossings(waveform.time(), values, 0.9, false, {}));
        CHECK_NEAR(result.fraction, share, 1e-4);
        CHECK(result.cycles >= 14);
    }
}

TEST(duty_rejects_missing_or_extra_edges)
{
    std::vector<double> rising{1e-9, 3.5e-9, 6e-9};
    CHECK_NEAR(duty_cycle(rising, {2e-9, 4.5e-9}).fraction, 0.4, 1e-12);
    CHECK_THROWS(duty_cycle(rising, {2e-9}), MeasureError);
    CHECK_THROWS(duty_cycle(rising, {2e-9, 3e-9, 4.5e-9}), MeasureError);
    CHECK_THROWS(duty_cycle(rising, {}), MeasureError);
    CHECK_THROWS(duty_cycle({1e-9}, {2e-9}), MeasureError);
}

TEST(interval_error_of_known_pattern_both_signs)
{
    // The pattern is even about the middle edge, so the fit keeps the period and pp is 4 * 10 ps
    double period = 1.0 / 350e6;
    for (double sign : {1.0, -1.0}) {
        std::vector<double> offsets;
        for (double unit : {-1, 0, 0, 0, 3, 0, 0, 0, -1})
            offsets.push_back(sign * unit * 10e-12);
        IntervalError result = interval_error(edge_train(period, 5e-9, 9, offsets));
        CHECK_NEAR(result.peak_to_peak, 40e-12, 1e-16);
        CHECK_NEAR(result.period, period, 1e-16);
        CHECK_NEAR(result.rms, std::sqrt(882.0 / 729.0) * 10e-12, 1e-16);
        CHECK(result.edges == 9);
    }
    CHECK_NEAR(interval_error(edge_train(period, 5e-9, 20, {})).peak_to_peak, 0.0, 1e-16);
}

TEST(interval_error_rejects_missing_edges)
{
    std::vector<double> edges = edge_train(2.5e-9, 1e-9, 10, {});
    std::vector<double> missing = edges;
    missing.erase(missing.begin() + 4);
    CHECK_THROWS(interval_error(missing), MeasureError);
    CHECK_THROWS(interval_error({1e-9, 2e-9, 3e-9}), MeasureError);
    CHECK_THROWS(interval_error({4e-9, 3e-9, 2e-9, 1e-9}), MeasureError);
}

TEST(interval_error_against_reference_removes_common_drift)
{
    // Both runs settle along the same curve, and only the first carries a 30 ps peak cosine over two periods of 20
    // edges, even about the middle so that the fitted line keeps it: the samples nearest its peaks sit 9 deg off them
    double period = 1.0 / 350e6;
    std::vector<double> reference;
    std::vector<double> rippled;
    for (int k = 0; k < 40; ++k) {
        double drift = 2e-12 * k - 0.4e-12 * k * k;
        reference.push_back(1e-9 + period * k + drift);
        rippled.push_back(reference.back() + 30e-12 * std::cos(2 * 3.14159265358979 * (k - 19.5) / 20));
    }
    IntervalError plain = interval_error(rippled);
    IntervalError against = interval_error_against(rippled, reference);
    CHECK(plain.peak_to_peak > 75e-12);
    CHECK_NEAR(against.peak_to_peak, 60e-12 * std::cos(3.14159265358979 / 20), 0.01e-12);
    CHECK(against.edges == 40);

    // Swapping the runs gives the same swing with the opposite sign
    CHECK_NEAR(interval_error_against(reference, rippled).peak_to_peak, 60e-12 * std::cos(3.14159265358979 / 20), 0.01e-12);

    // An edge missing at an end of either run is left out, one missing inside fails
    std::vector<double> shorter(rippled.begin() + 1, rippled.end());
    CHECK(interval_error_against(shorter, reference).edges == 39);
    std::vector<double> clipped(reference.begin(), reference.end() - 1);
    CHECK(interval_error_against(rippled, clipped).edges == 39);
    std::vector<double> holed = rippled;
    holed.erase(holed.begin() + 20);
    holed.erase(holed.begin() + 20);
    holed.erase(holed.begin() + 20);
    CHECK_THROWS(interval_error_against(holed, reference), MeasureError);
    CHECK_THROWS(interval_error_against(rippled, {1e-9, 2e-9, 3e-9}), MeasureError);

    // A run that starts 0.4 or 0.6 of a period later gives nearly the same figure: the edge that falls off an end
    // breaks the pattern's symmetry about the middle, which moves the fitted line a little
    for (double fraction : {0.4, 0.6}) {
        std::vector<double> later;
        for (double edge : rippled)
            later.push_back(edge + fraction * period);
        IntervalError moved = interval_error_against(later, reference);
        CHECK_NEAR(moved.peak_to_peak, 60e-12, 1.5e-12);
        CHECK(moved.edges >= 39);
    }
}

// Edges of a clock at f0 frequency-modulated by a tone
std::vector<double> modulated_edges(double f0, double tone, double deviation, double duration)
{
    std::vector<double> edges;
    for (std::size_t k = 1; k < duration * f0; ++k) {
        // Solve 2 pi f0 t + (deviation / tone) sin(2 pi tone t) = 2 pi k by Newton steps
        double t = k / f0;
        for (int step = 0; step < 20; ++step) {
            double value = f0 * t + deviation / tone / (2 * pi) * std::sin(2 * pi * tone * t) - k;
            double slope = f0 + deviation * std::cos(2 * pi * tone * t);
            t -= value / slope;
        }
        edges.push_back(t);
    }
    return edges;
}

TEST(tone_deviation_of_modulated_clock)
{
    CHECK_NEAR(tone_deviation(modulated_edges(700e6, 10e6, 4e6, 300e-9), 10e6), 4e6, 0.01e6);
    CHECK_NEAR(tone_deviation(modulated_edges(350e6, 10e6, 1e6, 300e-9), 10e6), 1e6, 0.01e6);
    CHECK_NEAR(tone_deviation(modulated_edges(700e6, 10e6, 0.0, 300e-9), 10e6), 0.0, 1e3);
    CHECK_THROWS(tone_deviation(modulated_edges(700e6, 10e6, 4e6, 150e-9), 10e6), MeasureError);
    CHECK_THROWS(tone_deviation(modulated_edges(700e6, 10e6, 4e6, 300e-9), 0.0), MeasureError);
}

// Quadrature cases and band search

TEST(quadrature_cases_worst_both_orders)
{
    const char* rows[] = {"after/5 0 0 91.7 90.3 51.0 49.5\n", "after/-5 0 0 89.4 89.8 50.2 48.9\n",
                          "before/5 1 0 88.6 89.2 52.1 50.0\n", "before/-5 1 0 90.2 90.4 50.5 50.1\n"};
    std::string forward = std::string(rows[0]) + rows[1] + rows[2] + rows[3];
    std::string backward = std::string(rows[3]) + rows[2] + rows[1] + rows[0];
    for (const std::string& text : {forward, backward}) {
        QuadratureSummary summary = summarize_quadrature(parse_quadrature_cases(text));
        CHECK_NEAR(summary.iq_error_deg, 1.7, 1e-12);
        CHECK(summary.sequence_errors == 0);
        CHECK(summary.detector_errors == 0);
        CHECK_NEAR(summary.phase_min_deg, 88.6, 1e-12);
        CHECK_NEAR(summary.phase_max_deg, 91.7, 1e-12);
        CHECK_NEAR(summary.duty_min_pct, 48.9, 1e-12);
        CHECK_NEAR(summary.duty_max_pct, 52.1, 1e-12);
        CHECK(summary.cases == 4);
    }
}

TEST(quadrature_cases_count_order_and_detector_errors)
{
    // Q leads I at the outputs of the second and the last case, and the detector calls for the other swap in the
    // last two, so the last case counts once as a sequence error
    QuadratureSummary summary = summarize_quadrature(parse_quadrature_cases(
        "a 0 0 90.5 90.5 50 50\nb 1 0 269.0 269.0 50 50\nc 0 1 90 90 50 50\nd 1 1 271 271 50 50\n"));
    CHECK(summary.sequence_errors == 3);
    CHECK(summary.detector_errors == 2);
    CHECK_NEAR(summary.iq_error_deg, 181.0, 1e-12);
}

TEST(quadrature_cases_fail_a_decision_for_the_other_swap_both_swaps)
{
    // The outputs are in order, but the controller would latch the other swap
    for (const char* text : {"after/5 0 1 90.2 90.1 50 50\n", "before/5 1 1 89.8 89.9 50 50\n"}) {
        QuadratureSummary summary = summarize_quadrature(parse_quadrature_cases(text));
        CHECK(summary.sequence_errors == 1);
        CHECK(summary.detector_errors == 1);
        CHECK_NEAR(summary.iq_error_deg, 0.2, 1e-9);
    }
    QuadratureSummary decided =
        summarize_quadrature(parse_quadrature_cases("after/5 0 0 90.2 90.1 50 50\nbefore/5 1 0 89.8 89.9 50 50\n"));
    CHECK(decided.sequence_errors == 0);
    CHECK(decided.detector_errors == 0);
}

TEST(quadrature_cases_judge_falling_crossings_both_orders)
{
    // The falling crossings of the second case carry the worst error, and a wrong order at the falling crossings
    // alone counts once
    std::string first = "a 0 0 90.4 90.1 50 50\n";
    std::string second = "b 0 0 89.7 87.9 50 50\n";
    for (const std::string& text : {first + second, second + first}) {
        QuadratureSummary summary = summarize_quadrature(parse_quadrature_cases(text));
        CHECK_NEAR(summary.iq_error_deg, 2.1, 1e-9);
        CHECK_NEAR(summary.phase_min_deg, 87.9, 1e-12);
        CHECK_NEAR(summary.phase_max_deg, 90.4, 1e-12);
        CHECK(summary.sequence_errors == 0);
    }
    QuadratureSummary flipped = summarize_quadrature(parse_quadrature_cases("c 0 0 91 269 50 50\n"));
    CHECK(flipped.sequence_errors == 1);
}

TEST(quadrature_cases_reject_garbled_rows)
{
    CHECK_THROWS(parse_quadrature_cases(""), MeasureError);
    CHECK_THROWS(parse_quadrature_cases("# none\n"), MeasureError);
    CHECK_THROWS(parse_quadrature_cases("a 0 0 90 90 50\n"), MeasureError);
    CHECK_THROWS(parse_quadrature_cases("a 2 0 90 90 50 50\n"), MeasureError);
    CHECK_THROWS(parse_quadrature_cases("a 0 2 90 90 50 50\n"), MeasureError);
    CHECK_THROWS(parse_quadrature_cases("a 0 90 90 90 50 50\n"), MeasureError);
    CHECK_THROWS(parse_quadrature_cases("a 0 0 90 360 50 50\n"), MeasureError);
    CHECK_THROWS(parse_quadrature_cases("a 0 0 -1 90 50 50\n"), MeasureError);
    CHECK_THROWS(parse_quadrature_cases("a 0 0 90 90 0 50\n"), MeasureError);
    CHECK_THROWS(parse_quadrature_cases("a 0 0 90 ninety 50 50\n"), MeasureError);
}

TEST(search_band_keeps_nearer_band_both_orders)
{
    std::vector<double> freq{560e6, 600e6, 640e6, 680e6, 720e6, 760e6, 800e6, 840e6};
    CHECK(search_band(freq, 705e6) == 4);
    CHECK(search_band(freq, 695e6) == 3);
    CHECK(search_band(freq, 700e6) == 4);
    CHECK(search_band(freq, 500e6) == 0);
    CHECK(search_band(freq, 900e6) == 7);
    CHECK(search_band(freq, 840e6) == 7);
    CHECK_THROWS(search_band({}, 700e6), MeasureError);
    CHECK_THROWS(search_band({560e6, 0.0, 640e6}, 700e6), MeasureError);
}

TEST(search_table_needs_every_band_once)
{
    std::vector<double> freq = parse_search_table("# band vctrl freq\n1 0.75 640e6\n0 0.75 600e6\n2 0.75 700e6\n");
    CHECK(freq.size() == 3);
    CHECK_NEAR(freq[1], 640e6, 1e-3);
    CHECK_THROWS(parse_search_table("0 0.75 600e6\n2 0.75 700e6\n"), MeasureError);
    CHECK_THROWS(parse_search_table("0 0.75 600e6\n0 0.75 610e6\n"), MeasureError);
    CHECK_THROWS(parse_search_table("0 0.75 600e6\n1 0.70 640e6\n"), MeasureError);
    CHECK_THROWS(parse_search_table("0 0.75\n"), MeasureError);
    CHECK_THROWS(parse_search_table(""), MeasureError);
}

TEST(climb_reads_bands_only_as_it_climbs)
{
    // Band 2 has no frequency, so a target above band 1 stops there and nothing past it is read
    std::vector<double> freq{560e6, 600e6, 0.0, 680e6};
    int highest = -1;
    auto read = [&](int band) {
        highest = std::max(highest, band);
        return freq[band];
    };
    BandSearch search = climb_bands(4, 590e6, read);
    CHECK(search.band == 1 && search.stopped_at == -1);
    CHECK(highest == 1);
    search = climb_bands(4, 650e6, read);
    CHECK(search.band == -1 && search.stopped_at == 2);
    CHECK(highest == 2);
    CHECK_THROWS(climb_bands(0, 650e6, read), MeasureError);
    CHECK_THROWS(climb_bands(4, 0.0, read), MeasureError);
}

// Plateaus

TEST(schedule_reads_plateaus)
{
    std::vector<Plateau> schedule = parse_schedule("# band vctrl start from to\n3 0.75 0 3.7e-8 4.5e-8\n\n"
                                                   "4 0.75 4.5e-8 5.2e-8 6e-8\n");
    CHECK(schedule.size() == 2);
    CHECK(schedule[1].band == 4);
    CHECK_NEAR(schedule[0].vctrl, 0.75, 1e-12);
    CHECK_NEAR(schedule[1].from, 5.2e-8, 1e-20);

    // The control voltage keeps its text
    schedule = parse_schedule("7 1.0500 0 3.7e-8 4.4e-8\n\n6 0.4500 4.4e-8 5e-8 5.6e-8\n");
    CHECK(schedule.size() == 2);
    CHECK(schedule[1].band == 6);
    CHECK(schedule[0].vctrl_text == "1.0500");
    CHECK_NEAR(schedule[1].vctrl, 0.45, 0);
    CHECK_NEAR(schedule[1].to, 5.6e-8, 0);
}

TEST(schedule_rejects_garbled_input)
{
    CHECK_THROWS(parse_schedule(""), MeasureError);
    CHECK_THROWS(parse_schedule("3 0.75 0 3.7e-8\n"), MeasureError);
    CHECK_THROWS(parse_schedule("3 0.7x5 0 3.7e-8 4.5e-8\n"), MeasureError);
    CHECK_THROWS(parse_schedule("7 1.05 0 3.7e-8 x\n"), MeasureError);
    CHECK_THROWS(parse_schedule("8 0.75 0 3.7e-8 4.5e-8\n"), MeasureError);
    CHECK_THROWS(parse_schedule("9 1.05 0 3.7e-8 4e-8\n"), MeasureError);
    CHECK_THROWS(parse_schedule("3 0.75 0 4.5e-8 3.7e-8\n"), MeasureError);
    CHECK_THROWS(parse_schedule("7 1.05 0 4e-8 3.7e-8\n"), MeasureError);
    CHECK_THROWS(parse_schedule("3 0.75 0 3.7e-8 4.5e-8\n4 0.75 4e-8 5e-8 6e-8\n"), MeasureError);
    CHECK_THROWS(read_schedule(folder + "/missing.schedule"), MeasureError);
}

TEST(whole_periods_inside_the_window)
{
    // A 1 GHz clock with a 30% duty cycle, and edges outside the window that must be left out
    std::vector<double> rising;
    std::vector<double> falling;
    for (int k = 0; k < 20; ++k) {
        rising.push_back(k * 1e-9);
        falling.push_back(k * 1e-9 + 0.3e-9);
    }
    rising.push_back(20.5e-9);
    WholePeriods result = whole_periods(rising, falling, {4.9e-9, 10.1e-9});
    CHECK_NEAR(result.freq, 1e9, 1e-3);
    CHECK(result.count == 9);
    CHECK_NEAR(result.spread, 0.0, 1e-9);

    // Spread one period by 2%
    rising[7] += 0.02e-9;
    result = whole_periods(rising, falling, {4.9e-9, 10.1e-9});
    CHECK_NEAR(result.spread, 0.04, 1e-6);
    CHECK_NEAR(result.shortest, 0.98e-9, 1e-18);
    CHECK_NEAR(result.longest, 1.02e-9, 1e-18);

    // A window without a full period gives none, and edges out of order fail
    result = whole_periods(rising, falling, {4.9e-9, 5.2e-9});
    CHECK(result.count == 0 && std::isnan(result.freq));
    CHECK(whole_periods({}, {}, {0.0, 1e-8}).count == 0);
    CHECK_THROWS(whole_periods({1e-9, 3e-9, 2e-9}, {}, {0.0, 1e-8}), MeasureError);
}

TEST(level_held_within_2_mv_either_way)
{
    std::vector<double> time{0.0, 10e-9, 30e-9, 40e-9};
    Plateau plateau{3, "0.4500", 0.45, 0.0, 5e-9, 35e-9};
    for (double miss : {-1.9e-3, 1.9e-3})
        CHECK(holds_level(time, {0.0, 0.45 + miss, 0.45 + miss, 0.0}, plateau));
    for (double miss : {-2.1e-3, 2.1e-3})
        CHECK(!holds_level(time, {0.0, 0.45 + miss, 0.45 + miss, 0.0}, plateau));

    // A window between the samples holds none
    Plateau between{3, "0.4500", 0.45, 0.0, 12e-9, 28e-9};
    CHECK(!holds_level(time, {0.45, 0.45, 0.45, 0.45}, between));
}

// Bad input

TEST(wrdata_reads_columns)
{
    std::string path = write_file("good.txt", " time v(i_p) i(vsupply)\n 0 0.1 -1e-3\n 1e-9 0.2 -2e-3\n\n 2e-9 0.3 -3e-3\n");
    Waveform waveform = read_wrdata(path);
    CHECK(waveform.time().size() == 3);
    CHECK_NEAR(waveform.column("v(i_p)")[2], 0.3, 1e-15);
    CHECK_NEAR(waveform.column("i(vsupply)")[1], -2e-3, 1e-15);
    CHECK_THROWS(waveform.column("v(i_n)"), MeasureError);
}

TEST(wrdata_rejects_bad_files)
{
    CHECK_THROWS(read_wrdata(folder + "/absent.txt"), MeasureError);
    CHECK_THROWS(read_wrdata(write_file("empty.txt", "")), MeasureError);
    CHECK_THROWS(read_wrdata(write_file("blank.txt", "\n  \n")), MeasureError);
    CHECK_THROWS(read_wrdata(write_file("header.txt", " time v(a)\n")), MeasureError);
    CHECK_THROWS(read_wrdata(write_file("short_row.txt", " time v(a)\n 0 1\n 1e-9\n 2e-9 1\n")), MeasureError);
    CHECK_THROWS(read_wrdata(write_file("long_row.txt", " time v(a)\n 0 1\n 1e-9 1 1\n")), MeasureError);
    CHECK_THROWS(read_wrdata(write_file("garbled.txt", " time v(a)\n 0 1\n 1e-9 1.2x\n")), MeasureError);
    CHECK_THROWS(read_wrdata(write_file("nan.txt", " time v(a)\n 0 1\n 1e-9 nan\n")), MeasureError);
    CHECK_THROWS(read_wrdata(write_file("backward.txt", " time v(a)\n 0 1\n 2e-9 1\n 1e-9 1\n")), MeasureError);
    CHECK_THROWS(read_wrdata(write_file("repeat.txt", " time v(a)\n 0 1\n 1e-9 1\n 1e-9 1\n")), MeasureError);
    CHECK_THROWS(read_wrdata(write_file("no_time.txt", " v(a) v(b)\n 0 1\n 1e-9 1\n")), MeasureError);
    Waveform twice = read_wrdata(write_file("twice.txt", " time v(a) v(a)\n 0 1 2\n 1e-9 1 2\n"));
    CHECK_THROWS(twice.column("v(a)"), MeasureError);
}

TEST(window_outside_data_fails)
{
    Waveform waveform = sampled(10e-9, 0.1e-9, {"time", "v(a)"}, [](double t) {
        return std::vector<double>{square(t, 2e-9, 0.0)};
    });
    CHECK(crossings(waveform.time(), waveform.column("v(a)"), 0.9, true, {-1e-9, 5e-9}).size() == 3);
    CHECK_THROWS(crossings(waveform.time(), waveform.column("v(a)"), 0.9, true, {11e-9, 12e-9}), MeasureError);
    CHECK_THROWS(crossings(waveform.time(), waveform.column("v(a)"), 0.9, true, {5e-9, 4e-9}), MeasureError);
    CHECK_THROWS(midpoint_threshold(waveform.time(), waveform.column("v(a)"), {5.01e-9, 5.05e-9}), MeasureError);
}

// Command line

TEST(command_frames_and_ratio_errors)
{
    double period = 1.0 / 700e6;
    std::vector<double> rises = feedback_edges({15, 15, 15, 15, 15}, period);
    Waveform waveform = sampled(120e-9, 20e-12, {"time", "v(clk)", "v(fb)"}, [&](double t) {
        double feedback = 0.0;
        for (double rise : rises)
            feedback = std::max(feedback, square(t, 1.0, rise) * (t >= rise && t < rise + 2e-9));
        return std::vector<double>{square(t, period, 0.0), feedback};
    });
    std::string path = write_waveform("divider.txt", waveform);
    Outcome result = run_command("frames " + path + " 'v(clk)' 'v(fb)'");
    CHECK(result.status == 0);
    CHECK(result.output == "15\n15\n15\n15\n15\nframes = 5\n");
    result = run_command("ratio_errors " + path + " 'v(clk)' 'v(fb)' --expect 14");
    CHECK(result.status == 0);
    CHECK(result.output == "ratio_errors = 5\nframes = 5\n");
    result = run_command("ratio_errors " + path + " 'v(clk)' 'v(fb)' --expect 15 --threshold 0.9");
    CHECK(result.status == 0);
    CHECK(result.output == "ratio_errors = 0\nframes = 5\n");

    // Too few frames in the window, a missing column and a half-given change
    result = run_command("ratio_errors " + path + " 'v(clk)' 'v(fb)' --expect 15 --to 60e-9");
    CHECK(result.status == 2 && result.output.empty());
    result = run_command("ratio_errors " + path + " 'v(clk)' 'v(nofb)' --expect 15");
    CHECK(result.status == 2 && result.output.empty());
    result = run_command("ratio_errors " + path + " 'v(clk)' 'v(fb)' --expect 15 --then 16");
    CHECK(result.status == 2 && result.output.empty());
}

TEST(command_freq_edges_phase)
{
    Waveform waveform = sampled(100e-9, 5e-12, {"time", "v(ref)", "v(fb)"}, [](double t) {
        return std::vector<double>{square(t, 10e-9, 1e-9), square(t, 10e-9, 1e-9 + 40e-12)};
    });
    std::string path = write_waveform("clocks.txt", waveform);
    Outcome result = run_command("freq " + path + " 'v(ref)' --from 0 --to 95e-9");
    CHECK(result.status == 0);
    CHECK_NEAR(figure(result.output, "freq_hz"), 100e6, 1.0);
    result = run_command("edges " + path + " 'v(ref)' --falling --from 10e-9 --to 30e-9");
    CHECK(result.status == 0);
    std::istringstream lines(result.output);
    double first = 0, second = 0, third = 0;
    lines >> first >> second;
    CHECK(!(lines >> third));
    CHECK_NEAR(first, 16.01e-9, 1e-15);
    CHECK_NEAR(second, 26.01e-9, 1e-15);
    result = run_command("phase " + path + " 'v(ref)' 'v(fb)' --last 5");
    CHECK(result.status == 0);
    CHECK_NEAR(figure(result.output, "first_ps"), -40.0, 0.01);
    CHECK_NEAR(figure(result.output, "max_abs_last_ps"), 40.0, 0.01);
    CHECK(figure(result.output, "pairs") == 10);
    result = run_command("freq " + path + " 'v(ref)' --from 0 --to 15e-9");
    CHECK(result.status == 2 && result.output.empty());
    result = run_command("phase " + path + " 'v(ref)' 'v(fb)' --last 11");
    CHECK(result.status == 2 && result.output.empty());
}

TEST(command_power_spur)
{
    Waveform waveform = sampled(10e-9, 0.1e-9, {"time", "v(vdd)", "i(vdd)", "v(vdda)", "i(vdda)"}, [](double) {
        return std::vector<double>{1.8, -1e-3, 1.8, -0.5e-3};
    });
    std::string path = write_waveform("supplies.txt", waveform);
    Outcome result = run_command("power " + path + " --supply 'v(vdd):i(vdd)' --supply 'v(vdda):i(vdda)'");
    CHECK(result.status == 0);
    CHECK_NEAR(figure(result.output, "power_mw"), 2.7, 1e-9);
    result = run_command("power " + path + " --supply 'v(vdd)'");
    CHECK(result.status == 2 && result.output.empty());

    Waveform carrier = sampled(80e-9, 10e-12, {"time", "v(out)"}, [](double t) {
        return std::vector<double>{std::cos(2 * pi * 350e6 * t) + 0.01 * std::cos(2 * pi * 375e6 * t)};
    });
    path = write_waveform("carrier.txt", carrier);
    result = run_command("spur " + path + " 'v(out)' --carrier 350e6 --offset 25e6");
    CHECK(result.status == 0);
    CHECK_NEAR(figure(result.output, "spur_dbc"), -40.0, 0.05);
    CHECK_NEAR(figure(result.output, "upper_dbc"), -40.0, 0.05);
    CHECK(figure(result.output, "lower_dbc") < -80.0);
    result = run_command("spur " + path + " 'v(out)' --carrier 350e6 --offset 25e6 --to 40e-9");
    CHECK(result.status == 2 && result.output.empty());
}

TEST(command_band_tables)
{
    std::string path = write_file("bands.txt", two_bands);
    Outcome result = run_command("pickband " + path + " --target 790e6 --preset 0.6");
    CHECK(result.status == 0);
    CHECK(figure(result.output, "band") == 4);
    CHECK_NEAR(figure(result.output, "vctrl_lock"), 0.67, 1e-9);
    CHECK_NEAR(figure(result.output, "kring_hz_per_v"), 500e6, 1.0);
    result = run_command("pickband " + path + " --target 950e6 --preset 0.6");
    CHECK(result.status == 3 && result.output.empty());
    result = run_command("kring " + path);
    CHECK(result.status == 0);
    CHECK_NEAR(figure(result.output, "kring_b4_mid_mhz_per_v"), 500.0, 1e-6);
    CHECK_NEAR(figure(result.output, "f_b3_high_mhz"), 500.0, 1e-6);
    result = run_command("coverage " + path + " --divide 2");
    CHECK(result.status == 0);
    CHECK_NEAR(figure(result.output, "fout_low_mhz"), 250.0, 1e-6);
    CHECK_NEAR(figure(result.output, "fout_high_mhz"), 450.0, 1e-6);
    CHECK_NEAR(figure(result.output, "overlap_mhz"), 100.0, 1e-6);
    result = run_command("coverage " + folder + "/absent.txt --divide 2");
    CHECK(result.status == 2 && result.output.empty());
}

TEST(command_cycles_and_sign_errors)
{
    // Feedback leads by 100 ps; vctrl rises 3 mV after the first two reference edges and falls 3 mV after the rest
    double period = 40e-9;
    Waveform waveform = sampled(200e-9, 10e-12, {"time", "v(ref)", "v(fb)", "v(vctrl)"}, [&](double t) {
        double vctrl = 0.6;
        for (int k = 0; k < 4; ++k)
            if (t > 20e-9 + k * period + 1e-9)
                vctrl += (k < 2 ? 3e-3 : -3e-3);
        return std::vector<double>{square(t, period, 20e-9), square(t, period, 20e-9 - 100e-12), vctrl};
    });
    std::string path = write_waveform("inlock.txt", waveform);
    std::string rows = folder + "/inlock.rows";
    Outcome result = run_command("cycles " + path + " 'v(ref)' 'v(fb)' --sample 'v(vctrl)' --out " + rows +
                                 " --threshold 0.9 --from 10e-9");
    CHECK(result.status == 0);
    CHECK(figure(result.output, "cycles") == 5);
    std::ifstream file(rows);
    int cycle = -1;
    double error = 0, vctrl = 0;
    file >> cycle >> error >> vctrl;
    CHECK(cycle == 0);
    CHECK_NEAR(error, 100e-12, 0.01e-12);
    CHECK_NEAR(vctrl, 0.6, 1e-9);
    file >> cycle >> error >> vctrl >> cycle >> error >> vctrl;
    CHECK(cycle == 2);
    CHECK_NEAR(vctrl, 0.606, 1e-9);

    result = run_command("sign_errors " + path + " 'v(ref)' 'v(vctrl)' --rises 10e-9:70e-9 --falls 90e-9:150e-9 "
                         "--before 2e-9 --after 5e-9");
    CHECK(result.status == 0);
    CHECK(figure(result.output, "sign_errors") == 0);
    CHECK(figure(result.output, "cycles") == 4);
    CHECK_NEAR(figure(result.output, "least_move_mv"), 3.0, 1e-6);
    result = run_command("sign_errors " + path + " 'v(ref)' 'v(vctrl)' --falls 10e-9:70e-9 --rises 90e-9:110e-9 "
                         "--rises 120e-9:150e-9 --before 2e-9 --after 5e-9");
    CHECK(result.status == 0);
    CHECK(figure(result.output, "sign_errors") == 4);

    // A missing column or option, a garbled window and an empty window fail
    check_failures({"cycles " + path + " 'v(ref)' 'v(fb)' --sample 'v(nothing)' --out " + rows,
                    "cycles " + path + " 'v(ref)' 'v(fb)' --sample 'v(vctrl)'",
                    "sign_errors " + path + " 'v(ref)' 'v(vctrl)' --rises 10e-9:70e-9 --before 2e-9",
                    "sign_errors " + path + " 'v(ref)' 'v(vctrl)' --before 2e-9 --after 5e-9",
                    "sign_errors " + path + " 'v(ref)' 'v(vctrl)' --rises 10e-9-70e-9 --before 2e-9 --after 5e-9",
                    "sign_errors " + path + " 'v(ref)' 'v(vctrl)' --rises 10e-9:x --before 2e-9 --after 5e-9",
                    "sign_errors " + path + " 'v(ref)' 'v(vctrl)' --rises 61e-9:62e-9 --before 2e-9 --after 5e-9",
                    "sign_errors " + path + " 'v(ref)' 'v(none)' --rises 10e-9:70e-9 --before 2e-9 --after 5e-9"});
}

TEST(command_rejects_bad_input)
{
    std::string empty = write_file("command_empty.txt", "");
    std::string garbled = write_file("command_garbled.txt", " time v(a)\n 0 0\n 1e-9 1.8\n 2e-9 zero\n");
    check_failures({"frames " + folder + "/absent.txt 'v(a)' 'v(b)'", "freq " + empty + " 'v(a)'",
                    "freq " + garbled + " 'v(a)'", "nosuch", "", "freq " + garbled,
                    "freq " + garbled + " 'v(a)' --bogus 1"});
}

TEST(command_quadrature_duty_tie)
{
    // Differential I and Q around 0 V, Q 93 deg after I, and a single-ended pulse high for 45%
    double period = 1.0 / 400e6;
    Waveform waveform = sampled(30e-9, 5e-12, {"time", "idiff", "qdiff", "v(i_p)"}, [&](double t) {
        return std::vector<double>{square(t, period, 0.5e-9) - 0.9, square(t, period, 0.5e-9 + period * 93 / 360) - 0.9,
                                   pulse(t, period, 0.5e-9, 0.45)};
    });
    std::string path = write_waveform("command_quadrature.txt", waveform);
    Outcome result = run_command("quadrature " + path + " idiff qdiff --threshold 0 --from 10e-9 --to 30e-9");
    CHECK(result.status == 0);
    CHECK_NEAR(figure(result.output, "phase_deg"), 93.0, 0.01);
    CHECK_NEAR(figure(result.output, "period_ps"), 2500.0, 0.01);
    result = run_command("quadrature " + path + " qdiff idiff --threshold 0");
    CHECK_NEAR(figure(result.output, "phase_deg"), 267.0, 0.01);
    result = run_command("duty " + path + " 'v(i_p)' --threshold 0.9 --from 10e-9");
    CHECK(result.status == 0);
    CHECK_NEAR(figure(result.output, "duty_pct"), 45.0, 0.01);
    result = run_command("tie " + path + " idiff --threshold 0");
    CHECK(result.status == 0);
    CHECK_NEAR(figure(result.output, "tie_pp_ps"), 0.0, 0.01);
    CHECK_NEAR(figure(result.output, "period_ps"), 2500.0, 0.01);

    // Fail on a missing column, a short window, a garbled file and a window without a tone period
    std::string garbled = write_file("command_quadrature_garbled.txt", " time idiff qdiff\n 0 0 0\n 1e-9 x 1\n");
    check_failures({"quadrature " + path + " idiff nosuch --threshold 0", "quadrature " + path + " idiff --threshold 0",
                    "quadrature " + path + " idiff qdiff --threshold 0 --from 20e-9 --to 24e-9",
                    "quadrature " + garbled + " idiff qdiff", "duty " + path + " nosuch", "duty " + garbled + " idiff",
                    "tie " + path + " idiff --threshold 0 --tone 10e6", "tie " + garbled + " idiff"});
}

TEST(command_iqcases_and_searchband)
{
    std::string cases = write_file("command_cases.txt", "after/5 0 0 91.7 90.1 51.0 49.5\nbefore/5 1 0 88.6 89.9 52.1 50.0\n");
    Outcome result = run_command("iqcases " + cases);
    CHECK(result.status == 0);
    CHECK_NEAR(figure(result.output, "iq_error_deg"), 1.7, 1e-9);
    CHECK_NEAR(figure(result.output, "sequence_errors"), 0, 0);
    CHECK_NEAR(figure(result.output, "detector_errors"), 0, 0);
    CHECK_NEAR(figure(result.output, "duty_min_pct"), 49.5, 1e-9);
    std::string undecided = write_file("command_cases_undecided.txt", "before/5 1 1 89.8 89.9 50.0 50.0\n");
    result = run_command("iqcases " + undecided);
    CHECK(result.status == 0);
    CHECK_NEAR(figure(result.output, "sequence_errors"), 1, 0);
    CHECK_NEAR(figure(result.output, "detector_errors"), 1, 0);
    std::string bands = write_file("command_search.txt", "0 0.75 620e6\n1 0.75 680e6\n2 0.75 730e6\n");
    result = run_command("searchband " + bands + " --target 700e6");
    CHECK(result.status == 0);
    CHECK_NEAR(figure(result.output, "band"), 1, 0);
    CHECK_NEAR(figure(result.output, "band_freq_hz"), 680e6, 1e-3);

    std::string garbled = write_file("command_cases_garbled.txt", "after/5 0 0 91.7 90.1 51.0\n");
    std::string gap = write_file("command_search_gap.txt", "0 0.75 620e6\n2 0.75 730e6\n");
    check_failures({"iqcases " + garbled, "iqcases " + folder + "/absent.txt", "searchband " + gap + " --target 700e6",
                    "searchband " + bands, "searchband " + bands + " --target fast"});
}

// Ring swing, division and drive margin

// Differential ring wave of a fundamental and a third harmonic, the third's phase b - 3a given in radians
std::vector<double> ring_wave(double t, double freq, double first, double third, double third_phase)
{
    double a = 0.3;
    double x = 2 * pi * freq * t + a;
    return {first * std::cos(x) + third * std::cos(3 * x + third_phase), 1.2 + 0.01 * std::sin(2 * pi * 40e6 * t)};
}

// Peak to peak of the same wave, from a fine sampling of one period
double ring_wave_swing(double first, double third, double third_phase)
{
    double highest = -1e9;
    double lowest = 1e9;
    for (int k = 0; k < 100000; ++k) {
        double x = 2 * pi * k / 100000.0;
        double value = first * std::cos(x) + third * std::cos(3 * x + third_phase);
        highest = std::max(highest, value);
        lowest = std::min(lowest, value);
    }
    return highest - lowest;
}

TEST(swing_of_ring_with_third_harmonic)
{
    // Sample 700 MHz at 20 ps, which is no whole number of steps a period
    double freq = 700e6;
    Waveform waveform = sampled(40e-9, 20e-12, {"time", "ring_diff", "ring_mean"},
                                [&](double t) { return ring_wave(t, freq, 0.8, 0.1, 2.0); });
    ClockSwing swing = clock_swing(waveform.time(), waveform.column("ring_diff"), waveform.column("ring_mean"),
                                   {5e-9, 40e-9});
    CHECK_NEAR(swing.freq, freq, 1e3);
    CHECK(swing.periods == 24);
    CHECK_NEAR(swing.fundamental, 0.8, 1e-3);
    CHECK_NEAR(swing.third_ratio, 0.125, 1e-3);
    CHECK_NEAR(swing.third_phase_deg, 2.0 * 180 / pi, 0.2);
    CHECK_NEAR(swing.peak_to_peak, ring_wave_swing(0.8, 0.1, 2.0), 5e-3);
    CHECK_NEAR(swing.common_mode, 1.2, 2e-3);

    // Read a flat top near 180 deg and a pointed one near 0
    Waveform flat = sampled(40e-9, 20e-12, {"time", "ring_diff", "ring_mean"},
                            [&](double t) { return ring_wave(t, freq, 0.8, 0.8 / 9, pi); });
    swing = clock_swing(flat.time(), flat.column("ring_diff"), {}, {5e-9, 40e-9});
    CHECK_NEAR(std::fabs(swing.third_phase_deg), 180.0, 0.2);
    CHECK_NEAR(swing.third_ratio, 1.0 / 9, 1e-3);
    CHECK_NEAR(swing.peak_to_peak, ring_wave_swing(0.8, 0.8 / 9, pi), 5e-3);
    CHECK(std::isnan(swing.common_mode));
    Waveform pointed = sampled(40e-9, 20e-12, {"time", "ring_diff", "ring_mean"},
                               [&](double t) { return ring_wave(t, freq, 0.8, 0.8 / 9, 0.0); });
    swing = clock_swing(pointed.time(), pointed.column("ring_diff"), {}, {5e-9, 40e-9});
    CHECK_NEAR(swing.third_phase_deg, 0.0, 0.2);
    CHECK_NEAR(swing.peak_to_peak, ring_wave_swing(0.8, 0.8 / 9, 0.0), 5e-3);

    // Fail on a window without a whole period
    CHECK_THROWS(clock_swing(waveform.time(), waveform.column("ring_diff"), {}, {5e-9, 6e-9}), MeasureError);
}

// Divider wave: a buffered output at the rails and the divider's own differential output, whose swing scales by
// growth over the run
Waveform divider_run(double drive, double divide, double growth)
{
    return sampled(60e-9, 10e-12, {"time", "v(i_p)", "divider"}, [&](double t) {
        double out = drive / divide;
        double level = std::sin(2 * pi * out * t) > 0 ? 1.8 : 0.0;
        return std::vector<double>{level, 0.4 * (1.0 + growth * t / 60e-9) * std::sin(2 * pi * out * t)};
    });
}

TEST(division_judged_on_late_windows)
{
    Waveform divided = divider_run(800e6, 2, 0.0);
    Division result = judge_division(divided.time(), divided.column("v(i_p)"), divided.column("divider"), 0.9, 800e6,
                                     {30e-9, 60e-9});
    CHECK(result.divides);
    CHECK_NEAR(result.output_freq, 400e6, 1e5);
    CHECK_NEAR(result.early_swing, 0.8, 0.01);

    // Reject an output at the drive's own frequency, one at a third of it, and a fading divider
    Waveform undivided = divider_run(800e6, 1, 0.0);
    CHECK(!judge_division(undivided.time(), undivided.column("v(i_p)"), undivided.column("divider"), 0.9, 800e6,
                          {30e-9, 60e-9}).divides);
    Waveform third = divider_run(800e6, 3, 0.0);
    CHECK(!judge_division(third.time(), third.column("v(i_p)"), third.column("divider"), 0.9, 800e6,
                          {30e-9, 60e-9}).divides);
    Waveform fading = divider_run(800e6, 2, -0.6);
    result = judge_division(fading.time(), fading.column("v(i_p)"), fading.column("divider"), 0.9, 800e6,
                            {30e-9, 60e-9});
    CHECK(!result.divides);
    CHECK(result.late_swing < result.early_swing);
    Waveform growing = divider_run(800e6, 2, 0.6);
    CHECK(judge_division(growing.time(), growing.column("v(i_p)"), growing.column("divider"), 0.9, 800e6,
                         {30e-9, 60e-9}).divides);

    // Fail on a window past the data
    CHECK_THROWS(judge_division(divided.time(), divided.column("v(i_p)"), divided.column("divider"), 0.9, 800e6,
                                {30e-9, 70e-9}),
                 MeasureError);
}

TEST(drive_margin_takes_the_worst_point_in_either_order)
{
    std::vector<SensitivityPoint> sensitivity = parse_sensitivity("500e6 0.5\n700e6 0.6\n900e6 1.0\n");
    CHECK_NEAR(sensitivity_at(sensitivity, 800e6), 0.8, 1e-12);

    // Band 7 has the least swing, band 5 the least margin, since the sensitivity rises with frequency
    std::string first = "5 0.7 850e6 1.4\n7 0.7 650e6 1.1\n2 0.6 450e6 0.2\n";
    std::string second = "2 0.6 450e6 0.2\n7 0.7 650e6 1.1\n5 0.7 850e6 1.4\n";
    for (const std::string& text : {first, second}) {
        DriveMargin margin = drive_margin(parse_ring_points(text), sensitivity, 500e6, 900e6);
        CHECK(margin.worst.band == 5);
        CHECK_NEAR(margin.margin_db, 20 * std::log10(1.4 / 0.9), 1e-9);
        CHECK(margin.least_swing.band == 7);
        CHECK_NEAR(margin.least_swing.swing, 1.1, 1e-12);
        CHECK(margin.points == 2);
    }

    // Fail on no point inside the range, a point beyond the sensitivity, no ring and garbled rows
    CHECK_THROWS(drive_margin(parse_ring_points(first), sensitivity, 300e6, 400e6), MeasureError);
    CHECK_THROWS(drive_margin(parse_ring_points("5 0.7 950e6 1.4\n"), sensitivity, 500e6, 1000e6), MeasureError);
    CHECK_THROWS(parse_ring_points("5 0.7 0 0\n"), MeasureError);
    CHECK_THROWS(parse_ring_points("5 0.7 850e6\n"), MeasureError);
    CHECK_THROWS(parse_ring_points("5 0.7 850e6 1.4x\n"), MeasureError);
    CHECK_THROWS(parse_sensitivity("700e6 0.6\n500e6 0.5\n"), MeasureError);
    CHECK_THROWS(parse_sensitivity("500e6 0.5\n"), MeasureError);
    CHECK_THROWS(parse_sensitivity("500e6 0.5\n700e6 -0.1\n"), MeasureError);
}

TEST(command_swing_divides_and_margin)
{
    // Two plateaus, the second at a lower swing and a flat top, Q at 0.8 of I's fundamental
    Waveform waveform = sampled(60e-9, 20e-12, {"time", "ring_diff", "quad_diff", "ring_mean", "v(vctrl)"},
                                [&](double t) {
                                    bool second = t >= 30e-9;
                                    double first = second ? 0.6 : 0.8;
                                    std::vector<double> ring = ring_wave(t, 700e6, first, second ? -first / 9 : 0.0, 0.0);
                                    std::vector<double> quad = ring_wave(t - 0.25 / 700e6, 700e6, 0.8 * first, 0.0, 0.0);
                                    return std::vector<double>{ring[0], quad[0], ring[1], second ? 0.8 : 0.7};
                                });
    std::string path = write_waveform("command_swing.txt", waveform);
    Outcome result = run_command("swing " + path + " ring_diff --common ring_mean --from 5e-9 --to 30e-9");
    CHECK(result.status == 0);
    CHECK_NEAR(figure(result.output, "swing_pp_v"), 1.6, 5e-3);
    CHECK_NEAR(figure(result.output, "fundamental_v"), 0.8, 1e-3);
    CHECK_NEAR(figure(result.output, "common_v"), 1.2, 2e-3);
    std::string schedule = write_file("command_swing.schedule", "7 0.7 0 5e-9 29e-9\n7 0.8 29e-9 35e-9 60e-9\n");
    std::string table = folder + "/command_swing.table";
    result = run_command("swing_plateaus " + path + " " + schedule +
                         " --ring ring_diff --quad quad_diff --common ring_mean --vctrl 'v(vctrl)' --out " + table);
    CHECK(result.status == 0);
    std::vector<RingPoint> points = parse_ring_points(read_file(table));
    CHECK(points.size() == 2);
    CHECK_NEAR(points[0].swing, 0.8 * 1.6, 5e-3);
    CHECK_NEAR(points[1].swing, 0.8 * 1.2, 5e-3);
    CHECK_NEAR(points[1].freq, 700e6, 1e3);
    std::vector<std::string> row = split(read_file(table).substr(read_file(table).find('\n') + 1));
    CHECK(row.size() == 8);
    CHECK_NEAR(std::fabs(std::stod(row[6])), 180.0, 0.3);

    // Judge a divided run and take the margin over the plateaus
    std::string divider = write_waveform("command_divider.txt", divider_run(700e6, 2, 0.0));
    result = run_command("divides " + divider + " --output 'v(i_p)' --divider divider --threshold 0.9 --drive 700e6"
                         " --from 30e-9 --to 60e-9");
    CHECK(result.status == 0);
    CHECK_NEAR(figure(result.output, "divides"), 1, 0);
    result = run_command("divides " + divider + " --output 'v(i_p)' --divider divider --threshold 0.9 --drive 500e6"
                         " --from 30e-9 --to 60e-9");
    CHECK(result.status == 0);
    CHECK_NEAR(figure(result.output, "divides"), 0, 0);
    std::string sensitivity = write_file("command_sensitivity.txt", "500e6 0.5\n700e6 0.57\n900e6 1.0\n");
    result = run_command("margin " + table + " " + sensitivity + " --low 500e6 --high 900e6");
    CHECK(result.status == 0);
    CHECK_NEAR(figure(result.output, "divider_margin_db"), 20 * std::log10(0.8 * 1.2 / 0.57), 0.05);
    CHECK_NEAR(figure(result.output, "least_swing_mv"), 960, 5);
    CHECK_NEAR(figure(result.output, "margin_band"), 7, 0);

    // Fail on a missed vctrl level, a missing column, a plateau without a period, no window and garbled tables
    std::string missed = write_file("command_swing_missed.schedule", "7 0.75 0 5e-9 29e-9\n");
    std::string short_window = write_file("command_swing_short.schedule", "7 0.7 0 5e-9 5.5e-9\n");
    std::string garbled = write_file("command_sensitivity_garbled.txt", "500e6 0.5\n700e6 fast\n");
    std::string no_ring = write_file("command_points_no_ring.txt", "7 0.7 0 0 0 0 0 0\n");
    check_failures({"swing " + path + " nosuch", "swing " + path + " ring_diff --from 5e-9 --to 5.5e-9",
                    "swing_plateaus " + path + " " + missed + " --ring ring_diff --vctrl 'v(vctrl)' --out " + table,
                    "swing_plateaus " + path + " " + short_window + " --ring ring_diff --vctrl 'v(vctrl)' --out " +
                        table,
                    "divides " + divider + " --output 'v(i_p)' --divider nosuch --threshold 0.9 --drive 700e6"
                    " --from 30e-9 --to 60e-9",
                    "divides " + divider + " --output 'v(i_p)' --divider divider --threshold 0.9 --drive 700e6",
                    "margin " + table + " " + garbled + " --low 500e6 --high 900e6",
                    "margin " + no_ring + " " + sensitivity + " --low 500e6 --high 900e6",
                    "margin " + table + " " + sensitivity + " --low 300e6 --high 400e6",
                    "margin " + folder + "/absent.txt " + sensitivity + " --low 500e6 --high 900e6"});
}

TEST(source_drive_adds_the_resistance_drop)
{
    // Node of 0.8 V and 0.1 V third harmonic at 700 MHz, with 40 fF of load current besides the 105 fF
    double freq = 700e6;
    double omega = 2 * pi * freq;
    double load = 40e-15;
    Waveform waveform = sampled(40e-9, 10e-12, {"time", "node", "current"}, [&](double t) {
        double x = omega * t + 0.3;
        double node = 0.8 * std::cos(x) + 0.1 * std::cos(3 * x + 2.0);
        double slope = -omega * (0.8 * std::sin(x) + 0.3 * std::sin(3 * x + 2.0));
        return std::vector<double>{node, load * slope};
    });
    SourceDrive drive = source_drive(waveform.time(), waveform.column("node"), {}, waveform.column("current"), 1e3,
                                     105e-15, {5e-9, 40e-9});
    std::complex<double> first = 0.8 * std::complex<double>(1.0, omega * 1e3 * 145e-15);
    std::complex<double> third = 0.1 * std::complex<double>(1.0, 3 * omega * 1e3 * 145e-15);
    CHECK_NEAR(drive.first, std::abs(first), 2e-3);
    CHECK_NEAR(drive.third, std::abs(third), 2e-3);
    CHECK_NEAR(drive.third_phase_deg, (2.0 + std::arg(third) - 3 * std::arg(first)) * 180 / pi, 0.3);
    CHECK_NEAR(drive.node.fundamental, 0.8, 1e-3);

    // Take the capacitance alone without a current column
    drive = source_drive(waveform.time(), waveform.column("node"), {}, {}, 1e3, 105e-15, {5e-9, 40e-9});
    CHECK_NEAR(drive.first, 0.8 * std::abs(std::complex<double>(1.0, omega * 1e3 * 105e-15)), 2e-3);
    CHECK_THROWS(source_drive(waveform.time(), waveform.column("node"), {}, {}, 0.0, 105e-15, {5e-9, 40e-9}),
                 MeasureError);

    // Run the command, and fail on a missing column
    std::string path = write_waveform("command_drive.txt", waveform);
    Outcome result = run_command("drive " + path + " node --current current --resistance 1e3 --capacitance 105e-15"
                                 " --from 5e-9 --to 40e-9");
    CHECK(result.status == 0);
    CHECK_NEAR(figure(result.output, "source_first_v"), std::abs(first), 2e-3);
    CHECK_NEAR(figure(result.output, "swing_pp_v"), ring_wave_swing(0.8, 0.1, 2.0), 5e-3);
    check_failures({"drive " + path + " node --current nosuch --resistance 1e3 --capacitance 105e-15",
                    "drive " + path + " node --resistance 1e3", "drive " + path + " node --resistance x --capacitance 0"});
}

}  // namespace

int main(int argc, char** argv)
{
    return run_command_tests("test_measure", argc, argv);
}
