#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <limits>
#include <map>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

#include "blocks.hpp"
#include "controller.hpp"
#include "detector.hpp"
#include "fit.hpp"
#include "linear.hpp"
#include "noise.hpp"
#include "simulator.hpp"

using namespace strobe::model;

namespace {

const char* usage =
    "usage: strobe_model FIT COMMAND [NOISE] [OPTION VALUE]...\n"
    "  analysis   bandwidth and peaking of every channel            --icp C0,C1,C2,C3\n"
    "  codes      bandwidth and peaking of every channel at every     --with FIT,FIT --low-mhz L --high-mhz H\n"
    "             pump code, and the codes inside the limits           --peaking-db P\n"
    "  step       phase error at each ref edge after a phase step    --channel C --error-ps E --cycles K --icp C\n"
    "                                                                 --band B --code K --vctrl V\n"
    "  check      event-driven step against the linear loop           --channel C --step-ps S --cycles K --icp C --trace CSV\n"
    "  settle     settling from VMID with preset codes                --channel C|all --icp C --tolerance-ps T\n"
    "  lock       power-good to lock flag with the Verilated logic    --channel C|all --limit-us U\n"
    "  jitter     jitter by source from 1 to 200 MHz, ripple jitter    NOISE\n"
    "  spectrum   output phase noise by source, as CSV                 NOISE --channel C\n"
    "       strobe_model detector [OPTION VALUE]...\n"
    "  detector   mean pump current of the model's detector over a     --ref FILE --div FILE --from S --to S\n"
    "             window, on rising edges listed one a line            --up-ua U --down-ua D --reset-ps R\n"
    "                                                                 --blind-ref-ps B --blind-div-ps B\n"
    "                                                                 [--margin-ps M: count edges this near their blind time]\n";

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

class Options {
public:
    Options(int count, char** words, int first) {
        for (int index = first; index < count; index += 2) {
            const std::string key = words[index];
            if (key.rfind("--", 0) != 0 || index + 1 >= count) throw UsageError("options come as --name value");
            values_[key.substr(2)] = words[index + 1];
        }
    }

    std::string text(const std::string& key, const std::string& fallback) {
        used_.push_back(key);
        const auto found = values_.find(key);
        return found == values_.end() ? fallback : found->second;
    }

    double number(const std::string& key, double fallback) {
        const std::string value = text(key, "");
        if (value.empty()) return fallback;
        char* end = nullptr;
        const double parsed = std::strtod(value.c_str(), &end);
        if (end == value.c_str() || *end != '\0' || !std::isfinite(parsed)) throw UsageError("--" + key + " needs a number");
        return parsed;
    }

    int integer(const std::string& key, int fallback, int low, int high) {
        const double value = number(key, fallback);
        if (value != std::floor(value) || value < low || value > high)
            throw UsageError("--" + key + " must be a whole number from " + std::to_string(low) + " to " + std::to_string(high));
        return static_cast<int>(value);
    }

