// Ring measurement unit tests
#include "ringfit.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>

#include "command.hpp"

using namespace ringfit;
using measure::MeasureError;
using measure::Plateau;

namespace {

const double pi = 3.14159265358979323846;

// Message of the error that a call throws
std::string error_of(const std::function<void()>& call)
{
    try {
        call();
    } catch (const MeasureError& error) {
        return error.what();
    }
    throw TestFailure("no MeasureError");
}

// Edges of a clock of constant period from a first edge up to a limit
std::vector<double> train(double first, double period, double limit)
{
    std::vector<double> edges;
    for (double t = first; t <= limit; t += period)
        edges.push_back(t);
    return edges;
}

// wrdata text of a ring column crossing zero at the given edges, 1 ps either side, with extra columns of time
std::string ring_file(const std::vector<double>& rising, const std::vector<double>& falling,
                      const std::vector<std::string>& names,
                      const std::vector<std::function<double(double)>>& columns)
{
    std::vector<std::pair<double, int>> crossings;
    for (double edge : rising)
        crossings.emplace_back(edge, 1);
    for (double edge : falling)
        crossings.emplace_back(edge, -1);
    std::sort(crossings.begin(), crossings.end());

    std::string text = " time ring";
    for (const std::string& name : names)
        text += " " + name;
    text += "\n";
    char row[64];
    auto add = [&](double t, double value) {
        std::snprintf(row, sizeof row, "%.17g %.17g", t, value);
        text += row;
        for (const auto& column : columns) {
            std::snprintf(row, sizeof row, " %.17g", column(t));
            text += row;
        }
        text += "\n";
    };
    add(0.0, -crossings.front().second);
    for (const auto& [edge, direction] : crossings) {
        add(edge - 1e-12, -direction);
        add(edge + 1e-12, direction);
    }
    return text;
}

// Clock of 1 ns held from 0 to 20 ns, then of 1.25 ns to 40 ns
struct TwoPlateaus {
    std::vector<double> rising;
    std::vector<double> falling;
};

TwoPlateaus two_plateaus()
{
    TwoPlateaus clock;
    clock.rising = train(0.3e-9, 1e-9, 20e-9);
    double next = clock.rising.back() + 1.25e-9;
    for (double edge : train(next, 1.25e-9, 40e-9))
        clock.rising.push_back(edge);
    clock.falling = train(0.8e-9, 1e-9, 20e-9);
    next = clock.falling.back() + 1.25e-9;
    for (double edge : train(next, 1.25e-9, 40e-9))
        clock.falling.push_back(edge);
    return clock;
}

TEST(plateaus_give_the_frequency_of_whole_periods)
{
    TwoPlateaus clock = two_plateaus();
    std::vector<double> time{0.0, 10e-9, 30e-9, 40e-9};
    std::vector<double> vctrl{0.45, 0.45, 0.60, 0.60};

    // Windows that start and end inside a cycle take whole periods of each direction only
    std::vector<Plateau> schedule{{3, "0.4500", 0.45, 0, 5.1e-9, 18.9e-9}, {5, "0.6000", 0.60, 21e-9, 26.1e-9, 39.9e-9}};
    std::vector<PlateauFrequency> result = plateau_frequencies(clock.rising, clock.falling, time, vctrl, schedule);
    CHECK(result.size() == 2);
    CHECK(result[0].band == 3 && result[0].vctrl_text == "0.4500");
    CHECK_NEAR(result[0].freq, 1e9, 1e-3);
    CHECK_NEAR(result[1].freq, 0.8e9, 1e-3);
    CHECK(format_plateaus(result) == "3 0.4500 1.000000e+09\n5 0.6000 8.000000e+08\n");

    // Check the time step against the faster plateau, listed first or last
    check_steps(result, 20e-12);
    CHECK_THROWS(check_steps(result, 21e-12), MeasureError);
    std::reverse(result.begin(), result.end());
    check_steps(result, 20e-12);
    CHECK_THROWS(check_steps(result, 21e-12), MeasureError);
}

TEST(plateaus_fail_unsettled_and_wrong_vctrl)
{
    TwoPlateaus clock = two_plateaus();
    std::vector<double> time{0.0, 10e-9, 30e-9, 40e-9};

    // A window across the step holds periods of 1 and 1.25 ns, slower or faster first
    std::vector<Plateau> across{{3, "0.4500", 0.45, 0, 15e-9, 25e-9}};
    std::vector<double> vctrl{0.45, 0.45, 0.45, 0.45};
    CHECK(error_of([&] { plateau_frequencies(clock.rising, clock.falling, time, vctrl, across); })
              .find("band 3 at 0.4500 V has not settled") != std::string::npos);
    std::vector<double> reversed_rising;
    std::vector<double> reversed_falling;
    for (auto [source, target] : {std::pair{&clock.rising, &reversed_rising}, {&clock.falling, &reversed_falling}})
        for (double edge : *source)
            target->push_back(40e-9 - edge);
    std::reverse(reversed_rising.begin(), reversed_rising.end());
    std::reverse(reversed_falling.begin(), reversed_falling.end());
    CHECK_THROWS(plateau_frequencies(reversed_falling, reversed_rising, time, vctrl, across), MeasureError);

    // A falling train that is still slowing fails where the rising train has settled
    std::vector<double> slowing = clock.falling;
    for (double& edge : slowing)
        if (edge > 12e-9 && edge < 20e-9)
            edge += 0.02e-9 * (edge - 12e-9) / 1e-9;
    std::vector<Plateau> early{{3, "0.4500", 0.45, 0, 5.1e-9, 18.9e-9}};
    CHECK_THROWS(plateau_frequencies(clock.rising, slowing, time, vctrl, early), MeasureError);
    CHECK_THROWS(plateau_frequencies(slowing, clock.rising, time, vctrl, early), MeasureError);

    // The control voltage may miss its level by just under 2 mV either way
    std::vector<Plateau> settled{{3, "0.4500", 0.45, 0, 5.1e-9, 18.9e-9}};
    for (double miss : {-1.9e-3, 1.9e-3})
        plateau_frequencies(clock.rising, clock.falling, time, {0.45 + miss, 0.45 + miss, 0.45, 0.45}, settled);
    for (double miss : {-2.1e-3, 2.1e-3})
        CHECK(error_of([&] {
                  plateau_frequencies(clock.rising, clock.falling, time, {0.45 + miss, 0.45 + miss, 0.45, 0.45},
                                      settled);
              }).find("vctrl missed 0.4500 V for band 3") != std::string::npos);

    // Every failing plateau is listed, and a window without a full period fails
    std::vector<Plateau> both{{3, "0.4500", 0.45, 0, 15e-9, 25e-9}, {4, "0.4600", 0.46, 25e-9, 26e-9, 39e-9},
                              {5, "0.4500", 0.45, 39e-9, 39.1e-9, 39.5e-9}};
    std::string message = error_of([&] { plateau_frequencies(clock.rising, clock.falling, time, vctrl, both); });
    CHECK(message.find("band 3 at 0.4500 V has not settled") != std::string::npos);
    CHECK(message.find("vctrl missed 0.4600 V for band 4") != std::string::npos);
    CHECK(message.find("band 5 at 0.4500 V has no full period") != std::string::npos);
}

// Crossing train of period T with kicks at known phases, each moving every later crossing by a known step
struct KickTrain {
    double period = 1.4e-9;
    std::vector<Kick> kicks;
    std::vector<double> phase;
    std::vector<double> sensitivity;
    std::vector<double> rising;
    std::vector<double> falling;
};

// ISF of the train: 3e12 cos(2 pi phase) + 5e11 rad/C
double train_isf(double phase)
{
    return 3e12 * std::cos(2 * pi * phase) + 5e11;
}

KickTrain kick_train(int count, double spacing)
{
    KickTrain train;
    const double charge = 4e-15;
    const double start = 10e-9;
    double shift = 0.0;
    std::vector<double> kick_centre;
    std::vector<double> kick_step;
    for (int i = 0; i < count; ++i) {
        // Put each kick's centre at its phase of the rising crossings, seven twelfths apart
        double phase = static_cast<double>(i * 7 % count) / count;
        double centre = start + shift + (i * spacing + phase) * train.period;
        double sensitivity = train_isf(phase);
        double step = -sensitivity * charge * train.period / (2 * pi);
        train.kicks.push_back({centre - 15e-12, charge});
        train.phase.push_back(phase);
        train.sensitivity.push_back(sensitivity);
        kick_centre.push_back(centre);
        kick_step.push_back(step);
        shift += step;
    }

    // Move every crossing after a kick by its step, rising at whole periods and falling half a period later
    double stop = start + (count * spacing + 6) * train.period;
    for (double base = start - 6 * train.period; base < stop; base += train.period)
        for (auto [offset, edges] : {std::pair{0.0, &train.rising}, {0.5, &train.falling}}) {
            double t = base + offset * train.period;
            double moved = t;
            for (std::size_t i = 0; i < kick_centre.size(); ++i)
                if (moved > kick_centre[i])
                    moved += kick_step[i];
            edges->push_back(moved);
        }
    return train;
}

TEST(isf_recovers_known_kick_responses)
{
    KickTrain train = kick_train(12, 4);
    std::vector<KickResponse> responses = kick_responses(train.rising, train.falling, train.kicks, train.period);
    CHECK(responses.size() == 12);
    for (std::size_t i = 0; i < responses.size(); ++i) {
        CHECK_NEAR(responses[i].phase, train.phase[i], 1e-9);
        CHECK_NEAR(responses[i].sensitivity, train.sensitivity[i], 1e-4 * 3e12);
    }

    // Twelve even samples of a cosine and a constant integrate exactly
    Isf isf = integrate_isf(responses);
    for (std::size_t i = 1; i < isf.samples.size(); ++i)
        CHECK(isf.samples[i].phase > isf.samples[i - 1].phase);
    CHECK_NEAR(isf.dc, 5e11, 1e-4 * 3e12);
    CHECK_NEAR(isf.rms, std::sqrt(5e11 * 5e11 + 3e12 * 3e12 / 2), 1e-4 * 3e12);
}

TEST(isf_fails_few_kicks_crowded_kicks_and_an_unsettled_cycle)
{
    KickTrain few = kick_train(7, 4);
    CHECK(error_of([&] { kick_responses(few.rising, few.falling, few.kicks, few.period); }).find("too few kicks") !=
          std::string::npos);

    // Kicks 1.5 periods apart leave no crossings between them
    KickTrain crowded = kick_train(12, 1.5);
    CHECK(error_of([&] { kick_responses(crowded.rising, crowded.falling, crowded.kicks, crowded.period); })
              .find("crossings before") != std::string::npos);

    // One crossing 1 ps off the train between two kicks fails, 20 fs off passes
    for (double off : {20e-15, 1e-12}) {
        KickTrain jittered = kick_train(12, 4);
        for (double& edge : jittered.rising)
            if (std::fabs(edge - jittered.kicks[4].time + jittered.period) < 0.4 * jittered.period)
                edge += off;
        if (off < 1e-13)
            kick_responses(jittered.rising, jittered.falling, jittered.kicks, jittered.period);
        else
            CHECK(error_of([&] { kick_responses(jittered.rising, jittered.falling, jittered.kicks, jittered.period); })
                      .find("sits on an unsettled cycle") != std::string::npos);
    }
}

TEST(isf_integrates_uneven_samples_in_phase_order)
{
    Isf isf = integrate_isf({{0.4, 4.0}, {0.8, -2.0}, {0.1, 1.0}});
    CHECK_NEAR(isf.samples[0].phase, 0.1, 0);
    CHECK_NEAR(isf.samples[2].phase, 0.8, 0);
    CHECK_NEAR(isf.dc, 0.75 + 0.4 - 0.15, 1e-12);
    CHECK_NEAR(isf.rms, std::sqrt(2.55 + 4.0 + 0.75), 1e-12);
}

TEST(isf_interpolates_across_the_cycle_end)
{
    Isf isf{{{0.1, 1.0}, {0.4, 4.0}, {0.8, -2.0}}, 0.0, 0.0};
    CHECK_NEAR(isf_at(isf, 0.25), 2.5, 1e-12);
    CHECK_NEAR(isf_at(isf, 0.9), -1.0, 1e-12);
    CHECK_NEAR(isf_at(isf, 0.05), 0.5, 1e-12);
    CHECK_NEAR(isf_at(isf, 0.4), 4.0, 1e-12);
}

TEST(levels_and_swing_come_from_the_cycle_before_the_first_kick)
{
    KickTrain train = kick_train(12, 4);
    Isf isf = integrate_isf(kick_responses(train.rising, train.falling, train.kicks, train.period));

    // Columns linear in time interpolate exactly; p0 peaks at 1.7 V and dips to 0.8 V inside its window
    double centre = train.kicks[0].time + 15e-12;
    auto p0 = [&](double t) {
        double before = centre - t;
        if (before >= 4.05 * train.period || before <= 0.05 * train.period)
            return 2.5;
        if (before >= 3.95 * train.period || before <= 0.15 * train.period)
            return 1.2;
        return before > 2 * train.period ? 1.7 : 0.8;
    };
    measure::Waveform waveform;
    waveform.names = {"time", "p0", "n0"};
    waveform.columns.resize(3);
    for (double t = 0; t < 30e-9; t += 5e-12) {
        waveform.columns[0].push_back(t);
        waveform.columns[1].push_back(p0(t));
        waveform.columns[2].push_back(1 + 1e7 * t);
    }
    CHECK_NEAR(swing_before(waveform, "p0", train.kicks[0].time, train.period), 0.9, 1e-12);

    // Swap the peak and the dip
    for (double& value : waveform.columns[1])
        value = (value == 1.7) ? 0.8 : (value == 0.8) ? 1.7 : value;
    CHECK_NEAR(swing_before(waveform, "p0", train.kicks[0].time, train.period), 0.9, 1e-12);

    // The cycle starts at the last rising crossing over 1.1 periods before the kick
    double start = 0;
    for (double edge : train.rising)
        if (edge < centre - 1.1 * train.period)
            start = edge;
    std::vector<HeldLevel> levels = cycle_levels(isf, train.rising, train.kicks[0].time, train.period, waveform, {"n0"});
    CHECK(levels.size() == 12);
    for (int k = 0; k < 12; ++k) {
        CHECK_NEAR(levels[k].phase, k / 12.0, 1e-15);
        CHECK_NEAR(levels[k].values[0], 1 + 1e7 * (start + k * train.period / 12), 1e-9);
        CHECK_NEAR(levels[k].sensitivity, train_isf(k / 12.0), 1e-4 * 3e12);
    }
    CHECK_THROWS(cycle_levels(isf, {train.kicks[0].time}, train.kicks[0].time, train.period, waveform, {"n0"}),
                 MeasureError);
}

// Noise log of two held points, with a note splitting one name and one number as ngspice's stderr does
std::string noise_log()
{
    return "Note: Starting dynamic gmin stepping\n"
           "held_noise 0 100000\n"
           "frequency = 1.0000000000e+05\n"
           "onoise_spectrum = 3.0e-11\n"
           "onoise.m.xring.xms0_pa.msky130_fd_pr__nfet_01v8 = 2.0e-11\n"
           "onoise.m.xring.xms0_pa.msky130_fd_pr__nfet_01v8.1overf = 1.9e-11\n"
           "onoise_r.xload_p0.xNote: Starting dynamic gmin stepping\n"
           "Note: Dynamic gmin stepping completed\n"
           "r.rbody = 1.0e-11\n"
           "onoise_r.xload_p0.xr.rbody_thermal = 1.0e-11\n"
           "onoise.m.xring.xms1_pa.msky130_fd_pr__nfet_01v8 = 5.0e-12\n"
           "held_noise 0 1E+07\n"
           "onoise_spectrum = 1.0e-11\n"
           "onoise.m.xring.xms0_pa.msky130_fd_pr__nfet_01v8 = 4.0e-1Note: Starting dynamic gmin stepping\n"
           "2\n"
           "held_cap 0 2.0E-13\n"
           "held_noise 1 100000\n"
           "onoise_spectrum = 2.0e-11\n"
           "held_noise 1 1E+07\n"
           "onoise_spectrum = 1.0e-11\n"
           "held_cap 1 3.0E-13\n";
}

TEST(noise_log_joins_split_lines_and_keeps_own_sources)
{
    std::vector<HeldNoise> noise = parse_noise_log(noise_log(), 2);
    CHECK_NEAR(noise[0].in2_low, 9e-22, 1e-36);
    CHECK_NEAR(noise[0].in2_high, 1e-22, 1e-36);
    CHECK_NEAR(noise[0].own_low, 4e-22 + 1e-22, 1e-36);
    CHECK_NEAR(noise[0].own_high, 1.6e-23, 1e-36);
    CHECK_NEAR(noise[0].cap, 2e-13, 1e-27);
    CHECK_NEAR(noise[1].in2_low, 4e-22, 1e-36);
    CHECK_NEAR(noise[1].own_low, 0, 0);
    CHECK_NEAR(noise[1].cap, 3e-13, 1e-27);

    std::string table = format_held({{"0.00000", "1.0e12"}, {"0.08333", "-2.0e12"}}, noise);
    CHECK(table.rfind("0.00000 1.0e12 9.000000e-22 1.000000e-22 2.000000e-13 4.000000e-22 8.400000e-23\n", 0) == 0);
}

TEST(noise_log_fails_on_missing_or_garbled_points)
{
    std::string log = noise_log();
    std::string without_cap = log.substr(0, log.rfind("held_cap 1"));
    CHECK(error_of([&] { parse_noise_log(without_cap, 2); }).find("held point 1") != std::string::npos);
    CHECK_THROWS(parse_noise_log(log, 3), MeasureError);
    CHECK_THROWS(parse_noise_log(log, 1), MeasureError);
    CHECK_THROWS(parse_noise_log("held_noise 0 100000\nonoise_spectrum 3.0e-11\n", 1), MeasureError);
    CHECK_THROWS(parse_noise_log("held_noise 0 100000\nonoise_spectrum = x\n", 1), MeasureError);
}

// Eight held points with white noise W and flicker F/f, flicker only where the ISF is positive
std::vector<HeldPoint> held_points()
{
    std::vector<HeldPoint> points;
    const double white = 2e-22;
    for (int k = 0; k < 8; ++k) {
        double sensitivity = (k < 4) ? 1e12 * (k + 1) : -1e12 * (k - 3);
        double flicker = (k < 4) ? 4e-15 : 0.0;
        points.push_back({sensitivity, white + flicker / 1e5, white + flicker / 1e7, 2e-13 + 1e-14 * k,
                          0.5 * white + 0.5 * flicker / 1e5, 0.5 * white + 0.5 * flicker / 1e7});
    }
    return points;
}

TEST(noise_weighting_separates_white_and_flicker)
{
    NoiseSummary summary{2e12, 3e10, 0.9, 24};
    RingNoise noise = weigh_noise(summary, held_points(), 1.4e-9);
    CHECK(noise.points == 8);
    CHECK_NEAR(noise.f0, 1 / 1.4e-9, 1e-3);
    CHECK_NEAR(noise.in2_white, 2e-22, 1e-30);
    CHECK_NEAR(noise.in2_flicker, 2e-15, 1e-23);
    CHECK_NEAR(noise.shared_white, 1e-22, 1e-30);
    CHECK_NEAR(noise.shared_flicker, 1e-15, 1e-23);

    // Charge swing is the mean capacitance times the swing
    double qmax = 2.35e-13 * 0.9;
    CHECK_NEAR(noise.qmax, qmax, 1e-25);
    CHECK_NEAR(noise.isf_rms, 2e12 * qmax, 1e-6);
    CHECK_NEAR(noise.isf_dc_alone, 3e10 * qmax, 1e-8);

    // Flicker on the positive half only sees sqrt(2) times that half's ISF
    CHECK_NEAR(noise.isf_dc, 10e12 * qmax * std::sqrt(2.0) / 8, 1e-6);

    PhaseNoise estimate = phase_noise(RingNoise{7e8, 2e-13, 0.5, 0.0, 0.1, 1e-22, 1e-15, 0, 0, 8}, 8, 1e6);
    CHECK_NEAR(estimate.white_dbc, -101.98420, 1e-4);
    CHECK_NEAR(estimate.flicker_dbc, -105.96360, 1e-4);
}

TEST(noise_weighting_fails_without_flicker_or_points)
{
    NoiseSummary summary{2e12, 3e10, 0.9, 24};
    std::vector<HeldPoint> rising = held_points();
    for (HeldPoint& point : rising)
        std::swap(point.in2_low, point.in2_high);
    CHECK(error_of([&] { weigh_noise(summary, rising, 1.4e-9); }).find("does not fall") != std::string::npos);
    std::vector<HeldPoint> seven = held_points();
    seven.pop_back();
    CHECK_THROWS(weigh_noise(summary, seven, 1.4e-9), MeasureError);
}

// Rising and falling edges of a clock whose frequency at each period's middle is f0 + drift (t - middle) + a tone
std::vector<std::vector<double>> toned_edges(double amplitude, double drift, double start, double stop)
{
    const double f0 = 7e8;
    const double tone = 1e7;
    const double middle = (start + stop) / 2;
    auto frequency = [&](double t) { return f0 + drift * (t - middle) + amplitude * std::sin(2 * pi * tone * t + 0.3); };
    std::vector<std::vector<double>> lists;
    for (double first : {start, start + 0.7e-9}) {
        std::vector<double> edges{first};
        while (edges.back() < stop) {
            double period = 1 / f0;
            for (int pass = 0; pass < 50; ++pass)
                period = 1 / frequency(edges.back() + period / 2);
            edges.push_back(edges.back() + period);
        }
        lists.push_back(edges);
    }
    return lists;
}

TEST(tone_fit_recovers_amplitude_and_centre)
{
    ToneFit fit = fit_tone(toned_edges(2.5e6, 3e13, 80e-9, 290e-9), 1e7, 185e-9);
    CHECK_NEAR(fit.amplitude, 2.5e6, 1e2);
    CHECK_NEAR(fit.centre, 7e8, 1e2);
    CHECK(fit.periods > 280);
    CHECK_NEAR(fit.tone_cycles, 2.086, 0.01);

    // The fastest period sets the step check, whichever list holds it
    CHECK(fit.fastest > 7e8 + 2.5e6 && fit.fastest < 7e8 + 2.5e6 + 3e13 * 105e-9);
    std::vector<std::vector<double>> swapped = toned_edges(2.5e6, 3e13, 80e-9, 290e-9);
    std::swap(swapped[0], swapped[1]);
    CHECK_NEAR(fit_tone(swapped, 1e7, 185e-9).fastest, fit.fastest, 0);
    check_tone_steps(fit, 1 / (50 * fit.fastest) * 0.999);
    CHECK_THROWS(check_tone_steps(fit, 1 / (50 * fit.fastest) * 1.001), MeasureError);
}

TEST(tone_fit_fails_with_few_periods)
{
    CHECK_THROWS(fit_tone(toned_edges(2.5e6, 0, 80e-9, 140e-9), 1e7, 110e-9), MeasureError);

    // Every sixth edge over the same span leaves under 100 periods
    std::vector<std::vector<double>> edges = toned_edges(2.5e6, 0, 80e-9, 290e-9);
    for (std::vector<double>& list : edges) {
        std::vector<double> sparse;
        for (std::size_t k = 0; k < list.size(); k += 6)
            sparse.push_back(list[k]);
        list = sparse;
    }
    CHECK(error_of([&] { fit_tone(edges, 1e7, 185e-9); }).find("too few") != std::string::npos);
}

TEST(commands_write_the_ring_files_and_fail_on_bad_input)
{
    // Plateaus
    TwoPlateaus clock = two_plateaus();
    std::string plateau_data = write_file(
        "plateaus.dat", ring_file(clock.rising, clock.falling, {"v(vctrl)"}, {[](double t) { return t < 20e-9 ? 0.45 : 0.6; }}));
    std::string schedule = write_file("plateaus.schedule", "3 0.4500 0 5.1e-9 18.9e-9\n5 0.6000 21e-9 26.1e-9 39.9e-9\n");
    std::string table = folder + "/plateaus.table";
    std::string plateaus = "ring_plateaus " + plateau_data + " " + schedule +
                           " --ring ring --vctrl 'v(vctrl)' --threshold 0 --out " + table;
    Outcome result = run_command(plateaus + " --step 20e-12");
    CHECK(result.status == 0);
    CHECK(read_file(table) == "3 0.4500 1.000000e+09\n5 0.6000 8.000000e+08\n");
    CHECK(run_command(plateaus + " --step 21e-12").status != 0);
    std::string garbled = write_file("garbled.schedule", "3 0.4500 0 5.1e-9\n");
    CHECK(run_command("ring_plateaus " + plateau_data + " " + garbled +
                      " --ring ring --vctrl 'v(vctrl)' --threshold 0 --out " + table).status != 0);
    CHECK(run_command("ring_plateaus " + folder + "/none.dat " + schedule +
                      " --ring ring --vctrl 'v(vctrl)' --threshold 0 --out " + table).status != 0);

    // ISF
    KickTrain train = kick_train(12, 4);
    std::string kick_data = write_file(
        "kicks.dat", ring_file(train.rising, train.falling, {"v(p0)", "v(n0)"},
                               {[](double t) { return 1 + 1e7 * t; }, [](double t) { return 2 - 1e7 * t; }}));
    std::string kick_list;
    std::string short_list;
    for (const Kick& kick : train.kicks) {
        char line[64];
        std::snprintf(line, sizeof line, "%.17g %.4e\n", kick.time, kick.charge);
        kick_list += line;
        if (&kick - &train.kicks.front() < 7)
            short_list += line;
    }
    std::string kicks = write_file("kicks.list", kick_list);
    std::string isf = "ring_isf " + kick_data + " " + kicks + " --ring ring --held 'v(p0),v(n0)' --threshold 0 " +
                      "--period 1.4e-9 --prefix " + folder + "/isf";
    result = run_command(isf);
    CHECK(result.status == 0);
    CHECK_NEAR(figure(result.output, "kicks"), 12, 0);
    CHECK_NEAR(figure(result.output, "isf_dc"), 5e11, 1e-4 * 3e12);
    CHECK_NEAR(figure(result.output, "swing_v"), 1e7 * 3.5 * 1.4e-9, 1e7 * 0.5 * 1.4e-9);
    std::string summary = read_file(folder + "/isf.summary");
    CHECK(summary.find("kicks 12\n") != std::string::npos);
    CHECK(std::count(summary.begin(), summary.end(), '\n') == 4);
    std::string levels = read_file(folder + "/isf.levels");
    CHECK(std::count(levels.begin(), levels.end(), '\n') == 12);
    CHECK(levels.rfind("0.00000 ", 0) == 0);
    CHECK_NEAR(std::stod(levels.substr(8)), 3.5e12, 1e-4 * 3e12);
    std::string samples = read_file(folder + "/isf.samples");
    CHECK(std::count(samples.begin(), samples.end(), '\n') == 12);
    CHECK(run_command("ring_isf " + kick_data + " " + write_file("short.list", short_list) +
                      " --ring ring --held 'v(p0)' --threshold 0 --period 1.4e-9 --prefix " + folder + "/short")
              .status != 0);
    std::string bad_list = write_file("bad.list", "1.0e-8 4e-15 extra\n");
    CHECK(run_command("ring_isf " + kick_data + " " + bad_list + " --ring ring --held 'v(p0)' --threshold 0 " +
                      "--period 1.4e-9 --prefix " + folder + "/bad").status != 0);

    // Held noise join, with two held levels
    std::string held_levels = write_file("held.levels", "0.00000 1.0e12 1.3 1.3 0.9 1.5\n0.08333 -2.0e12 1.4 1.0 0.8 1.6\n");
    std::string log = write_file("noise.log", noise_log());
    result = run_command("ring_held " + held_levels + " " + log + " --out " + folder + "/held.table");
    CHECK(result.status == 0);
    CHECK(read_file(folder + "/held.table").rfind("0.00000 1.0e12 9.000000e-22 ", 0) == 0);
    CHECK(run_command("ring_held " + held_levels + " " + folder + "/none.log --out " + folder + "/held.table")
              .status != 0);
    std::string garbled_levels = write_file("garbled.levels", "0.00000 1.0e12 1.3 1.3 0.9\n");
    CHECK(run_command("ring_held " + garbled_levels + " " + log + " --out " + folder + "/held.table").status != 0);

    // Noise weighting
    std::string held;
    for (const HeldPoint& point : held_points()) {
        char line[256];
        std::snprintf(line, sizeof line, "0.5 %.17g %.17g %.17g %.17g %.17g %.17g\n", point.sensitivity,
                      point.in2_low, point.in2_high, point.cap, point.shared_low, point.shared_high);
        held += line;
    }
    std::string held_table = write_file("points.table", held);
    std::string isf_summary = write_file("noise.summary", "rms 2e12\ndc 3e10\nswing 0.9\nkicks 24\n");
    std::string records = folder + "/noise.records";
    result =
        run_command("ring_noise " + isf_summary + " " + held_table + " --period 1.4e-9 --nodes 8 --out " + records);
    CHECK(result.status == 0);
    CHECK_NEAR(figure(result.output, "points"), 8, 0);
    CHECK_NEAR(figure(result.output, "kicks"), 24, 0);
    CHECK(read_file(records).find("ring_in2_white 2.00000e-22\nring_in2_flicker 2.00000e-15\n") != std::string::npos);
    std::string no_swing = write_file("noswing.summary", "rms 2e12\ndc 3e10\nkicks 24\n");
    CHECK(run_command("ring_noise " + no_swing + " " + held_table + " --period 1.4e-9 --nodes 8 --out " + records)
              .status != 0);
    CHECK(run_command("ring_noise " + isf_summary + " " + folder + "/none.table --period 1.4e-9 --nodes 8 --out " +
                      records).status != 0);

    // Pushing fit
    std::vector<std::vector<double>> toned = toned_edges(2.5e6, 0, 80e-9, 290e-9);
    std::string pushing_data = write_file("pushing.dat", ring_file(toned[0], toned[1], {}, {}));
    std::string pushing = "ring_pushing " + pushing_data + " ring --threshold 0 --from 80e-9 --middle 185e-9 --tone 1e7";
    result = run_command(pushing + " --step 2.7e-11");
    CHECK(result.status == 0);
    CHECK_NEAR(figure(result.output, "tone_hz"), 2.5e6, 1e3);
    CHECK_NEAR(figure(result.output, "centre_hz"), 7e8, 1e3);
    CHECK(run_command(pushing + " --step 3e-11").status != 0);
    CHECK(run_command("ring_pushing " + garbled + " ring --threshold 0 --from 80e-9 --middle 185e-9 --tone 1e7 " +
                      "--step 2.7e-11").status != 0);
}

}  // namespace

int main(int argc, char** argv)
{
    return run_command_tests("test_ringfit", argc, argv);
}
