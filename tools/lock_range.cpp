#include "lock_range.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>

#include "raw_file.hpp"

namespace strobe {

namespace {

constexpr double pi = 3.14159265358979323846;

double parse_number(const std::string& text, const std::string& what) {
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (text.empty() || end != text.c_str() + text.size() || !std::isfinite(value))
        throw MeasureError("not a number for " + what + ": '" + text + "'");
    return value;
}

int parse_count(const std::string& text, const std::string& what) {
    const double value = parse_number(text, what);
    if (value != std::floor(value) || value < 1 || value > 1e6) throw MeasureError("not a positive count for " + what + ": '" + text + "'");
    return static_cast<int>(value);
}

void print(const std::string& name, double value) { std::printf("%s = %.9g\n", name.c_str(), value); }

// Hysteresis of a fifth of the threshold, as the measure command uses for logic signals
std::vector<double> logic_edges(const Plot& plot, const std::string& signal, double level) {
    return crossings(plot["time"], plot[signal], level, Edge::rising, 0.2 * std::abs(level));
}

void check_window(const std::vector<double>& time, double from, double to) {
    if (!(to > from)) throw MeasureError("empty window");
    const double slack = 1e-9 * (time.back() - time.front());
    if (from < time.front() - slack || to > time.back() + slack) throw MeasureError("window outside the run");
}

// Position of a frequency along the search, growing away from the locked range
double outward(double hz, double expected, Side side) {
    const double position = std::log(hz / expected);
    return side == Side::upper ? position : -position;
}

double from_outward(double position, double expected, Side side) {
    return expected * std::exp(side == Side::upper ? position : -position);
}

} // namespace

// LOCK OF ONE RUN

LockVerdict judge_lock(const std::vector<double>& input_edges, const std::vector<double>& output_edges,
                       const std::vector<double>& core_edges, double core_swing, const LockRule& rule) {
    if (input_edges.size() < 9) throw MeasureError("fewer than nine input edges in the window");
    if (!(rule.ratio >= 1) || rule.ratio != std::floor(rule.ratio)) throw MeasureError("the divide ratio must be a whole number");
    LockVerdict verdict;
    const double input_period = (input_edges.back() - input_edges.front()) / static_cast<double>(input_edges.size() - 1);
    if (!(input_period > 0)) throw MeasureError("input edges coincide");
    verdict.input_hz = 1 / input_period;
    verdict.output_hz = output_edges.size() >= 2 ? frequency(output_edges) : 0;
    verdict.swing = core_swing;
    verdict.swinging = core_swing >= rule.swing_min && core_edges.size() >= 3;
    if (!verdict.swinging || output_edges.size() < 3) return verdict;
    verdict.core_hz = frequency(core_edges);

    // Boundaries half an input period from the input edges: the output edges' mean phase on the
    // input grid, moved by half a period, so that no input edge sits on a boundary when locked
    double sine = 0, cosine = 0;
    for (double edge : output_edges) {
        const double angle = 2 * pi * (edge - input_edges.front()) / input_period;
        sine += std::sin(angle);
        cosine += std::cos(angle);
    }
    double shift = 0.5 - std::atan2(sine, cosine) / (2 * pi);
    shift -= std::floor(shift);
    shift *= input_period;
    std::vector<double> boundaries;
    for (double edge : output_edges)
        if (edge + shift >= input_edges.front() && edge + shift <= input_edges.back()) boundaries.push_back(edge + shift);
    if (boundaries.size() >= 2) {
        verdict.output_periods = static_cast<int>(boundaries.size() - 1);
        verdict.input_edges = static_cast<int>(std::lower_bound(input_edges.begin(), input_edges.end(), boundaries.back()) -
                                               std::lower_bound(input_edges.begin(), input_edges.end(), boundaries.front()));
    }

    // Drift of the core edges against the grid of ratio input periods
    double lowest = 0, highest = 0;
    for (std::size_t index = 0; index < core_edges.size(); ++index) {
        const double offset = (core_edges[index] - core_edges.front() - rule.ratio * input_period * index) / input_period;
        lowest = std::min(lowest, offset);
        highest = std::max(highest, offset);
    }
    verdict.drift = highest - lowest;

    // The restored output must follow the core: a runt or missing edge near the window's end
    // escapes the count but moves its frequency
    const bool follows = std::abs(verdict.output_hz * rule.ratio / verdict.input_hz - 1) < rule.output_tolerance;
    verdict.locked = verdict.output_periods >= 2 &&
                     verdict.input_edges == static_cast<int>(rule.ratio) * verdict.output_periods && verdict.drift < rule.drift_limit &&
                     follows;
    return verdict;
}

std::vector<double> difference_crossings(const std::vector<double>& time, const std::vector<double>& a,
                                         const std::vector<double>& b, double hysteresis) {
    if (a.size() != b.size()) throw MeasureError("the two sides differ in length");
    std::vector<double> difference(a.size());
    for (std::size_t point = 0; point < a.size(); ++point) difference[point] = a[point] - b[point];
    return crossings(time, difference, 0, Edge::rising, hysteresis);
}

double swing_within(const std::vector<double>& time, const std::vector<double>& a, const std::vector<double>& b,
                    double from, double to) {
    if (time.size() != a.size() || a.size() != b.size()) throw MeasureError("time and values differ in length");
    double lowest = 0, highest = 0;
    bool seen = false;
    for (std::size_t point = 0; point < time.size(); ++point) {
        if (time[point] < from || time[point] > to) continue;
        const double difference = a[point] - b[point];
        if (!seen || difference < lowest) lowest = difference;
        if (!seen || difference > highest) highest = difference;
        seen = true;
    }
    if (!seen) throw MeasureError("no point inside the window");
    return highest - lowest;
}

// FREE-RUNNING FREQUENCY

double free_running(const std::vector<double>& output_edges, const std::vector<double>& core_edges, double core_swing,
                    double swing_min) {
    if (core_swing < swing_min || core_edges.size() < 3) throw MeasureError("the core has stopped");
    const double output = frequency(output_edges), core = frequency(core_edges);
    if (std::abs(output / core - 1) > 0.01) throw MeasureError("the output does not follow the core");
    return output;
}

double output_rate(const std::vector<double>& output_edges) {
    return output_edges.size() < 2 ? 0 : frequency(output_edges);
}

// CODE ACCEPTANCE AT VMID

CodeChoice choose_code(const std::vector<double>& output_hz, double free_hz, int modulus, double reference_hz,
                       int window_cycles, double free_limit, Middle middle) {
    if (output_hz.size() < 3) throw MeasureError("fewer than three codes");
    if (!(free_hz > 0) || modulus < 1 || !(reference_hz > 0) || window_cycles < 1 || !(free_limit > 0))
        throw MeasureError("free frequency, modulus, reference, window and limit must be positive");
    const double scale = window_cycles / (modulus * reference_hz);
    const double free_count = free_hz * scale;
    CodeChoice choice;
    for (double hz : output_hz) {
        if (!(hz >= 0) || !std::isfinite(hz)) throw MeasureError("an output frequency below zero");
        CodeCount code;
        code.count = hz * scale;
        code.free_share = code.count / free_count;
        choice.codes.push_back(code);
    }
    for (std::size_t index = 1; index + 1 < choice.codes.size(); ++index) {
        const double a = choice.codes[index - 1].count, b = choice.codes[index].count, c = choice.codes[index + 1].count;
        const double span = std::max({a, b, c}) - std::min({a, b, c});
        choice.codes[index].passes = span <= 1 && choice.codes[index].free_share < free_limit;
    }
    int best_start = -1, best_length = 0, start = -1;
    for (int index = 0; index <= static_cast<int>(choice.codes.size()); ++index) {
        const bool passes = index < static_cast<int>(choice.codes.size()) && choice.codes[index].passes;
        if (passes && start < 0) start = index;
        if (!passes && start >= 0) {
            if (index - start > best_length) {
                best_length = index - start;
                best_start = start;
            }
            start = -1;
        }
    }
    if (best_length > 0) choice.kept = best_start + (best_length - (middle == Middle::lower ? 1 : 0)) / 2;
    return choice;
}

// LOCK-RANGE EDGES

const char* method_name(Method method) {
    switch (method) {
    case Method::bracket: return "bracket";
    case Method::halving: return "halving";
    case Method::estimate: return "estimate";
    }
    return "bracket";
}

double two_run_estimate(const EdgeRun& first, const EdgeRun& second, Side side, double ratio) {
    if (first.locked || second.locked || !(first.output_hz > 0) || !(second.output_hz > 0)) return 0;
    if (first.input_hz == second.input_hz) return 0;
    // near is the run closer to the locked range
    const bool first_near = side == Side::upper ? first.input_hz < second.input_hz : first.input_hz > second.input_hz;
    const EdgeRun& near = first_near ? first : second;
    const EdgeRun& far = first_near ? second : first;
    const double near_ratio = near.input_hz / near.output_hz, far_ratio = far.input_hz / far.output_hz;

    // Both beat on this side: the output lags the input over the ratio above the range and leads it
    // below, and moves with the input. A pass-through or an unpulled core fails one of these.
    const bool outside = side == Side::upper ? near_ratio > ratio && far_ratio > ratio : near_ratio < ratio && far_ratio < ratio;
    const double pull = (far.output_hz - near.output_hz) / (far.input_hz - near.input_hz);
    const bool moves = pull > 0 && std::abs(far.output_hz - near.output_hz) > 1e-3 * near.output_hz;
    if (!outside || !moves) return 0;

    // Equations 10 and 11: w = w1 + (n - (w_inj / w_0)_1) / m, with m the slope of the line
    const double slope = (far_ratio - near_ratio) / (far.input_hz - near.input_hz);
    if (slope == 0 || !std::isfinite(slope)) return 0;
    const double estimate = near.input_hz + (ratio - near_ratio) / slope;
    const bool inward = side == Side::upper ? estimate < near.input_hz : estimate > near.input_hz;
    return inward && estimate > 0 ? estimate : 0;
}

EdgeStep next_edge_step(const std::vector<EdgeRun>& runs, const EdgeSettings& settings) {
    const Side side = settings.side;
    const double expected = settings.expected_hz;
    if (!(expected > 0) || !(settings.tolerance > 0) || !(settings.width > 0) || !(settings.width < 0.5) || !(settings.ratio > 0))
        throw MeasureError("edge settings: the expected edge, width, tolerance and ratio must be positive, the width under 0.5");
    for (const auto& run : runs) {
        if (!(run.input_hz > 0) || !(run.output_hz >= 0)) throw MeasureError("a run with no input or a negative output frequency");
        if (run.locked && std::abs(run.input_hz / (settings.ratio * run.output_hz) - 1) > 0.01)
            throw MeasureError("a run marked locked whose output is not its input over the ratio");
    }
    const double tried_gap = 1e-4;
    auto tried = [&](double position) {
        for (const auto& run : runs)
            if (std::abs(outward(run.input_hz, expected, side) - position) < tried_gap) return true;
        return false;
    };
    EdgeStep step;
    auto probe = [&](double position, Method method) {
        step.probe_hz = from_outward(position, expected, side);
        step.method = method;
        return step;
    };

    // BRACKET
    // The first bracket lies a factor 1 + width either side of the expected edge, so that three
    // halvings take a 4% bracket to 1%.
    const double inner = -std::log(1 + settings.width), outer = std::log(1 + settings.width);
    const double widen = std::log(1 + 2 * settings.width);
    int anchor = -1;
    for (std::size_t index = 0; index < runs.size(); ++index)
        if (runs[index].locked && (anchor < 0 || outward(runs[index].input_hz, expected, side) < outward(runs[anchor].input_hz, expected, side)))
            anchor = static_cast<int>(index);
    if (anchor < 0) {
        double innermost = inner;
        bool any = false;
        for (const auto& run : runs) {
            const double position = outward(run.input_hz, expected, side);
            if (!any || position < innermost) innermost = position;
            any = true;
        }
        return probe(any && innermost <= inner + tried_gap ? innermost - widen : inner, Method::bracket);
    }
    const double anchor_position = outward(runs[anchor].input_hz, expected, side);
    int bad = -1;
    for (std::size_t index = 0; index < runs.size(); ++index) {
        const double position = outward(runs[index].input_hz, expected, side);
        if (!runs[index].locked && position > anchor_position &&
            (bad < 0 || position < outward(runs[bad].input_hz, expected, side)))
            bad = static_cast<int>(index);
    }
    if (bad < 0) {
        double outermost = anchor_position;
        for (const auto& run : runs) outermost = std::max(outermost, outward(run.input_hz, expected, side));
        return probe(outer > outermost + tried_gap ? outer : outermost + widen, Method::bracket);
    }
    const double bad_position = outward(runs[bad].input_hz, expected, side);
    int good = anchor;
    for (std::size_t index = 0; index < runs.size(); ++index) {
        const double position = outward(runs[index].input_hz, expected, side);
        if (runs[index].locked && position < bad_position && position > outward(runs[good].input_hz, expected, side))
            good = static_cast<int>(index);
    }
    const double good_position = outward(runs[good].input_hz, expected, side);
    step.locked_hz = runs[good].input_hz;
    step.unlocked_hz = runs[bad].input_hz;

    // TWO-RUN ESTIMATE from the two unlocked runs nearest beyond the bracket
    int beyond = -1;
    for (std::size_t index = 0; index < runs.size(); ++index) {
        const double position = outward(runs[index].input_hz, expected, side);
        if (!runs[index].locked && position > bad_position + tried_gap &&
            (beyond < 0 || position < outward(runs[beyond].input_hz, expected, side)))
            beyond = static_cast<int>(index);
    }
    if (beyond >= 0) step.estimate_hz = two_run_estimate(runs[bad], runs[beyond], side, settings.ratio);

    if (bad_position - good_position <= std::log(1 + settings.tolerance)) {
        step.done = true;
        step.edge_hz = runs[good].input_hz;
        step.method = runs[std::max(good, bad)].placed_by;
        return step;
    }
    int estimates = 0;
    for (const auto& run : runs)
        if (run.placed_by == Method::estimate) ++estimates;
    if (step.estimate_hz > 0 && estimates < 2) {
        const double centre = outward(step.estimate_hz, expected, side), half = std::log(1 + 0.4 * settings.tolerance);
        if (centre > good_position && centre < bad_position) {
            if (centre - half > good_position + tried_gap && !tried(centre - half)) return probe(centre - half, Method::estimate);
            if (centre + half < bad_position - tried_gap && !tried(centre + half)) return probe(centre + half, Method::estimate);
        }
    }
    return probe(0.5 * (good_position + bad_position), Method::halving);
}

std::vector<EdgeRun> read_edge_runs(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw MeasureError(path + ": can't open");
    std::vector<EdgeRun> runs;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::istringstream words(line);
        std::vector<std::string> fields;
        std::string word;
        while (words >> word) fields.push_back(word);
        if (fields.empty()) continue;
        const std::string where = path + " line " + std::to_string(number);
        if (fields.size() != 4) throw MeasureError(where + ": expected INPUT_HZ OUTPUT_HZ LOCKED METHOD");
        EdgeRun run;
        run.input_hz = parse_number(fields[0], where);
        run.output_hz = parse_number(fields[1], where);
        if (fields[2] != "0" && fields[2] != "1") throw MeasureError(where + ": LOCKED must be 0 or 1");
        run.locked = fields[2] == "1";
        if (fields[3] == "bracket") run.placed_by = Method::bracket;
        else if (fields[3] == "halving") run.placed_by = Method::halving;
        else if (fields[3] == "estimate") run.placed_by = Method::estimate;
        else throw MeasureError(where + ": unknown method '" + fields[3] + "'");
        runs.push_back(run);
    }
    if (in.bad()) throw MeasureError(path + ": read error");
    return runs;
}

