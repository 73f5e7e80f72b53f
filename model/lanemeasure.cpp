// Lane clock measurement command
#include "measure.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <set>

using namespace measure;

namespace {

const char* usage =
    "usage: lanemeasure freq FILE COLUMN [--threshold V] [--from T] [--to T]\n"
    "       lanemeasure edges FILE COLUMN [--threshold V] [--falling] [--from T] [--to T]\n"
    "       lanemeasure phase FILE REF FB [--threshold V] [--from T] [--to T] [--last K]\n"
    "       lanemeasure cycles FILE REF FB --sample COLUMN --out ROWS [--before T] [--threshold V] [--from T] [--to T]\n"
    "       lanemeasure sign_errors FILE REF COLUMN --rises T0:T1 [--falls T0:T1] --before T --after T [--threshold V]\n"
    "       lanemeasure spur FILE COLUMN --carrier F0 --offset FOFF [--from T] [--to T]\n"
    "       lanemeasure power FILE --supply VCOL:ICOL [--supply VCOL:ICOL ...] [--from T] [--to T]\n"
    "       lanemeasure frames FILE CLK FB [--threshold V] [--from T] [--to T]\n"
    "       lanemeasure ratio_errors FILE CLK FB --expect N [--then M --at T] [--threshold V] [--from T] [--to T]\n"
    "       lanemeasure pickband TABLE --target F --preset V\n"
    "       lanemeasure kring TABLE [--at V]\n"
    "       lanemeasure coverage TABLE --divide D\n";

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

    double number(const std::string& name) const
    {
        std::string value = text(name);
        char* end = nullptr;
        double result = std::strtod(value.c_str(), &end);
        if (value.empty() || *end != '\0' || !std::isfinite(result))
            throw MeasureError("--" + name + ": not a number: '" + value + "'");
        return result;
    }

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
    SignWindow window{0.0, 0.0, sign};
    std::string from = text.substr(0, colon);
    std::string to = text.substr(colon + 1);
    char* end = nullptr;
    window.from = std::strtod(from.c_str(), &end);
    if (from.empty() || *end != '\0' || !std::isfinite(window.from))
        throw MeasureError("--" + option + ": not a number: '" + from + "'");
    window.to = std::strtod(to.c_str(), &end);
    if (to.empty() || *end != '\0' || !std::isfinite(window.to))
        throw MeasureError("--" + option + ": not a number: '" + to + "'");
    return window;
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
        std::ofstream out(arguments.text("out"));
        out.precision(12);
        for (std::size_t k = 0; k < result.size(); ++k)
            out << k << ' ' << result[k].error << ' ' << result[k].value << '\n';
        out.close();
        if (!out)
            throw MeasureError("cannot write " + arguments.text("out"));
        std::printf("cycles = %zu\n", result.size());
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

    if (command == "coverage") {
        Arguments arguments = parse(argc, argv, 1, {"divide"}, {});
        Coverage result = coverage(read_band_table(arguments.positional[0]), arguments.number("divide"));
        print("fout_low_mhz", result.low * 1e-6);
        print("fout_high_mhz", result.high * 1e-6);
        print("overlap_mhz", result.overlap * 1e-6);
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