    void check_all_used() const {
        for (const auto& entry : values_)
            if (std::find(used_.begin(), used_.end(), entry.first) == used_.end())
                throw UsageError("unknown option --" + entry.first);
    }

private:
    std::map<std::string, std::string> values_;
    std::vector<std::string> used_;
};

void figure(const std::string& name, double value) { std::printf("%s = %.6g\n", name.c_str(), value); }

std::vector<int> channels_of(Options& options) {
    const std::string choice = options.text("channel", "all");
    if (choice == "all") return {0, 1, 2, 3};
    if (choice.size() == 1 && choice[0] >= '0' && choice[0] <= '3') return {choice[0] - '0'};
    throw UsageError("--channel is 0 to 3 or all");
}

// Each channel runs its own code of the fit unless --icp gives one code or four
std::vector<int> icp_codes(Options& options, const LoopFit& fit) {
    const std::string list = options.text("icp", "");
    std::vector<int> codes(fit.pump_code.begin(), fit.pump_code.end());
    if (list.empty()) return codes;
    std::size_t start = 0;
    for (int index = 0; index < channel_count; ++index) {
        const auto comma = list.find(',', start);
        const std::string word = list.substr(start, comma == std::string::npos ? std::string::npos : comma - start);
        char* end = nullptr;
        const long code = std::strtol(word.c_str(), &end, 10);
        if (word.empty() || *end != '\0' || code < 0 || code >= pump_code_count) throw UsageError("--icp takes pump codes 0 to 15");
        codes[index] = static_cast<int>(code);
        if (comma == std::string::npos) {
            if (index == 0) std::fill(codes.begin(), codes.end(), codes[0]);
            else if (index != channel_count - 1) throw UsageError("--icp takes one code or four");
            return codes;
        }
        start = comma + 1;
    }
    throw UsageError("--icp takes one code or four");
}

// For each ref edge, the nearest div edge less the ref edge; NaN where none lies within half a period
std::vector<double> phase_errors(const RunRecord& record) {
    std::vector<double> errors;
    for (double edge : record.ref_edges) {
        const auto next = std::lower_bound(record.div_edges.begin(), record.div_edges.end(), edge);
        double best = std::numeric_limits<double>::infinity();
        if (next != record.div_edges.end()) best = *next - edge;
        if (next != record.div_edges.begin() && std::abs(*(next - 1) - edge) < std::abs(best)) best = *(next - 1) - edge;
        errors.push_back(std::abs(best) < reference_period / 2 ? best : std::nan(""));
    }
    return errors;
}

// PRESET RUNS

// Codes and VCTRL preset at the lock point, VREG settled, and the first div edge placed so that
// the detector reads the given error (div less ref) at the first ref edge.
struct PresetRun {
    OperatingPoint point;
    PresetController controller;
    LoopSimulator simulator;
    RunOptions options;

    PresetRun(const LoopFit& fit, int channel_index, int icp, double vctrl, double error)
        : PresetRun(fit, lock_point(fit, channel_index), icp, vctrl, error) {}

