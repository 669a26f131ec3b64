// Known-answer tests of the ILFD lock judgement, code acceptance and lock-range edge search.
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>
#include <unistd.h>
#include <vector>

#include "lock_range.hpp"
#include "raw_file.hpp"

using namespace strobe;

namespace {

int failures = 0, checks = 0;

void check(bool condition, const std::string& what) {
    ++checks;
    if (!condition) {
        ++failures;
        std::printf("FAIL %s\n", what.c_str());
    }
}

void near(double value, double expected, double tolerance, const std::string& what) {
    check(std::abs(value - expected) <= tolerance, what + ": got " + std::to_string(value) + ", expected " + std::to_string(expected));
}

template <typename Error>
void throws(const std::function<void()>& action, const std::string& what) {
    try {
        action();
        check(false, what + ": no error raised");
    } catch (const Error&) {
        check(true, what);
    }
}

std::vector<double> grid(double first, double period, int count) {
    std::vector<double> edges;
    for (int index = 0; index < count; ++index) edges.push_back(first + period * index);
    return edges;
}

// SYNTHETIC DIVIDERS FOR THE EDGE SEARCH
// Locked from low to high; outside, the output does what the given function says.
struct Divider {
    double low = 3.3e9, high = 7.0e9;
    std::function<double(double)> above = [](double input) { return input; };
    std::function<double(double)> below = [](double input) { return input; };

    EdgeRun run(double input, Method method) const {
        EdgeRun result;
        result.input_hz = input;
        result.placed_by = method;
        result.locked = input >= low && input <= high;
        result.output_hz = result.locked ? input / 2 : input > high ? above(input) : below(input);
        return result;
    }
};

// A pulled core whose beat frequency (input over two less output) falls linearly to zero at the edge
std::function<double(double)> beating_above(double edge) {
    return [edge](double input) { return input / 2 - 0.3 * (input - edge); };
}

std::function<double(double)> beating_below(double edge) {
    return [edge](double input) { return input / 2 + 0.3 * (edge - input); };
}

struct Search {
    EdgeStep last;
    std::vector<EdgeRun> runs;
    bool finished = false;
};

Search search(const Divider& divider, EdgeSettings settings, int most = 16) {
    Search result;
    for (int round = 0; round < most; ++round) {
        result.last = next_edge_step(result.runs, settings);
        if (result.last.done) {
            result.finished = true;
            return result;
        }
        result.runs.push_back(divider.run(result.last.probe_hz, result.last.method));
    }
    return result;
}

// RAW FILE AND CAPTURED OUTPUT
void write_binary(const std::string& path, const std::vector<std::string>& names, const std::vector<std::vector<double>>& columns,
                  long cut_bytes = 0) {
    std::ofstream out(path, std::ios::binary);
    out << "Title: test\nDate: today\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: " << names.size()
        << "\nNo. Points: " << columns.front().size() << "\nVariables:\n";
    for (std::size_t index = 0; index < names.size(); ++index) out << "\t" << index << "\t" << names[index] << "\tvoltage\n";
    out << "Binary:\n";
    std::string data;
    for (std::size_t point = 0; point < columns.front().size(); ++point)
        for (const auto& column : columns) data.append(reinterpret_cast<const char*>(&column[point]), sizeof(double));
    out.write(data.data(), static_cast<std::streamsize>(data.size() - cut_bytes));
}

// Runs a command with its printout sent to a file, and returns what it printed
std::string captured(const std::string& path, const std::function<int(int, char**)>& command, std::vector<std::string> arguments) {
    std::vector<char*> words;
    for (auto& argument : arguments) words.push_back(argument.data());
    std::fflush(stdout);
    const int saved = dup(fileno(stdout));
    if (!std::freopen(path.c_str(), "w", stdout)) throw MeasureError("can't capture the printout");
    try {
        command(static_cast<int>(words.size()), words.data());
    } catch (...) {
        std::fflush(stdout);
        dup2(saved, fileno(stdout));
        close(saved);
        throw;
    }
    std::fflush(stdout);
    dup2(saved, fileno(stdout));
    close(saved);
    std::ifstream in(path);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

double printed(const std::string& text, const std::string& name) {
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream words(line);
        std::string key, equals;
        double value;
        if (words >> key >> equals >> value && key == name && equals == "=") return value;
    }
    return NAN;
}

} // namespace

