// Tuning table unit tests
#include "tuning.hpp"

#include <cmath>
#include <cstdio>

#include "command.hpp"

using namespace tuning;
using measure::MeasureError;
using measure::Plateau;

namespace {

const double pi = 3.14159265358979323846;

// Band whose output falls linearly from top at 0.45 V by slope Hz/V, at the six window points and a preset of 0.75 V
std::string band_rows(int band, double top, double slope)
{
    std::string text;
    char line[128];
    for (double vctrl : {0.45, 0.57, 0.69, 0.75, 0.81, 0.93, 1.05}) {
        double output = top - slope * (vctrl - 0.45);
        std::snprintf(line, sizeof line, "%d %.4f %.9e %.9e\n", band, vctrl, 2 * output, output);
        text += line;
    }
    return text;
}

// Eight bands 30 MHz apart at the preset (250 MHz for band 0), each falling 250 MHz/V
std::string ladder_table()
{
    std::string text;
    for (int band = 0; band <= 7; ++band)
        text += band_rows(band, 250e6 + 30e6 * band + 250e6 * 0.30, 250e6);
    return text;
}

// Ladder table with the row that begins with start replaced
std::string replace_row(const std::string& start, const std::string& row)
{
    std::string text = ladder_table();
    std::size_t at = text.find(start);
    text.replace(at, text.find('\n', at) - at, row);
    return text;
}

const ControlWindow window{0.45, 1.05};

}  // namespace

TEST(plateaus_give_ring_and_divided_output)
{
    // Two plateaus: 1 GHz with the output at half, then 800 MHz with the output at a third
    measure::Waveform waveform;
    waveform.names = {"time", "ring_diff", "out", "vctrl"};
    waveform.columns.resize(4);
    for (int k = 0; k <= 40000; ++k) {
        double time = k * 1e-12;
        bool first = time < 20e-9;
        double ring_frequency = first ? 1e9 : 0.8e9;
        double phase = first ? time * ring_frequency : 20.0 + (time - 20e-9) * ring_frequency;
        double divide = first ? 2.0 : 3.0;
        double output = std::fmod(phase / divide + 0.125, 1.0) < 0.5 ? 1.8 : 0.0;
        waveform.columns[0].push_back(time);
        waveform.columns[1].push_back(std::sin(2 * pi * phase));
        waveform.columns[2].push_back(output);
        waveform.columns[3].push_back(first ? 0.75 : 0.69);
    }
    std::vector<Plateau> schedule{{7, "0.75", 0.75, 0.0, 5e-9, 19e-9}, {7, "0.69", 0.69, 20e-9, 25e-9, 39e-9}};
    Table table = measure_plateaus(waveform, schedule, "ring_diff", "out", "vctrl", 0.9);
    CHECK(table.at(7).size() == 2);
    CHECK_NEAR(table.at(7)[1].vctrl, 0.75, 1e-12);
    CHECK_NEAR(table.at(7)[1].ring, 1e9, 1e4);
    CHECK_NEAR(table.at(7)[1].output, 0.5e9, 1e4);
    CHECK_NEAR(table.at(7)[0].ring, 0.8e9, 1e4);
    CHECK(table.at(7)[0].output == 0.0);

    // A vctrl off its level, a plateau past the data, a ring with no settled period or a missing column fails
    std::vector<Plateau> wrong_level{{7, "0.76", 0.76, 0.0, 5e-9, 19e-9}};
    CHECK_THROWS(measure_plateaus(waveform, wrong_level, "ring_diff", "out", "vctrl", 0.9), MeasureError);
    std::vector<Plateau> past{{7, "0.69", 0.69, 20e-9, 25e-9, 45e-9}};
    CHECK_THROWS(measure_plateaus(waveform, past, "ring_diff", "out", "vctrl", 0.9), MeasureError);

    // A window across the change of frequency has no steady ring, and one without a period has none either
    measure::Waveform held = waveform;
    held.columns[3].assign(held.columns[3].size(), 0.75);
    std::vector<Plateau> straddling{{7, "0.75", 0.75, 0.0, 15e-9, 25e-9}};
    Table unsteady = measure_plateaus(held, straddling, "ring_diff", "out", "vctrl", 0.9);
    CHECK(unsteady.at(7)[0].ring == 0.0);
    CHECK(unsteady.at(7)[0].output == 0.0);
    std::vector<Plateau> short_window{{7, "0.75", 0.75, 0.0, 5e-9, 5.5e-9}};
    CHECK(measure_plateaus(held, short_window, "ring_diff", "out", "vctrl", 0.9).at(7)[0].ring == 0.0);
    CHECK_THROWS(measure_plateaus(waveform, schedule, "ring_diff", "i_p", "vctrl", 0.9), MeasureError);

    // An output at half the ring on average whose rising edge at 11.75 ns comes 80 ps late is not divided
    std::vector<double>& output = waveform.columns[2];
    for (int k = 11750; k < 11830; ++k)
        output[k] = 0.0;
    table = measure_plateaus(waveform, schedule, "ring_diff", "out", "vctrl", 0.9);
    CHECK(table.at(7)[1].output == 0.0);
    CHECK_NEAR(table.at(7)[1].ring, 1e9, 1e4);
}

