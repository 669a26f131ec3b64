// Known-answer tests of the tone and transfer measurements.
#include <cmath>
#include <cstdio>
#include <functional>
#include <limits>
#include <string>
#include <vector>

#include "tone.hpp"
#include "waveform.hpp"

using namespace strobe;

namespace {

constexpr double pi = 3.14159265358979323846;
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

void throws(const std::function<void()>& action, const std::string& what) {
    try {
        action();
        check(false, what + ": no error raised");
    } catch (const MeasureError&) {
        check(true, what);
    }
}

// Uneven steps of 0.5 to 3.5 ps up to 22 ns, as a simulator's would be
std::vector<double> uneven_time() {
    std::vector<double> time;
    int index = 0;
    for (double moment = 0; moment < 22e-9; ++index) {
        time.push_back(moment);
        moment += (0.5 + (index * 7 % 13) * 0.25) * 1e-12;
    }
    time.push_back(22e-9);
    return time;
}

std::vector<double> wave(const std::vector<double>& time, const std::function<double(double)>& shape) {
    std::vector<double> value;
    for (double moment : time) value.push_back(shape(moment));
    return value;
}

const double frequency = 200e6, omega = 2 * pi * 200e6;

void single_tone() {
    const auto time = uneven_time();
    const auto value = wave(time, [](double t) { return 0.45 + 5e-3 * std::sin(omega * t + 0.3); });
    const Tone found = tone(time, value, frequency, 2e-9, 21e-9);
    near(found.amplitude * 1e3, 5, 1e-4, "amplitude (mV)");
    near(found.phase, 0.3, 1e-6, "phase (rad)");
    near(found.mean, 0.45, 1e-9, "mean (V)");
    check(found.periods == 3, "window cut to three whole periods");

    const auto lagging = wave(time, [](double t) { return 2.5e-3 * std::sin(omega * t - 0.3); });
    const Tone other = tone(time, lagging, frequency, 2e-9, 21e-9);
    near(other.amplitude * 1e3, 2.5, 1e-4, "half the amplitude (mV)");
    near(other.phase, -0.3, 1e-6, "a lag has a negative phase (rad)");
}

// A fast ripple of four times the tone's amplitude, as a ring puts on its supply
void ripple() {
    const auto time = uneven_time();
    const auto value = wave(time, [](double t) { return 0.45 + 5e-3 * std::sin(omega * t) + 20e-3 * std::sin(2 * pi * 6.3e9 * t); });
    const Tone found = tone(time, value, frequency, 2e-9, 22e-9);
    near(found.amplitude * 1e3, 5, 5e-3, "amplitude under ripple (mV)");
    near(found.phase, 0, 1e-3, "phase under ripple (rad)");
}

// Output through a single pole at 550 MHz with a gain of 0.98
void single_pole() {
    const auto time = uneven_time();
    const double pole = 550e6, lag = std::atan(frequency / pole), gain = 0.98 / std::hypot(1.0, frequency / pole);
    const auto input = wave(time, [](double t) { return 0.45 + 5e-3 * std::sin(omega * t); });
    const auto output = wave(time, [&](double t) { return 0.44 + gain * 5e-3 * std::sin(omega * t - lag); });
    const Transfer found = transfer(time, input, output, frequency, 2e-9, 22e-9);
    near(found.pole / 1e6, 550, 1e-3, "pole (MHz)");
    near(found.gain, gain, 1e-7, "gain");
    near(found.phase, -lag, 1e-7, "phase (rad)");
    throws([&] { transfer(time, output, input, frequency, 2e-9, 22e-9); }, "swapped input and output lead");

    const auto inverted = wave(time, [&](double t) { return 0.44 - gain * 5e-3 * std::sin(omega * t - lag); });
    throws([&] { transfer(time, input, inverted, frequency, 2e-9, 22e-9); }, "an inverted output lags by more than a quarter");
    const auto flat = wave(time, [](double) { return 0.45; });
    throws([&] { transfer(time, flat, output, frequency, 2e-9, 22e-9); }, "an input with no tone");
}

void bad_input() {
    const auto time = uneven_time();
    const auto value = wave(time, [](double t) { return std::sin(omega * t); });
    throws([] { tone({}, {}, frequency, 0, 1e-9); }, "no samples");
    throws([&] { tone(time, std::vector<double>(value.begin(), value.end() - 1), frequency, 2e-9, 21e-9); }, "lengths differ");
    throws([&] { tone(time, value, frequency, 2e-9, 6e-9); }, "window under one period");
    throws([&] { tone(time, value, frequency, 2e-9, 30e-9); }, "window past the run");
    throws([&] { tone(time, value, 0, 2e-9, 21e-9); }, "zero frequency");
    auto broken = value;
    broken[broken.size() / 2] = std::numeric_limits<double>::quiet_NaN();
    throws([&] { tone(time, broken, frequency, 2e-9, 21e-9); }, "a sample that is not a number");
    auto reordered = time;
    std::swap(reordered[100], reordered[101]);
    throws([&] { tone(reordered, value, frequency, 2e-9, 21e-9); }, "time that does not rise");
}

} // namespace

int main() {
    single_tone();
    ripple();
    single_pole();
    bad_input();
    std::printf("test_tone: %d checks, %d failed\n", checks, failures);
    return failures == 0 ? 0 : 1;
}
