// Clock-path tuning tables
#pragma once

#include <map>
#include <string>
#include <vector>

#include "measure.hpp"

namespace tuning {

// A table row; ring is 0 where the ring has no steady clock, and output is 0 where the output is not a steady
// clock at exactly half the ring
struct TablePoint {
    double vctrl;
    double ring;
    double output;
};

using Table = std::map<int, std::vector<TablePoint>>;

struct ControlWindow {
    double low;
    double high;
};

struct Reach {
    bool reached;
    double vctrl;
    double margin;
};

struct Channel {
    int ratio;
    double output;
    measure::BandSearch search;
    Reach reach;
};

struct OtherReach {
    int ratio;
    int band;
    Reach reach;
};

// Measure every plateau of a wrdata file into table rows
// The ring column is read at its zero crossings and the output column at output_threshold.
Table measure_plateaus(const measure::Waveform& waveform, const std::vector<measure::Plateau>& schedule,
                       const std::string& ring, const std::string& output, const std::string& vctrl,
                       double output_threshold);

Table parse_table(const std::string& text);
Table read_table(const std::string& path);
std::string format_table(const Table& table);

// Output frequency of a band at a control voltage that the table holds exactly, 0 if undivided
double output_at(const Table& table, int band, double vctrl);

// Upward search at the preset, as the controller runs it, stopping at a band with no divided output there
measure::BandSearch search_band(const Table& table, double channel, double preset);

// Control voltage where a band's divided output meets the channel inside the window
Reach reach(const Table& table, int band, double channel, const ControlWindow& window);

std::vector<Channel> channels(const Table& table, const std::vector<int>& ratios, double reference, double preset,
                              const ControlWindow& window);

// Each channel's band by the search alone, from a table that needs only the bands' points at the preset
// The reach is left unreached, since such a table need not span the window.
std::vector<Channel> picks(const Table& table, const std::vector<int>& ratios, double reference, double preset);

// Reach of the bands picked in the corner's table, read on their own points at another temperature
std::vector<OtherReach> other_reach(const std::vector<Channel>& picked, const Table& other, const ControlWindow& window);

// Least margin of the reached channels, NaN where none is reached
double least_margin(const std::vector<Reach>& reaches);

}  // namespace tuning