    PresetRun(const LoopFit& fit, const OperatingPoint& preset, int icp, double vctrl, double error)
        : point(preset), controller(point.band, point.code, channel(point.channel).mod, icp, 0), simulator(fit, controller) {
        AnalogState start;
        start.v1 = start.v2 = vctrl;
        start.vreg = vreg_target(fit, vctrl, segment_count);
        simulator.preset(start);
        const double ring = fit.ring_frequency(point.band, start.vreg);
        options.ref_start = channel(point.channel).ratio / ring - error;
    }
};

int icp_of(Options& options, const LoopFit& fit, int channel_index) {
    return options.integer("icp", fit.pump_code.at(channel_index), 0, pump_code_count - 1);
}

void analysis(const LoopFit& fit, Options& options) {
    const auto codes = icp_codes(options, fit);
    options.check_all_used();
    double low = std::numeric_limits<double>::infinity(), high = 0, peaking = 0;
    for (int index = 0; index < channel_count; ++index) {
        const OperatingPoint point = lock_point(fit, index);
        const LinearLoop loop = linear_loop(fit, point, codes[index]);
        const Response response = closed_loop_response(loop);
        const std::string prefix = "ch" + std::to_string(index) + "_";
        figure(prefix + "band", point.band);
        figure(prefix + "code", point.code);
        figure(prefix + "vctrl_v", point.vctrl);
        figure(prefix + "kvco_ghz_per_v", point.kvco / 1e9);
        figure(prefix + "icp", codes[index]);
        figure(prefix + "icp_ua", loop.icp * 1e6);
        figure(prefix + "bw_mhz", response.bandwidth / 1e6);
        figure(prefix + "peaking_db", response.peaking_db);
        low = std::min(low, response.bandwidth);
        high = std::max(high, response.bandwidth);
        peaking = std::max(peaking, response.peaking_db);
    }
    figure("bw_min_mhz", low / 1e6);
    figure("bw_max_mhz", high / 1e6);
    figure("peaking_db", peaking);
}

// Bandwidth and peaking of every channel at every pump code on this fit and those of --with. A
// code is inside when every fit gives a bandwidth within the limits and no more than the peaking,
// and the best code is the one whose worst bandwidth lies furthest inside, as a ratio.
void codes(const LoopFit& fit, Options& options) {
    std::vector<LoopFit> fits{fit};
    const std::string others = options.text("with", "");
    for (std::size_t start = 0; !others.empty() && start <= others.size();) {
        const auto comma = others.find(',', start);
        const std::string path = others.substr(start, comma == std::string::npos ? std::string::npos : comma - start);
        if (path.empty()) throw UsageError("--with takes fit files separated by commas");
        fits.push_back(read_fit(path));
        if (comma == std::string::npos) break;
        start = comma + 1;
    }
    const double low = options.number("low-mhz", 4.4) * 1e6, high = options.number("high-mhz", 18) * 1e6;
    const double most_peaking = options.number("peaking-db", 2);
    options.check_all_used();
    if (!(low > 0 && high > low)) throw UsageError("--low-mhz and --high-mhz must give a range");

    for (int index = 0; index < channel_count; ++index) {
        const std::string prefix = "ch" + std::to_string(index) + "_";
        int first = -1, last = -1, best = -1;
        double best_spare = -std::numeric_limits<double>::infinity();
        for (int code = 1; code < pump_code_count; ++code) {
            bool inside = true;
            double spare = std::numeric_limits<double>::infinity();
            for (const LoopFit& each : fits) {
                const Response response = closed_loop_response(linear_loop(each, lock_point(each, index), code));
                const std::string name = each.corner + "_" + prefix + "icp" + std::to_string(code) + "_";
                figure(name + "bw_mhz", response.bandwidth / 1e6);
                figure(name + "peaking_db", response.peaking_db);
                inside = inside && response.bandwidth >= low && response.bandwidth <= high && response.peaking_db <= most_peaking;
                spare = std::min(spare, std::min(response.bandwidth / low, high / response.bandwidth) - 1);
            }
            if (inside) {
                if (first < 0) first = code;
                last = code;
                if (spare > best_spare) {
                    best_spare = spare;
                    best = code;
                }
            }
        }
        figure(prefix + "icp_fit", fit.pump_code[index]);
        figure(prefix + "icp_low", first);
        figure(prefix + "icp_high", last);
        figure(prefix + "icp_best", best);
        if (best >= 0) figure(prefix + "icp_best_spare_pct", 100 * best_spare);
    }
}

void step(const LoopFit& fit, Options& options) {
    const int index = options.integer("channel", 3, 0, 3);
    const double error = options.number("error-ps", -100) * 1e-12;
    const int cycles = options.integer("cycles", 400, 1, 1000000);
    const int icp = icp_of(options, fit, index);

    // A band, code or VCTRL given here replaces the model's own lock point, so that the step
    // starts where a transistor run started.
    const int band = options.integer("band", -1, -1, band_count - 1);
    const int code = options.integer("code", -1, -1, code_count - 1);
    const double vctrl = options.number("vctrl", -1);
    options.check_all_used();
    OperatingPoint point;
    point.channel = index;
    if (band < 0 || code < 0 || vctrl < 0) point = lock_point(fit, index);
    if (band >= 0) point.band = band;
    if (code >= 0) point.code = code;
    if (vctrl >= 0) point.vctrl = vctrl;

    PresetRun run(fit, point, icp, point.vctrl, error);
    run.options.stop = run.options.ref_start + (cycles - 0.5) * reference_period;
    const RunRecord record = run.simulator.run(run.options);
    const auto errors = phase_errors(record);
    std::printf("time_s,phase_error_ps\n");
    for (std::size_t edge = 0; edge < errors.size(); ++edge) {
        if (std::isnan(errors[edge])) throw std::runtime_error("no div edge within half a period of ref edge " + std::to_string(edge));
        std::printf("%.12g,%.4f\n", record.ref_edges[edge], errors[edge] * 1e12);
    }
}

void check(const LoopFit& fit, Options& options) {
    const int index = options.integer("channel", 3, 0, 3);
    const double size = options.number("step-ps", 10) * 1e-12;
    const int cycles = options.integer("cycles", 400, 16, 1000000);
    const int icp = icp_of(options, fit, index);
    const std::string trace = options.text("trace", "");
    options.check_all_used();
    if (size == 0) throw UsageError("--step-ps must not be zero");

    // settle in lock first, then move every ref edge from edge `first` on
    const int first = 200;
    PresetRun run(fit, index, icp, lock_point(fit, index).vctrl, fit.pump_offset);
    run.options.step_time = run.options.ref_start + (first - 0.25) * reference_period;
    run.options.step = size;
    run.options.stop = run.options.ref_start + (first + cycles - 0.5) * reference_period;
    const RunRecord record = run.simulator.run(run.options);
    const auto errors = phase_errors(record);
    if (static_cast<int>(errors.size()) < first + cycles) throw std::runtime_error("the check run ended early");

    double before = 0;
    for (int edge = first - 16; edge < first; ++edge) before += errors[edge] / 16;
    std::vector<double> times;
    for (int k = 0; k < cycles; ++k) times.push_back(record.ref_edges[first + k] - record.ref_edges[first]);
    const LinearLoop loop = linear_loop(fit, run.point, icp);
    const auto linear = step_error(loop, size, times);

    std::FILE* table = nullptr;
    if (!trace.empty()) {
        table = std::fopen(trace.c_str(), "w");
        if (!table) throw std::runtime_error("cannot write " + trace);
        std::fprintf(table, "time_s,event_ps,linear_ps\n");
        for (int k = 0; k < cycles; ++k)
            std::fprintf(table, "%.12g,%.4f,%.4f\n", times[k], (errors[first + k] - before) * 1e12, linear[k] * 1e12);
        if (std::fclose(table) != 0) throw std::runtime_error("cannot write " + trace);
    }

    double worst = 0;
    int worst_cycle = 0;
    for (int k = 0; k < cycles; ++k) {
        if (std::isnan(errors[first + k])) throw std::runtime_error("a cycle slipped after the step");
        const double difference = std::abs(errors[first + k] - before - linear[k]);
        if (difference > worst) {
            worst = difference;
            worst_cycle = k;
        }
    }
    const Response response = closed_loop_response(loop);
    figure("check_channel", index);
    figure("check_step_ps", size * 1e12);
    figure("check_bw_mhz", response.bandwidth / 1e6);
    figure("check_first_event_ps", (errors[first] - before) * 1e12);
    figure("check_first_linear_ps", linear[0] * 1e12);
    figure("check_worst_cycle", worst_cycle);
    figure("check_worst_diff_pct", 100 * worst / std::abs(size));
}

void settle(const LoopFit& fit, Options& options) {
    const auto channels = channels_of(options);
    const int icp = options.integer("icp", -1, -1, pump_code_count - 1);
    const double tolerance = options.number("tolerance-ps", 5) * 1e-12;
    options.check_all_used();
    const int cycles = 4000;
    double worst = 0;
    for (int index : channels) {
        PresetRun run(fit, index, icp < 0 ? fit.pump_code[index] : icp, fit.vmid, 0);
        run.options.stop = run.options.ref_start + (cycles - 0.5) * reference_period;
        const RunRecord record = run.simulator.run(run.options);
        const auto errors = phase_errors(record);
        double final = 0;
        for (int edge = cycles - 16; edge < cycles; ++edge) final += errors[edge] / 16;
        if (std::isnan(final)) throw std::runtime_error("channel " + std::to_string(index) + " has not settled after the run");
        int last_out = -1;
        for (int edge = 0; edge < cycles; ++edge)
            if (std::isnan(errors[edge]) || std::abs(errors[edge] - final) > tolerance) last_out = edge;
        if (last_out > cycles - 64) throw std::runtime_error("channel " + std::to_string(index) + " has not settled after the run");
        const double time = (record.ref_edges[last_out + 1] - record.ref_edges[0]);
        const std::string prefix = "settle_ch" + std::to_string(index) + "_";
        figure(prefix + "us", time * 1e6);
        figure(prefix + "error_ps", final * 1e12);
        worst = std::max(worst, time);
    }
    figure("settle_us", worst * 1e6);
}

// Power-good at 10 ns into a cold loop. The lock time runs from power-good, so it takes in the
// channel's write once the register reset is released and the restart that the logic makes for it.
int lock(const LoopFit& fit, Options& options) {
    const auto channels = channels_of(options);
    const double limit = options.number("limit-us", 40) * 1e-6;
    options.check_all_used();
    double worst = 0;
    bool all_locked = true;
    for (int index : channels) {
        auto controller = make_rtl_controller();
        LoopSimulator simulator(fit, *controller);
        RunOptions run = cold_start(index);
        run.stop = run.pg_time + limit;
        run.stop_at_lock = true;
        const RunRecord record = simulator.run(run);
        const std::string prefix = "ch" + std::to_string(index) + "_";
        figure(prefix + "locked", record.lock_time >= 0 ? 1 : 0);
        figure(prefix + "cal_fail", record.cal_fail_time >= 0 ? 1 : 0);
        figure(prefix + "band", record.last.band);
        figure(prefix + "code", record.last.code);
        if (!record.cycles.empty()) figure(prefix + "ring_ghz", record.cycles.back().ring_frequency / 1e9);
        if (record.lock_time < 0) {
            all_locked = false;
            continue;
        }
        if (record.last.mod != channel(index).mod) {
            std::fprintf(stderr, "strobe_model: channel %d locked with the TSPC at modulus %d\n", index, 5 + record.last.mod);
            all_locked = false;
            continue;
        }
        figure(prefix + "lock_us", (record.lock_time - run.pg_time) * 1e6);
        worst = std::max(worst, record.lock_time - run.pg_time);
    }
    if (!all_locked) {
        std::fprintf(stderr, "strobe_model: a channel did not lock on its own channel within %.3g us of power-good\n", limit * 1e6);
        return 1;
    }
    figure("lock_us", worst * 1e6);
    return 0;
}

// JITTER BUDGET
// Every channel at its lock point and its own pump code

constexpr double jitter_low = 1e6, jitter_high = 200e6;
constexpr double ripple_amplitude = 0.02, ripple_frequency = 10e6;

LinearLoop noise_loop(const LoopFit& fit, int index) { return linear_loop(fit, lock_point(fit, index), fit.pump_code[index]); }

void jitter(const LoopFit& fit, const NoiseFile& noise, Options& options) {
    options.check_all_used();
    check_resistor_line(noise, fit);
    std::printf("# Random jitter estimates, not simulated jitter: the densities come from simulated sensitivities and\n"
                "# .noise with BSIM-CMG's default noise parameters, since the ASAP7 cards carry none (%g C).\n"
                "# Each source is integrated from 1 to 200 MHz through its own closed-loop transfer.\n",
                noise.temperature);
    ChannelJitter worst;
    int worst_channel = -1;
    for (int index = 0; index < channel_count; ++index) {
        const ChannelJitter result = channel_jitter(noise, index, noise_loop(fit, index), jitter_low, jitter_high);
        const std::string prefix = "ch" + std::to_string(index) + "_jitter";
        figure(prefix + "_ps", result.total * 1e12);
        for (std::size_t source = 0; source < source_count; ++source)
            figure(prefix + "_" + source_name(sources[source]) + "_ps", result.by_source[source] * 1e12);
        if (worst_channel < 0 || result.total > worst.total) {
            worst = result;
            worst_channel = index;
        }
    }
    figure("jitter_ps", worst.total * 1e12);
    figure("jitter_channel", worst_channel);
    for (std::size_t source = 0; source < source_count; ++source)
        figure(std::string("jitter_") + source_name(sources[source]) + "_ps", worst.by_source[source] * 1e12);

    std::printf("# Supply ripple of 20 mV amplitude at 10 MHz, peak-to-peak at ck_out. Only the path through\n"
                "# VREG is modelled (%g dB of rejection), not the supply of the ILFD, TSPC, gate or buffer.\n",
                noise.vreg_rejection_db);
    double ripple = -1;
    int ripple_channel = 0;
    for (int index = 0; index < channel_count; ++index) {
        const double value = ripple_jitter(noise_loop(fit, index), noise.vreg_rejection_db, ripple_amplitude, ripple_frequency);
        figure("ch" + std::to_string(index) + "_ripple_jitter_ps", value * 1e12);
        if (value > ripple) {
            ripple = value;
            ripple_channel = index;
        }
    }
    figure("ripple_jitter_ps", ripple * 1e12);
    figure("ripple_channel", ripple_channel);
}

// Single-sideband phase noise L = S_theta / 2 at ck_out, 20 points a decade. A source of zero
// density leaves its field empty.
void spectrum(const LoopFit& fit, const NoiseFile& noise, Options& options) {
    const int index = options.integer("channel", 3, 0, 3);
    options.check_all_used();
    check_resistor_line(noise, fit);
    const LinearLoop loop = noise_loop(fit, index);
    auto level = [](double density) { return density > 0 ? std::to_string(10 * std::log10(density / 2)) : std::string(); };

    std::printf("frequency_hz");
    for (Source source : sources) std::printf(",%s_dbc_per_hz", source_name(source));
    std::printf(",total_dbc_per_hz\n");
    const int steps = static_cast<int>(std::lround(20 * std::log10(jitter_high / jitter_low)));
    for (int step = 0; step <= steps; ++step) {
        const double frequency = step == steps ? jitter_high : jitter_low * std::pow(jitter_high / jitter_low, double(step) / steps);
        double total = 0;
        std::printf("%.6g", frequency);
        for (Source source : sources) {
            const double density = output_phase(source, noise, index, loop, frequency);
            total += density;
            std::printf(",%s", level(density).c_str());
        }
        std::printf(",%s\n", level(total).c_str());
    }
}

// DETECTOR ON STEADY CURRENTS

std::vector<double> edge_times(const std::string& path) {
    if (path.empty()) throw UsageError("--ref and --div name the edge files");
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot open " + path);
    std::vector<double> times;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
        char* end = nullptr;
        const double time = std::strtod(line.c_str(), &end);
        while (end && (*end == ' ' || *end == '\t' || *end == '\r')) ++end;
        if (end == line.c_str() || *end != '\0' || !std::isfinite(time))
            throw std::runtime_error(path + ":" + std::to_string(number) + ": '" + line + "' is not a time");
        times.push_back(time);
    }
    return times;
}