TEST(table_round_trip_and_garbled_input)
{
    Table table = parse_table(ladder_table());
    CHECK(table.size() == 8);
    Table again = parse_table(format_table(table));
    CHECK(again.at(5).size() == 7);
    CHECK_NEAR(again.at(5)[3].output, table.at(5)[3].output, 1.0);

    CHECK_THROWS(parse_table(""), MeasureError);
    CHECK_THROWS(parse_table("3 0.75 7e8\n"), MeasureError);
    CHECK_THROWS(parse_table("3 0.75 7e8 abc\n"), MeasureError);
    CHECK_THROWS(parse_table("3 0.75 7e8 -1\n"), MeasureError);
    CHECK_THROWS(parse_table("3 0.75 -7e8 0\n"), MeasureError);
    CHECK_THROWS(parse_table("3 0.75 0 3.5e8\n"), MeasureError);
    CHECK(parse_table("3 0.75 0 0\n").at(3)[0].ring == 0.0);
    CHECK_THROWS(parse_table("3 0.75 7e8 3.5e8\n3 0.75 7.1e8 3.55e8\n"), MeasureError);
    CHECK_THROWS(read_table(folder + "/missing.table"), MeasureError);
}

TEST(search_keeps_the_nearer_band)
{
    // Bands read 250, 280, 310, 340, 370, 400, 430 and 460 MHz at the preset
    Table table = parse_table(ladder_table());
    CHECK(search_band(table, 300e6, 0.75).band == 2);
    CHECK(search_band(table, 350e6, 0.75).band == 3);
    CHECK(search_band(table, 325e6, 0.75).band == 3);
    CHECK(search_band(table, 200e6, 0.75).band == 0);
    CHECK(search_band(table, 500e6, 0.75).band == 7);
    CHECK(search_band(table, 460e6, 0.75).band == 7);
    CHECK_THROWS(search_band(table, 300e6, 0.70), MeasureError);
}

TEST(search_stops_on_an_undivided_band)
{
    Table table = parse_table(replace_row("1 0.7500", "1 0.7500 5.6e8 0"));
    measure::BandSearch search = search_band(table, 300e6, 0.75);
    CHECK(search.band == -1);
    CHECK(search.stopped_at == 1);
    CHECK(search_band(table, 240e6, 0.75).band == 0);
}

TEST(reach_interpolates_inside_the_window)
{
    // Band 3 falls from 415 MHz at 0.45 V to 265 MHz at 1.05 V
    Table table = parse_table(ladder_table());
    Reach result = reach(table, 3, 340e6, window);
    CHECK(result.reached);
    CHECK_NEAR(result.vctrl, 0.75, 1e-9);
    CHECK_NEAR(result.margin, 0.30, 1e-9);

    // Near the fast end, then near the slow end
    result = reach(table, 3, 400e6, window);
    CHECK_NEAR(result.vctrl, 0.51, 1e-9);
    CHECK_NEAR(result.margin, 0.06, 1e-9);
    result = reach(table, 3, 280e6, window);
    CHECK_NEAR(result.vctrl, 0.99, 1e-9);
    CHECK_NEAR(result.margin, 0.06, 1e-9);

    // Outside the band's range on either side
    CHECK(!reach(table, 3, 420e6, window).reached);
    CHECK(!reach(table, 3, 260e6, window).reached);
    CHECK_THROWS(reach(table, 3, 340e6, ControlWindow{0.40, 1.05}), MeasureError);
    CHECK_THROWS(reach(table, 3, 340e6, ControlWindow{0.45, 1.10}), MeasureError);
}