// COMMANDS

// ilfd-lock RAW INJ OUT COREP COREN LEVEL FROM TO [DIV MODULUS]
int ilfd_lock_command(int count, char** words) {
    if (count != 10 && count != 12)
        throw MeasureError("usage: measure ilfd-lock RAW INJ OUT COREP COREN LEVEL FROM TO [DIV MODULUS]");
    const Plot plot = read_transient(words[2]);
    const auto& time = plot["time"];
    const double level = parse_number(words[7], "LEVEL"), from = parse_number(words[8], "FROM"), to = parse_number(words[9], "TO");
    check_window(time, from, to);
    const LockRule rule;
    const auto input = window(logic_edges(plot, words[3], level), from, to);
    const auto output = window(logic_edges(plot, words[4], level), from, to);
    const auto core = window(difference_crossings(time, plot[words[5]], plot[words[6]], 0.2 * rule.swing_min), from, to);
    const double swing = swing_within(time, plot[words[5]], plot[words[6]], from, to);
    LockVerdict verdict = judge_lock(input, output, core, swing, rule);

    print("input_hz", verdict.input_hz);
    print("output_hz", verdict.output_hz);
    print("core_hz", verdict.core_hz);
    print("ratio", verdict.output_hz > 0 ? verdict.input_hz / verdict.output_hz : 0);
    print("swing_v", verdict.swing);
    print("drift_ui", verdict.drift);
    print("output_periods", verdict.output_periods);
    print("input_edges", verdict.input_edges);
    if (count == 12) {
        // The TSPC must count exactly MODULUS output edges in every divided period
        const int modulus = parse_count(words[11], "MODULUS");
        const auto divided = window(logic_edges(plot, words[10], level), from, to);
        if (divided.size() < 2) throw MeasureError("fewer than two divided edges in the window");
        const auto counts = counts_per_cycle(divided, output);
        const int fewest = *std::min_element(counts.begin(), counts.end()), most = *std::max_element(counts.begin(), counts.end());
        print("div_count_min", fewest);
        print("div_count_max", most);
        verdict.locked = verdict.locked && fewest == modulus && most == modulus;
    }
    print("locked", verdict.locked ? 1 : 0);
    return 0;
}

