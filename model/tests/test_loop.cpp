// Loop model unit tests
#include "analysis.hpp"
#include "loop.hpp"
#include "params.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iostream>
#include <sstream>
#include <sys/wait.h>
#include <unistd.h>

#include "check.hpp"

using namespace loopmodel;

namespace {

std::string command_path;
std::string folder;

const double fref = 25e6;
const double resistor = 9e3;
const double c1 = 78e-12;
const double c2 = 2e-12;

// Parameter text with a linear ring of gain K about f0 at v0 and equal pump currents
std::string linear_loop(double kring, double f0, double v0, double icp)
{
    std::ostringstream text;
    text.precision(12);
    text << "corner typical\nvdd 1.8\nfref " << fref << "\nwindow 0.45 1.05\npreset 0.6\ntaps 0.55 0.65\n"
         << "clamp 0.05 1.75\nfilter " << resistor << ' ' << c1 << ' ' << c2 << "\npfd_overlap 1e-10\n";
    for (int band = 0; band < 8; ++band)
        for (double v : {0.1, 0.5, 1.0, 1.5})
            text << "ring " << band << ' ' << v << ' ' << f0 - kring * (v - v0) << "\n";
    for (int trim = 0; trim < 8; ++trim)
        text << "pump " << trim << " 0.3 " << icp << ' ' << icp << "\npump " << trim << " 1.2 " << icp << ' ' << icp
             << "\n";
    text << "leak 0.6 0\n";
    return text.str();
}

ControllerOutputs running(int ratio, bool pump)
{
    ControllerOutputs drive;
    drive.ring_en = drive.div_en = drive.fb_rstn = true;
    drive.cp_en = pump;
    drive.preset = false;
    drive.band = 3;
    drive.trim = 4;
    drive.m4 = ratio == 16;
    drive.a = ratio == 16 ? 0 : ratio - 12;
    return drive;
}

// Run the model from a phase step and return the error per reference cycle
std::vector<double> model_step(const Parameters& parameters, int ratio, double vctrl, double step, int cycles)
{
    Loop loop(parameters, Conditions{});
    loop.hold(running(ratio, true));
    loop.start(0.0, vctrl, vctrl);
    loop.schedule_reference(std::max(step, 0.0));
    loop.force_feedback_edge(std::max(step, 0.0) - step);
    double limit = (cycles + 2) / fref;
    loop.run_edges(ClockEdge::reference_rise, cycles, limit);
    loop.run_edges(ClockEdge::feedback_rise, cycles - loop.edges(ClockEdge::feedback_rise), limit);
    CHECK(loop.feedback_edges.size() >= static_cast<std::size_t>(cycles));
    std::vector<double> errors;
    for (int k = 0; k < cycles; ++k)
        errors.push_back(loop.reference_edges[k] - loop.feedback_edges[k]);
    return errors;
}

// Linearised type-II loop: E(s) = e0 s (1 + s tau) / (tau s^3 + s^2 + a R C1 s + a), a = K Icp / (2 N Ct)
double linear_step(double kring, double icp, int ratio, double e0, double t)
{
    double total = c1 + c2;
    double tau = resistor * c1 * c2 / total;
    double a = kring * icp / (2.0 * ratio * total);

    // Find the three poles by Durand-Kerner iteration
    std::complex<double> coefficient[3] = {a / tau, a * resistor * c1 / tau, 1.0 / tau};
    auto cubic = [&](std::complex<double> s) { return ((s + coefficient[2]) * s + coefficient[1]) * s + coefficient[0]; };
    std::complex<double> poles[3] = {{-1e5, 1e6}, {-2e6, -3e5}, {-4e7, 1e4}};
    for (int iteration = 0; iteration < 500; ++iteration)
        for (int i = 0; i < 3; ++i) {
            std::complex<double> denominator = 1.0;
            for (int j = 0; j < 3; ++j)
                if (j != i)
                    denominator *= poles[i] - poles[j];
            poles[i] -= cubic(poles[i]) / denominator;
        }

    // Sum the residues
    std::complex<double> sum = 0.0;
    for (const auto& p : poles) {
        std::complex<double> residue = e0 * p * (1.0 + p * tau) / (3.0 * tau * p * p + 2.0 * p + a * resistor * c1);
        sum += residue * std::exp(p * t);
    }
    return sum.real();
}

// Sampled linear loop: each comparison puts charge Icp e on C2 at once, and the feedback edge moves by
// the ring's extra phase over the next reference period, -K/f0 times the area under vctrl
std::vector<double> sampled_step(double kring, double icp, int ratio, double e0, int cycles)
{
    double total = c1 + c2;
    double tau = resistor * c1 * c2 / total;
    double period = 1.0 / fref;
    double f0 = 2.0 * ratio * fref;
    double decay = std::exp(-period / tau);
    std::vector<double> errors = {e0};
    double vctrl = 0.0, zero = 0.0;
    for (int k = 1; k < cycles; ++k) {
        vctrl += icp * errors.back() / c2;
        double charge = c2 * vctrl + c1 * zero;
        double difference = vctrl - zero;
        double area = charge / total * period + c1 / total * difference * tau * (1.0 - decay);
        difference *= decay;
        vctrl = (charge + c1 * difference) / total;
        zero = (charge - c2 * difference) / total;
        errors.push_back(errors.back() - kring / f0 * area);
    }
    return errors;
}

// Run the command and return its exit status, keeping what it printed
int run_command(const std::string& arguments, std::string* printed = nullptr)
{
    std::string output = folder + "/command.out";
    std::string line = "'" + command_path + "' " + arguments + " > '" + output + "' 2>&1";
    int status = std::system(line.c_str());
    if (printed) {
        std::ifstream file(output);
        std::ostringstream text;
        text << file.rdbuf();
        *printed = text.str();
    }
    return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

// Read one "name = number" figure, NaN where it is absent
double figure(const std::string& printed, const std::string& name)
{
    std::istringstream lines(printed);
    for (std::string line; std::getline(lines, line);)
        if (line.rfind(name + " = ", 0) == 0)
            return std::stod(line.substr(name.size() + 3));
    return std::nan("");
}

// Bands 45 MHz apart from base at the preset, all with the same gain, and the noise keys
std::string stepped_bands(double kring, double base)
{
    std::string text = linear_loop(kring, 700e6, 0.6, 40e-6);
    std::string kept;
    std::istringstream lines(text);
    for (std::string line; std::getline(lines, line);)
        if (line.rfind("ring ", 0) != 0)
            kept += line + "\n";
    std::ostringstream rings;
    rings.precision(12);
    for (int band = 0; band < 8; ++band)
        for (double v : {0.3, 0.6, 0.9, 1.2})
            rings << "ring " << band << ' ' << v << ' ' << base + 45e6 * band - kring * (v - 0.6) << "\n";
    return kept + rings.str() +
           "ring_f0 7e8\nring_isf_rms 0.25\nring_isf_dc 0.03\nring_qmax 1e-13\nring_nodes 8\n"
           "ring_in2_white 4e-24\nring_in2_flicker 1e-16\npump_in2 1e-24\npushing 1.9e8 7e8\n";
}

std::string write_file(const std::string& name, const std::string& text)
{
    std::string path = folder + "/" + name;
    std::ofstream(path) << text;
    return path;
}

TEST(filter_matches_its_laplace_response)
{
    Filter filter{resistor, c1, c2};
    double total = c1 + c2;
    double tau = resistor * c1 * c2 / total;
    for (double current : {30e-6, -45e-6}) {
        for (double t : {1e-9, 5e-9, 20e-9, 100e-9, 1e-6}) {
            // V(s) = I Z(s) / s with Z(s) = (1 + s R C1) / (s Ct (1 + s tau)), from rest
            double vctrl = current * t / total + current * resistor * c1 * c1 / (total * total) * (1.0 - std::exp(-t / tau));
            double zero = current * t / total - current * resistor * c1 * c2 / (total * total) * (1.0 - std::exp(-t / tau));
            FilterState state = filter_step(filter, {0.0, 0.0}, current, t);
            CHECK_NEAR(state.vctrl, vctrl, 1e-9 * std::fabs(vctrl) + 1e-15);
            CHECK_NEAR(state.zero, zero, 1e-9 * std::fabs(zero) + 1e-15);
        }
    }

    // Check that ten short steps equal one long one
    FilterState stepped{0.7, 0.6};
    for (int i = 0; i < 10; ++i)
        stepped = filter_step(filter, stepped, 25e-6, 3e-9);
    FilterState once = filter_step(filter, {0.7, 0.6}, 25e-6, 30e-9);
    CHECK_NEAR(stepped.vctrl, once.vctrl, 1e-12);
    CHECK_NEAR(stepped.zero, once.zero, 1e-12);

    // Check that charge is conserved and the voltage across R settles to I R C1 / Ct
    FilterState settled = filter_step(filter, {0.7, 0.6}, 25e-6, 1e-6);
    CHECK_NEAR(c2 * settled.vctrl + c1 * settled.zero, c2 * 0.7 + c1 * 0.6 + 25e-6 * 1e-6, 1e-22);
    CHECK_NEAR(settled.vctrl - settled.zero, 25e-6 * resistor * c1 / total, 1e-9);
}

TEST(phase_step_follows_the_linear_loop)
{
    const double kring = 700e6;
    const double icp = 40e-6;
    const int ratio = 14;
    const double e0 = 2e-9;
    const int cycles = 100;
    Parameters parameters = parse_parameters(linear_loop(kring, 2.0 * ratio * fref, 0.6, icp), "linear");
    std::vector<double> errors = model_step(parameters, ratio, 0.6, e0, cycles);

    // Compare with the sampled loop, with the doubled pump current as the fault to tell apart
    std::vector<double> sampled = sampled_step(kring, icp, ratio, e0, cycles);
    std::vector<double> doubled = sampled_step(kring, 2.0 * icp, ratio, e0, cycles);
    double worst = 0.0;
    double apart = 0.0;
    double continuous = 0.0;
    for (int k = 0; k < cycles; ++k) {
        worst = std::max(worst, std::fabs(errors[k] - sampled[k]));
        apart = std::max(apart, std::fabs(doubled[k] - sampled[k]));
        continuous = std::max(continuous, std::fabs(errors[k] - linear_step(kring, icp, ratio, e0, k / fref)));
    }
    std::printf("  model against sampled loop: worst %.1f ps of a %.0f ps step; doubled pump moves it %.1f ps;"
                " continuous loop within %.1f ps\n",
                worst * 1e12, e0 * 1e12, apart * 1e12, continuous * 1e12);
    CHECK_NEAR(errors.front(), e0, 1e-15);
    CHECK(worst < 0.01 * e0);
    CHECK(apart > 10.0 * 0.01 * e0);

    // Check the sampling lag against the continuous loop, about 10 degrees at fc / fref = 0.057
    CHECK(continuous < 0.15 * e0);

    // Check that a negative step comes back the same way
    // Its first up pulse starts 2 ns before the counter restarts, which the sampled loop counts in full,
    // so about 25 ps of difference is expected.
    std::vector<double> negative = model_step(parameters, ratio, 0.6, -e0, cycles);
    for (int k = 0; k < cycles; ++k)
        CHECK_NEAR(negative[k], -sampled[k], 0.02 * e0);
}

TEST(phase_step_has_the_right_sign)
{
    // Feedback leading must raise vctrl, which slows the ring and retards the feedback
    Parameters parameters = parse_parameters(linear_loop(700e6, 700e6, 0.6, 40e-6), "linear");
    Loop loop(parameters, Conditions{});
    loop.hold(running(14, true));
    loop.start(0.0, 0.6, 0.6);
    loop.schedule_reference(1e-9);
    loop.force_feedback_edge(0.0);
    loop.run_edges(ClockEdge::reference_rise, 2, 1e-7);
    CHECK(loop.filter().vctrl > 0.6 + 1e-3);
    loop.run_edges(ClockEdge::feedback_rise, 1, 1e-7);
    CHECK(loop.reference_edges[1] - loop.feedback_edges[1] < 1e-9);
}

TEST(divider_frames_follow_the_ratio)
{
    const double ring = 700e6;
    Parameters parameters = parse_parameters(linear_loop(0.0, ring, 0.6, 40e-6), "flat");
    for (int ratio = 12; ratio <= 16; ++ratio) {
        Loop loop(parameters, Conditions{});
        loop.hold(running(ratio, false));
        loop.start(0.0, 0.6, 0.6);
        loop.schedule_reference(1.0);
        loop.force_feedback_edge(0.0);
        loop.run_edges(ClockEdge::feedback_rise, 5, 1e-6);
        CHECK(loop.feedback_edges.size() == 5);
        for (std::size_t k = 1; k < 5; ++k)
            CHECK_NEAR(loop.feedback_edges[k] - loop.feedback_edges[k - 1], 2.0 * ratio / ring, 1e-15);
    }
}

TEST(divider_loads_a_new_ratio_at_terminal_count)
{
    const double ring = 700e6;
    Parameters parameters = parse_parameters(linear_loop(0.0, ring, 0.6, 40e-6), "flat");
    Loop loop(parameters, Conditions{});
    loop.hold(running(15, false));
    loop.start(0.0, 0.6, 0.6);
    loop.schedule_reference(1.0);
    loop.force_feedback_edge(0.0);
    loop.run_edges(ClockEdge::feedback_rise, 2, 1e-6);

    // Change from 15 to 16 a third of the way into a frame
    loop.run_until(loop.feedback_edges.back() + 10.0 / ring);
    loop.hold(running(16, false));
    loop.run_edges(ClockEdge::feedback_rise, 3, 1e-6);
    const auto& edges = loop.feedback_edges;
    CHECK(edges.size() == 5);
    CHECK_NEAR(edges[2] - edges[1], 30.0 / ring, 1e-15);
    CHECK_NEAR(edges[3] - edges[2], 32.0 / ring, 1e-15);
    CHECK_NEAR(edges[4] - edges[3], 32.0 / ring, 1e-15);
}

TEST(divider_drops_edges_above_its_limit)
{
    Parameters parameters = parse_parameters(linear_loop(0.0, 1.1e9, 0.6, 40e-6), "fast");
    Conditions conditions;
    conditions.divider_max_hz = 1e9;
    Loop loop(parameters, conditions);
    loop.hold(running(12, false));
    loop.start(0.0, 0.6, 0.6);
    loop.schedule_reference(1.0);
    loop.force_feedback_edge(0.0);
    loop.run_edges(ClockEdge::feedback_rise, 2, 1e-6);
    CHECK_NEAR(loop.feedback_edges[1] - loop.feedback_edges[0], 2.0 * 2.0 * 12 / 1.1e9, 1e-15);
}

// Controller stand-in that drives div_en and fb_rstn from lists of reference edges, preset held
class EnableSchedule : public Controller {
public:
    std::vector<int> divider_changes;
    std::vector<int> counter_changes;
    int reference_cycles = 0;
    bool last_reference = false;

    ControllerOutputs evaluate(const ControllerInputs& inputs) override
    {
        if (inputs.clk_ref && !last_reference)
            ++reference_cycles;
        last_reference = inputs.clk_ref;
        ControllerOutputs outputs = running(14, false);
        outputs.preset = true;
        outputs.div_en = level(divider_changes);
        outputs.fb_rstn = level(counter_changes);
        return outputs;
    }

private:
    // Start low and toggle at each listed edge
    bool level(const std::vector<int>& changes) const
    {
        bool high = false;
        for (int edge : changes)
            high = high != (reference_cycles >= edge);
        return high;
    }
};

// Reference edges at 20 ns and every 40 ns after, the ring at 700 MHz at the preset, N = 14
Loop scheduled_loop(const Parameters& parameters, const Conditions& conditions, EnableSchedule& schedule)
{
    Loop loop(parameters, conditions);
    loop.start(0.0, 0.6, 0.6);
    loop.schedule_reference(0.5 / fref);
    loop.attach(&schedule);
    return loop;
}

double edge_time(int edge)
{
    return (edge - 0.5) / fref;
}

std::size_t edges_between(const std::vector<double>& edges, double from, double to)
{
    return std::count_if(edges.begin(), edges.end(), [&](double t) { return t > from && t < to; });
}

TEST(divider_starts_after_its_delay)
{
    Parameters parameters = parse_parameters(linear_loop(700e6, 700e6, 0.6, 40e-6), "linear");
    EnableSchedule schedule;
    schedule.divider_changes = {5};
    schedule.counter_changes = {1};
    Loop loop = scheduled_loop(parameters, Conditions{}, schedule);
    loop.run_until(2e-6);

    // The first frame of 14 output cycles at 350 MHz follows the start delay
    std::printf("  div_en at %.0f ns, first feedback edge at %.3f ns\n", edge_time(5) * 1e9,
                loop.feedback_edges.at(0) * 1e9);
    CHECK_NEAR(loop.feedback_edges.at(0), edge_time(5) + divider_start_delay + 14.0 / 350e6, 1e-12);
    CHECK_NEAR(loop.feedback_edges.at(1) - loop.feedback_edges.at(0), 14.0 / 350e6, 1e-12);
}

TEST(disabled_divider_gives_no_feedback)
{
    Parameters parameters = parse_parameters(linear_loop(700e6, 700e6, 0.6, 40e-6), "linear");

    // Never enabled, with the counters released
    EnableSchedule idle;
    idle.counter_changes = {1};
    Loop never_enabled = scheduled_loop(parameters, Conditions{}, idle);
    never_enabled.run_until(2e-6);
    CHECK(never_enabled.feedback_edges.empty());

    // Disabled from edge 20 to edge 30 with the counters still released
    EnableSchedule gap;
    gap.divider_changes = {1, 20, 30};
    gap.counter_changes = {1};
    Loop loop = scheduled_loop(parameters, Conditions{}, gap);
    loop.run_until(2e-6);
    CHECK(edges_between(loop.feedback_edges, 0.0, edge_time(20)) >= 15);
    CHECK(edges_between(loop.feedback_edges, edge_time(20), edge_time(30) + divider_start_delay) == 0);
    CHECK(edges_between(loop.feedback_edges, edge_time(30) + divider_start_delay, 2e-6) >= 15);
}

TEST(stopped_divider_waits_for_the_next_enable)
{
    Parameters parameters = parse_parameters(linear_loop(700e6, 700e6, 0.6, 40e-6), "linear");
    Conditions conditions;
    conditions.divider_stop_at = 1e-6;
    conditions.ring_reversed = true;

    // Restart as the controller does, div_en and fb_rstn low at edge 30, div_en high at 38 and fb_rstn at 46
    EnableSchedule schedule;
    schedule.divider_changes = {1, 30, 38};
    schedule.counter_changes = {1, 30, 46};
    Loop loop = scheduled_loop(parameters, conditions, schedule);
    loop.run_until(1.05e-6);
    CHECK(loop.inputs().qorder);

    // No edge from the stop until the counters restart, and the order detector holds while the divider is stopped
    loop.conditions().ring_reversed = false;
    loop.run_until(edge_time(38) + divider_start_delay / 2.0);
    CHECK(loop.inputs().qorder);
    loop.run_until(3e-6);
    CHECK(!loop.inputs().qorder);
    double first = *std::upper_bound(loop.feedback_edges.begin(), loop.feedback_edges.end(), 1e-6);
    std::printf("  stopped at 1000 ns, div_en again at %.0f ns, fb_rstn at %.0f ns, first edge after at %.3f ns\n",
                edge_time(38) * 1e9, edge_time(46) * 1e9, first * 1e9);
    CHECK_NEAR(first, edge_time(46) + 14.0 / 350e6, 1e-12);

    // A stop before the enable's delay ends is no different from a disabled divider
    Conditions early;
    early.divider_stop_at = 30e-9;
    EnableSchedule late_start;
    late_start.divider_changes = {1, 10, 12};
    late_start.counter_changes = {1};
    Loop restarted = scheduled_loop(parameters, early, late_start);
    restarted.run_until(2e-6);
    CHECK_NEAR(restarted.feedback_edges.at(0), edge_time(12) + divider_start_delay + 14.0 / 350e6, 1e-12);
}

TEST(ring_curve_interpolates_and_extends)
{
    Curve curve({{0.5, 800e6}, {0.7, 700e6}, {0.9, 560e6}, {1.1, 400e6}}, Curve::Ends::slope);
    CHECK_NEAR(curve.value(0.6), 750e6, 1.0);
    CHECK_NEAR(curve.value(1.0), 480e6, 1.0);
    CHECK_NEAR(curve.value(0.4), 850e6, 1.0);
    CHECK_NEAR(curve.value(1.2), 320e6, 1.0);
    CHECK_NEAR(curve.slope(0.8), -700e6, 1.0);
    CHECK_NEAR(curve.solve(630e6), 0.8, 1e-12);
    CHECK_NEAR(curve.solve(900e6), 0.3, 1e-12);
    Curve held({{0.5, 1.0}, {1.0, 2.0}}, Curve::Ends::hold);
    CHECK_NEAR(held.value(0.2), 1.0, 1e-15);
    CHECK_NEAR(held.value(1.3), 2.0, 1e-15);
}

TEST(parameter_reader_refuses_bad_files)
{
    std::string good = linear_loop(700e6, 700e6, 0.6, 40e-6);
    Parameters parameters = parse_parameters(good + "# comment only\nring_f0 7e8  # trailing comment\n", "good");
    parameters.require(loop_keys);
    CHECK_NEAR(parameters.ring_f0, 7e8, 1.0);
    CHECK_NEAR(parameters.c1, c1, 1e-20);
    CHECK_NEAR(parameters.pump_up.at(3).value(0.8), 40e-6, 1e-15);

    // Missing key, unknown key, garbled number, wrong field count, repeated scalar, short band
    CHECK_THROWS(parameters.require(noise_keys), ParameterError);
    CHECK_THROWS(parse_parameters(good + "ring_jitter 3\n", "unknown"), ParameterError);
    CHECK_THROWS(parse_parameters(good + "ring_f0 7e8x\n", "garbled"), ParameterError);
    CHECK_THROWS(parse_parameters(good + "ring_f0 7e8 1\n", "fields"), ParameterError);
    CHECK_THROWS(parse_parameters(good + "vdd 1.7\n", "twice"), ParameterError);
    CHECK_THROWS(parse_parameters(good + "ring 8 0.5 7e8\n", "band"), ParameterError);
    std::string short_band;
    std::istringstream lines(good);
    for (std::string line; std::getline(lines, line);)
        if (line.rfind("ring 5 1.5", 0) != 0)
            short_band += line + "\n";
    CHECK_THROWS(parse_parameters(short_band, "short"), ParameterError);
    std::string no_filter;
    std::istringstream again(good);
    for (std::string line; std::getline(again, line);)
        if (line.rfind("filter", 0) != 0)
            no_filter += line + "\n";
    CHECK_THROWS(parse_parameters(no_filter, "nofilter").require(loop_keys), ParameterError);
    CHECK_THROWS(read_parameters(folder + "/absent.params"), ParameterError);

    // Gain taps: both read, in order, and required by the loop with a message that names them
    CHECK_NEAR(parameters.tap_low, 0.55, 1e-15);
    CHECK_NEAR(parameters.tap_high, 0.65, 1e-15);
    std::string no_taps, swapped;
    std::istringstream third(good);
    for (std::string line; std::getline(third, line);) {
        bool taps = line.rfind("taps", 0) == 0;
        no_taps += taps ? "" : line + "\n";
        swapped += (taps ? "taps 0.65 0.55" : line) + "\n";
    }
    CHECK_THROWS(parse_parameters(swapped, "swapped"), ParameterError);
    std::string message;
    try {
        parse_parameters(no_taps, "notaps").require(loop_keys);
    } catch (const ParameterError& error) {
        message = error.what();
    }
    CHECK(message.find("missing key taps (vctrl held at the low and high gain taps") != std::string::npos);
}

TEST(parameter_reader_takes_pump_charge_per_trim)
{
    std::string good = linear_loop(700e6, 700e6, 0.6, 40e-6);
    Parameters parameters = parse_parameters(good + "pump_charge 4 0.7 -1.2e-15\npump_charge 4 0.5 -1.6e-15\n", "charge");
    CHECK_NEAR(parameters.pump_charge.at(4).value(0.6), -1.4e-15, 1e-27);
    CHECK_NEAR(parameters.pump_charge.at(4).value(0.9), -1.2e-15, 1e-27);
    CHECK(parameters.pump_charge.count(3) == 0);

    // Wrong field count, trim out of range, repeated point
    CHECK_THROWS(parse_parameters(good + "pump_charge 4 -1.2e-15\n", "fields"), ParameterError);
    CHECK_THROWS(parse_parameters(good + "pump_charge 8 0.7 -1.2e-15\n", "trim"), ParameterError);
    CHECK_THROWS(parse_parameters(good + "pump_charge 4 0.7 1e-15\npump_charge 4 0.7 2e-15\n", "twice"),
                 ParameterError);

    // A trim without records fails once the records exist, and nothing is added without them
    CHECK_THROWS(switching_charge(parameters, 3, 0.6), ParameterError);
    CHECK_NEAR(switching_charge(parse_parameters(good, "none"), 3, 0.6), 0.0, 0.0);
}

TEST(filter_kick_puts_charge_on_c2)
{
    Filter filter{resistor, c1, c2};
    FilterState kicked = filter_kick(filter, {0.7, 0.6}, -1.5e-15);
    CHECK_NEAR(kicked.vctrl, 0.7 - 1.5e-15 / c2, 1e-15);
    CHECK_NEAR(kicked.zero, 0.6, 0.0);

    // Check that the kick then shares out through R like any charge
    FilterState later = filter_step(filter, kicked, 0.0, 1e-6);
    CHECK_NEAR(c2 * later.vctrl + c1 * later.zero, c2 * 0.7 + c1 * 0.6 - 1.5e-15, 1e-24);
    CHECK_NEAR(later.vctrl, later.zero, 1e-9);
}

TEST(static_offset_balances_the_cycle)
{
    // Up 40 uA and down 42 uA over a 400 ps overlap, a switching loss of 1 fC and 0.5 nA of leakage out of vctrl
    std::string text = linear_loop(700e6, 700e6, 0.6, 40e-6), kept;
    std::istringstream lines(text);
    for (std::string line; std::getline(lines, line);)
        if (line.rfind("pump ", 0) != 0 && line.rfind("leak ", 0) != 0 && line.rfind("pfd_overlap", 0) != 0)
            kept += line + "\n";
    for (int trim = 0; trim < 8; ++trim)
        kept += "pump " + std::to_string(trim) + " 0.6 40e-6 42e-6\n";
    kept += "pfd_overlap 4e-10\nleak 0.6 -0.5e-9\n";
    double static_charge = 2e-6 * 4e-10;
    double leak_charge = -0.5e-9 / fref;

    // The coincident charge holds the static part, so the switching part is what is left
    Parameters parameters = parse_parameters(kept + "pump_charge 2 0.6 -1.2e-15\n", "mismatch");
    CHECK_NEAR(switching_charge(parameters, 2, 0.6), -1.2e-15 - static_charge, 1e-27);

    // Net loss: the feedback leads and down runs alone
    double loss = -1.2e-15 + leak_charge;
    CHECK_NEAR(static_offset(parameters, 2, 0.6), -loss / 42e-6, 1e-16);

    // Net gain: the reference leads and up runs alone
    Parameters gain = parse_parameters(kept + "pump_charge 2 0.6 3e-15\n", "gain");
    CHECK_NEAR(static_offset(gain, 2, 0.6), -(3e-15 + leak_charge) / 40e-6, 1e-16);

    // Without switching charge only the leakage and the mismatch are left
    Parameters bare = parse_parameters(kept, "bare");
    CHECK_NEAR(static_offset(bare, 2, 0.6), -(static_charge + leak_charge) / 40e-6, 1e-16);
}

TEST(switching_charge_settles_the_loop_at_the_static_offset)
{
    const int ratio = 14;
    const int cycles = 400;
    std::string text = linear_loop(700e6, 2.0 * ratio * fref, 0.6, 40e-6);
    for (double charge : {-2e-15, 2e-15}) {
        std::ostringstream record;
        record << "pump_charge 4 0.6 " << charge << "\n";
        Parameters parameters = parse_parameters(text + record.str(), "charge");
        double offset = static_offset(parameters, 4, 0.6);
        CHECK_NEAR(offset, -charge / 40e-6, 1e-16);
        std::vector<double> errors = model_step(parameters, ratio, 0.6, 0.0, cycles);
        std::printf("  switching charge %.1f fC: static offset %.2f ps, last cycle %.2f ps\n", charge * 1e15,
                    offset * 1e12, errors.back() * 1e12);
        CHECK_NEAR(errors.back(), offset, 0.5e-12);
        CHECK_NEAR(errors[cycles - 10], errors.back(), 0.5e-12);
    }

    // Without it the loop settles on zero
    std::vector<double> bare = model_step(parse_parameters(text, "bare"), ratio, 0.6, 0.0, cycles);
    CHECK_NEAR(bare.back(), 0.0, 0.05e-12);
}

TEST(compare_takes_the_worst_cycle_in_either_order)
{
    std::vector<ErrorRow> spice = {{0, 2e-9}, {1, 1.5e-9}, {2, 1.0e-9}, {3, 0.5e-9}};
    std::vector<ErrorRow> first = {{0, 2e-9}, {1, 1.7e-9}, {2, 1.1e-9}, {3, 0.5e-9}};
    std::vector<ErrorRow> second = {{0, 2e-9}, {1, 1.6e-9}, {2, 1.3e-9}, {3, 0.5e-9}};
    StepMismatch a = step_mismatch(first, spice);
    StepMismatch b = step_mismatch(second, spice);
    CHECK_NEAR(a.percent, 10.0, 1e-9);
    CHECK_NEAR(b.percent, 15.0, 1e-9);
    CHECK(a.cycles == 4);

    // Common cycles only, with the spice step as the scale
    std::vector<ErrorRow> longer = {{0, 2e-9}, {1, 1.5e-9}, {2, 1.0e-9}, {3, 0.5e-9}, {4, 9e-9}};
    CHECK_NEAR(step_mismatch(longer, spice).percent, 0.0, 1e-12);
    CHECK(step_mismatch(longer, spice).cycles == 4);
    std::vector<ErrorRow> negative = {{0, -4e-9}, {1, -3.2e-9}};
    CHECK_NEAR(step_mismatch({{0, -4e-9}, {1, -3.0e-9}}, negative).percent, 5.0, 1e-9);

    // Refuse garbled, empty or unscaled inputs
    CHECK_THROWS(parse_error_rows("0 2e-9\n1 1.5e-9x\n", "garbled"), ParameterError);
    CHECK_THROWS(parse_error_rows("0 2e-9\n1\n", "short"), ParameterError);
    CHECK_THROWS(parse_error_rows("# nothing\n", "empty"), ParameterError);
    CHECK_THROWS(parse_error_rows("0 2e-9\n0 1e-9\n", "repeat"), ParameterError);
    CHECK_THROWS(step_mismatch(first, {{1, 1e-9}}), ParameterError);
    CHECK_THROWS(step_mismatch(first, {{0, 0.0}, {1, 1e-9}}), ParameterError);
    CHECK(parse_error_rows("# cycle error_s vctrl\n0 2e-9 0.6\n1 1e-9 0.61\n", "rows").size() == 2);
}

// Controller stand-in: counts feedback edges per reference cycle and clocks the comparator
class StandIn : public Controller {
public:
    int reference_cycles = 0;
    int feedback_edges = 0;
    int edges_in_reset = 0;
    int decisions_high = 0;
    int decisions = 0;
    bool last_reference = false;
    bool last_feedback = false;

    ControllerOutputs evaluate(const ControllerInputs& inputs) override
    {
        ControllerOutputs outputs = running(14, false);
        if (inputs.clk_ref && !last_reference) {
            ++reference_cycles;
            if (held())
                ++decisions;
            if (held() && inputs.cmp_out)
                ++decisions_high;
        }
        if (inputs.clk_fb && !last_feedback) {
            ++feedback_edges;
            if (!released())
                ++edges_in_reset;
        }
        last_reference = inputs.clk_ref;
        last_feedback = inputs.clk_fb;
        outputs.fb_rstn = released();
        // Gate the comparator clock to the low half of clk_ref, as the controller does
        outputs.cmp_clk = held() && !inputs.clk_ref;
        outputs.ladder_code = 18;
        return outputs;
    }

private:
    bool released() const { return reference_cycles > 10; }
    bool held() const { return reference_cycles > 20; }
};

TEST(controller_sees_every_clock_edge)
{
    Parameters parameters = parse_parameters(linear_loop(0.0, 700e6, 0.6, 40e-6), "flat");
    Conditions conditions;
    conditions.quadrature_error_deg = 3.0;
    StandIn stand_in;
    Loop loop(parameters, conditions);
    loop.start(0.0, 0.6, 0.6);
    loop.schedule_reference(20e-9);
    loop.attach(&stand_in);
    loop.run_edges(ClockEdge::reference_rise, 40, 1e-5);

    // 40 reference cycles, feedback only after the release, one edge a cycle at the channel's frequency
    CHECK(stand_in.reference_cycles == 40);
    CHECK(stand_in.edges_in_reset == 0);
    CHECK(stand_in.feedback_edges >= 28 && stand_in.feedback_edges <= 30);
    CHECK(loop.edges(ClockEdge::reference_fall) == 39);

    // A 3 degree error reads above tap 18 (2 degrees above quadrature)
    // The decisions read high only if the model evaluates the falling clk_ref that clocks the comparator.
    CHECK(stand_in.decisions > 10);
    CHECK(stand_in.decisions_high >= stand_in.decisions - 1);
}

TEST(chop_reverses_the_error_and_keeps_the_pulse_width_error)
{
    Parameters parameters = parse_parameters(linear_loop(0.0, 700e6, 0.6, 40e-6), "flat");
    Conditions conditions;
    conditions.quadrature_error_deg = 6.0;
    conditions.xor_pulse_error_deg = 3.0;
    Loop loop(parameters, conditions);

    // Read the direct pair, then the swapped pair
    ControllerOutputs drive = running(14, false);
    loop.hold(drive);
    double direct = loop.monitor_average();
    drive.chop = true;
    loop.hold(drive);
    double swapped = loop.monitor_average();
    CHECK_NEAR(direct, 1.8 * (0.5 + 9.0 / 180.0), 1e-12);
    CHECK_NEAR(swapped, 1.8 * (0.5 - 3.0 / 180.0), 1e-12);
    CHECK_NEAR((direct - swapped) / 1.8 * 180.0 / 2.0, 6.0, 1e-9);
}

TEST(reference_stop_leaves_a_gap)
{
    Parameters parameters = parse_parameters(linear_loop(0.0, 700e6, 0.6, 40e-6), "flat");
    Conditions conditions;
    conditions.reference_stop_from = 200e-9;
    conditions.reference_stop_to = 400e-9;
    Loop loop(parameters, conditions);
    loop.hold(running(14, false));
    loop.start(0.0, 0.6, 0.6);
    loop.schedule_reference(20e-9);
    loop.run_until(600e-9);
    CHECK(loop.reference_edges.size() == 10);
    CHECK_NEAR(loop.reference_edges[4], 180e-9, 1e-15);
    CHECK_NEAR(loop.reference_edges[5], 420e-9, 1e-15);
}

TEST(reference_offsets_move_single_edges)
{
    Parameters parameters = parse_parameters(linear_loop(0.0, 700e6, 0.6, 40e-6), "flat");
    Conditions conditions;
    conditions.reference_offsets = {0.0, 0.0, 1e-9, -2e-9};
    Loop loop(parameters, conditions);
    loop.hold(running(14, false));
    loop.start(0.0, 0.6, 0.6);
    loop.schedule_reference(20e-9);
    loop.run_until(230e-9);
    CHECK(loop.reference_edges.size() == 6);
    CHECK_NEAR(loop.reference_edges[1], 60e-9, 1e-15);
    CHECK_NEAR(loop.reference_edges[2], 101e-9, 1e-15);
    CHECK_NEAR(loop.reference_edges[3], 138e-9, 1e-15);
    CHECK_NEAR(loop.reference_edges[5], 220e-9, 1e-15);
}

TEST(command_fails_on_bad_input)
{
    if (command_path.empty())
        throw TestFailure("no lanemodel path given");
    std::string params = write_file("good.params", linear_loop(700e6, 700e6, 0.6, 40e-6));
    std::string garbled = write_file("garbled.params", linear_loop(700e6, 700e6, 0.6, 40e-6) + "vdd x\n");
    std::string step = " --ratio 14 --band 3 --trim 4 --vctrl 0.6 --zero 0.6 --error 2e-9 --cycles 20";
    std::string out = folder + "/step.rows";
    CHECK(run_command("step " + params + step + " --out " + out) == 0);
    CHECK(read_error_rows(out).size() == 20);
    CHECK(run_command("step " + garbled + step) != 0);
    CHECK(run_command("step " + folder + "/absent.params" + step) != 0);
    CHECK(run_command("step " + params + " --ratio 17 --band 3 --trim 4 --vctrl 0.6 --zero 0.6 --error 2e-9 --cycles 20") != 0);
    CHECK(run_command("compare " + out + " " + write_file("bad.rows", "0 2e-9\n1 oops\n")) != 0);
    CHECK(run_command("compare " + out + " " + out) == 0);
    CHECK(run_command("nothing") != 0);

    // Print the static offset, and fail on a trim that the charge records leave out
    std::string printed;
    std::string charged = write_file("charged.params", linear_loop(700e6, 700e6, 0.6, 40e-6) + "pump_charge 4 0.6 -2e-15\n");
    CHECK(run_command("step " + charged + step, &printed) == 0);
    CHECK_NEAR(figure(printed, "offset_ps"), 50.0, 1e-6);
    CHECK(run_command("step " + charged + " --ratio 14 --band 3 --trim 5 --vctrl 0.6 --zero 0.6 --error 2e-9 --cycles 20") != 0);
}

TEST(search_keeps_the_nearer_band)
{
    if (command_path.empty())
        throw TestFailure("no lanemodel path given");

    // N = 14 wants 700 MHz: band 4 reads 720 MHz at the preset and band 3 reads 675 MHz
    std::string params = write_file("bands.params", stepped_bands(700e6, 540e6));
    std::string printed;
    if (run_command("search " + params + " --ratio 14", &printed) != 0)
        throw TestFailure("search failed: " + printed);
    CHECK_NEAR(figure(printed, "band"), 4, 0);
    CHECK_NEAR(figure(printed, "cal_fail"), 0, 0);
    CHECK_NEAR(figure(printed, "vctrl_lock"), 0.6 + 20.0 / 700.0, 1e-9);
    CHECK_NEAR(figure(printed, "kring_hz_per_v"), 700e6, 1.0);
    CHECK_NEAR(figure(printed, "icp_a"), 40e-6, 1e-12);
    CHECK(figure(printed, "lock_time_s") > 0.0);

    // Count the taps 0.1 V apart: 70 MHz of ring, 2.5 MHz of feedback over 256 reference cycles
    double diff = figure(printed, "gain_diff");
    CHECK_NEAR(diff, 70e6 / 28.0 * 256.0 / fref, 1.0);
    CHECK_NEAR(figure(printed, "count_fast") - figure(printed, "count_slow"), diff, 0);
    CHECK_NEAR(figure(printed, "count_fast"), 755e6 / 28.0 * 256.0 / fref, 1.0);
    CHECK_NEAR(figure(printed, "gain_fail"), 0, 0);

    // Take the trim by the midpoint rule: 605 / d is past every midpoint, 180 / d lies between 6.5 and 7.5
    CHECK_NEAR(figure(printed, "trim"), 7, 0);
    CHECK(run_command("search " + params + " --ratio 14 --gain-aim 180", &printed) == 0);
    CHECK_NEAR(figure(printed, "trim"), 3, 0);
    CHECK_NEAR(figure(printed, "gain_diff"), diff, 0);
    CHECK(run_command("search " + params + " --ratio 14 --gain-aim 4096", &printed) != 0);
    CHECK(run_command("search " + params + " --ratio 14 --trim-table 0,1,2,3,6,5,4,7", &printed) != 0);

    // Refuse a file without the taps
    std::string text = stepped_bands(700e6, 540e6);
    text.erase(text.find("taps"), text.find('\n', text.find("taps")) - text.find("taps") + 1);
    CHECK(run_command("search " + write_file("notaps.params", text) + " --ratio 14", &printed) != 0);
    CHECK(printed.find("missing key taps") != std::string::npos);

    // N = 13 wants 650 MHz: band 3 is first to reach it, band 2 at 630 MHz is nearer
    CHECK(run_command("search " + params + " --ratio 13", &printed) == 0);
    CHECK_NEAR(figure(printed, "band"), 2, 0);
}

TEST(analyse_refuses_figures_of_a_failed_channel)
{
    if (command_path.empty())
        throw TestFailure("no lanemodel path given");

    // Band 7 tops out at 765 MHz at the fast clamp, so N = 16 fails its calibration
    std::string params = write_file("short.params", stepped_bands(200e6, 340e6));
    std::string printed;
    CHECK(run_command("analyse " + params + " --temp 27", &printed) != 0);
    CHECK_NEAR(figure(printed, "channel_16_cal_fail"), 1, 0);
    CHECK(std::isnan(figure(printed, "channel_16_bw_mhz")));
    CHECK(std::isnan(figure(printed, "bw_min_mhz")));
    CHECK(std::isnan(figure(printed, "jitter_ps")));
    CHECK(figure(printed, "channel_12_bw_mhz") > 0.0);

    // With the gain that reaches every channel, every figure is given
    CHECK(run_command("analyse " + write_file("full.params", stepped_bands(700e6, 540e6)) + " --temp 27", &printed) == 0);
    CHECK(figure(printed, "bw_min_mhz") > 0.0);
    CHECK(figure(printed, "bw_max_mhz") >= figure(printed, "bw_min_mhz"));
    CHECK(figure(printed, "jitter_ps") > 0.0);
    CHECK(figure(printed, "pm_min_deg") > 0.0);
}

TEST(analyse_without_jitter_needs_no_ring_noise)
{
    if (command_path.empty())
        throw TestFailure("no lanemodel path given");

    // Drop the ring's noise records, keeping the pushing
    std::string text = stepped_bands(700e6, 540e6), kept;
    std::istringstream lines(text);
    for (std::string line; std::getline(lines, line);)
        if (line.rfind("ring_", 0) != 0)
            kept += line + "\n";
    std::string params = write_file("quiet.params", kept);
    std::string printed;
    CHECK(run_command("analyse " + params + " --temp 27", &printed) != 0);
    CHECK(run_command("analyse " + params + " --temp 27 --no-jitter", &printed) == 0);
    CHECK(figure(printed, "bw_min_mhz") > 0.0);
    CHECK(figure(printed, "supply_jitter_pp_ps") > 0.0);
    CHECK(std::isnan(figure(printed, "jitter_ps")));
    CHECK(std::isnan(figure(printed, "channel_14_jitter_ps")));

    // The same channels as with the noise
    std::string full;
    CHECK(run_command("analyse " + write_file("full.params", text) + " --temp 27", &full) == 0);
    CHECK_NEAR(figure(printed, "bw_max_mhz"), figure(full, "bw_max_mhz"), 0);
    CHECK_NEAR(figure(printed, "pm_min_deg"), figure(full, "pm_min_deg"), 0);
}

TEST(drift_runs_the_picked_band_and_trim_on_the_other_blocks)
{
    if (command_path.empty())
        throw TestFailure("no lanemodel path given");

    // On the same blocks the drift gives the bandwidth of analyse
    std::string pick = write_file("pick.params", stepped_bands(700e6, 540e6));
    std::string drift, analysis;
    CHECK(run_command("drift " + pick + " " + pick, &drift) == 0);
    CHECK(run_command("analyse " + pick + " --temp 27 --no-jitter", &analysis) == 0);
    CHECK_NEAR(figure(drift, "drift_bw_min_mhz"), figure(analysis, "bw_min_mhz"), 1e-9);
    CHECK_NEAR(figure(drift, "drift_pm_min_deg"), figure(analysis, "pm_min_deg"), 1e-9);
    CHECK_NEAR(figure(drift, "drift_band_misses"), 0, 0);
    CHECK_NEAR(figure(drift, "channel_14_pick_bw_mhz"), figure(drift, "channel_14_drift_bw_mhz"), 1e-9);

    // More gain on the running blocks: the same band and trim at the running lock point
    std::string run = write_file("steep.params", stepped_bands(800e6, 540e6));
    CHECK(run_command("drift " + pick + " " + run + " --temp 125", &drift) == 0);
    CHECK_NEAR(figure(drift, "drift_run_temp_c"), 125, 1e-9);
    CHECK_NEAR(figure(drift, "channel_14_band"), 4, 0);
    CHECK_NEAR(figure(drift, "channel_14_drift_vctrl_lock"), 0.6 + 20.0 / 800.0, 1e-9);
    Crossover expected = crossover({40e-6, resistor, c1, c2, 800e6, 14, fref});
    CHECK_NEAR(figure(drift, "channel_14_drift_bw_mhz"), expected.fc_hz / 1e6, 1e-6);
    CHECK_NEAR(figure(drift, "channel_14_drift_pm_deg"), expected.pm_deg, 1e-6);

    // Bands 300 MHz slower with less gain on the running blocks reach no channel inside the window
    std::string slow = write_file("slow_bands.params", stepped_bands(200e6, 240e6));
    CHECK(run_command("drift " + pick + " " + slow, &drift) != 0);
    CHECK_NEAR(figure(drift, "drift_band_misses"), 5, 0);
    CHECK(std::isnan(figure(drift, "drift_bw_min_mhz")));
    CHECK(run_command("drift " + pick + " " + run + " --temp 126", &drift) != 0);
    CHECK(run_command("drift " + pick, &drift) != 0);
}

TEST(analyse_takes_the_temperature_given)
{
    if (command_path.empty())
        throw TestFailure("no lanemodel path given");

    // Read the filter resistor's noise hot and cold, on a corner named slow
    // Its power goes as the absolute temperature, so the jitter goes as its square root.
    std::string text = stepped_bands(700e6, 540e6);
    text.replace(text.find("corner typical"), 14, "corner slow");
    std::string params = write_file("slow.params", text);
    std::string hot, cold;
    CHECK(run_command("analyse " + params + " --temp 125", &hot) == 0);
    CHECK(run_command("analyse " + params + " --temp -40", &cold) == 0);
    double ratio = figure(hot, "jitter_resistor_ps") / figure(cold, "jitter_resistor_ps");
    CHECK_NEAR(ratio, std::sqrt(398.15 / 233.15), 1e-6);
    CHECK_NEAR(figure(hot, "jitter_ring_ps"), figure(cold, "jitter_ring_ps"), 0);

    // Fail with no temperature, a garbled one, or one outside the specification's range
    std::string printed;
    CHECK(run_command("analyse " + params, &printed) != 0);
    CHECK(run_command("analyse " + params + " --no-jitter", &printed) != 0);
    CHECK(run_command("analyse " + params + " --temp hot", &printed) != 0);
    CHECK(run_command("analyse " + params + " --temp", &printed) != 0);
    CHECK(run_command("analyse " + params + " --temp 398.15", &printed) != 0);
    CHECK(run_command("analyse " + params + " --temp -41", &printed) != 0);
    CHECK(std::isnan(figure(printed, "bw_min_mhz")));
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc > 1)
        command_path = argv[1];
    return run_tests("test_loop", folder);
}
