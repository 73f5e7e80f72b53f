// Lane clock measurement command
#include "measure.hpp"
#include "ringfit.hpp"
#include "text.hpp"
#include "tuning.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <set>
#include <sstream>

using namespace measure;

namespace {

const char* usage =
    "usage: lanemeasure freq FILE COLUMN [--threshold V] [--from T] [--to T]\n"
    "       lanemeasure edges FILE COLUMN [--threshold V] [--falling] [--from T] [--to T]\n"
    "       lanemeasure phase FILE REF FB [--threshold V] [--from T] [--to T] [--last K]\n"
    "       lanemeasure cycles FILE REF FB --sample COLUMN --out ROWS [--before T] [--threshold V] [--from T] [--to T]\n"
    "       lanemeasure sign_errors FILE REF COLUMN --rises T0:T1 [--falls T0:T1] --before T --after T [--threshold V]\n"
    "       lanemeasure sign_errors FILE REF COLUMN --feedback FB --from T --to T --before T --after T --dead T\n"
    "                               [--threshold V]\n"
    "       lanemeasure spur FILE COLUMN --carrier F0 --offset FOFF [--from T] [--to T]\n"
    "       lanemeasure power FILE --supply VCOL:ICOL [--supply VCOL:ICOL ...] [--from T] [--to T]\n"
    "       lanemeasure quadrature FILE FIRST SECOND [--threshold V] [--falling] [--from T] [--to T]\n"
    "       lanemeasure duty FILE COLUMN [--threshold V] [--from T] [--to T]\n"
    "       lanemeasure tie FILE COLUMN [--threshold V] [--from T] [--to T] [--tone F] [--against FILE]\n"
    "       lanemeasure iqcases TABLE\n"
    "       lanemeasure searchband TABLE --target F\n"
    "       lanemeasure frames FILE CLK FB [--threshold V] [--from T] [--to T]\n"
    "       lanemeasure ratio_errors FILE CLK FB --expect N [--then M --at T] [--threshold V] [--from T] [--to T]\n"
    "       lanemeasure pickband TABLE --target F --preset V\n"
    "       lanemeasure plateaus FILE SCHEDULE --ring COLUMN --output COLUMN --vctrl COLUMN --threshold V --out TABLE\n"
    "       lanemeasure reach TABLE --low V --high V --preset V [--cold TABLE] [--hot TABLE] [--pick-only]\n"
    "       lanemeasure kring TABLE [--at V]\n"
    "       lanemeasure ring_plateaus FILE SCHEDULE --ring COLUMN --vctrl COLUMN --threshold V --out TABLE [--step T]\n"
    "       lanemeasure ring_isf FILE KICKS --ring COLUMN --held COLUMN,... --threshold V --period T --prefix PREFIX\n"
    "       lanemeasure ring_held LEVELS LOG --out TABLE\n"
    "       lanemeasure ring_noise SUMMARY HELD --period T --nodes N --out RECORDS\n"
    "       lanemeasure ring_pushing FILE COLUMN --threshold V --from T [--to T] --middle T --tone F --step T\n"
    "       lanemeasure coverage TABLE --divide D\n"
    "       lanemeasure swing FILE COLUMN [--common COLUMN] [--from T] [--to T]\n"
    "       lanemeasure swing_plateaus FILE SCHEDULE --ring COLUMN [--quad COLUMN] [--common COLUMN] --vctrl COLUMN\n"
    "                                  --out TABLE\n"
    "       lanemeasure divides FILE --output COLUMN --divider COLUMN --threshold V --drive F --from T --to T\n"
    "       lanemeasure margin POINTS SENSITIVITY --low F --high F\n"
    "       lanemeasure drive FILE COLUMN [--common COLUMN] [--current COLUMN] --resistance R --capacitance C\n"
    "                         [--from T] [--to T]\n";

// Number of an option's value
// Unlike a number in a file, a value that underflows is taken as it comes.
double option_number(const std::string& option, const std::string& value)
{
    char* end = nullptr;
    double result = std::strtod(value.c_str(), &end);
    if (value.empty() || *end != '\0' || !std::isfinite(result))
        throw MeasureError("--" + option + ": not a number: '" + value + "'");
    return result;
}

// Whether an option is on the command line, to choose between two forms of a subcommand
bool has_option(int argc, char** argv, const std::string& name)
{
    for (int index = 2; index < argc; ++index)
        if (name == argv[index])
            return true;
    return false;
}

struct Arguments {
    std::vector<std::string> positional;
    std::multimap<std::string, std::string> options;
    std::set<std::string> flags;