void detector(Options& options) {
    const auto ref = edge_times(options.text("ref", "")), div = edge_times(options.text("div", ""));
    const double up = options.number("up-ua", 0) * 1e-6, down = options.number("down-ua", 0) * 1e-6;
    DetectorTiming timing;
    timing.reset = options.number("reset-ps", 0) * 1e-12;
    timing.blind_ref = options.number("blind-ref-ps", -1) * 1e-12;
    timing.blind_div = options.number("blind-div-ps", -1) * 1e-12;
    timing.margin = options.number("margin-ps", 0) * 1e-12;
    const double from = options.number("from", -1), to = options.number("to", -1);
    options.check_all_used();
    if (!(up > 0 && down > 0)) throw UsageError("--up-ua and --down-ua must be positive");
    if (!(timing.reset > 0)) throw UsageError("--reset-ps must be positive");
    if (!(timing.blind_ref >= timing.reset && timing.blind_div >= timing.reset))
        throw UsageError("--blind-ref-ps and --blind-div-ps must be given, at least the reset pulse");
    if (!(timing.margin >= 0)) throw UsageError("--margin-ps cannot be negative");
    if (!(from >= 0 && to > from)) throw UsageError("--from and --to must give a window");
    if (ref.empty() && div.empty()) throw std::runtime_error("neither edge file holds an edge");
    const DetectorRun run = detector_current(steady_law(up, down, timing.reset), timing, ref, div, from, to);
    figure("mean_ua", run.mean * 1e6);
    figure("up_pulses", run.up_pulses);
    figure("down_pulses", run.down_pulses);
    figure("resets", run.resets);
    figure("near_blind", run.near_blind);
}

} // namespace