TEST(reach_needs_divided_points)
{
    // Band 3's output is missing at 0.69 V, so 350 MHz (at 0.71 V) lies on no divided segment
    Table table = parse_table(replace_row("3 0.6900", "3 0.6900 7.4e8 0"));
    CHECK(!reach(table, 3, 350e6, window).reached);
    CHECK(reach(table, 3, 330e6, window).reached);
}

TEST(channels_and_other_temperature)
{
    // At the other temperature every band runs 40 MHz slower
    Table table = parse_table(ladder_table());
    std::string slower;
    for (int band = 0; band <= 7; ++band)
        slower += band_rows(band, 250e6 + 30e6 * band + 250e6 * 0.30 - 40e6, 250e6);
    Table other = parse_table(slower);

    std::vector<Channel> picked = channels(table, {12, 13, 14, 15, 16}, 25e6, 0.75, window);
    CHECK(picked.size() == 5);
    CHECK(picked[0].search.band == 2);
    CHECK(picked[2].search.band == 3);
    CHECK(picked[4].search.band == 5);
    CHECK(picked[4].reach.reached);
    CHECK_NEAR(picked[4].reach.vctrl, 0.75, 1e-9);

    // Channel 14 on band 3 needs 0.55 V at the other temperature, 0.10 V inside the fast end
    std::vector<OtherReach> result = other_reach(picked, other, window);
    CHECK(result.size() == 5);
    CHECK(result[2].band == 3);
    CHECK(result[2].reach.reached);
    CHECK_NEAR(result[2].reach.vctrl, 0.55, 1e-9);
    CHECK_NEAR(result[2].reach.margin, 0.10, 1e-9);

    // A table that lacks a picked band fails
    CHECK_THROWS(other_reach(picked, parse_table(band_rows(0, 400e6, 250e6)), window), MeasureError);
}

TEST(other_temperature_reads_the_divided_segments)
{
    // Channel 15 (375 MHz) takes band 4, which at the other temperature runs 420 MHz at 0.45 V, falling 250 MHz/V
    Table table = parse_table(ladder_table());
    std::vector<Channel> picked = channels(table, {15}, 25e6, 0.75, window);
    CHECK(picked[0].search.band == 4);
    std::string rows = band_rows(4, 420e6, 250e6);

    // An undivided slow end leaves a channel on the divided segments reached
    std::string text = rows;
    std::size_t at = text.find("4 1.0500");
    text.replace(at, text.find('\n', at) - at, "4 1.0500 5.3e8 0");
    std::vector<OtherReach> result = other_reach(picked, parse_table(text), window);
    CHECK(result[0].reach.reached);
    CHECK_NEAR(result[0].reach.vctrl, 0.63, 1e-9);
    CHECK_NEAR(result[0].reach.margin, 0.18, 1e-9);

    // An undivided point next to the channel misses it, as at the corner's own temperature
    text = rows;
    at = text.find("4 0.5700");
    text.replace(at, text.find('\n', at) - at, "4 0.5700 7.9e8 0");
    CHECK(!other_reach(picked, parse_table(text), window)[0].reach.reached);

    // A channel beyond the band's fastest point misses
    std::vector<OtherReach> slow = other_reach(picked, parse_table(band_rows(4, 370e6, 250e6)), window);
    CHECK(!slow[0].reach.reached);
}

TEST(least_margin_in_both_orders)
{
    Reach near{true, 0.55, 0.10};
    Reach far{true, 0.75, 0.30};
    Reach missed{false, std::nan(""), std::nan("")};
    CHECK_NEAR(least_margin({near, far}), 0.10, 1e-12);
    CHECK_NEAR(least_margin({far, near}), 0.10, 1e-12);
    CHECK_NEAR(least_margin({missed, far, near}), 0.10, 1e-12);
    CHECK_NEAR(least_margin({far, missed}), 0.30, 1e-12);
    CHECK(std::isnan(least_margin({missed})));
}