    bool has(const std::string& name) const { return options.count(name) > 0; }

    std::string text(const std::string& name) const
    {
        auto found = options.find(name);
        if (found == options.end())
            throw MeasureError("missing --" + name);
        return found->second;
    }

    double number(const std::string& name) const { return option_number(name, text(name)); }

    int whole(const std::string& name) const
    {
        double value = number(name);
        if (value != std::floor(value) || std::fabs(value) > 1e9)
            throw MeasureError("--" + name + ": not a whole number");
        return static_cast<int>(value);
    }

    Window window() const
    {
        Window result;
        if (has("from"))
            result.from = number("from");
        if (has("to"))
            result.to = number("to");
        return result;
    }
};

// Split the command line into positionals, valued options and flags
Arguments parse(int argc, char** argv, std::size_t positional_count, const std::set<std::string>& valued,
                const std::set<std::string>& flags)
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
        } else if (valued.count(name)) {
            if (i + 1 >= argc)
                throw MeasureError(word + " needs a value");
            arguments.options.emplace(name, argv[++i]);
        } else {
            throw MeasureError("unknown option " + word);
        }
    }
    if (arguments.positional.size() != positional_count)
        throw MeasureError("expected " + std::to_string(positional_count) + " arguments after the subcommand");
    const std::set<std::string> repeatable{"supply", "rises", "falls"};
    for (const auto& [name, value] : arguments.options)
        if (!repeatable.count(name) && arguments.options.count(name) > 1)
            throw MeasureError("--" + name + " given twice");
    return arguments;
}

void print(const std::string& name, double value)
{
    std::printf("%s = %.10g\n", name.c_str(), value);
}

// Find the edges of one column, with the midpoint threshold unless one is given
std::vector<double> column_edges(const Waveform& waveform, const std::string& name, const Arguments& arguments,
                                 bool rising)
{
    const std::vector<double>& values = waveform.column(name);
    Window window = arguments.window();
    double threshold = arguments.has("threshold") ? arguments.number("threshold")
                                                  : midpoint_threshold(waveform.time(), values, window);
    return crossings(waveform.time(), values, threshold, rising, window);
}

// Read a window of expected sign given as FROM:TO
SignWindow sign_window(const std::string& option, const std::string& text, int sign)
{
    std::size_t colon = text.find(':');
    if (colon == std::string::npos)
        throw MeasureError("--" + option + " needs FROM:TO, got '" + text + "'");
    return {option_number(option, text.substr(0, colon)), option_number(option, text.substr(colon + 1)), sign};
}

// Rising and falling crossings of one column at a given threshold
std::pair<std::vector<double>, std::vector<double>> both_crossings(const Waveform& waveform, const std::string& name,
                                                                   double threshold, const Window& window)
{
    const std::vector<double>& values = waveform.column(name);
    return {crossings(waveform.time(), values, threshold, true, window),
            crossings(waveform.time(), values, threshold, false, window)};
}

// Write a whole file, failing where the write does not complete
void write_output(const std::string& path, const std::string& text)
{
    std::ofstream out(path);
    out << text;
    out.close();
    if (!out)
        throw MeasureError("cannot write " + path);
}

// Print whether a channel was reached and where
void print_reach(const std::string& prefix, const tuning::Reach& reach)
{
    std::printf("%sreached = %d\n", prefix.c_str(), reach.reached ? 1 : 0);
    if (reach.reached)
        print(prefix + "vctrl", reach.vctrl);
}

// Print the count of channels missed and the least margin of those reached
void print_misses(const std::string& name, const std::vector<tuning::Reach>& reaches)
{
    int misses = 0;
    for (const tuning::Reach& reach : reaches)
        misses += !reach.reached;
    std::printf("%s_misses = %d\n", name.c_str(), misses);
    double margin = tuning::least_margin(reaches);
    if (!std::isnan(margin))
        print(name + "_margin_mv", margin * 1e3);
}

std::vector<Frame> column_frames(const Waveform& waveform, const Arguments& arguments)
{
    std::vector<double> clock = column_edges(waveform, arguments.positional[1], arguments, true);
    std::vector<double> feedback = column_edges(waveform, arguments.positional[2], arguments, true);
    return frames(clock, feedback);
}