int main(int count, char** words) {
    try {
        if (count >= 2 && std::string(words[1]) == "detector") {
            Options options(count, words, 2);
            detector(options);
            return 0;
        }
        if (count < 3) throw UsageError("a fit file and a command are needed");
        const LoopFit fit = read_fit(words[1]);
        const std::string command = words[2];
        const bool with_noise = command == "jitter" || command == "spectrum";
        if (with_noise && (count < 4 || std::string(words[3]).rfind("--", 0) == 0))
            throw UsageError(command + " needs a noise file after the command");
        Options options(count, words, with_noise ? 4 : 3);
        if (command == "analysis") analysis(fit, options);
        else if (command == "codes") codes(fit, options);
        else if (command == "step") step(fit, options);
        else if (command == "check") check(fit, options);
        else if (command == "settle") settle(fit, options);
        else if (command == "lock") return lock(fit, options);
        else if (command == "jitter") jitter(fit, read_noise(words[3]), options);
        else if (command == "spectrum") spectrum(fit, read_noise(words[3]), options);
        else throw UsageError("unknown command " + command);
        return 0;
    } catch (const UsageError& error) {
        std::fprintf(stderr, "strobe_model: %s\n%s", error.what(), usage);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "strobe_model: %s\n", error.what());
        return 1;
    }
}