int main(int count, char** words) {
    const std::string folder = count > 1 ? words[1] : ".";
    const double period = 1 / 6.4e9;
    const LockRule rule;

    // LOCK OF ONE RUN
    const auto input = grid(0.1 * period, period, 40);
    const auto halved = grid(0.37 * period, 2 * period, 19);
    auto verdict = judge_lock(input, halved, grid(0.32 * period, 2 * period, 19), 0.4, rule);
    check(verdict.locked, "output at half the input, steady phase, is locked");
    near(verdict.output_hz, 3.2e9, 1, "locked output reads 3.2 GHz");
    near(verdict.input_hz, 6.4e9, 1, "input reads 6.4 GHz");
    check(verdict.input_edges == 2 * verdict.output_periods && verdict.output_periods >= 16,
          "two input edges counted in each of the output periods");

    verdict = judge_lock(input, grid(0.1 * period, 2 * period, 19), grid(0.1 * period, 2 * period, 19), 0.4, rule);
    check(verdict.locked, "output edges on the input edges still count exactly");

    verdict = judge_lock(input, grid(0.37 * period, period, 38), grid(0.37 * period, period, 38), 0.4, rule);
    check(!verdict.locked, "an output at the input frequency (pass-through) is not locked");
    near(verdict.output_hz, 6.4e9, 1, "pass-through reads the input frequency");

    verdict = judge_lock(input, grid(0.37 * period, 3 * period, 13), grid(0.3 * period, 3 * period, 13), 0.4, rule);
    check(!verdict.locked, "division by three is not locked");

    verdict = judge_lock(input, grid(0.37 * period, 2.04 * period, 19), grid(0.3 * period, 2.04 * period, 19), 0.4, rule);
    check(!verdict.locked, "an output 2% slow (beating) is not locked");
    near(verdict.drift, 18 * 0.04, 1e-9, "drift of 0.04 input periods a cycle over 18 cycles");

    verdict = judge_lock(input, grid(0.37 * period, 1.98 * period, 19), grid(0.3 * period, 1.98 * period, 19), 0.4, rule);
    check(!verdict.locked, "an output 1% fast is not locked");
    near(verdict.drift, 18 * 0.02, 1e-9, "drift of a fast output is counted as a spread");

    auto runt = halved;
    runt.push_back(runt.back() + period);
    verdict = judge_lock(input, runt, grid(0.32 * period, 2 * period, 19), 0.4, rule);
    check(!verdict.locked, "a runt output edge at the window's end is not locked");

    verdict = judge_lock(halved, input, input, 0.4, rule);
    check(!verdict.locked, "input and output swapped is not locked");

    verdict = judge_lock(input, halved, grid(0.32 * period, 2 * period, 19), 0.002, rule);
    check(!verdict.locked && !verdict.swinging, "a stopped core is not locked");
    throws<MeasureError>([&] { judge_lock(grid(0, period, 6), halved, halved, 0.4, rule); }, "too few input edges to judge");

    // CORE DIFFERENCE
    std::vector<double> time, plus, minus;
    for (int point = 0; point <= 4000; ++point) {
        const double moment = point * 1e-12, phase = 2 * 3.14159265358979 * 3.1e9 * moment;
        time.push_back(moment);
        plus.push_back(0.2 + 0.2 * std::sin(phase));
        minus.push_back(0.2 - 0.2 * std::sin(phase));
    }
    const auto core = difference_crossings(time, plus, minus, 0.02);
    near(frequency(core), 3.1e9, 3.1e9 * 1e-4, "core crossings of a 3.1 GHz difference");
    near(swing_within(time, plus, minus, 1e-9, 4e-9), 0.8, 1e-3, "swing of a 0.4 V difference is 0.8 V");
    near(frequency(window(difference_crossings(time, minus, plus, 0.02), 0, 4e-9)), 3.1e9, 3.1e9 * 1e-4, "sides swapped");
    throws<MeasureError>([&] { swing_within(time, plus, minus, 5e-9, 6e-9); }, "swing outside the run");

    // FREE-RUNNING FREQUENCY
    const auto free_edges = grid(10e-12, 1 / 3.1e9, 12);
    near(free_running(free_edges, free_edges, 0.3, 0.1), 3.1e9, 1, "free-running output at 3.1 GHz");
    throws<MeasureError>([&] { free_running(grid(10e-12, 0.5 / 3.1e9, 23), free_edges, 0.3, 0.1); }, "output at twice the core");
    throws<MeasureError>([&] { free_running(free_edges, free_edges, 0.002, 0.1); }, "stopped core");

    // OUTPUT RATE
    near(output_rate(free_edges), 3.1e9, 1, "rate of a running output");
    check(output_rate({1e-9}) == 0 && output_rate({}) == 0, "a frozen output has a rate of 0");

    // CODE ACCEPTANCE
    // 6.4 GHz in, modulus 8: a dividing code counts 64, a free core moves 4% a code.
    std::vector<double> locked_codes(8, 3.2e9), free_codes, passing_low;
    for (int code = 0; code < 8; ++code) free_codes.push_back(3.0e9 * std::pow(1.04, code));
    auto choice = choose_code(locked_codes, 3.1e9, 8, 400e6, 64, 1.75, Middle::lower);
    near(choice.codes[3].count, 64, 1e-9, "a dividing code counts 64");
    near(choice.codes[3].free_share, 3.2 / 3.1, 1e-9, "count over the free count");
    check(choice.kept == 3 && !choice.codes[0].passes && !choice.codes[7].passes && choice.codes[1].passes,
          "every code divides: codes 1 to 6 pass and 3, the lower middle, is kept");
    check(choose_code(locked_codes, 3.1e9, 8, 400e6, 64, 1.75, Middle::upper).kept == 4, "the upper middle of codes 1 to 6 is 4");
    choice = choose_code(free_codes, 3.1e9, 8, 400e6, 64, 1.75, Middle::lower);
    check(choice.kept == -1, "a free-running divider with 4% steps passes no code");
    choice = choose_code(std::vector<double>(8, 6.4e9), 3.1e9, 8, 400e6, 64, 1.75, Middle::lower);
    check(choice.kept == -1, "pass-through at every code passes none");
    passing_low = locked_codes;
    for (int code = 5; code < 8; ++code) passing_low[code] = 6.4e9;
    choice = choose_code(passing_low, 3.1e9, 8, 400e6, 64, 1.75, Middle::lower);
    check(choice.kept == 2 && !choice.codes[4].passes, "pass-through at codes 5 to 7 keeps code 2");
    check(choose_code(passing_low, 3.1e9, 8, 400e6, 64, 1.75, Middle::upper).kept == 2, "an odd run keeps its middle either way");
    // two dividing groups one code apart in count: runs 1 and 4 to 6 pass, then 1 to 3 and 6
    std::vector<double> two_runs{3.2e9, 3.2e9, 3.2e9, 3.3e9, 3.3e9, 3.3e9, 3.3e9, 3.3e9};
    choice = choose_code(two_runs, 3.1e9, 8, 400e6, 64, 1.75, Middle::lower);
    check(choice.kept == 5, "the longer passing run above is kept, got " + std::to_string(choice.kept));
    std::reverse(two_runs.begin(), two_runs.end());
    choice = choose_code(two_runs, 3.1e9, 8, 400e6, 64, 1.75, Middle::lower);
    check(choice.kept == 2, "the longer passing run below is kept, got " + std::to_string(choice.kept));
    check(choose_code(locked_codes, 3.2e9 / 1.74, 8, 400e6, 64, 1.75, Middle::lower).kept == 3, "1.74 times the free count passes");
    check(choose_code(locked_codes, 3.2e9 / 1.76, 8, 400e6, 64, 1.75, Middle::lower).kept == -1, "1.76 times the free count is refused");
    throws<MeasureError>([&] { choose_code({3.2e9, 3.2e9}, 3.1e9, 8, 400e6, 64, 1.75, Middle::lower); }, "two codes are too few");
    throws<MeasureError>([&] { choose_code(locked_codes, 0, 8, 400e6, 64, 1.75, Middle::lower); }, "no free count");

    // TWO-RUN ESTIMATE
    Divider pulled;
    pulled.above = beating_above(7.0e9);
    pulled.below = beating_below(3.3e9);
    const EdgeRun first = pulled.run(7.28e9, Method::bracket), second = pulled.run(7.56e9, Method::bracket);
    const double estimate = two_run_estimate(first, second, Side::upper, 2);
    near(estimate, 7.0e9, 0.005 * 7.0e9, "upper edge of a beating divider from two runs");
    near(two_run_estimate(second, first, Side::upper, 2), estimate, 1, "the same estimate with the runs swapped");
    near(two_run_estimate(pulled.run(3.17e9, Method::bracket), pulled.run(3.04e9, Method::bracket), Side::lower, 2), 3.3e9,
         0.005 * 3.3e9, "lower edge of a beating divider from two runs");
    check(two_run_estimate(first, second, Side::lower, 2) == 0, "runs above the range give no lower estimate");
    Divider through;
    check(two_run_estimate(through.run(7.28e9, Method::bracket), through.run(7.56e9, Method::bracket), Side::upper, 2) == 0,
          "pass-through does not beat");
    Divider stopped;
    stopped.above = [](double) { return 0.0; };
    check(two_run_estimate(stopped.run(7.28e9, Method::bracket), stopped.run(7.56e9, Method::bracket), Side::upper, 2) == 0,
          "a stopped core does not beat");
    Divider unpulled;
    unpulled.above = [](double) { return 3.5e9; };
    check(two_run_estimate(unpulled.run(7.28e9, Method::bracket), unpulled.run(7.56e9, Method::bracket), Side::upper, 2) == 0,
          "a core that ignores the input does not beat");

    // EDGE SEARCH
    EdgeSettings upper;
    upper.side = Side::upper;
    upper.expected_hz = 7.1e9;
    auto result = search(pulled, upper);
    check(result.finished && result.last.method == Method::estimate, "a beating upper edge is set by the estimate");
    check(result.last.edge_hz <= 7.0e9 && result.last.edge_hz >= 7.0e9 / 1.01, "beating upper edge within 1% below 7.0 GHz, got " +
                                                                                   std::to_string(result.last.edge_hz));
    check(result.runs.size() <= 6, "beating upper edge in six runs or fewer");

    result = search(through, upper);
    check(result.finished && result.last.method == Method::halving, "a pass-through edge is set by halving");
    check(result.last.edge_hz <= 7.0e9 && result.last.edge_hz >= 7.0e9 / 1.01, "pass-through edge within 1% below 7.0 GHz");
    check(result.runs.size() == 5, "a 4% bracket halves to 1% in five runs, got " + std::to_string(result.runs.size()));
    result = search(stopped, upper);
    check(result.finished && result.last.method == Method::halving, "a stopped core's edge is set by halving");
    result = search(unpulled, upper);
    check(result.finished && result.last.method == Method::halving, "an unpulled core's edge is set by halving");
    check(result.last.edge_hz <= 7.0e9 && result.last.edge_hz >= 7.0e9 / 1.01, "unpulled edge within 1% below 7.0 GHz");

    EdgeSettings lower = upper;
    lower.side = Side::lower;
    lower.expected_hz = 3.25e9;
    result = search(pulled, lower);
    check(result.finished && result.last.method == Method::estimate, "a beating lower edge is set by the estimate");
    check(result.last.edge_hz >= 3.3e9 && result.last.edge_hz <= 3.3e9 * 1.01, "beating lower edge within 1% above 3.3 GHz");
    result = search(through, lower);
    check(result.finished && result.last.method == Method::halving, "a lower edge without beating is set by halving");
    check(result.last.edge_hz >= 3.3e9 && result.last.edge_hz <= 3.3e9 * 1.01, "lower edge within 1% above 3.3 GHz");

    // edges far from the expected one: the bracket moves out or in
    Divider wide = through;
    wide.high = 8.2e9;
    result = search(wide, upper);
    check(result.finished && result.last.edge_hz <= 8.2e9 && result.last.edge_hz >= 8.2e9 / 1.01, "an edge 15% above the expected one");
    Divider narrow = through;
    narrow.high = 6.0e9;
    result = search(narrow, upper);
    check(result.finished && result.last.edge_hz <= 6.0e9 && result.last.edge_hz >= 6.0e9 / 1.01, "an edge 15% below the expected one");

    // the record's order does not change the next run
    result = search(through, upper, 3);
    const double in_order = next_edge_step(result.runs, upper).probe_hz;
    std::reverse(result.runs.begin(), result.runs.end());
    near(next_edge_step(result.runs, upper).probe_hz, in_order, 1, "the same next run from a reversed record");

    // a record whose columns were swapped, or settings that can't search
    std::vector<EdgeRun> swapped{through.run(6.9e9, Method::bracket)};
    std::swap(swapped[0].input_hz, swapped[0].output_hz);
    throws<MeasureError>([&] { next_edge_step(swapped, upper); }, "a locked run whose output is twice its input");
    EdgeSettings bad_settings = upper;
    bad_settings.tolerance = 0;
    throws<MeasureError>([&] { next_edge_step({}, bad_settings); }, "a zero tolerance");
    bad_settings = upper;
    bad_settings.width = 0.6;
    throws<MeasureError>([&] { next_edge_step({}, bad_settings); }, "a bracket wider than half the edge");

    // a tolerance wider than the first bracket ends the search on the bracket
    EdgeSettings coarse = upper;
    coarse.tolerance = 0.09;
    result = search(through, coarse);
    check(result.finished && result.runs.size() == 2 && result.last.method == Method::bracket,
          "a coarse search ends on its first bracket");
    check(result.last.edge_hz <= 7.0e9 && result.last.edge_hz >= 7.0e9 / 1.09, "the bracket's locked end lies within 9% below the edge");

    // RECORD FILES
    const std::string record = folder + "/edge_record.txt";
    auto write = [&](const std::string& text) {
        std::ofstream out(record);
        out << text;
    };
    write("6.827e9 3.4135e9 1 bracket\n7.384e9 7.384e9 0 bracket\n\n");
    const auto runs = read_edge_runs(record);
    check(runs.size() == 2 && runs[0].locked && !runs[1].locked && runs[1].placed_by == Method::bracket, "record read whole");
    near(next_edge_step(runs, upper).probe_hz, std::sqrt(6.827e9 * 7.384e9), 1e3, "halving takes the geometric middle");
    write("6.816e9 3.408e9 1 bracket\n7.384e9 7.384e9 0\n");
    throws<MeasureError>([&] { read_edge_runs(record); }, "a truncated record line");
    write("6.816e9 3.408e9x 1 bracket\n");
    throws<MeasureError>([&] { read_edge_runs(record); }, "a garbled number");
    write("6.816e9 3.408e9 2 bracket\n");
    throws<MeasureError>([&] { read_edge_runs(record); }, "a lock flag of 2");
    write("6.816e9 3.408e9 1 guess\n");
    throws<MeasureError>([&] { read_edge_runs(record); }, "an unknown method");
    throws<MeasureError>([&] { read_edge_runs(folder + "/absent_record.txt"); }, "a missing record");

    // COMMANDS ON A RAW FILE
    std::vector<std::vector<double>> columns(5);
    for (int point = 0; point <= 8000; ++point) {
        const double moment = point * 1e-12;
        const double in_phase = std::fmod(moment / period, 1.0), out_phase = std::fmod(moment / (2 * period), 1.0);
        columns[0].push_back(moment);
        columns[1].push_back(in_phase < 0.5 ? 0.7 : 0);
        columns[2].push_back(out_phase < 0.5 ? 0.7 : 0);
        columns[3].push_back(0.2 + 0.2 * std::sin(2 * 3.14159265358979 * (out_phase - 0.1)));
        columns[4].push_back(0.2 - 0.2 * std::sin(2 * 3.14159265358979 * (out_phase - 0.1)));
    }
    const std::vector<std::string> names{"time", "v(inj)", "v(ilfd_out)", "v(xilfd.out2p)", "v(xilfd.out2n)"};
    const std::string raw = folder + "/ilfd_lock.raw", out = folder + "/ilfd_lock.out";
    write_binary(raw, names, columns);
    std::string text = captured(out, ilfd_lock_command,
                                {"measure", "ilfd-lock", raw, "inj", "ilfd_out", "xilfd.out2p", "xilfd.out2n", "0.35", "3e-9", "8e-9"});
    check(printed(text, "locked") == 1, "ilfd-lock reads a locked raw file");
    near(printed(text, "output_hz"), 3.2e9, 3.2e9 * 1e-3, "ilfd-lock reads the output frequency");
    text = captured(out, ilfd_lock_command,
                    {"measure", "ilfd-lock", raw, "ilfd_out", "inj", "xilfd.out2p", "xilfd.out2n", "0.35", "3e-9", "8e-9"});
    check(printed(text, "locked") == 0, "ilfd-lock with input and output swapped is not locked");
    text = captured(out, ilfd_free_command, {"measure", "ilfd-free", raw, "ilfd_out", "xilfd.out2p", "xilfd.out2n", "0.35", "1e-9", "4e-9", "4e-9", "8e-9"});
    near(printed(text, "free_hz_1"), 3.2e9, 3.2e9 * 1e-3, "ilfd-free reads each window");
    text = captured(out, ilfd_rate_command, {"measure", "ilfd-rate", raw, "ilfd_out", "0.35", "1e-9", "4e-9", "4.0e-9", "4.1e-9"});
    near(printed(text, "rate_hz_0"), 3.2e9, 3.2e9 * 1e-3, "ilfd-rate reads a running window");
    check(printed(text, "rate_hz_1") == 0 && printed(text, "edges_1") <= 1, "ilfd-rate reads 0 where no period fits");
    throws<MeasureError>([&] {
        captured(out, ilfd_rate_command, {"measure", "ilfd-rate", raw, "ilfd_out", "0.35", "1e-9"});
    }, "ilfd-rate with a window cut short");
    throws<MeasureError>([&] {
        captured(out, ilfd_lock_command, {"measure", "ilfd-lock", raw, "inj", "ilfd_out", "xilfd.out2p", "xilfd.out2n", "0.35", "3e-9", "9e-9"});
    }, "a window past the end of the run");
    throws<RawError>([&] {
        captured(out, ilfd_lock_command, {"measure", "ilfd-lock", raw, "inj", "nosuch", "xilfd.out2p", "xilfd.out2n", "0.35", "3e-9", "8e-9"});
    }, "an unknown signal");
    const std::string cut = folder + "/ilfd_cut.raw";
    write_binary(cut, names, columns, 100);
    throws<RawError>([&] {
        captured(out, ilfd_lock_command, {"measure", "ilfd-lock", cut, "inj", "ilfd_out", "xilfd.out2p", "xilfd.out2n", "0.35", "3e-9", "8e-9"});
    }, "a truncated raw file");
    text = captured(out, code_keep_command, {"measure", "code-keep", "lower", "3.1e9", "8", "400e6", "64", "1.75", "3.2e9", "3.2e9", "3.2e9",
                                             "3.2e9", "3.2e9", "6.4e9", "6.4e9", "6.4e9"});
    check(printed(text, "kept_code") == 2, "code-keep keeps code 2 when codes 5 to 7 pass through");
    text = captured(out, code_keep_command, {"measure", "code-keep", "upper", "3.1e9", "8", "400e6", "64", "1.75", "3.2e9", "3.2e9",
                                             "3.2e9", "3.2e9", "3.2e9", "3.2e9", "3.2e9", "3.2e9"});
    check(printed(text, "kept_code") == 4, "code-keep upper keeps code 4 when every code divides");
    throws<MeasureError>([&] { captured(out, code_keep_command, {"measure", "code-keep", "middle", "3.1e9", "8", "400e6", "64", "1.75", "3.2e9",
                                                                 "3.2e9", "3.2e9"}); },
                         "an unknown middle");
    throws<MeasureError>([&] { captured(out, code_keep_command, {"measure", "code-keep", "lower", "3.1e9", "8", "400e6", "64", "1.75", "3.2e9", "x", "3.2e9"}); },
                         "a garbled code frequency");
    write("6.816e9 3.408e9 1 bracket\n7.384e9 7.384e9 0 bracket\n");
    text = captured(out, lock_edge_command, {"measure", "lock-edge", record, "upper", "7.1e9", "0.04", "0.01"});
    check(text.rfind("probe ", 0) == 0 && text.find("halving") != std::string::npos, "lock-edge asks for a halving run");
    throws<MeasureError>([&] { captured(out, lock_edge_command, {"measure", "lock-edge", record, "sideways", "7.1e9", "0.04", "0.01"}); },
                         "an unknown side");

    std::printf("%d checks, %d failed\n", checks, failures);
    return failures == 0 ? 0 : 1;
}
