#include "commands.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <string>
#include <vector>

#include "divider.hpp"
#include "gate.hpp"
#include "limits.hpp"
#include "netlist.hpp"
#include "raw_file.hpp"
#include "ring.hpp"
#include "stimulus.hpp"
#include "table.hpp"
#include "waveform.hpp"

namespace strobe {

namespace {

void expect(int count, int wanted, const char* usage) {
    if (count != wanted) throw MeasureError(std::string("usage: measure ") + usage);
}

void figure(const std::string& name, double value, int decimals) { std::printf("%s = %.*f\n", name.c_str(), decimals, value); }

void write_text(const std::string& path, const std::string& text) {
    std::ofstream out(path);
    if (!out) throw MeasureError(path + ": can't write");
    out << text;
    if (!out) throw MeasureError(path + ": write failed");
}

} // namespace

double number(const char* text) {
    char* end = nullptr;
    const double value = std::strtod(text, &end);
    if (end == text || *end != '\0' || !std::isfinite(value)) throw MeasureError(std::string("not a number: ") + text);
    return value;
}

int whole(const char* text) {
    const double value = number(text);
    if (value != std::floor(value) || value < 1) throw MeasureError(std::string("not a positive count: ") + text);
    return static_cast<int>(value);
}

// GATE
int gate_stimulus_command(int count, char** words) {
    if (count < 4) throw MeasureError("usage: measure gate-stimulus PERIOD FOLDER...");
    const auto parts = gate_parts(number(words[2]), count - 3);
    for (std::size_t index = 0; index < parts.size(); ++index) {
        const auto& part = parts[index];
        const std::string folder = words[3 + index];
        write_text(folder + "/stim.sp", part.clock.source("Vsrc", "src", "0") + part.enable.source("Ven", "en_src", "0") +
                                            part.reset_n.source("Vrst", "rst_src", "0"));
        write_events(folder + "/events.txt", part.events);
        std::printf("stop_%zu_s = %.12g\nshift_%zu_s = %.12g\n", index + 1, part.stop, index + 1, part.shift);
    }
    return 0;
}

int gate_command(int count, char** words) {
    if (count < 5 || count % 2 == 0) throw MeasureError("usage: measure gate PERIOD RAW EVENTS [RAW EVENTS...]");
    const double period = number(words[2]);
    std::vector<GateFigures> parts;
    for (int word = 3; word < count; word += 2) {
        parts.push_back(gate_figures(read_transient(words[word]), read_events(words[word + 1]), period));
        for (const auto& error : parts.back().errors) std::fprintf(stderr, "gate: %s: %s\n", words[word], error.c_str());
    }
    const auto figures = worst_of(parts);
    figure("min_pulse_pct", figures.min_pulse_pct, 2);
    figure("pulses", figures.pulses, 0);
    figure("duty_pct", figures.duty_pct, 2);
    figure("ck_duty_pct", figures.ck_duty_pct, 2);
    figure("delay_ps", figures.delay_ps, 2);
    figure("reset_level_pct", figures.reset_level_pct, 2);
    figure("ripple_pct", figures.ripple_pct, 2);
    figure("channel_changes", figures.changes, 0);
    figure("change_level_pct", figures.change_level_pct, 2);
    figure("stop_periods", figures.stop_periods, 2);
    figure("gate_errors", static_cast<double>(figures.errors.size()), 0);
    return 0;
}

// TSPC DIVIDER
int sweep_stimulus_command(int count, char** words) {
    expect(count, 8, "sweep-stimulus STIM START_GHZ END_GHZ RATIO START_CYCLES END_CYCLES");
    const auto sweep = clock_sweep(number(words[3]), number(words[4]), number(words[5]), whole(words[6]), whole(words[7]));
    write_text(words[2], sweep.clock.source("Vsrc", "src", "0"));
    std::printf("stop_s = %.12g\nsettle_s = %.12g\n", sweep.stop, sweep.settle);
    return 0;
}

int tspc_command(int count, char** words) {
    expect(count, 3, "tspc LIST (lines: MODULUS up|down START_GHZ SETTLE_S RAW)");
    std::map<int, DividerFigures::Modulus> runs;
    std::map<int, int> seen;
    int line = 0;
    for (const auto& row : read_rows(words[2], 5)) {
        const std::string where = std::string(words[2]) + ", run " + std::to_string(++line);
        DividerSweep sweep;
        sweep.modulus = integer_field(row[0], where);
        if (row[1] != "up" && row[1] != "down") throw MeasureError(where + ": direction '" + row[1] + "' is neither up nor down");
        sweep.up = row[1] == "up";
        sweep.start_ghz = number_field(row[2], where);
        sweep.settle = number_field(row[3], where);
        const int direction = sweep.up ? 1 : 2;
        if (seen[sweep.modulus] & direction) throw MeasureError(where + ": a second " + row[1] + " sweep of this modulus");
        seen[sweep.modulus] |= direction;
        auto& entry = runs[sweep.modulus];
        entry.modulus = sweep.modulus;
        (sweep.up ? entry.up : entry.down) = divider_run(read_transient(row[4]), sweep);
    }
    std::vector<DividerFigures::Modulus> moduli;
    for (const auto& [modulus, entry] : runs) {
        if (seen[modulus] != 3) throw MeasureError("modulus " + std::to_string(modulus) + " lacks its up or down sweep");
        moduli.push_back(entry);
    }
    const auto figures = divider_figures(moduli);

    for (const auto& entry : figures.moduli) {
        const std::string n = std::to_string(entry.modulus);
        figure("count_errors_" + n, entry.up.count_errors + entry.down.count_errors, 0);
        figure("fmax_" + n + "_ghz", entry.up.limit_ghz, 2);
        figure("fmin_" + n + "_ghz", entry.down.limit_ghz, 2);
        if (!entry.up.failed) figure("fmax_" + n + "_is_sweep_end", 1, 0);
        if (!entry.down.failed) figure("fmin_" + n + "_is_sweep_end", 1, 0);
        figure("duty_" + n + "_pct", entry.up.duty_pct, 1);
        figure("ripple_" + n + "_pct", entry.up.ripple_pct, 2);
        figure("rise_" + n + "_ps", entry.up.rise_ps, 1);
        figure("power_" + n + "_uw", entry.up.power_uw, 2);
    }
    figure("count_errors", figures.count_errors, 0);
    figure("fmax_ghz", figures.fmax_ghz, 2);
    figure("fmin_ghz", figures.fmin_ghz, 2);
    figure("ripple_pct", figures.ripple_pct, 2);
    figure("rise_ps", figures.rise_ps, 1);
    return 0;
}

// RING AND RESTORER
int ring_grid_command(int count, char** words) {
    expect(count, 3, "ring-grid LIST (lines: BAND VREG RAW)");
    std::vector<RingPoint> points;
    for (const auto& row : read_rows(words[2], 3)) {
        const std::string where = std::string(words[2]) + ", point " + std::to_string(points.size() + 1);
        points.push_back(ring_point(read_transient(row[2]), integer_field(row[0], where), number_field(row[1], where)));
    }
    write_ring_points("-", points);
    return 0;
}

int ring_bands_command(int count, char** words) {
    expect(count, 5, "ring-bands GRID VLO VHI");
    const auto figures = band_figures(read_ring_points(words[2]), number(words[3]), number(words[4]));
    figure("fmin_ghz", figures.fmin_ghz, 4);
    figure("fmax_ghz", figures.fmax_ghz, 4);
    figure("overlap_pct", figures.overlap_pct, 2);
    return 0;
}

int ring_channels_command(int count, char** words) {
    if (count < 5) throw MeasureError("usage: measure ring-channels GRID VMID CHANNEL_GHZ...");
    const auto grid = read_ring_points(words[2]);
    const double vmid = number(words[3]);
    std::printf("channel_ghz,band,vreg_v\n");
    for (int word = 4; word < count; ++word) {
        const auto pick = channel_band(grid, number(words[word]), vmid);
        std::printf("%.1f,%d,%.4f\n", pick.channel_ghz, pick.band, pick.vreg);
    }
    return 0;
}

int band_search_command(int count, char** words) {
    expect(count, 3 + band_count, "band-search CHANNEL_HZ RING_HZ... (bands 0 to 7, at VMID)");
    const double channel = number(words[2]);
    std::vector<double> counts;
    for (int band = 0; band < band_count; ++band) counts.push_back(trial_count(number(words[3 + band]), channel));
    const auto found = band_search(counts);
    std::vector<int> printed;
    for (int band : found.path) {
        if (std::find(printed.begin(), printed.end(), band) != printed.end()) continue;
        figure("count_b" + std::to_string(band), counts[band], 3);
        printed.push_back(band);
    }
    auto listed = [](const std::vector<int>& bands) {
        std::string text;
        for (int band : bands) text += (text.empty() ? "" : " ") + std::to_string(band);
        return text;
    };
    std::printf("path = %s\n", listed(found.path).c_str());
    std::printf("read_bands = %s\n", listed(found.read_bands).c_str());
    figure("band", found.band, 0);
    return 0;
}

int ring_lock_command(int count, char** words) {
    expect(count, 3, "ring-lock LIST (lines: CHANNEL_GHZ BAND VREG RAW, three a channel)");
    std::vector<double> channels;
    std::map<double, std::vector<RingPoint>> points;
    int line = 0;
    for (const auto& row : read_rows(words[2], 4)) {
        const std::string where = std::string(words[2]) + ", point " + std::to_string(++line);
        const double channel = number_field(row[0], where);
        if (!points.count(channel)) channels.push_back(channel);
        points[channel].push_back(ring_point(read_transient(row[3]), integer_field(row[1], where), number_field(row[2], where)));
    }
    for (double channel : channels) {
        const auto figures = channel_figures(channel, points[channel]);
        const std::string tag = frequency_tag(channel);
        figure("band_" + tag, figures.band, 0);
        figure("vreg_" + tag + "_v", figures.vreg, 4);
        figure("kvco_" + tag + "_ghz_per_v", figures.kvco_ghz_per_v, 2);
        figure("ivreg_" + tag + "_ma", figures.ivreg_ma, 3);
        figure("ivdd_" + tag + "_ua", figures.ivdd_ua, 2);
        figure("duty_" + tag + "_pct", figures.duty_pct, 2);
    }
    return 0;
}

int restorer_command(int count, char** words) {
    expect(count, 3, "restorer LIST (lines: FREQ_HZ RAW)");
    int line = 0;
    for (const auto& row : read_rows(words[2], 2)) {
        const std::string where = std::string(words[2]) + ", point " + std::to_string(++line);
        const double frequency = number_field(row[0], where);
        const auto figures = restorer_point(read_transient(row[1]));
        const std::string tag = frequency_tag(frequency / 1e9);
        figure("restorer_duty_" + tag + "_pct", figures.duty_pct, 2);
        figure("restorer_swing_" + tag + "_pct", figures.swing_pct, 1);
        figure("restorer_ivdd_" + tag + "_ua", figures.ivdd_ua, 2);
    }
    return 0;
}

// NETLISTS
int transistors_command(int count, char** words) {
    expect(count, 4, "transistors NETLIST CELL");
    figure("transistors", transistor_count(words[2], words[3]), 0);
    return 0;
}

// LIMITS AND MARGINS
namespace {

std::vector<std::string> configurations(int count, char** words, int first) {
    std::vector<std::string> paths;
    for (int index = first; index < count; ++index) paths.push_back(words[index]);
    return paths;
}

std::string status_of(const Limit& limit, bool measured, double figure) {
    std::string status = !measured ? "not measured" : margin(limit, figure) >= 0 ? "met" : "missed";
    return limit.stretch ? status + " (stretch)" : status;
}

} // namespace

int wire_margins_command(int count, char** words) {
    if (count < 5) throw MeasureError("usage: measure wire-margins VALUES_1X VALUES_2X CONFIG...");
    const auto limits = read_limits(configurations(count, words, 4));
    const RowValues single = read_row_values(words[2]), doubled = read_row_values(words[3]);
    for (const auto* values : {&single, &doubled}) {
        for (const auto& key : values->order) {
            bool known = false;
            for (const auto& limit : limits) known = known || limit.name == key.first;
            if (!known) throw MeasureError("row " + key.first + " of a values table has no limit in the configurations");
        }
    }

    std::printf("row,where,unit,limit,figure_1x,margin_1x,figure_2x,margin_2x,margin_change,status_2x\n");
    for (const auto& limit : limits) {
        // corners in the order that the 1x table gives them, then any that only the 2x table has
        std::vector<std::string> corners;
        for (const auto* values : {&single, &doubled}) {
            for (const auto& key : values->order) {
                if (key.first != limit.name) continue;
                bool listed = false;
                for (const auto& corner : corners) listed = listed || corner == key.second;
                if (!listed) corners.push_back(key.second);
            }
        }
        if (corners.empty()) {
            std::printf("%s,,%s,%s,,,,,,%s\n", limit.name.c_str(), limit.unit.c_str(), limit_text(limit).c_str(),
                        status_of(limit, false, 0).c_str());
            continue;
        }
        for (const auto& corner : corners) {
            const auto key = std::make_pair(limit.name, corner);
            const bool has_single = single.value.count(key), has_doubled = doubled.value.count(key);
            const double one = has_single ? single.value.at(key) : 0, two = has_doubled ? doubled.value.at(key) : 0;
            const std::string figure_1x = has_single ? shown(one) : "";
            const std::string margin_1x = has_single ? shown(margin(limit, one)) : "";
            const std::string figure_2x = has_doubled ? shown(two) : "";
            const std::string margin_2x = has_doubled ? shown(margin(limit, two)) : "";
            const std::string change = has_single && has_doubled ? shown(margin(limit, two) - margin(limit, one)) : "";
            std::printf("%s,%s,%s,%s,%s,%s,%s,%s,%s,%s\n", limit.name.c_str(), corner.c_str(), limit.unit.c_str(),
                        limit_text(limit).c_str(), figure_1x.c_str(), margin_1x.c_str(), figure_2x.c_str(), margin_2x.c_str(),
                        change.c_str(), status_of(limit, has_doubled, two).c_str());
        }
    }
    return 0;
}

int judge_command(int count, char** words) {
    if (count < 5) throw MeasureError("usage: measure judge BENCH LOG CONFIG...");
    const std::string prefix = std::string(words[2]) + ".";
    const auto printed = read_printed(words[3]);
    std::printf("row,figure,unit,limit,value,margin,status\n");
    for (const auto& limit : read_limits(configurations(count, words, 4))) {
        if (limit.figure.compare(0, prefix.size(), prefix) != 0) continue;
        const std::string key = limit.figure.substr(prefix.size());
        const auto found = printed.find(key);
        const bool measured = found != printed.end();
        std::printf("%s,%s,%s,%s,%s,%s,%s\n", limit.name.c_str(), key.c_str(), limit.unit.c_str(), limit_text(limit).c_str(),
                    measured ? shown(found->second).c_str() : "", measured ? shown(margin(limit, found->second)).c_str() : "",
                    status_of(limit, measured, measured ? found->second : 0).c_str());
    }
    return 0;
}

int worked_command(int count, char** words) {
    expect(count, 4, "worked STATUS LOG");
    const int status = integer_field(words[2], "exit status");
    if (status < 0) throw MeasureError(std::string("not an exit status: ") + words[2]);
    const std::string failure = run_failure(status, read_printed(words[3]));
    std::printf("%s\n", failure.empty() ? "worked" : ("failed: " + failure).c_str());
    return 0;
}

} // namespace strobe