// ilfd-free RAW OUT COREP COREN LEVEL FROM TO [FROM TO]...
int ilfd_free_command(int count, char** words) {
    if (count < 9 || (count - 7) % 2 != 0) throw MeasureError("usage: measure ilfd-free RAW OUT COREP COREN LEVEL FROM TO [FROM TO]...");
    const Plot plot = read_transient(words[2]);
    const auto& time = plot["time"];
    const double level = parse_number(words[6], "LEVEL");
    const LockRule rule;
    const auto output = logic_edges(plot, words[3], level);
    const auto core = difference_crossings(time, plot[words[4]], plot[words[5]], 0.2 * rule.swing_min);
    for (int index = 7, segment = 0; index + 1 < count; index += 2, ++segment) {
        const double from = parse_number(words[index], "FROM"), to = parse_number(words[index + 1], "TO");
        check_window(time, from, to);
        const double swing = swing_within(time, plot[words[4]], plot[words[5]], from, to);
        try {
            print("free_hz_" + std::to_string(segment), free_running(window(output, from, to), window(core, from, to), swing, rule.swing_min));
        } catch (const MeasureError& error) {
            throw MeasureError("window " + std::to_string(segment) + ": " + error.what());
        }
        print("swing_v_" + std::to_string(segment), swing);
    }
    return 0;
}

