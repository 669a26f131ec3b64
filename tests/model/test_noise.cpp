#include <cmath>
#include <fstream>
#include <sstream>
#include <string>

#include "check.hpp"
#include "noise.hpp"

using namespace strobe::model;
using checks::check;
using checks::near;
using checks::throws;

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double low = 1e6, high = 200e6;

std::string cases;
std::string example_text;

std::string slurp(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw std::runtime_error("cannot open " + path);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

NoiseFile from_text(const std::string& text) {
    std::istringstream in(text);
    return noise_from(FitFile::parse(in, "case"));
}

std::string replaced(const std::string& from, const std::string& to) {
    const auto at = example_text.find(from);
    if (at == std::string::npos) throw std::logic_error("the example has no " + from);
    std::string text = example_text;
    text.replace(at, from.size(), to);
    return text;
}

Density flat(double value) {
    std::array<double, noise_points> values;
    values.fill(value);
    return Density(values);
}

// With C1 of 1 F, no C2, no regulator pole and no delay the loop is first order, G = a / s with
// a = Icp Kvco R / N, which gives every transfer in closed form.
LinearLoop first_order() {
    LinearLoop loop;
    loop.icp = 16e-6;
    loop.ring_slope = 27e9;
    loop.reg_gain = 1;
    loop.reg_pole = 0;
    loop.ratio = 16;
    loop.r = 1500;
    loop.c1 = 1;
    loop.c2 = 0;
    loop.delay = 0;
    loop.output = 6.4e9;
    return loop;
}

double pole_of(const LinearLoop& loop) { return loop.icp * loop.ring_slope * loop.r / loop.ratio; }

// integral of a^2 / (a^2 + w^2) df from low to high
double lowpass_area(double a) { return a / (2 * pi) * (std::atan(2 * pi * high / a) - std::atan(2 * pi * low / a)); }

// DENSITY

void density() {
    const Density rising({1, 4, 25, 100, 400, 2500, 1e4, 4e4});
    near(rising.at(1e6), 1, 1e-12, "density at the first grid point");
    near(rising.at(2e8), 4e4, 1e-8, "density at the last grid point");
    near(rising.at(std::sqrt(2e12)), 2, 1e-12, "log-log midpoint of 1 and 4 is 2");
    near(rising.at(7e6), 49, 1e-9, "f^2 is exact between 5 and 10 MHz");

    const Density step({0, 2, 2, 2, 2, 2, 2, 2});
    near(step.at(1.5e6), 1, 1e-12, "a segment with a zero end is a straight line");
    throws<std::out_of_range>([&] { rising.at(0.9e6); }, "off the 1 to 200 MHz grid", "below the grid");
    throws<std::out_of_range>([&] { rising.at(201e6); }, "off the 1 to 200 MHz grid", "above the grid");
}

// EVERY SOURCE THROUGH THE FIRST-ORDER LOOP
// The hand answers: timing at ref or div passes a / (s + a) to ck_out, the ring s / (s + a),
// VREG and the resistor 2 pi N / (Icp R) a / (s + a) in rad, the pump that times R, and the
// buffer's timing passes as it is.
void sources_by_hand() {
    const LinearLoop loop = first_order();
    const double a = pole_of(loop);
    const double to_timing = 1 / (2 * pi * loop.output);
    const double in_band = 2 * pi * loop.ratio / (loop.icp * loop.r);

    NoiseFile noise;
    noise.temperature = 27;
    for (int index = 0; index < channel_count; ++index) {
        noise.ring[index] = flat(index == 3 ? 1e-12 : 0);
        noise.ilfd[index] = flat(1e-32);
        noise.tspc[index] = flat(2e-32);
        noise.buffer[index] = flat(1e-34);
    }
    noise.detector = flat(3e-32);
    noise.reference = flat(4e-32);
    noise.pump = flat(1e-24);
    noise.vreg = flat(1e-17);
    noise.resistor = flat(4 * 1.380649e-23 * 300.15 * 1500);

    const ChannelJitter result = channel_jitter(noise, 3, loop, low, high);
    auto of = [&](Source source) { return result.by_source[static_cast<std::size_t>(source)]; };
    const double timing_area = lowpass_area(a);
    const double ring_area = (high - low) - timing_area;
    const double tolerance = 1e-4;

    auto agree = [&](Source source, double expected) {
        near(of(source) / expected, 1, tolerance, std::string(source_name(source)) + " against the closed form");
    };
    agree(Source::ring, std::sqrt(1e-12 * ring_area) * to_timing);
    agree(Source::ilfd, std::sqrt(1e-32 * timing_area));
    agree(Source::tspc, std::sqrt(2e-32 * timing_area));
    agree(Source::detector, std::sqrt(3e-32 * timing_area));
    agree(Source::reference, std::sqrt(4e-32 * timing_area));
    agree(Source::vreg, std::sqrt(1e-17 * timing_area) * in_band * to_timing);
    agree(Source::resistor, std::sqrt(noise.resistor.at(1e7) * timing_area) * in_band * to_timing);
    agree(Source::pump, std::sqrt(1e-24 * timing_area) * in_band * loop.r * to_timing);
    agree(Source::buffer, std::sqrt(1e-34 * (high - low)));

    double sum = 0;
    for (double value : result.by_source) sum += value * value;
    near(result.total / std::sqrt(sum), 1, 1e-12, "the total is the root-sum-square of the sources");

    // 4.99 nV/rtHz (1.5 kohm at 27 C) over 8.93 MHz of area at 4189 rad/V gives 0.0624 rad at 6.4 GHz
    near(of(Source::resistor) * 1e12, 1.552, 0.001, "resistor line (ps)");
    near(channel_jitter(noise, 0, loop, low, high).by_source[0], 0, 1e-30, "a source of zero density adds nothing");
}

// A timing error on the reference is N times its phase at ck_out in band, so timing is kept.
void timing_conversion() {
    const LinearLoop loop = first_order();
    const Complex transfer = from_reference_timing(loop, 1e3);
    near(std::abs(transfer) / (2 * pi * loop.output), 1, 1e-6, "ref timing reaches ck_out one for one in band");
    near(std::abs(from_output_timing(loop, 5e7)), 2 * pi * 6.4e9, 1e-3, "ck_out timing to phase");
}

// 20 mV at 10 MHz, 40 dB down at VREG, through 2 pi N / (Icp R) a / (s + a)
void ripple() {
    const LinearLoop loop = first_order();
    const double a = pole_of(loop);
    const double at_vreg = 0.02 * 0.01;
    const double phase = at_vreg * 2 * pi * loop.ratio / (loop.icp * loop.r) / std::hypot(1, 2 * pi * 1e7 / a);
    const double expected = 2 * phase / (2 * pi * loop.output);
    near(ripple_jitter(loop, 40, 0.02, 1e7) / expected, 1, 1e-9, "ripple jitter against the closed form");
    near(ripple_jitter(loop, 60, 0.02, 1e7) / expected, 0.1, 1e-9, "20 dB more rejection is a tenth");
}

// FILE

void example_file() {
    const NoiseFile noise = read_noise(cases + "/noise_example.txt");
    near(noise.temperature, 125, 0, "temperature");
    near(noise.ring[3].at(1e6), 1e-8, 1e-20, "ring of channel 3 at 1 MHz");
    near(noise.ring[3].at(4e6) / 6.25e-10, 1, 1e-9, "1/f^2 ring between grid points");
    near(noise.vreg.at(3e7), 1.6e-17, 1e-25, "flat VREG line");
    near(noise.vreg_rejection_db, 25.6, 0, "rejection");

    const LoopFit fit = read_fit(cases + "/fit_ss.txt");
    check_resistor_line(noise, fit);
    throws<FitError>([&] { check_resistor_line(noise, read_fit(cases + "/fit_tt.txt")); }, "4kTR",
                     "a resistor line of another corner's R");
}

void bad_files() {
    throws<FitError>([] { from_text(replaced("noise_temp_c = 125\n", "")); }, "missing key noise_temp_c", "a missing key");
    throws<FitError>([] { from_text(replaced("pump_a2_per_hz", "pump_a_per_hz")); }, "missing key pump_a2_per_hz",
                     "a misspelt key");
    throws<FitError>([] { from_text(example_text + "spare_key = 1\n"); }, "unknown key spare_key", "a key that is never read");
    throws<FitError>([] { from_text(replaced("1e6 2e6 5e6 1e7 2e7 5e7 1e8 2e8", "1e6 2e6 5e6 1e7 2e7 5e7 1e8")); },
                     "expected 8 values, found 7", "a grid of seven points");
    throws<FitError>([] { from_text(replaced("1e6 2e6 5e6 1e7 2e7 5e7 1e8 2e8", "1e6 3e6 5e6 1e7 2e7 5e7 1e8 2e8")); },
                     "must be exactly", "a grid of other frequencies");
    throws<FitError>([] { from_text(replaced("detector_s2_per_hz = 1e-32 1e-32", "detector_s2_per_hz = 1e-32")); },
                     "detector_s2_per_hz: expected 8 values, found 7", "a density of seven values");
    throws<FitError>([] { from_text(replaced("pump_a2_per_hz = 6e-26", "pump_a2_per_hz = -6e-26")); }, "cannot be negative",
                     "a negative density");
    throws<FitError>([] { from_text(replaced("= 25.6", "= -25.6")); }, "positive dB", "a rejection below zero");
}

} // namespace

int main(int count, char** words) {
    if (count != 2) {
        std::printf("usage: test_noise CASES\n");
        return 2;
    }
    cases = words[1];
    example_text = slurp(cases + "/noise_example.txt");
    density();
    sources_by_hand();
    timing_conversion();
    ripple();
    example_file();
    bad_files();
    return checks::summary("test_noise");
}
