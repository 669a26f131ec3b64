// Known-answer tests of the raw-file reader and the waveform measurements.
#include <cmath>
#include <cstdio>
#include <fstream>
#include <string>
#include <vector>

#include "checks.hpp"
#include "raw_file.hpp"
#include "waveform.hpp"

using namespace strobe;
using namespace checks;

namespace {

// A square wave of the given period and duty, with linear edges of 10 ps, sampled every 1 ps
struct Wave {
    std::vector<double> time, value;
};

Wave square(double period, double duty, double delay, double stop, double high = 0.7) {
    Wave wave;
    const double edge = 10e-12;
    for (double moment = 0; moment <= stop; moment += 1e-12) {
        const double phase = std::fmod(moment - delay + 100 * period, period);
        double level;
        if (phase < edge) level = phase / edge;
        else if (phase < duty * period) level = 1;
        else if (phase < duty * period + edge) level = 1 - (phase - duty * period) / edge;
        else level = 0;
        wave.time.push_back(moment);
        wave.value.push_back(level * high);
    }
    return wave;
}

// RAW FILES WRITTEN HERE
void write_binary(const std::string& path, const std::vector<std::string>& names, const std::vector<std::vector<double>>& columns,
                  const std::string& flags = "real", long cut_bytes = 0) {
    std::ofstream out(path, std::ios::binary);
    out << "Title: test\nDate: today\nPlotname: Transient Analysis\nFlags: " << flags << "\nNo. Variables: " << names.size()
        << "\nNo. Points: " << columns.front().size() << "\nVariables:\n";
    for (std::size_t index = 0; index < names.size(); ++index) out << "\t" << index << "\t" << names[index] << "\tvoltage\n";
    out << "Binary:\n";
    std::string data;
    for (std::size_t point = 0; point < columns.front().size(); ++point)
        for (const auto& column : columns) data.append(reinterpret_cast<const char*>(&column[point]), sizeof(double));
    out.write(data.data(), static_cast<std::streamsize>(data.size() - cut_bytes));
}

void write_ascii(const std::string& path, const std::string& values, long points = 3) {
    std::ofstream out(path);
    out << "Title: test\nDate: today\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: " << points
        << "\nVariables:\n\t0\ttime\ttime\n\t1\tv(out)\tvoltage\nValues:\n"
        << values;
}

} // namespace