TEST(command_prints_reach_and_fails_on_bad_input)
{
    std::string table = write_file("ladder.table", ladder_table());
    std::string slower;
    for (int band = 0; band <= 7; ++band)
        slower += band_rows(band, 250e6 + 30e6 * band + 250e6 * 0.30 - 40e6, 250e6);
    std::string cold = write_file("cold.table", slower);

    auto [status, output] = run_command("reach " + table + " --low 0.45 --high 1.05 --preset 0.75 --cold " + cold);
    CHECK(status == 0);
    CHECK_NEAR(figure(output, "channel_14_band"), 3, 0);
    CHECK_NEAR(figure(output, "channel_14_vctrl"), 0.71, 1e-6);
    CHECK_NEAR(figure(output, "channel_reach_misses"), 0, 0);
    CHECK_NEAR(figure(output, "channel_14_cold_vctrl"), 0.55, 1e-6);
    CHECK(output.find("channel_14_hot_vctrl") == std::string::npos);

    // Channel 13 on band 3 needs 0.81 V, the nearest to a window end
    CHECK_NEAR(figure(output, "channel_reach_margin_mv"), 240, 1e-3);

    // A garbled table, a missing table or a missing window end fails
    std::string garbled = write_file("garbled.table", "3 0.75 7e8\n");
    CHECK(run_command("reach " + garbled + " --low 0.45 --high 1.05 --preset 0.75").status != 0);
    CHECK(run_command("reach " + folder + "/none.table --low 0.45 --high 1.05 --preset 0.75").status != 0);
    CHECK(run_command("reach " + table + " --low 0.45 --preset 0.75").status != 0);
    CHECK(run_command("reach " + table + " --low 0.45 --high 1.05 --preset 0.75 --cold " + garbled).status != 0);
}

// Ladder rows at the preset and the window's fast end alone, as the temperature bench measures them
std::string picking_table()
{
    std::string text;
    std::istringstream ladder(ladder_table());
    for (std::string row; std::getline(ladder, row);)
        if (row.find(" 0.7500 ") != std::string::npos || row.find(" 0.4500 ") != std::string::npos)
            text += row + "\n";
    return text;
}

// Ladder 40 MHz slower, with one band's rows replaced
std::string slower_ladder(int replaced = -1, const std::string& rows = "")
{
    std::string text;
    for (int band = 0; band <= 7; ++band)
        text += band == replaced ? rows : band_rows(band, 250e6 + 30e6 * band + 250e6 * 0.30 - 40e6, 250e6);
    return text;
}

TEST(picks_from_the_preset_points_alone)
{
    // Check that the short table picks the bands of the whole one
    Table whole = parse_table(ladder_table());
    Table short_table = parse_table(picking_table());
    CHECK(short_table.at(4).size() == 2);
    std::vector<Channel> expected = channels(whole, {12, 13, 14, 15, 16}, 25e6, 0.75, window);
    std::vector<Channel> result = picks(short_table, {12, 13, 14, 15, 16}, 25e6, 0.75);
    CHECK(result.size() == 5);
    for (std::size_t i = 0; i < result.size(); ++i) {
        CHECK(result[i].ratio == expected[i].ratio);
        CHECK(result[i].search.band == expected[i].search.band);
        CHECK(!result[i].reach.reached);
    }

    // Read the picked bands at the other temperature, as from the whole table
    std::vector<OtherReach> other = other_reach(result, parse_table(slower_ladder()), window);
    CHECK(other[2].band == 3);
    CHECK_NEAR(other[2].reach.vctrl, 0.55, 1e-9);
    CHECK_NEAR(other[2].reach.margin, 0.10, 1e-9);

    // A short table cannot give the lock point at its own temperature
    CHECK_THROWS(channels(short_table, {14}, 25e6, 0.75, window), MeasureError);
}