int run(int argc, char** argv)
{
    if (argc < 2)
        throw MeasureError(std::string("no subcommand\n") + usage);
    std::string command = argv[1];
    const std::set<std::string> window_options{"threshold", "from", "to"};

    if (command == "frames") {
        Arguments arguments = parse(argc, argv, 3, window_options, {});
        Waveform waveform = read_wrdata(arguments.positional[0]);
        std::vector<Frame> result = column_frames(waveform, arguments);
        for (const Frame& frame : result)
            std::printf("%d\n", frame.length);
        std::printf("frames = %zu\n", result.size());
        return 0;
    }

    if (command == "ratio_errors") {
        Arguments arguments = parse(argc, argv, 3, {"threshold", "from", "to", "expect", "then", "at"}, {});
        if (arguments.has("then") != arguments.has("at"))
            throw MeasureError("--then and --at go together");
        Waveform waveform = read_wrdata(arguments.positional[0]);
        std::vector<Frame> result = column_frames(waveform, arguments);
        int errors = arguments.has("then")
                         ? ratio_errors(result, arguments.whole("expect"), arguments.whole("then"),
                                        arguments.number("at"))
                         : ratio_errors(result, arguments.whole("expect"));
        std::printf("ratio_errors = %d\n", errors);
        std::printf("frames = %zu\n", result.size());
        return 0;
    }

    if (command == "freq") {
        Arguments arguments = parse(argc, argv, 2, window_options, {});
        Waveform waveform = read_wrdata(arguments.positional[0]);
        print("freq_hz", mean_frequency(column_edges(waveform, arguments.positional[1], arguments, true)));
        return 0;
    }

    if (command == "edges") {
        Arguments arguments = parse(argc, argv, 2, window_options, {"falling"});
        Waveform waveform = read_wrdata(arguments.positional[0]);
        std::vector<double> edges =
            column_edges(waveform, arguments.positional[1], arguments, !arguments.flags.count("falling"));
        if (edges.empty())
            throw MeasureError("no edges in the window");
        for (double edge : edges)
            std::printf("%.15g\n", edge);
        return 0;
    }

    if (command == "phase") {
        Arguments arguments = parse(argc, argv, 3, {"threshold", "from", "to", "last"}, {});
        Waveform waveform = read_wrdata(arguments.positional[0]);
        std::vector<double> reference = column_edges(waveform, arguments.positional[1], arguments, true);
        std::vector<double> feedback = column_edges(waveform, arguments.positional[2], arguments, true);
        int last = arguments.has("last") ? arguments.whole("last") : 10;
        if (last < 1)
            throw MeasureError("--last must be at least 1");
        PhaseSummary summary = summarize_phase(phase_errors(reference, feedback), last);
        print("first_ps", summary.first_ps);
        print("last_ps", summary.last_ps);
        print("max_abs_last_ps", summary.max_abs_last_ps);
        std::printf("pairs = %zu\n", summary.pairs);
        return 0;
    }

    if (command == "cycles") {
        Arguments arguments =
            parse(argc, argv, 3, {"threshold", "from", "to", "sample", "out", "before"}, {});
        Waveform waveform = read_wrdata(arguments.positional[0]);
        std::vector<double> reference = column_edges(waveform, arguments.positional[1], arguments, true);
        std::vector<double> feedback = column_edges(waveform, arguments.positional[2], arguments, true);
        double before = arguments.has("before") ? arguments.number("before") : 0.0;
        std::vector<Cycle> result =
            cycle_errors(reference, feedback, waveform.time(), waveform.column(arguments.text("sample")), before);

        // Write every row before printing the count, so a failed write prints nothing
        std::ostringstream rows;
        rows.precision(12);
        for (std::size_t k = 0; k < result.size(); ++k)
            rows << k << ' ' << result[k].error << ' ' << result[k].value << '\n';
        write_output(arguments.text("out"), rows.str());
        std::printf("cycles = %zu\n", result.size());
        return 0;
    }

    if (command == "sign_errors" && has_option(argc, argv, "--feedback")) {
        Arguments arguments = parse(argc, argv, 3, {"threshold", "feedback", "from", "to", "before", "after", "dead"}, {});
        Waveform waveform = read_wrdata(arguments.positional[0]);
        Arguments edges_only = arguments;
        edges_only.options.erase("from");
        edges_only.options.erase("to");
        std::vector<double> reference = column_edges(waveform, arguments.positional[1], edges_only, true);
        std::vector<double> feedback = column_edges(waveform, arguments.text("feedback"), edges_only, true);
        PhaseSignCheck check = sign_errors_by_phase(reference, feedback, waveform.time(),
                                                    waveform.column(arguments.positional[2]), arguments.number("from"),
                                                    arguments.number("to"), arguments.number("before"),
                                                    arguments.number("after"), arguments.number("dead"));
        std::printf("sign_errors = %d\n", check.errors);
        std::printf("cycles = %d\n", check.cycles);
        std::printf("unjudged = %d\n", check.unjudged);
        print("least_move_mv", check.least_move * 1e3);
        return 0;
    }

    if (command == "sign_errors") {
        Arguments arguments = parse(argc, argv, 3, {"threshold", "rises", "falls", "before", "after"}, {});
        if (!arguments.has("rises") && !arguments.has("falls"))
            throw MeasureError("give --rises or --falls");
        std::vector<SignWindow> windows;
        for (const auto& [option, sign] : {std::pair<std::string, int>{"rises", 1}, {"falls", -1}}) {
            auto [first, stop] = arguments.options.equal_range(option);
            for (auto entry = first; entry != stop; ++entry)
                windows.push_back(sign_window(option, entry->second, sign));
        }
        Waveform waveform = read_wrdata(arguments.positional[0]);
        std::vector<double> reference = column_edges(waveform, arguments.positional[1], arguments, true);
        SignCheck check = sign_errors(reference, waveform.time(), waveform.column(arguments.positional[2]), windows,
                                      arguments.number("before"), arguments.number("after"));
        std::printf("sign_errors = %d\n", check.errors);
        std::printf("cycles = %d\n", check.cycles);
        print("least_move_mv", check.least_move * 1e3);
        return 0;
    }

    if (command == "spur") {
        Arguments arguments = parse(argc, argv, 2, {"from", "to", "carrier", "offset"}, {});
        Waveform waveform = read_wrdata(arguments.positional[0]);
        Spur result = spur(waveform.time(), waveform.column(arguments.positional[1]), arguments.number("carrier"),
                           arguments.number("offset"), arguments.window());
        print("spur_dbc", result.spur_dbc);
        print("carrier_dbv", result.carrier_dbv);
        print("lower_dbc", result.lower_dbc);
        print("upper_dbc", result.upper_dbc);
        return 0;
    }

    if (command == "power") {
        Arguments arguments = parse(argc, argv, 1, {"from", "to", "supply"}, {});
        if (!arguments.has("supply"))
            throw MeasureError("missing --supply");
        Waveform waveform = read_wrdata(arguments.positional[0]);
        double total = 0.0;
        auto [first, stop] = arguments.options.equal_range("supply");
        for (auto supply = first; supply != stop; ++supply) {
            std::size_t colon = supply->second.find(':');
            if (colon == std::string::npos)
                throw MeasureError("--supply needs VCOL:ICOL, got '" + supply->second + "'");
            total += average_power(waveform.time(), waveform.column(supply->second.substr(0, colon)),
                                   waveform.column(supply->second.substr(colon + 1)), arguments.window());
        }
        print("power_mw", total * 1e3);
        return 0;
    }

    if (command == "pickband") {
        Arguments arguments = parse(argc, argv, 1, {"target", "preset"}, {});
        BandPick pick =
            pick_band(read_band_table(arguments.positional[0]), arguments.number("target"), arguments.number("preset"));
        std::printf("band = %d\n", pick.band);
        print("vctrl_lock", pick.vctrl_lock);
        print("kring_hz_per_v", pick.kring_hz_per_v);
        return 0;
    }

    if (command == "kring") {
        Arguments arguments = parse(argc, argv, 1, {"at"}, {});
        double at = arguments.has("at") ? arguments.number("at") : std::numeric_limits<double>::quiet_NaN();
        std::string middle = arguments.has("at") ? "at_" : "mid_";
        for (const auto& [band, gain] : band_gains(read_band_table(arguments.positional[0]), at)) {
            std::string prefix = "_b" + std::to_string(band) + "_";
            print("kring" + prefix + "low_mhz_per_v", gain.low.kring * 1e-6);
            print("kring" + prefix + middle + "mhz_per_v", gain.mid.kring * 1e-6);
            print("kring" + prefix + "high_mhz_per_v", gain.high.kring * 1e-6);
            print("f" + prefix + "low_mhz", gain.low.freq * 1e-6);
            print("f" + prefix + middle + "mhz", gain.mid.freq * 1e-6);
            print("f" + prefix + "high_mhz", gain.high.freq * 1e-6);
        }
        return 0;
    }

    if (command == "plateaus") {
        Arguments arguments = parse(argc, argv, 2, {"ring", "output", "vctrl", "threshold", "out"}, {});
        std::vector<Plateau> schedule = read_schedule(arguments.positional[1]);
        tuning::Table table =
            tuning::measure_plateaus(read_wrdata(arguments.positional[0]), schedule, arguments.text("ring"),
                                     arguments.text("output"), arguments.text("vctrl"), arguments.number("threshold"));

        // Write the table before printing the counts, so a failed write prints nothing
        write_output(arguments.text("out"), tuning::format_table(table));
        int undivided = 0;
        int unsteady = 0;
        for (const auto& [band, points] : table)
            for (const tuning::TablePoint& point : points) {
                undivided += point.output == 0.0;
                unsteady += point.ring == 0.0;
            }
        std::printf("plateaus = %zu\n", schedule.size());
        std::printf("undivided = %d\n", undivided);
        std::printf("unsteady = %d\n", unsteady);
        return 0;
    }

    if (command == "reach") {
        Arguments arguments = parse(argc, argv, 1, {"low", "high", "preset", "cold", "hot"}, {"pick-only"});
        tuning::ControlWindow window{arguments.number("low"), arguments.number("high")};
        if (!(window.low < window.high))
            throw MeasureError("--low must lie below --high");
        tuning::Table table = tuning::read_table(arguments.positional[0]);
        bool pick_only = arguments.flags.count("pick-only") > 0;
        std::vector<tuning::Channel> channels =
            pick_only ? tuning::picks(table, {12, 13, 14, 15, 16}, 25e6, arguments.number("preset"))
                      : tuning::channels(table, {12, 13, 14, 15, 16}, 25e6, arguments.number("preset"), window);

        // Read the same bands at the other temperatures before printing, so a missing band prints nothing
        std::vector<std::pair<std::string, std::vector<tuning::OtherReach>>> others;
        for (const std::string label : {"cold", "hot"})
            if (arguments.has(label))
                others.emplace_back(label,
                                    tuning::other_reach(channels, tuning::read_table(arguments.text(label)), window));

        // Print each channel's band, and its lock point at the table's own temperature
        // With --pick-only the table may hold the preset points alone, so it gives the bands and no lock point.
        std::vector<tuning::Reach> reaches;
        for (const tuning::Channel& channel : channels) {
            std::string prefix = "channel_" + std::to_string(channel.ratio) + "_";
            if (channel.search.band < 0)
                std::cerr << "lanemeasure: the search for N = " << channel.ratio << " meets band "
                          << channel.search.stopped_at << " undivided at the preset\n";
            else
                std::printf("%sband = %d\n", prefix.c_str(), channel.search.band);
            if (pick_only)
                continue;
            print_reach(prefix, channel.reach);
            reaches.push_back(channel.reach);
        }
        if (!pick_only)
            print_misses("channel_reach", reaches);

        // Print the same bands at the other temperatures
        if (!others.empty()) {
            std::vector<tuning::Reach> other_reaches;
            for (const auto& [label, entries] : others)
                for (const tuning::OtherReach& entry : entries) {
                    print_reach("channel_" + std::to_string(entry.ratio) + "_" + label + "_", entry.reach);
                    other_reaches.push_back(entry.reach);
                }
            print_misses("cold_band", other_reaches);
        }
        return 0;
    }

    if (command == "coverage") {
        Arguments arguments = parse(argc, argv, 1, {"divide"}, {});
        Coverage result = coverage(read_band_table(arguments.positional[0]), arguments.number("divide"));
        print("fout_low_mhz", result.low * 1e-6);
        print("fout_high_mhz", result.high * 1e-6);
        print("overlap_mhz", result.overlap * 1e-6);
        return 0;
    }

    if (command == "ring_plateaus") {
        Arguments arguments = parse(argc, argv, 2, {"ring", "vctrl", "threshold", "out", "step"}, {});
        std::vector<Plateau> schedule = read_schedule(arguments.positional[1]);
        Waveform waveform = read_wrdata(arguments.positional[0]);
        auto [rising, falling] = both_crossings(waveform, arguments.text("ring"), arguments.number("threshold"), {});
        std::vector<ringfit::PlateauFrequency> plateaus = ringfit::plateau_frequencies(
            rising, falling, waveform.time(), waveform.column(arguments.text("vctrl")), schedule);

        // Write the table before checking the time step, which the table's frequencies set
        write_output(arguments.text("out"), ringfit::format_plateaus(plateaus));
        if (arguments.has("step"))
            ringfit::check_steps(plateaus, arguments.number("step"));
        std::printf("plateaus = %zu\n", plateaus.size());
        return 0;
    }

    if (command == "ring_isf") {
        Arguments arguments = parse(argc, argv, 2, {"ring", "held", "threshold", "period", "prefix"}, {});
        std::vector<ringfit::Kick> kicks = ringfit::read_kicks(arguments.positional[1]);
        Waveform waveform = read_wrdata(arguments.positional[0]);
        auto [rising, falling] = both_crossings(waveform, arguments.text("ring"), arguments.number("threshold"), {});
        double period = arguments.number("period");
        if (rising.empty() || falling.empty())
            throw MeasureError("no ring edges in " + arguments.positional[0]);
        ringfit::Isf isf = ringfit::integrate_isf(ringfit::kick_responses(rising, falling, kicks, period));

        // Take the swing from the first held column
        std::vector<std::string> held;
        std::istringstream list(arguments.text("held"));
        for (std::string name; std::getline(list, name, ',');)
            held.push_back(name);
        if (held.empty())
            throw MeasureError("--held names no column");
        double swing = ringfit::swing_before(waveform, held.front(), kicks.front().time, period);
        std::vector<ringfit::HeldLevel> levels =
            ringfit::cycle_levels(isf, rising, kicks.front().time, period, waveform, held);

        // Write every file before printing the counts, so a failed write prints nothing
        std::string prefix = arguments.text("prefix");
        write_output(prefix + ".samples", ringfit::format_samples(isf));
        write_output(prefix + ".summary", ringfit::format_summary(isf, swing, kicks.size()));
        write_output(prefix + ".levels", ringfit::format_levels(levels));
        std::printf("kicks = %zu\n", kicks.size());
        print("isf_rms", isf.rms);
        print("isf_dc", isf.dc);
        print("swing_v", swing);
        return 0;
    }

    if (command == "ring_held") {
        Arguments arguments = parse(argc, argv, 2, {"out"}, {});
        std::vector<ringfit::HeldRow> levels = ringfit::read_levels(arguments.positional[0]);
        std::vector<ringfit::HeldNoise> noise =
            ringfit::parse_noise_log(read_text(arguments.positional[1]), levels.size());
        write_output(arguments.text("out"), ringfit::format_held(levels, noise));
        std::printf("points = %zu\n", levels.size());
        return 0;
    }

    if (command == "ring_noise") {
        Arguments arguments = parse(argc, argv, 2, {"period", "nodes", "out"}, {});
        ringfit::NoiseSummary summary = ringfit::read_noise_summary(arguments.positional[0]);
        ringfit::RingNoise noise =
            ringfit::weigh_noise(summary, ringfit::read_held(arguments.positional[1]), arguments.number("period"));
        int nodes = arguments.whole("nodes");
        if (nodes < 1)
            throw MeasureError("--nodes must be at least 1");
        write_output(arguments.text("out"), ringfit::format_noise(noise, nodes));
        ringfit::PhaseNoise estimate = ringfit::phase_noise(noise, nodes, 1e6);
        std::printf("kicks = %d\n", summary.kicks);
        std::printf("points = %zu\n", noise.points);
        print("isf_dc_alone", noise.isf_dc_alone);
        print("isf_dc", noise.isf_dc);
        print("white_1mhz_dbc", estimate.white_dbc);
        print("flicker_1mhz_dbc", estimate.flicker_dbc);
        return 0;
    }

    if (command == "ring_pushing") {
        Arguments arguments = parse(argc, argv, 2, {"threshold", "from", "to", "middle", "tone", "step"}, {});
        Waveform waveform = read_wrdata(arguments.positional[0]);
        auto [rising, falling] =
            both_crossings(waveform, arguments.positional[1], arguments.number("threshold"), arguments.window());
        ringfit::ToneFit fit =
            ringfit::fit_tone({rising, falling}, arguments.number("tone"), arguments.number("middle"));
        ringfit::check_tone_steps(fit, arguments.number("step"));
        print("tone_hz", fit.amplitude);
        print("centre_hz", fit.centre);
        std::printf("periods = %d\n", fit.periods);
        print("tone_cycles", fit.tone_cycles);
        return 0;
    }

    if (command == "quadrature") {
        Arguments arguments = parse(argc, argv, 3, window_options, {"falling"});
        Waveform waveform = read_wrdata(arguments.positional[0]);
        bool rising = !arguments.flags.count("falling");
        Quadrature result = quadrature(column_edges(waveform, arguments.positional[1], arguments, rising),
                                       column_edges(waveform, arguments.positional[2], arguments, rising));
        print("phase_deg", result.phase_deg);
        print("phase_least_deg", result.least_deg);
        print("phase_most_deg", result.most_deg);
        print("period_ps", result.period * 1e12);
        std::printf("cycles = %zu\n", result.cycles);
        return 0;
    }

    if (command == "duty") {
        Arguments arguments = parse(argc, argv, 2, window_options, {});
        Waveform waveform = read_wrdata(arguments.positional[0]);
        Duty result = duty_cycle(column_edges(waveform, arguments.positional[1], arguments, true),
                                 column_edges(waveform, arguments.positional[1], arguments, false));
        print("duty_pct", result.fraction * 100.0);
        std::printf("cycles = %zu\n", result.cycles);
        return 0;
    }

    if (command == "tie") {
        Arguments arguments = parse(argc, argv, 2, {"threshold", "from", "to", "tone", "against"}, {});
        Waveform waveform = read_wrdata(arguments.positional[0]);
        std::vector<double> edges = column_edges(waveform, arguments.positional[1], arguments, true);
        IntervalError result = interval_error(edges);
        if (arguments.has("against")) {
            Waveform reference = read_wrdata(arguments.text("against"));
            result = interval_error_against(edges, column_edges(reference, arguments.positional[1], arguments, true));
        }
        double deviation = arguments.has("tone") ? tone_deviation(edges, arguments.number("tone")) : 0.0;
        print("tie_pp_ps", result.peak_to_peak * 1e12);
        print("tie_rms_ps", result.rms * 1e12);
        print("period_ps", result.period * 1e12);
        std::printf("edges = %zu\n", result.edges);
        if (arguments.has("tone"))
            print("deviation_hz", deviation);
        return 0;
    }

    if (command == "iqcases") {
        Arguments arguments = parse(argc, argv, 1, {}, {});
        QuadratureSummary summary = summarize_quadrature(parse_quadrature_cases(read_text(arguments.positional[0])));
        print("iq_error_deg", summary.iq_error_deg);
        std::printf("sequence_errors = %d\n", summary.sequence_errors);
        std::printf("detector_errors = %d\n", summary.detector_errors);
        print("iq_phase_min_deg", summary.phase_min_deg);
        print("iq_phase_max_deg", summary.phase_max_deg);
        print("duty_min_pct", summary.duty_min_pct);
        print("duty_max_pct", summary.duty_max_pct);
        std::printf("cases = %zu\n", summary.cases);
        return 0;
    }

    if (command == "searchband") {
        Arguments arguments = parse(argc, argv, 1, {"target"}, {});
        std::vector<double> freq = parse_search_table(read_text(arguments.positional[0]));
        int band = search_band(freq, arguments.number("target"));
        std::printf("band = %d\n", band);
        print("band_freq_hz", freq[band]);
        return 0;
    }

    if (command == "swing") {
        Arguments arguments = parse(argc, argv, 2, {"common", "from", "to"}, {});
        Waveform waveform = read_wrdata(arguments.positional[0]);
        std::vector<double> none;
        ClockSwing swing = clock_swing(waveform.time(), waveform.column(arguments.positional[1]),
                                       arguments.has("common") ? waveform.column(arguments.text("common")) : none,
                                       arguments.window());
        print("freq_hz", swing.freq);
        std::printf("periods = %d\n", swing.periods);
        print("swing_pp_v", swing.peak_to_peak);
        print("fundamental_v", swing.fundamental);
        print("third_ratio", swing.third_ratio);
        print("third_phase_deg", swing.third_phase_deg);
        if (arguments.has("common"))
            print("common_v", swing.common_mode);
        return 0;
    }

    if (command == "swing_plateaus") {
        Arguments arguments = parse(argc, argv, 2, {"ring", "quad", "common", "vctrl", "out"}, {});
        std::vector<Plateau> schedule = read_schedule(arguments.positional[1]);
        Waveform waveform = read_wrdata(arguments.positional[0]);
        const std::vector<double>& ring = waveform.column(arguments.text("ring"));
        const std::vector<double>& vctrl = waveform.column(arguments.text("vctrl"));
        std::vector<double> none;
        const std::vector<double>& common = arguments.has("common") ? waveform.column(arguments.text("common")) : none;
        const std::vector<double>* quad = arguments.has("quad") ? &waveform.column(arguments.text("quad")) : nullptr;

        // Measure each plateau, the swing being the lesser of the two pairs
        std::ostringstream rows;
        rows.precision(10);
        for (const Plateau& plateau : schedule) {
            std::string where = "band " + std::to_string(plateau.band) + " at " + plateau.vctrl_text + " V";
            if (!holds_level(waveform.time(), vctrl, plateau))
                throw MeasureError(where + ": vctrl missed its level");
            ClockSwing swing;
            double least;
            try {
                swing = clock_swing(waveform.time(), ring, common, {plateau.from, plateau.to});
                least = swing.peak_to_peak;
                if (quad)
                    least = std::min(least, clock_swing(waveform.time(), *quad, none, {plateau.from, plateau.to}).peak_to_peak);
            } catch (const MeasureError& error) {
                throw MeasureError(where + ": " + error.what());
            }
            rows << plateau.band << ' ' << plateau.vctrl_text << ' ' << swing.freq << ' ' << least << ' '
                 << swing.fundamental << ' ' << swing.third_ratio << ' ' << swing.third_phase_deg << ' '
                 << (common.empty() ? 0.0 : swing.common_mode) << '\n';
        }
        write_output(arguments.text("out"), rows.str());
        std::printf("plateaus = %zu\n", schedule.size());
        return 0;
    }

    if (command == "divides") {
        Arguments arguments = parse(argc, argv, 1, {"output", "divider", "threshold", "drive", "from", "to"}, {});
        if (!arguments.has("from") || !arguments.has("to"))
            throw MeasureError("give --from and --to");
        Waveform waveform = read_wrdata(arguments.positional[0]);
        Division division =
            judge_division(waveform.time(), waveform.column(arguments.text("output")),
                           waveform.column(arguments.text("divider")), arguments.number("threshold"),
                           arguments.number("drive"), arguments.window());
        std::printf("divides = %d\n", division.divides ? 1 : 0);
        std::printf("periods = %zu\n", division.periods);
        print("output_hz", division.output_freq);
        print("early_swing_v", division.early_swing);
        print("late_swing_v", division.late_swing);
        return 0;
    }

    if (command == "margin") {
        Arguments arguments = parse(argc, argv, 2, {"low", "high"}, {});
        std::vector<RingPoint> points = parse_file(arguments.positional[0], parse_ring_points);
        std::vector<SensitivityPoint> sensitivity = parse_file(arguments.positional[1], parse_sensitivity);
        DriveMargin margin = drive_margin(points, sensitivity, arguments.number("low"), arguments.number("high"));
        print("divider_margin_db", margin.margin_db);
        std::printf("margin_band = %d\n", margin.worst.band);
        print("margin_ring_mhz", margin.worst.freq * 1e-6);
        print("margin_swing_mv", margin.worst.swing * 1e3);
        print("least_swing_mv", margin.least_swing.swing * 1e3);
        std::printf("least_swing_band = %d\n", margin.least_swing.band);
        print("least_swing_ring_mhz", margin.least_swing.freq * 1e-6);
        std::printf("margin_points = %zu\n", margin.points);
        return 0;
    }

    if (command == "drive") {
        Arguments arguments =
            parse(argc, argv, 2, {"common", "current", "resistance", "capacitance", "from", "to"}, {});
        Waveform waveform = read_wrdata(arguments.positional[0]);
        std::vector<double> none;
        SourceDrive drive = source_drive(waveform.time(), waveform.column(arguments.positional[1]),
                                         arguments.has("common") ? waveform.column(arguments.text("common")) : none,
                                         arguments.has("current") ? waveform.column(arguments.text("current")) : none,
                                         arguments.number("resistance"), arguments.number("capacitance"),
                                         arguments.window());
        print("freq_hz", drive.node.freq);
        print("swing_pp_v", drive.node.peak_to_peak);
        print("fundamental_v", drive.node.fundamental);
        print("third_ratio", drive.node.third_ratio);
        print("third_phase_deg", drive.node.third_phase_deg);
        print("source_first_v", drive.first);
        print("source_third_v", drive.third);
        print("source_third_phase_deg", drive.third_phase_deg);
        if (arguments.has("common"))
            print("common_v", drive.node.common_mode);
        return 0;
    }

    throw MeasureError("unknown subcommand '" + command + "'\n" + usage);
}

}  // namespace

int main(int argc, char** argv)
{
    // Report every failure on stderr and print no figure
    try {
        return run(argc, argv);
    } catch (const SpanError& error) {
        std::cerr << "lanemeasure: " << error.what() << "\n";
        return 3;
    } catch (const std::exception& error) {
        std::cerr << "lanemeasure: " << error.what() << "\n";
        return 2;
    }
}
