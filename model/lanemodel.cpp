// Lane loop model command
#include "analysis.hpp"
#include "controller.hpp"
#include "loop.hpp"
#include "params.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <string>
#include <vector>

using namespace loopmodel;

namespace {

const char* usage =
    "usage: lanemodel search PARAMS --ratio N [--gain-aim A]\n"
    "       lanemodel step PARAMS --ratio N --band B --trim T --vctrl V --zero V0 --error E0 --cycles K [--out FILE]\n"
    "       lanemodel compare MODEL_FILE SPICE_FILE\n"
    "       lanemodel analyse PARAMS --temp C [--noise FILE] [--reference-floor DBC] [--reference-flicker DBC]\n"
    "                         [--gain-aim A] [--no-jitter]\n"
    "       lanemodel drift PICK_PARAMS RUN_PARAMS [--temp C] [--gain-aim A]\n"
    "       lanemodel logic CASES_FOLDER\n"
    "\n"
    "step starts at the first compared pair of edges (cycle 0) with the filter at --vctrl and --zero,\n"
    "the pump enabled and the phase detector idle. The feedback edge of that pair is the divider's\n"
    "terminal count, and the counter restarts there, so the next feedback edge follows 2N ring cycles\n"
    "later at the band's frequency for the filter's vctrl. The reference edge comes E0 after the\n"
    "feedback edge (E0 = t_ref - t_fb, positive when the feedback leads), and later reference edges\n"
    "follow at exact 1/fref. Cycle k pairs the k-th reference edge with the k-th feedback edge, and\n"
    "vctrl in each row is taken at that reference edge. offset_ps is the error at which the pump's\n"
    "net charge per cycle is zero, at the trim and the final vctrl.\n"
    "\n"
    "search, analyse and drift write --gain-aim into the controller's GAIN_AIM registers after reset;\n"
    "without it the controller keeps its reset aim. The search prints the counts of the two gain taps\n"
    "(count_fast, count_slow), their difference as GAIN_DIFF reads it (gain_diff) and gain_fail.\n"
    "\n"
    "analyse takes the temperature of the block runs from --temp, within -40 to 125 C. The reference\n"
    "noise defaults, -150 dBc/Hz floor and -120 dBc/Hz at 1 kHz, are assumed levels of a 25 MHz crystal\n"
    "oscillator, not measured ones. With --no-jitter it needs no ring noise records and gives no jitter\n"
    "figure.\n"
    "\n"
    "drift searches every channel on PICK_PARAMS, as analyse does, and keeps its band and trim. It then\n"
    "solves the lock point on RUN_PARAMS's ring curve of that band and gives the linear loop there with\n"
    "RUN_PARAMS's pump and filter, as after a drift in lock. A channel whose band cannot reach it inside\n"
    "RUN_PARAMS's window counts in drift_band_misses. --temp, within -40 to 125 C, is the temperature\n"
    "of RUN_PARAMS's block runs and is printed as given.\n";

// Jitter band and the supply ripple of the specification
const double jitter_low_hz = 10e3;
const double jitter_high_hz = 12.5e6;
const double ripple_v = 0.02;
const double ripple_hz = 10e6;

// Unit cells on each side of the pump for trim codes 0 to 7
const std::array<int, 8> pump_cells = {4, 5, 6, 7, 8, 10, 12, 15};

// Temperature range of the specification
const double spec_temp_low_c = -40.0;
const double spec_temp_high_c = 125.0;

// Reference cycles a search may take before it counts as stuck, and cycles in a lock window
const long search_cycle_limit = 40000;
const long window_cycles = 256;

class UsageError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct Arguments {
    std::vector<std::string> positional;
    std::map<std::string, std::string> options;
    std::set<std::string> flags;

    bool has(const std::string& name) const { return options.count(name) > 0; }

    std::string text(const std::string& name) const
    {
        auto found = options.find(name);
        if (found == options.end())
            throw UsageError("missing --" + name);
        return found->second;
    }

    double number(const std::string& name) const
    {
        std::string value = text(name);
        char* end = nullptr;
        double result = std::strtod(value.c_str(), &end);
        if (value.empty() || *end != '\0' || !std::isfinite(result))
            throw UsageError("--" + name + ": not a number: '" + value + "'");
        return result;
    }

    int whole(const std::string& name, int low, int high) const
    {
        double value = number(name);
        if (value != std::floor(value) || value < low || value > high)
            throw UsageError("--" + name + " must be a whole number from " + std::to_string(low) + " to " +
                             std::to_string(high));
        return static_cast<int>(value);
    }
};

// Split the command line into positionals and valued options
Arguments parse(int argc, char** argv, std::size_t positional_count, const std::set<std::string>& valued,
                const std::set<std::string>& flags = {})
{
    Arguments arguments;
    for (int i = 2; i < argc; ++i) {
        std::string word = argv[i];
        if (word.rfind("--", 0) != 0) {
            arguments.positional.push_back(word);
            continue;
        }
        std::string name = word.substr(2);
        if (flags.count(name)) {
            arguments.flags.insert(name);
            continue;
        }
        if (!valued.count(name))
            throw UsageError("unknown option " + word);
        if (i + 1 >= argc)
            throw UsageError(word + " needs a value");
        if (arguments.options.count(name))
            throw UsageError(word + " given twice");
        arguments.options[name] = argv[++i];
    }
    if (arguments.positional.size() != positional_count)
        throw UsageError("expected " + std::to_string(positional_count) + " arguments after the subcommand");
    return arguments;
}

void print(const std::string& name, double value)
{
    std::printf("%s = %.10g\n", name.c_str(), value);
}

double cpu_seconds()
{
    return static_cast<double>(std::clock()) / CLOCKS_PER_SEC;
}

ControllerOutputs ratio_outputs(ControllerOutputs outputs, int ratio)
{
    outputs.m4 = ratio == 16;
    outputs.a = ratio == 16 ? 0 : ratio - 12;
    return outputs;
}

// Lock point of one channel on a band
struct LockPoint {
    int band;
    int trim;
    double vctrl;
    double kring;
    double icp;
};

double mean_pump(const Parameters& parameters, int trim, double vctrl)
{
    return 0.5 * (parameters.pump_up.at(trim).value(vctrl) + parameters.pump_down.at(trim).value(vctrl));
}

LockPoint lock_point(const Parameters& parameters, int ratio, int band, int trim)
{
    const Curve& ring = parameters.ring.at(band);
    LockPoint point;
    point.band = band;
    point.trim = trim;
    point.vctrl = ring.solve(2.0 * ratio * parameters.fref);
    point.kring = std::fabs(ring.slope(point.vctrl));
    point.icp = mean_pump(parameters, trim, point.vctrl);
    return point;
}

LoopPoint loop_point(const Parameters& parameters, const LockPoint& lock, int ratio)
{
    return {lock.icp, parameters.r, parameters.c1, parameters.c2, lock.kring, ratio, parameters.fref};
}

// Format a detail line from up to four numbers
std::string format(const char* pattern, double a = 0, double b = 0, double c = 0, double d = 0)
{
    char text[256];
    std::snprintf(text, sizeof text, pattern, a, b, c, d);
    return text;
}

// Controller closed around the model, with its status traced edge by edge
class Session {
public:
    Session(const Parameters& parameters, const Conditions& conditions)
        : controller_(make_verilated_controller()),
          bench_(parameters, conditions, *controller_)
    {
        bench_.loop.observe = [this](ClockEdge edge) { watch(edge); };
    }