TEST(picks_fail_on_a_missing_band)
{
    // Channel 16 (400 MHz) climbs through band 5, so a table without band 3 fails for it
    std::string text = picking_table();
    std::string without;
    std::istringstream rows(text);
    for (std::string row; std::getline(rows, row);)
        if (row.rfind("3 ", 0) != 0)
            without += row + "\n";
    CHECK_THROWS(picks(parse_table(without), {16}, 25e6, 0.75), MeasureError);
    CHECK(picks(parse_table(without), {12}, 25e6, 0.75)[0].search.band == 2);

    // A band without its preset point fails too, and so does a picked band missing at the other temperature
    CHECK_THROWS(picks(parse_table(text), {16}, 25e6, 0.70), MeasureError);
    std::vector<Channel> result = picks(parse_table(text), {16}, 25e6, 0.75);
    CHECK(result[0].search.band == 5);
    CHECK_THROWS(other_reach(result, parse_table(slower_ladder(5, "")), window), MeasureError);
}

TEST(command_picks_from_the_preset_points)
{
    std::string table = write_file("picking.table", picking_table());
    std::string cold = write_file("slower.table", slower_ladder());

    // Check the same bands and other-temperature figures as from the whole table, and no lock point
    auto [status, output] =
        run_command("reach " + table + " --low 0.45 --high 1.05 --preset 0.75 --pick-only --cold " + cold);
    CHECK(status == 0);
    Outcome whole = run_command("reach " + write_file("whole.table", ladder_table()) +
                                " --low 0.45 --high 1.05 --preset 0.75 --cold " + cold);
    CHECK(whole.status == 0);
    for (int ratio = 12; ratio <= 16; ++ratio) {
        std::string prefix = "channel_" + std::to_string(ratio) + "_";
        CHECK_NEAR(figure(output, prefix + "band"), figure(whole.output, prefix + "band"), 0);
        CHECK_NEAR(figure(output, prefix + "cold_vctrl"), figure(whole.output, prefix + "cold_vctrl"), 1e-9);
    }
    CHECK_NEAR(figure(output, "channel_14_band"), 3, 0);
    CHECK_NEAR(figure(output, "cold_band_misses"), 0, 0);
    CHECK_NEAR(figure(output, "cold_band_margin_mv"), figure(whole.output, "cold_band_margin_mv"), 1e-6);
    CHECK(output.find("channel_14_vctrl") == std::string::npos);
    CHECK(output.find("channel_reach_") == std::string::npos);

    // Without another table it prints the bands alone
    Outcome bands = run_command("reach " + table + " --low 0.45 --high 1.05 --preset 0.75 --pick-only");
    CHECK(bands.status == 0);
    CHECK_NEAR(figure(bands.output, "channel_16_band"), 5, 0);
    CHECK(bands.output.find("cold_band_") == std::string::npos);

    // Channel 16 on band 5 misses where that band runs at most 350 MHz at the other temperature
    std::string missed = write_file("missed.table", slower_ladder(5, band_rows(5, 350e6, 250e6)));
    Outcome miss = run_command("reach " + table + " --low 0.45 --high 1.05 --preset 0.75 --pick-only --hot " + missed);
    CHECK(miss.status == 0);
    CHECK_NEAR(figure(miss.output, "channel_16_hot_reached"), 0, 0);
    CHECK_NEAR(figure(miss.output, "channel_15_hot_reached"), 1, 0);
    CHECK_NEAR(figure(miss.output, "cold_band_misses"), 1, 0);

    // A band missing from either table fails with no figure
    std::string text = picking_table();
    std::size_t at = text.find("5 0.7500");
    text.erase(at, text.find('\n', at) + 1 - at);
    std::string gap = write_file("gap.table", text);
    std::string no_band = write_file("noband.table", slower_ladder(5, ""));
    check_failures({"reach " + gap + " --low 0.45 --high 1.05 --preset 0.75 --pick-only --cold " + cold,
                    "reach " + table + " --low 0.45 --high 1.05 --preset 0.75 --pick-only --cold " + no_band,
                    "reach " + table + " --low 0.45 --high 1.05 --preset 0.70 --pick-only --cold " + cold});
}

int main(int argc, char** argv)
{
    return run_command_tests("test_tuning", argc, argv);
}