// ilfd-rate RAW OUT LEVEL FROM TO [FROM TO]...
int ilfd_rate_command(int count, char** words) {
    if (count < 7 || (count - 5) % 2 != 0) throw MeasureError("usage: measure ilfd-rate RAW OUT LEVEL FROM TO [FROM TO]...");
    const Plot plot = read_transient(words[2]);
    const auto& time = plot["time"];
    const auto output = logic_edges(plot, words[3], parse_number(words[4], "LEVEL"));
    for (int index = 5, segment = 0; index + 1 < count; index += 2, ++segment) {
        const double from = parse_number(words[index], "FROM"), to = parse_number(words[index + 1], "TO");
        check_window(time, from, to);
        const auto edges = window(output, from, to);
        print("rate_hz_" + std::to_string(segment), output_rate(edges));
        print("edges_" + std::to_string(segment), static_cast<double>(edges.size()));
    }
    return 0;
}

// code-keep lower|upper FREE_HZ MODULUS REFERENCE_HZ WINDOW_CYCLES LIMIT OUTPUT_HZ...
int code_keep_command(int count, char** words) {
    if (count < 11)
        throw MeasureError("usage: measure code-keep lower|upper FREE_HZ MODULUS REFERENCE_HZ WINDOW_CYCLES LIMIT OUTPUT_HZ...");
    const std::string middle = words[2];
    if (middle != "lower" && middle != "upper") throw MeasureError("the middle is lower or upper");
    std::vector<double> output;
    for (int index = 8; index < count; ++index) output.push_back(parse_number(words[index], "OUTPUT_HZ"));
    const CodeChoice choice = choose_code(output, parse_number(words[3], "FREE_HZ"), parse_count(words[4], "MODULUS"),
                                          parse_number(words[5], "REFERENCE_HZ"), parse_count(words[6], "WINDOW_CYCLES"),
                                          parse_number(words[7], "LIMIT"), middle == "upper" ? Middle::upper : Middle::lower);
    for (std::size_t code = 0; code < choice.codes.size(); ++code) {
        print("count_" + std::to_string(code), choice.codes[code].count);
        print("free_share_" + std::to_string(code), choice.codes[code].free_share);
        print("passes_" + std::to_string(code), choice.codes[code].passes ? 1 : 0);
    }
    print("kept_code", choice.kept);
    return 0;
}

// lock-edge RECORD lower|upper EXPECTED_HZ WIDTH TOLERANCE [RATIO]
int lock_edge_command(int count, char** words) {
    if (count != 7 && count != 8) throw MeasureError("usage: measure lock-edge RECORD lower|upper EXPECTED_HZ WIDTH TOLERANCE [RATIO]");
    EdgeSettings settings;
    const std::string side = words[3];
    if (side != "lower" && side != "upper") throw MeasureError("the side is lower or upper");
    settings.side = side == "upper" ? Side::upper : Side::lower;
    settings.expected_hz = parse_number(words[4], "EXPECTED_HZ");
    settings.width = parse_number(words[5], "WIDTH");
    settings.tolerance = parse_number(words[6], "TOLERANCE");
    if (count == 8) settings.ratio = parse_number(words[7], "RATIO");
    const EdgeStep step = next_edge_step(read_edge_runs(words[2]), settings);
    if (step.done)
        std::printf("edge %.9g %s %.9g %.9g %.9g\n", step.edge_hz, method_name(step.method), step.locked_hz, step.unlocked_hz,
                    step.estimate_hz);
    else
        std::printf("probe %.9g %s\n", step.probe_hz, method_name(step.method));
    return 0;
}

} // namespace strobe