    // Reset, then set the ratio while the start-up sequence can still take it without a second search
    // The register block leaves reset two clk_ref edges after rst_n, through its synchroniser.
    void start(int ratio)
    {
        bench_.reset(4);
        released_ = time();
        bench_.cycles(2);
        if (ratio != bench_.read(reg_ratio))
            bench_.write(reg_ratio, ratio);
        if (bench_.read(reg_ratio) != ratio)
            throw std::runtime_error("the controller did not take N = " + std::to_string(ratio));
    }

    // Run reference cycles until done() holds, checking after each one
    bool run_until(const std::function<bool()>& done, long limit)
    {
        for (long cycle = 0; cycle < limit; ++cycle) {
            if (done())
                return true;
            bench_.cycles(1);
        }
        return done();
    }

    bool locked_within(long limit)
    {
        return run_until([this] { return outputs().lock || outputs().cal_fail; }, limit) && outputs().lock;
    }

    void windows(double count) { bench_.cycles(static_cast<long>(count * window_cycles)); }
    void write(int address, int data) { bench_.write(address, data); }
    int read(int address) { return bench_.read(address); }
    double time() const { return bench_.loop.time(); }
    const ControllerOutputs& outputs() const { return bench_.outputs(); }
    Loop& loop() { return bench_.loop; }
    ClosedLoop& bench() { return bench_; }

    // Trace since the last clear
    int searches = 0;
    int highest_band_searched = -1;
    bool lock_seen = false;
    double lock_rise = never;
    double lol_rise = never;
    double cal_fail_rise = never;
    bool preset_fell_after_cal_fail = false;
    std::vector<double> search_starts;
    std::vector<double> divider_falls;
    std::vector<double> divider_rises;

    void clear_trace()
    {
        searches = 0;
        highest_band_searched = -1;
        lock_seen = false;
        lock_rise = lol_rise = cal_fail_rise = never;
        preset_fell_after_cal_fail = false;
        search_starts.clear();
        divider_falls.clear();
        divider_rises.clear();
    }

    double released() const { return released_; }

    // Write GAIN_AIM, low byte first, and read it back
    void write_gain_aim(int aim)
    {
        bench_.write(reg_gain_aim_low, aim & 0xff);
        bench_.write(reg_gain_aim_high, aim >> 8);
        if (gain_aim() != aim)
            throw std::runtime_error("the controller did not take GAIN_AIM " + std::to_string(aim));
    }

    int gain_aim() { return bench_.read(reg_gain_aim_low) | bench_.read(reg_gain_aim_high) << 8; }
    int gain_diff() { return bench_.read(reg_gain_diff_low) | bench_.read(reg_gain_diff_high) << 8; }

    // Counts of the last gain decision, taken where the slow tap is released
    GainCounts gain_counts;
    int gain_decisions = 0;

    // Phase error at the last reference edge but one, whose feedback edge has surely come
    double last_error() const
    {
        const std::vector<double>& edges = bench_.loop.reference_edges;
        double reference = edges.at(edges.size() - 2);
        double best = never;
        for (double feedback : bench_.loop.feedback_edges)
            if (std::fabs(reference - feedback) < std::fabs(best))
                best = reference - feedback;
        return best;
    }

private:
    void watch(ClockEdge edge)
    {
        const ControllerOutputs& now = bench_.outputs();
        if (now.lock && !previous_.lock && lock_rise == never)
            lock_rise = time();
        if (now.lol && !previous_.lol && lol_rise == never)
            lol_rise = time();
        if (now.cal_fail && !previous_.cal_fail && cal_fail_rise == never)
            cal_fail_rise = time();
        if (cal_fail_rise != never && !now.preset)
            preset_fell_after_cal_fail = true;
        lock_seen = lock_seen || now.lock;

        // The slow tap falls on clk_ref after the decision, or on clk_fb when the reference is lost
        if (previous_.tap_high && !now.tap_high && edge == ClockEdge::reference_rise) {
            gain_counts = controller_->gain_counts();
            ++gain_decisions;
        }
        if (now.div_en != previous_.div_en)
            (now.div_en ? divider_rises : divider_falls).push_back(time());
        previous_ = now;

        // Poll the search flag on falling clk_ref, away from register writes
        ControllerInputs& inputs = bench_.loop.inputs();
        if (edge != ClockEdge::reference_fall || inputs.reg_we || polling_)
            return;
        polling_ = true;
        int address = inputs.reg_addr;
        bool searching = bench_.read(reg_status) & status_searching;
        inputs.reg_addr = address;
        bench_.loop.evaluate_now();
        polling_ = false;
        // The band output follows the search's band register one cycle late
        if (searching && !searching_) {
            ++searches;
            search_starts.push_back(time());
        }
        if (searching && searching_)
            highest_band_searched = std::max(highest_band_searched, bench_.outputs().band);
        searching_ = searching;
    }

