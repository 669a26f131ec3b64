#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <string>
#include <vector>

#include "commands.hpp"
#include "oscillator.hpp"
#include "raw_file.hpp"
#include "table.hpp"
#include "waveform.hpp"

namespace strobe {

namespace {

constexpr double pi = 3.14159265358979323846;

// The frequencies of the model's noise file
const std::vector<double> noise_grid = {1e6, 2e6, 5e6, 1e7, 2e7, 5e7, 1e8, 2e8};

std::vector<double> rising_edges(const Plot& plot, const std::string& signal, double level) {
    return fine_crossings(plot["time"], plot[signal], level, true);
}

void figure(const std::string& name, double value) { std::printf("%s = %.9g\n", name.c_str(), value); }

void series(const std::string& name, const std::vector<double>& values) {
    std::printf("%s =", name.c_str());
    for (double value : values) std::printf(" %.6g", value);
    std::printf("\n");
}

std::vector<Sensitivity> read_isf(const std::string& path, const std::string& node) {
    std::vector<Sensitivity> points;
    for (const auto& row : read_rows(path, 3)) {
        if (row[0] != node) continue;
        points.push_back({row[0], number_field(row[1], path), number_field(row[2], path)});
    }
    if (points.empty()) throw MeasureError(path + ": no ISF points of node " + node);
    return points;
}

} // namespace

// ISF FROM CHARGE KICKS
int isf_command(int count, char** words) {
    if (count != 9) throw MeasureError("usage: measure isf RAW SIGNAL LEVEL FROM SKIP KICKS OUT");
    const Plot plot = read_transient(words[2]);
    const auto rising = rising_edges(plot, words[3], number(words[4]));

    std::vector<Kick> kicks;
    for (const auto& row : read_rows(words[7], 3)) kicks.push_back({number_field(row[0], words[7]), number_field(row[1], words[7]), row[2]});
    check_kick_steps(plot["time"], kicks);
    const double skipped = number(words[6]);
    if (skipped < 0 || skipped != std::floor(skipped)) throw MeasureError("the edges to skip must be a whole count");
    const int skip = static_cast<int>(skipped);
    const KickResponse found = kick_response(rising, kicks, number(words[5]), skip);

    // A scatter of the steady edges that is not small against the shifts means the kicks came
    // before the oscillator settled, or were lost in the solver's error.
    if (found.residual_rms > 0.05 * found.shift_rms)
        throw MeasureError("the steady edges scatter by " + std::to_string(found.residual_rms * 1e15) + " fs rms about their fit, against " +
                           std::to_string(found.shift_rms * 1e15) + " fs rms of shift");

    for (const auto& [node, gap] : kick_gaps(found.points)) figure("isf_" + node + "_largest_gap", gap);

    std::ofstream out(words[8]);
    if (!out) throw MeasureError(std::string(words[8]) + ": can't write");
    std::map<std::string, std::pair<double, double>> extremes;
    for (const auto& point : found.points) {
        char line[160];
        std::snprintf(line, sizeof line, "%s %.6f %.9g\n", point.node.c_str(), point.phase, point.isf);
        out << line;
        auto& range = extremes.try_emplace(point.node, point.isf, point.isf).first->second;
        range.first = std::min(range.first, point.isf);
        range.second = std::max(range.second, point.isf);
    }
    if (!out.flush()) throw MeasureError(std::string(words[8]) + ": write failed");

    figure("kicks", static_cast<double>(found.points.size()));
    figure("edges", found.edges);
    figure("period_s", found.period);
    figure("alternation_fs", found.alternation * 1e15);
    figure("residual_fs", found.residual_rms * 1e15);
    figure("shift_rms_fs", found.shift_rms * 1e15);
    for (const auto& [node, range] : extremes) {
        figure("isf_" + node + "_min_rad_per_fc", range.first * 1e-15);
        figure("isf_" + node + "_max_rad_per_fc", range.second * 1e-15);
    }
    return 0;
}

// Two ISF runs of the same kicks, the second of another charge: linear if they agree
int isf_compare_command(int count, char** words) {
    if (count != 5) throw MeasureError("usage: measure isf-compare ISF_A ISF_B NODE");
    const auto first = read_isf(words[2], words[4]), second = read_isf(words[3], words[4]);
    if (first.size() != second.size()) throw MeasureError("the two ISF runs hold different numbers of kicks");
    double peak = 0, difference = 0, phase = 0;
    for (std::size_t index = 0; index < first.size(); ++index) {
        peak = std::max(peak, std::abs(first[index].isf));
        difference = std::max(difference, std::abs(first[index].isf - second[index].isf));
        double apart = std::abs(first[index].phase - second[index].phase);
        phase = std::max(phase, std::min(apart, 1 - apart));
    }
    if (!(peak > 0)) throw MeasureError("the first ISF is zero everywhere");
    figure("isf_difference_pct", 100 * difference / peak);
    figure("phase_difference", phase);
    return 0;
}

// NODE VOLTAGES OVER THE CYCLE
int cycle_points_command(int count, char** words) {
    if (count < 9) throw MeasureError("usage: measure cycle-points RAW REF LEVEL FROM TO COUNT SIGNAL...");
    const Plot plot = read_transient(words[2]);
    std::vector<std::vector<double>> signals;
    for (int word = 8; word < count; ++word) signals.push_back(plot[words[word]]);
    const int phases = whole(words[7]);
    const auto points = cycle_points(plot["time"], signals, rising_edges(plot, words[3], number(words[4])), number(words[5]),
                                     number(words[6]), phases);
    for (int phase = 0; phase < phases; ++phase) {
        std::printf("%.6f", static_cast<double>(phase) / phases);
        for (double value : points[phase]) std::printf(" %.9g", value);
        std::printf("\n");
    }
    return 0;
}

// WHITE AND FLICKER PARTS OF A .NOISE SPECTRUM
// ngspice writes onoise_spectrum as a root density, so it is squared here.
int noise_fit_command(int count, char** words) {
    if (count != 5) throw MeasureError("usage: measure noise-fit RAW FROM_HZ TO_HZ");
    for (const Plot& plot : read_raw(words[2])) {
        if (plot.variables.empty() || plot.variables.front() != "frequency") continue;
        const auto& root = plot["onoise_spectrum"];
        std::vector<double> density;
        for (double value : root) density.push_back(value * value);
        const NoiseFit found = fit_noise(plot["frequency"], density, number(words[3]), number(words[4]));
        figure("white_a2_per_hz", found.white);
        figure("flicker_a2", found.flicker);
        figure("flicker_corner_hz", found.white > 0 ? found.flicker / found.white : 0);
        figure("fit_error_pct", 100 * found.worst_error);
        figure("points", found.points);
        return 0;
    }
    throw MeasureError(std::string(words[2]) + ": no noise spectrum");
}

// PHASE NOISE FROM ISF AND NOISE OVER THE CYCLE
// Groups of four words: ISF file, node, noise file (phase, white, flicker), node count. CORNER_HZ
// above zero high-passes the result, as injection locking does to the locked oscillator's own noise.
int phase_noise_command(int count, char** words) {
    if (count < 8 || (count - 4) % 4 != 0)
        throw MeasureError("usage: measure phase-noise FREQ_HZ CORNER_HZ ISF NODE NOISE NODES [ISF NODE NOISE NODES]...");
    const double frequency = number(words[2]), corner = number(words[3]);
    if (!(frequency > 0) || corner < 0) throw MeasureError("the oscillator frequency must be positive and the corner not negative");

    std::vector<NodeGroup> groups;
    for (int word = 4; word < count; word += 4) {
        NodeGroup group;
        group.isf = read_isf(words[word], words[word + 1]);
        for (const auto& row : read_rows(words[word + 2], 3))
            group.noise.push_back({number_field(row[0], words[word + 2]), number_field(row[1], words[word + 2]),
                                   number_field(row[2], words[word + 2])});
        group.nodes = whole(words[word + 3]);
        groups.push_back(group);
    }
    const PhaseNoise noise = phase_noise(groups);
    const double timing = 1 / (4 * pi * pi * frequency * frequency);

    std::vector<double> phase, time;
    for (double f : noise_grid) {
        phase.push_back(phase_density(noise, f, corner));
        time.push_back(phase.back() * timing);
    }
    figure("white_rad2_hz", noise.white);
    figure("flicker_rad2_hz2", noise.flicker);
    figure("flicker_corner_hz", noise.white > 0 ? noise.flicker / noise.white : 0);
    figure("pn_1mhz_dbc", 10 * std::log10(phase_density(noise, 1e6, 0) / 2));
    figure("pn_10mhz_dbc", 10 * std::log10(phase_density(noise, 1e7, 0) / 2));
    figure("pn_100mhz_dbc", 10 * std::log10(phase_density(noise, 1e8, 0) / 2));
    figure("jitter_free_ps", std::sqrt(phase_power(noise, 1e6, 2e8, 0) * timing) * 1e12);
    figure("jitter_ps", std::sqrt(phase_power(noise, 1e6, 2e8, corner) * timing) * 1e12);
    series("rad2_per_hz", phase);
    series("s2_per_hz", time);
    return 0;
}

int lock_corner_command(int count, char** words) {
    if (count != 6) throw MeasureError("usage: measure lock-corner FREE_HZ OUTPUT_HZ LOW_FRAC HIGH_FRAC");
    figure("corner_hz", lock_corner(number(words[2]), number(words[3]), number(words[4]), number(words[5])));
    return 0;
}

} // namespace strobe