int main(int count, char** words) {
    const std::string folder = count > 1 ? words[1] : ".";

    // EDGES AND FREQUENCY
    const Wave clock = square(156.25e-12, 0.5, 0, 5e-9);
    const auto rising = crossings(clock.time, clock.value, 0.35, Edge::rising, 0.07);
    const auto falling = crossings(clock.time, clock.value, 0.35, Edge::falling, 0.07);
    check(rising.size() == 32, "32 rising edges of 6.4 GHz in 5 ns, got " + std::to_string(rising.size()));
    near(rising.front(), 5e-12, 1e-15, "first rising edge at the middle of its ramp");
    near(frequency(rising), 6.4e9, 1e3, "frequency of a 6.4 GHz clock");
    near(frequency(window(rising, 1e-9, 2e-9)), 6.4e9, 1e3, "frequency inside a window");
    throws<MeasureError>([] { frequency({1e-9}); }, "one edge has no period");

    // ringing at the threshold is one edge
    std::vector<double> time{0, 1, 2, 3, 4, 5, 6}, value{0, 0.36, 0.34, 0.36, 0.7, 0.7, 0.7};
    check(crossings(time, value, 0.35, Edge::rising, 0.07).size() == 1, "hysteresis merges ringing into one edge");

    // DUTY, BOTH ORDERS
    const Wave narrow = square(200e-12, 0.3, 0, 4e-9);
    auto widths = pulse_widths(crossings(narrow.time, narrow.value, 0.35, Edge::rising, 0.07),
                               crossings(narrow.time, narrow.value, 0.35, Edge::falling, 0.07));
    near(widths.shortest_high, 0.3, 0.002, "30% duty gives a high time of 0.3");
    near(widths.shortest_low, 0.7, 0.002, "30% duty gives a low time of 0.7");
    const Wave wide = square(200e-12, 0.7, 0, 4e-9);
    widths = pulse_widths(crossings(wide.time, wide.value, 0.35, Edge::rising, 0.07),
                          crossings(wide.time, wide.value, 0.35, Edge::falling, 0.07));
    near(widths.shortest_high, 0.7, 0.002, "70% duty gives a high time of 0.7");
    near(widths.shortest_low, 0.3, 0.002, "70% duty gives a low time of 0.3");
    throws<MeasureError>([&] { pulse_widths(rising, {}); }, "periods without falling edges");

    // PHASE SIGN AND SIZE
    const Wave reference = square(2.5e-9, 0.5, 0, 20e-9);
    const Wave late = square(2.5e-9, 0.5, 25e-12, 20e-9);
    const Wave early = square(2.5e-9, 0.5, -40e-12, 20e-9);
    const auto reference_edges = window(crossings(reference.time, reference.value, 0.35, Edge::rising, 0.07), 1e-9, 20e-9);
    auto errors = phase_errors(reference_edges, crossings(late.time, late.value, 0.35, Edge::rising, 0.07));
    near(errors.back(), 25e-12, 1e-15, "divided edge 25 ps late reads +25 ps");
    errors = phase_errors(reference_edges, crossings(early.time, early.value, 0.35, Edge::rising, 0.07));
    near(errors.back(), -40e-12, 1e-15, "divided edge 40 ps early reads -40 ps");
    throws<MeasureError>([&] { phase_errors(reference_edges, {1.3e-9}); }, "reference edges without a divided edge");

    // TIME ABOVE A LEVEL
    const std::vector<double> pulse_time{0, 10e-12, 20e-12, 40e-12, 50e-12, 100e-12};
    const std::vector<double> pulse_value{0, 0, 0.7, 0.7, 0, 0};
    near(time_above(pulse_time, pulse_value, 0.35, 0, 100e-12), 30e-12, 1e-18, "a 10 ps rise, 20 ps at the top and a 10 ps fall spend 30 ps above half");
    near(time_above(pulse_time, pulse_value, 0.35, 30e-12, 100e-12), 15e-12, 1e-18, "a window from the flat top takes the part inside it");
    near(time_above(pulse_time, pulse_value, 0.8, 0, 100e-12), 0, 1e-24, "a pulse that never reaches the level reads zero");
    throws<MeasureError>([&] { time_above(pulse_time, pulse_value, 0.35, 0, 200e-12); }, "a window beyond the run");

    // COUNTS PER REFERENCE CYCLE
    const Wave fast = square(156.25e-12, 0.5, 30e-12, 20e-9);
    auto fast_edges = crossings(fast.time, fast.value, 0.35, Edge::rising, 0.07);
    auto counts = counts_per_cycle(reference_edges, fast_edges);
    bool sixteen = !counts.empty();
    for (int value_count : counts) sixteen = sixteen && value_count == 16;
    check(sixteen, "16 fast cycles in every 400 MHz cycle");
    fast_edges.erase(fast_edges.begin() + 40);
    counts = counts_per_cycle(reference_edges, fast_edges);
    check(counts[1] == 15, "a missing fast edge shows as a count of 15");

    // A fast edge within a picosecond of each reference edge, the reference edges jittered by
    // +-0.4 ps about it: an interval with both of its end edges inside once read 17
    std::vector<double> jittered, aligned;
    for (int index = 0; index < 9; ++index) jittered.push_back(1e-9 + index * 2.5e-9 + (index % 2 ? 0.4e-12 : -0.4e-12));
    for (int index = 0; index < 8 * 16 + 1; ++index) aligned.push_back(1e-9 + index * 156.25e-12);
    counts = counts_per_cycle(jittered, aligned);
    sixteen = counts.size() == 8;
    for (int value_count : counts) sixteen = sixteen && value_count == 16;
    check(sixteen, "a fast edge on the reference edge counts once, whichever side of it the jitter falls");
    const auto cycles = cycles_per_cycle(jittered, aligned);
    near(cycles[0], 16 + 0.8e-12 / 156.25e-12, 1e-9, "the cycles carry the share of a period between the edges");

    // An output at 17 times the reference reads 17, and a clock that stops gains no cycles
    std::vector<double> seventeen, stopped;
    for (int index = 0; index < 8 * 17 + 1; ++index) seventeen.push_back(1.03e-9 + index * 2.5e-9 / 17);
    counts = counts_per_cycle(jittered, seventeen);
    check(counts[3] == 17, "an output at 17 times the reference reads 17");
    for (int index = 0; index < 40; ++index) stopped.push_back(1.03e-9 + index * 156.25e-12);
    counts = counts_per_cycle(jittered, stopped);
    check(counts[0] == 16 && counts[1] == 16 && counts[3] == 0 && counts[7] == 0, "a clock stopped after 40 edges reads 16, 16, then 0");
    throws<MeasureError>([&] { counts_per_cycle(jittered, {1e-9}); }, "a single fast edge");

    // DRIFT
    std::vector<double> moments, ramp, flat;
    for (int index = 0; index < 16; ++index) {
        moments.push_back(index * 2.5e-9);
        ramp.push_back(10e-12 + index * 0.5e-12);
        flat.push_back(10e-12);
    }
    near(drift(moments, ramp), 7.5e-12, 1e-18, "a ramp of 0.5 ps a cycle drifts 7.5 ps over 16 edges");
    near(drift(moments, flat), 0, 1e-18, "a steady error does not drift");
    std::vector<double> falling_ramp(ramp.rbegin(), ramp.rend());
    near(drift(moments, falling_ramp), -7.5e-12, 1e-18, "a falling ramp drifts -7.5 ps");

    // AVERAGE
    near(average(clock.time, clock.value, 0, 3.125e-9), 0.35, 1e-4, "a 50% square of 0.7 V averages 0.35 V");
    throws<MeasureError>([&] { average(clock.time, clock.value, 1e-9, 9e-9); }, "a window past the run");
    near(average(clock.time, clock.value, 0, clock.time.back() * (1 + 1e-15)), average(clock.time, clock.value, 0, clock.time.back()),
         1e-12, "a window ending a rounding error past the last point is the whole run");

    // RAW FILES: BINARY AND ASCII
    const std::string good = folder + "/good.raw";
    write_binary(good, {"time", "v(out)", "i(vdd)"}, {{0, 1e-12, 2e-12}, {0, 0.35, 0.7}, {-1e-3, -2e-3, -3e-3}});
    const Plot plot = read_transient(good);
    check(plot.points() == 3, "binary raw has three points");
    near(plot["out"][1], 0.35, 0, "v(out) found by its node name");
    near(plot["I(VDD)"][2], -3e-3, 0, "i(vdd) found case-blind");
    throws<RawError>([&] { plot["missing"]; }, "unknown variable");

    const std::string ascii = folder + "/ascii.raw";
    write_ascii(ascii, " 0\t0\n\t0.1\n 1\t1e-12\n\t0.2\n 2\t2e-12\n\t0.3\n");
    near(read_transient(ascii)["v(out)"][2], 0.3, 1e-15, "ASCII raw read whole");

    // GARBLED RAW FILES
    const std::string cut = folder + "/cut.raw";
    write_binary(cut, {"time", "v(out)"}, {{0, 1e-12, 2e-12}, {0, 0.35, 0.7}}, "real", 5);
    throws<RawError>([&] { read_transient(cut); }, "binary data cut short");
    const std::string complex_data = folder + "/complex.raw";
    write_binary(complex_data, {"time", "v(out)"}, {{0, 1e-12}, {0, 0.35}}, "complex");
    throws<RawError>([&] { read_transient(complex_data); }, "complex data refused");
    const std::string backwards = folder + "/backwards.raw";
    write_binary(backwards, {"time", "v(out)"}, {{0, 2e-12, 1e-12}, {0, 0.35, 0.7}});
    throws<RawError>([&] { read_transient(backwards); }, "time running backwards");
    write_ascii(ascii, " 0\t0\n\t0.1\n 1\t1e-12\n\tjunk\n 2\t2e-12\n\t0.3\n");
    throws<RawError>([&] { read_transient(ascii); }, "non-numeric ASCII value");
    write_ascii(ascii, " 0\t0\n\t0.1\n 1\t1e-12\n\t0.2\n", 3);
    throws<RawError>([&] { read_transient(ascii); }, "ASCII data with a point missing");
    {
        std::ofstream out(folder + "/noheader.raw");
        out << "this is not a raw file\n";
    }
    throws<RawError>([&] { read_transient(folder + "/noheader.raw"); }, "text that is no raw file");
    throws<RawError>([&] { read_transient(folder + "/absent.raw"); }, "missing file");

    return summary();
}
