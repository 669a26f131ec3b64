// Command-line measurements on ngspice raw files for the benches.
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include "commands.hpp"
#include "lock_range.hpp"
#include "loop_fit.hpp"
#include "noise.hpp"
#include "pump_charge.hpp"
#include "raw_file.hpp"
#include "tone.hpp"
#include "trajectory.hpp"
#include "waveform.hpp"

using namespace strobe;

namespace {

const char* usage =
    "usage: measure ends RAW TSTOP\n"
    "       measure freq RAW SIGNAL LEVEL FROM TO\n"
    "       measure duty RAW SIGNAL LEVEL FROM TO\n"
    "       measure average RAW SIGNAL FROM TO\n"
    "       measure width RAW SIGNAL LEVEL FROM TO\n"
    "       measure transfer RAW IN OUT FREQ FROM TO\n"
    "       measure spur RAW SIGNAL FREQ FROM TO GAIN_HZ_PER_V\n"
    "       measure loop-fit TABLE FIT [provisional]\n"
    "       measure pump-charge TABLE KEYS LEAK_A\n"
    "       measure edges RAW SIGNAL LEVEL rising|falling\n"
    "       measure phases RAW REF DIV LEVEL [FROM]\n"
    "       measure sample RAW SIGNAL STEP\n"
    "       measure lock RAW REF DIV OUT LEVEL CYCLES COUNT WINDOW_PS DRIFT_PS\n"
    "       measure ic RAW PREFIX...\n"
    "       measure gate-stimulus PERIOD FOLDER...\n"
    "       measure gate PERIOD RAW EVENTS [RAW EVENTS...]\n"
    "       measure sweep-stimulus STIM START_GHZ END_GHZ RATIO START_CYCLES END_CYCLES\n"
    "       measure tspc LIST\n"
    "       measure ring-grid LIST\n"
    "       measure ring-bands GRID VLO VHI\n"
    "       measure ring-channels GRID VMID CHANNEL_GHZ...\n"
    "       measure band-search CHANNEL_HZ RING_HZ...\n"
    "       measure ring-lock LIST\n"
    "       measure restorer LIST\n"
    "       measure transistors NETLIST CELL\n"
    "       measure wire-margins VALUES_1X VALUES_2X CONFIG...\n"
    "       measure judge BENCH LOG CONFIG...\n"
    "       measure worked STATUS LOG\n"
    "       measure isf RAW SIGNAL LEVEL FROM SKIP KICKS OUT\n"
    "       measure isf-compare ISF_A ISF_B NODE\n"
    "       measure cycle-points RAW REF LEVEL FROM TO COUNT SIGNAL...\n"
    "       measure noise-fit RAW FROM_HZ TO_HZ\n"
    "       measure phase-noise FREQ_HZ CORNER_HZ ISF NODE NOISE NODES [ISF NODE NOISE NODES]...\n"
    "       measure lock-corner FREE_HZ OUTPUT_HZ LOW_FRAC HIGH_FRAC\n"
    "       measure slew RAW SIGNAL LEVEL SPAN rising|falling FROM TO\n"
    "       measure delay RAW CAUSE rising|falling EFFECT rising|falling LEVEL FROM TO\n"
    "       measure noise-grid NOISE_RAW SCALE\n"
    "       measure edge-noise RATE (voltage NOISE_RAW SLEW SWING | current NOISE_RAW DURATION CURRENT)...\n"
    "       measure thermal-noise OHMS CELSIUS\n"
    "       measure reference-noise DBC_PER_HZ CARRIER_HZ\n"
    "       measure peak RAW SIGNAL high|low SUPPLY FROM TO SHARE\n"
    "       measure charge-gain TABLE\n";

// Hysteresis of a fifth of the threshold keeps small ringing out of the edge lists
std::vector<double> edges(const Plot& plot, const std::string& signal, double level, Edge edge) {
    return crossings(plot["time"], plot[signal], level, edge, 0.2 * std::abs(level));
}

void print(const char* name, double value) { std::printf("%s = %.9g\n", name, value); }

void print_grid(const char* name, const GridDensity& grid) {
    std::printf("%s =", name);
    for (double value : grid) std::printf(" %.6e", value);
    std::printf("\n");
}

Edge sense_of(const std::string& word) {
    if (word == "rising") return Edge::rising;
    if (word == "falling") return Edge::falling;
    throw MeasureError(usage);
}

// NOISE DENSITIES ON THE GRID
int noise_command(int count, char** words) {
    const std::string command = words[1];
    if (command == "noise-grid" && count == 4) {
        const double scale = number(words[3]);
        if (!(scale > 0)) throw MeasureError("the scale must be positive");
        GridDensity grid = on_grid(noise_spectrum(read_raw(words[2])));
        for (double& value : grid) value *= scale;
        print_grid("density", grid);
        print("density_10mhz", grid[3]);
        print("root_density_10mhz", std::sqrt(grid[3]));
        return 0;
    }
    if (command == "edge-noise" && count >= 6) {
        const double rate = number(words[2]);
        GridDensity sum{};
        double variance = 0;
        int word = 3;
        while (word < count) {
            const std::string kind = words[word];
            EdgeNoise term;
            if (kind == "voltage" && word + 3 < count) {
                term = voltage_edge_noise(noise_spectrum(read_raw(words[word + 1])), number(words[word + 2]), number(words[word + 3]), rate);
                word += 4;
            } else if (kind == "current" && word + 3 < count) {
                term = current_edge_noise(noise_spectrum(read_raw(words[word + 1])), number(words[word + 2]), number(words[word + 3]), rate);
                word += 4;
            } else {
                throw MeasureError(usage);
            }
            for (std::size_t index = 0; index < sum.size(); ++index) sum[index] += term.density[index];
            variance += term.rms * term.rms;
        }
        print_grid("density", sum);
        print("density_10mhz", sum[3]);
        print("rms_s", std::sqrt(variance));
        return 0;
    }
    if (command == "thermal-noise" && count == 4) {
        const GridDensity grid = thermal_noise(number(words[2]), number(words[3]));
        print_grid("density", grid);
        print("root_density", std::sqrt(grid[0]));
        return 0;
    }
    if (command == "reference-noise" && count == 4) {
        const GridDensity grid = reference_noise(number(words[2]), number(words[3]));
        print_grid("density", grid);
        print("rms_to_nyquist_s", std::sqrt(grid[0] * number(words[3]) / 2));
        return 0;
    }
    throw MeasureError(usage);
}

int run(int count, char** words) {
    if (count < 3) throw MeasureError(usage);
    const std::string command = words[1];
    if (command == "ilfd-lock") return ilfd_lock_command(count, words);
    if (command == "ilfd-free") return ilfd_free_command(count, words);
    if (command == "ilfd-rate") return ilfd_rate_command(count, words);
    if (command == "code-keep") return code_keep_command(count, words);
    if (command == "lock-edge") return lock_edge_command(count, words);

    if (command == "gate-stimulus") return gate_stimulus_command(count, words);
    if (command == "gate") return gate_command(count, words);
    if (command == "sweep-stimulus") return sweep_stimulus_command(count, words);
    if (command == "tspc") return tspc_command(count, words);
    if (command == "ring-grid") return ring_grid_command(count, words);
    if (command == "ring-bands") return ring_bands_command(count, words);
    if (command == "ring-channels") return ring_channels_command(count, words);
    if (command == "band-search") return band_search_command(count, words);
    if (command == "ring-lock") return ring_lock_command(count, words);
    if (command == "restorer") return restorer_command(count, words);
    if (command == "transistors") return transistors_command(count, words);
    if (command == "trajectory") return trajectory_command(count, words);
    if (command == "settled") return settled_command(count, words);
    if (command == "wire-margins") return wire_margins_command(count, words);
    if (command == "judge") return judge_command(count, words);
    if (command == "worked") return worked_command(count, words);
    if (command == "isf") return isf_command(count, words);
    if (command == "isf-compare") return isf_compare_command(count, words);
    if (command == "cycle-points") return cycle_points_command(count, words);
    if (command == "noise-fit") return noise_fit_command(count, words);
    if (command == "phase-noise") return phase_noise_command(count, words);
    if (command == "lock-corner") return lock_corner_command(count, words);
    if (command == "peak") return peak_command(count, words);
    if (command == "charge-gain") return charge_gain_command(count, words);
    if (command == "noise-grid" || command == "edge-noise" || command == "thermal-noise" || command == "reference-noise")
        return noise_command(count, words);

    // Initial conditions from the first point of a transient, which is its operating point with
    // the deck's .ic held, for the node voltages under the given prefixes
    if (command == "ic" && count >= 4) {
        const Plot start = read_transient(words[2]);
        int found = 0;
        for (std::size_t index = 0; index < start.variables.size(); ++index) {
            const std::string& name = start.variables[index];
            if (name.size() < 4 || name.compare(0, 2, "v(") != 0) continue;
            const std::string node = name.substr(2, name.size() - 3);
            for (int prefix = 3; prefix < count; ++prefix) {
                if (node.compare(0, std::string(words[prefix]).size(), words[prefix]) != 0) continue;
                std::printf(".ic v(%s)=%.9g\n", node.c_str(), start.values[index][0]);
                ++found;
                break;
            }
        }
        if (found == 0) throw MeasureError("no node under the given prefixes");
        return 0;
    }

    // The model's fit from the model bench's table of block figures
    if (command == "loop-fit" && (count == 4 || (count == 5 && std::string(words[4]) == "provisional"))) {
        std::ifstream in(words[2], std::ios::binary);
        if (!in) throw MeasureError(std::string(words[2]) + ": cannot open the table");
        std::ostringstream text;
        const LoopFitFigures found = write_loop_fit(read_loop_records(in, words[2]), text, count == 5);
        std::ofstream out(words[3], std::ios::binary);
        if (!(out << text.str()) || !out.flush()) throw MeasureError(std::string(words[3]) + ": cannot write the fit");
        print("static_error_ps", found.static_error * 1e12);
        print("reg_pole_mhz", found.pole / 1e6);
        print("reg_gain_v_per_v", found.gain);
        print("reg_offset_mv", found.offset * 1e3);
        std::printf("%s", found.pump.c_str());
        return 0;
    }

    // Each channel's charge law from the charge records of a table, as fit-file lines in KEYS
    if (command == "pump-charge" && count == 5) {
        std::ifstream in(words[2], std::ios::binary);
        if (!in) throw MeasureError(std::string(words[2]) + ": cannot open the table");
        const LoopRecords table = read_loop_records(in, words[2]);
        std::vector<ChargeRun> runs;
        for (const auto& entry : table.records) {
            if (entry.first != "charge") throw MeasureError(std::string(words[2]) + ":" + std::to_string(entry.second.first) + ": only charge records belong here");
            const auto& fields = entry.second.second;
            if (fields[0] != std::floor(fields[0]) || fields[1] != std::floor(fields[1]))
                throw MeasureError(std::string(words[2]) + ":" + std::to_string(entry.second.first) + ": channel and code are whole numbers");
            runs.push_back(ChargeRun{static_cast<int>(fields[0]), static_cast<int>(fields[1]), {fields[2], fields[3] * 2.5e-9}});
        }
        std::ostringstream keys, figures;
        const ChargeKeys found = write_charge_keys(runs, number(words[4]), 2.5e-9, 3, keys, figures);
        std::ofstream out(words[3], std::ios::binary);
        if (!(out << keys.str()) || !out.flush()) throw MeasureError(std::string(words[3]) + ": cannot write the keys");
        std::printf("%s", figures.str().c_str());
        print("static_error_ps", found.static_error * 1e12);
        print("offset_ps", found.offset * 1e12);
        return 0;
    }

    const Plot plot = read_transient(words[2]);
    const auto& time = plot["time"];

    if (command == "ends" && count == 4) {
        const double stop = number(words[3]);
        print("points", static_cast<double>(plot.points()));
        print("end_s", time.back());
        return time.back() >= stop * (1 - 1e-6) ? 0 : 1;
    }
    if (command == "freq" && count == 7) {
        const auto rising = window(edges(plot, words[3], number(words[4]), Edge::rising), number(words[5]), number(words[6]));
        print("freq_hz", frequency(rising));
        print("periods", static_cast<double>(rising.size() - 1));
        return 0;
    }
    if (command == "duty" && count == 7) {
        const double level = number(words[4]), from = number(words[5]), to = number(words[6]);
        const auto widths = pulse_widths(window(edges(plot, words[3], level, Edge::rising), from, to),
                                         window(edges(plot, words[3], level, Edge::falling), from, to));
        print("duty_mean", widths.mean_duty);
        print("high_min", widths.shortest_high);
        print("low_min", widths.shortest_low);
        print("periods", widths.periods);
        return 0;
    }
    if (command == "average" && count == 6) {
        print("average", average(time, plot[words[3]], number(words[4]), number(words[5])));
        return 0;
    }
    if (command == "width" && count == 7) {
        print("width_s", time_above(time, plot[words[3]], number(words[4]), number(words[5]), number(words[6])));
        return 0;
    }
    if (command == "transfer" && count == 8) {
        const Transfer found = transfer(time, plot[words[3]], plot[words[4]], number(words[5]), number(words[6]), number(words[7]));
        print("gain", found.gain);
        print("phase_deg", found.phase * 180 / 3.14159265358979323846);
        print("pole_hz", found.pole);
        return 0;
    }
    // Ripple on a control at FREQ over whole periods, the line through it removed, and the
    // sideband that it puts on an oscillator of the given gain
    if (command == "spur" && count == 8) {
        const double frequency = number(words[4]), from = number(words[5]);
        const Tone ripple = tone_over_drift(time, plot[words[3]], frequency, from, number(words[6]));
        const double sideband = fm_sideband_dbc(ripple.amplitude, number(words[7]), frequency);
        print("ripple_mv", ripple.amplitude * 1e3);
        print("ripple_phase_deg", ripple.phase * 180 / 3.14159265358979323846);
        print("mean_v", ripple.mean);
        print("drift_mv_per_us", ripple.drift * 1e-3);
        print("periods", ripple.periods);
        print("from_s", std::max(from, time.front()));
        print("to_s", std::max(from, time.front()) + ripple.periods / frequency);
        print("spur_dbc", sideband);
        print("spur_rejection_db", -sideband);
        return 0;
    }
    if (command == "edges" && count == 6) {
        const std::string sense = words[5];
        if (sense != "rising" && sense != "falling") throw MeasureError(usage);
        for (double edge : edges(plot, words[3], number(words[4]), sense == "rising" ? Edge::rising : Edge::falling))
            std::printf("%.12g\n", edge);
        return 0;
    }
    if (command == "slew" && count == 9) {
        const double level = number(words[4]), span = number(words[5]);
        print("slew_v_per_s", slew(time, plot[words[3]], level, span, sense_of(words[6]), number(words[7]), number(words[8])));
        return 0;
    }
    if (command == "delay" && count == 10) {
        const double level = number(words[7]), from = number(words[8]), to = number(words[9]);
        const auto cause = edges(plot, words[3], level, sense_of(words[4]));
        const auto effect = window(edges(plot, words[5], level, sense_of(words[6])), from, to);
        print("delay_s", mean_delay(cause, effect));
        return 0;
    }
    if (command == "phases" && (count == 6 || count == 7)) {
        const double level = number(words[5]);
        const auto reference = window(edges(plot, words[3], level, Edge::rising), count == 7 ? number(words[6]) : time.front(), time.back());
        const auto errors = phase_errors(reference, edges(plot, words[4], level, Edge::rising));
        std::printf("time_s,phase_error_ps\n");
        for (std::size_t index = 0; index < errors.size(); ++index) std::printf("%.12g,%.4f\n", reference[index], errors[index] * 1e12);
        return 0;
    }
    if (command == "sample" && count == 5) {
        const double step = number(words[4]);
        if (!(step > 0)) throw MeasureError("the sample step must be positive");
        const auto& value = plot[words[3]];
        std::printf("time_s,%s\n", words[3]);
        for (double moment = time.front(); moment + step <= time.back(); moment += step)
            std::printf("%.12g,%.9g\n", moment, average(time, value, moment, moment + step));
        return 0;
    }
    if (command == "lock" && count == 11) {
        const double level = number(words[6]);
        const int cycles = whole(words[7]), expected = whole(words[8]);
        const double limit = number(words[9]) * 1e-12, most_drift = number(words[10]) * 1e-12;

        // the last CYCLES whole reference cycles
        auto reference = edges(plot, words[3], level, Edge::rising);
        if (static_cast<int>(reference.size()) < cycles + 1) throw MeasureError("fewer reference cycles than the lock window");
        reference.erase(reference.begin(), reference.end() - (cycles + 1));
        const auto errors = phase_errors(reference, edges(plot, words[4], level, Edge::rising));
        const auto fast = edges(plot, words[5], level, Edge::rising);
        const auto counts = counts_per_cycle(reference, fast);
        const auto output_cycles = cycles_per_cycle(reference, fast);

        double lowest = 1e300, highest = -1e300;
        for (double error : errors) {
            lowest = std::min(lowest, error);
            highest = std::max(highest, error);
        }
        int fewest = counts.front(), most = counts.front();
        for (int value : counts) {
            fewest = std::min(fewest, value);
            most = std::max(most, value);
        }
        const double moved = drift(reference, errors);
        const bool locked = highest <= limit && lowest >= -limit && std::abs(moved) < most_drift && fewest == expected && most == expected;

        print("window_cycles", cycles);
        print("phase_error_min_ps", lowest * 1e12);
        print("phase_error_max_ps", highest * 1e12);
        print("phase_error_last_ps", errors.back() * 1e12);
        print("drift_ps", moved * 1e12);
        print("count_min", fewest);
        print("count_max", most);
        print("cycles_min", *std::min_element(output_cycles.begin(), output_cycles.end()));
        print("cycles_max", *std::max_element(output_cycles.begin(), output_cycles.end()));
        print("locked", locked ? 1 : 0);
        return 0;
    }
    throw MeasureError(usage);
}

} // namespace

int main(int count, char** words) {
    try {
        return run(count, words);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "measure: %s\n", error.what());
        return 2;
    }
}