    std::unique_ptr<Controller> controller_;
    ClosedLoop bench_;
    ControllerOutputs previous_;
    bool searching_ = false;
    bool polling_ = false;
    double released_ = 0.0;
};

// GAIN_AIM from --gain-aim, or -1 to keep the controller's reset aim
int gain_aim(const Arguments& arguments)
{
    return arguments.has("gain-aim") ? arguments.whole("gain-aim", 1, 4095) : -1;
}

// Controller's own search from reset, to lock or cal_fail
struct SearchResult {
    bool locked = false;
    bool cal_fail = false;
    int band = 0;
    int trim = 0;
    int gain_diff = 0;
    bool gain_fail = false;
    GainCounts counts;
    double lock_time = 0.0;
};

SearchResult search(const Parameters& parameters, const Conditions& conditions, int ratio, int aim)
{
    Session session(parameters, conditions);
    session.start(ratio);
    if (aim >= 0)
        session.write_gain_aim(aim);
    session.run_until([&] { return session.outputs().lock || session.outputs().cal_fail; }, search_cycle_limit);

    SearchResult result;
    result.locked = session.outputs().lock;
    result.cal_fail = session.outputs().cal_fail;
    result.band = session.outputs().band;
    result.trim = session.outputs().trim;
    result.gain_diff = session.gain_diff();
    result.gain_fail = session.read(reg_status) & status_gain_fail;
    result.counts = session.gain_counts;
    result.lock_time = session.lock_rise - session.released();
    if (!result.locked && !result.cal_fail)
        throw std::runtime_error("N = " + std::to_string(ratio) + ": neither lock nor cal_fail within " +
                                 std::to_string(search_cycle_limit) + " reference cycles");
    if (session.gain_decisions != 1)
        throw std::runtime_error("N = " + std::to_string(ratio) + ": " + std::to_string(session.gain_decisions) +
                                 " gain decisions in one search");
    return result;
}

void print_gain(const std::string& prefix, const SearchResult& result)
{
    print(prefix + "gain_diff", result.gain_diff);
    print(prefix + "count_fast", result.counts.fast);
    print(prefix + "count_slow", result.counts.slow);
    print(prefix + "gain_fail", result.gain_fail ? 1 : 0);
}

int run_search(int argc, char** argv)
{
    Arguments arguments = parse(argc, argv, 1, {"ratio", "gain-aim"});
    Parameters parameters = read_parameters(arguments.positional[0]);
    parameters.require(loop_keys);
    int ratio = arguments.whole("ratio", 12, 16);

    std::fprintf(stderr, "lanemodel: search N = %d at %s\n", ratio, parameters.corner.c_str());
    SearchResult result = search(parameters, Conditions{}, ratio, gain_aim(arguments));
    print("band", result.band);
    print("trim", result.trim);
    print_gain("", result);
    print("cal_fail", result.cal_fail ? 1 : 0);
    if (result.cal_fail) {
        std::fprintf(stderr, "lanemodel: N = %d ended in cal_fail, so it has no lock point\n", ratio);
        return 3;
    }
    LockPoint lock = lock_point(parameters, ratio, result.band, result.trim);
    print("vctrl_lock", lock.vctrl);
    print("kring_hz_per_v", lock.kring);
    print("icp_a", lock.icp);
    print("lock_time_s", result.lock_time);
    print("search_cpu_s", cpu_seconds());
    return 0;
}

int run_step(int argc, char** argv)
{
    Arguments arguments =
        parse(argc, argv, 1, {"ratio", "band", "trim", "vctrl", "zero", "error", "cycles", "out"});
    Parameters parameters = read_parameters(arguments.positional[0]);
    parameters.require(loop_keys);
    int ratio = arguments.whole("ratio", 12, 16);
    int cycles = arguments.whole("cycles", 10, 1000000);
    double step = arguments.number("error");
    if (std::fabs(step) >= 0.5 / parameters.fref)
        throw UsageError("--error must be within half a reference period");

    // Hold the controller's outputs with the pump running
    ControllerOutputs drive;
    drive.ring_en = drive.div_en = drive.cp_en = drive.fb_rstn = true;
    drive.preset = false;
    drive.band = arguments.whole("band", 0, 7);
    drive.trim = arguments.whole("trim", 0, 7);
    drive = ratio_outputs(drive, ratio);

    // Place the first compared pair of edges at the start
    Loop loop(parameters, Conditions{});
    loop.hold(drive);
    loop.start(0.0, arguments.number("vctrl"), arguments.number("zero"));
    double reference = std::max(step, 0.0);
    loop.schedule_reference(reference);
    loop.force_feedback_edge(reference - step);

    double limit = (cycles + 2) / parameters.fref;
    bool complete = loop.run_edges(ClockEdge::reference_rise, cycles, limit) &&
                    loop.run_edges(ClockEdge::feedback_rise, cycles - loop.edges(ClockEdge::feedback_rise), limit);
    if (!complete || loop.feedback_edges.size() < static_cast<std::size_t>(cycles))
        throw std::runtime_error("the loop gave fewer than " + std::to_string(cycles) + " pairs of edges");

    // Pair the edges in order
    std::vector<double> errors;
    for (int k = 0; k < cycles; ++k)
        errors.push_back(loop.reference_edges[k] - loop.feedback_edges[k]);
    if (arguments.has("out")) {
        std::ofstream out(arguments.text("out"));
        if (!out)
            throw UsageError("cannot write " + arguments.text("out"));
        out.precision(12);
        for (int k = 0; k < cycles; ++k)
            out << k << ' ' << errors[k] << ' ' << loop.vctrl_at_reference[k] << '\n';
        if (!out)
            throw UsageError("cannot write " + arguments.text("out"));
    }

    double worst = 0.0;
    for (int k = cycles - 10; k < cycles; ++k)
        worst = std::max(worst, std::fabs(errors[k]));
    print("step_ps", errors.front() * 1e12);
    print("lock_error_ps", worst * 1e12);
    print("final_error_ps", errors.back() * 1e12);
    print("offset_ps", static_offset(parameters, drive.trim, loop.filter().vctrl) * 1e12);
    print("cpu_s", cpu_seconds());
    return 0;
}

int run_compare(int argc, char** argv)
{
    Arguments arguments = parse(argc, argv, 2, {});
    StepMismatch mismatch =
        step_mismatch(read_error_rows(arguments.positional[0]), read_error_rows(arguments.positional[1]));
    print("step_mismatch_pct", mismatch.percent);
    print("cycles", static_cast<double>(mismatch.cycles));
    return 0;
}

// Temperature of the block runs, from --temp alone
// A corner's name does not give its temperature, since a crossing runs a named corner at another temperature.
double temperature_kelvin(const Arguments& arguments)
{
    if (!arguments.has("temp"))
        throw UsageError("analyse needs --temp, the temperature of the block runs in C");
    double celsius = arguments.number("temp");
    if (celsius < spec_temp_low_c || celsius > spec_temp_high_c)
        throw UsageError("--temp " + arguments.text("temp") + " C is outside the specification's range of -40 to 125 C");
    return celsius + 273.15;
}

// Search every channel, keeping the band and trim that each locks with
struct Channel {
    int ratio;
    SearchResult search;
};

std::vector<Channel> search_channels(const Parameters& parameters, int aim)
{
    std::vector<Channel> channels;
    for (int ratio = 12; ratio <= 16; ++ratio) {
        std::fprintf(stderr, "lanemodel: search N = %d\n", ratio);
        channels.push_back({ratio, search(parameters, Conditions{}, ratio, aim)});
    }
    return channels;
}

// Print a channel's band, trim and gain count, and say so if it ended in cal_fail
bool print_channel(const Channel& channel)
{
    std::string name = "channel_" + std::to_string(channel.ratio) + "_";
    print(name + "band", channel.search.band);
    print(name + "trim", channel.search.trim);
    print_gain(name, channel.search);
    if (!channel.search.cal_fail)
        return true;
    std::fprintf(stderr, "lanemodel: N = %d ended in cal_fail; its bandwidth, margin and jitter are not given\n",
                 channel.ratio);
    print(name + "cal_fail", 1);
    return false;
}

int run_analyse(int argc, char** argv)
{
    Arguments arguments =
        parse(argc, argv, 1, {"noise", "temp", "reference-floor", "reference-flicker", "gain-aim"}, {"no-jitter"});
    Parameters parameters = read_parameters(arguments.positional[0]);
    parameters.require(loop_keys);

    // Leave out the jitter where the ring's noise was not measured
    // Its row is read at one corner only, so the other corners skip the noise runs.
    bool with_jitter = !arguments.flags.count("no-jitter");
    if (with_jitter)
        parameters.require(noise_keys);
    else if (arguments.has("noise"))
        throw UsageError("--noise needs the jitter, which --no-jitter leaves out");
    else
        parameters.require({"pushing"});
    double temp_k = temperature_kelvin(arguments);

    NoiseInputs noise;
    noise.ring_f0_hz = parameters.ring_f0;
    noise.isf_rms = parameters.ring_isf_rms;
    noise.isf_dc = parameters.ring_isf_dc;
    noise.qmax_c = parameters.ring_qmax;
    noise.nodes = parameters.ring_nodes;
    noise.in2_white = parameters.ring_in2_white;
    noise.in2_flicker = parameters.ring_in2_flicker;
    noise.pump_in2 = parameters.pump_in2;
    noise.duty = parameters.pfd_overlap * parameters.fref;
    noise.reference_floor_dbc = arguments.has("reference-floor") ? arguments.number("reference-floor") : -150.0;
    noise.reference_flicker_dbc_1khz =
        arguments.has("reference-flicker") ? arguments.number("reference-flicker") : -120.0;

    // Analyse each channel at the lock point of its own search
    bool complete = true;
    double bw_min = never, bw_max = -never, pm_min = never;
    Jitter worst{-1.0, 0.0, 0.0, 0.0, 0.0};
    LoopPoint worst_point{};
    for (const Channel& channel : search_channels(parameters, gain_aim(arguments))) {
        std::string name = "channel_" + std::to_string(channel.ratio);
        if (!print_channel(channel)) {
            complete = false;
            continue;
        }
        LockPoint lock = lock_point(parameters, channel.ratio, channel.search.band, channel.search.trim);
        LoopPoint point = loop_point(parameters, lock, channel.ratio);
        Crossover cross = crossover(point);
        print(name + "_vctrl_lock", lock.vctrl);
        print(name + "_bw_mhz", cross.fc_hz / 1e6);
        print(name + "_pm_deg", cross.pm_deg);
        bw_min = std::min(bw_min, cross.fc_hz);
        bw_max = std::max(bw_max, cross.fc_hz);
        pm_min = std::min(pm_min, cross.pm_deg);
        if (!with_jitter)
            continue;
        Jitter jitter = integrated_jitter(point, noise, jitter_low_hz, jitter_high_hz, temp_k, "");
        print(name + "_jitter_ps", jitter.total_ps);
        if (jitter.total_ps > worst.total_ps) {
            worst = jitter;
            worst_point = point;
        }
    }

    // Give the figures over every channel only when every channel locked
    print("supply_jitter_pp_ps", supply_jitter_pp_ps(parameters.pushing_hz_per_v, ripple_v, parameters.pushing_f0, ripple_hz));
    if (!complete) {
        std::fprintf(stderr, "lanemodel: not every channel locked, so the figures over all channels are not given\n");
        return 3;
    }
    print("bw_min_mhz", bw_min / 1e6);
    print("bw_max_mhz", bw_max / 1e6);
    print("pm_min_deg", pm_min);
    if (!with_jitter) {
        std::fprintf(stderr, "lanemodel: --no-jitter, so no jitter figure is given\n");
        print("analyse_cpu_s", cpu_seconds());
        return 0;
    }
    print("jitter_ps", worst.total_ps);
    print("jitter_ring_ps", worst.ring_ps);
    print("jitter_resistor_ps", worst.resistor_ps);
    print("jitter_pump_ps", worst.pump_ps);
    print("jitter_reference_ps", worst.reference_ps);
    if (arguments.has("noise"))
        integrated_jitter(worst_point, noise, jitter_low_hz, jitter_high_hz, temp_k, arguments.text("noise"));
    print("analyse_cpu_s", cpu_seconds());
    return 0;
}

int run_drift(int argc, char** argv)
{
    Arguments arguments = parse(argc, argv, 2, {"temp", "gain-aim"});
    Parameters pick = read_parameters(arguments.positional[0]);
    Parameters run = read_parameters(arguments.positional[1]);
    pick.require(loop_keys);
    run.require(loop_keys);
    if (pick.fref != run.fref)
        throw UsageError("the two parameter files give different reference frequencies");
    if (arguments.has("temp"))
        print("drift_run_temp_c", temperature_kelvin(arguments) - 273.15);

    // Keep each channel's band and trim from the picking files, and lock it on the running files
    bool complete = true;
    int misses = 0;
    int held = 0;
    double bw_min = never, bw_max = -never, pm_min = never;
    for (const Channel& channel : search_channels(pick, gain_aim(arguments))) {
        if (!print_channel(channel)) {
            complete = false;
            continue;
        }
        int ratio = channel.ratio;
        int band = channel.search.band;
        int trim = channel.search.trim;
        std::string name = "channel_" + std::to_string(ratio) + "_";
        LockPoint picked = lock_point(pick, ratio, band, trim);
        print(name + "pick_bw_mhz", crossover(loop_point(pick, picked, ratio)).fc_hz / 1e6);

        // Count a band that cannot reach the channel inside the running window as a miss
        double vctrl = never;
        try {
            vctrl = run.ring.at(band).solve(2.0 * ratio * run.fref);
        } catch (const ParameterError&) {
        }
        if (!(vctrl >= run.window_low && vctrl <= run.window_high)) {
            std::fprintf(stderr, "lanemodel: N = %d: band %d does not reach the channel inside the window of %s\n",
                         ratio, band, run.source.c_str());
            print(name + "drift_miss", 1);
            ++misses;
            continue;
        }
        LockPoint lock = lock_point(run, ratio, band, trim);
        Crossover cross = crossover(loop_point(run, lock, ratio));
        print(name + "drift_vctrl_lock", lock.vctrl);
        print(name + "drift_bw_mhz", cross.fc_hz / 1e6);
        print(name + "drift_pm_deg", cross.pm_deg);
        ++held;
        bw_min = std::min(bw_min, cross.fc_hz);
        bw_max = std::max(bw_max, cross.fc_hz);
        pm_min = std::min(pm_min, cross.pm_deg);
    }

    // Give the figures over the channels that hold only when every channel was picked
    print("drift_band_misses", misses);
    if (!complete) {
        std::fprintf(stderr, "lanemodel: not every channel locked on %s, so no drift figure is given\n",
                     pick.source.c_str());
        return 3;
    }
    if (held == 0) {
        std::fprintf(stderr, "lanemodel: no channel reaches its band's lock point on %s\n", run.source.c_str());
        return 3;
    }
    if (misses > 0)
        std::fprintf(stderr, "lanemodel: the drift figures cover the %d channels that reach their lock points\n",
                     held);
    print("drift_bw_min_mhz", bw_min / 1e6);
    print("drift_bw_max_mhz", bw_max / 1e6);
    print("drift_pm_min_deg", pm_min);
    print("drift_cpu_s", cpu_seconds());
    return 0;
}

// Logic bench

struct CaseResult {
    bool pass;
    std::string detail;
};

// Reference cycles allowed for start-up, search and lock: eight trial bands, two gain taps and sixteen windows
const long lock_limit = 10 * (window_cycles + 40) + 18 * window_cycles;

// Windows over which a drift case moves the ring and pump to the other temperature's
const double drift_windows = 16;

// Reference cycles a monitor read may take, about twice its length
const long monitor_limit = 40;

// Reference cycles from reset past the order read, after the supply wait of 64 and the divider restart of 20
const long order_read_cycles = 120;

// Controller cycles from a search's own clk_ref edge: div_en low, then the first window's start after the restart
// and the settling cycles
const long divider_off_cycles = 8;
const long first_window_cycles = 20 + 16;

// Trim by the midpoint rule: the number of midpoints between adjacent codes' cell counts below GAIN_AIM / d
int midpoint_trim(int diff, int aim)
{
    int trim = 0;
    for (int k = 0; k + 1 < static_cast<int>(pump_cells.size()); ++k)
        trim += 0.5 * (pump_cells[k] + pump_cells[k + 1]) * diff < aim;
    return trim;
}

CaseResult start_and_lock(const Parameters& parameters, int ratio)
{
    Session session(parameters, Conditions{});
    session.start(ratio);
    if (!session.locked_within(lock_limit))
        return {false, format("no lock within %.0f reference cycles (cal_fail %.0f, band %.0f)", lock_limit,
                              session.outputs().cal_fail, session.outputs().band)};
    double lock_time = session.lock_rise - session.released();
    int band = session.outputs().band;
    if (session.searches != 1)
        return {false, format("%.0f searches before lock, not one", session.searches)};

    // Hold lock for eight more windows with the order right
    session.clear_trace();
    session.windows(8);
    if (!session.outputs().lock || session.lol_rise != never)
        return {false, "lock did not hold for eight windows after it was reached"};
    if (!session.loop().i_leads_q())
        return {false, "Q leads I after the swap"};
    double error = session.last_error();
    return {true, format("band %.0f, trim %.0f, gain difference %.0f, lock %.1f us after reset", band,
                         session.outputs().trim, session.gain_diff(), lock_time * 1e6) +
                      format(", phase error %.1f ps", error * 1e12)};
}

CaseResult reference_stopped(const Parameters& parameters)
{
    // Lock, then stop the reference for 20 us
    Conditions conditions;
    Session session(parameters, conditions);
    session.start(14);
    if (!session.locked_within(lock_limit))
        return {false, "no lock before the reference stopped"};
    session.windows(1);
    double stop = session.time() + 1e-6;
    session.loop().conditions().reference_stop_from = stop;
    session.loop().conditions().reference_stop_to = stop + 20e-6;

    // Read the status 2 us into the stop and just before the reference returns
    session.clear_trace();
    session.loop().run_until(stop + 2e-6);
    bool early_lock = session.outputs().lock;
    bool early_lol = session.outputs().lol;
    double lol_delay = session.lol_rise - stop;
    session.loop().run_until(stop + 19.9e-6);
    const ControllerOutputs& late = session.outputs();
    double vctrl = session.loop().filter().vctrl;
    if (early_lock || !early_lol || late.lock || !late.lol || !late.preset)
        return {false, format("while stopped: lock %.0f, lol %.0f at 2 us; lock %.0f, lol %.0f at 19.9 us", early_lock,
                              early_lol, late.lock, late.lol) +
                           format(", preset %.0f", late.preset)};

    // Recover after the reference returns
    session.clear_trace();
    if (!session.locked_within(lock_limit))
        return {false, "no lock after the reference returned"};
    return {true, format("lol %.2f us after the stop, vctrl %.3f V at its end, lock again %.1f us after it returned",
                         lol_delay * 1e6, vctrl, (session.lock_rise - stop - 20e-6) * 1e6)};
}

CaseResult divider_limit(const Parameters& parameters)
{
    Conditions conditions;
    conditions.divider_max_hz = 1e9;
    Session session(parameters, conditions);
    session.start(12);
    bool locked = session.locked_within(lock_limit);
    int band = session.outputs().band;

    // Find the first band that reaches the channel at the preset with an ideal divider
    double target = 2.0 * 12 * parameters.fref;
    int reaching = -1;
    int above = 0;
    for (const auto& [number, ring] : parameters.ring) {
        double frequency = ring.value(parameters.preset);
        above += frequency > conditions.divider_max_hz;
        if (reaching < 0 && frequency >= target)
            reaching = number;
    }
    std::string detail = format("band %.0f kept, highest band tried %.0f, first band reaching the channel %.0f, "
                                "%.0f bands above 1 GHz at the preset",
                                band, session.highest_band_searched, reaching, above);

    // The search may try the first reaching band and keep the one below, never climb past it
    if (reaching >= 0 && session.highest_band_searched > reaching)
        return {false, "search climbed past the first band that reaches the channel: " + detail};
    if (reaching >= 0 && band != reaching && band != reaching - 1)
        return {false, "kept band is neither the first reaching band nor the one below: " + detail};
    if (!locked)
        return {false, "no lock: " + detail};
    return {true, detail};
}

CaseResult held_slow(const Parameters& parameters)
{
    Session session(parameters, Conditions{});
    session.start(14);
    if (!session.locked_within(lock_limit))
        return {false, "no lock before the ring was held slow"};
    session.windows(2);
    if (!session.outputs().lock)
        return {false, "lock did not hold before the ring was held slow"};

    // Cap the ring 1% below the channel, so the loop ends at the clamp
    double target = 2.0 * 14 * parameters.fref;
    session.loop().conditions().ring_ceiling_hz = 0.99 * target;
    double change = session.time();
    session.clear_trace();
    session.run_until([&] { return session.lol_rise != never; }, 6 * window_cycles);
    double delay = (session.lol_rise - change) * parameters.fref / window_cycles;
    if (session.lol_rise == never)
        return {false, "no lol within six windows"};
    if (delay > 4.0)
        return {false, format("lol %.2f windows after the ring was held slow, later than four", delay)};
    return {true, format("lol %.2f windows after the ring was capped at 0.99 of %.0f MHz, vctrl %.3f V", delay,
                         target / 1e6, session.loop().filter().vctrl)};
}

CaseResult channel_change(const Parameters& parameters)
{
    Session session(parameters, Conditions{});
    session.start(16);
    if (!session.locked_within(lock_limit))
        return {false, "no lock on N = 16"};
    session.windows(2);
    int old_band = session.outputs().band;
    int old_trim = session.outputs().trim;
    int old_diff = session.gain_diff();

    // Write N = 12 and watch the sequence
    session.clear_trace();
    int decisions = session.gain_decisions;
    session.write(reg_ratio, 12);
    bool cleared = session.run_until([&] { return !session.outputs().lock; }, 8);
    bool locked = session.locked_within(lock_limit);
    int band = session.outputs().band;
    int diff = session.gain_diff();
    int rule_trim = midpoint_trim(diff, session.gain_aim());
    std::string detail = format("band %.0f to %.0f, trim %.0f to %.0f, ", old_band, band, old_trim,
                                session.outputs().trim) +
                         format("gain difference %.0f to %.0f (rule trim %.0f), %.0f search", old_diff, diff,
                                rule_trim, session.searches);
    if (!cleared)
        return {false, "lock still set eight cycles after the write: " + detail};
    if (session.searches != 1 || session.gain_decisions != decisions + 1)
        return {false, "searches or gain counts after the write not one: " + detail};
    if (session.outputs().trim != rule_trim)
        return {false, "trim is not the midpoint rule's for the new gain count: " + detail};
    if (!locked || session.loop().ratio() != 12)
        return {false, "no lock on N = 12: " + detail};
    return {true, detail};
}

CaseResult out_of_range(const Parameters& parameters, int ratio, double scale, const std::string& where)
{
    Conditions conditions;
    conditions.ring_scale = scale;
    Session session(parameters, conditions);
    session.start(ratio);
    session.run_until([&] { return session.outputs().cal_fail || session.outputs().lock; }, lock_limit);

    // Watch for eight more windows that nothing restarts
    session.windows(8);
    std::string detail = format("ring scaled by %.4f, %.0f search, band %.0f held, cal_fail %.0f", scale,
                                session.searches, session.outputs().band, session.outputs().cal_fail) +
                         format(", preset %.0f", session.outputs().preset);
    if (session.lock_seen)
        return {false, "lock was asserted " + where + ": " + detail};
    if (session.searches != 1)
        return {false, "searches not one: " + detail};
    if (!session.outputs().cal_fail)
        return {false, "no cal_fail: " + detail};
    if (!session.outputs().preset || session.preset_fell_after_cal_fail)
        return {false, "preset not held after cal_fail: " + detail};
    return {true, detail};
}

CaseResult divider_bias(const Parameters& parameters)
{
    Session session(parameters, Conditions{});
    session.start(14);
    session.bench().cycles(order_read_cycles);
    int before = session.outputs().divbias;

    // Override to 6, then clear the override
    session.write(reg_divbias_set, 6);
    session.write(reg_ctrl, ctrl_divbias_override);
    session.bench().cycles(2);
    int overridden = session.outputs().divbias;
    session.write(reg_ctrl, 0);
    session.bench().cycles(2);
    int restored = session.outputs().divbias;
    std::string detail = format("divbias %.0f, %.0f with the override to 6, %.0f after it", before, overridden, restored);
    bool pass = before == 4 && overridden == 6 && restored == 4;
    return {pass, detail};
}

CaseResult monitor_read(const Parameters& parameters, double error_deg, double pulse_error_deg)
{
    Conditions conditions;
    conditions.quadrature_error_deg = error_deg;
    conditions.xor_pulse_error_deg = pulse_error_deg;
    Session session(parameters, conditions);
    session.start(14);
    if (!session.locked_within(lock_limit))
        return {false, "no lock before the read"};

    // Start a read and count the cycles until done
    session.write(reg_monitor, 1);
    int polls = 0;
    bool done = session.run_until(
        [&] {
            ++polls;
            return (session.read(reg_monitor) & 0x80) != 0;
        },
        monitor_limit);

    // Decode the signed difference, two codes a degree
    int result = session.read(reg_monitor) & 0x3f;
    if (result & 0x20)
        result -= 0x40;
    double reading = result / 2.0;
    std::string detail = format("result %+.0f, reading %+.1f deg for %+.0f deg", result, reading, error_deg) +
                         format(" with %+.0f deg of pulse-width error, done %.0f cycles after the write",
                                pulse_error_deg, polls - 1);
    if (!done)
        return {false, format("no done within %.0f reference cycles", monitor_limit)};
    return {std::fabs(reading - error_deg) <= 1.0, detail};
}

CaseResult reversed_order(const Parameters& parameters)
{
    Conditions conditions;
    conditions.ring_reversed = true;
    Session session(parameters, conditions);
    session.start(14);
    session.bench().cycles(order_read_cycles);
    int status = session.read(reg_status);
    std::string detail = format("qswap %.0f, STATUS qorder %.0f, I leads Q %.0f", session.outputs().qswap,
                                (status & status_qorder) != 0, session.loop().i_leads_q());
    return {session.outputs().qswap && session.loop().i_leads_q(), detail};
}

CaseResult swap_override(const Parameters& parameters)
{
    Session session(parameters, Conditions{});
    session.start(14);
    session.bench().cycles(order_read_cycles);
    bool latched = session.outputs().qswap;

    // Force the swap on, then off, then release the override
    session.write(reg_ctrl, ctrl_swap_override | ctrl_swap_value);
    session.bench().cycles(2);
    bool forced_on = session.outputs().qswap;
    session.write(reg_ctrl, ctrl_swap_override);
    session.bench().cycles(2);
    bool forced_off = session.outputs().qswap;
    session.write(reg_ctrl, 0);
    session.bench().cycles(2);
    bool released = session.outputs().qswap;
    std::string detail = format("qswap %.0f latched, %.0f forced on, %.0f forced off", latched, forced_on, forced_off) +
                         format(", %.0f released", released);
    return {!latched && forced_on && !forced_off && !released, detail};
}

// Check the divider restart at the start of every search in the trace
// Each search holds div_en low from its own clk_ref edge (or since reset) for eight cycles or more, sees no
// feedback edge until div_en rises, and has feedback edges again before its first window opens. The search flag is
// polled at the falling edge one cycle after the search's edge, where STATUS shows it.
CaseResult check_restarts(Session& session, const Parameters& parameters, double since, std::size_t expected)
{
    double period = 1.0 / parameters.fref;
    const std::vector<double>& feedback = session.loop().feedback_edges;
    double shortest_off = never;
    double least_lead = never;
    for (double start : session.search_starts) {
        double edge = start - 1.5 * period;
        std::string when = format("search at %.2f us", edge * 1e6);

        // Find where div_en last fell, and its next rise
        double fall = since;
        for (double time : session.divider_falls)
            if (time <= start)
                fall = time;
        double rise = never;
        for (double time : session.divider_rises)
            if (time > fall && rise == never)
                rise = time;
        if (fall < edge - 1e-9 && fall != since)
            return {false, when + format(": div_en fell %.2f us before the search, not at its edge", (edge - fall) * 1e6)};
        if (rise <= start)
            return {false, when + ": div_en was high when the search began"};
        if (rise == never)
            return {false, when + ": div_en never rose again"};

        // Check the time off and the feedback edges around the rise
        double off = rise - std::max(fall, edge);
        if (off < divider_off_cycles * period - 1e-9)
            return {false, when + format(": div_en low for %.0f ns only", off * 1e9)};
        auto after = std::upper_bound(feedback.begin(), feedback.end(), rise);
        auto during = std::upper_bound(feedback.begin(), feedback.end(), edge + 1e-12);
        if (during != after)
            return {false, when + format(": %.0f feedback edges while div_en was low", static_cast<double>(after - during))};
        if (after == feedback.end())
            return {false, when + ": no feedback edge after div_en rose"};
        double lead = edge + first_window_cycles * period - *after;
        if (lead <= 0.0)
            return {false, when + format(": first feedback edge %.0f ns after the first window opened", -lead * 1e9)};
        shortest_off = std::min(shortest_off, off);
        least_lead = std::min(least_lead, lead);
    }
    if (session.search_starts.size() != expected)
        return {false, format("%.0f searches, not %.0f", session.search_starts.size(), expected)};
    if (session.divider_rises.size() != expected)
        return {false, format("div_en rose %.0f times for %.0f searches", session.divider_rises.size(), expected)};
    return {true, format("div_en low for %.0f ns or more, feedback back %.2f us or more before the first window",
                         shortest_off * 1e9, least_lead * 1e6)};
}

CaseResult restart_every_search(const Parameters& parameters)
{
    // Lock from reset, then after a restart write
    Session session(parameters, Conditions{});
    session.start(14);
    if (!session.locked_within(lock_limit))
        return {false, "no lock after the first search"};
    session.windows(2);
    session.write(reg_ctrl, ctrl_restart);
    session.run_until([&] { return session.searches == 2; }, 8);
    if (!session.locked_within(lock_limit) || session.searches != 2)
        return {false, format("no lock after the restart write (%.0f searches)", session.searches)};
    session.windows(2);

    // Cap the ring 1% slow until lol rises, then free it for the relock
    double target = 2.0 * 14 * parameters.fref;
    session.loop().conditions().ring_ceiling_hz = 0.99 * target;
    session.run_until([&] { return session.lol_rise != never; }, 6 * window_cycles);
    session.loop().conditions().ring_ceiling_hz = never;
    if (session.lol_rise == never)
        return {false, "no lol with the ring capped 1% slow"};
    if (!session.locked_within(lock_limit))
        return {false, "no lock after the loss of lock"};

    CaseResult restarts = check_restarts(session, parameters, session.released(), 3);
    return {restarts.pass, "first search, restart write and relock after lol: " + restarts.detail};
}

CaseResult divider_stopped_in_lock(const Parameters& parameters)
{
    Session session(parameters, Conditions{});
    session.start(14);
    if (!session.locked_within(lock_limit))
        return {false, "no lock before the divider stopped"};
    session.windows(2);
    int band = session.outputs().band;

    // Stop the divider in lock and wait for the relock
    double stop = session.time() + 1e-6;
    session.loop().conditions().divider_stop_at = stop;
    session.clear_trace();
    session.run_until([&] { return session.searches == 1; }, 4 * window_cycles);
    bool locked = session.locked_within(lock_limit);
    double lol_delay = (session.lol_rise - stop) * parameters.fref / window_cycles;
    CaseResult restarts = check_restarts(session, parameters, stop, 1);
    const std::vector<double>& feedback = session.loop().feedback_edges;
    double search = session.search_starts.empty() ? never : session.search_starts.front();
    long stray = std::upper_bound(feedback.begin(), feedback.end(), search) -
                 std::upper_bound(feedback.begin(), feedback.end(), stop);
    std::string detail = format("lol %.2f windows after the stop, band %.0f to %.0f, ", lol_delay, band,
                                session.outputs().band) +
                         restarts.detail;
    if (session.lol_rise == never)
        return {false, "no lol after the divider stopped: " + detail};
    if (stray != 0)
        return {false, format("%.0f feedback edges between the stop and the search: ", stray) + detail};
    if (!restarts.pass)
        return {false, detail};
    if (!locked || session.outputs().band != band)
        return {false, "no lock on the same band after the restart: " + detail};
    return {true, detail};
}

CaseResult divider_stopped_mid_search(const Parameters& parameters)
{
    // Find the band that an undisturbed search keeps
    Session reference(parameters, Conditions{});
    reference.start(14);
    if (!reference.locked_within(lock_limit))
        return {false, "no lock without the stop"};
    int band = reference.outputs().band;

    // Stop the divider 30 us after reset, in the third trial band
    Session session(parameters, Conditions{});
    session.start(14);
    double stop = session.released() + 30e-6;
    session.loop().conditions().divider_stop_at = stop;
    session.run_until([&] { return session.outputs().lock || session.outputs().cal_fail; }, lock_limit);
    bool failed = session.outputs().cal_fail && !session.lock_seen;
    auto after = std::upper_bound(session.loop().feedback_edges.begin(), session.loop().feedback_edges.end(), stop);
    bool silent = after == session.loop().feedback_edges.end();

    // Write restart, whose search starts the divider again
    session.clear_trace();
    double write = session.time();
    session.write(reg_ctrl, ctrl_restart);
    session.run_until([&] { return session.searches == 1; }, 8);
    bool locked = session.locked_within(lock_limit);
    CaseResult restarts = check_restarts(session, parameters, write, 1);
    std::string detail = format("first search ended in cal_fail %.0f with no feedback edge after the stop %.0f, "
                                "band %.0f after the restart write (undisturbed %.0f), ",
                                failed, silent, session.outputs().band, band) +
                         restarts.detail;
    if (!failed || !silent)
        return {false, "the stopped divider went unnoticed: " + detail};
    if (!restarts.pass)
        return {false, detail};
    if (!locked || session.outputs().band != band)
        return {false, "no lock on the undisturbed band after the restart: " + detail};
    return {true, detail};
}

CaseResult gain_between_codes(const Parameters& parameters)
{
    // Lock at the reset aim and check its trim
    Session first(parameters, Conditions{});
    first.start(14);
    if (!first.locked_within(lock_limit))
        return {false, "no lock at the reset aim"};
    int diff = first.gain_diff();
    int aim = first.gain_aim();
    int trim = first.outputs().trim;
    std::string detail = format("gain difference %.0f, aim %.0f, trim %.0f (rule %.0f)", diff, aim, trim,
                                midpoint_trim(diff, aim));
    if (trim != midpoint_trim(diff, aim) || first.read(reg_status) & status_gain_fail)
        return {false, "the trim at the reset aim is not the midpoint rule's: " + detail};

    // Put the aim one count either side of the threshold between this code and the one below
    // The aim at the threshold itself (midpoint times d) keeps the lower code, and one count more takes the upper.
    int lower = std::max(trim, 1) - 1;
    int below = (pump_cells[lower] + pump_cells[lower + 1]) * diff / 2;
    int taken[2];
    for (int side = 0; side < 2; ++side) {
        Session session(parameters, Conditions{});
        session.start(14);
        session.write_gain_aim(below + side);
        if (!session.locked_within(lock_limit))
            return {false, format("no lock with the aim at %.0f: ", below + side) + detail};
        if (session.gain_diff() != diff)
            return {false, format("gain difference %.0f with the aim at %.0f: ", session.gain_diff(), below + side) +
                               detail};
        taken[side] = session.outputs().trim;
    }
    detail += format(", aims %.0f and %.0f about the threshold of codes %.0f and %.0f", below, below + 1, lower,
                     lower + 1) +
              format(" give trims %.0f and %.0f", taken[0], taken[1]);
    return {taken[0] == lower && taken[1] == lower + 1, detail};
}

CaseResult gain_count_fails(const Parameters& parameters)
{
    // Stop the feedback while the slow tap is held, with TRIM_SET away from its reset value
    Conditions conditions;
    conditions.no_feedback_at_slow_tap = true;
    Session session(parameters, conditions);
    session.start(14);
    session.write(reg_trim_set, 2);
    bool locked = session.locked_within(lock_limit);
    bool failed = session.read(reg_status) & status_gain_fail;
    std::string detail = format("counts %.0f fast, %.0f slow, gain_fail %.0f, trim %.0f", session.gain_counts.fast,
                                session.gain_counts.slow, failed, session.outputs().trim) +
                         format(", lock %.0f after %.0f search", locked, session.searches);

    // The loop must still lock on TRIM_SET
    if (!failed || session.gain_counts.slow != 0)
        return {false, "the failed gain count went unnoticed: " + detail};
    if (session.outputs().trim != 2)
        return {false, "trim is not TRIM_SET: " + detail};
    if (!locked || session.searches != 1)
        return {false, "no lock on TRIM_SET after one search: " + detail};
    return {true, detail};
}

CaseResult drift_after_lock(const Parameters& parameters, const Parameters& other, double drift_windows)
{
    Session session(parameters, Conditions{});
    session.start(14);
    if (!session.locked_within(lock_limit))
        return {false, "no lock before the drift"};
    session.windows(2);
    int band = session.outputs().band;
    int trim = session.outputs().trim;
    double vctrl = session.loop().filter().vctrl;

    // Move the ring and pump to the other file's over the drift, then hold them there
    session.clear_trace();
    Conditions& conditions = session.loop().conditions();
    conditions.drift_to = &other;
    conditions.drift_from = session.time();
    conditions.drift_until = session.time() + drift_windows * window_cycles / parameters.fref;
    session.windows(drift_windows + 8);
    std::string detail = format("band %.0f, trim %.0f, vctrl %.3f to %.3f V", band, trim, vctrl,
                                session.loop().filter().vctrl) +
                         format(" over %.0f windows to ", drift_windows) + other.corner +
                         format(", %.0f search, lock %.0f", session.searches, session.outputs().lock);
    if (session.lol_rise != never || !session.outputs().lock)
        return {false, "lock did not hold through the drift: " + detail};
    if (session.searches != 0 || session.outputs().band != band || session.outputs().trim != trim)
        return {false, "the controller searched again: " + detail};
    return {true, detail};
}

CaseResult gain_diff_readable(const Parameters& parameters)
{
    Session session(parameters, Conditions{});
    session.start(14);
    if (!session.locked_within(lock_limit))
        return {false, "no lock"};
    int diff = session.gain_diff();
    int counted = session.gain_counts.fast - session.gain_counts.slow;

    // Write both read-only registers, then move the aim and bring it back
    session.write(reg_gain_diff_low, ~diff & 0xff);
    session.write(reg_gain_diff_high, ~diff >> 8 & 0x0f);
    int kept = session.gain_diff();
    int aim = session.gain_aim();
    session.write_gain_aim(4095 - aim);
    int moved = session.gain_aim();
    session.write_gain_aim(aim);
    std::string detail = format("GAIN_DIFF %.0f, counts %.0f fast and %.0f slow, %.0f after writes to it", diff,
                                session.gain_counts.fast, session.gain_counts.slow, kept) +
                         format(", GAIN_AIM %.0f, %.0f after a write", aim, moved);
    return {diff == counted && kept == diff && moved == 4095 - aim && session.outputs().lock, detail};
}

int run_logic(int argc, char** argv)
{
    Arguments arguments = parse(argc, argv, 1, {});
    std::string folder = arguments.positional[0];
    Parameters typical = read_parameters(folder + "/typical.params");
    Parameters fast = read_parameters(folder + "/fast.params");
    Parameters hot = read_parameters(folder + "/typical_hot.params");
    typical.require(loop_keys);
    fast.require(loop_keys);
    hot.require(loop_keys);

    // Scale factors that put band 7 at its fast clamp below N = 16, and band 0 at its slow clamp above N = 12
    double top = typical.ring.at(7).value(typical.clamp_low);
    double bottom = typical.ring.at(0).value(typical.clamp_high);
    double highest = 2.0 * 16 * typical.fref;
    double lowest = 2.0 * 12 * typical.fref;

    std::vector<std::pair<std::string, std::function<CaseResult()>>> cases;
    for (int ratio = 12; ratio <= 16; ++ratio)
        cases.emplace_back("start_lock_n" + std::to_string(ratio), [&, ratio] { return start_and_lock(typical, ratio); });
    cases.emplace_back("reference_stopped_20us", [&] { return reference_stopped(typical); });
    cases.emplace_back("fast_n12_divider_drops_edges_above_1ghz", [&] { return divider_limit(fast); });
    cases.emplace_back("ring_capped_1pct_slow_n14", [&] { return held_slow(typical); });
    cases.emplace_back("channel_change_n16_to_n12", [&] { return channel_change(typical); });
    cases.emplace_back("ring_scaled_n16_1pct_beyond_band7",
                       [&] { return out_of_range(typical, 16, highest / (1.01 * top), "beyond band 7"); });
    cases.emplace_back("ring_scaled_n16_10pct_beyond_band7",
                       [&] { return out_of_range(typical, 16, highest / (1.10 * top), "beyond band 7"); });
    cases.emplace_back("ring_scaled_n12_1pct_below_band0",
                       [&] { return out_of_range(typical, 12, 1.01 * lowest / bottom, "below band 0"); });
    cases.emplace_back("ring_scaled_n12_10pct_below_band0",
                       [&] { return out_of_range(typical, 12, 1.10 * lowest / bottom, "below band 0"); });
    cases.emplace_back("divider_bias_override", [&] { return divider_bias(typical); });
    cases.emplace_back("monitor_read_minus8_deg", [&] { return monitor_read(typical, -8.0, 0.0); });
    cases.emplace_back("monitor_read_0_deg", [&] { return monitor_read(typical, 0.0, 0.0); });
    cases.emplace_back("monitor_read_plus8_deg", [&] { return monitor_read(typical, 8.0, 0.0); });
    cases.emplace_back("monitor_read_plus6_deg_pulse_width_plus3_deg",
                       [&] { return monitor_read(typical, 6.0, 3.0); });
    cases.emplace_back("ring_order_reversed", [&] { return reversed_order(typical); });
    cases.emplace_back("swap_override", [&] { return swap_override(typical); });
    cases.emplace_back("divider_restart_every_search", [&] { return restart_every_search(typical); });
    cases.emplace_back("divider_stopped_in_lock_relocks", [&] { return divider_stopped_in_lock(typical); });
    cases.emplace_back("divider_stopped_mid_search_restart_write", [&] { return divider_stopped_mid_search(typical); });
    cases.emplace_back("gain_between_code_thresholds_n14", [&] { return gain_between_codes(typical); });
    cases.emplace_back("gain_count_fails_no_feedback_at_slow_tap", [&] { return gain_count_fails(typical); });
    cases.emplace_back("drift_in_lock_to_125c_n14", [&] { return drift_after_lock(typical, hot, drift_windows); });
    cases.emplace_back("drift_in_lock_from_125c_n14", [&] { return drift_after_lock(hot, typical, drift_windows); });
    cases.emplace_back("gain_diff_readable", [&] { return gain_diff_readable(typical); });

    // Run every case, a crash or a thrown error counting as a miss
    int failures = 0;
    for (const auto& [name, body] : cases) {
        CaseResult result{false, ""};
        try {
            result = body();
        } catch (const std::exception& error) {
            result = {false, std::string("error: ") + error.what()};
        }
        if (!result.pass)
            ++failures;
        std::printf("case %s: %s %s\n", name.c_str(), result.pass ? "pass" : "MISS", result.detail.c_str());
        std::fflush(stdout);
    }
    print("failures", failures);
    print("cases", static_cast<double>(cases.size()));
    print("logic_cpu_s", cpu_seconds());
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc < 2) {
        std::cerr << usage;
        return 2;
    }
    std::string command = argv[1];
    try {
        if (command == "search")
            return run_search(argc, argv);
        if (command == "step")
            return run_step(argc, argv);
        if (command == "compare")
            return run_compare(argc, argv);
        if (command == "analyse")
            return run_analyse(argc, argv);
        if (command == "drift")
            return run_drift(argc, argv);
        if (command == "logic")
            return run_logic(argc, argv);
        std::cerr << "lanemodel: unknown subcommand " << command << "\n" << usage;
        return 2;
    } catch (const UsageError& error) {
        std::cerr << "lanemodel: " << error.what() << "\n" << usage;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "lanemodel: " << error.what() << "\n";
        return 1;
    }
}
